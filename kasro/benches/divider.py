"""Divider I/Q and retiming bench"""

import resource
import time

import numpy as np

from .. import measure, mismatch, quadrature, spice
from ..bench import run_folder
from .ring import count_parts

REFERENCE_HZ = 250e6
OUTPUT_PERIOD = 1 / REFERENCE_HZ
RATIOS = (24, 28, 32)
STEPS_PER_CYCLE = 50
EDGE_SHARE = 0.15
SOURCE_OHMS = 100

# The latches have no operating point, so every run starts from uic, and the Johnson counter
# corrects any start state within five ck2 cycles.
SETTLE_PERIODS = 1.0
MEASURE_PERIODS = 2.0

# A seed run needs an output period and a half after its first divi edge, and is cut there to halve
# its cost. Mismatch can settle the start state one ck2 cycle later (3 of 32 seeds at tt), so the
# run keeps 0.07 of a period in hand, and a seed that starts later still is run again to its own span.
SEED_EARLIEST = 0.2
SEED_LEAD = 0.1
SEED_NEED = 1.53
SEED_SPAN = 1.6

# mismatch seeds
SEED_RATIO = 32
SEEDS = tuple(range(1, 33))
SEEDED = ("div_678", "div_ms2", "retimer")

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


def deck(ratio, stop, ck2_delays=None, suffix=""):
    """The chain at one ratio, whole, or reduced when the ck2 delays after a ring edge are given.

    The reduced deck drops div_tspc2 and drives ck2 from its own source and buffer, so that its
    edges follow the ring clock by the delays of the whole chain at that corner.
    """
    ring_period = 1 / (ratio * REFERENCE_HZ)
    edge = EDGE_SHARE * ring_period
    select = {24: (0, 0), 28: (1, 0), 32: (0, 1)}[ratio]
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(TRIM_BITS))
    loads = "\n".join(f"Cload_{net} {net} 0 {value:g}" for net, value in EXTRA_LOAD_F.items())
    clocks = [f"Vck ck_src 0 pulse(0 {{vdd}} 0 {edge:g} {edge:g} {0.5 * ring_period - edge:g} {ring_period:g})",
              BUFFER.format(name="ck", ohms=SOURCE_OHMS)]
    if ck2_delays is None:
        clocks.append(f"Xtspc ck en ck2 vddc 0 div_tspc2")
    else:
        rise, fall = ck2_delays
        width = ring_period + fall - rise - edge
        clocks += [f"Vck2 ck2_src 0 pulse(0 {{vdd}} {rise:g} {edge:g} {edge:g} {width:g} {2 * ring_period:g})",
                   BUFFER.format(name="ck2", ohms=SOURCE_OHMS)]
    clock_text = "\n".join(clocks)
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
Vrefi refi 0 pulse(0 {{vdd}} 0 100p 100p 1.9n 4n)
Vrefib refib 0 pulse({{vdd}} 0 0 100p 100p 1.9n 4n)
Vrefq refq 0 pulse(0 {{vdd}} 1n 100p 100p 1.9n 4n)
Vrefqb refqb 0 pulse({{vdd}} 0 1n 100p 100p 1.9n 4n)
{trims}
Iibn vdd ibn {RCPD_BIAS_A:g}
Iibp ibp 0 {RCPD_BIAS_A:g}

* RCPD as load, with the FD and logic clock beside it
Xrcpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd 0 rcpd
{loads}

.tran {ring_period / STEPS_PER_CYCLE:g} {stop:g} 0 {ring_period / STEPS_PER_CYCLE:g} uic
"""


def run_stop():
    return (SETTLE_PERIODS + MEASURE_PERIODS) * OUTPUT_PERIOD


def first_divi_edge(waves, level):
    """The first divi edge after the counter has had time to correct, which times a seed run."""
    found = edges(waves, "v(divi)", level, "rise", SEED_EARLIEST * OUTPUT_PERIOD)
    if found.size == 0:
        raise measure.MeasureError(f"no divi edge after {SEED_EARLIEST * OUTPUT_PERIOD * 1e9:.2f} ns to time the seed runs")
    return float(found[0])


def edges(waves, probe, level, edge, start):
    found = measure.crossings(waves["time"], waves[probe], level, edge)
    return found[found >= start]


def read_run(waves, level, vdd, start):
    """I/Q errors by view, retiming margins and ck2 delays of one run, from start on."""
    period = OUTPUT_PERIOD

    # read the I/Q error of both pairs on both edges
    errors = {}
    for pair, (first, second) in PAIRS.items():
        for polarity in POLARITIES:
            values = quadrature.iq_error_deg(edges(waves, first, level, polarity, start),
                                             edges(waves, second, level, polarity, start), period)
            errors[f"{pair}_{polarity}"] = float(np.mean(values))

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


def simulate(folder, name, body, stop, corner_name, includes=()):
    result = spice.simulate(body, folder, name, stop, save=PROBES, corner_name=corner_name, includes=includes)
    return result.waves, len(result.waves["time"])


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
    systematic = {}
    margins = []
    steps = 0
    ck2_delays = None
    seed_stop = None
    for ratio in RATIOS:
        waves, count = simulate(folder, f"divider_n{ratio}", deck(ratio, run_stop()), run_stop(), found.name)
        steps += count
        figures = read_run(waves, level, found.vdd, SETTLE_PERIODS * OUTPUT_PERIOD)
        systematic[ratio] = figures["errors"]
        margins += [figures[key] for key in ("setup_ps", "hold_ps", "setup2_ps", "hold2_ps")]
        if ratio == SEED_RATIO:
            ck2_delays = figures["ck2_delays"]
            seed_stop = first_divi_edge(waves, level) + SEED_SPAN * OUTPUT_PERIOD
        errors = ", ".join(f"{view} {value:+.3f}" for view, value in figures["errors"].items())
        print(f"N = {ratio}: I/Q error (degrees) {errors}; ring pair setup {figures['setup_ps']:.1f} ps, "
              f"hold {figures['hold_ps']:.1f} ps; ck2 pair setup {figures['setup2_ps']:.1f} ps, "
              f"hold {figures['hold2_ps']:.1f} ps; ck2 after ck {figures['ck2_delays'][0] * 1e12:.1f} ps rising, "
              f"{figures['ck2_delays'][1] * 1e12:.1f} ps falling; chain {figures['power_uw']:.1f} uW", flush=True)
        for key in ("setup_ps", "hold_ps", "setup2_ps", "hold2_ps"):
            print(f"n{ratio}_{key} = {figures[key]:.2f}")

    # run the mismatch seeds on the reduced deck
    print(f"seeds at N = {SEED_RATIO}: delvtrand on every FinFET of {', '.join(SEEDED)}, "
          f"sigma {mismatch.SIGMA_V * 1e3:g} mV/sqrt(nfin), seeds {SEEDS[0]} to {SEEDS[-1]}", flush=True)
    print(f"seed runs end at {seed_stop * 1e9:.3f} ns, {SEED_SPAN:g} output periods after the whole chain's first divi edge",
          flush=True)
    seeds = []
    seed_margins = []
    for seed in SEEDS:
        cells, _ = mismatch.seeded(text, SEEDED, seed)
        path = folder / f"seed{seed:02d}.spice"
        path.write_text(cells)
        stop = seed_stop
        for attempt in range(2):
            body = deck(SEED_RATIO, stop, ck2_delays, suffix=f"_seed{seed}")
            waves, count = simulate(folder, f"divider_seed{seed:02d}", body, stop, found.name, includes=[path])
            steps += count
            first = first_divi_edge(waves, level)
            if first + SEED_NEED * OUTPUT_PERIOD <= stop:
                break
            if attempt:
                raise measure.MeasureError(f"seed {seed}: divi starts at {first * 1e9:.3f} ns, too late for its run")
            stop = first + SEED_SPAN * OUTPUT_PERIOD
            print(f"seed {seed}: divi starts at {first * 1e9:.3f} ns, so the seed runs again to {stop * 1e9:.3f} ns", flush=True)
        start = first - SEED_LEAD * OUTPUT_PERIOD
        figures = read_run(waves, level, found.vdd, start)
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
    print(f"divider_steps = {steps}")
    print(f"divider_cpu_min = {cpu:.2f}")
    return 0
