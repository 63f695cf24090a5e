"""Synthesiser plant for the logic"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import model
from .bands import BANDS
from .reference import PERIOD, REFERENCE_HZ

RATIOS = {0: 24, 1: 28, 2: 32}
CLAMP = (0.10, 0.60)
LEVEL_SHARES = (0.5, 2 / 7, 5 / 7)
THERMOMETER = {0b0000: 0, 0b0001: 1, 0b0011: 2, 0b0111: 3, 0b1111: 4}
LOOP_FIELDS = ("kpd", "pd_pole_hz", "gm", "rout", "r1", "c1", "c2", "r3", "c3", "kvco", "kvtr", "track_gm", "track_c")
QUANTIZER_MODES = ("readings", "flat", "stuck0", "stuck1")
# Pump current of one FD pulse, from the frequency detector note (Results, up at 0.35 V, tt). The
# model bench measures no FD, so its in-run sets take this figure.
FD_PUMP_A = 29.2e-6


class PlantError(ValueError):
    """A parameter set or an input that the plant can't use."""


@dataclasses.dataclass
class Cycle:
    edges: list        # (seconds after the reference edge, fb_clk level)
    beat: int


def triangle(phase):
    """Mixer output in radians of a linear detector, for a phase error in (-pi, pi]."""
    size = abs(phase)
    return phase if size <= math.pi / 2 else math.copysign(math.pi - size, phase)


def wrap(cycles):
    """A phase in cycles folded into (-0.5, 0.5]."""
    return cycles - math.ceil(cycles - 0.5)


def discrete(a, inputs):
    """Zero-order-hold step over one reference period for dx/dt = A x + B u."""
    size, count = len(a), inputs.shape[1]
    augmented = np.zeros((size + count, size + count))
    augmented[:size, :size] = a
    augmented[:size, size:] = inputs
    exact = model.expm(augmented * PERIOD)
    return exact[:size, :size], exact[:size, size:]


def load(path):
    path = Path(path)
    if not path.exists():
        raise PlantError(f"no parameter set {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlantError(f"{path} is no JSON parameter set ({error})") from None


class Ring:
    """Frequency against band and vt, interpolated in log frequency over the swept bands."""

    def __init__(self, vt_points, curves):
        self.vt = np.asarray(vt_points, dtype=float)
        if self.vt.ndim != 1 or self.vt.size < 2 or np.any(np.diff(self.vt) <= 0):
            raise PlantError("the ring's vt points must rise")
        swept = sorted(int(band) for band in curves)
        if len(swept) < 2 or swept[0] < 0 or swept[-1] >= BANDS:
            raise PlantError(f"the ring needs at least two swept bands between 0 and {BANDS - 1}, not {swept}")
        logs = []
        for band in swept:
            curve = np.asarray(curves[str(band)] if str(band) in curves else curves[band], dtype=float)
            # A swept ring flattens near 0.6 V and its fit can dip by a few MHz there, so only the ends are compared.
            if curve.shape != self.vt.shape or np.any(curve <= 0) or curve[-1] <= curve[0]:
                raise PlantError(f"band {band}: the curve must hold {self.vt.size} positive frequencies, rising "
                                 "from the first to the last")
            logs.append(np.log(curve))
        logs = np.array(logs)

        # fill every band, extrapolating from the two nearest swept bands at either end
        self.table = np.zeros((BANDS, self.vt.size))
        for band in range(BANDS):
            upper = int(np.clip(np.searchsorted(swept, band), 1, len(swept) - 1))
            low, high = swept[upper - 1], swept[upper]
            share = (band - low) / (high - low)
            self.table[band] = logs[upper - 1] + share * (logs[upper] - logs[upper - 1])
        if np.any(np.diff(self.table[:, self.vt.size // 2]) >= 0):
            raise PlantError("the swept bands do not slow down as the band code rises")

    def frequency(self, band, vt):
        vt = float(np.clip(vt, *CLAMP))
        return float(np.exp(np.interp(vt, self.vt, self.table[band])))

    def gain(self, band, vt, step=1e-3):
        return (self.frequency(band, vt + step) - self.frequency(band, vt - step)) / (2 * step)


class Plant:
    """The loop as the logic sees it, stepped once a reference cycle."""

    def __init__(self, parameters, quantizer="readings", start_phase=0.0):
        try:
            self.vdd = float(parameters["vdd"])
            loop = {name: float(parameters["loop"][name]) for name in LOOP_FIELDS}
            self.ring = Ring(parameters["ring"]["vt"], parameters["ring"]["bands"])
            self.readings = [int(value) for value in parameters["readings"]]
            self.pump = float(parameters.get("fd_pump_a", FD_PUMP_A))
        except (KeyError, TypeError, ValueError) as error:
            raise PlantError(f"the parameter set lacks or garbles {error}") from None
        if len(self.readings) != len(THERMOMETER) or not all(0 <= value <= 15 for value in self.readings):
            raise PlantError(f"the readings must be five codes of 0 to 15, not {self.readings}")
        if quantizer not in QUANTIZER_MODES:
            raise PlantError(f"unknown quantizer mode {quantizer}")
        self.quantizer = quantizer
        self.levels = [share * self.vdd for share in LEVEL_SHARES]
        self.vmid = self.levels[0]

        # filter states from the sampled model, every voltage about vmid
        self.params = model.LoopParams(n=32, fref=REFERENCE_HZ, **loop)
        sampled = model.SampledLoop(self.params)
        index, a, b = sampled._continuous()
        keep = [position for name, position in index.items() if name != "theta"]
        self.index = {name: keep.index(position) for name, position in index.items() if name != "theta"}
        a = a[np.ix_(keep, keep)]
        inputs = np.zeros((len(keep), 2))
        inputs[:, 0] = b[keep]
        inputs[self.index["vc"], 1] = 1 / self.params.c2
        self.run_a, self.run_b = discrete(a, inputs)

        # hold ties vc to a level, parks vtr and drops the pump
        held = a.copy()
        held[self.index["vc"], :] = 0
        if "vtr" in self.index:
            held[self.index["vtr"], :] = 0
        self.hold_a, self.hold_b = discrete(held, inputs * np.array([1.0, 0.0]))
        self.tau = sampled.slowest_tau_s(0.01)

        self.state = np.zeros(len(keep))
        self.phase = start_phase
        self.sampled = (0, 0)
        self.envelope = 0.0
        self.ed_en = 0
        self.scale = 1.0
        self.cycle = 0
        self.frequency = 0.0
        self.ratio = 32
        self.band = 16
        self.error = 0.0

    def voltage(self, name):
        return self.vmid + self.state[self.index.get(name, self.index["vc"])]

    def step(self, en, hold, hsel, nsel, band, fd_en, ed_en, trim):
        """Advance one reference cycle with these logic outputs, and return fb_clk's edges and beat."""
        if nsel not in RATIOS:
            raise PlantError(f"cycle {self.cycle}: the logic drives nsel = {nsel}, which the divider does not have")
        if hold and hsel not in (0, 1, 2):
            raise PlantError(f"cycle {self.cycle}: the logic drives hsel = {hsel}, which selects no level")
        if not 0 <= band < BANDS:
            raise PlantError(f"cycle {self.cycle}: band {band} out of range")
        self.ratio, self.band = RATIOS[nsel], band
        running = bool(en)

        # sample divi and divq on the reference edge
        position = self.phase % 1.0
        divi, divq = int(position < 0.5), int(0.25 <= position < 0.75)
        rising = divq and not self.sampled[1]
        self.sampled = (divi, divq)
        self.error = -2 * math.pi * wrap(self.phase)

        # pump one cycle when the sampled divq rises
        current = 0.0
        if running and fd_en and rising:
            current = -self.pump if divi else self.pump

        # step the filter
        detector = triangle(self.error) if running else 0.0
        start_vt = self.voltage("vt")
        if hold:
            self.state[self.index["vc"]] = self.levels[hsel] - self.vmid
            if "vtr" in self.index:
                self.state[self.index["vtr"]] = 0.0
            self.state = self.hold_a @ self.state + self.hold_b @ np.array([detector, current])
        else:
            self.state = self.run_a @ self.state + self.run_b @ np.array([detector, current])
        for name in ("vc", "vt"):
            if name in self.index:
                self.state[self.index[name]] = np.clip(self.voltage(name), *CLAMP) - self.vmid

        # advance the feedback phase
        edges = []
        if running:
            vt = 0.5 * (start_vt + self.voltage("vt"))
            vtr = self.state[self.index["vtr"]] if "vtr" in self.index else 0.0
            self.frequency = self.scale * self.ring.frequency(band, vt) + self.params.kvtr * vtr
            rate = self.frequency / self.ratio
            start, end = self.phase, self.phase + rate * PERIOD
            crossing = math.ceil(2 * start) / 2
            while crossing < end:
                edges.append(((crossing - start) / rate, int(crossing % 1.0 == 0)))
                crossing += 0.5
            self.phase = end - 1.0
        else:
            self.frequency = 0.0
            self.phase -= 1.0

        # settle the envelope toward the trim code's reading
        if trim not in THERMOMETER:
            raise PlantError(f"cycle {self.cycle}: trim {trim:04b} is no thermometer code")
        if ed_en and not self.ed_en:
            self.envelope = 0.0
        self.ed_en = ed_en
        target = self.readings[THERMOMETER[trim]] + 0.5
        self.envelope += (target - self.envelope) * (1 - math.exp(-PERIOD / self.tau))
        self.cycle += 1
        return Cycle(edges, divq)

    def compare(self, dac):
        """The quantizer's decision on a strobe: 1 when the envelope lies above the ladder's level."""
        if not self.ed_en:
            return 0
        if self.quantizer == "stuck0":
            return 0
        if self.quantizer == "stuck1":
            return 1
        level = self.envelope if self.quantizer == "readings" else 7.5
        return int(level > dac)

    def target_offset(self):
        """Ring frequency against the target N fref, as a fraction."""
        return self.frequency / (self.ratio * REFERENCE_HZ) - 1

    def count(self, band, vt, ratio, cycles=128):
        """fb_clk edges over a count window with vt held."""
        return self.scale * self.ring.frequency(band, vt) * cycles * PERIOD / ratio

    def reach(self, ratio):
        """Bands whose span across the hold levels covers N fref."""
        target = ratio * REFERENCE_HZ / self.scale
        low, high = self.levels[1], self.levels[2]
        return [band for band in range(BANDS)
                if self.ring.frequency(band, low) <= target <= self.ring.frequency(band, high)]


def parameter_set(inputs, readings, source, fd_pump_a=FD_PUMP_A, vt_points=None):
    """A parameter set from the model bench's measured inputs and its swept bands."""
    vt_points = np.round(np.arange(CLAMP[0], CLAMP[1] + 1e-9, 0.025), 3) if vt_points is None else vt_points
    params = inputs["params"]
    swept = inputs["bands"].seen
    return {
        "source": source,
        "vdd": inputs["corner"].vdd,
        "loop": {name: float(getattr(params, name)) for name in LOOP_FIELDS},
        "fd_pump_a": fd_pump_a,
        "ring": {"vt": [float(value) for value in vt_points],
                 "bands": {str(band): [float(rate) for rate in sweep.frequency(np.asarray(vt_points))]
                           for band, sweep in sorted(swept.items())}},
        "readings": list(readings),
    }
