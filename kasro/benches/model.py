"""Loop model bench"""

import dataclasses
import resource
import time

import numpy as np

from .. import jitter, logic, measure, model, noise, plant, ringdeck, spice
from ..bands import BANDS, WINDOW, choose_band
from ..bench import run_folder
from ..inputs import DETECTOR_DEG, model_inputs
from ..reference import AMPLITUDES, PERIOD, REFERENCE_HZ
from ..ringdeck import SWEEP

RATIOS = (24, 28, 32)
LOCK_SHARES = (0.2, 0.35, 0.5, 0.65, 0.8)
STEP_DEG = 10.0
STEP_CYCLES = 200
CALWAIT_CYCLES = 544
PLACED_GAIN_HZ = 8.5e6


# model over the lock points

def lock_points(sweep):
    """Tuning voltages where the band sits at 20 to 80 % of its span across the window."""
    low, high = sweep.frequency(np.array(WINDOW))
    voltages = np.linspace(*WINDOW, 601)
    rates = sweep.frequency(voltages)
    return [float(np.interp(low + share * (high - low), rates, voltages)) for share in LOCK_SHARES]


def evaluate(params, vt, sweep_range):
    """Bandwidth, peaking, slowest time constant and the flags of one lock point."""
    loop = model.SampledLoop(params)
    grid = loop.frequencies()
    response = np.abs(loop.closed_loop(grid))
    step = loop.step_response(STEP_DEG, STEP_CYCLES)
    found = model.flags({"vt": vt + step["vt"].min(), "vt_peak": vt + step["vt"].max()},
                        {"vt": sweep_range, "vt_peak": sweep_range})
    return {"bw": model.bandwidth_hz(grid, response), "peaking": model.peaking_db(grid, response),
            "tau": loop.slowest_tau_s(0.01), "gain": loop.loop_gain(), "flags": found, "stable": loop.stable}


def cpu_minutes():
    return (time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime) / 60


def run(corner_name=None, track=None):
    corner = spice.corner(corner_name)
    folder = run_folder("model", corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = cpu_minutes()
    print(f"model bench at {corner.name} in {folder}", flush=True)
    inputs = model_inputs(folder, corner.name, track=track)
    bands = inputs["bands"]
    base = inputs["params"]
    detector = inputs["detector"]
    vmid = corner.vdd / 2

    # choose a band for every ratio
    chosen = {32: (inputs["band"], inputs["vt_lock_v"])}
    for ratio in sorted(RATIOS, reverse=True):
        if ratio not in chosen:
            start = max(chosen[other][0] for other in chosen if other > ratio)
            chosen[ratio] = choose_band(bands, ratio * REFERENCE_HZ, start)
        print(f"N = {ratio}: band {chosen[ratio][0]}, {ratio * REFERENCE_HZ / 1e9:.1f} GHz at {chosen[ratio][1]:.4f} V",
              flush=True)

    # The plant interpolates the ring between the swept bands, so both ends of the bank are run on
    # the up ramp alone to anchor it. Without them lock_time_us moved by one search step at tt.
    ends = [band for band in (0, BANDS - 1) if band not in bands.seen]
    if ends:
        lag_voltages, lags = ringdeck.band_lags(bands.seen, ends)
        for band, lag in zip(ends, lags):
            anchor = bands.anchor(band)
            anchor.calibrate(lag_voltages, lag)
            bands.seen[band] = anchor
            low, high = anchor.frequency(np.array(WINDOW))
            print(f"ring band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz across the window, up ramp only", flush=True)

    # start the RTL around the plant built from these figures
    lock_time = None
    try:
        lock_time = logic.model_lock_time(inputs, folder / "logic")
        print(f"the RTL's cold start at N = 32 locked {lock_time:.2f} us after en, calibration included", flush=True)
    except (logic.LogicError, plant.PlantError, spice.SpiceError) as error:
        print(f"the RTL's cold start gave no lock time: {error}", flush=True)

    # run the model at every ratio, lock point and amplitude
    results, flagged = [], []
    for ratio in RATIOS:
        sweep = bands(chosen[ratio][0])
        for vt in lock_points(sweep):
            for label in AMPLITUDES:
                params = dataclasses.replace(base, n=ratio, kvco=float(sweep.gain(vt)), kpd=detector[label]["kpd"])
                found = evaluate(params, vt, SWEEP)
                found |= {"ratio": ratio, "vt": vt, "amplitude": label}
                results.append(found)
                flagged += [f"N = {ratio}, vt {vt:.3f} V, {label}: {line}" for line in found["flags"]]
                if not found["stable"]:
                    print(f"N = {ratio}, vt {vt:.3f} V, {label}: the sampled loop is unstable, so its response on "
                          f"the unit circle is not a physical bandwidth or peaking", flush=True)
                print(f"N = {ratio}, vt {vt:.3f} V, {label}: bandwidth {found['bw'] / 1e6:.2f} MHz, peaking "
                      f"{found['peaking']:.2f} dB, slowest tau {found['tau'] * 1e9:.1f} ns", flush=True)

    # estimate the jitter at 8 GHz over the lock points
    sweep32 = inputs["sweep"]
    points = [(f"vt {vt:.3f} V, {label}", dataclasses.replace(base, n=32, kvco=float(sweep32.gain(vt)),
                                                              kpd=detector[label]["kpd"]))
              for vt in lock_points(sweep32) for label in AMPLITUDES]
    before = cpu_minutes()
    try:
        noise.estimate(folder / "jitter", corner, inputs["band"], inputs["vt_lock_v"], points)
    except (spice.SpiceError, measure.MeasureError, jitter.JitterError, model.ModelError) as error:
        print(f"the jitter estimate gave no figure: {error}", flush=True)
    print(f"jitter_cpu_minutes = {cpu_minutes() - before:.3f}", flush=True)

    # check each detector's zero against its measured phases
    for label, figures in detector.items():
        flagged += [f"detector at {label}: {line}" for line in
                    model.flags({"zero_deg": figures["zero_deg"]}, {"zero_deg": (-DETECTOR_DEG, DETECTOR_DEG)})]
    for line in flagged:
        print(f"outside the measured data: {line}", flush=True)

    # collect the spread factors
    kvco_vmid = float(sweep32.gain(vmid))
    lock_gains = [float(sweep32.gain(vt)) for vt in lock_points(sweep32)]
    per_ratio = [float(bands(chosen[ratio][0]).gain(vmid)) / ratio for ratio in RATIOS]
    worst = inputs["worst_amplitude"]
    r1 = inputs["filter"]["r1"]
    gm = inputs["tia"]["gm"]
    ratio_vmid = detector[worst]["kpd"] * gm * r1 * kvco_vmid / 32 / PLACED_GAIN_HZ
    gains = [found["gain"] / PLACED_GAIN_HZ for found in results]

    # add track's offset and the vtr leakage with the worse sign
    track = inputs["track"]
    offset = abs(track["track_offset_mv"]) + 1e3 * abs(track["leak_a"]) / track["track_gm"]

    cpu = cpu_minutes() - started
    print(f"kpd_v_per_rad_200mv = {detector['200mv']['kpd']:.4f}")
    print(f"kpd_v_per_rad_700mv = {detector['700mv']['kpd']:.4f}")
    print(f"kpd_v_per_rad = {detector[worst]['kpd']:.4f}")
    print(f"pd_pole_mhz = {inputs['pd_pole_hz'] / 1e6:.1f}")
    print(f"gm_us = {gm * 1e6:.2f}")
    print(f"gm_vc_spread = {inputs['tia']['gm_spread']:.4f}")
    print(f"rout_kohm = {inputs['tia']['rout'] / 1e3:.0f}")
    print(f"gm_r1 = {gm * r1:.4f}")
    print(f"kpd_gm_r1 = {detector[worst]['kpd'] * gm * r1:.4f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {inputs['filter']['c1'] * 1e12:.4f}")
    print(f"c2_ff = {inputs['filter']['c2'] * 1e15:.2f}")
    print(f"r3_kohm = {inputs['filter']['r3'] / 1e3:.4f}")
    print(f"c3_ff = {inputs['filter']['c3'] * 1e15:.2f}")
    for ratio in RATIOS:
        print(f"band_n{ratio} = {chosen[ratio][0]}")
    print(f"vt_8ghz_v = {inputs['vt_lock_v']:.4f}")
    print(f"kvco_8g_vmid_ghz_per_v = {kvco_vmid / 1e9:.4f}")
    print(f"kvco_spread_lockpoints = {max(lock_gains) / min(lock_gains):.4f}")
    print(f"kvco_over_n_spread = {max(per_ratio) / min(per_ratio):.4f}")
    print(f"kvtr_ghz_per_v = {track['kvtr'] / 1e9:.4f}")
    print(f"loop_gain_ratio = {ratio_vmid:.4f}")
    print(f"loop_gain_ratio_min = {min(gains):.4f}")
    print(f"loop_gain_ratio_max = {max(gains):.4f}")
    print(f"bw_min_mhz = {min(found['bw'] for found in results) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(found['bw'] for found in results) / 1e6:.3f}")
    print(f"peaking_db = {max(found['peaking'] for found in results):.3f}")
    print(f"slowest_tau_ns = {max(found['tau'] for found in results) * 1e9:.2f}")
    print(f"calwait_tau_ratio = {min(CALWAIT_CYCLES * PERIOD / found['tau'] for found in results):.3f}")
    print(f"track_offset_mv = {offset:.3f}")
    if lock_time is not None:
        print(f"lock_time_us = {lock_time:.3f}")
    print(f"unstable_points = {sum(not found['stable'] for found in results)}")
    print(f"outside_data_flags = {len(flagged)}")
    print(f"lock_points = {len(results)}")
    print(f"cpu_minutes = {cpu:.3f}")
    return 0


def main(corner_name=None):
    return run(corner_name)
