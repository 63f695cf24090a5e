"""Envelope detector bench"""

import functools
import math
from pathlib import Path

import numpy as np

from .. import measure, mismatch, spice, spur
from ..bench import run_folder
from ..reference import PERIOD, REFERENCE_HZ
from ..usage import cpu_minutes

VC_LEVEL = 0.35
BIAS_A = 10e-6
# The shorter step is the fallback where the solver gives up. The seeded runs keep 5 ps, because
# at 10 ps seed 101 at ss_cold read 38 mV higher without ripple.
STEPS = (5e-12, 2.5e-12)

# Tones on vc, with phases in degrees against the source edge that divi follows. The phases are
# those of the fundamental and of the trim's step at twice the reference in the spur bench's
# ripple run at tt (seed 303, 0.2 V).
TONE_V = 0.5e-3
FUNDAMENTAL_DEG = -28.0
SECOND_DEG = 137.0

# Duty-error pulses of alternating sign on every edge of divi, through two 0.73 ns poles, as
# refiq's duty error leaves them on vc behind the filter. Pulses of 0.35 V for 100 ps, with 25 ps
# edges, give about 19 mV of fundamental and 3.4 mV of third harmonic, as the tt ripple run's
# 0.2 V case had before duty correction.
PULSE_V = 0.35
PULSE_S = 100e-12
PULSE_EDGE_S = 25e-12
PULSE_POLE_S = 0.73e-9

# The smallest step of the second harmonic on vc between adjacent trim codes in the spur bench's
# runs (ss_hot, 0000 to 0001). A tone of this size read from no ripple gives the quantizer steps
# that such a code step is worth.
CODE_STEP_V = 0.26e-3
# The largest second harmonic on vc in the spur note's ripple runs (tt, seed 303, 0.2 V, code
# 0000). Its reading must stay below the ladder's top level.
LARGEST_V = 2.55e-3
# the ladder step of the quantizer, vdd*(2 + n)/35, and its top level at code 15
LADDER_SHARE = 1 / 35
TOP_SHARE = 17 / 35

# Segments are (name, start, end), each read over its last three reference periods against the
# three that end SETTLE_GAP earlier. The pulses take 120 ns, because at ff_cold their reading creeps
# with a time constant of about 35 ns after the first 20 ns.
SEGMENTS = (("none", 0.0, 30e-9), ("fundamental", 30e-9, 90e-9), ("pulses", 90e-9, 210e-9),
            ("second", 210e-9, 300e-9), ("step", 300e-9, 390e-9), ("largest", 390e-9, 450e-9))
# The seeded runs read the duty-error pulses only, because mismatch turns the pulses' 19 mV at fref
# into a reading far sooner than a 0.5 mV tone. Each
# rejection is taken against the tone at twice the reference of the run without mismatch. The
# first 70 ns are without ripple, because a seeded block's chopped offsets take about 50 ns to
# settle from the operating point.
SEEDED_SEGMENTS = (("none", 0.0, 70e-9), ("pulses", 70e-9, 190e-9))
TONES = {"fundamental": (TONE_V, 1, FUNDAMENTAL_DEG), "second": (TONE_V, 2, SECOND_DEG),
         "step": (CODE_STEP_V, 2, SECOND_DEG), "largest": (LARGEST_V, 2, SECOND_DEG)}
READ_S = 3 * PERIOD
SETTLE_GAP = 20e-9
# a tenth of a ladder step
SETTLED_V = 2e-3
# a reading change below this is taken at this size, so a rejection can't run to infinity
FLOOR_V = 0.1e-3
EQUAL_SHARE = 0.05
OFF_STOP = 20e-9

# Fixed seeds of the mismatch runs, delvtrand on every FinFET of envdet with sigma 15 mV/sqrt(nfin)
SEEDS = (101, 202, 303, 404)

# The first rising edge of divi comes an eighth of a period after the start, so that the operating
# point finds every phase gate at a rail and not at its threshold.
FIRST_EDGE_S = PERIOD / 8

# phase drivers sized as the retimer's output inverters
DRIVERS = """Nn_oi divi ri 0 0 nmos_lvt l=20n nfin=4
Np_oi divi ri vdrv vdrv pmos_lvt l=20n nfin=4
Nn_oq divq rq 0 0 nmos_lvt l=20n nfin=3
Np_oq divq rq vdrv vdrv pmos_lvt l=20n nfin=3"""


def window_term(start, stop):
    return f"(time>{start:.6g})*(time<{stop:.6g})"


def pulse_points(start, stop):
    """PWL points of alternating pulses centred on every half period between start and stop."""
    points = ["0 0"]
    first = math.ceil((start - FIRST_EDGE_S) / (PERIOD / 2))
    last = math.floor((stop - FIRST_EDGE_S) / (PERIOD / 2))
    for index in range(first, last):
        centre = FIRST_EDGE_S + index * PERIOD / 2
        level = PULSE_V if index % 2 == 0 else -PULSE_V
        edge = PULSE_EDGE_S
        for when, value in ((centre - PULSE_S / 2 - edge, 0), (centre - PULSE_S / 2, level),
                            (centre + PULSE_S / 2, level), (centre + PULSE_S / 2 + edge, 0)):
            points.append(f"{when:.6g} {value:g}")
    return " ".join(points)


def tone_term(segments, name):
    """The expression of a segment's tone on vc, or nothing where the segment is absent."""
    found = {entry[0]: entry[1:] for entry in segments}
    if name not in found:
        return ""
    amplitude, harmonic, phase = TONES[name]
    angle = f"{2 * math.pi * REFERENCE_HZ * harmonic:.8g}*(time - {FIRST_EDGE_S:.6g})"
    return f" + {amplitude:g}*cos({angle} + {math.radians(phase):.6f})*{window_term(*found[name])}"


def stimulus(vdd, enable, segments=SEGMENTS, cell="envdet"):
    """Supplies, bias, enable, divider phases and vc; enable is the level of en."""
    found = {name: (start, stop) for name, start, stop in segments}
    angle = f"{2 * math.pi * REFERENCE_HZ:.8g}*(time - {FIRST_EDGE_S:.6g})"
    tones = "".join(tone_term(segments, name) for name in TONES)
    pulses = pulse_points(*found["pulses"]) if "pulses" in found else "0 0"
    resistance = 1e3
    capacitance = PULSE_POLE_S / resistance
    return "\n".join([
        "* supplies",
        f"Vdd vdd 0 {vdd:g}", f"Vdrv vdrv 0 {vdd:g}", f"Vbias vbias 0 {vdd:g}",
        "",
        "* bias current through a PMOS mirror, for a real compliance when en drops",
        f"Iref pd 0 {BIAS_A:g}", "Npd pd pd vbias vbias pmos_lvt l=40n nfin=8", "Cpd pd 0 20f",
        "Npo ib pd vbias vbias pmos_lvt l=40n nfin=8", "Cib ib 0 1f",
        "",
        "* enable through 1 kohm",
        f"Ven ens 0 {enable:g}", "Ren ens en 1k", "Cen en 0 2f",
        "",
        "* divider phases: divi rises at every reference period, divq a quarter later",
        f"Bri ri 0 V={vdd / 2:g}*(1 - tanh(60*sin({angle})))",
        f"Brq rq 0 V={vdd / 2:g}*(1 + tanh(60*cos({angle})))",
        DRIVERS,
        "* frequency detector, logic and detector loads",
        "Cdivi divi 0 2f", "Cdivq divq 0 1f",
        "",
        "* duty-error pulses through two poles",
        f"Vpulse pulse 0 PWL({pulses})",
        f"Rpf1 pulse pf1 {resistance:g}", f"Cpf1 pf1 0 {capacitance:g}",
        "Bpf pfb 0 V=v(pf1)",
        f"Rpf2 pfb pf2 {resistance:g}", f"Cpf2 pf2 0 {capacitance:g}",
        "",
        "* vc at its operating level behind the filter node's impedance",
        f"Bvc vcs 0 V={VC_LEVEL:g}{tones} + v(pf2)",
        "Rvc vcs vc 200", "Cvc vc 0 100f",
        "",
        f"Xed vc divi divq en ib ved vdd 0 {cell}",
        "* quantizer input",
        "Cq ved 0 2f"])


def on_deck(vdd, step=STEPS[0], segments=SEGMENTS, cell="envdet"):
    stop = segments[-1][2]
    quiet = segments[0][2]
    return "\n".join([stimulus(vdd, vdd, segments, cell), ".option method=trap",
                      f".tran {step:g} {stop:.6g} 0 {step:g}",
                      f".meas tran idd_on_a avg i(Vdd) from={quiet / 2:.6g} to={quiet:.6g}",
                      f".meas tran ib_on_a avg i(Vbias) from={quiet / 2:.6g} to={quiet:.6g}"]), stop


def off_deck(vdd, step=STEPS[0]):
    return "\n".join([stimulus(vdd, 0.0), ".option method=trap", f".tran {step:g} {OFF_STOP:.6g} 0 {step:g}",
                      f".meas tran idd_off_a avg i(Vdd) from={OFF_STOP / 2:.6g} to={OFF_STOP:.6g}"]), OFF_STOP


def readings(time, ved, segments=SEGMENTS):
    """ved at the end of each segment, checked to have settled."""
    time, ved = measure._checked(time, ved)
    found = {}
    for name, start, stop in segments:
        if stop > time[-1] + 1e-12 or start < time[0] - 1e-12:
            raise measure.MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before segment {name} does")
        late = _mean(time, ved, stop - READ_S, stop)
        early = _mean(time, ved, stop - READ_S - SETTLE_GAP, stop - SETTLE_GAP)
        if abs(late - early) > SETTLED_V:
            raise measure.MeasureError(f"ved moved {1e3 * (late - early):+.2f} mV over the last "
                                       f"{1e9 * (SETTLE_GAP + READ_S):g} ns of segment {name}, so it had not settled")
        found[name] = late
    return found


def _mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError(f"too few points between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rejection_db(base, second, other):
    """dB by which the second harmonic's reading exceeds another's, both taken against the reading with no ripple."""
    wanted = second - base
    unwanted = abs(other - base)
    if not all(math.isfinite(value) for value in (base, second, other)):
        raise measure.MeasureError("a reading is not a number")
    if wanted <= FLOOR_V:
        raise measure.MeasureError(f"the second harmonic moved ved by only {1e3 * wanted:.3f} mV")
    return 20 * math.log10(wanted / max(unwanted, FLOOR_V))


def rejections(found):
    """Rejection of the tone at fref and of the duty-error pulses, in dB, from one run's readings."""
    for name in ("none", "fundamental", "pulses", "second"):
        if name not in found:
            raise measure.MeasureError(f"no reading of segment {name}")
    return (rejection_db(found["none"], found["second"], found["fundamental"]),
            rejection_db(found["none"], found["second"], found["pulses"]))


def worst_seed(by_seed):
    """The seed with the smallest rejection, and that rejection."""
    if not by_seed:
        raise measure.MeasureError("no seeded run gave a rejection")
    for seed, value in by_seed.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"seed {seed} has no usable rejection")
    seed = min(by_seed, key=by_seed.get)
    return seed, by_seed[seed]


def ladder_steps(base, reading, vdd):
    """The change of ved from base to reading, in steps of the quantizer's ladder."""
    if not all(math.isfinite(value) for value in (base, reading, vdd)) or vdd <= 0:
        raise measure.MeasureError("a reading or the supply is not a number")
    return (reading - base) / (vdd * LADDER_SHARE)


def settle_time(time, ved, start, stop, band):
    """Time after start from which ved stays within band of its value at stop."""
    time, ved = measure._checked(time, ved)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("no points in the settling window")
    final = _mean(time, ved, stop - READ_S, stop)
    outside = np.nonzero(inside & (np.abs(ved - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = time[outside[-1]]
    if last >= stop - READ_S:
        raise measure.MeasureError(f"ved is still outside {1e3 * band:g} mV of its reading at {last * 1e9:.1f} ns")
    return float(last - start)


def tone(time, wave, start, stop, harmonic):
    """Amplitude of a harmonic of the reference over the whole cycles that end at stop."""
    inside = (time >= start) & (time <= stop + 1e-15)
    cycles = int((stop - start) / PERIOD) - 2
    return spur.tone_amplitude(time[inside], wave[inside], REFERENCE_HZ, cycles, harmonic)


def simulate(folder, corner, deck, name, save=(), includes=(), steps=STEPS):
    """Run a deck at the first step that the solver gets through."""
    for attempt, step in enumerate(steps):
        body, stop = deck(corner.vdd, step)
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return spice.simulate(body, folder, label, stop, save=save, corner_name=corner.name, includes=includes)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"{name}: the solver gave up at {step * 1e12:g} ps steps, running again", flush=True)


def seeded_cells(folder, corner, seed):
    """A file holding envdet_seedN, the block with its own delvtrand on every FinFET."""
    _, netlist = spice.prepare(folder, corner.name)
    try:
        text, draws = mismatch.seeded(Path(netlist).read_text(), ["envdet"], seed)
    except mismatch.MismatchError as error:
        raise measure.MeasureError(f"seed {seed}: {error}") from error
    path = Path(folder) / f"envdet_seed{seed}.spice"
    path.write_text(text)
    return path, draws


def main(corner_name=None):
    corner = spice.corner(corner_name)
    folder = run_folder("envdet", corner.name)
    vdd = corner.vdd
    print(f"envdet bench at {corner.name}: {1e3 * TONE_V:g} mV tones at fref and 2 fref, duty-error pulses, "
          f"{1e3 * CODE_STEP_V:g} and {1e3 * LARGEST_V:g} mV tones at 2 fref, vc at {VC_LEVEL:g} V", flush=True)

    # run the block with en high over the segments
    run = simulate(folder, corner, on_deck, "envdet_on", save=["v(ved)", "v(vc)", "v(divi)"])
    time, ved, vc = run.waves["time"], run.waves["v(ved)"], run.waves["v(vc)"]
    found = readings(time, ved)
    for name in found:
        print(f"  {name}: ved {1e3 * found[name]:.2f} mV", flush=True)

    # check the tones that reached vc
    segment = {name: (start, stop) for name, start, stop in SEGMENTS}
    amplitudes = {"fundamental": tone(time, vc, *segment["fundamental"], 1),
                  "second": tone(time, vc, *segment["second"], 2),
                  "step": tone(time, vc, *segment["step"], 2),
                  "largest": tone(time, vc, *segment["largest"], 2),
                  "pulses": tone(time, vc, *segment["pulses"], 1),
                  "pulses_third": tone(time, vc, *segment["pulses"], 3)}
    print(f"  vc carried {1e3 * amplitudes['fundamental']:.3f} mV at fref, {1e3 * amplitudes['second']:.3f}, "
          f"{1e3 * amplitudes['step']:.3f} and {1e3 * amplitudes['largest']:.3f} mV at 2 fref, and pulses of "
          f"{1e3 * amplitudes['pulses']:.2f} mV at fref and {1e3 * amplitudes['pulses_third']:.2f} mV at 3 fref",
          flush=True)
    if abs(amplitudes["fundamental"] / amplitudes["second"] - 1) > EQUAL_SHARE:
        raise measure.MeasureError("the tones at fref and 2 fref on vc differ by more than 5 %")
    for name in ("step", "largest"):
        if abs(amplitudes[name] / TONES[name][0] - 1) > EQUAL_SHARE:
            raise measure.MeasureError(f"the {name} tone on vc is {1e3 * amplitudes[name]:.3f} mV, "
                                       f"not {1e3 * TONES[name][0]:g}")

    # reading of each ripple against the second harmonic
    tones_db, pulses_db = rejections(found)
    gain = (found["second"] - found["none"]) / amplitudes["second"]
    steps = ladder_steps(found["none"], found["step"], vdd)
    band = vdd * LADDER_SHARE
    top = vdd * TOP_SHARE
    settle = max(settle_time(time, ved, *segment["second"], band), settle_time(time, ved, *segment["step"], band))
    edges = measure.crossings(time, run.waves["v(divi)"], vdd / 2, "rise")
    lag = float(np.median((edges - FIRST_EDGE_S) % PERIOD)) if edges.size else math.nan
    print(f"  tone {tones_db:.2f} dB, pulses {pulses_db:.2f} dB, gain {gain:.1f} mV/mV, "
          f"{steps:.2f} ladder steps for the code step, the largest ripple {(top - found['largest']) / band:.2f} "
          f"steps below the top; {cpu_minutes():.2f} CPU-minutes so far", flush=True)

    # run it again with en low for the leakage
    off = simulate(folder, corner, off_deck, "envdet_off")
    for key, values in (("idd_on_a", run.values), ("ib_on_a", run.values), ("idd_off_a", off.values)):
        if key not in values:
            raise measure.MeasureError(f"the run printed no {key}")

    # run each fixed seed
    print(f"mismatch: delvtrand on every FinFET of envdet, sigma {1e3 * mismatch.SIGMA_V:g} mV/sqrt(nfin), "
          f"seeds {', '.join(str(seed) for seed in SEEDS)}", flush=True)
    by_seed = {}
    wanted = found["second"] - found["none"]
    for seed in SEEDS:
        path, _ = seeded_cells(folder, corner, seed)
        deck = functools.partial(on_deck, segments=SEEDED_SEGMENTS, cell=f"envdet_seed{seed}")
        seeded = simulate(folder, corner, deck, f"envdet_seed{seed}", save=["v(ved)"], includes=[path])
        values = readings(seeded.waves["time"], seeded.waves["v(ved)"], SEEDED_SEGMENTS)
        by_seed[seed] = rejection_db(values["none"], values["none"] + wanted, values["pulses"])
        print(f"  seed {seed}: ved {1e3 * values['none']:.2f} mV empty, {1e3 * values['pulses']:.2f} mV with the "
              f"pulses, {by_seed[seed]:.2f} dB; {cpu_minutes():.2f} CPU-minutes so far", flush=True)
    seed, worst = worst_seed(by_seed)

    print(f"sch_ed_tone_rejection_db = {tones_db:.2f}")
    print(f"sch_ed_pulse_rejection_db = {pulses_db:.2f}")
    print(f"sch_ed_fund_rejection_db = {min(tones_db, pulses_db):.2f}")
    print(f"sch_ed_fund_rejection_seeds_min_db = {worst:.2f}")
    print(f"sch_ed_fund_rejection_worst_seed = {seed}")
    print(f"sch_ed_gain_mv_per_mv = {gain:.2f}")
    print(f"sch_ed_code_step_mv = {1e3 * (found['step'] - found['none']):.2f}")
    print(f"sch_ed_steps_per_code_step = {steps:.2f}")
    print(f"sch_ed_ved_none_mv = {1e3 * found['none']:.2f}")
    print(f"sch_ed_ved_largest_mv = {1e3 * found['largest']:.2f}")
    print(f"sch_ed_ladder_top_mv = {1e3 * top:.2f}")
    print(f"sch_ed_largest_steps_below_top = {(top - found['largest']) / band:.2f}")
    print(f"sch_ed_settle_ns = {1e9 * settle:.1f}")
    print(f"sch_ed_pulse_fund_mv = {1e3 * amplitudes['pulses']:.3f}")
    print(f"sch_ed_divi_lag_ps = {1e12 * lag:.1f}")
    print(f"sch_ed_idd_on_ua = {-1e6 * run.values['idd_on_a']:.2f}")
    print(f"sch_ed_ib_on_ua = {-1e6 * run.values['ib_on_a'] / 2:.2f}")
    print(f"sch_ed_idd_off_na = {-1e9 * off.values['idd_off_a']:.2f}")
    print(f"sch_ed_cpu_minutes = {cpu_minutes():.2f}")
