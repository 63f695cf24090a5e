"""Reference splitter seeds bench"""

import math
import resource
import time

import numpy as np

from .. import measure, mismatch, spice
from ..bench import run_folder
from ..quadrature import edge_times
from ..reference import PERIOD, REFERENCE_HZ

# peak-to-peak amplitudes of the 50 ohm sine
AMPLITUDES = (0.2, 0.7)

# mismatch seeds, all of one amplitude in one deck
SEEDS = tuple(range(1, 7))
SEEDED = ("refiq",)
COPIES_PER_DECK = 6

# Each deck starts from its operating point, which puts every integrator where the squarer's DC
# trip point is, and so misses the settled state by the duty error of the integrator's own offset
# (up to about 1.5 % at three sigma). The loop settles that with a time constant of up to about
# 10 cycles (0.7 V at ss_hot). The last cycle is read, and the one before it checks that the duty
# has stopped moving, which bounds what is left to about 0.2 %.
SETTLE_CYCLES = {0.2: 32, 0.7: 40}
READ_CYCLES = 1
SETTLED_PCT = 0.02
# The sine's amplitude rises with this time constant. A sine switched on at full amplitude
# charges the 8 ns input coupling off its mean, and the integrators took that kick as a duty
# error of up to 5 % in the first cycles.
RAMP_S = 4e-9
# 8 ps steps moved the settled duty by under 0.04 % from 5 ps runs; 5 ps is the fallback where
# the trapezoidal solver gives up on the 50 ohm input
STEPS = (8e-12, 5e-12)

# A period may differ from the reference's by this share before an edge counts as missing or extra.
PERIOD_TOLERANCE = 0.01
# A spacing this far from 90 degrees is a swapped or inverted pair, not an error to be measured.
SPACING_LIMIT_DEG = 45.0

OUTPUTS = ("refi", "refib", "refq", "refqb")

# Gate loads of the next stages, as (kind, fins) on each output. The RCPD switches and the FD's
# clocked gates all have their sources at a rail or at a tail within 0.2 V of one, so each output
# carries one lumped NMOS and one lumped PMOS of the same total fins with source and drain at the rail.
GATE_LOADS = {
    "refi": (("nmos", 7), ("pmos", 5)),
    "refib": (("nmos", 2),),
    "refq": (("pmos", 3),),
    "refqb": (("pmos", 3),),
}
CLOCK_LOAD_F = 3e-15


def edges_in_cycles(first, second, period, names):
    """(start, edge) of each whole cycle of first's edges, with the one edge of second inside it.

    names holds the words for the two kinds of edge and for the cycle, as in the errors they give.
    """
    first_name, second_name, cycle = names
    if not np.isfinite(period) or period <= 0:
        raise measure.MeasureError(f"the period {period!r} is not a positive time")
    starts = edge_times(first, first_name)
    inner = edge_times(second, second_name)
    if starts.size < 2:
        raise measure.MeasureError(f"{starts.size} {first_name} edges, at least two are needed")

    # check the periods
    spacing = np.diff(starts) / period
    if np.any(np.abs(spacing - 1) > PERIOD_TOLERANCE):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise measure.MeasureError(f"{first_name} edges {worst:.3f} periods apart, so an edge is missing or extra")

    # pair each cycle with the edge inside it
    pairs = []
    for start, stop in zip(starts[:-1], starts[1:]):
        inside = inner[(inner > start) & (inner < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} {second_name} edges in the {cycle} from {start:.6g} s, not one")
        pairs.append((start, stop, inside[0]))
    return pairs


def cycle_duties(rises, falls, period):
    """Duty of each whole cycle from one rising edge to the next, in percent."""
    pairs = edges_in_cycles(rises, falls, period, ("rising", "falling", "cycle"))
    return np.array([100.0 * (fall - start) / (stop - start) for start, stop, fall in pairs])


def spacings_deg(first, second, period):
    """Delay from each edge of first to the next edge of second, less 90 degrees.

    Both lists hold edges of one polarity. Every edge of first but the last must be followed by
    exactly one edge of second before the next edge of first.
    """
    pairs = edges_in_cycles(first, second, period, ("leading", "lagging", "period"))
    errors = np.array([360.0 * (lag - start) / period - 90.0 for start, _, lag in pairs])
    if np.any(np.abs(errors) > SPACING_LIMIT_DEG):
        worst = errors[np.argmax(np.abs(errors))]
        raise measure.MeasureError(f"I/Q spacing {worst + 90:.1f} degrees, so the pair is swapped or inverted")
    return errors


def read_copy(edges, period):
    """Duty of refi and refq and their I/Q spacing errors, averaged over the cycles given.

    edges maps (output, 'rise' or 'fall') to edge times. The spacing is read on the rising edges,
    on the falling edges, and between the centres of the high phases, which is their mean.
    """
    for output in ("refi", "refq"):
        for polarity in ("rise", "fall"):
            if (output, polarity) not in edges:
                raise measure.MeasureError(f"no {polarity} edges of {output}")
    duty_i = cycle_duties(edges["refi", "rise"], edges["refi", "fall"], period)
    duty_q = cycle_duties(edges["refq", "rise"], edges["refq", "fall"], period)
    rise = spacings_deg(edges["refi", "rise"], edges["refq", "rise"], period)
    fall = spacings_deg(edges["refi", "fall"], edges["refq", "fall"], period)
    return {
        "duty_i": float(np.mean(duty_i)),
        "duty_q": float(np.mean(duty_q)),
        "iq_rise": float(np.mean(rise)),
        "iq_fall": float(np.mean(fall)),
        "iq_centre": float((np.mean(rise) + np.mean(fall)) / 2),
    }


def three_sigma(values):
    """|mean| + 3 sigma over seeds, with the sample sigma."""
    found = np.asarray(values, dtype=float)
    if found.ndim != 1 or found.size < 2:
        raise measure.MeasureError(f"{found.size} seeds, at least two are needed for a sigma")
    if not np.all(np.isfinite(found)):
        raise measure.MeasureError("a seed's figure is not a number")
    return float(abs(np.mean(found)) + 3 * np.std(found, ddof=1))


def amplitude_figures(copies):
    """Duty and I/Q figures of one amplitude from the readings of its seeds."""
    duty_i = three_sigma([copy["duty_i"] - 50.0 for copy in copies])
    duty_q = three_sigma([copy["duty_q"] - 50.0 for copy in copies])
    return {
        "duty_i": duty_i,
        "duty_q": duty_q,
        "duty": max(duty_i, duty_q),
        "iq": three_sigma([copy["iq_centre"] for copy in copies]),
        "iq_rise": three_sigma([copy["iq_rise"] for copy in copies]),
        "iq_fall": three_sigma([copy["iq_fall"] for copy in copies]),
    }


def worst(figures, key):
    """The amplitude whose figure under key is largest, and that figure."""
    if not figures:
        raise measure.MeasureError("no amplitude was read")
    amplitude = max(figures, key=lambda each: figures[each][key])
    return amplitude, figures[amplitude][key]


def gate_loads(tag):
    lines = [f"Cclk{tag} clk{tag} 0 {CLOCK_LOAD_F:g}"]
    for output, loads in GATE_LOADS.items():
        for kind, fins in loads:
            rail = "0" if kind == "nmos" else "vdd"
            lines.append(f"Nload_{output}_{kind}{tag} {rail} {output}{tag} {rail} {rail} {kind}_lvt l=20n nfin={fins}")
    return "\n".join(lines)


def deck(amplitude, seeds, stop, step):
    """Seeded copies of refiq at one amplitude, each behind its own 50 ohm and loaded by its next stages."""
    lines = ["* supplies and enable",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "",
             "* sine behind 50 ohm to each copy",
             f"Bsine sine 0 v={{{amplitude / 2:g}*sin({2 * math.pi * REFERENCE_HZ:.9g}*time)*(1-exp(-time/{RAMP_S:g}))}}"]
    for seed in seeds:
        tag = f"_s{seed}"
        lines += ["", f"* seed {seed}", f"Rsrc{tag} sine ref{tag} 50",
                  f"X{tag} ref{tag} en refi{tag} refib{tag} refq{tag} refqb{tag} clk{tag} vdd 0 refiq_seed{seed}",
                  gate_loads(tag)]
    lines += ["", ".option method=trap", f".tran {step:g} {stop:g} 0 {step:g}"]
    return "\n".join(lines)


def probes(seeds):
    return [f"v(refi_s{seed})" for seed in seeds] + [f"v(refq_s{seed})" for seed in seeds]


def read_window(waves, seed, level, start, stop):
    """Edges of one copy's refi and refq between start and stop, read as duty and spacing."""
    edges = {}
    for output in ("refi", "refq"):
        wave = waves[f"v({output}_s{seed})"]
        for polarity in ("rise", "fall"):
            found = measure.crossings(waves["time"], wave, level, polarity)
            edges[output, polarity] = found[(found >= start) & (found <= stop)]
    return read_copy(edges, PERIOD)


def simulate(folder, name, amplitude, seeds, stop, corner_name, path):
    """One deck at the first step, and at the shorter one if the solver gives up."""
    for step in STEPS:
        try:
            return spice.simulate(deck(amplitude, seeds, stop, step), folder, name, stop, save=probes(seeds),
                                  corner_name=corner_name, includes=[path])
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            print(f"{name} stopped with a too-small time step at {step * 1e12:g} ps, so it runs again at "
                  f"{STEPS[-1] * 1e12:g} ps", flush=True)


def count_finfets(text, cell):
    bodies = mismatch.subcircuits(text)
    if cell not in bodies:
        raise spice.SpiceError(f"the netlist defines no subcircuit {cell}")
    return sum(1 for line in bodies[cell][1] if line.split()[0][0].upper() in "NM")


def main(corner_name=None):
    found = spice.corner(corner_name)
    folder = run_folder("refiq", found.name)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    level = found.vdd / 2
    print(f"refiq bench at {found.name} in {folder}", flush=True)

    # seed the block
    _, netlist = spice.prepare(folder, found.name)
    text = netlist.read_text()
    finfets = count_finfets(text, "refiq")
    load_count = sum(len(loads) for loads in GATE_LOADS.values())
    print(f"refiq has {finfets} FinFETs, and each copy carries {load_count} gate-load FinFETs; "
          f"runs of {', '.join(f'{(cycles + 2 * READ_CYCLES + 1) * PERIOD * 1e9:.0f}' for cycles in SETTLE_CYCLES.values())} ns "
          f"at {STEPS[0] * 1e12:g} ps", flush=True)
    print(f"delvtrand on every FinFET of refiq, sigma {mismatch.SIGMA_V * 1e3:g} mV/sqrt(nfin), "
          f"seeds {', '.join(str(seed) for seed in SEEDS)}", flush=True)
    path = folder / "seeded.spice"
    path.write_text("".join(mismatch.seeded(text, SEEDED, seed)[0] for seed in SEEDS))

    # run each amplitude's seeds, a deck of copies at a time
    readings = {}
    drift = 0.0
    for amplitude in AMPLITUDES:
        stop = (SETTLE_CYCLES[amplitude] + 2 * READ_CYCLES + 1) * PERIOD
        readings[amplitude] = []
        for first in range(0, len(SEEDS), COPIES_PER_DECK):
            seeds = SEEDS[first:first + COPIES_PER_DECK]
            name = f"refiq_{round(amplitude * 1000)}mv_{first // COPIES_PER_DECK}"
            print(f"{name}: {amplitude:g} V peak to peak, seeds {seeds[0]} to {seeds[-1]}", flush=True)
            result = simulate(folder, name, amplitude, seeds, stop, found.name, path)

            # read the last cycles, and the cycles before them for the drift
            # Each window spans one period more than it reads, so it holds that many whole cycles.
            for seed in seeds:
                late = read_window(result.waves, seed, level, stop - (READ_CYCLES + 1) * PERIOD, stop)
                early = read_window(result.waves, seed, level, stop - (2 * READ_CYCLES + 1) * PERIOD,
                                    stop - READ_CYCLES * PERIOD)
                moved = max(abs(late[key] - early[key]) for key in ("duty_i", "duty_q"))
                drift = max(drift, moved)
                readings[amplitude].append(late)
                print(f"seed {seed:2d}: refi duty {late['duty_i']:.3f} %, refq duty {late['duty_q']:.3f} %, "
                      f"I/Q {late['iq_centre']:+.3f} deg (rising {late['iq_rise']:+.3f}, falling {late['iq_fall']:+.3f}), "
                      f"duty moved {moved:.3f} % over the last {READ_CYCLES} cycles", flush=True)
            if drift > SETTLED_PCT:
                raise measure.MeasureError(f"{name}: a duty moved {drift:.3f} % between the last two "
                                           f"{READ_CYCLES}-cycle windows, more than {SETTLED_PCT} %, so the "
                                           f"correction had not settled")

    # combine the seeds
    figures = {amplitude: amplitude_figures(copies) for amplitude, copies in readings.items()}
    for amplitude, each in figures.items():
        millivolts = round(amplitude * 1000)
        print(f"{amplitude:g} V: duty |mean| + 3 sigma refi {each['duty_i']:.3f} %, refq {each['duty_q']:.3f} %; "
              f"I/Q {each['iq']:.3f} deg (rising {each['iq_rise']:.3f}, falling {each['iq_fall']:.3f})", flush=True)
        print(f"duty_err_3sigma_{millivolts}mv_pct = {each['duty']:.4f}")
        print(f"iq_err_3sigma_{millivolts}mv_deg = {each['iq']:.4f}")
        print(f"iq_rise_3sigma_{millivolts}mv_deg = {each['iq_rise']:.4f}")
    duty_amplitude, duty = worst(figures, "duty")
    iq_amplitude, iq = worst(figures, "iq")
    cpu = (time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started) / 60
    print(f"worst duty at {duty_amplitude:g} V, worst I/Q at {iq_amplitude:g} V", flush=True)
    print(f"duty_drift_max_pct = {drift:.4f}")
    print(f"sch_duty_err_3sigma_pct = {duty:.4f}")
    print(f"sch_iq_err_3sigma_deg = {iq:.4f}")
    print(f"refiq_finfets = {finfets}")
    print(f"refiq_cpu_min = {cpu:.2f}")
    return 0
