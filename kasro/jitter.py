"""Phase noise and jitter estimate"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e8)
FOM_OFFSET_HZ = 10e6
CLOSE_OFFSET_HZ = 1e6
GRID_POINTS = 601
RING = "ring"
REFERENCE = "reference"
BUDGET = "budget"
# A kick's phase step is read from the edges this many cycles after it, once the stage swing has recovered.
SETTLE_CYCLES = 3


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


class JitterError(ValueError):
    """Input that the estimate can't use."""


def _numbers(values, name, size=None):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise JitterError(f"{name} must be one non-empty list, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{name} holds a value that is not a finite number")
    if size is not None and values.size != size:
        raise JitterError(f"{name} holds {values.size} values where {size} were expected")
    return values


def _rising(edges, name):
    edges = _numbers(edges, name)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise JitterError(f"{name} must hold at least two edges in rising order")
    return edges


# impulse sensitivity

def kick_phases(kicks, node_edges):
    """Place of each kick in the cycle, from 0 to 1 after the kicked node's last rising edge."""
    kicks = _numbers(kicks, "the kick times")
    node_edges = _rising(node_edges, "the node's edges")
    before = np.searchsorted(node_edges, kicks) - 1
    if np.any(before < 0) or np.any(before + 1 >= node_edges.size):
        raise JitterError("a kick lies outside the node's edges")
    period = node_edges[before + 1] - node_edges[before]
    return (kicks - node_edges[before]) / period


def phase_steps(kicks, reference, kicked, settle=SETTLE_CYCLES):
    """Phase step in radians that each kick gives, from the output edges of an unkicked and a kicked run.

    The time shift of the kicked run's edges is read as its mean over the edges that lie at least
    settle cycles after one kick and before the next, and each kick's step is the change of that
    shift across it. A kick that advances the edges gives a positive step.
    """
    kicks = _rising(kicks, "the kick times") if np.size(kicks) > 1 else _numbers(kicks, "the kick times")
    reference = _rising(reference, "the unkicked run's edges")
    kicked = _rising(kicked, "the kicked run's edges")
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise JitterError(f"the two runs hold {reference.size} and {kicked.size} edges, so they can't be paired")
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    if np.max(np.abs(kicked - reference)) > 0.25 * period:
        raise JitterError("the kicked run's edges moved by more than a quarter cycle, so the kicks are too large")
    shift = kicked - reference

    # read the settled shift between kicks
    bounds = np.concatenate([[reference[0] - period], kicks, [reference[-1] + period]])
    levels = []
    for index in range(bounds.size - 1):
        start = bounds[index] + (settle * period if index > 0 else 0.0)
        inside = (reference > start) & (reference < bounds[index + 1])
        if inside.sum() < 1:
            raise JitterError(f"no settled edge lies between kick {index} and the next, so the kicks are too close")
        levels.append(shift[inside].mean())
    levels = np.array(levels)
    return -2 * math.pi * np.diff(levels) / period, period


def impulse_sensitivity(kicks, charge, node_edges, reference, kicked, settle=SETTLE_CYCLES):
    """Phases of the kicks in the cycle and the phase step per coulomb of each, sorted by phase."""
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise JitterError(f"the kick charge must be a finite, non-zero number of coulombs, not {charge!r}")
    phases = kick_phases(kicks, node_edges)
    steps, period = phase_steps(kicks, reference, kicked, settle)
    order = np.argsort(phases)
    return phases[order], steps[order] / charge, period


def isf_figures(phases, sensitivity, qmax):
    """Gamma_rms and Gamma_dc of a sampled ISF, with sensitivity in rad/C and qmax in C."""
    phases = _numbers(phases, "the phases")
    sensitivity = _numbers(sensitivity, "the sensitivity", phases.size)
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise JitterError("the phases must rise from 0 to under 1")
    gamma = sensitivity * qmax
    weights = cycle_weights(phases)
    return {"gamma_rms": float(math.sqrt(np.sum(weights * gamma ** 2))), "gamma_dc": float(np.sum(weights * gamma)),
            "gamma_max": float(np.max(np.abs(gamma)))}


def cycle_weights(phases):
    """Share of the cycle that each sample stands for, half the way to each neighbour, wrapped."""
    phases = _numbers(phases, "the phases")
    if phases.size == 1:
        return np.ones(1)
    ahead = np.roll(phases, -1) - phases
    ahead[-1] += 1.0
    behind = phases - np.roll(phases, 1)
    behind[0] += 1.0
    return 0.5 * (ahead + behind)


def sample_isf(phases, sensitivity, points):
    """The ISF read at other phases of the cycle, linear and periodic between the kicks."""
    phases = _numbers(phases, "the phases")
    sensitivity = _numbers(sensitivity, "the sensitivity", phases.size)
    return np.interp(np.asarray(points, dtype=float) % 1.0, phases, sensitivity, period=1.0)


# stage sources

def stage_coefficients(sensitivity, white, flicker, weights=None):
    """Phase-noise coefficients of one cyclostationary source into one node.

    sensitivity is the ISF in rad/C at K points of the cycle, white the source's white current
    PSD (A^2/Hz) into the node at those points, and flicker its 1/f PSD times frequency (A^2).
    Returns (a2, a3) of S_phi(f) = a2/f^2 + a3/f^3 in rad^2/Hz, single-sided.
    """
    sensitivity = _numbers(sensitivity, "the sensitivity")
    white = _numbers(white, "the white noise", sensitivity.size)
    flicker = _numbers(flicker, "the flicker noise", sensitivity.size)
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterError("a noise density is negative")
    weights = np.full(sensitivity.size, 1 / sensitivity.size) if weights is None else _numbers(weights, "the weights",
                                                                                                sensitivity.size)
    # The white part is rectified over the whole cycle, while a flicker source only enters through the ISF's mean
    # weighted by its own envelope, because its spectrum has no content near the harmonics.
    a2 = float(np.sum(weights * sensitivity ** 2 * white)) / (2 * math.pi) ** 2
    a3 = float(np.sum(weights * sensitivity * np.sqrt(flicker)) ** 2) / (2 * math.pi) ** 2
    return a2, a3


# sources and their transfer

@dataclasses.dataclass
class Source:
    name: str
    kind: str                 # RING, REFERENCE or BUDGET
    spectrum: object = None   # S_phi in rad^2/Hz on the grid, at the ring (RING) or at the reference (REFERENCE)
    flicker: object = None    # the part of spectrum that comes from 1/f generators, for the corner
    budget_ps: float = 0.0    # BUDGET only: rms jitter taken from the budget


def grid(points=GRID_POINTS, band=BAND_HZ):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def check_sources(sources, frequency):
    names = set()
    for source in sources:
        if source.name in names:
            raise JitterError(f"the source {source.name!r} is given twice")
        names.add(source.name)
        if source.kind == BUDGET:
            if not (math.isfinite(source.budget_ps) and source.budget_ps >= 0):
                raise JitterError(f"{source.name}: budget {source.budget_ps!r} ps is not usable")
            continue
        if source.kind not in (RING, REFERENCE):
            raise JitterError(f"{source.name}: unknown kind {source.kind!r}")
        spectrum = _numbers(source.spectrum, f"the spectrum of {source.name}", frequency.size)
        if np.any(spectrum < 0):
            raise JitterError(f"{source.name}: the spectrum is negative somewhere")


def output_spectra(sources, frequency, closed_loop, ratio):
    """Each source's phase noise at the output in rad^2/Hz: the ring's through 1 - H, the reference's through N H."""
    frequency = _numbers(frequency, "the frequencies")
    closed_loop = np.asarray(closed_loop, dtype=complex)
    if closed_loop.shape != frequency.shape or not np.all(np.isfinite(closed_loop)):
        raise JitterError("the closed-loop response does not match the frequencies")
    check_sources(sources, frequency)
    found = {}
    for source in sources:
        if source.kind == RING:
            found[source.name] = np.asarray(source.spectrum, dtype=float) * np.abs(1 - closed_loop) ** 2
        elif source.kind == REFERENCE:
            found[source.name] = np.asarray(source.spectrum, dtype=float) * np.abs(ratio * closed_loop) ** 2
    return found


def integrate(frequency, spectrum):
    """Integral of a spectrum over its frequencies, trapezoidal in log frequency."""
    frequency = _numbers(frequency, "the frequencies")
    spectrum = _numbers(spectrum, "the spectrum", frequency.size)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise JitterError("the frequencies must be positive and rise")
    return float(_trapezoid(spectrum * frequency, np.log(frequency)))


def jitter_ps(frequency, spectrum, carrier_hz):
    """rms jitter in ps of a single-sided phase-noise spectrum S_phi in rad^2/Hz."""
    if not (math.isfinite(carrier_hz) and carrier_hz > 0):
        raise JitterError(f"the carrier {carrier_hz!r} Hz is not usable")
    return 1e12 * math.sqrt(integrate(frequency, spectrum)) / (2 * math.pi * carrier_hz)


def breakdown(sources, frequency, closed_loop, ratio, carrier_hz):
    """Each source's rms jitter in ps at the output, and their root sum of squares."""
    shaped = output_spectra(sources, frequency, closed_loop, ratio)
    shares = {}
    for source in sources:
        if source.kind == BUDGET:
            shares[source.name] = float(source.budget_ps)
        else:
            shares[source.name] = jitter_ps(frequency, shaped[source.name], carrier_hz)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares, shaped


def worst(estimates):
    """The estimate with the largest total, from a mapping of label to (total, ...)."""
    if not estimates:
        raise JitterError("no estimate to pick from")
    totals = {}
    for label, entry in estimates.items():
        total = entry[0] if isinstance(entry, (tuple, list)) else entry
        if not isinstance(total, (int, float)) or isinstance(total, bool) or not math.isfinite(total):
            raise JitterError(f"the estimate at {label} is {total!r}, not a number")
        totals[label] = total
    return max(totals, key=totals.get)


# ring figures

def phase_noise_dbc(spectrum):
    """L(f) in dBc/Hz from a single-sided S_phi in rad^2/Hz."""
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum <= 0):
        raise JitterError("a phase-noise density is zero or negative, so it has no level in dBc")
    return 10 * np.log10(spectrum / 2)


def at_offset(frequency, spectrum, offset):
    frequency = _numbers(frequency, "the frequencies")
    spectrum = _numbers(spectrum, "the spectrum", frequency.size)
    if not frequency[0] <= offset <= frequency[-1]:
        raise JitterError(f"{offset:g} Hz lies outside the frequencies given")
    return float(np.exp(np.interp(math.log(offset), np.log(frequency), np.log(spectrum))))


def fom_db(level_dbc, offset_hz, carrier_hz, power_w):
    """FoM = L(offset) - 20 log(carrier / offset) + 10 log(P / 1 mW)."""
    if not (power_w > 0 and offset_hz > 0 and carrier_hz > 0):
        raise JitterError("the FoM needs a positive power, offset and carrier")
    return level_dbc - 20 * math.log10(carrier_hz / offset_hz) + 10 * math.log10(power_w / 1e-3)


def flicker_corner_hz(frequency, total, flicker):
    """Lowest frequency at which the 1/f part falls to the rest of the spectrum, interpolated in log frequency."""
    frequency = _numbers(frequency, "the frequencies")
    total = _numbers(total, "the spectrum", frequency.size)
    flicker = _numbers(flicker, "the flicker part", frequency.size)
    rest = total - flicker
    if np.any(rest <= 0) or np.any(flicker < 0):
        raise JitterError("the flicker part is not a share of the spectrum")
    ratio = np.log(np.maximum(flicker, 1e-300) / rest)
    below = np.nonzero(ratio <= 0)[0]
    if below.size == 0:
        raise JitterError("the flicker part stays above the rest over the whole grid")
    edge = below[0]
    if edge == 0:
        return float(frequency[0])
    share = ratio[edge - 1] / (ratio[edge - 1] - ratio[edge])
    span = np.log(frequency[edge - 1:edge + 1])
    return float(np.exp(span[0] + share * (span[1] - span[0])))


# other sources

def resistor_current_psd(resistance, capacitance, frequency, temperature_c):
    """Noise current of a resistor in series with a capacitor, as seen at the node it hangs from, in A^2/Hz."""
    frequency = _numbers(frequency, "the frequencies")
    omega = 2 * math.pi * frequency
    impedance = resistance + 1 / (1j * omega * capacitance)
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance / np.abs(impedance) ** 2


def fm_to_phase(frequency, fm_psd):
    """S_phi in rad^2/Hz from a frequency-noise PSD in Hz^2/Hz."""
    frequency = _numbers(frequency, "the frequencies")
    return _numbers(fm_psd, "the frequency noise", frequency.size) / frequency ** 2
