"""Sampled loop model"""

import dataclasses
import math

import numpy as np

HALF_POWER = 1 / math.sqrt(2)
SETTLE_CYCLES = 20
PLACEMENT_GAIN_HZ = 8.5e6


class ModelError(ValueError):
    """Loop parameters or responses that the model can't use."""


@dataclasses.dataclass
class LoopParams:
    kpd: float              # V/rad of reference phase
    pd_pole_hz: float
    gm: float               # S
    rout: float             # ohm, transconductor output
    r1: float               # filter values already scaled by rfac and cfac
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float             # Hz/V of vt
    n: int
    fref: float = 250e6
    kvtr: float = 0.0       # Hz/V of vtr, 0 without the centring path
    track_gm: float = 0.0   # S
    track_c: float = 0.0    # F
    track_drive_v: float = 0.0  # vt at lock less vmid and track's offset, which track integrates


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for order in range(1, 20):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def _positive(name, value, zero=False, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ModelError(f"{name} = {value} is not a usable value")
    if value < 0 or (value == 0 and not zero):
        raise ModelError(f"{name} = {value} must be {'zero or more' if zero else 'positive'}")
    return float(value)


class SampledLoop:
    """The loop sampled at the reference edges, with the detector input held for a period."""

    def __init__(self, params):
        self.params = params
        self._check()
        self.period = 1.0 / params.fref
        self.states, a, b = self._continuous()

        # discretise with the input held over one period
        size = len(self.states)
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = a
        augmented[:size, size] = b
        exact = expm(augmented * self.period)
        self.ad = exact[:size, :size]
        self.bd = exact[:size, size]

        # discretise track's constant drive, with vt away from vmid at the lock point
        self.ed = np.zeros(size)
        if "vtr" in self.states and params.track_drive_v:
            augmented = np.zeros((size + 1, size + 1))
            augmented[:size, :size] = a
            augmented[self.states["vtr"], size] = params.track_gm * params.track_drive_v / params.track_c
            self.ed = expm(augmented * self.period)[:size, size]

        # close the loop on the sampled feedback phase
        self.out = np.zeros(size)
        self.out[self.states["theta"]] = 1.0
        self.acl = self.ad - np.outer(self.bd, self.out)
        self.stable = bool(np.max(np.abs(np.linalg.eigvals(self.acl))) < 1.0)

    def _check(self):
        p = self.params
        _positive("kpd", p.kpd)
        _positive("pd_pole_hz", p.pd_pole_hz, infinite=True)
        _positive("gm", p.gm)
        _positive("rout", p.rout, infinite=True)
        _positive("c1", p.c1, zero=True)
        _positive("c2", p.c2)
        _positive("c3", p.c3, zero=True)
        if p.c1 > 0:
            _positive("r1", p.r1)
        if p.c3 > 0:
            _positive("r3", p.r3)
        _positive("kvco", p.kvco)
        _positive("fref", p.fref)
        _positive("kvtr", p.kvtr, zero=True)
        if isinstance(p.n, bool) or not isinstance(p.n, (int, np.integer)) or p.n < 1:
            raise ModelError(f"n must be a whole number of at least 1, not {p.n!r}")
        if p.kvtr > 0:
            _positive("track_gm", p.track_gm)
            _positive("track_c", p.track_c)
        drive = p.track_drive_v
        if isinstance(drive, bool) or not isinstance(drive, (int, float, np.floating, np.integer)) or not math.isfinite(drive):
            raise ModelError(f"track_drive_v must be a finite number of volts, not {drive!r}")

    def _continuous(self):
        """State matrix and input vector, with the phase error in radians as the input."""
        p = self.params
        names = []
        if math.isfinite(p.pd_pole_hz):
            names.append("vpd")
        names.append("vc")
        if p.c1 > 0:
            names.append("v1")
        if p.c3 > 0:
            names.append("vt")
        if p.kvtr > 0:
            names.append("vtr")
        names.append("theta")
        index = {name: position for position, name in enumerate(names)}
        a = np.zeros((len(names), len(names)))
        b = np.zeros(len(names))
        vc = index["vc"]
        vt = index.get("vt", vc)

        # add the detector and its output pole
        if "vpd" in index:
            pole = 2 * math.pi * p.pd_pole_hz
            a[index["vpd"], index["vpd"]] = -pole
            b[index["vpd"]] = pole * p.kpd
            a[vc, index["vpd"]] = p.gm / p.c2
        else:
            b[vc] = p.gm * p.kpd / p.c2

        # load vc with rout and C2
        if math.isfinite(p.rout):
            a[vc, vc] -= 1 / (p.rout * p.c2)

        # add the R1-C1 branch
        if "v1" in index:
            v1 = index["v1"]
            a[vc, vc] -= 1 / (p.r1 * p.c2)
            a[vc, v1] += 1 / (p.r1 * p.c2)
            a[v1, vc] = 1 / (p.r1 * p.c1)
            a[v1, v1] = -1 / (p.r1 * p.c1)

        # add the third pole R3-C3
        if "vt" in index:
            a[vc, vc] -= 1 / (p.r3 * p.c2)
            a[vc, vt] += 1 / (p.r3 * p.c2)
            a[vt, vc] = 1 / (p.r3 * p.c3)
            a[vt, vt] = -1 / (p.r3 * p.c3)

        # drive the ring phase from vt and vtr
        theta = index["theta"]
        a[theta, vt] = 2 * math.pi * p.kvco / p.n
        if "vtr" in index:
            a[index["vtr"], vt] = p.track_gm / p.track_c
            a[theta, index["vtr"]] = 2 * math.pi * p.kvtr / p.n
        return index, a, b

    def closed_loop(self, frequency):
        """Feedback phase over reference phase on the unit circle at the given frequencies.

        An unstable loop still gives its response on the unit circle, so check stable before you read it.
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        z = np.exp(2j * math.pi * frequency * self.period)
        size = len(self.acl)
        values = [self.out @ np.linalg.solve(point * np.eye(size) - self.acl, self.bd) for point in z]
        return np.asarray(values)

    def frequencies(self, points=3000):
        return np.logspace(math.log10(self.params.fref * 1e-5), math.log10(self.params.fref / 2), points)

    def bandwidth_hz(self):
        grid = self.frequencies()
        return bandwidth_hz(grid, np.abs(self.closed_loop(grid)))

    def peaking_db(self):
        grid = self.frequencies()
        return peaking_db(grid, np.abs(self.closed_loop(grid)))

    def loop_gain(self):
        """Kpd gm R1 Kvco / N in Hz, the figure that the filter was placed for."""
        p = self.params
        return p.kpd * p.gm * p.r1 * p.kvco / p.n

    def start_state(self, filter_v=0.0):
        """State at the step with the filter's capacitors filter_v from the lock point.

        filter_v is one voltage for every capacitor, or a mapping with one for each of vc, v1 and vt.
        """
        names = ("vc", "v1", "vt")
        given = filter_v if isinstance(filter_v, dict) else dict.fromkeys(names, filter_v)
        if set(given) != set(names):
            raise ModelError(f"the filter's start needs vc, v1 and vt, not {', '.join(map(str, given)) or 'nothing'}")
        state = np.zeros(len(self.acl))
        for name in names:
            try:
                offset = float(given[name])
            except (TypeError, ValueError):
                raise ModelError(f"the filter's start must be a number of volts, not {given[name]!r}") from None
            if not math.isfinite(offset):
                raise ModelError(f"the filter's start must be a finite number of volts, not {given[name]!r}")
            if name in self.states:
                state[self.states[name]] = offset
        return state

    def quiet_start_v(self, step_deg):
        """Filter start, from the lock point, at which the step leaves the slowest carried mode still.

        That mode is the R1-C1 one, with a time constant near R1*C1, and a plain step puts a
        tenth or more of itself there, so the loop then takes several of those time constants to
        settle. Started on the other modes alone, it settles in a few bandwidth periods.
        """
        step = math.radians(_finite_step(step_deg))
        size = len(self.acl)
        final = np.linalg.solve(np.eye(size) - self.acl, self.bd * step + self.ed)
        values, vectors, weights = self._modal_weights()
        left = np.linalg.inv(vectors)
        carried = [index for index in range(size) if abs(weights[index]) > 0.01 and abs(values[index]) < 1.0]
        if not carried:
            raise ModelError("no decaying mode carries more than 0.01 of a step")
        slowest = max(carried, key=lambda index: abs(values[index]))
        if abs(values[slowest].imag) > 1e-9:
            raise ModelError("the slowest carried mode rings, and no single filter voltage stills it")
        along = left[slowest] @ self.start_state(1.0)
        if abs(along) < 1e-12:
            raise ModelError("the filter's voltage does not reach the slowest carried mode")
        return float(((left[slowest] @ final) / along).real)

    def step_response(self, step_deg, cycles, filter_v=0.0):
        """Phase error in degrees and every state at each reference edge after a reference step at edge 0.

        filter_v starts the filter's capacitors that far from the lock point.
        """
        step = math.radians(_finite_step(step_deg))
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
            raise ModelError(f"cycles must be a whole number of at least 1, not {cycles!r}")
        state = self.start_state(filter_v)
        trace = np.zeros((cycles, len(self.acl)))
        errors = np.zeros(cycles)
        for cycle in range(cycles):
            trace[cycle] = state
            errors[cycle] = step - self.out @ state
            state = self.acl @ state + self.bd * step + self.ed
        found = {name: trace[:, position] for name, position in self.states.items()}
        if "vt" not in found:
            found["vt"] = found["vc"]
        found["error_deg"] = np.degrees(errors)
        return found

    def step_errors(self, step_deg, cycles, filter_v=0.0):
        """Phase error in degrees, positive with the feedback late, at each cycle after a reference step."""
        return self.step_response(step_deg, cycles, filter_v)["error_deg"]

    def _modal_weights(self):
        """Eigenvalues and eigenvectors of the closed loop, and each mode's share of a phase-error step."""
        values, vectors = np.linalg.eig(self.acl)
        return values, vectors, (self.out @ vectors) * np.linalg.solve(vectors, self.bd) / (1 - values)

    def modes(self):
        """(time constant in s, share of a phase-error step) of each closed-loop mode, a complex pair once."""
        values, _, weights = self._modal_weights()
        found = []
        for value, weight in zip(values, weights):
            if value.imag < -1e-12 * abs(value):
                continue
            share = abs(weight) * (2 if value.imag > 1e-12 * abs(value) else 1)
            # a mode that never decays gets an infinite time constant
            if abs(value) >= 1.0:
                tau = math.inf
            else:
                tau = 0.0 if abs(value) == 0 else -self.period / math.log(abs(value))
            found.append((tau, float(share)))
        return found

    def slowest_tau_s(self, share=0.01):
        """Slowest closed-loop time constant among the modes that carry more than share of a step."""
        _positive("share", share)
        carried = [tau for tau, weight in self.modes() if weight > share]
        if not carried:
            raise ModelError(f"no mode carries more than {share} of a step")
        return max(carried)


def _finite_step(step_deg):
    try:
        step = float(step_deg)
    except (TypeError, ValueError):
        raise ModelError(f"the step must be a number of degrees, not {step_deg!r}") from None
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"the step must be a finite, non-zero number of degrees, not {step_deg!r}")
    return step


def _response(frequency, magnitude):
    try:
        frequency = np.asarray(frequency, dtype=float)
        magnitude = np.asarray(magnitude, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a response must be two lists of numbers") from None
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ModelError(f"a response needs two equal lists of at least two points ({frequency.shape}, {magnitude.shape})")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ModelError("the response holds a value that is not a number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies must be positive and rise")
    if np.any(magnitude < 0):
        raise ModelError("a magnitude is negative")
    return frequency, magnitude


def bandwidth_hz(frequency, magnitude):
    """-3 dB frequency of a closed-loop magnitude: the first fall below 1/sqrt(2) going up in frequency."""
    frequency, magnitude = _response(frequency, magnitude)
    if magnitude[0] < HALF_POWER:
        raise ModelError("the response starts below -3 dB, so it is no closed-loop low-pass")
    below = np.nonzero(magnitude < HALF_POWER)[0]
    if below.size == 0:
        raise ModelError("the response never falls 3 dB inside the frequencies given")
    edge = below[0]

    # interpolate in dB against log frequency
    level = 20 * np.log10(np.maximum(magnitude[edge - 1:edge + 1], 1e-300))
    share = (20 * math.log10(HALF_POWER) - level[0]) / (level[1] - level[0])
    span = np.log10(frequency[edge - 1:edge + 1])
    return float(10 ** (span[0] + share * (span[1] - span[0])))


def peaking_db(frequency, magnitude):
    """Largest magnitude in dB, or 0 where the response never rises above 0 dB."""
    _, magnitude = _response(frequency, magnitude)
    top = float(magnitude.max())
    return max(0.0, 20 * math.log10(top)) if top > 0 else 0.0


def _errors(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"the {name} response is not a list of numbers") from None
    if values.ndim != 1:
        raise ModelError(f"the {name} response must be one list of errors, not of shape {values.shape}")
    if values.size == 0:
        raise ModelError(f"the {name} response is empty")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the {name} response holds a value that is not a number")
    return values


def compare_steps(model_errors, run_errors, step_deg, release=(0, 0), settle_cycles=SETTLE_CYCLES):
    """Largest difference of two step responses as a percent of the step.

    Each response is cut at its release cycle (release gives the index in the model's and in the
    run's list), and its settled value, the mean of its last settle_cycles errors, is taken off.
    """
    step = _finite_step(step_deg)
    model = _errors(model_errors, "model")
    run = _errors(run_errors, "run")
    try:
        model_start, run_start = (int(value) for value in release)
    except (TypeError, ValueError):
        raise ModelError(f"release must give two cycle indices, not {release!r}") from None
    if not (0 <= model_start < model.size and 0 <= run_start < run.size):
        raise ModelError(f"the release cycles {release} lie outside the responses")

    # align at the release
    model = model[model_start:]
    run = run[run_start:]
    if model.size != run.size:
        raise ModelError(f"the responses hold {model.size} and {run.size} cycles after the release")
    if model.size <= settle_cycles:
        raise ModelError(f"{model.size} cycles after the release leave nothing before the last {settle_cycles}")

    # remove each settled value
    model = model - model[-settle_cycles:].mean()
    run = run - run[-settle_cycles:].mean()
    return float(100 * np.max(np.abs(model - run)) / abs(step))


def flags(point, measured):
    """A line for every figure of an operating point that lies outside the range it was measured over."""
    found = []
    for name, value in point.items():
        if name not in measured:
            raise ModelError(f"{name} has no measured range to check it against")
        low, high = measured[name]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(value) or not low <= value <= high:
            found.append(f"{name} = {value:.4g} lies outside the measured {low:.4g} to {high:.4g}")
    return found
