"""Ring oscillator bench"""

import csv
import resource
import time
from pathlib import Path

import numpy as np

from .. import measure, spice
from ..bands import BANDS, TARGET_HZ, WINDOW
from ..bench import run_folder
from ..ringdeck import (PROVISIONAL_LAG, SWEEP, Between, Rise, calibrate, count_parts, held_frequency, rise_or_sweep,
                        sweep)

LAG_LIMIT_PCT = 0.2
GRID = np.round(np.arange(SWEEP[0], SWEEP[1] + 1e-9, 0.01), 3)

# temperature and supply box
BOX_TEMPS = (-40.0, 125.0)
BOX_SUPPLIES = (0.665, 0.735)

# centring trim
TRIM_HEADROOM = 0.15
# Track's allowed offset on vt stands in until its own bench gives the measured one.
TRACK_OFFSET_MV = 40.0
PLACEMENT_SHARE = 0.3
LOCK_SHARE = (0.2, 0.8)
LADDER = (2 / 7, 5 / 7)
TARGETS_HZ = (6e9, 7e9, 8e9)


def eight_gigahertz(sweeps, target=TARGET_HZ):
    """The band holding the target inside the window whose target point is nearest the window's centre."""
    centre = 0.5 * sum(WINDOW)
    best = None
    for each in sweeps:
        low, high = each.frequency(np.array(WINDOW))
        if not low <= target <= high:
            continue
        voltages = np.linspace(*WINDOW, 301)
        rates = each.frequency(voltages)
        voltage = float(np.interp(target, rates, voltages))
        if best is None or abs(voltage - centre) < abs(best[1] - centre):
            best = (each, voltage)
    if best is None:
        raise measure.MeasureError(f"no band holds {target / 1e9:g} GHz inside the control window")
    return best


def lock_window(frequency, vdd, points=181):
    """Tuning voltages of the middle 60 % of a band, as the reach check's counts at vlo and vhi bound it.

    frequency maps tuning voltages to Hz and must rise between the two ladder levels.
    """
    low, high = (share * vdd for share in LADDER)
    voltages = np.linspace(low, high, points)
    rates = np.asarray(frequency(voltages), dtype=float)
    if not np.all(np.isfinite(rates)) or np.any(np.diff(rates) <= 0):
        raise measure.MeasureError("the band does not rise steadily between vlo and vhi")
    wanted = rates[0] + np.array(LOCK_SHARE) * (rates[-1] - rates[0])
    return tuple(float(value) for value in np.interp(wanted, rates, voltages))


def gain_spread(gain, window, points=61):
    """Largest over smallest gain across a window of tuning voltages."""
    gains = np.asarray(gain(np.linspace(*window, points)), dtype=float)
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise measure.MeasureError(f"the gain is not positive across {window[0]:.3f} to {window[1]:.3f} V")
    return float(gains.max() / gains.min())


def drift_figures(held, temp, vdd, target=TARGET_HZ):
    """Drift spans in % of the target from held frequencies keyed by (temperature, supply).

    The temperature term is read at the corner's supply and the supply term at the corner's
    temperature. The box figure is the largest minus the smallest of every point given.
    """
    needed = [(each, vdd) for each in BOX_TEMPS] + [(temp, each) for each in BOX_SUPPLIES]
    needed += [(hot, supply) for hot in BOX_TEMPS for supply in BOX_SUPPLIES]
    missing = [point for point in needed if point not in held]
    if missing:
        raise measure.MeasureError(f"no held frequency at {missing[0][0]:g} C and {missing[0][1]:g} V")
    values = np.array(list(held.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("a held frequency is not a positive number")

    def span(points):
        rates = [held[point] for point in points if point in held]
        return 100 * (max(rates) - min(rates)) / target

    temperature = span([(each, vdd) for each in (BOX_TEMPS[0], temp, BOX_TEMPS[1])])
    supply = span([(temp, each) for each in (BOX_SUPPLIES[0], vdd, BOX_SUPPLIES[1])])
    return {"temp_pct": temperature, "vdd_pct": supply, "box_pct": 100 * float(values.max() - values.min()) / target}


def supply_gain_ratio(held, temp, kvco):
    """Supply gain df/dvdd across the box's two supplies at the corner's temperature, over the vt gain."""
    low, high = ((temp, each) for each in BOX_SUPPLIES)
    if low not in held or high not in held:
        raise measure.MeasureError(f"no held frequency at both supplies at {temp:g} C")
    if not np.isfinite(kvco) or kvco <= 0:
        raise measure.MeasureError(f"the vt gain {kvco!r} is not positive")
    return (held[high] - held[low]) / (BOX_SUPPLIES[1] - BOX_SUPPLIES[0]) / kvco


def track_margin(range_pct, box_pct, span_pct, kvco, offset_mv=TRACK_OFFSET_MV, target=TARGET_HZ):
    """Trim range left in % of the target after the box drift, the lock point's place and track's offset."""
    offset_pct = 100 * offset_mv * 1e-3 * kvco / target
    return range_pct - box_pct - PLACEMENT_SHARE * span_pct - offset_pct


def write_curves(path, sweeps):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vt_v", "freq_ghz"])
        for each in sweeps:
            for voltage, rate in zip(GRID, each.frequency(GRID)):
                writer.writerow([each.band, f"{voltage:.3f}", f"{rate / 1e9:.5f}"])


def read_curves(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vt_v"]), float(row["freq_ghz"])))
    return {band: np.array(points) for band, points in sorted(curves.items())}


def write_behav_params(curves_path, params_path, order=3):
    """Per-band polynomial fits in vt (GHz) as .param lines for ring_behav, over the sweep."""
    curves = read_curves(curves_path)
    if sorted(curves) != list(range(BANDS)):
        raise measure.MeasureError(f"{curves_path} does not hold all {BANDS} bands")
    lines = [f"* ring_behav fit of {Path(curves_path).name}, frequency in GHz against vt - 0.35 V"]
    worst = 0.0
    for band, points in curves.items():
        offset = points[:, 0] - 0.35
        fit = np.polynomial.polynomial.polyfit(offset, points[:, 1], order)
        error = np.max(np.abs(np.polynomial.polynomial.polyval(offset, fit) / points[:, 1] - 1))
        worst = max(worst, float(error))
        lines.append(".param " + " ".join(f"ring_k{power}_b{band}={value:.6g}" for power, value in enumerate(fit)))
    Path(params_path).write_text("\n".join(lines) + "\n")
    return 100 * worst


def up_ramp_or_sweep(folder, band, corner_name, rises, full):
    """The band's up ramp alone into rises, or its sweep up and down into full where the up ramp
    alone holds too few cycles to fit; returns the one made."""
    found = rise_or_sweep(folder, band, corner_name)
    (rises if isinstance(found, Rise) else full)[band] = found
    return found


def main(corner_name=None):
    found = spice.corner(corner_name)
    folder = run_folder("ring", found.name)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring bench at {found.name} in {folder}", flush=True)

    # count parts in the netlist that is simulated
    _, netlist = spice.prepare(folder, found.name)
    finfets, ideal = count_parts(netlist.read_text())
    print(f"ring netlist: {finfets} FinFETs, {ideal * 1e15:.3g} fF of ideal capacitance besides wire loads", flush=True)

    # run the up ramp alone in every other band, and in the last
    rises = {}
    full = {}
    for band in sorted(set(range(0, BANDS, 2)) | {BANDS - 1}):
        up_ramp_or_sweep(folder, band, found.name, rises, full)
        if band in rises:
            rises[band].calibrate(SWEEP, (PROVISIONAL_LAG, PROVISIONAL_LAG))
            print(f"band {band:2d}: up ramp fitted to {rises[band].residual_pct:.3f} % rms", flush=True)

    # sweep the bands that hold 6, 7 and 8 GHz up and down, and read the others through their lag

    def targets_swept():
        for _ in range(BANDS):
            sweeps = [full.get(band) or rises.get(band)
                      or Between(band, full.get(band - 1) or rises[band - 1], full.get(band + 1) or rises[band + 1])
                      for band in range(BANDS)]
            missing = {eight_gigahertz(sweeps, target)[0].band for target in TARGETS_HZ} - set(full)
            if not missing:
                return sweeps
            for band in sorted(missing):
                full[band] = sweep(folder, band, found.name)
            calibrate(full, rises)
        raise measure.MeasureError("the bands that hold 6, 7 and 8 GHz changed with every sweep")

    targets_swept()

    # run the up ramp alone in the bands still missing
    for band in range(BANDS):
        if band not in rises and band not in full:
            up_ramp_or_sweep(folder, band, found.name, rises, full)
            if band in rises:
                print(f"band {band:2d}: up ramp fitted to {rises[band].residual_pct:.3f} % rms", flush=True)
    lag_voltages, lag_volts = calibrate(full, rises)
    sweeps = targets_swept()
    lag_voltages, lag_volts = calibrate(full, rises)
    at_centre = [float(np.interp(0.5 * sum(WINDOW), lag_voltages, lag_each)) for lag_each in lag_volts]
    print(f"up ramp lag from the sweeps of bands {', '.join(map(str, sorted(full)))}: {1e3 * min(at_centre):.1f} to "
          f"{1e3 * max(at_centre):.1f} mV at the window's centre", flush=True)
    for each in sweeps:
        low, high = each.frequency(np.array(WINDOW))
        kind = f"ramp lag {each.lag_pct:.3f} %" if each.band in full else "up ramp only"
        print(f"band {each.band:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, {kind}", flush=True)
    write_curves(folder / "ring_curves.csv", sweeps)

    # One ramp lags by up to 0.8 % because of the bias node's settling, so the mean of the two is used.
    lag = max(each.lag_pct for each in full.values())

    # range and overlap
    voltages = np.linspace(*WINDOW, 61)
    ends = [each.frequency(np.array(WINDOW)) for each in sweeps]
    figures = measure.band_figures([end[0] for end in ends], [end[1] for end in ends])
    fmin = float(np.min(sweeps[-1].frequency(voltages)))
    fmax = float(np.max(sweeps[0].frequency(voltages)))
    for pair, share in enumerate(figures["overlaps_pct"]):
        print(f"overlap of bands {pair} and {pair + 1}: {share:.1f} %")

    # the 8 GHz band
    chosen, voltage = eight_gigahertz(sweeps)
    gains = chosen.gain(voltages)
    if np.any(gains <= 0):
        raise measure.MeasureError(f"band {chosen.band} does not rise across the window")
    power = chosen.power(voltage, found.vdd)

    # check the mean of the two ramps against a held point
    held, held_steps = held_frequency(folder, chosen.band, voltage, found.name)
    bias = 100 * float(chosen.frequency(voltage) / held - 1)
    print(f"band {chosen.band} held at {voltage:.3f} V: {held / 1e9:.4f} GHz, ramp curve off by {bias:+.3f} %", flush=True)
    if abs(bias) > LAG_LIMIT_PCT:
        raise measure.MeasureError(f"the ramp curve is {bias:+.3f} % off the held frequency, over {LAG_LIMIT_PCT} %")

    # measure the gain over the lock points of the 6, 7 and 8 GHz bands
    middle = {}
    for target in TARGETS_HZ:
        band_found, _ = eight_gigahertz(sweeps, target)
        window = lock_window(band_found.frequency, found.vdd)
        middle[target] = gain_spread(band_found.gain, window)
        print(f"band {band_found.band} holds {target / 1e9:g} GHz: lock points {window[0]:.3f} to {window[1]:.3f} V, "
              f"gain spread {middle[target]:.4f}", flush=True)

    # hold the 8 GHz point over the temperature and supply box
    trim = found.vdd / 2
    held_points = {(found.temp, found.vdd): held}
    points = [(each, found.vdd) for each in BOX_TEMPS] + [(found.temp, each) for each in BOX_SUPPLIES]
    points += [(hot, supply) for hot in BOX_TEMPS for supply in BOX_SUPPLIES]
    for temp, vdd in points:
        if (temp, vdd) in held_points:
            continue
        rate, more = held_frequency(folder, chosen.band, voltage, found.name, name=f"ring_drift_{temp:g}c_{vdd * 1e3:.0f}mv",
                                    vtr=trim, temp=temp, vdd=vdd)
        held_points[(temp, vdd)] = rate
        held_steps += more
        print(f"band {chosen.band} at {temp:g} C and {vdd:g} V: {rate / 1e9:.4f} GHz ({100 * (rate / held - 1):+.2f} %)", flush=True)
    drift = drift_figures(held_points, found.temp, found.vdd)
    kvco = chosen.gain(voltage)
    supply_ratio = supply_gain_ratio(held_points, found.temp, kvco)

    # move the trim across its range
    trim_rates = []
    for level in (TRIM_HEADROOM, found.vdd - TRIM_HEADROOM):
        rate, more = held_frequency(folder, chosen.band, voltage, found.name, name=f"ring_trim_{level * 1e3:.0f}mv", vtr=level)
        trim_rates.append(rate)
        held_steps += more
        print(f"band {chosen.band} with vtr at {level:.3f} V: {rate / 1e9:.4f} GHz", flush=True)
    track_range = 100 * (trim_rates[1] - trim_rates[0]) / TARGET_HZ
    band_span = 100 * float(np.diff(chosen.frequency(np.array(WINDOW)))[0]) / TARGET_HZ
    margin = track_margin(track_range, drift["box_pct"], band_span, kvco)

    params = folder / "ring_behav_params.sp"
    fit_error = write_behav_params(folder / "ring_curves.csv", params)
    print(f"behavioural fit written to {params}, worst error {fit_error:.3f} %", flush=True)

    steps = sum(each.steps for each in rises.values()) + sum(each.steps for each in full.values()) + held_steps
    cpu = (time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started) / 60
    print(f"sch_fmin_ghz = {fmin / 1e9:.4f}")
    print(f"sch_fmax_ghz = {fmax / 1e9:.4f}")
    print(f"sch_overlap_min_pct = {figures['overlap_min_pct']:.2f}")
    print(f"sch_band_8ghz = {chosen.band}")
    print(f"sch_vt_8ghz_v = {voltage:.4f}")
    print(f"sch_kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"sch_kvco_spread = {gains.max() / gains.min():.4f}")
    print(f"sch_kvco_spread_mid = {middle[TARGET_HZ]:.4f}")
    print(f"kvco_spread_mid_6ghz = {middle[6e9]:.4f}")
    print(f"kvco_spread_mid_7ghz = {middle[7e9]:.4f}")
    print(f"sch_drift_temp_pct = {drift['temp_pct']:.4f}")
    print(f"sch_drift_vdd_pct = {drift['vdd_pct']:.4f}")
    print(f"sch_drift_box_pct = {drift['box_pct']:.4f}")
    print(f"sch_kvdd_ratio = {supply_ratio:.4f}")
    print(f"sch_track_range_pct = {track_range:.4f}")
    print(f"band_span_pct = {band_span:.4f}")
    print(f"track_offset_mv = {TRACK_OFFSET_MV:g}")
    print(f"sch_track_margin_pct = {margin:.4f}")
    print(f"sch_ring_power_mw = {power * 1e3:.4f}")
    print(f"ramp_lag_pct = {lag:.4f}")
    print(f"ramp_bias_pct = {bias:.4f}")
    print(f"ideal_cap_ff = {ideal * 1e15:.4g}")
    print(f"finfets = {finfets}")
    print(f"sim_steps = {steps}")
    print(f"cpu_minutes = {cpu:.3f}")
    return 0
