"""Closed-loop lock bench"""

import dataclasses
import math
import re

import numpy as np

from .. import measure, model, ringdeck, spice
from ..bands import WINDOW, lock_band
from ..bench import run_folder
from ..inputs import model_inputs, read_filter, value
from ..reference import PERIOD, REFERENCE_HZ
from ..usage import cpu_minutes

RATIO = 32
TARGET_HZ = REFERENCE_HZ * RATIO
STEP_DEG = 10.0
HOLD_CYCLES = 3
PRESETS = 3
# the last preset run, nearest the step in phase, closes the loop long enough to read its lock point
PROBE_PRESET = 2
PROBE_CYCLES = 8
PROBE_SKIP = 1
LOCK_PULL = -0.35
NEAR_DEG = 30.0
PRESET_ERROR_V = 0.5e-3
SPARE_CYCLES = 46
RELEASE = (HOLD_CYCLES + 0.25) * PERIOD
# vtr is read this long after the release, once the hold switch has let go of it
VTR_SETTLE = 0.25 * PERIOD
# the start run that leaves the ring and dividers in one state for every later run
START_STOP = 1e-9
# enough to pull the first stage off the balance point in 25 ps
KICK_A = 40e-6
# refiq's warm-up: its duty integrators settle in a run of their own on a sine that rises with a
# 4 ns time constant, which ends where the loop's reference starts
WARM_CYCLES = 40
WARM_RISE = 4e-9
WARM_STEPS = (5e-12, 2.5e-12)
REFERENCE_AMPLITUDE = 0.25
SETTLE_RUN_CYCLES = 110
SETTLE_CYCLES = 20
TIME_STEPS = (2.5e-12, 2e-12, 1.6e-12)
DRIVE_OHMS = 1e3

PROBES = ["v(xdut.refi)", "v(divi)", "v(xdut.ck)", "v(xdut.vt)", "v(xdut.vc)", "v(xdut.xlpf.vc1)", "v(xdut.vtr)", "i(vdd)",
          "v(beat)", "v(xdut.ibr)", "v(xdut.vmid)", "v(xdut.xring.pb)", "v(xdut.xring.nbf)"]


def centre():
    return 0.5 * (WINDOW[0] + WINDOW[1])


def part_value(text, corner):
    """A filter part's value, such as {5.02k*rfac}, at the corner."""
    return value(text, corner.params)


def filter_values(netlist_text, corner):
    """R1, C1, C2, R3 and C3 of the lpf block in the netlist, scaled to the corner."""
    return {name.upper(): amount for name, amount in read_filter(netlist_text, corner).items()}


def vc1_preset(parts, vmid, target):
    """C1's start voltage, so that vt settles at target after the hold.

    The hold ties vc to vmid, so C1 decays toward vmid through R1 until the release, and then
    shares its charge with C2 and C3, which the hold left at vmid.
    """
    total = parts["C1"] + parts["C2"] + parts["C3"]
    landing = vmid + (target - vmid) * total / parts["C1"]
    return vmid + (landing - vmid) * math.exp(RELEASE / (parts["R1"] * parts["C1"])), landing


def c1_landing(parts, waves, target):
    """C1's voltage at the release that puts the filter's charge-weighted mean at target.

    C2 and C3 are read at the release, because the hold leaves them at the tuning stage's hold
    level, up to 25 mV from vdd/2 (ss_hot), not at vdd/2.
    """
    vc = float(np.interp(RELEASE, waves["time"], waves["v(xdut.vc)"]))
    vt = float(np.interp(RELEASE, waves["time"], waves["v(xdut.vt)"]))
    total = parts["C1"] + parts["C2"] + parts["C3"]
    return (total * target - parts["C2"] * vc - parts["C3"] * vt) / parts["C1"]


def filter_mean(waves, parts, when):
    """Charge-weighted mean of the filter's capacitor voltages at the given times."""
    total = parts["C1"] + parts["C2"] + parts["C3"]
    charge = (parts["C1"] * waves["v(xdut.xlpf.vc1)"] + parts["C2"] * waves["v(xdut.vc)"]
              + parts["C3"] * waves["v(xdut.vt)"]) / total
    return np.interp(when, waves["time"], charge)


def reference_delay(phase_deg):
    """Delay of the reference sine that advances refi by phase_deg."""
    return ((-phase_deg) % 360.0) / 360.0 / REFERENCE_HZ


def reference_sine(delay, rise=None):
    """The loop's reference source, a sine from t = 0 whose amplitude may rise with a time constant."""
    envelope = f"*(1 - exp(-time/{rise:g}))" if rise else ""
    return (f"Bref ref_source 0 V={{vdd/2}} + {REFERENCE_AMPLITUDE:g}*sin({2 * math.pi * REFERENCE_HZ:.10g}"
            f"*(time - {delay:.6g})){envelope}")


def refiq_warmup(folder, corner, phase_deg, name):
    """.ic lines of refiq's own nodes in the closed loop, after its duty integrators have settled on the reference.

    The integrators settle with a time constant of up to about 35 ns (ss_hot), longer than the
    hold, so a run of refiq alone settles them and ends on a whole reference period, where the
    loop's reference starts at the same phase.
    """
    stop = WARM_CYCLES * PERIOD
    lines = ["* supply, enable and the reference, rising slowly so that its start kicks no duty error into the integrators",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             reference_sine(reference_delay(phase_deg), WARM_RISE), "Rref ref_source ref 50",
             "Xrefiq ref en refi refib refq refqb clk vdd 0 refiq",
             "* the detector's and frequency detector's gates and the logic's clock",
             "Crefi refi 0 3f", "Crefib refib 0 2f", "Crefq refq 0 2f", "Crefqb refqb 0 2f", "Cclk clk 0 3f"]
    for number, step in enumerate(WARM_STEPS):
        try:
            run = spice.simulate("\n".join(lines + [f".tran {step:g} {stop:g} 0 {step:g}"]), folder,
                                 name if number == 0 else f"{name}_retry{number}", stop, corner_name=corner.name,
                                 state=True)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or number == len(WARM_STEPS) - 1:
                raise
            print(f"refiq's warm-up gave up at {step * 1e12:g} ps steps, running again", flush=True)
    found = [line.replace(".ic v(xrefiq.", ".ic v(xdut.xrefiq.") for line in run.state if line.startswith(".ic v(xrefiq.")]
    if not found:
        raise spice.SpiceError(f"{name}: refiq's warm-up left no node of refiq to start from")
    return found


def stimulus(corner, band, phase_deg, vc1, stop, step, start_low=False, vtr=None, warm=(), start=(), resume=()):
    """Sources, loads and presets around the closed loop; logic inputs are driven through 1 kOhm with 20 ps edges.

    With warm, refiq starts where its warm-up left it and the sine runs from t = 0; without it,
    the sine starts at its delay, so that the input coupling starts from the same charge. start
    holds .ic lines for the ring and the dividers. resume holds .ic lines of every node at the
    release, from which the deck goes on with its time counted from the release.
    """
    delay = reference_delay(phase_deg)
    origin = RELEASE if resume else 0.0
    vmid = f"{corner.vdd / 2:.6g}"
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    static = {"hsel0": 0, "hsel1": 0, "nsel0": 0, "nsel1": 1, "trim0": 1, "trim1": 1, "trim2": 0, "trim3": 0,
              "fd_en": 1, "ed_en": 0, "dac0": 0, "dac1": 0, "dac2": 0, "dac3": 0, "q_clk": 0} | bits
    source = (reference_sine(delay - origin) if warm or resume
              else f"Vref ref_source 0 SIN({{vdd/2}} {REFERENCE_AMPLITUDE:g} {REFERENCE_HZ:g} {delay:.6g} 0 0)")
    lines = ["* supply and reference",
             "Vdd vdd 0 {vdd}",
             source,
             "Rref ref_source ref 50",
             "",
             "* control inputs",
             "* en is high in the operating point, because the bias block's servo and filtered ring share",
             "* take 100 to 200 ns to settle from an enable edge, far longer than the hold.",
             "Ven en_drive 0 {vdd}",
             f"Ren en_drive en {DRIVE_OHMS:g}",
             f"Vhold hold_drive 0 PWL(0 {{vdd}} {RELEASE - origin:.6g} {{vdd}} {RELEASE - origin + 20e-12:.6g} 0)",
             f"Rhold hold_drive hold {DRIVE_OHMS:g}"]
    for name, level in static.items():
        lines += [f"V{name} {name}_drive 0 {'{vdd}' if level else '0'}", f"R{name} {name}_drive {name} {DRIVE_OHMS:g}"]
    lines += ["",
              "* the closed loop",
              "Xdut ref en hold hsel0 hsel1 nsel0 nsel1 band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3",
              "+ fd_en ed_en dac0 dac1 dac2 dac3 q_clk ckp ckn clk divi beat qout vdd 0 kasro",
              "",
              "* sampler clock inputs and logic inputs",
              "Cckp ckp 0 30f", "Cckn ckn 0 30f", "Cclk clk 0 3f", "Cdivi divi 0 1f", "Cbeat beat 0 1f", "Cqout qout 0 1f",
              "",
              *(["* every node where the hold left it, C1 set for the lock point", *resume] if resume else
                ["* filter at the hold level, C1 charged for the lock point, vtr near mid-range",
                 f".ic v(xdut.vc)={vmid} v(xdut.vt)={vmid} v(xdut.xlpf.vc1)={vc1:.6g} "
                 f"v(xdut.vtr)={vmid if vtr is None else f'{vtr:.6g}'}",
                 *(["* refiq where its warm-up left it", *warm] if warm else []),
                 *(["* ring and dividers where the start run left them", *start] if start else [])]),
              ".save " + " ".join(PROBES)]
    if start_low:
        # At ff_cold the solver found no operating point for the ring, so ck starts low.
        lines.append(".nodeset v(xdut.ck)=0")
    lines.append(f".tran {step:g} {stop:.6g}")
    return "\n".join(lines)


def finfets(netlist_text):
    return ringdeck.count_parts(netlist_text, "kasro")[0]


def edges(waves, name, vdd, after):
    found = measure.crossings(waves["time"], waves[name], vdd / 2, "rise")
    return found[found > after]


def feedback_edges(waves, vdd):
    """divi's rising edges from the last cycle of the hold."""
    return edges(waves, "v(divi)", vdd, RELEASE - PERIOD)


def phase_errors(waves, vdd, feedback=None):
    """Reference edges after the release that have a whole half period of run after them, and their errors.

    feedback gives divi's edges when the caller has read them already.
    """
    end = float(waves["time"][-1])
    reference = edges(waves, "v(xdut.refi)", vdd, RELEASE)
    reference = reference[reference < end - PERIOD / 2]
    if reference.size == 0:
        raise spice.SpiceError("refi has no rising edge after the hold")
    if feedback is None:
        feedback = feedback_edges(waves, vdd)
    return measure.phase_error_deg(reference, feedback, PERIOD)


def release_phase_deg(waves, vdd):
    """Phase of the first reference edge after the release against its nearest divi edge, in (-180, 180].

    In a preset run the ring runs open at its own rate through the hold, so divi's period is not
    the reference's, and the first edge can sit a few picoseconds past half a period from both of
    its neighbours (-180.6 degrees at ss_hot on the repaired ring). The preset only needs the
    angle by which to move the reference, so the error is wrapped rather than refused.
    """
    reference = edges(waves, "v(xdut.refi)", vdd, RELEASE)
    feedback = feedback_edges(waves, vdd)
    if reference.size == 0 or feedback.size == 0:
        raise spice.SpiceError("refi or divi has no rising edge around the release")
    nearest = feedback[np.argmin(np.abs(feedback - reference[0]))]
    error = 360.0 * (nearest - reference[0]) / PERIOD
    return 180.0 - (180.0 - error) % 360.0


def held_lock_point(waves, vdd, sweep, kvtr=0.0):
    """The tuning voltage at which the ring, as it runs in this deck, makes the target.

    During the last reference cycle of the hold, vt is still and the ring runs open at the rate
    it has in the loop, with the whole deck's loads and vtr where the hold leaves it. The sweep's
    curve, moved to pass through that rate, gives the lock point in the loop; the sweep alone put
    it 5 mV high at tt, because the ring's rate from vtr is 7 to 16 times its rate from vt and
    vtr sits a little off vdd/2 at the release. The curve is followed rather than its gain at the
    target, because the hold can sit 30 mV from the lock point (ss_hot), where the gain has moved
    by a few per cent. vtr still creeps in that cycle (0.2 mV at ss_cold), so the rate is first
    moved to vtr's value at the release along the ring's vtr gain.
    """
    ring_edges = edges(waves, "v(xdut.ck)", vdd, RELEASE - PERIOD)
    ring_edges = ring_edges[ring_edges <= RELEASE]
    if ring_edges.size < 9:
        raise spice.SpiceError(f"the ring made only {ring_edges.size} edges in the last cycle of the hold")
    rate = (ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0])
    window = (waves["time"] >= ring_edges[0]) & (waves["time"] <= ring_edges[-1])
    held = float(np.mean(waves["v(xdut.vt)"][window]))
    creep = float(np.interp(RELEASE, waves["time"], waves["v(xdut.vtr)"]) - np.mean(waves["v(xdut.vtr)"][window]))
    rate += kvtr * creep

    # follow the sweep's curve, shifted onto the held rate
    grid = np.linspace(*WINDOW, 601)
    rates = np.asarray(sweep.frequency(grid), dtype=float) + rate - float(sweep.frequency(held))
    if np.any(np.diff(rates) <= 0) or not rates[0] <= TARGET_HZ <= rates[-1]:
        raise spice.SpiceError(f"the ring at {rate / 1e9:.4f} GHz with vt {held:.4f} V in the hold does not reach "
                               f"{TARGET_HZ / 1e9:g} GHz inside the window along its sweep")
    return float(np.interp(TARGET_HZ, rates, grid)), rate, held


def interval_means(time, wave, starts, stops):
    """Time averages of a wave between each start and stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    return (np.interp(stops, time, area) - np.interp(starts, time, area)) / (stops - starts)


def closed_lock_point(waves, vdd, gain, kvtr=0.0, first=PROBE_SKIP, count=None):
    """The tuning voltage at which the ring makes the target in the closed loop, read cycle by cycle.

    In each reference cycle from the first one on, the ring's mean rate and vt's mean give a
    point on the ring's curve as it runs in the loop, ripple and all, and the gain carries it to
    the target. vtr is taken back to where it stood just after the release along the ring's vtr
    gain, so that track's slow ramp stays out. Returns the mean and the points.
    """
    reference = edges(waves, "v(xdut.refi)", vdd, RELEASE)
    stop = None if count is None else first + count + 1
    reference = reference[first:stop]
    if reference.size < 4:
        raise spice.SpiceError(f"only {reference.size} refi edges from cycle {first} after the release, too few to read "
                               f"the closed loop's lock point")
    counts = measure.ring_cycles(reference, edges(waves, "v(xdut.ck)", vdd, RELEASE - PERIOD))
    if np.any(~np.isfinite(counts)):
        raise spice.SpiceError("the ring's edges do not cover the reference cycles read for the closed loop's lock point")
    rates = counts / np.diff(reference)
    vt = interval_means(waves["time"], waves["v(xdut.vt)"], reference[:-1], reference[1:])
    vtr = interval_means(waves["time"], waves["v(xdut.vtr)"], reference[:-1], reference[1:])
    anchor = float(np.interp(RELEASE + VTR_SETTLE, waves["time"], waves["v(xdut.vtr)"]))
    points = vt + (TARGET_HZ - rates + kvtr * (vtr - anchor)) / gain
    if not np.all(np.isfinite(points)):
        raise spice.SpiceError("vt or vtr is not a number in the cycles read for the closed loop's lock point")
    return float(np.mean(points)), points


def ring_start(folder, corner, band, vc1, start_low, includes):
    """.ic lines that start the ring and the dividers in one state in every later run.

    The deck's operating point at ff_cold is found only by gmin stepping, which left the ring at
    another phase in each run. The start run therefore begins with the ring's nodes at set levels
    and ends 1 ns later, and its state, less refiq, the filter and vtr, starts every later run.
    The set levels gave "Timestep too small" at 2.5 ps at ff_cold, so the start run takes shorter
    steps of its own where it must, and the later runs keep theirs. At ff_hot the operating point
    with the levels set is not found at any step, so there the ring starts from its balance point
    with a 25 ps kick of current out of its first stage.
    """
    vdd = corner.vdd
    forced = [f".ic v(xdut.xring.n1)=0 v(xdut.xring.n2)={vdd:g} v(xdut.xring.n3)=0"]
    kicked = [f".nodeset v(xdut.xring.n1)={vdd / 2:g} v(xdut.xring.n2)={vdd / 2:g} v(xdut.xring.n3)={vdd / 2:g}",
              f"Ikick xdut.xring.n1 0 pwl(0 0 5p {KICK_A:g} 20p {KICK_A:g} 25p 0)"]
    run, starts = None, (("set levels", forced), ("kick", kicked))
    for step in TIME_STEPS:
        for name, start in starts:
            try:
                run = spice.simulate(stimulus(corner, band, 0.0, vc1, START_STOP, step, start_low, vdd / 2, start=start),
                                     folder, "loop_start", START_STOP, save=PROBES, corner_name=corner.name,
                                     includes=includes, state=True)
                break
            except spice.SpiceError as error:
                message = str(error).lower()
                no_point = name == "set levels" and "transient op failed" in message
                if "timestep too small" not in message or (step == TIME_STEPS[-1] and not no_point):
                    raise
                if no_point:
                    # drop the set levels at shorter steps too, since the operating point doesn't depend on the step
                    print("the start run found no operating point with the ring's levels set; starting the ring "
                          "from its balance point with a kick", flush=True)
                    starts = (("kick", kicked),)
                    continue
                print(f"the start run stopped at a {step * 1e12:g} ps largest step; running it again with a shorter one",
                      flush=True)
                break
        if run is not None:
            break
    found = start_lines(run.state)
    missing = [node for node in ("xdut.xring.n1", "xdut.xring.n2", "xdut.xring.n3", "xdut.ck")
               if not any(line.startswith(f".ic v({node})=") for line in found)]
    if missing:
        raise spice.SpiceError(f"the start run left no state for {', '.join(missing)}")
    return found, run.waves["time"].size


# refiq's ports and nodes, the filter and vtr get their own start in each run
OWN_START = ("xdut.refi", "xdut.refib", "xdut.refq", "xdut.refqb", "xdut.vc", "xdut.vt", "xdut.xlpf.vc1", "xdut.vtr")
LOOP_OUTPUTS = ("divi", "ckp", "ckn", "beat", "qout")


def state_entry(line):
    """The node, its voltage as written and as a number, of one .ic line of a saved state."""
    match = re.fullmatch(r"\.ic v\(([^)]+)\)=(\S+)", line.strip())
    if not match:
        raise spice.SpiceError(f"can't read the state line {line!r}")
    try:
        level = float(match[2])
    except ValueError:
        level = math.nan
    if not math.isfinite(level):
        raise spice.SpiceError(f"the state line {line!r} holds no voltage")
    return match[1].lower(), match[2], level


def start_lines(state):
    """The .ic lines of a run's end state that start the loop's blocks, less those set in each run."""
    found = []
    for line in state:
        node, written, _ = state_entry(line)
        if node in OWN_START or node.startswith("xdut.xrefiq."):
            continue
        if node.startswith("xdut.") or node in LOOP_OUTPUTS:
            found.append(f".ic v({node})={written}")
    if not found:
        raise spice.SpiceError("the start run left no node of the loop to start from")
    return found


# nodes that a source drives, which the deck sets again
SOURCE_NODE = re.compile(r"vdd|ref_source|\w+_drive")


def resume_lines(state, vc1):
    """The .ic lines of every node at the release but the sources', with C1 set to vc1."""
    found, seen = [], False
    for line in state:
        node, _, level = state_entry(line)
        if SOURCE_NODE.fullmatch(node):
            continue
        if node == "xdut.xlpf.vc1":
            level, seen = vc1, True
        found.append(f".ic v({node})={level:.9g}")
    if not seen:
        raise spice.SpiceError("the state at the release holds no voltage for C1 (xdut.xlpf.vc1)")
    return found


def joined(held, resumed, origin):
    """The hold's waves up to the release, then the waves of the run resumed there, on one time scale."""
    if set(held) != set(resumed):
        raise spice.SpiceError("the hold's run and the resumed run saved different vectors")
    before = held["time"] < origin
    return {name: np.concatenate([held[name][before], resumed[name] + (origin if name == "time" else 0.0)])
            for name in held}


def preset_and_run(corner, sweep, wanted, target, parts, folder, cycles, start_v=0.0, kvtr=0.0):
    """Find divi's phase, the closed loop's lock point and C1's start, then run the loop from the wanted error.

    Every run starts the ring and the dividers from one start run, and vtr at vdd/2, as the hold
    parks it. Each preset run gives the phase at the release, C1's voltage there, and the lock
    point from the ring's rate in the last cycle of the hold (held_lock_point). The probe preset
    closes the loop for PROBE_CYCLES more and reads the lock point that the closed loop holds
    (closed_lock_point), and every later aim adds its gap to the hold's reading. C1's start moves
    by the gap at the release, along the secant of the last two runs once both started within
    NEAR_DEG of the step, and before that along R1's decay over the hold less the lock point's
    pull (LOCK_PULL). The settling run takes the last correction too. The filter lands start_v
    from the closed loop's lock point.
    """
    vmid = corner.vdd / 2
    includes = [spice.ROOT / "blocks" / "kasro.sp"]
    total = parts["C1"] + parts["C2"] + parts["C3"]
    decay = math.exp(RELEASE / (parts["R1"] * parts["C1"]))
    prior = 1 / decay - LOCK_PULL * total / parts["C1"]

    def attempt(step, start_low):
        shift, closed_gap = 0.0, 0.0
        vc1 = vc1_preset(parts, vmid, target + start_v)[0]
        start, preset_steps = ring_start(folder, corner, sweep.band, vc1, start_low, includes)
        tried = []
        for number in range(PRESETS):
            probe = number == PROBE_PRESET
            stop = RELEASE + ((PROBE_CYCLES + 1.5) if probe else 1.5) * PERIOD
            warm = refiq_warmup(folder, corner, shift, f"refiq_warmup{number}")
            first = spice.simulate(stimulus(corner, sweep.band, shift, vc1, stop, step, False, vmid, warm, start), folder,
                                   f"loop_preset{number}", stop, save=PROBES, corner_name=corner.name, includes=includes)
            preset_steps += first.waves["time"].size
            start_deg = release_phase_deg(first.waves, corner.vdd)
            lock, rate, held = held_lock_point(first.waves, corner.vdd, sweep, kvtr)
            landed = float(np.interp(RELEASE, first.waves["time"], first.waves["v(xdut.xlpf.vc1)"]))
            vtr = float(np.interp(RELEASE, first.waves["time"], first.waves["v(xdut.vtr)"]))
            print(f"preset {number + 1}: ring {rate / 1e9:.4f} GHz at vt {held:.4f} V in the hold and vtr {vtr:.5f} V at "
                  f"the release, so the hold reads the lock point at vt {lock:.4f} V (the sweep gave {target:.4f} V)",
                  flush=True)

            # read the closed loop's own lock point against the hold's
            if probe:
                closed, points = closed_lock_point(first.waves, corner.vdd, float(sweep.gain(lock)), kvtr)
                closed_gap = closed - lock
                after = float(np.interp(RELEASE + VTR_SETTLE, first.waves["time"], first.waves["v(xdut.vtr)"]))
                print(f"preset {number + 1}: the closed loop holds vt {closed:.4f} V over {points.size} cycles "
                      f"(spread {np.ptp(points) * 1e3:.2f} mV), {closed_gap * 1e3:+.2f} mV from the hold's reading; "
                      f"vtr moved {(after - vtr) * 1e3:+.3f} mV across the release", flush=True)
                print(f"sch_probe_lock_gap_mv = {closed_gap * 1e3:.3f}")
                print(f"sch_probe_vtr_step_mv = {(after - vtr) * 1e3:.4f}")

            # advancing refi raises the error by the same angle
            shift += wanted - start_deg
            tried.append((vc1, landed - c1_landing(parts, first.waves, lock + start_v), abs(start_deg - wanted) < NEAR_DEG))
            gaps = [offset - closed_gap * total / parts["C1"] for _, offset, _ in tried]
            message = (f"preset {number + 1}: phase at release {start_deg:.2f} deg, C1 at release {landed:.4f} V, "
                       f"{gaps[-1] * 1e3:+.2f} mV from its aim, from a start of {vc1:.4f} V; advancing the reference "
                       f"by {shift:.2f} deg")

            # move C1's start along the secant of the last two runs that started near the step,
            # or along R1's decay over the hold less the lock point's pull
            slope = prior
            if len(tried) > 1 and tried[-1][2] and tried[-2][2] and abs(tried[-1][0] - tried[-2][0]) > 2e-4:
                found = (gaps[-1] - gaps[-2]) / (tried[-1][0] - tried[-2][0])
                if 0.3 * prior < found < 3 * prior:
                    slope = found
            vc1 -= gaps[-1] / slope
            print(f"{message}, next C1 start {vc1:.4f} V", flush=True)
        # run the hold, set C1 at the release for the lock point that this hold reads, and go on
        warm = refiq_warmup(folder, corner, shift, "refiq_warmup")
        hold = spice.simulate(stimulus(corner, sweep.band, shift, vc1, RELEASE, step, False, vmid, warm, start), folder,
                              "loop_hold", RELEASE, save=PROBES, corner_name=corner.name, includes=includes, state=True)
        held_lock, rate, held = held_lock_point(hold.waves, corner.vdd, sweep, kvtr)
        lock = held_lock + closed_gap
        landed = float(hold.waves["v(xdut.xlpf.vc1)"][-1])
        landing = c1_landing(parts, hold.waves, lock + start_v)
        print(f"run: ring {rate / 1e9:.4f} GHz at vt {held:.4f} V in the hold, so the loop should lock at vt "
              f"{lock:.4f} V; C1 reached {landed:.4f} V and is set to {landing:.4f} V at the release", flush=True)
        print(f"sch_c1_set_mv = {(landing - landed) * 1e3:.3f}")
        stop = cycles * PERIOD
        run = spice.simulate(stimulus(corner, sweep.band, shift, vc1, stop, step, resume=resume_lines(hold.state, landing)),
                             folder, "loop_run", stop, save=PROBES, corner_name=corner.name, includes=includes)
        run = dataclasses.replace(run, waves=joined(hold.waves, run.waves, RELEASE))
        return run, step, preset_steps, lock, held_lock

    # The deck's start run finds its operating point with ck low only where it must, as at ff_cold.
    for step in TIME_STEPS:
        start_low = False
        try:
            return attempt(step, start_low)
        except spice.SpiceError as error:
            failed = error
        if "transient op failed" in str(failed).lower():
            print("the operating point failed; starting ck low and running again", flush=True)
            start_low = True
            try:
                return attempt(step, start_low)
            except spice.SpiceError as error:
                failed = error
        if "timestep too small" not in str(failed).lower() or step == TIME_STEPS[-1]:
            raise failed
        print(f"ngspice stopped at a {step * 1e12:g} ps largest step; retrying with a shorter one", flush=True)


def settle_figures(prefix, run, corner, step_deg, folder):
    """Print the settled test's parts and figures of a settling run; return the errors and whether it settled."""
    waves = run.waves
    feedback = feedback_edges(waves, corner.vdd)
    reference, errors = phase_errors(waves, corner.vdd, feedback=feedback)
    ring_edges = edges(waves, "v(xdut.ck)", corner.vdd, RELEASE)
    result = measure.settled(reference, feedback, ring_edges, waves["time"], waves["v(xdut.vt)"], step_deg, RATIO,
                             RELEASE, cycles=SETTLE_CYCLES, window=WINDOW)
    np.savetxt(folder / "phase_error.csv", np.column_stack([reference, errors]), delimiter=",",
               header="refi_edge_s,phase_error_deg", comments="")
    end = float(waves["time"][-1])
    power = measure.average_power(waves["time"], waves["i(vdd)"], corner.vdd, end - SETTLE_CYCLES * PERIOD, end)
    first = measure.settled_at(errors, result.final_deg, 0.05 * abs(step_deg), SETTLE_CYCLES) if result.count else None
    print(f"ring cycles in the last {SETTLE_CYCLES} reference cycles: {np.nanmin(result.counts):.3f} to "
          f"{np.nanmax(result.counts):.3f}", flush=True)
    print(f"{prefix}_phase_start_deg = {errors[0]:.3f}")
    print(f"{prefix}_phase_final_deg = {result.final_deg:.3f}")
    print(f"{prefix}_deviation_deg = {result.deviation_deg:.3f}")
    print(f"{prefix}_drift_deg = {result.drift_deg:.4f}")
    print(f"{prefix}_settle_ns = {((reference[first] - RELEASE) * 1e9) if first is not None else float('nan'):.1f}")
    print(f"{prefix}_vt_min_v = {result.vt_low:.4f}")
    print(f"{prefix}_vt_max_v = {result.vt_high:.4f}")
    for part, passed in result.parts().items():
        print(f"{prefix}_{part}_ok = {int(passed)}")
    print(f"{prefix}_locked = {int(result.locked)}")
    print(f"{prefix}_power_mw = {power * 1e3:.4f}")
    return reference, errors, result.locked


def model_params(folder, corner_name, sweep, cells):
    """The model's LoopParams at this corner and the sweep's band, from its own measured inputs, and track's offset in V.

    The detector runs at 0.7 V peak to peak alone, the amplitude nearer the loop's 0.5 V, because
    the model bench finds the same Kpd at 0.2 V.
    """

    # A top level without the centring path gets a model without it.
    track = None if "track" in ringdeck.subcircuits(cells) else {"kvtr": 0.0, "track_gm": 0.0, "track_c": 0.0}
    before = cpu_minutes()
    inputs = model_inputs(folder / "model", corner_name, band=sweep.band, track=track, amplitudes=("700mv",),
                                      sweeps={sweep.band: sweep})
    print(f"model inputs took {cpu_minutes() - before:.2f} CPU-minutes", flush=True)
    return inputs["params"], 1e-3 * inputs["track"].get("track_offset_mv", 0.0)


def run_cycles(params, step_deg, start_v, error_v=PRESET_ERROR_V, spare=SPARE_CYCLES):
    """Reference cycles after the release that the model needs to pass the settled test, with spare cycles to spare.

    The run starts its filter start_v from the lock point, and the presets land the filter within
    about error_v of where they aim, so the run is sized for the slower of the two ends.
    """

    longest = SETTLE_RUN_CYCLES + 20
    firsts = []
    for start in (start_v - error_v, start_v, start_v + error_v):
        try:
            errors = model.SampledLoop(params).step_errors(step_deg, longest, start)
        except model.ModelError as error:
            raise spice.SpiceError(f"the model can't size the run: {error}") from None
        passing = []
        for end in range(SETTLE_CYCLES + 1, longest + 1):
            last = errors[end - SETTLE_CYCLES:end]
            slope = np.polynomial.polynomial.polyfit(np.arange(SETTLE_CYCLES), last, 1)[1]
            passing.append(np.max(np.abs(last - last.mean())) <= 0.05 * abs(step_deg)
                           and abs(slope * (SETTLE_CYCLES - 1)) < 0.01 * abs(step_deg))

        # the first end from which every later end passes
        failing = [index for index, passed in enumerate(passing) if not passed]
        firsts.append(SETTLE_CYCLES + 1 + (failing[-1] + 1 if failing else 0))
    return min(max(firsts) + spare, SETTLE_RUN_CYCLES), firsts[1]


def step_error(prefix, folder, params, reference, errors, start_v):
    """Print the model's response to the run's step against the run's, as a share of the step.

    The model's step falls on its cycle 0 and the loop's on the release, which comes a fraction
    of a cycle before the first refi edge. The model's response is therefore read between its
    cycles at the run's edge times, and its step is sized to give the run's first error there.
    The model's filter starts where the run's did at the release, start_v (vc, v1 and vt) from the
    lock point, because the hold leaves C2 and C3 up to 29 mV from it (ss_hot) while C1 is preset.
    """

    errors = np.asarray(errors, dtype=float)
    offset = float(reference[0] - RELEASE) / PERIOD
    cycles = np.arange(errors.size + 2)
    try:
        # split the response into the step's part and track's drive, which does not scale with the step
        driven = model.SampledLoop(params).step_errors(1.0, cycles.size)
        still = model.SampledLoop(dataclasses.replace(params, track_drive_v=0.0))
        plain = still.step_errors(1.0, cycles.size)
        started = still.step_errors(1.0, cycles.size, start_v)
        unit = np.interp(np.arange(errors.size) + offset, cycles, plain)
        drive = np.interp(np.arange(errors.size) + offset, cycles, driven - plain + started - plain)

        # Both responses are taken from their own final value, as compare_steps takes them, because the run settles
        # to the detector's static offset.
        def settled(values):
            return float(values[0] - np.mean(values[-SETTLE_CYCLES:]))

        step = (settled(errors) - settled(drive)) / settled(unit)
        expected = step * unit + drive
        share = float(model.compare_steps(expected, errors, step, settle_cycles=SETTLE_CYCLES))
    except model.ModelError as error:
        raise spice.SpiceError(f"the model can't give step_error_pct: {error}") from None
    np.savetxt(folder / "step_response.csv", np.column_stack([reference, errors, expected]), delimiter=",",
               header=f"refi_edge_s,{prefix}_error_deg,model_error_deg", comments="")
    print(f"first refi edge {offset:.3f} cycles after the release; model step {step:+.3f} deg", flush=True)
    print(f"{prefix}_step_error_pct = {share:.3f}")
    print(f"step_error_pct = {share:.3f}")


def main(corner_name=None, step_deg=None):
    corner = spice.corner(corner_name)
    if step_deg is not None and not (math.isfinite(step_deg) and 0 < abs(step_deg) <= 45):
        raise spice.SpiceError(f"the step must be a non-zero number of degrees up to 45 either way, not {step_deg}")
    folder = run_folder("loop", corner.name)
    _, netlist = spice.prepare(folder, corner.name)
    cells = netlist.read_text() + "\n" + (spice.ROOT / "blocks" / "kasro.sp").read_text()
    parts = filter_values(cells, corner)
    print(f"closed loop at {corner.name}: {finfets(cells)} FinFETs; R1 {parts['R1'] / 1e3:.3f} kOhm, "
          f"C1 {parts['C1'] * 1e12:.2f} pF", flush=True)

    # pick the band and the lock point from the ring's own curve at this corner
    before = cpu_minutes()
    sweep, target, sweep_steps = lock_band(lambda band: ringdeck.sweep(folder, band, corner.name), corner.name)
    kvco = float(sweep.gain(target))
    if step_deg is None:
        step_deg = STEP_DEG if target <= centre() else -STEP_DEG
    print(f"band {sweep.band} reaches 8 GHz at {target:.4f} V with {kvco / 1e9:.3f} GHz/V; "
          f"ring sweeps {sweep_steps} steps, {cpu_minutes() - before:.2f} CPU-minutes", flush=True)
    print(f"sch_band = {sweep.band}")
    print(f"sch_vt_lock_v = {target:.4f}")
    print(f"sch_kvco_ghz_per_v = {kvco / 1e9:.4f}")
    if abs(target - centre()) > 0.05:
        print(f"note: band {sweep.band} locks at {target:.3f} V, more than 50 mV from the window's centre", flush=True)

    # size the settling run from the model at this corner
    params, offset = model_params(folder, corner.name, sweep, cells)
    params = dataclasses.replace(params, track_drive_v=target - corner.vdd / 2 - offset)
    print(f"model_track_drive_mv = {1e3 * params.track_drive_v:.2f}")
    try:
        start_v = model.SampledLoop(params).quiet_start_v(step_deg)
    except model.ModelError as error:
        raise spice.SpiceError(f"the model can't place the filter's start: {error}") from None
    cycles, model_first = run_cycles(params, step_deg, start_v)
    print(f"the filter starts {start_v * 1e3:+.2f} mV from the lock point, where the step leaves the slowest mode still",
          flush=True)
    print(f"model_start_mv = {start_v * 1e3:.3f}")
    print(f"the model passes the settled test from {model_first} cycles after the release; running {cycles}", flush=True)
    print(f"model_settle_cycles = {model_first}")

    # settle from the step
    print(f"settling run: every block on transistors, {finfets(cells)} FinFETs, {step_deg:+.1f} deg, "
          f"{cycles} reference cycles after the release", flush=True)
    before = cpu_minutes()
    run, step, preset_steps, lock, held_lock = preset_and_run(corner, sweep, step_deg, target, parts, folder, cycles,
                                                              start_v, params.kvtr)
    waves = run.waves
    landed = float(filter_mean(waves, parts, RELEASE)) - lock
    start = {name: float(np.interp(RELEASE, waves["time"], waves[probe])) - lock
             for name, probe in (("vc", "v(xdut.vc)"), ("v1", "v(xdut.xlpf.vc1)"), ("vt", "v(xdut.vt)"))}
    print(f"sch_vt_hold_lock_v = {held_lock:.4f}")
    print(f"sch_vt_aim_lock_v = {lock:.4f}")
    print(f"sch_start_mv = {landed * 1e3:.3f}")

    # compare the lock point that the run holds with the aim, early and over the last cycles
    gain = float(sweep.gain(lock))
    closed = closed_lock_point(waves, corner.vdd, gain, params.kvtr, count=PROBE_CYCLES)[0]
    errors_count = phase_errors(waves, corner.vdd)[1].size
    late = closed_lock_point(waves, corner.vdd, gain, params.kvtr, first=max(errors_count - SETTLE_CYCLES - 1, PROBE_SKIP))[0]
    end = float(waves["time"][-1])
    c1_above = interval_means(waves["time"], waves["v(xdut.xlpf.vc1)"] - waves["v(xdut.vt)"], [end - PERIOD], [end])[0]
    print(f"sch_closed_lock_v = {closed:.4f}")
    print(f"sch_lock_gap_mv = {(closed - lock) * 1e3:.3f}")
    print(f"sch_late_lock_gap_mv = {(late - lock) * 1e3:.3f}")
    print(f"sch_c1_above_vt_end_mv = {c1_above * 1e3:.3f}")

    # show the frequency detector's beat and the ring's bias over the settled cycles
    beat = measure.crossings(waves["time"], waves["v(beat)"], corner.vdd / 2, "both")
    last = edges(waves, "v(xdut.refi)", corner.vdd, RELEASE)[-SETTLE_CYCLES - 1:]
    bias = interval_means(waves["time"], waves["v(xdut.ibr)"], last[:-1], last[1:])
    print(f"sch_beat_edges = {int(np.sum(beat > RELEASE))}")
    print(f"sch_ibr_spread_mv = {np.ptp(bias) * 1e3:.4f}")

    reference, errors, settled = settle_figures("sch", run, corner, step_deg, folder)
    print(f"sch_largest_step_ps = {step * 1e12:g}")
    print(f"sch_steps = {preset_steps + waves['time'].size}")
    print(f"sch_cpu_minutes = {cpu_minutes() - before:.2f}")
    print(f"locked = {int(settled)}")

    # compare with the model driven from the lock point that the presets aimed at
    step_error("sch", folder, dataclasses.replace(params, track_drive_v=lock - corner.vdd / 2 - offset), reference, errors,
               start)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0
