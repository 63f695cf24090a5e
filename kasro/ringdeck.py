"""Ring decks and sweep readers"""

import re
from pathlib import Path

import numpy as np

from . import measure, spice
from .bands import WINDOW

SWEEP = (0.10, 0.60)
# The ring's bias node settles with a time constant of about 0.25 ns at ss_hot, so every run waits 1 ns after en.
START = 1.0e-9
RAMP = 4e-9
HOLD = 2.6e-9
HELD_SETTLE = 0.6e-9
TIME_STEP = 2e-12
RETRY_STEP = 1.6e-12
FIT_ORDER = 4
# Bands other than those that hold 6, 7 and 8 GHz are run on the up ramp alone, stopped here,
# and shifted by the up ramp's lag that the full sweeps of those bands measure.
RISE_TOP = 0.54
# The up ramp bends while the bias settles after the start, and by a different amount in each
# band, so it is fitted from here up.
RISE_BOTTOM = 0.16
# The up ramp alone reads about 27 mV late at every corner. The first pick of the bands to sweep
# allows for it, and the pick is checked once the lag is measured.
PROVISIONAL_LAG = 0.027
PROBES = ["v(ck)", "i(vdd)"]

# The bias block runs from the start on its own supply, so its filtered ibr gate is settled in the
# operating point. Its other outputs are left open.
IBR_SINK = """Vbias vbias 0 {vdd}
Vben ben 0 {vdd}
Xbias ben ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vbias 0 bias"""
BIAS_NETS = {"en": "ben", "ibr": "ibr", "vdd": "vbias", "vss": "0"}
_sinks = {}
# the core and its mirrors settle within tens of nanoseconds from a supply ramp
BIAS_SETTLE = 100e-9
_levels = {}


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


def edge_lines(edge, when):
    return "\n".join(f".meas tran edge_{index} find v(xbias.{node}) at={when:g}" for index, node in enumerate(edge))


def ramped(body):
    """The bias's supply and enable ramped from zero over 1 ns, and the ring's enable held low."""
    changes = [(r"(?m)^Vbias vbias 0 \{vdd\}$", "Vbias vbias 0 pwl(0 0 1n {vdd})"),
               (r"(?m)^Vben ben 0 \{vdd\}$", "Vben ben 0 pwl(0 0 1n {vdd})"),
               (r"(?m)^Ven en 0 .*$", "Ven en 0 0")]
    for pattern, line in changes:
        body, count = re.subn(pattern, line, body)
        if count != 1:
            raise spice.SpiceError(f"the ring's bias deck has no single line for {line.split()[0]}")
    return body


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
        body = body[:body.index(".tran")]
        name = "ring_bias_op" if temp is None and vdd is None else f"ring_bias_op_{temp:g}c_{(vdd or 0) * 1e3:.0f}mv"
        try:
            run = spice.simulate(body + ".tran 1p 1p\n" + edge_lines(edge, 1e-12), folder, name, 1e-12,
                                 corner_name=corner_name)
        except spice.SpiceError as error:
            # Settle the bias from its supply ramp, with the ring held off, where the solver finds
            # no operating point for the two together (seen at ff, -40 C and 0.735 V).
            if not spice.no_operating_point(error):
                raise
            print(f"{name}: no operating point, settling the bias from a supply ramp", flush=True)
            run = spice.simulate(ramped(body) + f".tran 10p {BIAS_SETTLE:g} uic\n" + edge_lines(edge, BIAS_SETTLE),
                                 folder, f"{name}_ramp", BIAS_SETTLE, corner_name=corner_name)
        missing = [node for index, node in enumerate(edge) if f"edge_{index}" not in run.values]
        if missing:
            raise spice.SpiceError(f"the bias operating point printed no voltage for {', '.join(missing)}")
        sources = [f"Vbias_{node} bias_{node} 0 {run.values[f'edge_{index}']:.9f}" for index, node in enumerate(edge)]
        _sinks[key] = "\n".join(["Vbias vbias 0 {vdd}", "Vben ben 0 {vdd}"] + sources + lines)
    return _sinks[key]


def line_nodes(netlist_text):
    """Nodes of the ring's ideal capacitors other than its wire loads, less the rails."""
    bodies = subcircuits(netlist_text)
    if "ring" not in bodies:
        raise spice.SpiceError("the netlist defines no subcircuit ring")
    nodes = []
    for line in bodies["ring"]:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C" and words[3].lower() != "{cw}":
            nodes += [node.lower() for node in words[1:3] if node.lower() not in ("vdd", "vss", "0")]
    return sorted(set(nodes))


def line_time_constant(netlist_text, params):
    """Largest R*C of the ring's filtered bias lines, in seconds, with the corner's rfac and cfac."""
    bodies = subcircuits(netlist_text)
    if "ring" not in bodies:
        raise spice.SpiceError("the netlist defines no subcircuit ring")
    resistors, capacitance = [], {}
    for line in bodies["ring"]:
        words = line.split()
        if len(words) < 4 or words[3].lower() == "{cw}":
            continue
        kind = words[0][0].upper()
        ends = [node.lower() for node in words[1:3]]
        if kind == "R":
            resistors.append((ends, spice.passive_value(words[3], params)))
        elif kind == "C":
            for node in ends:
                capacitance[node] = capacitance.get(node, 0.0) + spice.passive_value(words[3], params)
    found = [resistance * capacitance[node] for ends, resistance in resistors for node in ends
             if node in capacitance and node not in ("vdd", "vss", "0")]
    if not found:
        raise spice.SpiceError("the ring has no filtered bias line")
    return max(found)


def line_levels(folder, corner_name, sink, vtr=None, temp=None, vdd=None):
    """An .ic line that starts the ring's filtered lines where a run with en high settles them.

    The line filters take microseconds to settle from the clamps that en holds them at, so every
    run starts them at the operating point of a one-step deck with en high from the start.
    """
    folder = Path(folder)
    _, netlist = spice.prepare(folder, corner_name)
    text = netlist.read_text()
    nodes = line_nodes(text)
    if not nodes:
        return ""
    key = (text, corner_name, sink, vtr, temp, vdd)
    if key not in _levels:
        body, _ = deck(0, 0.3, vtr=vtr, temp=temp, vdd=vdd, sink=sink)
        body = body.replace("Ven en 0 pwl(0 0 20p {vdd})", "Ven en 0 {vdd}")
        body = body[:body.index(".tran")] + ".ic v(xring.n3)={vdd}\n.tran 1p 1p\n"
        body += "\n".join(f".meas tran line_{index} find v(xring.{node}) at=1p" for index, node in enumerate(nodes))
        name = "ring_lines_op" + ("" if vtr is None else f"_vtr{vtr * 1e3:.0f}mv") + \
            ("" if temp is None and vdd is None else f"_{temp:g}c_{(vdd or 0) * 1e3:.0f}mv")
        run = spice.simulate(body, folder, name, 1e-12, corner_name=corner_name)
        missing = [node for index, node in enumerate(nodes) if f"line_{index}" not in run.values]
        if missing:
            raise spice.SpiceError(f"the ring's line operating point printed no voltage for {', '.join(missing)}")
        _levels[key] = ".ic " + " ".join(f"v(xring.{node})={run.values[f'line_{index}']:.9f}"
                                         for index, node in enumerate(nodes))
    return _levels[key]


def deck(band, fixed=None, step=None, vtr=None, temp=None, vdd=None, sink=None, rise=False, lines=None):
    """The band's deck with the up and down ramp, or held at a fixed tuning voltage.

    vtr, temp and vdd replace the trim's vdd/2, the corner's temperature and its supply, and
    sink replaces the whole bias block. rise stops the run where the up ramp reaches RISE_TOP.
    lines is an .ic line that starts the ring's filtered bias lines at their operating point.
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
Vhold hold 0 0
{bits}

* tuning voltage and centring trim
Vt vt 0 {tuning}
Vtr vtr 0 {trim}

* fixed share from the bias block
{sink or IBR_SINK}

* ring under test
Xring vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd 0 ring

* divider on its own supply, output buffer and retimer as gate loads
Xdiv ck vld ck2 vld 0 div_tspc2
Cck2 ck2 0 2f
Cobuf ck 0 1f
Cretime ck 0 2f
{lines or ""}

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


class ShortRamp(measure.MeasureError):
    """An up ramp alone with too few cycles to fit."""


class Rise:
    """One band's up ramp alone, read through the lag that a full sweep of another band measured."""

    def __init__(self, band, waves, level, steps):
        self.band = band
        self.waves = waves
        self.steps = steps
        first, last, rate, voltage = two_cycle_rates(waves, level)
        up = (first >= START) & (last <= rise_stop()) & (voltage >= RISE_BOTTOM)
        if up.sum() < 3 * FIT_ORDER:
            raise ShortRamp(f"band {band}: only {up.sum()} cycles on the up ramp")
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
    changes["lines"] = line_levels(folder, corner_name, changes["sink"], changes.get("vtr"), changes.get("temp"),
                                   changes.get("vdd"))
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


def rise_or_sweep(folder, band, corner_name=None):
    """The band's up ramp alone (a Rise), or its sweep up and down (a Sweep) where the up ramp
    alone holds too few cycles to fit."""
    try:
        return rise(folder, band, corner_name)
    except ShortRamp as error:
        # At ff, -40 C with the capacitors 20 % high the slowest band gave 11 two-cycle spans on
        # its up ramp alone, one short of the fit's 12; its sweep up and down has both ramps.
        print(f"{error}; sweeping it up and down instead", flush=True)
        return sweep(folder, band, corner_name)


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
