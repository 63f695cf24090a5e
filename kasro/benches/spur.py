"""Reference spur bench"""

import math
import os
import re
import subprocess

import numpy as np

from .. import measure, mismatch, spice, spur
from ..bench import run_folder
from . import loop
from . import model as model_bench

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
AMPLITUDES = model_bench.AMPLITUDES
SEEDS = (101, 202, 303, 404)
CODES = ("0000", "0001", "0011", "0111", "1111")
UNTRIMMED = "0011"
SEEDED = ("refiq", "bias", "rcpd", "tia", "envdet", "quant", "phase_drive")

# ripple run: the refiq coupling and the phase servo settle during the first code, and every
# later code holds for a few reference cycles, the last of which are read
FIRST_CYCLES = 7
# A start from the operating point without mismatch settles with about 5 cycles of time constant
# (seed 101 at ss_cold), so its first code holds long enough to come within about 1 %.
CLEAN_START_CYCLES = 32
CODE_CYCLES = 3
READ_CYCLES = 2
# shorter steps are the fallback where the solver gives up
RIPPLE_STEPS = (5e-12, 2.5e-12)
HARMONICS = 4
SETTLED_SHARE = 0.1
SETTLED_UV = 50.0

# reading: the replayed ripple of each code for a wait, then four strobes in a short run of its own,
# because the comparator needs 5 ps steps that the envelope's slow settling can't afford
REPLAY_POINTS = 32
FIRST_WAIT = 200e-9
CODE_WAIT = 120e-9
SETTLE_CHECK = 20e-9
SETTLED_VED = 4e-3
ENVELOPE_STEP = 20e-12
STROBES = 4
# the shorter step is the fallback where the comparator's regeneration stalls the solver (ff_cold)
QUANTIZER_STEPS = (5e-12, 2.5e-12)

# Phase servo on the divider sources, in seconds of delay per volt on C1. About 470 rad/V
# settles the lock phase in 3 ns at tt and moves C1 by well under a millivolt.
SERVO_S_PER_V = 300e-9
# tanh slope on the source sine, about 25 ps edges before the output inverters
EDGE_SHARPNESS = 60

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
    line = model_bench.instance(netlist_text + PHASE_DRIVE, cell, name, nets)
    return line[: line.rfind(" ")] + f" {cell}_seed{seed}"


def ripple_deck(netlist_text, corner, seed, amplitude, delay, target, step, stop, start=None, long_start=False):
    """Reference, detector, transconductor and filter at lock, with the trim stepped through every code.

    start, when given, holds .ic lines for every node, and the run starts from them in place of
    its own operating point.
    """
    vdd = corner.vdd
    nets = {"vdd": "vdd", "vss": "0"}
    lines = ["* supplies, enable and reference",
             "* Every bench control is an ideal source on its pin. Behind 100 ohm to 1 kohm, the pins'",
             "* picosecond time constants made the trapezoidal solver give up at random points.",
             "Vdd vdd 0 {vdd}", "Vone one 0 {vdd}", "Voff off 0 0", "Ven en 0 {vdd}",
             f"Vref ref_source 0 SIN(0 {amplitude} {REFERENCE_HZ:g})", "Rref ref_source ref 50",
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
    lines.append("* trim code, stepped upward every few cycles")
    starts = code_starts(CLEAN_START_CYCLES if start or long_start else FIRST_CYCLES)
    for bit in range(4):
        levels = [vdd * code_bits(code)[bit] for code in CODES]
        points = [f"0 {levels[0]:g}"]
        for when, before, after in zip(starts[1:], levels, levels[1:]):
            points.append(f"{when:.6g} {before:g} {when + 20e-12:.6g} {after:g}")
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({' '.join(points)})")

    # place the divider phases on refi's edge, pulled by the charge on C1 as the loop's integral path would
    shift = f"({delay:.6g} - {SERVO_S_PER_V:g}*v(servo))"
    angle = f"{2 * math.pi * REFERENCE_HZ:.8g}*(time - {shift})"
    lines += ["",
              "* divider phases: divi on refi's rising edge, divq a quarter period later",
              "* The servo engages after the operating point, which it would otherwise leave without a solution,",
              "* and reaches the sources through a 0.5 ns low-pass, because the steep edges' direct dependence",
              "* on C1 stalled the solver.",
              "Vservo servo_on 0 PWL(0 0 1n 1)",
              f"Bservo servo_drive 0 V=v(servo_on)*(v(xlpf.vc1) - {target:.6g})",
              "Rservo servo_drive servo 1k", "Cservo servo 0 0.5p",
              f"Bri ri 0 V={vdd / 2:g}*(1 - tanh({EDGE_SHARPNESS}*sin({angle})))",
              f"Brq rq 0 V={vdd / 2:g}*(1 + tanh({EDGE_SHARPNESS}*cos({angle})))",
              place(netlist_text, "phase_drive", seed, "phases", nets | {port: port for port in
                                                                         ("ri", "rq", "divi", "divib", "divq", "divqb")}),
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
                                                               "hsel1": "off", "ib": "ib_tia", "vc": "vc"}),
              "Xlpf vc vt 0 lpf",
              "Vib_ed ib_ed ib_envdet 0",
              place(netlist_text, "envdet", seed, "envdet", nets | {"vc": "vc", "en": "one", "ib": "ib_envdet",
                                                                     "ved": "ved"}),
              "Cved ved 0 2f",
              "",
              "* tuning inputs of the ring and the centring path on vt",
              "Nring_vt ring_drain vt ring_source 0 nmos_slvt l=40n nfin=64",
              "Rring_vt ring_source ring_switch {7k*rfac}",
              "Nring_sw ring_switch vdd 0 0 nmos_lvt l=20n nfin=16",
              f"Vring_drain ring_drain 0 {vdd - 0.25:g}",
              "Ntrack_vt track_drain vt track_tail 0 nmos_lvt l=40n nfin=32",
              f"Vtrack_drain track_drain 0 {vdd - 0.2:g}",
              "Itrack track_tail 0 20n",
              "",
              "* filter preset at the lock point",
              f".ic v(vc)={target:.6g} v(vt)={target:.6g} v(xlpf.vc1)={target:.6g}"]
    if start:
        lines += ["* every other node where the deck without mismatch settles", *start]
    lines += [".option method=trap",
              f".tran {step:g} {stop:.6g} 0 {step:g}{' uic' if start else ''}",
              f".meas tran ib_ed_a avg i(Vib_ed) from={PERIOD:g} to={stop:.6g}",
              f".meas tran refi_rise_s when v(refi)={vdd / 2:g} rise=last",
              f".meas tran divi_rise_s when v(divi)={vdd / 2:g} rise=last"]
    return "\n".join(lines)


def code_starts(first=FIRST_CYCLES):
    return [0.0] + [(first + index * CODE_CYCLES) * PERIOD for index in range(len(CODES) - 1)]


def code_windows(first=FIRST_CYCLES):
    """(start, end) of each code's read cycles in the ripple run."""
    ends = [(first + index * CODE_CYCLES) * PERIOD for index in range(len(CODES))]
    return [(end - READ_CYCLES * PERIOD, end) for end in ends]


def ripple_stop(first=FIRST_CYCLES):
    return code_windows(first)[-1][1]


def ripple_figures(waves, name, first=FIRST_CYCLES):
    """Tone amplitudes on vt and one detrended period of vc for each code, from the ripple run."""
    time = waves["time"]
    figures = {}
    for code, (_, end) in zip(CODES, code_windows(first)):
        inside = time <= end + 1e-15
        tones = [spur.tone_amplitude(time[inside], waves["v(vt)"][inside], REFERENCE_HZ, READ_CYCLES, order)
                 for order in range(1, HARMONICS + 1)]

        # check that the read window and the one a cycle earlier give the same fundamental
        last = tones[0]
        earlier = time <= end - PERIOD + 1e-15
        previous = spur.tone_amplitude(time[earlier], waves["v(vt)"][earlier], REFERENCE_HZ, READ_CYCLES)
        if abs(last - previous) > max(SETTLED_SHARE * last, SETTLED_UV * 1e-6):
            raise Unsettled(f"{name}, code {code}: the ripple at fref moved from {1e3 * previous:.3f} to "
                            f"{1e3 * last:.3f} mV between the last two cycles, so it had not settled", code)
        figures[code] = {"tones": tones, "period": replay_period(time, waves["v(vc)"], end)}
    return figures


def replay_period(time, wave, end):
    """vc over the last reference period before end, on REPLAY_POINTS points, with the drift of the period taken out."""
    grid = end - PERIOD + PERIOD * np.arange(REPLAY_POINTS + 1) / REPLAY_POINTS
    values = np.interp(grid, time, wave)
    values = values - (values[-1] - values[0]) * np.arange(REPLAY_POINTS + 1) / REPLAY_POINTS
    return values[:-1]


def envelope_times():
    """Start of each code's replay and the time at which its reading starts."""
    starts, reads = [], []
    when = 0.0
    for index in range(len(CODES)):
        starts.append(when)
        when += FIRST_WAIT if index == 0 else CODE_WAIT
        reads.append(when)
    return starts, reads


def envelope_deck(netlist_text, seed, periods, bias_current):
    """The envelope detector on the replayed ripple of each code in turn, as calibration steps the trim."""
    starts, reads = envelope_times()
    nets = {"vdd": "vdd", "vss": "0"}

    # replay each code's period on vc
    points = []
    for index, code in enumerate(CODES):
        count = int(round((reads[index] - starts[index]) / PERIOD * REPLAY_POINTS))
        for step in range(count):
            when = starts[index] + step * PERIOD / REPLAY_POINTS
            points.append(f"{when:.8g} {periods[code][step % REPLAY_POINTS]:.6g}")
    lines = ["* supply and the bias block's ib_ed from the ripple run, through a PMOS mirror for a real compliance",
             "Vdd vdd 0 {vdd}", "Vone one 0 {vdd}",
             f"Iref ib_ref 0 {bias_current:.6g}", "Nref ib_ref ib_ref vdd vdd pmos_lvt l=40n nfin=4", "Cref ib_ref 0 5f",
             "Nref_out ib_ed ib_ref vdd vdd pmos_lvt l=40n nfin=4",
             "",
             "* ripple of each code in turn, as the ripple run left it on vc",
             "Vvc vc 0 PWL(" + " ".join(points) + ")",
             place(netlist_text, "envdet", seed, "envdet", nets | {"vc": "vc", "en": "one", "ib": "ib_ed", "ved": "ved"}),
             "* quantizer input",
             "Cved ved 0 2f",
             "",
             ".option method=trap",
             f".tran {ENVELOPE_STEP:g} {reads[-1]:.8g} 0 {ENVELOPE_STEP:g}"]

    # read ved where each reading starts, and a while before, to show it has settled
    for index, when in enumerate(reads):
        lines.append(f".meas tran ved_{index}_v avg v(ved) from={when - 4e-9:.8g} to={when:.8g}")
        lines.append(f".meas tran ved_{index}_early_v avg v(ved) from={when - SETTLE_CHECK - 4e-9:.8g} "
                     f"to={when - SETTLE_CHECK:.8g}")
    return "\n".join(lines), reads[-1]


def levels_of(values, name):
    """ved at the start of each code's reading; it must have settled to a fifth of a ladder step."""
    levels = []
    for index, code in enumerate(CODES):
        late, early = values.get(f"ved_{index}_v"), values.get(f"ved_{index}_early_v")
        if late is None or early is None:
            raise measure.MeasureError(f"{name} printed no ved for code {code}")
        if abs(late - early) > SETTLED_VED:
            raise measure.MeasureError(f"{name}: ved moved {1e3 * (late - early):+.1f} mV in the last "
                                       f"{1e9 * SETTLE_CHECK:g} ns before the reading of code {code}")
        levels.append(late)
    return levels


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
    run = model_bench.reference_delay(folder, netlist_text, amplitude, corner)
    edges = measure.crossings(run.waves["time"], run.waves["v(refi)"], corner.vdd / 2, "rise")
    edges = edges[edges > (model_bench.EDGE_CYCLES - 3) * PERIOD]
    if edges.size < 2:
        raise measure.MeasureError(f"refi gave only {edges.size} rising edges in the last cycles")
    return float(edges[-1] % PERIOD)


def clean_body(body, seed):
    """The ripple deck's circuit with the blocks' clean copies and an operating point in place of its run.

    The phase drivers keep their seeded copy, because the netlist holds no clean one.
    """
    clean = re.sub(rf"_seed{seed}$", "", body, flags=re.M)
    clean = re.sub(r" phase_drive$", f" phase_drive_seed{seed}", clean, flags=re.M)
    return re.sub(r"(?m)^\.(tran|meas|ic)\b.*$", "", clean) + "\n.op"


def clean_start(folder, body, seed, corner):
    """.ic lines for every node but the filter's, from the operating point of the deck without mismatch."""
    clean = clean_body(body, seed)
    header, netlist = spice.prepare(folder, corner.name)
    deck = folder / "clean_op.sp"
    deck.write_text("\n".join(["* clean_op", f".include {header}", f".include {netlist}",
                               f".include {(folder / 'seeded.spice').resolve()}", clean,
                               ".control", "run", "wrnodev clean_op.ic", "quit", ".endc", ".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "clean_op.log").write_text(done.stdout + done.stderr)
    found = folder / "clean_op.ic"
    text = found.read_text() if found.exists() else ""
    lines = [line for line in text.splitlines() if line.startswith(".ic ")
             and not re.match(r"\.ic v\((vc|vt|xlpf\.vc1)\) ", line)]
    if done.returncode != 0 or not lines or any("nan" in line.lower() for line in lines):
        raise spice.SpiceError(f"{folder.name}: the deck without mismatch gave no operating point either; "
                               f"see {folder / 'clean_op.log'}")
    return [line.replace(" = ", "=") for line in lines]


def ripple_run(folder, netlist_text, corner, seed, amplitude, delay, target, seeded, long_start=False, attempt=0):
    """The ripple run and the cycles of its first code."""
    steps, start = list(RIPPLE_STEPS), None
    while True:
        first = CLEAN_START_CYCLES if start or long_start else FIRST_CYCLES
        stop = ripple_stop(first)
        body = ripple_deck(netlist_text, corner, seed, amplitude, delay, target, steps[0], stop, start, long_start)
        # a retry gets its own name, so the log of the run that gave up is kept
        name = "ripple" if attempt == 0 else f"ripple_retry{attempt}"
        attempt += 1
        try:
            return spice.simulate(body, folder, name, stop, save=["v(vt)", "v(vc)"], corner_name=corner.name,
                                  includes=[seeded]), first
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            # Some seeds leave Newton without an operating point (seed 202 at tt ends in NaN), so the
            # retry starts from the operating point without mismatch, which the warm-up then settles.
            log = (folder / f"{name}.log").read_text().lower()
            if "initial timepoint" in log and start is None:
                start = clean_start(folder, body, seed, corner)
                print(f"{folder.name}: no operating point with mismatch, starting from the one without", flush=True)
                continue
            if len(steps) == 1:
                raise
            print(f"{folder.name}: the solver gave up at {steps[0] * 1e12:g} ps steps, running again", flush=True)
            steps.pop(0)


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


def lock_phase(values, name):
    """Degrees by which the last divi edge follows the last refi edge, within half a period."""
    if "refi_rise_s" not in values or "divi_rise_s" not in values:
        raise measure.MeasureError(f"{name} printed no refi or divi edge")
    lag = (values["divi_rise_s"] - values["refi_rise_s"]) / PERIOD
    return 360.0 * (lag - round(lag))


def spur_of(kvco, tones):
    """Largest sideband over the reference harmonics, with the harmonic that gives it."""
    levels = [spur.spur_dbc(kvco, amplitude, order * REFERENCE_HZ) for order, amplitude in enumerate(tones, 1)]
    worst = int(np.argmax(levels))
    return levels[worst], worst + 1


def main(corner_name=None, seeds=SEEDS, amplitudes=None):
    """The whole bench; a shorter list of seeds or amplitudes serves a quick check that a corner starts."""
    amplitudes = amplitudes or list(AMPLITUDES)
    unknown = [label for label in amplitudes if label not in AMPLITUDES]
    if unknown or not seeds:
        raise spice.SpiceError(f"unknown amplitude {', '.join(unknown)}" if unknown else "no seed given")
    corner = spice.corner(corner_name)
    folder = run_folder("spur", corner.name)
    _, netlist = spice.prepare(folder, corner.name)
    text = netlist.read_text()
    print(f"spur bench at {corner.name}: codes {', '.join(CODES)}, seeds {', '.join(map(str, seeds))} "
          f"(delvtrand, sigma {1e3 * mismatch.SIGMA_V:g} mV/sqrt(nfin)), "
          f"{', '.join(amplitudes)} peak to peak", flush=True)

    # take the ring's gain at the 8 GHz lock point, as the loop bench picks it
    sweep, target, _ = loop.choose_band(folder / "ring", corner.name)
    kvco = float(sweep.gain(target))
    print(f"band {sweep.band} reaches 8 GHz at {target:.4f} V with {kvco / 1e9:.3f} GHz/V; "
          f"{loop.cpu_minutes():.2f} CPU-minutes so far", flush=True)
    print(f"sch_band = {sweep.band}")
    print(f"sch_kvco_ghz_per_v = {kvco / 1e9:.4f}")

    trimmed, untrimmed, best, phases = [], [], [], []
    for label in amplitudes:
        amplitude = AMPLITUDES[label]
        delay = lock_delay(folder / f"edge_{label}", text, amplitude, corner)
        for seed in seeds:
            case = folder / f"{label}_s{seed}"
            case.mkdir(parents=True, exist_ok=True)
            cells, count = seeded_cells(text, seed)
            seeded = case / "seeded.spice"
            seeded.write_text(cells)
            print(f"{label}, seed {seed}: {count} seeded FinFETs, ripple run over five codes", flush=True)

            # read the ripple on vt at every code
            run, first = ripple_run(case, text, corner, seed, amplitude, delay, target, seeded)
            try:
                figures = ripple_figures(run.waves, case.name, first)
            except Unsettled as error:
                # a first code that has not settled gets the long warm-up once (seed 202 at 0.7 V, ss_hot)
                if error.code != CODES[0] or first == CLEAN_START_CYCLES:
                    raise
                print(f"{case.name}: {error}; running again with {CLEAN_START_CYCLES} cycles of warm-up", flush=True)
                run, first = ripple_run(case, text, corner, seed, amplitude, delay, target, seeded, long_start=True,
                                        attempt=5)
                figures = ripple_figures(run.waves, case.name, first)
            phase = lock_phase(run.values, case.name)
            current = run.values.get("ib_ed_a")
            if current is None or not 1e-6 < abs(current) < 100e-6:
                raise measure.MeasureError(f"{case.name}: the envelope detector's bias read {current!r} A")

            # let the envelope detector and quantizer pick the code
            body, stop = envelope_deck(text, seed, {code: figures[code]["period"] for code in CODES}, abs(current))
            envelope = spice.simulate(body, case, "envelope", stop, corner_name=corner.name, includes=[seeded])
            ved = levels_of(envelope.values, case.name)
            quantizer = quantizer_run(case, text, corner, seed, ved, seeded)
            found = readings(quantizer.values, corner.vdd, case.name)
            chosen, flat = choose(found)

            levels = {}
            for code in CODES:
                level, order = spur_of(kvco, figures[code]["tones"])
                levels[code] = level
                tones = ", ".join(f"{1e3 * value:.3f}" for value in figures[code]["tones"])
                print(f"  {code}: vt tones {tones} mV at 1 to {HARMONICS} x fref, spur {level:.2f} dBc "
                      f"(harmonic {order}), ved {1e3 * ved[CODES.index(code)]:.1f} mV, reading {found[code]}", flush=True)
            print(f"  divi lags refi by {phase:+.2f} degrees at lock")
            print(f"  calibration keeps {chosen}{' (every reading equal, cal_flat)' if flat else ''}: "
                  f"{levels[chosen]:.2f} dBc; {loop.cpu_minutes():.2f} CPU-minutes so far", flush=True)
            print(f"sch_code_{label}_s{seed} = {CODES.index(chosen)}")
            phases.append(phase)
            trimmed.append(levels[chosen])
            untrimmed.append(levels[UNTRIMMED])
            best.append(min(levels.values()))

    print(f"sch_trimmed_dbc = {max(trimmed):.3f}")
    print(f"sch_untrimmed_dbc = {max(untrimmed):.3f}")
    print(f"sch_best_code_dbc = {max(best):.3f}")
    print(f"sch_lock_phase_max_deg = {max(phases, key=abs):.3f}")
    print(f"sch_cpu_minutes = {loop.cpu_minutes():.2f}")
