"""Reference spur bench"""

import contextlib
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .. import measure, mismatch, ringdeck, ringgain, settling, spice, spur
from ..bench import run_folder
from ..reference import AMPLITUDES, EDGE_CYCLES, PERIOD, REF_LOAD, REFERENCE_HZ, instance, ports, reference_delay
from ..usage import cpu_minutes

SEEDS = (101, 202, 303, 404)
CODES = ("0000", "0001", "0011", "0111", "1111")
UNTRIMMED = "0011"
SEEDED = ("refiq", "bias", "rcpd", "tia", "envdet", "quant", "phase_drive")

# lock phase: two held runs a case, at these divider phases after refi's edge
HELD_PHASES_DEG = (0.0, 20.0)
# A code whose current keeps its sign over the held phases, with an estimate more than BRACKET_DEG
# outside them, gets further held runs at most SEARCH_DEG beyond, up to SEARCH_STEPS of them.
BRACKET_DEG = 10.0
SEARCH_DEG = 40.0
SEARCH_STEPS = 3
HELD_FIRST_CYCLES = 3
HELD_CODE_CYCLES = 1.5

# ripple run: each code at its own lock phase in a stretch of its own, which starts where the code
# before left every node, and the last cycles of each code are read
FIRST_CYCLES = 4
CODE_CYCLES = 3
# Seed 202 at tt, started from its supply ramp, had not settled after 4 cycles, and with the
# faulted detector seed 101 at tt had not settled at code 0111 after 3. Such a code runs on for
# CODE_CYCLES more, at most RIPPLE_EXTRA_COUNT times.
RIPPLE_EXTRA_COUNT = 3
FIRST_POINT = 1e-12
READ_CYCLES = 2
# Integration rule and step of each attempt, the next taken where the solver gives up. Both rules
# stalled at refi's edges at 20 ps at tt. At 10 ps gear stalled in 7 of 17 runs at tt and 9 of 10
# at ss_cold, at an edge of refi or the divider, and 8 ps then passed in 11 of 12; the trapezoidal
# rule at 10 ps passed only 3 of 16 of them. The stall goes with the detector's switch nodes, which
# carry only {cw}: 5 fF on each let the same deck run at 10 ps.
METHOD = "gear"
ATTEMPTS = (("gear", 10e-12), ("gear", 8e-12), ("gear", 5e-12), ("gear", 2.5e-12))
HARMONICS = 4
SETTLED_SHARE = 0.1
SETTLED_UV = 50.0

# refiq's warm-up: its duty integrators settle on a sine that rises with a 4 ns time constant
WARM_CYCLES = 40
WARM_RAMP = 4e-9
# At tt the settled integrators of one seed lay within 0.6 mV at the two amplitudes, so the second
# amplitude runs on from the first's settled state, with the amplitude moving over WARM_RAMP.
WARM_ON_CYCLES = 16

# nodes of the filter and the loads on vc, which the held runs leave out
LOAD_NODES = re.compile(r"\.ic v\((xlpf\.|ed_|ib_envdet\)|vt\)|ring_|track_)")

# start of a seed without an operating point: every source ramps up from zero with the filter held
RAMP_TIME = 20e-9
RAMP_STOP = 400e-9
# With the merged blocks 0.1 ns stalled after 216 ns at tt. A last attempt that stalls after
# RAMP_LEAST, long after the supplies are up and the bias has settled, gives its state there.
RAMP_STEPS = (0.1e-9, 20e-12)
RAMP_LEAST = 150e-9

# Each code's ripple is replayed into envdet in a run of its own, from the state that the previous
# code left, so only the change settles. The four strobes follow in a short run of their own,
# because the comparator needs 5 ps steps.
REPLAY_POINTS = 32
# ved's end is read from the last three of four means spaced READ_SPACING apart. At tt, 72 ns
# after the operating point gave every code within 2.3 mV of a 120 ns wait. After a code change
# ved settled with about 7 ns at tt, so CODE_WAIT leaves the fast sections 12 ns before the first
# mean. A replay that starts where the same code left it at the other amplitude moves only by the
# change of amplitude, a few tenths of a millivolt at tt. Means 6 ns apart failed a slow tail that
# shrank by 0.95 to 1.04 every 6 ns (tt, seed 404 at 0.7 V), about 0.94 every 8 ns.
FIRST_WAIT = 72e-9
CODE_WAIT = 40e-9
SAME_CODE_WAIT = 32e-9
READ_SPACING = 8e-9
READ_SAMPLES = 4
READ_MEAN = 4e-9
READ_TOLERANCE = 2e-3
# A code whose samples do not lie on one exponential runs on for EXTRA_WAIT, at most EXTRA_COUNT
# times. It is a whole number of periods and of READ_SPACING, so the means stay equally spaced.
# The first code of seed 303 at tt still drifted by 0.15 mV every 8 ns 120 ns after the
# operating point, so the count allows 152 ns in all.
EXTRA_WAIT = 16e-9
EXTRA_COUNT = 5
# The synchronous envelope detector's switching stalled the solver at 20 ps with either rule, and
# with Gear's at 10 ps and 8 ps at tt. The trapezoidal rule at 10 ps ran about 200 ns before it
# stalled, so a code's run falls back to 5 ps alone. At ff_cold one replay stalled at 10, 5 and
# 2.5 ps with the trapezoidal rule, and the same deck ran at 1 ps, so the rules alternate before that.
ENVELOPE_ATTEMPTS = (("trap", 10e-12), ("trap", 5e-12), ("gear", 5e-12), ("trap", 2.5e-12), ("gear", 2.5e-12),
                     ("trap", 1e-12))
# vc's start, which takes the code's own first point in place of the previous code's last
REPLAY_INPUT = re.compile(r"\.ic v\(vc\)=")
STROBES = 4
# the shorter step is the fallback where the comparator's regeneration stalls the solver (ff_cold)
QUANTIZER_STEPS = (5e-12, 2.5e-12)

# edges of the divider sources ahead of the output inverters
EDGE_TIME = 25e-12
PHASES = ("divi", "divib", "divq", "divqb")

PHASE_DRIVE = """
.subckt phase_drive ri rq divi divib divq divqb vdd vss
* output inverters sized as the retimer's own
Nn_oi divi ri vss vss nmos_lvt l=20n nfin=4
Np_oi divi ri vdd vdd pmos_lvt l=20n nfin=4
Nn_oib divib divi vss vss nmos_lvt l=20n nfin=2
Np_oib divib divi vdd vdd pmos_lvt l=20n nfin=2
Nn_oq divq rq vss vss nmos_lvt l=20n nfin=3
Np_oq divq rq vdd vdd pmos_lvt l=20n nfin=3
Nn_oqb divqb divq vss vss nmos_lvt l=20n nfin=2
Np_oqb divqb divq vdd vdd pmos_lvt l=20n nfin=2
.ends phase_drive
"""


# CPU-minutes of the simulations by stage, for the bench's cost table
spending = {}


@contextlib.contextmanager
def spent(stage):
    before = cpu_minutes()
    try:
        yield
    finally:
        spending[stage] = spending.get(stage, 0.0) + cpu_minutes() - before


class Unsettled(measure.MeasureError):
    """A code whose ripple had not settled by its read window."""

    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


def code_bits(code):
    """trim0 to trim3 of a thermometer code written trim3 first, as 0011."""
    if code not in CODES:
        raise measure.MeasureError(f"trim code {code!r} is not one of {', '.join(CODES)}")
    return [int(bit) for bit in reversed(code)]


def seeded_cells(netlist_text, seed):
    """Seeded copies of the blocks, named CELL_seedN, to sit beside the clean netlist, and their FinFET count."""
    try:
        found, draws = mismatch.seeded(netlist_text + "\n" + PHASE_DRIVE, SEEDED, seed)
    except mismatch.MismatchError as error:
        raise spice.SpiceError(f"can't seed the spur deck: {error}") from None
    return found, len(draws)


def place(netlist_text, cell, seed, name, nets):
    line = instance(netlist_text + PHASE_DRIVE, cell, name, nets)
    return line[: line.rfind(" ")] + f" {cell}_seed{seed}"


def code_starts(first, each):
    return [0.0] + [(first + index * each) * PERIOD for index in range(len(CODES) - 1)]


def code_ends(first, each):
    return [(first + index * each) * PERIOD for index in range(len(CODES))]


def held_windows():
    """(start, end) of the last cycle of each code in a held run."""
    return [(end - PERIOD, end) for end in code_ends(HELD_FIRST_CYCLES, HELD_CODE_CYCLES)]


def edge_times(delays, starts, offset, stop):
    """Rising and falling edges of a divider phase, offset after divi, with each code's own delay.

    An edge takes the delay of the code in whose time it falls, so the phase moves at each code's
    start, as the trim does.
    """
    edges = []
    for count in range(-2, int(stop / PERIOD) + 2):
        nominal = count * PERIOD + offset
        code = max(index for index, start in enumerate(starts) if start <= max(nominal, 0.0))
        rise = nominal + delays[code]
        edges += [(rise, 1), (rise + PERIOD / 2, 0)]
    edges = sorted((when, level) for when, level in edges if EDGE_TIME < when < stop + PERIOD)
    for (before, _), (after, _) in zip(edges, edges[1:]):
        if after - before < 2 * EDGE_TIME:
            raise measure.MeasureError(f"divider edges at {before:.4g} and {after:.4g} s overlap")
    return edges


def inverted_phase(edges, vdd):
    """PWL text of a driver input that falls where its phase rises, with EDGE_TIME linear edges."""
    start = vdd if edges[0][1] else 0.0
    points = [f"0 {start:g}"]
    level = start
    for when, rising in edges:
        after = 0.0 if rising else vdd
        points.append(f"{when - EDGE_TIME / 2:.8g} {level:g} {when + EDGE_TIME / 2:.8g} {after:g}")
        level = after
    return "PWL(" + " ".join(points) + ")"


def phase_sources(delays, starts, stop, seed, netlist_text, nets, vdd):
    """divi on the delayed source edge and divq a quarter period later, through the retimer-sized drivers.

    The sources are PWL with their edges as breakpoints. Sources whose edges were a smooth function of
    time, or hung on a node as the earlier bench's phase servo did, stalled the solver at divider edges
    at 10 ps steps.
    """
    return ["* divider phases, each code's own delay after refi's edge",
            f"Vri ri 0 {inverted_phase(edge_times(delays, starts, 0.0, stop), vdd)}",
            f"Vrq rq 0 {inverted_phase(edge_times(delays, starts, PERIOD / 4, stop), vdd)}",
            place(netlist_text, "phase_drive", seed, "phases", nets | {port: port for port in
                                                                       ("ri", "rq", "divi", "divib", "divq", "divqb")})]


def circuit(netlist_text, corner, seed, amplitude, delays, starts, stop, target, held=False, ramp=False, loads=True,
            trims=None):
    """Reference, detector, transconductor, filter and envelope detector with the trim stepped through every code.

    held ties vc to target with a source, ramp starts every source from zero with the reference
    off, for a seed without an operating point, and loads places the filter, the envelope
    detector and the tuning inputs on vc. trims, a pair of codes, steps the trim once from the
    first to the second at the start in place of stepping through every code.
    """
    vdd = corner.vdd
    nets = {"vdd": "vdd", "vss": "0"}
    level = f"PWL(0 0 {RAMP_TIME:g} {vdd:g})" if ramp else f"{vdd:g}"
    lines = ["* supplies, enable and reference",
             "* Every bench control is an ideal source on its pin. Behind 100 ohm to 1 kohm, the pins'",
             "* picosecond time constants made the trapezoidal solver give up at random points.",
             f"Vdd vdd 0 {level}", f"Vone one 0 {level}", "Voff off 0 0", f"Ven en 0 {level}",
             f"Vref ref_source 0 SIN(0 {0 if ramp else amplitude} {REFERENCE_HZ:g})", "Rref ref_source ref 50", REF_LOAD,
             "",
             "* reference split and bias",
             place(netlist_text, "refiq", seed, "refiq", nets | {port: port for port in
                                                                  ("ref", "en", "refi", "refib", "refq", "refqb", "clk")}),
             "Cclk clk 0 3f",
             place(netlist_text, "bias", seed, "bias", nets | {port: port for port in
                                                                ("en", "ibn", "ibp", "ib_tia", "ib_fd", "ib_ed", "ibr",
                                                                 "vlo", "vmid", "vhi")}),
             "Ribr vdd ibr 300", "Cib_fd ib_fd 0 1f",
             ""]

    # step the trim upward as calibration does
    lines.append("* trim code, stepped upward at each code's start")
    for bit in range(4):
        if trims:
            before, after = (vdd * code_bits(code)[bit] for code in trims)
            lines.append(f"Vtrim{bit} trim{bit} 0 PWL(0 {before:g} 20p {after:g})")
            continue
        levels = [0 if ramp else vdd * code_bits(code)[bit] for code in CODES]
        points = [f"0 {levels[0]:g}"]
        for when, before, after in zip(starts[1:], levels, levels[1:]):
            points.append(f"{when:.6g} {before:g} {when + 20e-12:.6g} {after:g}")
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({' '.join(points)})")

    supply = "v(vdd)" if ramp else f"{vdd:g}"
    phases = (["* divider phases held low while the supply ramps", "Vri ri 0 0", "Vrq rq 0 0",
               place(netlist_text, "phase_drive", seed, "phases", nets | {port: port for port in
                                                                          ("ri", "rq", "divi", "divib", "divq", "divqb")})]
              if ramp else phase_sources(delays, starts, stop, seed, netlist_text, nets, vdd))
    lines += ["", *phases,
              "* frequency detector and logic inputs",
              "Cdivi divi 0 2f", "Cdivq divq 0 1f",
              "",
              "* detector, transconductor, filter and envelope detector",
              place(netlist_text, "rcpd", seed, "rcpd", nets | {port: port for port in
                                                                ("refi", "refib", "refq", "refqb", "divi", "divib",
                                                                 "divq", "divqb", "trim0", "trim1", "trim2", "trim3",
                                                                 "ibn", "ibp", "v0", "v0b")}),
              place(netlist_text, "tia", seed, "tia", nets | {"v0": "v0", "v0b": "v0b", "hold": "off", "vlo": "vlo",
                                                               "vmid": "vmid", "vhi": "vhi", "hsel0": "off",
                                                               "hsel1": "off", "ib": "ib_tia", "vc": "vc_tia"}),
              "Vtia vc_tia vc 0"]
    if loads:
        lines += ["Xlpf vc vt 0 lpf",
                  "",
                  "* envelope detector's input coupling, input device gate and bias leg in its place",
                  "* The detector's own response is read in the replays, and in this deck it cost a third",
                  "* of every step.",
                  "Ced_in vc ed_a {40f*cfac}",
                  "Red_a ed_a 0 {1meg*rfac}",
                  "Ned_in 0 ed_a 0 0 nmos_lvt l=20n nfin=8",
                  "Vib_ed ib_ed ib_envdet 0",
                  "Ned_sw ib_envdet one ed_nb 0 nmos_slvt l=20n nfin=4",
                  "Ned_nb ed_nb ed_nb 0 0 nmos_lvt l=40n nfin=4",
                  "",
                  "* tuning inputs of the ring and the centring path on vt",
                  "* copies of the ring's Nvn, Rvn and Nvsw",
                  "Nring_vt ring_drain vt ring_source 0 nmos_slvt l=40n nfin=384",
                  "Rring_vt ring_source ring_switch {1.17k*rfac}",
                  "Nring_sw ring_switch vdd 0 0 nmos_lvt l=20n nfin=96",
                  f"Bring_drain ring_drain 0 V={supply}-0.25" if ramp else f"Vring_drain ring_drain 0 {vdd - 0.25:g}",
                  "Ntrack_vt track_drain vt track_tail 0 nmos_lvt l=40n nfin=32",
                  f"Btrack_drain track_drain 0 V={supply}-0.2" if ramp else f"Vtrack_drain track_drain 0 {vdd - 0.2:g}",
                  "Itrack track_tail 0 20n"]
    else:
        lines += ["* the envelope detector's bias leg in place of the detector",
                  "Ned_sw ib_ed one ed_nb 0 nmos_slvt l=20n nfin=4", "Ned_nb ed_nb ed_nb 0 0 nmos_lvt l=40n nfin=4"]
    if held:
        lines += ["", "* filter held at the lock point", f"Vvc vc 0 {target:.6g}"]
    return lines


def held_deck(netlist_text, corner, seed, amplitude, delay, target, step, start=None, method=METHOD, warm=()):
    """The circuit with vc held, at one divider delay, printing the transconductor's mean current at each code."""
    starts = code_starts(HELD_FIRST_CYCLES, HELD_CODE_CYCLES)
    stop = held_windows()[-1][1]
    lines = circuit(netlist_text, corner, seed, amplitude, [delay] * len(CODES), starts, stop, target, held=True,
                    loads=False)
    lines += [line for line in initial_lines(start, warm) if not LOAD_NODES.match(line)]
    lines += [f".option method={method}", f".tran {step:g} {stop:.6g} 0 {step:g}{' uic' if start else ''}"]
    for index, (begin, end) in enumerate(held_windows()):
        lines.append(f".meas tran itia_{index}_a avg i(Vtia) from={begin:.6g} to={end:.6g}")
    return "\n".join(lines), stop


def ripple_deck(netlist_text, corner, seed, amplitude, delay, target, step, cycles, trims, state=None, start=None,
                method=METHOD, warm=()):
    """One code's stretch of the ripple run, at its lock phase with the filter free, for the ripple on vt.

    Without state the stretch starts the run from the operating point, with the filter preset at
    the lock point. With state every node starts where the stretch before ended, and the trim
    steps from the first code of trims to the second. A stretch is a whole number of reference
    periods, so the reference and the divider phases run on without a break.

    A state is held through an operating point rather than taken with uic, because uic starts the
    FinFETs' charges at zero, and their first step then kicked vt by 3 mV and stalled the solver.
    """
    stop = cycles * PERIOD
    vdd = corner.vdd
    lines = circuit(netlist_text, corner, seed, amplitude, [delay] * len(CODES), [0.0] * len(CODES), stop, target,
                    trims=trims)
    if state:
        lines += ["* every node where the stretch before left it", *state]
    else:
        lines += ["* filter preset at the lock point", f".ic v(vc)={target:.6g} v(vt)={target:.6g} v(xlpf.vc1)={target:.6g}"]
        lines += initial_lines(start, warm)
    begin = stop - READ_CYCLES * PERIOD
    lines += [f".option method={method}", f".tran {step:g} {stop:.6g} 0 {step:g}{' uic' if start and not state else ''}",
              f".meas tran ib_ed_a avg i(Vib_ed) from={0 if state else PERIOD:g} to={stop:.6g}",
              f".meas tran itia_a avg i(Vtia) from={begin:.6g} to={stop:.6g}",
              f".meas tran refi_s when v(refi)={vdd / 2:g} rise=1 td={begin:.6g}",
              f".meas tran divi_s when v(divi)={vdd / 2:g} rise=1 td={begin:.6g}"]
    return "\n".join(lines), stop


def node_state(folder, name, body, stop, seeded, corner, least=None):
    """.ic lines of every node where a transient deck ends, written by ngspice's wrnodev.

    A run that stops early is refused, unless it passed least, where its state is taken.
    """
    header, netlist = spice.prepare(folder, corner.name)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f".include {header}", f".include {netlist}", f".include {seeded.resolve()}",
                               body, ".control", "run", "let run_end = time[length(time)-1]",
                               'echo "run_end_s = $&run_end"', f"wrnodev {name}.ic", "quit", ".endc", ".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    end = spice.parse_values(log).get("run_end_s")
    found = folder / f"{name}.ic"
    text = found.read_text() if found.exists() else ""
    lines = [line.replace(" = ", "=") for line in text.splitlines() if line.startswith(".ic ")]
    if (end is None or end < (least or stop) * (1 - 1e-6) or not lines
            or any("nan" in line.lower() for line in lines)):
        raise spice.SpiceError(f"{folder.name}: {name} ended at {end!r} s of {stop:g} s with no state to start from; "
                               f"see {folder / (name + '.log')}")
    if end < stop * (1 - 1e-6):
        print(f"{folder.name}: {name} stopped at {end * 1e9:.0f} ns of {stop * 1e9:.0f} ns; its state there is taken",
              flush=True)
    return lines


def ramp_start(folder, netlist_text, corner, seed, target, seeded):
    """.ic lines for every node but the filter's, where a ramp of every supply from zero leaves the seeded deck.

    Some seeds leave the deck without an operating point (Newton ends in NaN), so the state that
    the product would power up into is reached by a transient instead.
    """
    starts = code_starts(HELD_FIRST_CYCLES, HELD_CODE_CYCLES)
    body = "\n".join(circuit(netlist_text, corner, seed, 0.0, [0.0] * len(CODES), starts, RAMP_STOP, target, held=True,
                             ramp=True))
    for attempt, step in enumerate(RAMP_STEPS):
        deck = body + f"\n.option method={METHOD}\n.tran {step:g} {RAMP_STOP:g} 0 {step:g} uic"
        try:
            lines = node_state(folder, "ramp" if attempt == 0 else f"ramp_retry{attempt}", deck, RAMP_STOP, seeded, corner,
                               least=RAMP_LEAST if attempt == len(RAMP_STEPS) - 1 else None)
            break
        except spice.SpiceError:
            if attempt == len(RAMP_STEPS) - 1:
                raise
            print(f"{folder.name}: the supply ramp gave up at {step * 1e12:g} ps steps, running again", flush=True)
    return [line for line in lines if not re.match(r"\.ic v\((vc|vt|xlpf\.vc1)\)=", line)]


def refiq_warmup(folder, netlist_text, corner, seed, amplitude, seeded, before=None):
    """.ic lines of refiq's own nodes after its duty integrators have settled on the sine, and of every node.

    The integrators settle with a time constant of up to about 10 reference cycles, far longer
    than the held and ripple runs, so they settle once per seed and amplitude in a run of refiq
    alone, which ends on a whole reference period, and every later run starts from there.
    before, a pair of an amplitude and the .ic lines of every node where its warm-up ended,
    starts a shorter run from there in place of the operating point.
    """
    lines, stop = warmup_lines(netlist_text, corner, seed, amplitude, before)
    for attempt, (method, step) in enumerate(ATTEMPTS):
        body = "\n".join(lines + [f".option method={method}", f".tran {step:g} {stop:g} 0 {step:g}"])
        name = f"warmup{'_on' if before else ''}{'' if attempt == 0 else f'_retry{attempt}'}"
        try:
            found = node_state(folder, name, body, stop, seeded, corner)
            break
        except spice.SpiceError:
            if attempt == len(ATTEMPTS) - 1:
                raise
            print(f"{folder.name}: refiq's warm-up gave up at {step * 1e12:g} ps steps, running again", flush=True)
    return [line for line in found if line.startswith(".ic v(xrefiq.")], found


def warmup_lines(netlist_text, corner, seed, amplitude, before=None):
    """Lines of refiq's warm-up deck and its stop time, from the operating point or from before."""
    nets = {"vdd": "vdd", "vss": "0"}
    omega = f"{2 * np.pi * REFERENCE_HZ:.9g}"
    if before:
        stop = WARM_ON_CYCLES * PERIOD
        level = f"({amplitude:g} + {before[0] - amplitude:g}*exp(-time/{WARM_RAMP:g}))"
        source = ["* supply, enable and the sine, its amplitude moving from the settled one",
                  f"Bsine ref_source 0 V={level}*sin({omega}*time)"]
    else:
        stop = WARM_CYCLES * PERIOD
        source = ["* supply, enable and a sine whose amplitude ramps up, so its start kicks no duty error into the integrators",
                  f"Bsine ref_source 0 V={amplitude:g}*sin({omega}*time)*(1 - exp(-time/{WARM_RAMP:g}))"]
    lines = [source[0], f"Vdd vdd 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}", source[1],
             "Rref ref_source ref 50", REF_LOAD,
             place(netlist_text, "refiq", seed, "refiq", nets | {port: port for port in
                                                                  ("ref", "en", "refi", "refib", "refq", "refqb", "clk")}),
             "* the detector's switch gates and the logic's clock load",
             "Nload_refi 0 refi 0 0 nmos_lvt l=20n nfin=2", "Nload_refib 0 refib 0 0 nmos_lvt l=20n nfin=2",
             "Nload_refq vdd refq vdd vdd pmos_lvt l=20n nfin=3", "Nload_refqb vdd refqb vdd vdd pmos_lvt l=20n nfin=3",
             "Cclk clk 0 3f"]
    if before:
        lines += ["* every node where the settled warm-up ended", *before[1]]
    return lines, stop


def initial_lines(start, warm):
    """The .ic lines of a run: refiq's settled nodes, over the supply ramp's state where the seed has no operating point."""
    if not start:
        return ["* refiq's nodes where its warm-up left them, for the operating point", *warm]
    return ["* every node where the supply ramp left it, and refiq's where its warm-up did",
            *[line for line in start if not line.startswith(".ic v(xrefiq.")], *warm]


def solve(folder, name, make, stop, corner, seeded, save=(), start=None, attempts=ATTEMPTS, state=False, known=None):
    """Run a deck through its attempts until one converges; a deck with no operating point reports it.

    known, a dict, keeps the attempt that last converged for each list of attempts, and the next
    run starts there, because a case whose stretch stalled at one step mostly stalls at it again.
    The attempts before it are tried last.
    """
    first = known.get(attempts, 0) if known is not None else 0
    order = list(range(first, len(attempts))) + list(range(first))
    for tried, attempt in enumerate(order):
        method, step = attempts[attempt]
        body = make(step, method)
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            run = spice.simulate(body, folder, label, stop, save=save, corner_name=corner.name, includes=[seeded],
                                 state=state)
            if known is not None:
                known[attempts] = attempt
            return run
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            log = (folder / f"{label}.log").read_text().lower()
            if start is None and "initial timepoint" in log:
                raise NoOperatingPoint(str(error)) from None
            if tried == len(order) - 1:
                raise
            print(f"{folder.name}: {label} gave up at {step * 1e12:g} ps steps ({method}), running again", flush=True)


class NoOperatingPoint(spice.SpiceError):
    """A seeded deck whose operating point Newton can't find."""


def held_currents(values, name):
    currents = []
    for index, code in enumerate(CODES):
        key = f"itia_{index}_a"
        if key not in values or not np.isfinite(values[key]):
            raise measure.MeasureError(f"{name} printed no mean transconductor current for code {code}")
        currents.append(values[key])
    return currents


def next_phase(table):
    """Where to hold next, or None when every code's current rises through zero near the held phases.

    The loop holds where the current rises with the divider's lag, so a current that stays
    positive is followed to smaller phases and one that stays negative to larger ones, along the
    middle code's line where it points that way, and within SEARCH_DEG past the held phases. A
    detector fed the wrong phase has almost no slope near refi's edge, and its line points nowhere.
    """
    phases = sorted(table)
    low, high = phases[0], phases[-1]
    middle = CODES.index(UNTRIMMED)

    def crossing(index):
        return spur.zero_phase(phases, [table[phase][index] for phase in phases])[0] \
            if any(table[phase][index] != table[low][index] for phase in phases) else float("inf")

    def rises(index):
        values = [table[phase][index] for phase in phases]
        return any(before <= 0 <= after and after > before for before, after in zip(values, values[1:]))

    open_codes = [index for index in range(len(CODES)) if not rises(index)]
    if not open_codes:
        return None
    currents = [table[phase][middle] for phase in phases]
    slope = currents[-1] - currents[0]
    if slope > 0 and all(low - BRACKET_DEG <= crossing(index) <= high + BRACKET_DEG for index in open_codes):
        return None
    estimate = crossing(middle)
    if currents[0] > 0:
        return round(max(min(estimate, low - 5.0), low - SEARCH_DEG), 1) if slope > 0 else low - SEARCH_DEG
    return round(min(max(estimate, high + 5.0), high + SEARCH_DEG), 1) if slope > 0 else high + SEARCH_DEG


def guessed_phases(middle, currents, slopes):
    """Each code's lock phase from its current held at middle and a slope in A per degree, or None.

    None is returned where a slope does not rise, since the loop can't hold there, or where a
    lock falls more than BRACKET_DEG from middle, where the line is no longer a good guide.
    """
    if len(currents) != len(CODES) or len(slopes) != len(CODES):
        raise measure.MeasureError(f"a guess needs {len(CODES)} currents and slopes, not {len(currents)} and {len(slopes)}")
    if not all(np.isfinite(slope) and slope > 0 for slope in slopes):
        return None
    found = [middle - spur.residual_phase(current, slope) for current, slope in zip(currents, slopes)]
    if any(abs(phase - middle) > BRACKET_DEG for phase in found):
        return None
    return found


def second_phase(middle, currents, slopes):
    """Where to hold after a guess that missed: toward the middle code's lock along its guessed slope,
    at most SEARCH_DEG away, or HELD_PHASES_DEG apart where that slope does not rise."""
    index = CODES.index(UNTRIMMED)
    spacing = HELD_PHASES_DEG[1] - HELD_PHASES_DEG[0]
    if not (np.isfinite(slopes[index]) and slopes[index] > 0):
        return round(middle + spacing, 1)
    step = float(np.clip(-spur.residual_phase(currents[index], slopes[index]), -SEARCH_DEG, SEARCH_DEG))
    return round(middle + (step if abs(step) >= spacing / 2 else np.copysign(spacing, step)), 1)


def find_lock_phases(folder, netlist_text, corner, seed, amplitude, delay, target, seeded, start, warm, guess=None):
    """Each code's lock phase in degrees after refi's edge, the slope there in A per degree, and the held currents.

    guess gives the lock phases and slopes of the same seed at the other amplitude, or of the case
    before at the same amplitude. One held run at their mean phase then serves, where every code's
    current there, over its guessed slope, puts its lock within BRACKET_DEG; otherwise the search
    goes on from a second held phase.
    """
    table = {}

    def held_at(phase):
        shifted = delay + phase / 360 * PERIOD
        stop = held_windows()[-1][1]
        run = solve(folder, f"held_{phase:+.1f}deg", lambda step, method: held_deck(netlist_text, corner, seed, amplitude,
                                                                                   shifted, target, step, start, method,
                                                                                   warm)[0],
                    stop, corner, seeded, start=start)
        table[phase] = held_currents(run.values, f"{folder.name} held at {phase:+.1f} degrees")

    if guess:
        phases, slopes = guess
        middle = round(float(np.mean(phases)), 1)
        held_at(middle)
        found = guessed_phases(middle, table[middle], slopes)
        if found:
            return found, list(slopes), table
        second = second_phase(middle, table[middle], slopes)
        print(f"{folder.name}: the held currents at {middle:+.1f} degrees put a lock beyond {BRACKET_DEG:g} degrees "
              f"with the slopes of the case before; holding at {second:+.1f} degrees", flush=True)
        held_at(second)
    else:
        for phase in HELD_PHASES_DEG:
            held_at(phase)

    # hold further out until the currents change sign, a bounded number of times
    for _ in range(SEARCH_STEPS):
        phase = next_phase(table)
        if phase is None:
            break
        print(f"{folder.name}: the held currents do not change sign at every code; holding at {phase:+.1f} degrees",
              flush=True)
        held_at(phase)
    found = [spur.zero_phase(list(table), [table[phase][index] for phase in table]) for index in range(len(CODES))]
    return [phase for phase, _ in found], [slope for _, slope in found], table


def ripple_figures(waves, name, code):
    """Tone amplitudes on vt and one detrended period of vc at the end of one code's stretch."""
    time, vt, vc = waves["time"], waves["v(vt)"], waves["v(vc)"]

    # A first stretch that starts from a supply ramp's state (uic) writes its first point a few tens
    # of femtoseconds in, so the start is taken to hold that point's values.
    if 0 < time[0] <= FIRST_POINT:
        time, vt, vc = np.insert(time, 0, 0.0), np.insert(vt, 0, vt[0]), np.insert(vc, 0, vc[0])
    end = time[-1]
    tones = [spur.tone_amplitude(time, vt, REFERENCE_HZ, READ_CYCLES, order) for order in range(1, HARMONICS + 1)]

    # check that the read window and the one a cycle earlier give the same fundamental
    last = tones[0]
    cut = end - PERIOD
    earlier = time < cut
    previous = spur.tone_amplitude(np.append(time[earlier], cut), np.append(vt[earlier], np.interp(cut, time, vt)),
                                   REFERENCE_HZ, READ_CYCLES)
    if abs(last - previous) > max(SETTLED_SHARE * last, SETTLED_UV * 1e-6):
        raise Unsettled(f"{name}, code {code}: the ripple at fref moved from {1e3 * previous:.3f} to "
                        f"{1e3 * last:.3f} mV between the last two cycles, so it had not settled", code)
    return {"tones": tones, "period": replay_period(time, vc, end)}


def replay_period(time, wave, end):
    """vc over the last reference period before end, on REPLAY_POINTS points, with the drift of the period taken out."""
    grid = end - PERIOD + PERIOD * np.arange(REPLAY_POINTS + 1) / REPLAY_POINTS
    values = np.interp(grid, time, wave)
    values = values - (values[-1] - values[0]) * np.arange(REPLAY_POINTS + 1) / REPLAY_POINTS
    return values[:-1]


def measured_phase(values, name, code):
    """Degrees by which divi's edge follows refi's in a code's read window, within half a period."""
    refi, divi = values.get("refi_s"), values.get("divi_s")
    if refi is None or divi is None:
        raise measure.MeasureError(f"{name} printed no refi or divi edge for code {code}")
    lag = (divi - refi) / PERIOD
    return 360.0 * (lag - round(lag))


def detector_gate_loads(netlist_text):
    """FinFETs whose gates load each divider phase as the detector's switches do, one for each phase and flavour.

    The replay leaves the detector out, and without its gates divib and divqb carried no load at all.
    """
    body = ringdeck.subcircuits(netlist_text).get("rcpd")
    if body is None:
        raise spice.SpiceError("the netlist defines no subcircuit rcpd")
    fins = {}
    for line in body:
        words = line.split()
        if len(words) < 6 or words[0][0].upper() not in "NM" or words[2].lower() not in PHASES:
            continue
        found = re.search(r"\bnfin=(\d+)", line)
        length = re.search(r"\bl=(\S+)", line)
        if not found or not length:
            raise spice.SpiceError(f"can't read the fins and length of the detector's switch: {line}")
        key = (words[2].lower(), words[5], length[1])
        fins[key] = fins.get(key, 0) + int(found[1])
    if {phase for phase, _, _ in fins} != set(PHASES):
        raise spice.SpiceError(f"the detector's switches do not take all of {', '.join(PHASES)}")
    lines = []
    for (phase, model, length), count in sorted(fins.items()):
        rail = "vdd" if model.lower().startswith("pmos") else "0"
        lines.append(f"Nload_{phase}_{model} {rail} {phase} {rail} {rail} {model} l={length} nfin={count}")
    return lines


def read_times(wait):
    """(start, end) of each mean of ved in a replay of length wait, the last one ending at wait."""
    count = min(READ_SAMPLES, int(round(wait / READ_SPACING)))
    return [(wait - index * READ_SPACING - READ_MEAN, wait - index * READ_SPACING) for index in reversed(range(count))]


def envelope_deck(netlist_text, corner, seed, period, bias_current, delay, wait, method="trap", step=10e-12, start=()):
    """The envelope detector on one code's replayed ripple for wait, from the state that the previous code left.

    The replayed period starts on a whole reference period of the ripple run, and every replay
    lasts a whole number of periods, so the divider phases that a synchronous detector needs keep
    the code's own delay after refi's edge from one run to the next.
    """
    nets = {"vdd": "vdd", "vss": "0"}
    switched = {"divi", "divq"} <= set(ports(netlist_text, "envdet"))
    cycles = int(round(wait / PERIOD))
    if cycles < 1 or abs(cycles * PERIOD - wait) > 1e-15:
        raise measure.MeasureError(f"a replay of {wait:.4g} s is not a whole number of reference periods")

    # replay the code's period on vc
    points = [f"{count * PERIOD / REPLAY_POINTS:.8g} {period[count % REPLAY_POINTS]:.6g}"
              for count in range(cycles * REPLAY_POINTS + 1)]
    lines = ["* supply and the bias block's ib_ed from the ripple run, through a PMOS mirror for a real compliance",
             f"Vdd vdd 0 {corner.vdd:g}", "Vone one 0 {vdd}",
             f"Iref ib_ref 0 {bias_current:.6g}", "Nref ib_ref ib_ref vdd vdd pmos_lvt l=40n nfin=4", "Cref ib_ref 0 5f",
             "Nref_out ib_ed ib_ref vdd vdd pmos_lvt l=40n nfin=4",
             "",
             "* one code's ripple, as the ripple run left it on vc",
             "Vvc vc 0 PWL(" + " ".join(points) + ")"]
    if switched:
        lines += phase_sources([delay] * len(CODES), [0.0] * len(CODES), wait, seed, netlist_text, nets, corner.vdd)
        lines += ["Cdivi divi 0 2f", "Cdivq divq 0 1f", "* the detector's switch gates", *detector_gate_loads(netlist_text)]
    lines += [place(netlist_text, "envdet", seed, "envdet", nets | {"vc": "vc", "divi": "divi", "divq": "divq",
                                                                     "en": "one", "ib": "ib_ed", "ved": "ved"}),
              "* quantizer input",
              "Cved ved 0 2f",
              ""]
    if start:
        lines += ["* every node where the previous code left it", *[line for line in start if not REPLAY_INPUT.match(line)],
                  f".ic v(vc)={period[0]:.6g}"]
    lines += [f".option method={method}",
              f".tran {step:g} {wait:.8g} 0 {step:g}"]

    # read ved over whole periods at equal spacing up to the end
    for index, (begin, end) in enumerate(read_times(wait)):
        lines.append(f".meas tran ved_{index}_v avg v(ved) from={begin:.8g} to={end:.8g}")
    return "\n".join(lines), wait


def replay_samples(values, wait, name):
    samples = []
    for index in range(len(read_times(wait))):
        value = values.get(f"ved_{index}_v")
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"{name} printed no ved_{index}_v")
        samples.append(value)
    return samples


def envelope_level(folder, netlist_text, corner, seed, code, period, bias_current, delay, state, seeded, known=None,
                   wait=CODE_WAIT):
    """ved where one code's replay settles, the samples it was read from, and the state that the replay leaves.

    The replay runs on from the state given for wait, or from the operating point for FIRST_WAIT
    without one. A code whose samples do not settle on one exponential runs on, a bounded number
    of times, and then fails the bench.
    """
    wait = wait if state else FIRST_WAIT
    samples = []
    for extension in range(EXTRA_COUNT + 1):
        name = f"envelope_{code}" if extension == 0 else f"envelope_{code}_more{extension}"
        try:
            run = solve(folder, name, lambda step, method: envelope_deck(netlist_text, corner, seed, period,
                                                                          bias_current, delay, wait, method, step,
                                                                          state)[0],
                        wait, corner, seeded, attempts=ENVELOPE_ATTEMPTS, start=state or [], state=True, known=known)
        except spice.SpiceError as error:
            # At ff_cold one saved state stalled the solver 0.37 ns in at every step, so such a
            # replay starts over from the operating point.
            if not state or extension or "timestep too small" not in str(error).lower():
                raise
            print(f"{folder.name}: the replay of code {code} stalls from the state before; "
                  f"starting it from the operating point", flush=True)
            state, wait = None, FIRST_WAIT
            run = solve(folder, f"{name}_fresh", lambda step, method: envelope_deck(netlist_text, corner, seed, period,
                                                                                   bias_current, delay, wait, method,
                                                                                   step)[0],
                        wait, corner, seeded, attempts=ENVELOPE_ATTEMPTS, start=[], state=True, known=known)
        samples += replay_samples(run.values, wait, f"{folder.name} {name}")
        state = run.state
        try:
            return settling.final_value(samples[-READ_SAMPLES:], READ_TOLERANCE), samples, state
        except measure.MeasureError as error:
            if extension == EXTRA_COUNT:
                raise measure.MeasureError(f"{folder.name}: ved of code {code} had not settled after "
                                           f"{len(samples)} samples: {error}") from None
            print(f"{folder.name}: ved of code {code} has not settled ({error}); running on {EXTRA_WAIT * 1e9:g} ns",
                  flush=True)
        wait = EXTRA_WAIT


def quantizer_deck(netlist_text, corner, seed, levels, step=QUANTIZER_STEPS[0]):
    """The quantizer on each code's ved, with the successive approximation of the logic: the trial
    bit is set half a period before each strobe, and the comparator's answer is held and kept
    from half a period after it."""
    vdd = corner.vdd
    nets = {"vdd": "vdd", "vss": "0"}
    segment = (STROBES + 1) * PERIOD
    strobes = [[index * segment + (count + 1) * PERIOD for count in range(STROBES)] for index in range(len(CODES))]
    stop = len(CODES) * segment
    steps = " ".join(f"{index * segment:.8g} {levels[index - 1] if index else levels[0]:.6g} "
                     f"{index * segment + 100e-12:.8g} {level:.6g}" for index, level in enumerate(levels))
    lines = ["* supply and each code's ved in turn",
             "Vdd vdd 0 {vdd}", "Vone one 0 {vdd}",
             f"Vved ved 0 PWL({steps})",
             place(netlist_text, "quant", seed, "quant", nets | {"ved": "ved", "dac0": "dac0", "dac1": "dac1",
                                                                  "dac2": "dac2", "dac3": "dac3", "clk": "q_clk",
                                                                  "en": "one", "qout": "qout"}),
             "Cqout qout 0 1f",
             "",
             "* strobes through 1 kOhm"]
    edges = " ".join(f"{when:.8g} 0 {when + 20e-12:.8g} {vdd:g} {when + PERIOD / 2:.8g} {vdd:g} "
                     f"{when + PERIOD / 2 + 20e-12:.8g} 0" for group in strobes for when in group)
    lines += [f"Vq_clk q_clk_drive 0 PWL(0 0 {edges})", "Rq_clk q_clk_drive q_clk 1k", "Cq_clk q_clk 0 2f",
              "",
              "* successive approximation",
              "* Each hold charges through a conductance that its sample control scales, because a",
              "* switch element's hard edge stalled the solver.",
              "Bqout qout_copy 0 V=v(qout)"]
    trial = {bit: [] for bit in range(4)}
    for index, group in enumerate(strobes):
        end = (index + 1) * segment
        for count, when in enumerate(group):
            bit = 3 - count
            hold = f"h{index}_{bit}"
            trial[bit] += [(when - PERIOD / 2, 1), (when + PERIOD / 2, 0)]
            lines += [f"Vs{index}_{bit} s{index}_{bit} 0 {ramp([(when + 1e-9, 1), (when + 1.8e-9, 0)])}",
                      f"B{hold} 0 {hold} I=100u*v(s{index}_{bit})*(v(qout_copy) - v({hold}))",
                      f"C{hold} {hold} 0 5f",
                      f"Vk{index}_{bit} k{index}_{bit} 0 {ramp([(when + PERIOD / 2, 1), (end - 1e-9, 0)])}"]
    for bit in range(4):
        kept = " + ".join(f"v(h{index}_{bit})*v(k{index}_{bit})" for index in range(len(CODES)))
        lines += [f"Vt{bit} t{bit} 0 {ramp(trial[bit])}",
                  f"Bdac{bit} dac{bit}_drive 0 V={vdd:g}*v(t{bit}) + {kept}",
                  f"Rdac{bit} dac{bit}_drive dac{bit} 1k", f"Cdac{bit} dac{bit} 0 2f"]
    lines += ["",
              ".option method=trap",
              f".tran {step:g} {stop:.8g} 0 {step:g}"]

    # read every held bit after its strobe
    for index, group in enumerate(strobes):
        for count, when in enumerate(group):
            lines.append(f".meas tran bit_{index}_{3 - count} find v(h{index}_{3 - count}) at={when + 3.5e-9:.8g}")
    return "\n".join(lines), stop


def ramp(points):
    """PWL text of a 0/1 control that changes at the given (time, level) points, with 20 ps edges."""
    text, level = ["0 0"], 0
    for when, wanted in points:
        if wanted != level:
            text.append(f"{when:.8g} {level} {when + 20e-12:.8g} {wanted}")
            level = wanted
    return "PWL(" + " ".join(text) + ")"


def readings(values, vdd, name):
    """Four-strobe reading of each code, 0 to 15, from the held bits."""
    found = {}
    for index, code in enumerate(CODES):
        total = 0
        for bit in range(4):
            key = f"bit_{index}_{bit}"
            if key not in values:
                raise measure.MeasureError(f"{name} printed no {key}")
            level = values[key] / vdd
            if 0.2 < level < 0.8:
                raise measure.MeasureError(f"{name}: bit {bit} of code {code} held {values[key]:.3f} V, neither 0 nor 1")
            total += (level >= 0.5) << bit
        found[code] = total
    return found


def choose(found):
    """The code that calibration keeps: the first smallest reading, or 0011 when every reading is equal."""
    values = [found[code] for code in CODES]
    if len(set(values)) == 1:
        return UNTRIMMED, True
    return CODES[values.index(min(values))], False


def lock_delay(folder, netlist_text, amplitude, corner):
    """Time of refi's rising edge within the reference period, from a short run of refiq alone."""
    run = reference_delay(folder, netlist_text, amplitude, corner)
    edges = measure.crossings(run.waves["time"], run.waves["v(refi)"], corner.vdd / 2, "rise")
    edges = edges[edges > (EDGE_CYCLES - 3) * PERIOD]
    if edges.size < 2:
        raise measure.MeasureError(f"refi gave only {edges.size} rising edges in the last cycles")
    return float(edges[-1] % PERIOD)


def quantizer_run(folder, netlist_text, corner, seed, levels, seeded):
    for attempt, step in enumerate(QUANTIZER_STEPS):
        body, stop = quantizer_deck(netlist_text, corner, seed, levels, step)
        name = "quantizer" if attempt == 0 else f"quantizer_retry{attempt}"
        try:
            return spice.simulate(body, folder, name, stop, corner_name=corner.name, includes=[seeded])
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == QUANTIZER_STEPS[-1]:
                raise
            print(f"{folder.name}: the quantizer run gave up at {step * 1e12:g} ps steps, running again", flush=True)


def spur_of(kvco, tones):
    """Largest sideband over the reference harmonics, with the harmonic that gives it."""
    levels = [spur.spur_dbc(kvco, amplitude, order * REFERENCE_HZ) for order, amplitude in enumerate(tones, 1)]
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1


def run_case(case, text, corner, seed, amplitude, delay, target, kvco, seeded, starts, replay, warmed, guess=None):
    """Lock phases, ripple and calibration of one seed and amplitude; returns the case's figures.

    replay holds, by seed, the state in which the seed's last envelope replay ended, and by seed and
    code the state in which that code's replay ended. warmed holds, by seed, the amplitude and the
    state of its last refiq warm-up. guess holds the lock phases and slopes of a case before.
    """
    # start from the seed's operating point, or from a supply ramp where it has none
    start = starts.get(seed)
    with spent("refiq warm-up"):
        warm, warmed[seed] = refiq_warmup(case, text, corner, seed, amplitude, seeded, warmed.get(seed))
    warmed[seed] = (amplitude, warmed[seed])
    try:
        with spent("held runs"):
            phases, slopes, table = find_lock_phases(case, text, corner, seed, amplitude, delay, target, seeded, start,
                                                     warm, guess)
    except NoOperatingPoint:
        print(f"{case.name}: no operating point with mismatch, starting from a supply ramp from zero", flush=True)
        with spent("supply ramp"):
            start = starts[seed] = ramp_start(case, text, corner, seed, target, seeded)
        with spent("held runs"):
            phases, slopes, table = find_lock_phases(case, text, corner, seed, amplitude, delay, target, seeded, start,
                                                     warm, guess)
    held = ", ".join(f"{phase:+.1f} deg: " + " ".join(f"{1e6 * value:+.2f}" for value in currents)
                     for phase, currents in table.items())
    print(f"  held mean currents (uA, 0000 to 1111) at {held}", flush=True)

    # read the ripple on vt with each code at its lock phase, each from where the code before left
    delays = [delay + phase / 360 * PERIOD for phase in phases]
    figures, measured, currents, bias = {}, [], [], []
    state = None
    known = {}
    for index, code in enumerate(CODES):
        cycles, trims = (FIRST_CYCLES if index == 0 else CODE_CYCLES), (CODES[max(index - 1, 0)], code)
        for extension in range(RIPPLE_EXTRA_COUNT + 1):
            name = f"ripple_{code}" if extension == 0 else f"ripple_{code}_more{extension}"
            with spent("ripple run"):
                run = solve(case, name, lambda step, method: ripple_deck(text, corner, seed, amplitude, delays[index],
                                                                         target, step, cycles, trims, state, start,
                                                                         method, warm)[0],
                            cycles * PERIOD, corner, seeded, save=["v(vt)", "v(vc)"], start=state or start, state=True,
                            known=known)
            state = run.state
            bias.append(run.values.get("ib_ed_a"))
            try:
                figures[code] = ripple_figures(run.waves, case.name, code)
                break
            except Unsettled as error:
                if extension == RIPPLE_EXTRA_COUNT:
                    raise
                print(f"{case.name}: {error}; running on {CODE_CYCLES} cycles", flush=True)
            cycles, trims = CODE_CYCLES, (code, code)
        measured.append(measured_phase(run.values, case.name, code))
        currents.append(run.values.get("itia_a"))
    residual = [spur.residual_phase(value, slope) for value, slope in zip(currents, slopes)]
    if any(value is None for value in bias):
        raise measure.MeasureError(f"{case.name}: a stretch of the ripple run printed no envelope detector bias")
    current = float(np.mean(bias))
    if not 1e-6 < abs(current) < 100e-6:
        raise measure.MeasureError(f"{case.name}: the envelope detector's bias read {current!r} A")

    # let the envelope detector and quantizer pick the code, each code from the state that the same code
    # left at the other amplitude, or else from the state that the code before left
    ved, samples = [], []
    for index, code in enumerate(CODES):
        same = replay.get((seed, code))
        with spent("envelope replay"):
            level, read, replay[seed] = envelope_level(case, text, corner, seed, code, figures[code]["period"],
                                                       abs(current), delays[index], same or replay.get(seed), seeded,
                                                       known, SAME_CODE_WAIT if same else CODE_WAIT)
        replay[(seed, code)] = replay[seed]
        ved.append(level)
        samples.append(read)
    with spent("quantizer"):
        quantizer = quantizer_run(case, text, corner, seed, ved, seeded)
    found = readings(quantizer.values, corner.vdd, case.name)
    chosen, flat = choose(found)

    levels = {}
    for index, code in enumerate(CODES):
        level, order = spur_of(kvco, figures[code]["tones"])
        levels[code] = level
        tones = ", ".join(f"{1e3 * value:.3f}" for value in figures[code]["tones"])
        print(f"  {code}: lock {phases[index]:+.2f} deg (divi after refi {measured[index]:+.2f}, residual "
              f"{residual[index]:+.2f}), vt tones {tones} mV, spur {level:.2f} dBc (harmonic {order}), "
              f"ved {1e3 * ved[index]:.1f} mV from {' '.join(f'{1e3 * value:.1f}' for value in samples[index])}, "
              f"reading {found[code]}", flush=True)
    h2 = spur.spur_dbc(kvco, figures[chosen]["tones"][1], 2 * REFERENCE_HZ)
    print(f"  calibration keeps {chosen}{' (every reading equal, cal_flat)' if flat else ''}: {levels[chosen]:.2f} dBc, "
          f"{h2:.2f} dBc at 2 fref; {cpu_minutes():.2f} CPU-minutes so far", flush=True)
    return {"chosen": chosen, "flat": flat, "readings": found, "trimmed": levels[chosen], "untrimmed": levels[UNTRIMMED],
            "best": min(levels.values()), "h2": h2, "phases": measured, "residual": residual, "lock": (phases, slopes)}


def main(corner_name=None, seeds=SEEDS, amplitudes=None, folder=None):
    """The whole bench; a shorter list of seeds or amplitudes, in a folder of its own, serves a quick check."""
    amplitudes = amplitudes or list(AMPLITUDES)
    unknown = [label for label in amplitudes if label not in AMPLITUDES]
    if unknown or not seeds:
        raise spice.SpiceError(f"unknown amplitude {', '.join(unknown)}" if unknown else "no seed given")
    corner = spice.corner(corner_name)
    folder = (Path(folder) if folder else run_folder("spur", corner.name)).resolve()
    _, netlist = spice.prepare(folder, corner.name)
    text = netlist.read_text()
    print(f"spur bench at {corner.name}: codes {', '.join(CODES)}, seeds {', '.join(map(str, seeds))} "
          f"(delvtrand, sigma {1e3 * mismatch.SIGMA_V:g} mV/sqrt(nfin)), "
          f"{', '.join(amplitudes)} peak to peak", flush=True)

    # take the ring's gain at the 8 GHz lock point that the loop picks
    with spent("ring gain"):
        band, target, kvco, _ = ringgain.eight_gigahertz(folder / "ring", text, corner)
    print(f"band {band} reaches 8 GHz at {target:.4f} V with {kvco / 1e9:.3f} GHz/V; "
          f"{cpu_minutes():.2f} CPU-minutes so far", flush=True)
    print(f"sch_band = {band}")
    print(f"sch_kvco_ghz_per_v = {kvco / 1e9:.4f}")

    # run each seed at both amplitudes in turn, so the second starts from the first's lock phases and replays
    with spent("refi edge"):
        delays = {label: lock_delay(folder / f"edge_{label}", text, AMPLITUDES[label], corner) for label in amplitudes}
    results = []
    starts, replay, warmed, by_seed, by_amplitude = {}, {}, {}, {}, {}
    for seed in seeds:
        cells, count = seeded_cells(text, seed)
        for label in amplitudes:
            case = folder / f"{label}_s{seed}"
            case.mkdir(parents=True, exist_ok=True)
            seeded = case / "seeded.spice"
            seeded.write_text(cells)
            print(f"{label}, seed {seed}: {count} seeded FinFETs", flush=True)
            result = run_case(case, text, corner, seed, AMPLITUDES[label], delays[label], target, kvco, seeded, starts,
                              replay, warmed, by_seed.get(seed) or by_amplitude.get(label))
            by_seed[seed] = by_amplitude[label] = result["lock"]
            print(f"sch_code_{label}_s{seed} = {CODES.index(result['chosen'])}")
            results.append(result)

    print(f"sch_trimmed_dbc = {max(each['trimmed'] for each in results):.3f}")
    print(f"sch_untrimmed_dbc = {max(each['untrimmed'] for each in results):.3f}")
    print(f"sch_best_code_dbc = {max(each['best'] for each in results):.3f}")
    print(f"sch_h2_trimmed_dbc = {max(each['h2'] for each in results):.3f}")
    print(f"sch_lock_phase_max_deg = {spur.largest_size([phase for each in results for phase in each['phases']]):.3f}")
    print(f"sch_lock_phase_residual_max_deg = "
          f"{spur.largest_size([value for each in results for value in each['residual']]):.3f}")
    print(f"sch_cal_flat_count = {spur.flat_count([each['readings'] for each in results])}")
    print("CPU-minutes by stage: " + ", ".join(f"{stage} {minutes:.2f}" for stage, minutes in spending.items()),
          flush=True)
    print(f"sch_cpu_minutes = {cpu_minutes():.2f}")
