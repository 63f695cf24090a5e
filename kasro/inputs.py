"""Loop model inputs from the blocks"""

import inspect
import math
import re
from pathlib import Path

import numpy as np

from . import measure, model, ringdeck, spice
from .bands import BANDS, WINDOW, choose_band, vt_at
from .reference import AMPLITUDES, EDGE_CYCLES, ENABLE, PERIOD, REF_LOAD, REFERENCE_HZ, instance, ports, reference_delay

DETECTOR_DEG = 10.0
# At ss_cold, Kpd read within 0.01 % of its final value from the third reference cycle on, so the
# detector runs four cycles and is read over the last one, against the one before it.
DETECTOR_CYCLES = 4
# 4 ps gave the same Kpd as 2 ps within 0.1 % at tt in 60 % of the time. Shorter steps are the fallback.
DETECTOR_STEPS = (4e-12, 2e-12, 1e-12)
PLACED_KPD = 0.168
VTR_STEP = 0.05
TRACK_DECK = spice.ROOT / "benches" / "track.sp"
TRACK_FIGURES = ("sch_track_gm_ns", "sch_track_c_pf", "sch_track_offset_mv")

DRIVERS = """
.param period=4n tr=20p high={2n-20p}

* Bench drivers, each source inverted by a resistor-fed inverter
.subckt tb_driver in out vdd vss
Rs in g 100
Nn out g vss vss nmos_lvt l=20n nfin=4
Np out g vdd vdd pmos_lvt l=20n nfin=6
.ends

.subckt tb_divider divi divib divq divqb vdd vss delay=0
Vsi si vss PULSE(0 {vdd} {delay} {tr} {tr} {high} {period})
Vsib sib vss PULSE(0 {vdd} {delay+2n} {tr} {tr} {high} {period})
Vsq sq vss PULSE(0 {vdd} {delay+1n} {tr} {tr} {high} {period})
Vsqb sqb vss PULSE(0 {vdd} {delay+3n} {tr} {tr} {high} {period})
Xi si divi vdd vss tb_driver
Xib sib divib vdd vss tb_driver
Xq sq divq vdd vss tb_driver
Xqb sqb divqb vdd vss tb_driver
.ends
"""


# Outputs of the bias block that the detector and transconductor decks load. An output left open
# is left out with its stage, because the operating point put ibn's open stage at -180 kV.
STAGE_OUTPUTS = ("ibn", "ibp", "ib_tia", "vlo", "vmid", "vhi")
TIA_OUTPUTS = ("ib_tia", "vlo", "vmid", "vhi")
SUPPLIES = ("en", "vdd", "vss", "0")


def output_stages(netlist_text, outputs=STAGE_OUTPUTS):
    """Elements of the bias block's stages that drive the outputs, and the inner nodes at their edge.

    A stage holds the nodes reached from an output through resistors, capacitors and FinFET
    channels, and every element on those nodes. Gates and the far ends of those elements form
    its edge, which a deck holds at the operating point, as the ring bench does for ibr.
    """
    names, elements = ringdeck.bias_elements(netlist_text)
    missing = [port for port in outputs if port not in names]
    if missing:
        raise spice.SpiceError(f"the bias block has no port {', '.join(missing)}")

    # follow each output through channels and passives, stopping at supplies and gates
    inside, frontier = set(outputs), list(outputs)
    while frontier:
        node = frontier.pop()
        for words, nodes in elements:
            if words[0][0].upper() in "NM":
                linked = {nodes[0], nodes[2]} if node in (nodes[0], nodes[2]) else set()
            else:
                linked = set(nodes) if node in nodes else set()
            for other in linked - inside - set(SUPPLIES):
                if other in names:
                    raise spice.SpiceError(f"the bias block's stage for {node} reaches its port {other}, "
                                           f"which the model bench leaves open")
                inside.add(other)
                frontier.append(other)

    chosen = [(words, nodes) for words, nodes in elements if inside & set(nodes)]
    if not any(words[0][0].upper() in "NM" for words, _ in chosen):
        raise spice.SpiceError("no FinFET of the bias block drives its outputs")
    edge = sorted({node for _, nodes in chosen for node in nodes} - inside - set(names) - {"0"})
    return chosen, edge


def bias_block(netlist_text, suffix, levels=None, outputs=STAGE_OUTPUTS):
    """A bias block of its own, with its unused outputs left open and ibr sunk from a resistor.

    With levels (a voltage for each node at the stages' edge), only the output stages are placed
    and DC sources hold their edge, because the rest of the block settles before the run begins
    and took 120 of the detector deck's 272 FinFETs.
    """
    nets = {port: f"{port}_{suffix}" for port in ("ibn", "ibp", "ib_tia", "ib_fd", "ib_ed", "ibr", "vlo", "vmid", "vhi")}
    nets |= {"en": "en", "vdd": "vdd", "vss": "0"}
    if levels is None:
        lines = [instance(netlist_text, "bias", f"bias_{suffix}", nets)]
        if "ibr" in ports(netlist_text, "bias"):
            lines.append(f"Ribr_{suffix} vdd ibr_{suffix} 300")
        return lines, nets

    chosen, edge = output_stages(netlist_text, outputs)
    lost = [node for node in edge if node not in levels]
    if lost:
        raise spice.SpiceError(f"no operating point was given for the bias node {', '.join(lost)}")
    named = set(ports(netlist_text, "bias"))

    def net(node):
        return nets[node] if node in named else "0" if node == "0" else f"bias_{suffix}_{node}"

    lines = [f"Vhold_{suffix}_{node} {net(node)} 0 {levels[node]:.9f}" for node in edge]
    lines += [" ".join([f"{words[0]}_{suffix}"] + [net(node) for node in nodes] + words[1 + len(nodes):])
              for words, nodes in chosen]
    return lines, nets


def held_levels(folder, name, body, suffixes, netlist_text, corner, outputs=STAGE_OUTPUTS):
    """Voltages at the stages' edge in each whole bias block, from a one-step run of the whole deck.

    The deck's own operating point is used rather than the bias block's alone, because the ring
    bench found the two apart by 55 uV at ibd at ff_hot.
    """
    _, edge = output_stages(netlist_text, outputs)
    body = body[:body.index("\n.tran ")] + "\n.tran 1p 1p\n"
    probes = [(suffix, node) for suffix in suffixes for node in edge]
    body += "\n".join(f".meas tran hold_{index} find v(xbias_{suffix}.{node}) at=1p"
                      for index, (suffix, node) in enumerate(probes))
    try:
        run = spice.simulate(body, folder, f"{name}_op", 1e-12, corner_name=corner.name)
    except spice.SpiceError as error:
        # At ff, -40 C, 0.735 V with both passives at 1.2 the solver finds an operating point for
        # refiq alone and for the detectors and bias blocks alone, but none for the two together.
        # The bias stages' levels are then read with refiq's outputs held at their start levels.
        if not spice.no_operating_point(error):
            raise
        print(f"{name}_op: no operating point with refiq, reading the bias levels with its outputs held", flush=True)
        run = spice.simulate(phases_held(body), folder, f"{name}_op_held", 1e-12, corner_name=corner.name)
    lost = [f"{suffix}.{node}" for index, (suffix, node) in enumerate(probes) if f"hold_{index}" not in run.values]
    if lost:
        raise spice.SpiceError(f"the {name} operating point printed no voltage for {', '.join(lost)}")
    levels = {suffix: {} for suffix in suffixes}
    for index, (suffix, node) in enumerate(probes):
        levels[suffix][node] = run.values[f"hold_{index}"]
    return levels


def phases_held(body):
    """The deck with refiq's instance replaced by sources at its outputs' start levels (refi and refq low)."""
    held = ["Vhold_refi refi 0 0", "Vhold_refib refib 0 {vdd}", "Vhold_refq refq 0 0", "Vhold_refqb refqb 0 {vdd}"]
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["Xrefiq"]]
    if len(found) != 1:
        raise spice.SpiceError("the deck has no single refiq instance to hold")
    return "\n".join(lines[:found[0]] + held + lines[found[0] + 1:])


# detector gain

def detector_deck(netlist_text, amplitude, base_delay, step, levels=None):
    """refiq from a 50 Ohm sine, and two detectors loaded by their transconductors at +/-10 degrees."""
    lines = [DRIVERS, "* supplies, enable and reference",
             "Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vone one 0 {vdd}", "Voff off 0 0",
             ENABLE,
             f"Vref ref_source 0 SIN(0 {amplitude} {REFERENCE_HZ:g})", "Rref ref_source ref 50", REF_LOAD,
             instance(netlist_text, "refiq", "refiq", {"ref": "ref", "en": "en", "refi": "refi", "refib": "refib",
                                                        "refq": "refq", "refqb": "refqb", "clk": "clk",
                                                        "vdd": "vdd", "vss": "0"}),
             "Cclk clk 0 3f", ""]
    for sign, label in ((1, "p"), (-1, "m")):
        delay = (base_delay + sign * DETECTOR_DEG / 360 * PERIOD) % PERIOD
        bias, nets = bias_block(netlist_text, label, levels and levels[label])
        lines += [f"* detector at {sign * DETECTOR_DEG:+.0f} degrees",
                  f"Xdiv_{label} di_{label} dib_{label} dq_{label} dqb_{label} vdrv 0 tb_divider delay={delay:.6g}"]
        lines += bias
        lines.append(instance(netlist_text, "rcpd", f"rcpd_{label}", {
            "refi": "refi", "refib": "refib", "refq": "refq", "refqb": "refqb", "divi": f"di_{label}",
            "divib": f"dib_{label}", "divq": f"dq_{label}", "divqb": f"dqb_{label}", "trim0": "one", "trim1": "one",
            "trim2": "off", "trim3": "off", "ibn": nets["ibn"], "ibp": nets["ibp"], "v0": f"v0_{label}",
            "v0b": f"v0b_{label}", "vdd": "vdd", "vss": "0"}))
        lines.append(instance(netlist_text, "tia", f"tia_{label}", {
            "v0": f"v0_{label}", "v0b": f"v0b_{label}", "hold": "off", "vlo": nets["vlo"], "vmid": nets["vmid"],
            "vhi": nets["vhi"], "hsel0": "off", "hsel1": "off", "ib": nets["ib_tia"], "vc": f"vc_{label}",
            "vdd": "vdd", "vss": "0"}))
        lines += [f"Vvc_{label} vc_{label} 0 {{vdd/2}}", ""]
    stop = DETECTOR_CYCLES * PERIOD
    late, early = (stop - PERIOD, stop), (stop - 2 * PERIOD, stop - PERIOD)
    lines += [".option method=trap", f".tran {step:g} {stop:g} 0 {step:g}"]
    for label in ("p", "m"):
        for window, (start, end) in (("late", late), ("early", early)):
            lines.append(f".meas tran vpd_{label}_{window} avg par('v(v0_{label})-v(v0b_{label})') from={start:g} to={end:g}")
        lines.append(f".meas tran vcm_{label} avg par('(v(v0_{label})+v(v0b_{label}))/2') from={late[0]:g} to={late[1]:g}")
        lines.append(f".meas tran ivc_{label} avg i(Vvc_{label}) from={late[0]:g} to={late[1]:g}")
    return "\n".join(lines), stop


def detector_figures(values, label):
    """Kpd, the phase of zero output and the output common mode from the detector run's averages."""
    names = [f"vpd_{side}_{window}" for side in "pm" for window in ("late", "early")]
    names += ["vcm_p", "vcm_m", "ivc_p", "ivc_m"]
    lost = [name for name in names if name not in values]
    if lost:
        raise spice.SpiceError(f"the detector run at {label} printed no {', '.join(lost)}")
    span = math.radians(2 * DETECTOR_DEG)
    late, early = values["vpd_p_late"] - values["vpd_m_late"], values["vpd_p_early"] - values["vpd_m_early"]
    kpd = late / span
    if kpd <= 0:
        raise measure.MeasureError(f"Kpd at {label} is {kpd:.4g} V/rad: a late divider must raise v0 - v0b")
    if abs(early / late - 1) > 0.02:
        raise measure.MeasureError(f"Kpd at {label} moved {100 * (early / late - 1):+.1f} % between the last "
                                   f"two cycles, so the detector had not settled")

    # find the phase of zero output between the two points
    zero_deg = -DETECTOR_DEG * (values["vpd_p_late"] + values["vpd_m_late"]) / late
    return {"kpd": kpd, "zero_deg": zero_deg, "vcm": 0.5 * (values["vcm_p"] + values["vcm_m"]),
            "gm_in_place": (values["ivc_p"] - values["ivc_m"]) / late}


def measure_detector(folder, netlist_text, corner, labels=None):
    """Kpd at both reference amplitudes, or at those labelled, with the divider phases placed about refi's measured edge."""
    labels = list(AMPLITUDES) if labels is None else list(labels)
    if not labels or any(label not in AMPLITUDES for label in labels):
        raise measure.MeasureError(f"the detector runs at {', '.join(AMPLITUDES)}, not {', '.join(map(str, labels)) or 'none'}")
    figures = {}
    for label in labels:
        amplitude = AMPLITUDES[label]
        place = Path(folder) / f"detector_{label}"

        # place the divider on refi's edge
        edge_run = reference_delay(place, netlist_text, amplitude, corner)
        edges = measure.crossings(edge_run.waves["time"], edge_run.waves["v(refi)"], corner.vdd / 2, "rise")
        edges = edges[edges > (EDGE_CYCLES - 3) * PERIOD]
        if edges.size < 2:
            raise measure.MeasureError(f"refi gave only {edges.size} rising edges in the last cycles at {label}")
        # Each bench divi rises when its source falls, half a period after the source's delay.
        base = (edges[-1] - PERIOD / 2) % PERIOD

        # hold the bias stages at the whole deck's operating point
        body, _ = detector_deck(netlist_text, amplitude, base, DETECTOR_STEPS[0])
        levels = held_levels(place, "detector", body, ("p", "m"), netlist_text, corner)

        # run the detectors at +/-10 degrees, with shorter steps where the solver gives up
        for step in DETECTOR_STEPS:
            body, stop = detector_deck(netlist_text, amplitude, base, step, levels)
            try:
                run = spice.simulate(body, place, "detector", stop, corner_name=corner.name)
                break
            except spice.SpiceError as error:
                if "timestep too small" not in str(error).lower() or step == DETECTOR_STEPS[-1]:
                    raise
                print(f"detector at {label}: the solver gave up at {step * 1e12:g} ps steps, running again", flush=True)
        figures[label] = detector_figures(run.values, label)
        kpd, zero_deg = figures[label]["kpd"], figures[label]["zero_deg"]
        print(f"detector at {label}: Kpd {kpd:.4f} V/rad, zero crossing at {zero_deg:+.2f} degrees, "
              f"output common mode {figures[label]['vcm']:.3f} V", flush=True)
    return figures


# detector pole

# The blocks start settled in the operating point, so the step comes early. The response keeps
# a slow tail of about 0.1 % until 4 ns after the step, so the run goes on for 5 ns.
POLE_STEP = 2e-9
POLE_STOP = 7e-9


def pole_deck(netlist_text, levels=None):
    """Detector with its switches held, its bias, and its transconductor, under a differential current step."""
    bias, nets = bias_block(netlist_text, "a", levels and levels["a"])
    lines = ["Vdd vdd 0 {vdd}", "Vone one 0 {vdd}", "Voff off 0 0",
             ENABLE] + bias
    lines.append(instance(netlist_text, "rcpd", "rcpd", {
        "refi": "one", "refib": "off", "refq": "one", "refqb": "off", "divi": "one", "divib": "off", "divq": "one",
        "divqb": "off", "trim0": "one", "trim1": "one", "trim2": "off", "trim3": "off", "ibn": nets["ibn"],
        "ibp": nets["ibp"], "v0": "v0", "v0b": "v0b", "vdd": "vdd", "vss": "0"}))
    lines.append(instance(netlist_text, "tia", "tia", {
        "v0": "v0", "v0b": "v0b", "hold": "off", "vlo": nets["vlo"], "vmid": nets["vmid"], "vhi": nets["vhi"],
        "hsel0": "off", "hsel1": "off", "ib": nets["ib_tia"], "vc": "vc", "vdd": "vdd", "vss": "0"}))
    lines += ["Vvc vc 0 {vdd/2}",
              "* 2 uA into v0 and out of v0b",
              f"Istep v0b v0 PWL(0 0 {POLE_STEP:g} 0 {POLE_STEP + 10e-12:g} 2u)",
              ".option method=trap", f".tran 2p {POLE_STOP:g} 0 2p"]
    return "\n".join(lines), POLE_STOP


def measure_pole(folder, netlist_text, corner):
    body, _ = pole_deck(netlist_text)
    levels = held_levels(Path(folder) / "pole", "pole", body, ("a",), netlist_text, corner)
    body, stop = pole_deck(netlist_text, levels)
    run = spice.simulate(body, Path(folder) / "pole", "pole", stop, save=["v(v0)", "v(v0b)"], corner_name=corner.name)
    pole, resistance = pole_from_step(run.waves["time"], run.waves["v(v0)"] - run.waves["v(v0b)"], POLE_STEP + 5e-12,
                                      2e-6)
    print(f"detector pole {pole / 1e6:.1f} MHz, differential load {resistance / 1e3:.2f} kOhm", flush=True)
    return pole


def pole_from_step(when, output, start, current):
    """Pole in Hz from the time to 63 % of a current step's response, and the resistance it settles to."""
    when, output = np.asarray(when, dtype=float), np.asarray(output, dtype=float)
    before = output[(when > start - 0.5e-9) & (when < start)]
    after = output[when > when[-1] - 0.5e-9]
    if before.size < 5 or after.size < 5:
        raise measure.MeasureError("the pole run saved too few points around the step")
    rise = after.mean() - before.mean()
    if rise * current <= 0:
        raise measure.MeasureError(f"a current step of {current:.3g} A moved the output by {rise:.3g} V")
    if np.ptp(before) > 0.02 * abs(rise) or np.ptp(after) > 0.02 * abs(rise):
        raise measure.MeasureError("the detector output was not settled before or after the step")
    level = before.mean() + (1 - math.exp(-1)) * rise
    crossing = measure.crossings(when[when >= start], output[when >= start], level, "both")
    if crossing.size == 0:
        raise measure.MeasureError("the detector output never reached 63 % of its step")
    tau = crossing[0] - start
    return 1 / (2 * math.pi * tau), rise / current


# transconductor

SEGMENT = 8e-9


def gm_segments(vdd):
    """(figure, input difference, forced vc) of each segment: gm at vdd/2 and at the window ends, then rout."""
    mid = vdd / 2
    return [("gm_mid", 0.01, mid), ("gm_mid", -0.01, mid), ("gm_low", 0.01, WINDOW[0]), ("gm_low", -0.01, WINDOW[0]),
            ("gm_high", 0.01, WINDOW[1]), ("gm_high", -0.01, WINDOW[1]), ("rout", 0.0, mid - 0.05), ("rout", 0.0, mid + 0.05)]


GM_SEGMENTS = gm_segments(0.7)


def tia_deck(netlist_text, common_mode, vdd, levels=None):
    bias, nets = bias_block(netlist_text, "a", levels and levels["a"], TIA_OUTPUTS)
    difference, forced = ["0 0"], [f"0 {vdd / 2:.6g}"]
    for index, (_, step, level) in enumerate(gm_segments(vdd)):
        start = index * SEGMENT + 0.5e-9
        difference.append(f"{start:.6g} {step:g}")
        forced.append(f"{start:.6g} {level:.6g}")
        difference.append(f"{start + SEGMENT - 0.5e-9:.6g} {step:g}")
        forced.append(f"{start + SEGMENT - 0.5e-9:.6g} {level:.6g}")
    lines = ["Vdd vdd 0 {vdd}", "Voff off 0 0", ENABLE] + bias
    lines += [f"Vcm cm 0 {common_mode:.6g}",
              f"Vdiff dp 0 PWL({' '.join(difference)})",
              "* the input pair's gates draw no current, so ideal halves of the difference drive them",
              "Ep v0 cm dp 0 0.5", "En v0b cm dp 0 -0.5",
              instance(netlist_text, "tia", "tia", {
                  "v0": "v0", "v0b": "v0b", "hold": "off", "vlo": nets["vlo"], "vmid": nets["vmid"], "vhi": nets["vhi"],
                  "hsel0": "off", "hsel1": "off", "ib": nets["ib_tia"], "vc": "vc", "vdd": "vdd", "vss": "0"}),
              f"Vforce vc 0 PWL({' '.join(forced)})",
              ".option method=trap", f".tran 10p {len(GM_SEGMENTS) * SEGMENT:g} 0 10p"]
    for index in range(len(GM_SEGMENTS)):
        end = (index + 1) * SEGMENT
        lines.append(f".meas tran iforce_{index} avg i(Vforce) from={end - SEGMENT / 2:g} to={end:g}")
    return "\n".join(lines), len(GM_SEGMENTS) * SEGMENT


def measure_tia(folder, netlist_text, common_mode, corner):
    body, _ = tia_deck(netlist_text, common_mode, corner.vdd)
    levels = held_levels(Path(folder) / "tia", "tia", body, ("a",), netlist_text, corner, TIA_OUTPUTS)
    body, stop = tia_deck(netlist_text, common_mode, corner.vdd, levels)
    run = spice.simulate(body, Path(folder) / "tia", "tia", stop, corner_name=corner.name)
    current = []
    for index in range(len(GM_SEGMENTS)):
        if f"iforce_{index}" not in run.values:
            raise spice.SpiceError(f"the transconductor run printed no iforce_{index}")
        current.append(run.values[f"iforce_{index}"])
    found = tia_figures(current)
    print(f"transconductor: gm {found['gm'] * 1e6:.2f} uS at vdd/2, gm spread {found['gm_spread']:.3f} from "
          f"{WINDOW[0]} to {WINDOW[1]} V, rout {found['rout'] / 1e3:.0f} kOhm", flush=True)
    return found


def tia_figures(current):
    """gm at vdd/2, its spread over the window and rout, from the forced source's current in each segment."""
    if len(current) != len(GM_SEGMENTS) or not all(math.isfinite(value) for value in current):
        raise measure.MeasureError(f"the transconductor run gave {len(current)} usable currents, not {len(GM_SEGMENTS)}")
    gains = {name: (current[index] - current[index + 1]) / (2 * step) for index, (name, step, _) in enumerate(GM_SEGMENTS)
             if index % 2 == 0 and name.startswith("gm")}
    rout = -0.1 / (current[7] - current[6])
    if min(gains.values()) <= 0:
        raise measure.MeasureError(f"gm reads {min(gains.values()) * 1e6:.4g} uS: a positive input must drive current out of vc")
    if rout <= 0:
        raise measure.MeasureError(f"the transconductor's output resistance reads {rout:.4g} Ohm")
    return {"gm": gains["gm_mid"], "rout": rout, "gm_spread": max(gains.values()) / min(gains.values())}


# filter

def value(text, params):
    """A passive's value written as a product of numbers and corner parameters, such as {5.02k*rfac}."""
    return spice.passive_value(text, params)


def read_filter(netlist_text, corner):
    """R1, C1, C2, R3 and C3 of the lpf subcircuit as wired, scaled to the corner."""
    found = re.search(r"(?ims)^\.subckt\s+lpf\s+([^\n]*)\n(.*?)^\.ends", netlist_text)
    if not found:
        raise spice.SpiceError("the netlist defines no subcircuit lpf")
    vc, vt, ground = found[1].lower().split()[:3]
    params = dict(corner.params)
    resistors, capacitors = [], []
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or len(words) < 4:
            continue
        kind = words[0][0].upper()
        ends = {words[1].lower(), words[2].lower()}
        if kind == "R":
            resistors.append((ends, value(words[3], params)))
        elif kind == "C":
            capacitors.append((ends, value(words[3], params)))
        else:
            raise spice.SpiceError(f"the filter holds {words[0]}, which the model does not know")

    def capacitance(node):
        return sum(amount for ends, amount in capacitors if ends == {node, ground})

    series = [(ends, amount) for ends, amount in resistors if vc in ends and ends != {vc, vt}]
    third = [amount for ends, amount in resistors if ends == {vc, vt}]
    if len(series) != 1 or len(third) != 1:
        raise spice.SpiceError("the filter is not R1-C1 from vc with R3 from vc to vt")
    inner = (series[0][0] - {vc}).pop()
    part = {"r1": series[0][1], "c1": capacitance(inner), "c2": capacitance(vc), "r3": third[0], "c3": capacitance(vt)}
    if min(part.values()) <= 0:
        raise spice.SpiceError(f"the filter reads as {part}, with a missing part")
    return part


# ring

class Bands:
    """Ring sweeps by band, each made once."""

    def __init__(self, folder, corner_name):
        self.folder = Path(folder)
        self.corner_name = corner_name
        self.seen = {}
        self.rises = {}
        self.anchors = {}

    def anchor(self, band):
        """Run the band's up ramp alone, and keep its period at the window's centre for the search's guesses."""
        if band not in self.rises:
            found = ringdeck.rise_or_sweep(self.folder, band, self.corner_name)
            if isinstance(found, ringdeck.Rise):
                found.calibrate(ringdeck.SWEEP, (ringdeck.PROVISIONAL_LAG, ringdeck.PROVISIONAL_LAG))
            else:
                self.keep(band, found)
            self.rises[band] = found
            self.anchors[band] = 1.0 / float(found.frequency(0.5 * sum(WINDOW)))
        return self.rises[band]

    def __call__(self, band):
        if band not in self.seen:
            self.keep(band, ringdeck.sweep(self.folder, band, self.corner_name))
        return self.seen[band]

    def keep(self, band, sweep):
        self.seen[band] = sweep
        low, high = sweep.frequency(np.array(WINDOW))
        print(f"ring band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz across the window", flush=True)


def vtr_gain(folder, band, voltage, corner):
    """Hz per V of vtr in a band, from two held runs with vtr 50 mV either side of vdd/2."""
    if "vtr" not in inspect.signature(ringdeck.held_frequency).parameters:
        raise spice.SpiceError("kasro.ringdeck.held_frequency takes no vtr, so the ring's vtr gain can't be measured")
    rates = []
    for sign, label in ((-1, "low"), (1, "high")):
        rate, _ = ringdeck.held_frequency(Path(folder) / "ring_vtr", band, voltage, corner.name, name=f"ring_vtr_{label}",
                                      vtr=corner.vdd / 2 + sign * VTR_STEP)
        rates.append(rate)
    gain = (rates[1] - rates[0]) / (2 * VTR_STEP)
    if gain <= 0:
        raise measure.MeasureError(f"the ring's vtr gain reads {gain / 1e9:.4g} GHz/V: a higher vtr must make it faster")
    return gain


# centring path

def deck_body(path):
    lines = Path(path).read_text().split("\n")
    kept = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(include\s+(header|cells)\.spice|end)\s*$", line)]
    return "\n".join(kept)


def figures_only(body, figures):
    """The deck with only the measures that the figures need, stopped one maximum step after the last.

    track's deck goes on to measure its range for 3 ms, while its gm and offset are read from
    vtr by 100 us.
    """
    measures = {}
    for line in body.split("\n"):
        found = re.match(r"(?i)\s*\.meas\S*\s+tran\s+(\w+)", line)
        if found:
            measures[found[1].lower()] = line
    lost = [name for name in figures if name.lower() not in measures]
    if lost:
        raise spice.SpiceError(f"the deck measures no {', '.join(lost)}")

    # keep each figure and the measures it refers to
    kept, pending = set(), [name.lower() for name in figures]
    while pending:
        name = pending.pop()
        if name not in kept:
            kept.add(name)
            pending += [other for other in measures if other not in kept
                        and re.search(rf"(?i)\b{other}\b", measures[name].split(None, 2)[2])]

    # stop after the latest time the kept measures read
    tran = re.search(r"(?im)^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)[ \t]*$", body)
    if not tran:
        raise spice.SpiceError("the deck's .tran line gives no maximum step")
    times = [spice.passive_value(word, {}) for name in kept
             for word in re.findall(r"(?i)\b(?:at|to)\s*=\s*([\d.]+[a-z]*)", measures[name])]
    if not times or any(re.search(r"(?i)\b(?:when|td|from)\b", measures[name]) for name in kept):
        raise spice.SpiceError("the figures' measures are not all read at fixed times")
    stop = max(times) + spice.passive_value(tran[4], {})
    lines = []
    for line in body.split("\n"):
        found = re.match(r"(?i)\s*\.meas\S*\s+tran\s+(\w+)", line)
        if found and found[1].lower() not in kept:
            continue
        lines.append(f".tran {tran[1]} {stop:.6g} {tran[3]} {tran[4]}" if line.strip() == tran[0].strip() else line)
    return "\n".join(lines), stop


def vtr_leakage(folder, netlist_text, corner):
    """Current that the ring draws from vtr at the top of its range, with the ring stopped."""
    # take the ring bench's stand-in for the bias block's ibr stage
    sink = ringdeck.sink_equivalent(Path(folder) / "ring", corner.name)
    ring_nets = {"vt": "vt", "vtr": "vtr", "en": "off", "hold": "off", "ibr": "ibr", "ck": "ck", "vdd": "vdd", "vss": "0"}
    ring_nets |= {f"band{bit}": "off" for bit in range(5)}
    body = "\n".join(["Vdd vdd 0 {vdd}", "Voff off 0 0", sink]
                     + [instance(netlist_text, "ring", "ring", ring_nets),
                        "Vvt vt 0 {vdd/2}", "Vvtr vtr 0 {vdd-0.15}", "Cck ck 0 1f",
                        ".tran 10p 4n 0 10p", ".meas tran ileak avg i(Vvtr) from=3n to=4n"])
    run = spice.simulate(body, Path(folder) / "vtr_leak", "vtr_leak", 4e-9, corner_name=corner.name)
    if "ileak" not in run.values:
        raise spice.SpiceError("the vtr leakage run printed no ileak")
    # ngspice's source current is negative when the source delivers it
    return -run.values["ileak"]


def measure_track(folder, netlist_text, corner, band, voltage):
    if not TRACK_DECK.exists():
        raise spice.SpiceError(f"the centring path's deck {shown(TRACK_DECK)} is missing")
    body, stop = figures_only(deck_body(TRACK_DECK), TRACK_FIGURES)
    run = spice.simulate(body, Path(folder) / "track", "track", stop, corner_name=corner.name)
    lost = [name for name in TRACK_FIGURES if name not in run.values]
    if lost:
        raise spice.SpiceError(f"the track deck printed no {', '.join(lost)}")
    found = {"track_gm": run.values["sch_track_gm_ns"] * 1e-9, "track_c": run.values["sch_track_c_pf"] * 1e-12,
             "track_offset_mv": run.values["sch_track_offset_mv"]}
    if found["track_gm"] <= 0 or found["track_c"] <= 0:
        raise measure.MeasureError(f"the track deck gave gm {found['track_gm']:.4g} S and C {found['track_c']:.4g} F")
    found["kvtr"] = vtr_gain(folder, band, voltage, corner)
    found["leak_a"] = vtr_leakage(folder, netlist_text, corner)
    print(f"centring path: gm {found['track_gm'] * 1e9:.3f} nS, C {found['track_c'] * 1e12:.2f} pF, offset "
          f"{found['track_offset_mv']:.2f} mV, ring vtr gain {found['kvtr'] / 1e9:.3f} GHz/V, vtr leakage "
          f"{found['leak_a'] * 1e12:.3g} pA", flush=True)
    return found


def shown(path):
    path = Path(path)
    return path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path


def check_track_inputs(netlist_text):
    """Fail before any run when the centring path can't be measured."""
    if not TRACK_DECK.exists():
        raise spice.SpiceError(f"the centring path's deck {shown(TRACK_DECK)} is missing")
    if "vtr" not in ports(netlist_text, "ring"):
        raise spice.SpiceError("the ring in the netlist has no vtr port, so the centring path can't be measured")
    if "vtr" not in inspect.signature(ringdeck.held_frequency).parameters:
        raise spice.SpiceError("kasro.ringdeck.held_frequency takes no vtr, so the ring's vtr gain can't be measured")


# model inputs

def worst_kpd(detector):
    """The amplitude whose Kpd lies furthest from the value the filter was placed for."""
    return max(detector, key=lambda label: abs(math.log(detector[label]["kpd"] / PLACED_KPD)))


def model_inputs(folder, corner_name, band=None, track=None, amplitudes=None, sweeps=None):
    """Measured figures at a corner and the LoopParams of the 8 GHz lock, with Kvco at its 8 GHz point.

    band, when given, is used in place of the search. track, when given, holds track_gm, track_c,
    track_offset_mv, kvtr and leak_a in place of the centring path's runs. amplitudes limits the
    detector's runs to those labels, and sweeps gives band sweeps already made.
    """
    corner = spice.corner(corner_name)
    folder = Path(folder).resolve()
    _, netlist = spice.prepare(folder, corner.name)
    text = netlist.read_text()
    if track is None:
        check_track_inputs(text)

    # read the filter as wired
    part = read_filter(text, corner)
    print("filter: " + ", ".join(f"{name} {amount:.4g}" for name, amount in part.items()), flush=True)

    # measure the detector, its pole and the transconductor
    detector = measure_detector(folder, text, corner, amplitudes)
    pole = measure_pole(folder, text, corner)
    worst = worst_kpd(detector)
    tia = measure_tia(folder, text, detector[worst]["vcm"], corner)

    # find the 8 GHz band
    bands = Bands(folder / "ring", corner.name)
    bands.seen.update(sweeps or {})
    target = 32 * REFERENCE_HZ
    if band is None:
        for end in (0, BANDS - 1):
            if end not in bands.seen:
                bands.anchor(end)
        band, voltage = choose_band(bands, target)
    else:
        voltage = vt_at(bands(band), target)
        if voltage is None:
            raise measure.MeasureError(f"band {band} does not hold {target / 1e9:.3f} GHz inside the control window")
    sweep = bands(band)
    print(f"8 GHz in band {band} at {voltage:.4f} V, {sweep.gain(voltage) / 1e9:.4f} GHz/V there", flush=True)

    # measure the centring path
    if track is None:
        track = measure_track(folder, text, corner, band, voltage)
    else:
        print("centring path figures given by hand: " + ", ".join(f"{key} {amount:.4g}" for key, amount in track.items()),
              flush=True)

    params = model.LoopParams(kpd=detector[worst]["kpd"], pd_pole_hz=pole, gm=tia["gm"], rout=tia["rout"],
                              kvco=float(sweep.gain(voltage)), n=32, fref=REFERENCE_HZ, kvtr=track["kvtr"],
                              track_gm=track["track_gm"], track_c=track["track_c"], **part)
    return {"corner": corner, "filter": part, "detector": detector, "worst_amplitude": worst, "pd_pole_hz": pole,
            "tia": tia, "band": band, "vt_lock_v": voltage, "sweep": sweep, "bands": bands, "track": track,
            "params": params}
