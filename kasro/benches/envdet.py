"""Envelope detector bench"""

import math

import numpy as np

from .. import measure, spice, spur
from ..bench import run_folder
from ..reference import PERIOD, REFERENCE_HZ

VC_LEVEL = 0.35
BIAS_A = 10e-6
# the shorter step is the fallback where the solver gives up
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

# segments: (name, start, end); each is read over its last three reference periods, against the three that end
# SETTLE_GAP earlier
SEGMENTS = (("none", 0.0, 60e-9), ("fundamental", 60e-9, 120e-9), ("pulses", 120e-9, 210e-9),
            ("second", 210e-9, 360e-9))
READ_S = 3 * PERIOD
SETTLE_GAP = 20e-9
SETTLED_V = 1.5e-3
# the settling time is read to a tenth of a 20 mV quantizer step
SETTLE_BAND_V = 2e-3
# a reading change below this is taken at this size, so a rejection can't run to infinity
FLOOR_V = 0.1e-3
EQUAL_SHARE = 0.05
OFF_STOP = 20e-9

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
    first = math.ceil(start / (PERIOD / 2))
    last = math.floor(stop / (PERIOD / 2))
    for index in range(first, last):
        centre = index * PERIOD / 2
        level = PULSE_V if index % 2 == 0 else -PULSE_V
        edge = PULSE_EDGE_S
        for when, value in ((centre - PULSE_S / 2 - edge, 0), (centre - PULSE_S / 2, level),
                            (centre + PULSE_S / 2, level), (centre + PULSE_S / 2 + edge, 0)):
            points.append(f"{when:.6g} {value:g}")
    return " ".join(points)


def stimulus(vdd, enable):
    """Supplies, bias, enable, divider phases and vc; enable is the level of en."""
    segment = {name: (start, stop) for name, start, stop in SEGMENTS}
    angle = f"{2 * math.pi * REFERENCE_HZ:.8g}*time"
    fundamental = (f"{TONE_V:g}*cos({angle} + {math.radians(FUNDAMENTAL_DEG):.6f})"
                   f"*{window_term(*segment['fundamental'])}")
    second = (f"{TONE_V:g}*cos(2*{angle} + {math.radians(SECOND_DEG):.6f})"
              f"*{window_term(*segment['second'])}")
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
        f"Vpulse pulse 0 PWL({pulse_points(*segment['pulses'])})",
        f"Rpf1 pulse pf1 {resistance:g}", f"Cpf1 pf1 0 {capacitance:g}",
        "Bpf pfb 0 V=v(pf1)",
        f"Rpf2 pfb pf2 {resistance:g}", f"Cpf2 pf2 0 {capacitance:g}",
        "",
        "* vc at its operating level behind the filter node's impedance",
        f"Bvc vcs 0 V={VC_LEVEL:g} + {fundamental} + {second} + v(pf2)",
        "Rvc vcs vc 200", "Cvc vc 0 100f",
        "",
        "Xed vc divi divq en ib ved vdd 0 envdet",
        "* quantizer input",
        "Cq ved 0 2f"])


def on_deck(vdd, step=STEPS[0]):
    stop = SEGMENTS[-1][2]
    return "\n".join([stimulus(vdd, vdd), ".option method=trap", f".tran {step:g} {stop:.6g} 0 {step:g}",
                      f".meas tran idd_on_a avg i(Vdd) from={SEGMENTS[0][2] / 2:.6g} to={SEGMENTS[0][2]:.6g}",
                      f".meas tran ib_on_a avg i(Vbias) from={SEGMENTS[0][2] / 2:.6g} to={SEGMENTS[0][2]:.6g}"]), stop


def off_deck(vdd, step=STEPS[0]):
    return "\n".join([stimulus(vdd, 0.0), ".option method=trap", f".tran {step:g} {OFF_STOP:.6g} 0 {step:g}",
                      f".meas tran idd_off_a avg i(Vdd) from={OFF_STOP / 2:.6g} to={OFF_STOP:.6g}"]), OFF_STOP


def readings(time, ved):
    """ved at the end of each segment, checked to have settled."""
    time, ved = measure._checked(time, ved)
    found = {}
    for name, start, stop in SEGMENTS:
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


def settle_time(time, ved, start, stop, band=SETTLE_BAND_V):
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


def simulate(folder, corner, deck, name, save=()):
    """Run a deck at the first step that the solver gets through."""
    for attempt, step in enumerate(STEPS):
        body, stop = deck(corner.vdd, step)
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return spice.simulate(body, folder, label, stop, save=save, corner_name=corner.name)
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == STEPS[-1]:
                raise
            print(f"{name}: the solver gave up at {step * 1e12:g} ps steps, running again", flush=True)


def main(corner_name=None):
    corner = spice.corner(corner_name)
    folder = run_folder("envdet", corner.name)
    vdd = corner.vdd
    print(f"envdet bench at {corner.name}: {1e3 * TONE_V:g} mV tones at fref and 2 fref, "
          f"duty-error pulses, vc at {VC_LEVEL:g} V", flush=True)

    # run the block with en high over the four segments
    run = simulate(folder, corner, on_deck, "envdet_on", save=["v(ved)", "v(vc)", "v(divi)"])
    time, ved, vc = run.waves["time"], run.waves["v(ved)"], run.waves["v(vc)"]
    found = readings(time, ved)
    for name in found:
        print(f"  {name}: ved {1e3 * found[name]:.2f} mV", flush=True)

    # check the tones that reached vc
    segment = {name: (start, stop) for name, start, stop in SEGMENTS}
    amplitudes = {"fundamental": tone(time, vc, *segment["fundamental"], 1),
                  "second": tone(time, vc, *segment["second"], 2),
                  "pulses": tone(time, vc, *segment["pulses"], 1),
                  "pulses_third": tone(time, vc, *segment["pulses"], 3)}
    print(f"  vc carried {1e3 * amplitudes['fundamental']:.3f} mV at fref, {1e3 * amplitudes['second']:.3f} mV "
          f"at 2 fref, and pulses of {1e3 * amplitudes['pulses']:.2f} mV at fref and "
          f"{1e3 * amplitudes['pulses_third']:.2f} mV at 3 fref", flush=True)
    if abs(amplitudes["fundamental"] / amplitudes["second"] - 1) > EQUAL_SHARE:
        raise measure.MeasureError("the tones at fref and 2 fref on vc differ by more than 5 %")

    # reading of each ripple against the second harmonic
    tones_db = rejection_db(found["none"], found["second"], found["fundamental"])
    pulses_db = rejection_db(found["none"], found["second"], found["pulses"])
    gain = (found["second"] - found["none"]) / amplitudes["second"]
    settle = settle_time(time, ved, *segment["second"])
    edges = measure.crossings(time, run.waves["v(divi)"], vdd / 2, "rise")
    lag = float(np.median(edges % PERIOD)) if edges.size else math.nan

    # run it again with en low for the leakage
    off = simulate(folder, corner, off_deck, "envdet_off")
    for key, values in (("idd_on_a", run.values), ("ib_on_a", run.values), ("idd_off_a", off.values)):
        if key not in values:
            raise measure.MeasureError(f"the run printed no {key}")

    print(f"sch_ed_tone_rejection_db = {tones_db:.2f}")
    print(f"sch_ed_pulse_rejection_db = {pulses_db:.2f}")
    print(f"sch_ed_fund_rejection_db = {min(tones_db, pulses_db):.2f}")
    print(f"sch_ed_gain_mv_per_mv = {gain:.2f}")
    print(f"sch_ed_ved_none_mv = {1e3 * found['none']:.2f}")
    print(f"sch_ed_settle_ns = {1e9 * settle:.1f}")
    print(f"sch_ed_pulse_fund_mv = {1e3 * amplitudes['pulses']:.3f}")
    print(f"sch_ed_divi_lag_ps = {1e12 * lag:.1f}")
    print(f"sch_ed_idd_on_ua = {-1e6 * run.values['idd_on_a']:.2f}")
    print(f"sch_ed_ib_on_ua = {-1e6 * run.values['ib_on_a'] / 2:.2f}")
    print(f"sch_ed_idd_off_na = {-1e9 * off.values['idd_off_a']:.2f}")
