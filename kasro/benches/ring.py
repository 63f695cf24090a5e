"""Ring oscillator bench"""

import csv
import re
import resource
import time
from pathlib import Path

import numpy as np

from .. import measure, spice
from ..bench import run_folder

BANDS = 32
WINDOW = (0.20, 0.50)
SWEEP = (0.10, 0.60)
TARGET_HZ = 8e9
# The ring's bias node settles with a time constant of about 0.25 ns at ss_hot, so every run waits 1 ns after en.
START = 1.0e-9
RAMP = 4e-9
HOLD = 2.6e-9
HELD_SETTLE = 0.6e-9
TIME_STEP = 2e-12
RETRY_STEP = 1.6e-12
FIT_ORDER = 4
LAG_LIMIT_PCT = 0.2
# Bands other than those that hold 6, 7 and 8 GHz are run on the up ramp alone, stopped here,
# and shifted by the up ramp's lag that the full sweeps of those bands measure.
RISE_TOP = 0.54
# The up ramp bends while the bias settles after the start, and by a different amount in each
# band, so it is fitted from here up.
RISE_BOTTOM = 0.16
# The up ramp alone reads about 27 mV late at every corner. The first pick of the bands to sweep
# allows for it, and the pick is checked once the lag is measured.
PROVISIONAL_LAG = 0.027
GRID = np.round(np.arange(SWEEP[0], SWEEP[1] + 1e-9, 0.01), 3)
PROBES = ["v(ck)", "i(vdd)"]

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

# The bias block runs from the start on its own supply, so its filtered ibr gate is settled in the
# operating point. Its other outputs are left open.
IBR_SINK = """Vbias vbias 0 {vdd}
Vben ben 0 {vdd}
Xbias ben ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vbias 0 bias"""
BIAS_NETS = {"en": "ben", "ibr": "ibr", "vdd": "vbias", "vss": "0"}
_sinks = {}


def bias_elements(netlist_text):
    """The bias block's ports, and each FinFET, resistor and capacitor in it with its nodes."""
    found = re.search(r"(?ims)^\.subckt\s+bias\s+([^\n]*)\n(.*?)^\.ends", netlist_text)
    if not found:
        raise spice.SpiceError("the netlist defines no subcircuit bias")
    ports = [word.lower() for word in found[1].split() if "=" not in word]
    elements = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(words[0][0].upper())
        if count is not None:
            elements.append((words, [word.lower() for word in words[1:1 + count]]))
    return ports, elements


def output_stage(netlist_text):
    """Lines of the bias block's ibr output stage, and the inner nodes at its edge.

    The stage is every element on ibr, and every element on the gate of a FinFET on ibr. Its
    inner nodes are renamed bias_NODE and its ports are given the bench's nets.
    """
    ports, elements = bias_elements(netlist_text)
    if "ibr" not in ports:
        raise spice.SpiceError("the bias block has no ibr port")
    gates = {nodes[1] for words, nodes in elements if words[0][0].upper() in "NM" and "ibr" in (nodes[0], nodes[2])}
    chosen = [(words, nodes) for words, nodes in elements if "ibr" in nodes or gates & set(nodes)]
    if not any(words[0][0].upper() in "NM" for words, _ in chosen):
        raise spice.SpiceError("no FinFET of the bias block drives ibr")
    inner = {node for _, nodes in chosen for node in nodes}
    edge = sorted(inner - gates - set(ports) - {"0"})
    if any(node != "ibr" and node in ports and node not in BIAS_NETS for _, nodes in chosen for node in nodes):
        raise spice.SpiceError("the bias block's ibr stage reaches a port that the ring bench leaves open")

    def net(node):
        if node in ports:
            return BIAS_NETS[node]
        return "0" if node == "0" else f"bias_{node}"

    lines = []
    for words, nodes in chosen:
        lines.append(" ".join([f"{words[0]}_bias"] + [net(node) for node in nodes] + words[1 + len(nodes):]))
    return lines, edge


def sink_equivalent(folder, corner_name, temp=None, vdd=None):
    """The bias block's ibr stage, with the nodes at its edge held at their operating point.

    The rest of the bias block costs as much time a step as the ring, and it settles before the
    run begins, so DC sources at its operating point stand in for it. Its filtered gate, and the
    kick that the ring's start gives it through the output device, are kept.
    """
    folder = Path(folder)
    _, netlist = spice.prepare(folder, corner_name)
    text = netlist.read_text()
    key = (text, corner_name, temp, vdd)
    if key not in _sinks:
        lines, edge = output_stage(text)
        body, _ = deck(0, 0.3, vtr=None, temp=temp, vdd=vdd)
        body = body[:body.index(".tran")] + ".tran 1p 1p\n"
        body += "\n".join(f".meas tran edge_{index} find v(xbias.{node}) at=1p" for index, node in enumerate(edge))
        name = "ring_bias_op" if temp is None and vdd is None else f"ring_bias_op_{temp:g}c_{(vdd or 0) * 1e3:.0f}mv"
        run = spice.simulate(body, folder, name, 1e-12, corner_name=corner_name)
        missing = [node for index, node in enumerate(edge) if f"edge_{index}" not in run.values]
        if missing:
            raise spice.SpiceError(f"the bias operating point printed no voltage for {', '.join(missing)}")
        sources = [f"Vbias_{node} bias_{node} 0 {run.values[f'edge_{index}']:.9f}" for index, node in enumerate(edge)]
        _sinks[key] = "\n".join(["Vbias vbias 0 {vdd}", "Vben ben 0 {vdd}"] + sources + lines)
    return _sinks[key]


def deck(band, fixed=None, step=None, vtr=None, temp=None, vdd=None, sink=None, rise=False):
    """The band's deck with the up and down ramp, or held at a fixed tuning voltage.

    vtr, temp and vdd replace the trim's vdd/2, the corner's temperature and its supply, and
    sink replaces the whole bias block. rise stops the run where the up ramp reaches RISE_TOP.
    """
    bits = "\n".join(f"Vb{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(5))
    low, high = SWEEP
    end = START + 2 * RAMP
    stop = START + HOLD if fixed is not None else rise_stop() if rise else end
    step = step or TIME_STEP
    tuning = f"pwl(0 {low} {START:g} {low} {START + RAMP:g} {high} {end:g} {low})" if fixed is None else f"{fixed:.6f}"
    trim = "{vdd/2}" if vtr is None else f"{vtr:.6f}"
    overrides = []
    if temp is not None:
        overrides.append(f".temp {temp:g}")
    if vdd is not None:
        overrides.append(f".param vdd={vdd:g}")
    return f"""
.option method=trap
{chr(10).join(overrides)}

* supplies
Vdd vdd 0 {{vdd}}
Vld vld 0 {{vdd}}

* controls
Ven en 0 pwl(0 0 20p {{vdd}})
{bits}

* tuning voltage and centring trim
Vt vt 0 {tuning}
Vtr vtr 0 {trim}

* fixed share from the bias block
{sink or IBR_SINK}

* ring under test
Xring vt vtr en ibr band0 band1 band2 band3 band4 ck vdd 0 ring

* divider on its own supply, output buffer and retimer as gate loads
Xdiv ck vld ck2 vld 0 div_tspc2
Cck2 ck2 0 2f
Cobuf ck 0 1f
Cretime ck 0 2f

.tran {step:g} {stop:g} 0 {step:g}
""", stop


def rise_stop():
    low, high = SWEEP
    return START + RAMP * (RISE_TOP - low) / (high - low)


def tuning_voltage(when):
    """The ramp's voltage at the given times."""
    low, high = SWEEP
    rising = np.clip((when - START) / RAMP, 0, 1)
    falling = np.clip((when - START - RAMP) / RAMP, 0, 1)
    return low + (high - low) * (rising - falling)


def two_cycle_rates(waves, level):
    """Start and end of every two-cycle span of ck, its rate and the ramp's voltage at its middle edge.

    Spans of two cycles are used, because the divider's load makes alternate periods differ by about 1 %.
    """
    edges = measure.crossings(waves["time"], waves["v(ck)"], level, "rise")
    first, last = edges[:-2], edges[2:]
    return first, last, 2.0 / (last - first), tuning_voltage(edges[1:-1])


class Sweep:
    """One band's transient: its up and down fits, and the waveforms behind them."""

    def __init__(self, band, waves, level, steps):
        self.band = band
        self.waves = waves
        self.steps = steps
        first, last, rate, voltage = two_cycle_rates(waves, level)
        up = (first >= START) & (last <= START + RAMP)
        down = (first >= START + RAMP) & (last <= START + 2 * RAMP)
        if up.sum() < 3 * FIT_ORDER or down.sum() < 3 * FIT_ORDER:
            raise measure.MeasureError(f"band {band}: only {up.sum()} and {down.sum()} cycles on the two ramps")
        self.up = np.polynomial.Polynomial.fit(voltage[up], rate[up], FIT_ORDER)
        self.down = np.polynomial.Polynomial.fit(voltage[down], rate[down], FIT_ORDER)
        below = (first >= START) & (last <= rise_stop()) & (voltage >= RISE_BOTTOM)
        self.rise = np.polynomial.Polynomial.fit(voltage[below], rate[below], FIT_ORDER)
        residual = np.concatenate([rate[up] - self.up(voltage[up]), rate[down] - self.down(voltage[down])])
        self.residual_pct = 100 * float(np.sqrt(np.mean(residual ** 2)) / np.mean(rate[up]))
        inside = np.linspace(*WINDOW, 61)
        self.lag_pct = 100 * float(np.max(np.abs(self.up(inside) - self.down(inside)) / (self.up(inside) + self.down(inside))))

    def frequency(self, voltage):
        """Mean of the up and down fits, which cancels the ramp's first-order lag."""
        return 0.5 * (self.up(voltage) + self.down(voltage))

    def gain(self, voltage):
        return 0.5 * (self.up.deriv()(voltage) + self.down.deriv()(voltage))

    def rise_lag(self):
        """Voltages over the sweep, and how much later the up ramp alone reaches each one's frequency, in V."""
        voltages = np.linspace(*SWEEP, 501)
        return voltages, reach(self.rise, self.frequency(voltages)) - voltages

    def power(self, voltage, vdd):
        """Supply power where the ramp passes voltage, over two cycles either way, both ramps averaged."""
        low, high = SWEEP
        share = (voltage - low) / (high - low)
        period = 1.0 / self.frequency(voltage)
        values = []
        for when in (START + share * RAMP, START + (2 - share) * RAMP):
            values.append(measure.average_power(self.waves["time"], self.waves["i(vdd)"], vdd,
                                                when - 2 * period, when + 2 * period))
        return float(np.mean(values))


def reach(fit, rates, points=5001):
    """Voltages at which a fit of the up ramp reaches the given rates, extended linearly past its rising part.

    The fit can dip just after the ramp starts, while the bias settles, so only the part that
    rises up to RISE_TOP is inverted, and it must begin below the window.
    """
    voltages = np.linspace(RISE_BOTTOM, RISE_TOP, points)
    values = fit(voltages)
    falling = np.nonzero(np.diff(values) <= 0)[0]
    begin = falling[-1] + 1 if falling.size else 0
    if voltages[begin] >= WINDOW[0]:
        raise measure.MeasureError(f"the up ramp's fit does not rise steadily from {WINDOW[0]} to {RISE_TOP} V")
    voltages, values = voltages[begin:], values[begin:]
    rates = np.asarray(rates, dtype=float)
    found = np.interp(rates, values, voltages)
    slope = (voltages[1] - voltages[0]) / (values[1] - values[0]), (voltages[-1] - voltages[-2]) / (values[-1] - values[-2])
    found = np.where(rates < values[0], voltages[0] + (rates - values[0]) * slope[0], found)
    return np.where(rates > values[-1], voltages[-1] + (rates - values[-1]) * slope[1], found)


def central_gain(frequency, voltage, step=1e-4):
    """Hz per V of a frequency law, by a central difference of step volts either side."""
    voltage = np.asarray(voltage, dtype=float)
    return (frequency(voltage + step) - frequency(voltage - step)) / (2 * step)


class Rise:
    """One band's up ramp alone, read through the lag that a full sweep of another band measured."""

    def __init__(self, band, waves, level, steps):
        self.band = band
        self.waves = waves
        self.steps = steps
        first, last, rate, voltage = two_cycle_rates(waves, level)
        up = (first >= START) & (last <= rise_stop()) & (voltage >= RISE_BOTTOM)
        if up.sum() < 3 * FIT_ORDER:
            raise measure.MeasureError(f"band {band}: only {up.sum()} cycles on the up ramp")
        self.rise = np.polynomial.Polynomial.fit(voltage[up], rate[up], FIT_ORDER)
        self.residual_pct = 100 * float(np.sqrt(np.mean((rate[up] - self.rise(voltage[up])) ** 2)) / np.mean(rate[up]))
        self.lag = None

    def calibrate(self, voltages, lag):
        self.lag = (np.asarray(voltages, dtype=float), np.asarray(lag, dtype=float))

    def frequency(self, voltage):
        if self.lag is None:
            raise measure.MeasureError(f"band {self.band}: the up ramp's lag has not been measured")
        voltage = np.asarray(voltage, dtype=float)
        return self.rise(voltage + np.interp(voltage, *self.lag))

    def gain(self, voltage, step=1e-4):
        return central_gain(self.frequency, voltage, step)


def simulate(folder, name, band, fixed, corner_name, **changes):
    """Run a band's deck, and once more with shorter steps if the solver gives up.

    At ff_cold, 2.5 ps steps ended in 'Timestep too small' in every band that was given them.
    """
    changes["sink"] = sink_equivalent(folder, corner_name, changes.get("temp"), changes.get("vdd"))
    for step in (TIME_STEP, RETRY_STEP):
        body, stop = deck(band, fixed, step, **changes)
        try:
            return spice.simulate(body, folder, name, stop, save=PROBES, corner_name=corner_name)
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error) or step == RETRY_STEP:
                raise
            print(f"{name}: the solver gave up at {step * 1e12:g} ps steps, running again at "
                  f"{RETRY_STEP * 1e12:g} ps", flush=True)


def sweep(folder, band, corner_name=None, vtr=None):
    found = spice.corner(corner_name)
    result = simulate(folder, f"ring_band{band:02d}", band, None, found.name, vtr=vtr)
    return Sweep(band, result.waves, found.vdd / 2, len(result.waves["time"]))


def band_lags(full, bands):
    """The up ramp's lag in each band, interpolated by code between the bands swept up and down."""
    swept = sorted(full)
    voltages = full[swept[0]].rise_lag()[0]
    table = np.array([full[band].rise_lag()[1] for band in swept])
    lags = [np.array([np.interp(band, swept, column) for column in table.T]) for band in bands]
    return voltages, lags


def calibrate(full, rises):
    """Give every up ramp alone the lag of the full sweeps; return the voltages and each band's lag."""
    voltages, lags = band_lags(full, list(rises))
    for each, lag in zip(rises.values(), lags):
        each.calibrate(voltages, lag)
    return voltages, lags


class Between:
    """A band not yet run, interpolated in log frequency between its two neighbours."""

    def __init__(self, band, lower, upper):
        self.band, self.lower, self.upper = band, lower, upper

    def frequency(self, voltage):
        return np.sqrt(self.lower.frequency(voltage) * self.upper.frequency(voltage))

    def gain(self, voltage, step=1e-4):
        return central_gain(self.frequency, voltage, step)


def rise(folder, band, corner_name=None):
    """The band's up ramp alone, up to RISE_TOP."""
    found = spice.corner(corner_name)
    result = simulate(folder, f"ring_rise{band:02d}", band, None, found.name, rise=True)
    return Rise(band, result.waves, found.vdd / 2, len(result.waves["time"]))


def held_frequency(folder, band, voltage, corner_name=None, name=None, vtr=None, temp=None, vdd=None):
    """Frequency in Hz with the tuning voltage held, over an even number of cycles after settling."""
    found = spice.corner(corner_name)
    name = name or f"ring_band{band:02d}_held"
    result = simulate(folder, name, band, voltage, found.name, vtr=vtr, temp=temp, vdd=vdd)
    level = (found.vdd if vdd is None else vdd) / 2
    edges = measure.crossings(result.waves["time"], result.waves["v(ck)"], level, "rise")
    edges = edges[edges >= START + HELD_SETTLE]
    if edges.size < 9:
        raise measure.MeasureError(f"band {band} held at {voltage:.3f} V gave only {edges.size} rising edges")
    cycles = 2 * ((edges.size - 1) // 2)
    return cycles / (edges[cycles] - edges[0]), len(result.waves["time"])


def curve(folder, band, vt_points, corner_name=None):
    """Frequencies in Hz of one band at the given tuning voltages."""
    low, high = SWEEP
    points = np.asarray(vt_points, dtype=float)
    if np.any(points < low) or np.any(points > high):
        raise measure.MeasureError(f"tuning voltages must lie within {low} to {high} V")
    return [float(value) for value in sweep(Path(folder), band, corner_name).frequency(points)]


def subcircuits(text):
    """Body lines of every subcircuit in a netlist, by name."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        found[match[1].lower()] = [line.strip() for line in match[2].splitlines()]
    return found


def count_parts(text, name="ring"):
    """FinFET instances and ideal capacitance other than {cw} in a subcircuit and its helpers, in F."""
    bodies = subcircuits(text)

    def walk(cell):
        if cell not in bodies:
            raise spice.SpiceError(f"the netlist defines no subcircuit {cell}")
        devices, capacitance = 0, 0.0
        for line in bodies[cell]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].upper()
            if kind in "NM":
                devices += 1
            elif kind == "C" and len(words) >= 4 and words[3].lower() != "{cw}":
                capacitance += spice.passive_value(words[3], {"cfac": 1.0})
            elif kind == "X":
                inner, more = walk(words[-1].lower())
                devices += inner
                capacitance += more
        return devices, capacitance

    return walk(name)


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
    for band in sorted(set(range(0, BANDS, 2)) | {BANDS - 1}):
        rises[band] = rise(folder, band, found.name)
        rises[band].calibrate(SWEEP, (PROVISIONAL_LAG, PROVISIONAL_LAG))
        print(f"band {band:2d}: up ramp fitted to {rises[band].residual_pct:.3f} % rms", flush=True)

    # sweep the bands that hold 6, 7 and 8 GHz up and down, and read the others through their lag
    full = {}

    def targets_swept():
        for _ in range(BANDS):
            sweeps = [full.get(band) or rises.get(band) or Between(band, rises[band - 1], rises[band + 1])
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
            rises[band] = rise(folder, band, found.name)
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
