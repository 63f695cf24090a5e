"""Ring noise runs"""

import csv
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import inputs, jitter, measure, model, ringdeck, spice

KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
KICK_STEP = 1e-12
# The bias node settles with a time constant of about 0.25 ns, so the first kick waits 1 ns after the ring bench's start.
KICK_START = 2.0e-9
CYCLE_POINTS = 24
NOISE_HZ = 1e6
# A forcing source may carry a few times the ring's mean supply current at the edges, and no more.
FORCE_LIMIT = 20
LINE_SWING = 5e-3
LINE_GRID = (1e3, 1e9, 10)
# track's crossover lies near 10 kHz, the line poles near 50 kHz
TRACK_GRID = (100.0, 1e8, 20)
STAGE_ROLES = {"npst": "stage PMOS starvers", "nnst": "stage NMOS starvers", "npinv": "stage PMOS inverters",
               "nninv": "stage NMOS inverters", "nload": "stage fixed loads", "npct": "stage PMOS tuning controls",
               "nnct": "stage NMOS tuning controls"}
# Ports that the loop and the logic drive, whose noise enters elsewhere in the estimate
CONTROLS = ("vt", "vtr", "en", "hold")
BANK_ROLE = "stage capacitor banks"
OTHER_ROLE = "other ring devices"


class NoiseRunError(spice.SpiceError):
    """A noise or kick run that gave no usable figure."""


# ring structure

def stage_instances(netlist_text, bodies):
    """The ring's stage instances in ring order, each as its words, cell and port names."""
    for line in bodies.get("ring", []):
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        cell = words[-1].lower()
        names = _ports(netlist_text, cell)
        if "in" in names and "out" in names:
            yield words, cell, names


def ring_structure(netlist_text):
    """Stage output nets in ring order, and the nets that carry the bias lines into the stages."""
    bodies = ringdeck.subcircuits(netlist_text)
    if "ring" not in bodies:
        raise NoiseRunError("the netlist defines no subcircuit ring")
    outputs, lines = [], set()
    for words, _, names in stage_instances(netlist_text, bodies):
        nets = dict(zip(names, [word.lower() for word in words[1:-1]]))
        outputs.append(nets["out"])
        for port, net in nets.items():
            if port in ("in", "out", "vdd", "vss") or re.fullmatch(r"b\d+", port) or net in CONTROLS:
                continue
            lines.add(net)
    if len(outputs) < 3 or len(outputs) % 2 == 0:
        raise NoiseRunError(f"the ring holds {len(outputs)} stages, not an odd number of at least three")
    if not lines:
        raise NoiseRunError("no bias line reaches the ring's stages")
    return outputs, sorted(lines)


def stage_nodes(netlist_text):
    """Flattened names of every net inside the ring's stages, for the operating points' starting guesses."""
    bodies = ringdeck.subcircuits(netlist_text)
    found = []
    for words, cell, names in stage_instances(netlist_text, bodies):
        inner = set()
        for element in bodies[cell]:
            parts = element.split()
            count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(parts[0][0].upper()) if parts else None
            if count:
                inner.update(word.lower() for word in parts[1:1 + count])
        found += [f"xring.{words[0].lower()}.{net}" for net in sorted(inner - set(names) - {"0"})]
    return found


def _ports(netlist_text, cell):
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", netlist_text)
    if not found:
        raise NoiseRunError(f"the netlist defines no subcircuit {cell}")
    return [word.lower() for word in found[1].split() if "=" not in word]


def node(net):
    """The flattened name of a net inside the ring instance."""
    return net if net == "ibr" else f"xring.{net}"


def held_body(band, voltage, sink, levels, stop, step):
    """The ring bench's held deck at the lock point, stopped at stop with a fixed maximum step."""
    body, _ = ringdeck.deck(band, voltage, step, sink=sink, lines=levels)
    return re.sub(r"(?m)^\.tran .*$", f".tran {step:g} {stop:g} 0 {step:g}", body)


# impulse sensitivity

def kick_source(net, times, charge, width=KICK_WIDTH):
    """A current source that puts a triangle of the given charge into the net at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for when in times:
        points += [f"{when:.6e} 0", f"{when + width / 2:.6e} {peak:.6e}", f"{when + width:.6e} 0"]
    return f"Ikick 0 {node(net)} pwl({' '.join(points)})"


def kick_times(node_edges, period, start, kicks=KICKS, spacing=KICK_SPACING):
    """One kick every spacing cycles after start, stepping through the cycle by 1/kicks each time."""
    edges = node_edges[node_edges >= start]
    if edges.size < kicks * spacing + 2:
        raise NoiseRunError(f"the unkicked run holds {edges.size} edges after the start, not {kicks * spacing + 2}")
    return np.array([edges[index * spacing] + (index + 0.5) / kicks * period for index in range(kicks)])


def kick_stop(period):
    return KICK_START + (KICKS * KICK_SPACING + 6) * period


def run_kicks(folder, corner, band, voltage, sink, levels, outputs, lines, inner, guess_hz, charge=KICK_CHARGE,
              half=True):
    """Unkicked run, one kicked run per stage node, and a run at half the charge on the first node."""
    folder = Path(folder)
    stop = kick_stop(1 / guess_hz)
    probes = ["v(ck)", "i(vdd)"] + [f"v({node(net)})" for net in outputs + lines] + [f"v({name})" for name in inner]
    body = held_body(band, voltage, sink, levels, stop, KICK_STEP)
    quiet = spice.simulate(body, folder, "isf_reference", stop, save=probes, corner_name=corner.name)
    level = corner.vdd / 2
    waves = quiet.waves
    output_edges = measure.crossings(waves["time"], waves["v(ck)"], level, "rise")
    output_edges = output_edges[output_edges >= KICK_START - 1 / guess_hz]
    period = float(np.median(np.diff(output_edges)))
    window = (waves["time"] >= KICK_START) & (waves["time"] <= stop)
    current = -float(np.mean(waves["i(vdd)"][window]))
    print(f"ring at the lock point: {1e-9 / period:.4f} GHz, {1e3 * current * corner.vdd:.3f} mW", flush=True)

    found = {"period": period, "power_w": current * corner.vdd, "supply_a": current, "waves": waves, "isf": {}}
    runs = [(net, charge, f"isf_{net}") for net in outputs]
    if half:
        runs.append((outputs[0], charge / 2, f"isf_{outputs[0]}_half"))
    for net, amount, name in runs:
        node_edges = measure.crossings(waves["time"], waves[f"v({node(net)})"], level, "rise")
        times = kick_times(node_edges, period, KICK_START, KICKS, KICK_SPACING)
        kicked = spice.simulate(body.replace(".tran", kick_source(net, times, amount) + "\n.tran", 1), folder, name,
                                stop, save=["v(ck)", f"v({node(net)})"], corner_name=corner.name)
        own = measure.crossings(kicked.waves["time"], kicked.waves[f"v({node(net)})"], level, "rise")
        edges = measure.crossings(kicked.waves["time"], kicked.waves["v(ck)"], level, "rise")
        edges = edges[edges >= KICK_START - period]
        phases, sensitivity, _ = jitter.impulse_sensitivity(times, amount, own, output_edges, edges)
        found["isf"][name] = (phases, sensitivity)
        qmax = current / (len(outputs) / period)
        figures = jitter.isf_figures(phases, sensitivity, qmax)
        print(f"ISF at {net} with {amount * 1e15:.2f} fC kicks: Gamma_rms {figures['gamma_rms']:.4f}, Gamma_dc "
              f"{figures['gamma_dc']:+.4f}, largest {figures['gamma_max']:.4f} (qmax {qmax * 1e15:.1f} fC)", flush=True)
    found["qmax"] = current * period / len(outputs)
    return found


def linearity(kicks, outputs):
    """rms ratio of the half-charge ISF to the full one at the full run's phases, and their largest difference.

    The difference is given as a share of the full ISF's peak.
    """
    phases, full = kicks["isf"][f"isf_{outputs[0]}"]
    halved = jitter.sample_isf(*kicks["isf"][f"isf_{outputs[0]}_half"], phases)
    weights = jitter.cycle_weights(phases)
    ratio = math.sqrt(np.sum(weights * halved ** 2) / np.sum(weights * full ** 2))
    spread = float(np.max(np.abs(halved - full)) / np.max(np.abs(full)))
    return ratio, spread


# stage noise over the cycle

def cycle_points(waves, outputs, period, level, points=CYCLE_POINTS):
    """Times of K points over the last whole cycle of the first node, and every forced net's voltage there."""
    edges = measure.crossings(waves["time"], waves[f"v({node(outputs[0])})"], level, "rise")
    start = edges[edges <= waves["time"][-1] - 1.05 * period][-1]
    times = start + (np.arange(points) + 0.5) / points * period
    voltages = {net: np.interp(times, waves["time"], waves[f"v({node(net)})"]) for net in outputs}
    return times, voltages


def stage_noise_deck(band, voltage, sink, outputs, lines, line_levels, forced, guesses):
    """The ring at one point of the cycle, its stage nodes and lines forced, and .noise of the current into each node.

    The operating point starts from the transient's voltages inside the stages, because from the
    previous point's solution it once settled at ss_hot with megaamperes in a forcing source.
    """
    body, _ = ringdeck.deck(band, voltage, None, sink=sink)
    body = re.sub(r"(?m)^\.tran .*$", "", body)
    body = body.replace("Ven en 0 pwl(0 0 20p {vdd})", "Ven en 0 {vdd}")
    lines_out = [body, "* forced stage nodes and lines"]
    for index, net in enumerate(outputs):
        lines_out.append(f"Vforce{index} {node(net)} 0 dc {forced[net]:.6f}")
        lines_out.append(f"Hsense{index} sense{index} 0 Vforce{index} 1")
    for index, net in enumerate(lines):
        lines_out.append(f"Vline{index} {node(net)} 0 dc {line_levels[net]:.6f}")
    lines_out += ["Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k"]
    lines_out += [f".nodeset v({name})={value:.6f}" for name, value in guesses.items()]
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
               "print " + " ".join(f"i(Vforce{index})" for index in range(len(outputs))), "destroy all"]
    for index in range(len(outputs)):
        # Each analysis is destroyed once written, so that the next one is noise1 again.
        control += [f"noise v(sense{index}) Vnoise dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1", "setplot noise1",
                    f"wrdata stage_n{index}.dat all", "destroy all"]
    control += ["quit", ".endc"]
    return "\n".join(lines_out), "\n".join(control)


def stage_nodes_saved(waves):
    return [key[2:-1] for key in waves if key.startswith("v(xring.x")]


def check_forcing(log, count, point, supply):
    """Fail when a forcing source carries far more than the ring's whole supply current."""
    for index in range(count):
        found = re.search(rf"(?im)^i\(vforce{index}\)\s*=\s*(\S+)", log)
        if not found:
            raise NoiseRunError(f"the operating point at cycle point {point} printed no current in Vforce{index}")
        current = float(found[1])
        if not abs(current) < FORCE_LIMIT * supply:
            raise NoiseRunError(f"the operating point at cycle point {point} puts {current:.4g} A into Vforce{index}, "
                                f"against a ring supply of {supply:.4g} A, so it is no solution of the ring")


def run_plain(folder, name, body, control, corner):
    """A deck with its own control block, checked for the simulator's errors."""
    folder = Path(folder)
    header, netlist = spice.prepare(folder, corner.name)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f".include {header}", f".include {netlist}", body, control, ".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = spice.FATAL.search(log)
    if fatal or done.returncode != 0:
        raise NoiseRunError(f"{name}: ngspice failed; see {folder / (name + '.log')}")
    return log


def read_contributions(path):
    """Each device's white density and 1/f coefficient from a one-point .noise record written by wrdata."""
    path = Path(path)
    if not path.exists():
        raise NoiseRunError(f"{path} was not written")
    text = path.read_text().split("\n")
    names = text[0].split()
    try:
        values = [float(word) for word in text[1].split()]
    except (IndexError, ValueError):
        raise NoiseRunError(f"{path} holds no row of numbers") from None
    if len(values) != len(names) or names[0] != "frequency":
        raise NoiseRunError(f"{path} has {len(values)} values for {len(names)} names")
    record = dict(zip(names, values))
    frequency = record["frequency"]
    found = {}
    for name in names:
        if name.startswith("onoise_") and f"{name}_1overf" in record:
            device = name[len("onoise_"):]
            flicker = record[f"{name}_1overf"]
            found[device] = (max(record[name] - flicker, 0.0), flicker * frequency)
    if "onoise_spectrum" not in record or not found:
        raise NoiseRunError(f"{path} holds no device contributions")
    return found


def device_label(device):
    """A flattened device name as the block and the device, such as 'bias Rf' for r.xbias.rf."""
    parts = device.split(".")
    if len(parts) < 3:
        return device
    blocks = " ".join(part[1:] if part.startswith("x") else part for part in parts[1:-1])
    return f"{blocks} {parts[-1][0].upper()}{parts[-1][1:]}"


def role(device):
    """The entry a stage device's noise is listed under."""
    last = device.split(".")[-1]
    if last in STAGE_ROLES and ".xst" in device:
        return STAGE_ROLES[last]
    if re.fullmatch(r"n(cap|sw)\d+", last):
        return BANK_ROLE
    return OTHER_ROLE


def run_stage_noise(folder, corner, band, voltage, sink, outputs, lines, kicks):
    """Phase-noise coefficients (a2, a3) of the ring's stage devices, by role."""
    period = kicks["period"]
    level = corner.vdd / 2
    waves = kicks["waves"]
    times, voltages = cycle_points(waves, outputs, period, level)
    line_levels = {net: float(np.mean(np.interp(times, waves["time"], waves[f"v({node(net)})"])))
                   if f"v({node(net)})" in waves else None for net in lines}
    missing = [net for net, value in line_levels.items() if value is None]
    if missing:
        raise NoiseRunError(f"the unkicked run saved no voltage of the line {', '.join(missing)}")
    inner = stage_nodes_saved(waves)
    records = {index: [] for index in range(len(outputs))}
    for point, when in enumerate(times):
        forced = {net: float(voltages[net][point]) for net in outputs}
        guesses = {name: float(np.interp(when, waves["time"], waves[f"v({name})"])) for name in inner}
        body, control = stage_noise_deck(band, voltage, sink, outputs, lines, line_levels, forced, guesses)
        place = Path(folder) / "stage_noise" / f"point{point:02d}"
        log = run_plain(place, "stage_noise", body, control, corner)
        check_forcing(log, len(outputs), point, kicks["supply_a"])
        for index in range(len(outputs)):
            records[index].append(read_contributions(place / f"stage_n{index}.dat"))

    # weight each device's current into each node by that node's ISF
    entries = {}
    for index, net in enumerate(outputs):
        edges = measure.crossings(waves["time"], waves[f"v({node(net)})"], level, "rise")
        before = edges[np.searchsorted(edges, times) - 1]
        phases = ((times - before) / period) % 1.0
        isf_phases, sensitivity = kicks["isf"][f"isf_{net}"]
        weights = jitter.sample_isf(isf_phases, sensitivity, phases)
        for device in records[index][0]:
            white = [record[device][0] for record in records[index]]
            flicker = [record[device][1] for record in records[index]]
            a2, a3 = jitter.stage_coefficients(weights, white, flicker)
            entry = entries.setdefault(role(device), [0.0, 0.0])
            entry[0] += a2
            entry[1] += a3
    return {name: tuple(values) for name, values in entries.items()}


# bias lines

def probe_ring(netlist_text, lines, offsets):
    """A copy of the ring, named ring_probe, whose stages see each line through a DC offset source."""
    found = re.search(r"(?ims)^\.subckt\s+ring\s+([^\n]*)\n(.*?)^\.ends[^\n]*", netlist_text)
    if not found:
        raise NoiseRunError("the netlist defines no subcircuit ring")
    body = []
    for line in found[2].split("\n"):
        words = line.split()
        if words and words[0][0].upper() == "X" and "out" in _ports(netlist_text, words[-1].lower()):
            words = [words[0]] + [f"{word}_probe" if word.lower() in lines else word for word in words[1:-1]] + [words[-1]]
            line = " ".join(words)
        body.append(line)
    body += [f"Vprobe_{net} {net}_probe {net} dc {offsets.get(net, 0.0):.6e}" for net in lines]
    return "\n".join([f".subckt ring_probe {found[1]}"] + body + [".ends ring_probe"])


def line_gains(folder, corner, band, voltage, sink, levels, lines, netlist_text):
    """Hz per V of each line at the stage gates, from held runs with the line offset both ways at the stages."""
    gains = {}
    for net in lines:
        rates = []
        for sign, label in ((1, "up"), (-1, "down")):
            body, stop = ringdeck.deck(band, voltage, ringdeck.TIME_STEP, sink=sink, lines=levels)
            body, count = re.subn(r"(?m)^(Xring\s.*\s)ring\s*$", r"\1ring_probe", body)
            if count != 1:
                raise NoiseRunError("the ring bench's deck holds no single instance of the ring")
            body = probe_ring(netlist_text, lines, {net: sign * LINE_SWING}) + "\n" + body
            run = spice.simulate(body, folder, f"line_{net}_{label}", stop, save=["v(ck)"], corner_name=corner.name)
            edges = measure.crossings(run.waves["time"], run.waves["v(ck)"], corner.vdd / 2, "rise")
            edges = edges[edges >= ringdeck.START + ringdeck.HELD_SETTLE]
            if edges.size < 9:
                raise NoiseRunError(f"the held run with {net} offset {label} gave {edges.size} edges")
            cycles = 2 * ((edges.size - 1) // 2)
            rates.append(cycles / (edges[cycles] - edges[0]))
        gains[net] = (rates[0] - rates[1]) / (2 * LINE_SWING)
        print(f"ring gain to the line {net}: {gains[net] / 1e9:+.3f} GHz/V", flush=True)
    return gains


def rate_deck(band, voltage, lines, outputs, gains):
    """The ring held at its operating point, stage nodes at vdd/2, with its rate through the lines as fm."""
    body, _ = ringdeck.deck(band, voltage, None)
    body = re.sub(r"(?m)^\.tran .*$", "", body).replace("Ven en 0 pwl(0 0 20p {vdd})", "Ven en 0 {vdd}")
    expression = " + ".join(f"({gains[net]:.6e})*v({node(net)})" for net in lines)
    extra = [f"Vforce{index} {node(net)} 0 {{vdd/2}}" for index, net in enumerate(outputs)]
    return body, extra + [f"Bfm fm 0 v={{{expression}}}"]


def run_line_noise(folder, corner, band, voltage, lines, outputs, gains):
    """Frequency noise of every device that reaches the lines, with the whole bias block, at the operating point."""
    body, extra = rate_deck(band, voltage, lines, outputs, gains)
    extra += ["Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k"]
    run_plain(folder, "line_noise", "\n".join([body] + extra), spectrum_control("v(fm)", "line_noise.dat"), corner)
    return read_spectra(Path(folder) / "line_noise.dat")


def track_response(folder, corner, band, voltage, lines, outputs, gains):
    """The ring's rate against vtr through its bias lines, in Hz per V, from an AC run at the operating point.

    The same deck and line gains as the line noise give the ring's rate as fm. vtr's share
    passes both line filters, so their poles sit inside track's loop.
    """
    body, extra = rate_deck(band, voltage, lines, outputs, gains)
    body, count = re.subn(r"(?m)^Vtr vtr 0 (\S+)$", r"Vtr vtr 0 dc \1 ac 1", body)
    if count != 1:
        raise NoiseRunError("the ring bench's deck holds no single vtr source")
    low, high, per_decade = TRACK_GRID
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", f"ac dec {per_decade} {low:g} {high:g}",
                         "let fm_re = real(v(fm))", "let fm_im = imag(v(fm))", "wrdata track_ac.dat fm_re fm_im",
                         "quit", ".endc"])
    run_plain(folder, "track_ac", "\n".join([body] + extra), control, corner)
    path = Path(folder) / "track_ac.dat"
    if not path.exists():
        raise NoiseRunError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise NoiseRunError(f"{path} holds a value that is not a number") from None
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise NoiseRunError(f"{path} is not a table of frequency, real and imaginary parts")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def spectrum_control(output, data):
    """A control block that runs .noise over the line grid at output and writes every spectrum to data."""
    low, high, per_decade = LINE_GRID
    return "\n".join([".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
                      f"noise {output} Vnoise dec {per_decade} {low:g} {high:g} 1", "setplot noise1",
                      f"wrdata {data} all", "quit", ".endc"])


def read_spectra(path):
    """Frequencies, and each device's total and 1/f spectra, from a swept .noise record written by wrdata."""
    path = Path(path)
    if not path.exists():
        raise NoiseRunError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseRunError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or names[0] != "frequency":
        raise NoiseRunError(f"{path} is not a table of {len(names)} columns")
    column = {name: data[:, index] for index, name in enumerate(names)}
    found = {}
    for name in names:
        if name.startswith("onoise_") and f"{name}_1overf" in column:
            found[name[len("onoise_"):]] = (column[name], column[f"{name}_1overf"])
    if not found:
        raise NoiseRunError(f"{path} holds no device contributions")
    return column["frequency"], found


# detector, transconductor and their bias

DETECTOR_GROUPS = (("xrcpd.", "RCPD, switches held"), ("xtia.", "TIA"), ("xbias_a.", "bias currents into the TIA and detector"))


def detector_noise(folder, corner, netlist_text):
    """Noise current into vc of the detector with its switches held, its transconductor and its whole bias block.

    Holding the switches lets the tails' flicker reach vc unchopped, which bounds that share from above.
    """
    body, _ = inputs.pole_deck(netlist_text)
    body = re.sub(r"(?m)^(Istep .*|\.tran .*|\* 2 uA .*)$", "", body)
    body += "\nHsense sense 0 Vvc 1\nVnoise noise_in 0 dc 0 ac 1\nRnoise noise_in 0 1k"
    run_plain(folder, "detector_noise", body, spectrum_control("v(sense)", "detector_noise.dat"), corner)
    grid_hz, devices = read_spectra(Path(folder) / "detector_noise.dat")
    groups = {}
    for device, (total, one_over_f) in devices.items():
        for prefix, name in DETECTOR_GROUPS:
            if device.split(".", 1)[-1].startswith(prefix):
                groups[name] = groups.get(name, 0.0) + total
    lost = [name for _, name in DETECTOR_GROUPS if name not in groups]
    if lost:
        raise NoiseRunError(f"the detector's .noise run lists no device of {', '.join(lost)}")
    return grid_hz, groups


def detector_sources(grid_hz, groups, frequency, params):
    """The detector deck's noise currents at vc, referred to the reference phase through Kpd and gm."""
    found = []
    for name, psd in groups.items():
        psd = np.exp(np.interp(np.log(frequency), np.log(grid_hz), np.log(np.maximum(psd, 1e-300))))
        found.append(jitter.Source(name, jitter.REFERENCE, psd / (params.gm * params.kpd) ** 2))
    return found


# centring path

def track_noise(folder, corner, netlist_text):
    """Noise current of track into vtr held at mid-range, with vt and vmid at vdd/2 and hold low."""
    nets = {"vt": "vt", "vmid": "vmid", "hold": "hold", "en": "en", "vtr": "vtr", "vdd": "vdd", "vss": "0"}
    body = "\n".join(["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vhold hold 0 0", "Vvt vt 0 {vdd/2}", "Vvmid vmid 0 {vdd/2}",
                      inputs.instance(netlist_text, "track", "track", nets), "Vforce vtr 0 {vdd/2}",
                      "Hsense sense 0 Vforce 1", "Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 1k"])
    run_plain(folder, "track_noise", body, spectrum_control("v(sense)", "track_noise.dat"), corner)
    grid_hz, devices = read_spectra(Path(folder) / "track_noise.dat")
    found = [total for device, (total, _) in devices.items() if device.split(".", 1)[-1].startswith("xtrack.")]
    if not found:
        raise NoiseRunError("the track .noise run lists no device of track")
    return grid_hz, sum(found)


def track_source(grid_hz, current, frequency, params):
    """track's noise current integrated on its capacitor into vtr, and through the ring's vtr gain."""
    current = np.exp(np.interp(np.log(frequency), np.log(grid_hz), np.log(np.maximum(current, 1e-300))))
    voltage = current / (2 * math.pi * frequency * params.track_c) ** 2
    return jitter.Source("track", jitter.RING, jitter.fm_to_phase(frequency, params.kvtr ** 2 * voltage))


# whole estimate

# Sources not simulated here enter at their line of the architecture's jitter budget (ps rms at the worst corner).
BUDGET_PS = {"refiq and its input": 0.6, "divider and retimer": 0.3}
SHOWN_PS = 0.01
WIDE_GRID = (1e3, 1e9)
WIDE_POINTS = 601


def ring_sources(folder, corner, band, voltage, frequency):
    """The ring's own sources on the grid, its ISF figures and its power, from the kick and .noise runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, netlist = spice.prepare(folder, corner.name)
    outputs, lines = ring_structure(netlist.read_text())
    sink = ringdeck.sink_equivalent(folder, corner.name)
    levels = ringdeck.line_levels(folder, corner.name, sink)

    # read the impulse sensitivity of every stage node
    kicks = run_kicks(folder, corner, band, voltage, sink, levels, outputs, lines, stage_nodes(netlist.read_text()), 8e9)
    ratio, spread = linearity(kicks, outputs)
    print(f"half-charge kicks at {outputs[0]}: ISF ratio {ratio:.4f}, largest difference {100 * spread:.2f} % of the peak",
          flush=True)

    # weight the stage devices' noise by the ISF
    sources, stages = [], run_stage_noise(folder, corner, band, voltage, sink, outputs, lines, kicks)
    for name, (a2, a3) in sorted(stages.items()):
        sources.append(jitter.Source(name, jitter.RING, a2 / frequency ** 2 + a3 / frequency ** 3, a3 / frequency ** 3))

    # convert the lines' noise to frequency noise
    gains = line_gains(folder, corner, band, voltage, sink, levels, lines, netlist.read_text())
    grid_hz, devices = run_line_noise(folder, corner, band, voltage, lines, outputs, gains)
    track_hz, track_rate = track_response(folder, corner, band, voltage, lines, outputs, gains)
    for device, (total, one_over_f) in sorted(devices.items()):
        if not device.startswith(("n.xring.n", "n.xbias.", "r.xbias.", "r.xring.")) or ".xst" in device:
            continue
        total = np.exp(np.interp(np.log(frequency), np.log(grid_hz), np.log(np.maximum(total, 1e-300))))
        part = np.exp(np.interp(np.log(frequency), np.log(grid_hz), np.log(np.maximum(one_over_f, 1e-300))))
        sources.append(jitter.Source(device_label(device), jitter.RING, total / frequency ** 2, part / frequency ** 2))
    figures = {"isf_ratio": ratio, "isf_spread": spread, "power_w": kicks["power_w"], "period": kicks["period"],
               "qmax": kicks["qmax"], "gains": gains, "stages": stages, "track": (track_hz, track_rate),
               "isf": {name: jitter.isf_figures(*values, kicks["qmax"]) for name, values in kicks["isf"].items()}}
    return sources, figures


def filter_sources(frequency, params, temperature_c, kvco):
    """R1 as a current at vc, referred to the reference, and R3 as a voltage on vt, through the ring's gain."""
    omega = 2 * math.pi * frequency
    gain = params.gm * params.kpd
    r1 = jitter.resistor_current_psd(params.r1, params.c1, frequency, temperature_c) / gain ** 2
    four_kt = 4 * jitter.BOLTZMANN * (temperature_c + 273.15)
    at_vc = 1 / (1j * omega * params.c2 + 1 / (params.r1 + 1 / (1j * omega * params.c1)) + 1 / params.rout)
    cap = 1 / (1j * omega * params.c3)
    r3 = four_kt * params.r3 * np.abs(cap / (cap + params.r3 + at_vc)) ** 2
    return [jitter.Source("filter R1", jitter.REFERENCE, r1),
            jitter.Source("filter R3", jitter.RING, jitter.fm_to_phase(frequency, kvco ** 2 * r3))]


def estimate(folder, corner, band, voltage, points, ratio=32):
    """Print the ring's figures and the jitter at 8 GHz, the worst over the given (label, LoopParams) points."""
    wide = jitter.grid(WIDE_POINTS, WIDE_GRID)
    inside = (wide >= jitter.BAND_HZ[0] * (1 - 1e-9)) & (wide <= jitter.BAND_HZ[1] * (1 + 1e-9))
    frequency = wide[inside]
    carrier = ratio * points[0][1].fref
    own_sources, figures = ring_sources(folder, corner, band, voltage, wide)
    ring = [dataclasses.replace(source, spectrum=source.spectrum[inside], flicker=source.flicker[inside])
            for source in own_sources]
    _, netlist = spice.prepare(folder, corner.name)
    detector_grid, detector_groups = detector_noise(folder, corner, netlist.read_text())
    track_grid, track_current = track_noise(folder, corner, netlist.read_text())

    # ring figures from its own sources, free running
    own = sum(source.spectrum for source in own_sources)
    flicker = sum(source.flicker for source in own_sources)
    close = jitter.phase_noise_dbc(jitter.at_offset(wide, own, jitter.CLOSE_OFFSET_HZ))
    far = jitter.phase_noise_dbc(jitter.at_offset(wide, own, jitter.FOM_OFFSET_HZ))
    fom = jitter.fom_db(far, jitter.FOM_OFFSET_HZ, carrier, figures["power_w"])
    corner_hz = jitter.flicker_corner_hz(wide, own, flicker)
    if corner_hz <= wide[0]:
        print(f"the ring's 1/f part lies below the rest of its noise down to {wide[0]:g} Hz, so its 1/f^3 corner "
              f"is printed as that frequency", flush=True)

    # stage devices alone
    white = sum(a2 for a2, _ in figures["stages"].values())
    pink = sum(a3 for _, a3 in figures["stages"].values())
    stage_far = jitter.phase_noise_dbc(white / jitter.FOM_OFFSET_HZ ** 2 + pink / jitter.FOM_OFFSET_HZ ** 3)
    stage_fom = jitter.fom_db(stage_far, jitter.FOM_OFFSET_HZ, carrier, figures["power_w"])

    # shape every source by the loop at each lock point
    budget = [jitter.Source(f"{name} (budget, not simulated)", jitter.BUDGET, budget_ps=value)
              for name, value in BUDGET_PS.items()]
    results = {}
    for label, params in points:
        loop = model.SampledLoop(params)
        sources = ring + filter_sources(frequency, params, corner.temp, params.kvco) + budget
        sources += detector_sources(detector_grid, detector_groups, frequency, params)
        if params.kvtr > 0:
            sources.append(track_source(track_grid, track_current, frequency, params))
        results[label] = jitter.breakdown(sources, frequency, loop.closed_loop(frequency), ratio, carrier)
    label = jitter.worst(results)
    total, shares, shaped = results[label]

    # track's loop through the line filters, the main loop taken as closed at these frequencies
    track_hz, track_rate = figures["track"]
    margins = []
    for point_label, params in points:
        if params.kvtr > 0:
            gain = params.track_gm / (2j * math.pi * track_hz * params.track_c) * track_rate / params.kvco
            try:
                margins.append((*measure.loop_margin(track_hz, gain), point_label))
            except measure.MeasureError as error:
                raise NoiseRunError(f"track's loop at {point_label}: {error}") from None
    if margins:
        crossover, margin, point_label = min(margins, key=lambda item: item[1])
        print(f"track's loop through the line filters: the ring's vtr gain reads {abs(track_rate[0]) / 1e9:.3f} GHz/V "
              f"at {track_hz[0]:g} Hz (the model takes {points[0][1].kvtr / 1e9:.3f}), and the loop crosses over at "
              f"{crossover / 1e3:.2f} kHz with {margin:.1f} degrees of margin at {point_label}", flush=True)
        print(f"track_crossover_khz = {crossover / 1e3:.3f}")
        print(f"track_phase_margin_deg = {margin:.2f}")

    print(f"jitter estimate: worst at {label}, {total:.3f} ps rms from 10 kHz to 100 MHz at {carrier / 1e9:.1f} GHz "
          f"(model estimate from the ring's impulse sensitivity and .noise, with schematic inputs)", flush=True)
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    rest = [value for name, value in ranked if value < SHOWN_PS]
    for name, value in ranked:
        if value >= SHOWN_PS:
            print(f"  {name}: {value:.3f} ps, {100 * value ** 2 / total ** 2:.1f} % of the variance", flush=True)
    print(f"  {len(rest)} further sources under {SHOWN_PS} ps: {math.sqrt(sum(v ** 2 for v in rest)):.3f} ps together",
          flush=True)
    print(f"jitter_est_ps = {total:.4f}")
    print(f"ring_fom_db = {fom:.2f}")
    print(f"ring_l1m_dbc = {close:.2f}")
    print(f"ring_l10m_dbc = {far:.2f}")
    print(f"ring_flicker_corner_hz = {corner_hz:.4g}")
    print(f"ring_stage_fom_db = {stage_fom:.2f}")
    print(f"ring_stage_flicker_corner_hz = {pink / white:.4g}")
    print(f"ring_power_mw = {figures['power_w'] * 1e3:.4f}")
    print(f"ring_isf_half_charge_ratio = {figures['isf_ratio']:.4f}")
    for name, values in figures["isf"].items():
        if not name.endswith("_half"):
            print(f"ring_{name}_gamma_rms = {values['gamma_rms']:.4f}")
            print(f"ring_{name}_gamma_dc = {values['gamma_dc']:.4f}")
    write_spectra(Path(folder) / "phase_noise.csv", frequency, shaped, own[inside], label, corner.name)
    shares_out = {name: value for name, value in shares.items()}
    return {"total": total, "shares": shares_out, "shaped": shaped, "frequency": frequency, "label": label,
            "fom": fom, "close": close, "far": far, "corner_hz": corner_hz, "figures": figures, "ring_sources": ring}


def write_spectra(path, frequency, shaped, own, label, corner_name):
    """L(f) in dBc/Hz of every simulated source at the output, and of the free ring, one column each."""
    names = sorted(shaped)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "free ring"] + names)
        for index, value in enumerate(frequency):
            row = [f"{value:.6e}", f"{10 * math.log10(own[index] / 2):.3f}"]
            row += [f"{10 * math.log10(max(shaped[name][index], 1e-300) / 2):.3f}" for name in names]
            writer.writerow(row)
    print(f"phase noise by source at {corner_name}, {label}, written to {path}", flush=True)
