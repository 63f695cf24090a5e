"""Ring gain from held runs"""

from pathlib import Path

import numpy as np

from . import bands, measure, ringdeck, spice
from .reference import instance

# held tuning voltages that fit a band's curve across the window
POINTS = (0.25, 0.35, 0.45)
GAIN_STEP = 0.02
SETTLE = 1.0e-9
STOP = 3.0e-9
TIME_STEPS = (2e-12, 1.6e-12)


def deck(netlist_text, band, voltage, step, lines=""):
    """One band held at a tuning voltage, with the whole bias block and the ring's loads.

    lines is an .ic line that starts the ring's filtered bias lines at their operating point.
    """
    bits = "\n".join(f"Vb{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(5))
    bias_nets = {"en": "ben", "ibr": "ibr", "vdd": "vbias", "vss": "0"}
    for port in ("ibn", "ibp", "ib_tia", "ib_fd", "ib_ed", "vlo", "vmid", "vhi"):
        bias_nets[port] = f"bias_{port}"
    ring_nets = {"vt": "vt", "vtr": "vtr", "en": "en", "hold": "off", "ibr": "ibr", "ck": "ck", "vdd": "vdd", "vss": "0"}
    ring_nets |= {f"band{bit}": f"band{bit}" for bit in range(5)}
    return "\n".join([
        ".option method=trap",
        "",
        "* supplies; the bias block runs from the start on its own, so its filtered ibr is settled",
        "Vdd vdd 0 {vdd}", "Vld vld 0 {vdd}", "Vbias vbias 0 {vdd}", "Vben ben 0 {vdd}", "Voff off 0 0",
        "",
        "* ring enable, band and held tuning voltage",
        "Ven en 0 pwl(0 0 20p {vdd})", bits, f"Vt vt 0 {voltage:.6f}", "Vtr vtr 0 {vdd/2}",
        "",
        instance(netlist_text, "bias", "bias", bias_nets),
        instance(netlist_text, "ring", "ring", ring_nets),
        "",
        "* divider, output buffer and retimer as the ring's loads",
        "Xdiv ck vld ck2 vld 0 div_tspc2", "Cck2 ck2 0 2f", "Cobuf ck 0 1f", "Cretime ck 0 2f",
        "",
        "* filtered bias lines at their operating point, since they settle over microseconds",
        lines,
        f".tran {step:g} {STOP:g} 0 {step:g}"])


def held_rate(folder, netlist_text, corner, band, voltage, lines=""):
    """Frequency in Hz of a band held at voltage, over an even number of cycles after settling, and the steps taken."""
    name = f"ring_band{band:02d}_{voltage * 1e3:.0f}mv"
    for step in TIME_STEPS:
        try:
            run = spice.simulate(deck(netlist_text, band, voltage, step, lines), folder, name, STOP, save=["v(ck)"],
                                 corner_name=corner.name)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == TIME_STEPS[-1]:
                raise
            print(f"{name}: the solver gave up at {step * 1e12:g} ps steps, running again", flush=True)
    edges = measure.crossings(run.waves["time"], run.waves["v(ck)"], corner.vdd / 2, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 9:
        raise measure.MeasureError(f"band {band} held at {voltage:.3f} V gave only {edges.size} rising edges")
    cycles = 2 * ((edges.size - 1) // 2)
    return cycles / (edges[cycles] - edges[0]), len(run.waves["time"])


class HeldBand:
    """One band's frequency from held runs, each made once and only when asked for."""

    def __init__(self, band, measure_at):
        self.band = band
        self.measure_at = measure_at
        self.rates = {}
        self.steps = 0

    def rate(self, voltage):
        key = round(float(voltage), 6)
        if key not in self.rates:
            self.rates[key], steps = self.measure_at(self.band, key)
            self.steps += steps
        return self.rates[key]

    def frequency(self, voltage):
        """A held point where one is asked for, else a quadratic through the three points across the window."""
        voltage = np.asarray(voltage, dtype=float)
        if voltage.ndim == 0 and any(abs(float(voltage) - point) < 1e-9 for point in POINTS):
            return self.rate(float(voltage))
        fit = np.polynomial.Polynomial.fit(POINTS, [self.rate(point) for point in POINTS], 2)
        return fit(voltage)

    def gain(self, voltage):
        """Hz per V by a central difference of two held runs GAIN_STEP either side of voltage."""
        return (self.rate(voltage + GAIN_STEP) - self.rate(voltage - GAIN_STEP)) / (2 * GAIN_STEP)


def eight_gigahertz(folder, netlist_text, corner):
    """The 8 GHz band that the loop picks, its lock point, the ring's gain there and the steps run."""
    folder = Path(folder)
    held = {}
    lines = ringdeck.line_levels(folder, corner.name, None)

    def sweep_of(band):
        if band not in held:
            held[band] = HeldBand(band, lambda code, voltage: held_rate(folder, netlist_text, corner, code, voltage,
                                                                         lines))
        return held[band]

    found, point, _ = bands.lock_band(sweep_of, corner.name)
    gain = float(found.gain(point))
    return found.band, point, gain, sum(each.steps for each in held.values())
