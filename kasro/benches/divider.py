"""Divider I/Q and retiming bench"""

import math
import resource
import time

import numpy as np

from .. import measure, mismatch, quadrature, spice
from ..bench import run_folder
from ..reference import REFERENCE_HZ
from ..ringdeck import count_parts

OUTPUT_PERIOD = 1 / REFERENCE_HZ
RATIOS = (24, 28, 32)
STEPS_PER_CYCLE = 50
EDGE_SHARE = 0.15
SOURCE_OHMS = 100

# The latches have no operating point, so a whole-chain run starts from uic, and the Johnson counter
# corrects any start state within five ck2 cycles. The settling is a whole number of ring cycles at
# N = 32, so that a seed run's clock keeps its phase. The window then holds a whole output period
# from the first divi edge, which may come half a period after the settling.
SETTLE_PERIODS = 0.625
MEASURE_PERIODS = 1.55

# A seed run starts from the state of the whole chain at N = 32 a few ring cycles ahead of a rising
# divi, and ends just after the divq fall three quarters of a period later. The state is read at
# one of SNAPSHOTS times, a ring cycle apart, over one output period after the settling.
SNAPSHOTS = 32
SNAPSHOT_CYCLES = 1
SEED_LEAD_CYCLES = 1
SEED_TAIL_CYCLES = 0.5
SEED_START_CYCLES = 0.5

# Seeds run at 36 steps a ring cycle. At tt 40 steps moved single views by up to 0.012 degree.
SEED_STEPS_PER_CYCLE = 36

# mismatch seeds
SEED_RATIO = 32
SEEDS = tuple(range(1, 33))
SEEDED = ("div_678", "div_ms2", "retimer")

# state of a seed run's start
INSTANCES = {"x678": "div_678", "xms2": "div_ms2", "xret": "retimer", "xrcpd": "rcpd"}
TOP_NETS = ("ck_g0", "ck_g1", "ck", "ck2", "ck8", "di", "dq", "divi", "divib", "divq", "divqb", "ibn", "ibp", "v0", "v0b")

# detector and logic loads
# The RCPD itself is in the deck. These stand for the FD and the logic clock, which load only divi and divq.
EXTRA_LOAD_F = {"divi": 2e-15, "divq": 1e-15}
RCPD_BIAS_A = 10e-6
TRIM_BITS = (1, 1, 0, 0)

PAIRS = {"i": ("v(divi)", "v(divq)"), "ib": ("v(divib)", "v(divqb)")}
POLARITIES = ("rise", "fall")
PROBES = ["v(ck)", "v(ck2)", "v(di)", "v(dq)", "v(xret.sid)", "v(xret.sqd)",
          "v(divi)", "v(divib)", "v(divq)", "v(divqb)", "i(vchain)"]

BUFFER = """R{name} {name}_src {name}_g0 {ohms}
N{name}1n {name}_g1 {name}_g0 0 0 nmos_lvt l=20n nfin=4
N{name}1p {name}_g1 {name}_g0 vdd vdd pmos_lvt l=20n nfin=4
N{name}2n {name} {name}_g1 0 0 nmos_lvt l=20n nfin=8
N{name}2p {name} {name}_g1 vdd vdd pmos_lvt l=20n nfin=8"""


def views():
    return [f"{pair}_{polarity}" for pair in PAIRS for polarity in POLARITIES]


def clock_source(name, period, rise, fall, edge):
    """A clock from the tanh of a sine, crossing mid-rail at rise and fall within its period.

    A pulse source puts a breakpoint on every corner, and ngspice spends about four extra steps on
    each, so the clocks are smooth instead, with 10-90 % edges as fast as a trapezoid's.
    """
    high = ((fall - rise) % period) / period
    angle = math.pi * (0.5 - high)
    omega = 2 * math.pi / period
    gain = 2.197 / (0.8 * edge * omega * math.cos(angle))
    phase = (angle - omega * rise) % (2 * math.pi)
    return (f"B{name} {name}_src 0 v={{vdd/2*(1+tanh({gain:.6g}*(sin({omega:.9g}*time+{phase:.9g})"
            f"-({math.sin(angle):.6g}))))}}")


def pulse_source(name, period, rise, fall, edge):
    """A trapezoid clock crossing mid-rail at rise and fall within its period."""
    start = (rise - edge / 2) % period
    width = (fall - rise) % period - edge
    return f"V{name} {name}_src 0 pulse(0 {{vdd}} {start:g} {edge:g} {edge:g} {width:g} {period:g})"


def deck(ratio, stop, ck2_edges=None, suffix="", shift=0.0, initial=None, snapshots=(), steps=STEPS_PER_CYCLE,
         smooth=True):
    """The chain at one ratio, whole, or reduced when the ck2 source's edges are given.

    The reduced deck drops div_tspc2 and drives ck2 from its own source and buffer, whose rising
    and falling mid-rail times within two ring periods are ck2_edges. Every source runs shift
    seconds ahead, so that a seed run can start from the whole chain's state at that time, given
    as initial voltages by node. snapshots lists (name, node, time) measures of node voltages.
    smooth picks the clocks of clock_source, or else pulse sources with the same edges.
    """
    ring_period = 1 / (ratio * REFERENCE_HZ)
    edge = EDGE_SHARE * ring_period
    select = {24: (0, 0), 28: (1, 0), 32: (0, 1)}[ratio]
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(TRIM_BITS))
    loads = "\n".join(f"Cload_{net} {net} 0 {value:g}" for net, value in EXTRA_LOAD_F.items())
    source = clock_source if smooth else pulse_source
    clocks = [source("ck", ring_period, edge / 2 - shift, (ring_period + edge) / 2 - shift, edge),
              BUFFER.format(name="ck", ohms=SOURCE_OHMS)]
    if ck2_edges is None:
        clocks.append(f"Xtspc ck en ck2 vddc 0 div_tspc2")
    else:
        clocks += [source("ck2", 2 * ring_period, *ck2_edges, edge), BUFFER.format(name="ck2", ohms=SOURCE_OHMS)]
    clock_text = "\n".join(clocks)
    late = {name: (delay - shift) % OUTPUT_PERIOD for name, delay in (("i", 0.0), ("q", OUTPUT_PERIOD / 4))}
    states = "\n".join(f".ic v({node})={value:.6g}" for node, value in (initial or {}).items())
    measures = "\n".join(f".meas tran {name} find v({node}) at={time:.9g}" for name, node, time in snapshots)
    return f"""
.option method=trap
* The clock buffer input can stop with a too-small time step under the default charge tolerance.
.option chgtol=1e-16

* supplies, the chain on its own rail
Vdd vdd 0 {{vdd}}
Vchain vddc 0 {{vdd}}
Ven en 0 {{vdd}}
Vsel0 nsel0 0 {{vdd*{select[0]}}}
Vsel1 nsel1 0 {{vdd*{select[1]}}}

* ring clock and ck2
{clock_text}

* divider chain
X678 ck2 nsel0 nsel1 ck8 vddc 0 div_678{suffix}
Xms2 ck8 di dq vddc 0 div_ms2{suffix}
Xret ck ck2 di dq divi divib divq divqb vddc 0 retimer{suffix}

* reference in quadrature and the detector's bias
Vrefi refi 0 pulse(0 {{vdd}} {late["i"]:g} 100p 100p 1.9n 4n)
Vrefib refib 0 pulse({{vdd}} 0 {late["i"]:g} 100p 100p 1.9n 4n)
Vrefq refq 0 pulse(0 {{vdd}} {late["q"]:g} 100p 100p 1.9n 4n)
Vrefqb refqb 0 pulse({{vdd}} 0 {late["q"]:g} 100p 100p 1.9n 4n)
{trims}
Iibn vdd ibn {RCPD_BIAS_A:g}
Iibp ibp 0 {RCPD_BIAS_A:g}

* RCPD as load, with the FD and logic clock beside it
Xrcpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd 0 rcpd
{loads}

* start state and its measures
{states}
{measures}

.tran {ring_period / steps:g} {stop:g} 0 {ring_period / steps:g} uic
"""


def run_stop():
    return (SETTLE_PERIODS + MEASURE_PERIODS) * OUTPUT_PERIOD


def first_divi_edge(waves, level, start):
    """The first rising divi edge after start, which places the seed runs' start state."""
    found = edges(waves, "v(divi)", level, "rise", start)
    if found.size == 0:
        raise measure.MeasureError(f"no rising divi edge after {start * 1e9:.3f} ns to place the seed runs")
    return float(found[0])


def edges(waves, probe, level, edge, start):
    found = measure.crossings(waves["time"], waves[probe], level, edge)
    return found[found >= start]


def read_run(waves, level, vdd, start, count):
    """I/Q errors by view, retiming margins and ck2 delays of one run, from start on.

    count is the least number of in-phase edges of each pair: 3 checks a whole output period.
    """
    period = OUTPUT_PERIOD

    # read the I/Q error of both pairs on both edges
    errors = {}
    for pair, (first, second) in PAIRS.items():
        found = quadrature.iq_window_deg(*(edges(waves, probe, level, polarity, start)
                                           for probe in (first, second) for polarity in POLARITIES), period, count)
        for polarity in POLARITIES:
            errors[f"{pair}_{polarity}"] = float(np.mean(found[polarity]))

    # time the ring-clocked pair against the rising ring edges
    ring_edges = edges(waves, "v(ck)", level, "rise", start - period / 4)
    ring_margins = [quadrature.retiming_margins(edges(waves, probe, level, "both", start), ring_edges)
                    for probe in ("v(xret.sid)", "v(xret.sqd)")]

    # time the ck2 pair against both ck2 edges
    ck2_edges = edges(waves, "v(ck2)", level, "both", start - period / 4)
    ck2_margins = [quadrature.retiming_margins(edges(waves, probe, level, "both", start), ck2_edges)
                   for probe in ("v(di)", "v(dq)")]

    # measure the ck2 edges after the ring edge before them
    delays = []
    for polarity in POLARITIES:
        moments = edges(waves, "v(ck2)", level, polarity, start)
        before = ring_edges[np.searchsorted(ring_edges, moments, side="right") - 1]
        delays.append(float(np.median(moments - before)))

    stop = waves["time"][-1]
    power = measure.average_power(waves["time"], waves["i(vchain)"], vdd, start, stop)
    return {
        "errors": errors,
        "setup_ps": 1e12 * min(each[0] for each in ring_margins),
        "hold_ps": 1e12 * min(each[1] for each in ring_margins),
        "setup2_ps": 1e12 * min(each[0] for each in ck2_margins),
        "hold2_ps": 1e12 * min(each[1] for each in ck2_margins),
        "ck2_delays": tuple(delays),
        "power_uw": 1e6 * power,
    }


def simulate(folder, name, make, stop, corner_name, smooth, includes=()):
    """One run from make(smooth), and once more on pulse clocks if the smooth ones stop it.

    Returns the result, its time steps and whether the clocks were smooth, so that the runs
    after a stopped one go straight to the pulse clocks.
    """
    if smooth:
        try:
            result = spice.simulate(make(True), folder, name, stop, save=PROBES, corner_name=corner_name,
                                    includes=includes)
            return result, len(result.waves["time"]), True
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error):
                raise
            print(f"{name} stopped with a too-small time step on the smooth clocks, so it and the runs after it "
                  f"use pulse clocks", flush=True)
    result = spice.simulate(make(False), folder, name, stop, save=PROBES, corner_name=corner_name, includes=includes)
    return result, len(result.waves["time"]), False


def state_nodes(text):
    """Nodes whose voltages start a seed run: the top-level nets and every net inside the blocks."""
    bodies = mismatch.subcircuits(text)
    found = list(TOP_NETS)

    def walk(cell, prefix):
        if cell not in bodies:
            raise measure.MeasureError(f"the netlist defines no subcircuit {cell}")
        ports, body = bodies[cell]
        ports = {port.lower() for port in ports}
        for line in body:
            words = line.split()
            kind = words[0][0].upper()
            if kind in "NM":
                nets = words[1:5]
            elif kind in "RC":
                nets = words[1:3]
            elif kind == "X":
                place = max(index for index, word in enumerate(words) if "=" not in word)
                nets = words[1:place]
                walk(words[place].lower(), f"{prefix}{words[0].lower()}.")
            else:
                continue
            for net in nets:
                name = f"{prefix}{net.lower()}"
                if net.lower() not in ports and net != "0" and name not in found:
                    found.append(name)

    for instance, cell in INSTANCES.items():
        walk(cell, f"{instance}.")
    return found


def snapshot_times():
    """Times at which the whole chain at N = 32 keeps its state, over one output period."""
    ring_period = 1 / (SEED_RATIO * REFERENCE_HZ)
    return [SETTLE_PERIODS * OUTPUT_PERIOD + index * SNAPSHOT_CYCLES * ring_period for index in range(SNAPSHOTS)]


def seed_start(waves, values, nodes, level, vdd, ck2_delays):
    """The whole chain's state ahead of a rising divi, and the ck2 edges and length of a seed run.

    Returns the time of the state, the node voltages, the mid-rail times of the ck2 source in the
    seed run and the first rising divi in seed time.
    """
    ring_period = 1 / (SEED_RATIO * REFERENCE_HZ)
    edge = EDGE_SHARE * ring_period
    times = snapshot_times()

    # pick the last state at least the lead ahead of a rising divi
    lead = SEED_LEAD_CYCLES * ring_period
    divi = first_divi_edge(waves, level, times[0] + lead)
    index = int(np.floor((divi - lead - times[0]) / (times[1] - times[0])))
    if not 0 <= index < len(times):
        raise measure.MeasureError(f"the rising divi at {divi * 1e9:.3f} ns lies outside the kept states")
    moment = times[index]
    initial = {}
    for number, node in enumerate(nodes):
        key = f"s{index:02d}_{number:03d}"
        if key not in values:
            raise measure.MeasureError(f"the whole chain printed no voltage of {node} at {moment * 1e9:.3f} ns")
        initial[node] = values[key]
    initial["ck2_g0"] = initial["ck2"]
    initial["ck2_g1"] = vdd - initial["ck2"]

    # place the ck2 source on the ring edge that clocks ck2 high after the state
    ring_edges = edges(waves, "v(ck)", level, "rise", moment)
    rising = edges(waves, "v(ck2)", level, "rise", moment)
    if ring_edges.size == 0 or rising.size == 0 or rising[0] < ring_edges[0]:
        raise measure.MeasureError(f"no ring edge ahead of a rising ck2 after {moment * 1e9:.3f} ns")
    before = ring_edges[np.searchsorted(ring_edges, rising[0], side="right") - 1]
    cycles = np.floor((before - moment) / ring_period)
    rise = cycles * ring_period + edge / 2 + ck2_delays[0]
    fall = rise + ring_period + ck2_delays[1] - ck2_delays[0]
    return moment, initial, (rise, fall), divi - moment


def spread(values):
    """Mean and standard deviation of the seeds' errors, in degrees."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise measure.MeasureError(f"{values.size} seeds, at least two are needed for a spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def iq_figure(systematic, seeds):
    """Worst view of the largest systematic error plus three sigma of the seeds.

    systematic maps each ratio to its errors by view, and seeds is a list of errors by view.
    """
    if not systematic or not seeds:
        raise measure.MeasureError("the I/Q figure needs the whole-chain runs and the seeds")
    figures = {}
    for view in views():
        worst = max(abs(errors[view]) for errors in systematic.values())
        _, sigma = spread([errors[view] for errors in seeds])
        figures[view] = worst + 3 * sigma
    return max(figures.values()), figures


def main(corner_name=None):
    found = spice.corner(corner_name)
    folder = run_folder("divider", found.name)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    level = found.vdd / 2
    print(f"divider bench at {found.name} in {folder}", flush=True)

    # count parts of both decks
    _, netlist = spice.prepare(folder, found.name)
    text = netlist.read_text()
    whole = sum(count_parts(text, cell)[0] for cell in ("div_tspc2", *SEEDED, "rcpd")) + 4
    reduced = sum(count_parts(text, cell)[0] for cell in (*SEEDED, "rcpd")) + 8
    print(f"whole chain {whole} FinFETs, {run_stop() * 1e9:.1f} ns a run; reduced deck {reduced} FinFETs", flush=True)

    # run the whole chain at every ratio without mismatch
    nodes = state_nodes(text)
    snapshots = [(f"s{index:02d}_{number:03d}", node, moment)
                 for index, moment in enumerate(snapshot_times()) for number, node in enumerate(nodes)]
    systematic = {}
    margins = []
    steps = 0
    smooth = True
    pulsed = 0
    for ratio in RATIOS:
        kept = snapshots if ratio == SEED_RATIO else ()
        result, count, smooth = simulate(folder, f"divider_n{ratio}",
                                         lambda smooth: deck(ratio, run_stop(), snapshots=kept, smooth=smooth),
                                         run_stop(), found.name, smooth)
        steps += count
        pulsed += not smooth
        figures = read_run(result.waves, level, found.vdd, SETTLE_PERIODS * OUTPUT_PERIOD, 3)
        systematic[ratio] = figures["errors"]
        margins += [figures[key] for key in ("setup_ps", "hold_ps", "setup2_ps", "hold2_ps")]
        if ratio == SEED_RATIO:
            moment, initial, ck2_edges, divi = seed_start(result.waves, result.values, nodes, level, found.vdd,
                                                          figures["ck2_delays"])
        errors = ", ".join(f"{view} {value:+.3f}" for view, value in figures["errors"].items())
        print(f"N = {ratio}: I/Q error (degrees) {errors}; ring pair setup {figures['setup_ps']:.1f} ps, "
              f"hold {figures['hold_ps']:.1f} ps; ck2 pair setup {figures['setup2_ps']:.1f} ps, "
              f"hold {figures['hold2_ps']:.1f} ps; ck2 after ck {figures['ck2_delays'][0] * 1e12:.1f} ps rising, "
              f"{figures['ck2_delays'][1] * 1e12:.1f} ps falling; chain {figures['power_uw']:.1f} uW", flush=True)
        for key in ("setup_ps", "hold_ps", "setup2_ps", "hold2_ps"):
            print(f"n{ratio}_{key} = {figures[key]:.2f}")

    # run the mismatch seeds on the reduced deck
    ring_period = 1 / (SEED_RATIO * REFERENCE_HZ)
    seed_stop = divi + 0.75 * OUTPUT_PERIOD + SEED_TAIL_CYCLES * ring_period
    print(f"seeds at N = {SEED_RATIO}: delvtrand on every FinFET of {', '.join(SEEDED)}, "
          f"sigma {mismatch.SIGMA_V * 1e3:g} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    print(f"seed runs start from the whole chain's {len(nodes)} node voltages at {moment * 1e9:.3f} ns, "
          f"{divi * 1e12:.0f} ps ahead of a rising divi, and end {seed_stop * 1e9:.3f} ns later", flush=True)
    seeds = []
    seed_margins = []
    for seed in SEEDS:
        cells, _ = mismatch.seeded(text, SEEDED, seed)
        path = folder / f"seed{seed:02d}.spice"
        path.write_text(cells)
        make = lambda smooth: deck(SEED_RATIO, seed_stop, ck2_edges, suffix=f"_seed{seed}", shift=moment,
                                   initial=initial, steps=SEED_STEPS_PER_CYCLE, smooth=smooth)
        result, count, smooth = simulate(folder, f"divider_seed{seed:02d}", make, seed_stop, found.name, smooth,
                                         includes=[path])
        steps += count
        pulsed += not smooth
        figures = read_run(result.waves, level, found.vdd, SEED_START_CYCLES * ring_period, 2)
        seeds.append(figures["errors"])
        margin = min(figures[key] for key in ("setup_ps", "hold_ps", "setup2_ps", "hold2_ps"))
        seed_margins.append(margin)
        errors = ", ".join(f"{view} {value:+.3f}" for view, value in figures["errors"].items())
        print(f"seed {seed:2d}: I/Q error (degrees) {errors}; smallest retiming margin {margin:.1f} ps", flush=True)

    # combine the runs
    figure, by_view = iq_figure(systematic, seeds)
    for view in views():
        mean, sigma = spread([errors[view] for errors in seeds])
        worst = max(abs(errors[view]) for errors in systematic.values())
        print(f"{view}: systematic {worst:.3f}, seeds mean {mean:+.3f} sigma {sigma:.3f}, "
              f"systematic + 3 sigma {by_view[view]:.3f} degrees", flush=True)
    worst_view = max(by_view, key=by_view.get)
    cpu = (time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started) / 60
    print(f"iq_sys_deg = {max(abs(value) for errors in systematic.values() for value in errors.values()):.4f}")
    print(f"iq_sigma_deg = {spread([errors[worst_view] for errors in seeds])[1]:.4f}")
    print(f"seed_margin_min_ps = {min(seed_margins):.2f}")
    print(f"sch_retimer_margin_ps = {min(margins):.2f}")
    print(f"sch_iq_err_3sigma_deg = {figure:.4f}")
    print(f"pulse_clock_runs = {pulsed}")
    print(f"divider_steps = {steps}")
    print(f"divider_cpu_min = {cpu:.2f}")
    return 0
