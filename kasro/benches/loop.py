"""Closed-loop lock bench"""

import dataclasses
import math
import re
from pathlib import Path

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
CHECK_STEP_DEG = 4.0
HOLD_CYCLES = 3
PRESETS = 3
CHECK_PRESETS = 3
LOCK_PULL = -0.35
NEAR_DEG = 30.0
PRESET_ERROR_V = 0.5e-3
SPARE_CYCLES = 6
BEHAV_SPARE_CYCLES = 10
BEHAV_PRESET_ERROR_V = 1.0e-3
RELEASE = (HOLD_CYCLES + 0.25) * PERIOD
# refiq's warm-up: its duty integrators settle in a run of their own on a sine that rises with a
# 4 ns time constant, which ends where the loop's reference starts
WARM_CYCLES = 40
WARM_RISE = 4e-9
WARM_STEPS = (5e-12, 2.5e-12)
REFERENCE_AMPLITUDE = 0.25
SETTLE_RUN_CYCLES = 110
CHECK_RUN_CYCLES = 10
SETTLE_CYCLES = 20
TIME_STEPS = (2.5e-12, 2e-12, 1.6e-12)
BEHAV_TIME_STEPS = (5e-12, 4e-12)
DRIVE_OHMS = 1e3
FIT_ORDER = 3

BEHAVIOURAL = {"refiq": "analog.sp", "rcpd": "analog.sp", "tia": "analog.sp", "bias": "analog.sp", "fd": "analog.sp",
               "envdet": "analog.sp", "quant": "analog.sp", "outbuf": "analog.sp", "ring": "ring.sp",
               "div_tspc2": "dividers.sp", "div_678": "dividers.sp", "div_ms2": "dividers.sp", "retimer": "dividers.sp"}
DIVIDERS = ("div_tspc2", "div_678", "div_ms2", "retimer")
STAND_IN = ("ring", *DIVIDERS)

PROBES = ["v(xdut.refi)", "v(divi)", "v(xdut.ck)", "v(xdut.vt)", "v(xdut.vc)", "v(xdut.xlpf.vc1)", "v(xdut.vtr)", "i(vdd)"]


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


def stimulus(corner, band, phase_deg, vc1, stop, step, start_low=False, vtr=None, warm=()):
    """Sources, loads and presets around the closed loop; logic inputs are driven through 1 kOhm with 20 ps edges.

    With warm, refiq starts where its warm-up left it and the sine runs from t = 0; without it,
    the sine starts at its delay, so that the input coupling starts from the same charge.
    """
    delay = reference_delay(phase_deg)
    vmid = f"{corner.vdd / 2:.6g}"
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    static = {"hsel0": 0, "hsel1": 0, "nsel0": 0, "nsel1": 1, "trim0": 1, "trim1": 1, "trim2": 0, "trim3": 0,
              "fd_en": 1, "ed_en": 0, "dac0": 0, "dac1": 0, "dac2": 0, "dac3": 0, "q_clk": 0} | bits
    source = (reference_sine(delay) if warm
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
             f"Vhold hold_drive 0 PWL(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 20e-12:.6g} 0)",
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
              "* filter at the hold level, C1 charged for the lock point, vtr near mid-range",
              f".ic v(xdut.vc)={vmid} v(xdut.vt)={vmid} v(xdut.xlpf.vc1)={vc1:.6g} "
              f"v(xdut.vtr)={vmid if vtr is None else f'{vtr:.6g}'}",
              *(["* refiq where its warm-up left it", *warm] if warm else []),
              ".save " + " ".join(PROBES)]
    if start_low:
        # The behavioural ring's output has no unique operating point, and at ff_cold the solver
        # found none for either ring, so ck starts low.
        lines.append(".nodeset v(xdut.ck)=0")
    lines.append(f".tran {step:g} {stop:.6g}")
    return "\n".join(lines)


def finfets(netlist_text, behavioural=()):
    """FinFET instances in the closed loop, less those of the blocks on behavioural views."""
    return ringdeck.count_parts(netlist_text, "kasro")[0] - sum(ringdeck.count_parts(netlist_text, name)[0] for name in behavioural)


def edges(waves, name, vdd, after):
    found = measure.crossings(waves["time"], waves[name], vdd / 2, "rise")
    return found[found > after]


def feedback_edges(waves, vdd, behavioural=False):
    """divi's rising edges from the last cycle of the hold; a behavioural divider's are read at the ring edges that launch them."""
    found = edges(waves, "v(divi)", vdd, RELEASE - PERIOD)
    if behavioural:
        found = measure.launched_edges(found, edges(waves, "v(xdut.ck)", vdd, RELEASE - 2 * PERIOD))
    return found


def phase_errors(waves, vdd, behavioural=False, feedback=None):
    """Reference edges after the release that have a whole half period of run after them, and their errors.

    feedback gives divi's edges when the caller has read them already.
    """
    end = float(waves["time"][-1])
    reference = edges(waves, "v(xdut.refi)", vdd, RELEASE)
    reference = reference[reference < end - PERIOD / 2]
    if reference.size == 0:
        raise spice.SpiceError("refi has no rising edge after the hold")
    if feedback is None:
        feedback = feedback_edges(waves, vdd, behavioural)
    return measure.phase_error_deg(reference, feedback, PERIOD)


def top_level(folder, behavioural):
    """The closed loop's top level, with the named blocks on their behavioural views."""
    text = (spice.ROOT / "blocks" / "kasro.sp").read_text()
    if not behavioural:
        return spice.ROOT / "blocks" / "kasro.sp", []
    for name in behavioural:
        if name not in BEHAVIOURAL:
            raise spice.SpiceError(f"{name} has no behavioural view; choose from {', '.join(BEHAVIOURAL)}")
        text, count = re.subn(rf"(?m)^(X\S+ .* ){name}$", rf"\g<1>{name}_behav", text)
        if count != 1:
            raise spice.SpiceError(f"the top level instantiates {name} {count} times, not once")
    path = folder / "kasro_behav.sp"
    path.write_text(text)
    views = sorted({spice.ROOT / "behav" / BEHAVIOURAL[name] for name in behavioural})
    return path, views


def fit_ring(sweep, target, folder, kvtr=0.0):
    """Fit the chosen band of the behavioural ring to its sweep over the control window, and set its trim gain (Hz/V)."""
    grid = np.linspace(*WINDOW, 61)
    rates = sweep.frequency(grid) / 1e9
    fit = np.polynomial.polynomial.polyfit(grid - 0.35, rates, FIT_ORDER)
    error = 100 * float(np.max(np.abs(np.polynomial.polynomial.polyval(grid - 0.35, fit) / rates - 1)))
    slope = np.polynomial.polynomial.polyval(target - 0.35, np.polynomial.polynomial.polyder(fit)) * 1e9
    gain_error = 100 * float(slope / sweep.gain(target) - 1)
    path = folder / "ring_fit.sp"
    path.write_text(f"* band {sweep.band} of the ring sweep in this run, GHz against vt - 0.35 V\n.param "
                    + " ".join(f"ring_k{power}_b{sweep.band}={value:.8g}" for power, value in enumerate(fit))
                    + f"\n.param ring_kvtr={kvtr / 1e9:.6g}\n")
    return path, error, gain_error


def clock_ports():
    """Nets for the behavioural ring's ports in the divider chain's deck, in its own port order."""
    found = re.search(r"(?im)^\.subckt\s+ring_behav\s+(.*)$", (spice.ROOT / "behav" / "ring.sp").read_text())
    if not found:
        raise spice.SpiceError("behav/ring.sp defines no ring_behav")
    nets = {"vss": "0", "vtr": "vmid", "hold": "0"}
    return " ".join(nets.get(port.lower(), port.lower()) for port in found[1].split())


def chain_deck(suffix, band, vt, step, stop):
    """The divider chain clocked by the fitted behavioural ring at the lock point."""
    bits = "\n".join(f"Vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(5))
    return f"""
* supply, controls and the ring as clock
Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 20p {{vdd}})
Vnsel0 nsel0 0 0
Vnsel1 nsel1 0 {{vdd}}
{bits}
Vt vt 0 {vt:.6f}
Vmid vmid 0 {{vdd/2}}
Xclock {clock_ports()} ring_behav

* divider chain, with the detector's and the frequency detector's gate loads
Xtspc ck en ck2 vdd 0 div_tspc2{suffix}
Xdiv678 ck2 nsel0 nsel1 ck8 vdd 0 div_678{suffix}
Xms2 ck8 di dq vdd 0 div_ms2{suffix}
Xretimer ck ck2 di dq divi divib divq divqb vdd 0 retimer{suffix}
Cck ck 0 1f
Cdivi divi 0 4f
Cdivib divib 0 2f
Cdivq divq 0 3f
Cdivqb divqb 0 2f

* start without an operating point, because the latches leave it undefined
.tran {step:g} {stop:g} uic
"""


CHAIN_PROBES = ["v(ck)", "v(ck2)", "v(ck8)", "v(di)", "v(dq)", "v(divi)"]
CHAIN_START = 6e-9
CHAIN_STOP = 14e-9


def chain_delays(waves, vdd):
    """Stage delays of a divider chain run, each from the clock edge that launched it, in seconds."""

    def cross(name, edge):
        found = measure.crossings(waves["time"], waves[name], vdd / 2, edge)
        return found[found > CHAIN_START]

    def lag(events, clocks):
        index = np.searchsorted(clocks, events) - 1
        if events.size == 0 or np.any(index < 0):
            raise measure.MeasureError("a divider output edge has no clock edge before it")
        return float(np.mean(events - clocks[index]))

    ck = measure.crossings(waves["time"], waves["v(ck)"], vdd / 2, "rise")
    ck8_rise = measure.crossings(waves["time"], waves["v(ck8)"], vdd / 2, "rise")
    ck8_fall = measure.crossings(waves["time"], waves["v(ck8)"], vdd / 2, "fall")
    divi = cross("v(divi)", "rise")
    if divi.size < 2:
        raise measure.MeasureError("the divider chain gave fewer than two divi edges")
    tspc2 = 0.5 * (lag(cross("v(ck2)", "rise"), ck) + lag(cross("v(ck2)", "fall"), ck))
    return {"tspc2_delay": tspc2,
            "div678_delay": lag(cross("v(ck8)", "rise"), ck) - tspc2,
            "ms2_delay": 0.5 * (lag(cross("v(di)", "both"), ck8_rise) + lag(cross("v(dq)", "both"), ck8_fall)),
            "retimer_delay": lag(divi, ck),
            "ratio": float((divi[-1] - divi[0]) / (divi.size - 1) * TARGET_HZ)}


def fit_dividers(folder, sweep, target, ring_fit, step, corner_name):
    """Fit the behavioural dividers' delays to a transistor run of the chain at this corner."""
    views = [spice.ROOT / "behav" / "ring.sp", ring_fit]
    found = spice.simulate(chain_deck("", sweep.band, target, TIME_STEPS[0], CHAIN_STOP), folder, "chain_sch",
                           CHAIN_STOP, save=CHAIN_PROBES, corner_name=corner_name, includes=views)
    wanted = chain_delays(found.waves, spice.corner(corner_name).vdd)
    if round(wanted["ratio"]) != RATIO:
        raise measure.MeasureError(f"the transistor chain divides by {wanted['ratio']:.2f}, not {RATIO}")
    print("transistor chain: " + ", ".join(f"{key} {value * 1e12:.2f} ps" for key, value in wanted.items() if key != "ratio"),
          flush=True)

    # take out the bridges' own lag at the loop run's step, one stage at a time
    delays = {key: value for key, value in wanted.items() if key != "ratio"}
    path = folder / "divider_fit.sp"
    steps = found.waves["time"].size
    for attempt in range(2):
        path.write_text("* divider delays fitted to chain_sch in this run\n"
                        + "".join(f".param {key}={value * 1e12:.4f}p\n" for key, value in delays.items()))
        behav = spice.simulate(chain_deck("_behav", sweep.band, target, step, CHAIN_STOP), folder, f"chain_behav{attempt}",
                               CHAIN_STOP, save=CHAIN_PROBES, corner_name=corner_name,
                               includes=[*views, spice.ROOT / "behav" / "dividers.sp", path])
        seen = chain_delays(behav.waves, spice.corner(corner_name).vdd)
        steps += behav.waves["time"].size
        if round(seen["ratio"]) != RATIO:
            raise measure.MeasureError(f"the behavioural chain divides by {seen['ratio']:.2f}, not {RATIO}")
        residual = seen["retimer_delay"] - wanted["retimer_delay"]
        print(f"behavioural chain, pass {attempt + 1}: ck to divi {seen['retimer_delay'] * 1e12:.2f} ps, "
              f"{residual * 1e12:+.2f} ps off", flush=True)
        if attempt == 0:
            delays = {key: value + wanted[key] - seen[key] for key, value in delays.items()}
    return path, residual, steps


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


def preset_and_run(corner, sweep, wanted, target, parts, folder, includes, steps, cycles, presets, start_v=0.0,
                   kvtr=0.0):
    """Find divi's phase, the loop's lock point and C1's start, then run the loop from the wanted error.

    vtr starts at vdd/2 in every run, as the hold parks it. Each preset run gives the phase at the
    release, C1's voltage there, and the lock point in this deck from the ring's rate in the last
    cycle of the hold (held_lock_point). While hold ties vc to vmid, the transconductor's current
    for the phase error in the hold flows into the bias ladder and, through track's hold switch,
    moves vtr, and the ring's gain from vtr is 7 to 16 times its gain from vt. The lock point
    therefore moves with the phase in the hold (0.1 mV a degree at tt) and with C1's start (-0.4
    mV a mV), and the first run's error is far from the step. C1's start moves by the gap at the
    release, along the secant of the last two runs once both started within NEAR_DEG of the step,
    and before that along R1's decay over the hold less the lock point's pull (LOCK_PULL, the
    lock point's move for each volt of C1's start, -0.11 to -0.75 in the runs of commit ff0a158).
    The settling run takes the last correction too, and the lock point is read from its own hold.
    The filter lands start_v from the lock point.
    """
    vmid = corner.vdd / 2
    behavioural = any(Path(path).name == "kasro_behav.sp" for path in includes)
    refiq_behavioural = any(Path(path).name == "kasro_behav.sp"
                            and re.search(r"(?m)^X\S+ .* refiq_behav$", Path(path).read_text()) for path in includes)
    decay = math.exp(RELEASE / (parts["R1"] * parts["C1"]))
    prior = 1 / decay - LOCK_PULL * (parts["C1"] + parts["C2"] + parts["C3"]) / parts["C1"]

    # refiq on transistors starts with its duty integrators settled
    def warm_start(shift, name):
        return () if refiq_behavioural else refiq_warmup(folder, corner, shift, name)

    def attempt(step, start_low):
        shift, preset_steps = 0.0, 0
        vc1 = vc1_preset(parts, vmid, target + start_v)[0]
        tried = []
        for number in range(presets):
            stop = RELEASE + 1.5 * PERIOD
            warm = warm_start(shift, f"refiq_warmup{number}")
            first = spice.simulate(stimulus(corner, sweep.band, shift, vc1, stop, step, start_low, vmid, warm), folder,
                                   f"loop_preset{number}", stop, save=PROBES, corner_name=corner.name, includes=includes)
            preset_steps += first.waves["time"].size
            start = float(phase_errors(first.waves, corner.vdd, behavioural)[1][0])
            lock, rate, held = held_lock_point(first.waves, corner.vdd, sweep, kvtr)
            landed = float(np.interp(RELEASE, first.waves["time"], first.waves["v(xdut.xlpf.vc1)"]))
            vtr = float(np.interp(RELEASE, first.waves["time"], first.waves["v(xdut.vtr)"]))
            landing = c1_landing(parts, first.waves, lock + start_v)
            gap = landed - landing
            print(f"preset {number + 1}: ring {rate / 1e9:.4f} GHz at vt {held:.4f} V in the hold and vtr {vtr:.5f} V at "
                  f"the release, so the loop locks at vt {lock:.4f} V (the sweep gave {target:.4f} V)", flush=True)

            # advancing refi raises the error by the same angle
            shift += wanted - start
            message = (f"preset {number + 1}: phase at release {start:.2f} deg, C1 at release {landed:.4f} V "
                       f"against {landing:.4f} V from a start of {vc1:.4f} V; advancing the reference by {shift:.2f} deg")

            # move C1's start along the secant of the last two runs that started near the step,
            # or along R1's decay over the hold less the lock point's pull
            tried.append((vc1, gap, abs(start - wanted) < NEAR_DEG))
            slope = prior
            if len(tried) > 1 and tried[-1][2] and tried[-2][2] and abs(tried[-1][0] - tried[-2][0]) > 2e-4:
                found = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
                if 0.3 * prior < found < 3 * prior:
                    slope = found
            vc1 -= gap / slope
            print(f"{message}, next C1 start {vc1:.4f} V", flush=True)
        stop = RELEASE + cycles * PERIOD
        warm = warm_start(shift, "refiq_warmup")
        run = spice.simulate(stimulus(corner, sweep.band, shift, vc1, stop, step, start_low, vmid, warm), folder, "loop_run", stop,
                             save=PROBES, corner_name=corner.name, includes=includes)
        lock, rate, held = held_lock_point(run.waves, corner.vdd, sweep, kvtr)
        print(f"run: ring {rate / 1e9:.4f} GHz at vt {held:.4f} V in the hold, so the loop locks at vt {lock:.4f} V", flush=True)
        return run, step, preset_steps, lock

    # The behavioural ring always starts with ck low. The transistor deck does so only where the
    # solver finds no operating point without it, as at ff_cold.
    start_low = behavioural
    for step in steps:
        try:
            return attempt(step, start_low)
        except spice.SpiceError as error:
            failed = error
        if "transient op failed" in str(failed).lower() and not start_low:
            print("the operating point failed; starting ck low and running again", flush=True)
            start_low = True
            try:
                return attempt(step, start_low)
            except spice.SpiceError as error:
                failed = error
        if "timestep too small" not in str(failed).lower() or step == steps[-1]:
            raise failed
        print(f"ngspice stopped at a {step * 1e12:g} ps largest step; retrying with a shorter one", flush=True)


def settle_figures(prefix, run, corner, step_deg, folder):
    """Print the settled test's parts and figures of a settling run; return the errors and whether it settled."""
    waves = run.waves
    feedback = feedback_edges(waves, corner.vdd, prefix == "behav")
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


def check_figures(run, corner, parts):
    """Print the count and the correction of the ten cycles started in lock; return whether both hold."""
    waves = run.waves
    reference, errors = phase_errors(waves, corner.vdd)
    if errors.size < CHECK_RUN_CYCLES + 1:
        raise spice.SpiceError(f"only {errors.size} reference edges after the release, not {CHECK_RUN_CYCLES + 1}")
    reference, errors = reference[:CHECK_RUN_CYCLES + 1], errors[:CHECK_RUN_CYCLES + 1]
    counts = measure.ring_cycles(reference, edges(waves, "v(xdut.ck)", corner.vdd, RELEASE))
    count_ok = bool(np.all(np.abs(counts - RATIO) < 0.5))

    # The filter's charge moves only by the transconductor's and the pump's current, so its sign is the correction's.
    moved = float(filter_mean(waves, parts, reference[-1]) - filter_mean(waves, parts, RELEASE))
    shrank = float(np.mean(np.abs(errors[-3:]))) < 0.5 * abs(errors[0])
    correction_ok = np.sign(moved) == np.sign(errors[0]) and shrank
    power = measure.average_power(waves["time"], waves["i(vdd)"], corner.vdd, reference[0], reference[-1])
    print(f"ring cycles in each reference cycle: {' '.join(f'{each:.2f}' for each in counts)}", flush=True)
    print(f"sch_check_start_deg = {errors[0]:.3f}")
    print(f"sch_check_end_deg = {float(np.mean(errors[-3:])):.3f}")
    print(f"sch_check_filter_move_mv = {moved * 1e3:.4f}")
    print(f"sch_count_ok = {int(count_ok)}")
    print(f"sch_correction_ok = {int(correction_ok)}")
    print(f"sch_power_mw = {power * 1e3:.4f}")
    return count_ok and correction_ok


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


def main(corner_name=None, behavioural=(), step_deg=None):
    corner = spice.corner(corner_name)
    if step_deg is not None and not (math.isfinite(step_deg) and 0 < abs(step_deg) <= 45):
        raise spice.SpiceError(f"the step must be a non-zero number of degrees up to 45 either way, not {step_deg}")
    folder = run_folder("loop", corner.name)
    _, netlist = spice.prepare(folder, corner.name)
    cells = netlist.read_text() + "\n" + (spice.ROOT / "blocks" / "kasro.sp").read_text()
    stand_in = corner.name != "tt" and not behavioural
    views = STAND_IN if stand_in else tuple(behavioural)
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
    # Behavioural runs cost a fifth as much a cycle and get a wider margin, because their slow tail has come out
    # larger than a 0.5 mV landing error explains.
    if views:
        cycles, model_first = run_cycles(params, step_deg, start_v, BEHAV_PRESET_ERROR_V, BEHAV_SPARE_CYCLES)
    else:
        cycles, model_first = run_cycles(params, step_deg, start_v)
    print(f"the filter starts {start_v * 1e3:+.2f} mV from the lock point, where the step leaves the slowest mode still",
          flush=True)
    print(f"model_start_mv = {start_v * 1e3:.3f}")
    print(f"the model passes the settled test from {model_first} cycles after the release; running {cycles}", flush=True)
    print(f"model_settle_cycles = {model_first}")

    # fit the behavioural ring and dividers in this run
    top, files = top_level(folder, views)
    prefix = "behav" if views else "sch"
    if views:
        before = cpu_minutes()
        fit_steps = 0
        if "ring" in views:
            ring_fit, error, gain_error = fit_ring(sweep, target, folder, params.kvtr)
            files.append(ring_fit)
            print(f"behav_ring_fit_pct = {error:.4f}")
            print(f"behav_ring_gain_fit_pct = {gain_error:.3f}")
        if any(name in views for name in DIVIDERS):
            if "ring" not in views:
                raise spice.SpiceError("the dividers are fitted against the behavioural ring, so it must be behavioural too")
            divider_fit, residual, fit_steps = fit_dividers(folder, sweep, target, ring_fit, BEHAV_TIME_STEPS[0], corner.name)
            files.append(divider_fit)
            print(f"behav_divider_fit_ps = {residual * 1e12:.3f}")
        print(f"behav_fit_steps = {fit_steps}")
        print(f"behav_fit_cpu_minutes = {cpu_minutes() - before:.2f}")

    # settle from the step
    print(f"{prefix} settling run: {', '.join(views) or 'every block'} "
          f"{'on behavioural views' if views else 'on transistors'}, {finfets(cells, views)} FinFETs, "
          f"{step_deg:+.1f} deg, {cycles} reference cycles after the release", flush=True)
    before = cpu_minutes()
    run, step, preset_steps, lock = preset_and_run(corner, sweep, step_deg, target, parts, folder,
                                                   [top, *files], BEHAV_TIME_STEPS if views else TIME_STEPS, cycles, PRESETS,
                                                   start_v, params.kvtr)
    landed = float(filter_mean(run.waves, parts, RELEASE)) - lock
    start = {name: float(np.interp(RELEASE, run.waves["time"], run.waves[probe])) - lock
             for name, probe in (("vc", "v(xdut.vc)"), ("v1", "v(xdut.xlpf.vc1)"), ("vt", "v(xdut.vt)"))}
    print(f"{prefix}_vt_hold_lock_v = {lock:.4f}")
    print(f"{prefix}_start_mv = {landed * 1e3:.3f}")
    reference, errors, settled = settle_figures(prefix, run, corner, step_deg, folder)
    print(f"{prefix}_largest_step_ps = {step * 1e12:g}")
    print(f"{prefix}_steps = {preset_steps + run.waves['time'].size}")
    print(f"{prefix}_cpu_minutes = {cpu_minutes() - before:.2f}")

    # ten cycles on transistors, started in lock
    if stand_in:
        check_deg = math.copysign(CHECK_STEP_DEG, step_deg)
        print(f"sch check run: every block on transistors, {finfets(cells)} FinFETs, {check_deg:+.1f} deg, "
              f"{CHECK_RUN_CYCLES} reference cycles after the release", flush=True)
        before = cpu_minutes()
        check, step, preset_steps, check_lock = preset_and_run(corner, sweep, check_deg, target, parts,
                                                         folder / "check", [spice.ROOT / "blocks" / "kasro.sp"],
                                                         TIME_STEPS, CHECK_RUN_CYCLES + 1.5, CHECK_PRESETS, 0.0,
                                                         params.kvtr)
        print(f"sch_check_vt_hold_lock_v = {check_lock:.4f}")
        checked = check_figures(check, corner, parts)
        print(f"sch_check_largest_step_ps = {step * 1e12:g}")
        print(f"sch_check_steps = {preset_steps + check.waves['time'].size}")
        print(f"sch_check_cpu_minutes = {cpu_minutes() - before:.2f}")
        print(f"locked = {int(settled and checked)}")
    elif not views:
        print(f"locked = {int(settled)}")

    # compare with the model driven from the lock point that the preset runs read
    step_error(prefix, folder, dataclasses.replace(params, track_drive_v=lock - corner.vdd / 2 - offset), reference, errors,
               start)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0
