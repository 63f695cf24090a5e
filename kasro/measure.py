"""Waveform measurements"""

import dataclasses
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked of it."""


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError(f"time and wave differ in shape ({time.shape} and {wave.shape})")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def crossings(time, wave, level, edge="rise"):
    """Times at which wave crosses level, by linear interpolation."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time, wave = _checked(time, wave)
    above = wave >= level
    before, after = above[:-1], above[1:]
    if edge == "rise":
        index = np.nonzero(~before & after)[0]
    elif edge == "fall":
        index = np.nonzero(before & ~after)[0]
    else:
        index = np.nonzero(before != after)[0]
    span = wave[index + 1] - wave[index]
    share = np.where(span != 0, (level - wave[index]) / np.where(span != 0, span, 1), 0.0)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, wave, level, start=None, stop=None):
    """Mean frequency in Hz over the whole cycles between start and stop."""
    edges = crossings(time, wave, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings of {level} V in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(time, wave, level, start=None, stop=None):
    """Share of each period spent above level, averaged over whole cycles, in percent."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    if start is not None:
        rises, falls = rises[rises >= start], falls[falls >= start]
    if stop is not None:
        rises, falls = rises[rises <= stop], falls[falls <= stop]
    if rises.size < 2:
        raise MeasureError("fewer than two rising crossings in the window")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling crossing")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def band_figures(low, high):
    """Range and overlap of a band bank from each band's frequency at the window's two ends.

    low[k] and high[k] are band k's frequencies at the low and the high end of the control
    window, band 0 the fastest. The overlap of two adjacent bands is the frequency range they
    share, as a share of the narrower band's span, and is negative where a gap lies between them.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError("band_figures needs two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a band frequency is not a number")
    if np.any(high <= low):
        raise MeasureError("a band does not rise in frequency across the window")
    span = high - low
    overlaps = []
    for band in range(low.size - 1):
        faster, slower = band, band + 1
        shared = min(high[faster], high[slower]) - max(low[faster], low[slower])
        overlaps.append(100.0 * shared / min(span[faster], span[slower]))
    worst = int(np.argmin(overlaps))
    return {"fmin": float(low.min()), "fmax": float(high.max()), "overlap_min_pct": float(overlaps[worst]),
            "worst_pair": (worst, worst + 1), "overlaps_pct": overlaps}


def average_power(time, current, vdd, start, stop):
    """Mean power in W drawn from a supply whose source current is given (ngspice's sign: negative when it delivers)."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.trapezoid(values, grid)
    return -vdd * charge / (stop - start)


def phase_error_deg(reference_edges, feedback_edges, period):
    """Phase of each reference edge against the nearest feedback edge, in degrees of the period.

    Returns the reference edge times and their errors. Positive means the feedback edge comes
    late, so the loop must speed the ring up.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("the period must be a positive number")
    if reference.ndim != 1 or feedback.ndim != 1 or reference.size == 0 or feedback.size == 0:
        raise MeasureError("phase_error_deg needs edges on both inputs")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not a number")
    errors = np.empty(reference.size)
    for index, edge in enumerate(reference):
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"the reference edge at {edge * 1e9:.3f} ns has no feedback edge within half a period")
        errors[index] = 360.0 * (nearest - edge) / period
    return reference.copy(), errors


def launched_edges(feedback_edges, ring_edges):
    """Feedback edges moved onto the ring edges that launch them, at their median delay.

    A behavioural divider sees a ring crossing only at the next time step, so its edges carry up
    to a step of quantisation that no circuit has. Each feedback edge is replaced by the last ring
    edge before it plus the median delay, which keeps the divider's mean delay and drops the
    quantisation. The delays must agree within half a ring period, or an edge was paired with
    the wrong ring edge.
    """
    feedback = np.asarray(feedback_edges, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if feedback.ndim != 1 or ring.ndim != 1 or feedback.size == 0 or ring.size < 2:
        raise MeasureError("launched_edges needs feedback edges and at least two ring edges")
    if not (np.all(np.isfinite(feedback)) and np.all(np.isfinite(ring))):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(ring) <= 0):
        raise MeasureError("the ring edges must rise in time")
    index = np.searchsorted(ring, feedback, side="right") - 1
    if np.any(index < 0):
        raise MeasureError(f"the feedback edge at {feedback[index < 0][0] * 1e9:.3f} ns comes before every ring edge")
    launch = ring[index]
    delay = feedback - launch
    if np.ptp(delay) > 0.5 * float(np.median(np.diff(ring))):
        raise MeasureError(f"the feedback edges follow their ring edges by {delay.min() * 1e12:.1f} to "
                           f"{delay.max() * 1e12:.1f} ps, more than half a ring period apart")
    return launch + float(np.median(delay))


def settled_at(errors, final, tolerance, cycles):
    """First index from which every later error stays within tolerance of final, if that lasts cycles samples; else None."""
    errors = np.asarray(errors, dtype=float)
    if cycles < 1:
        raise MeasureError("cycles must be at least 1")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not a number")
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if errors.size - first >= cycles else None


def ring_cycles(reference_edges, ring_edges):
    """Ring cycles in each reference cycle, the fractions read between ring edges.

    In lock a ring edge can sit on a reference edge, where a whole count would trade a cycle
    between neighbours on a picosecond of jitter, so the ring's phase is interpolated instead.
    A reference edge that the ring edges do not bracket gives NaN, as a stopped ring does.
    """
    reference = np.asarray(reference_edges, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if reference.ndim != 1 or ring.ndim != 1 or not (np.all(np.isfinite(reference)) and np.all(np.isfinite(ring))):
        raise MeasureError("the edge times must be lists of numbers")
    if ring.size < 2:
        return np.full(max(reference.size - 1, 0), np.nan)
    if np.any(np.diff(ring) <= 0):
        raise MeasureError("the ring edges do not rise in time")
    phase = np.interp(reference, ring, np.arange(ring.size, dtype=float), left=np.nan, right=np.nan)
    return np.diff(phase)


@dataclasses.dataclass
class Settling:
    """Parts of the settled test, with the figures behind each."""

    final: bool
    drift: bool
    count: bool
    window: bool
    final_deg: float
    deviation_deg: float
    drift_deg: float
    counts: list
    vt_low: float
    vt_high: float

    @property
    def locked(self):
        return self.final and self.drift and self.count and self.window

    def parts(self):
        return {"final": self.final, "drift": self.drift, "count": self.count, "window": self.window}


def settled(reference_edges, feedback_edges, ring_edges, time, vt, step_deg, ratio, start,
            cycles=20, share=0.05, drift_share=0.01, window=(0.20, 0.50)):
    """The settled test over the last reference cycles of a run.

    The error must stay within share of the step about its final value (the mean of the last
    cycles errors), the line fitted to those errors must move less than drift_share of the step
    across them, the ring must make ratio cycles, to the nearest whole cycle, in each of those
    reference cycles, and vt must stay inside the window from start to the end of the run.
    """
    reference = np.asarray(reference_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    time, vt = _checked(time, vt)
    if not (math.isfinite(step_deg) and step_deg != 0):
        raise MeasureError("the step must be a non-zero number of degrees")
    if int(ratio) != ratio or ratio < 1 or cycles < 2:
        raise MeasureError("the ratio and the number of cycles must be whole and positive")
    if reference.ndim != 1 or not np.all(np.isfinite(reference)):
        raise MeasureError("the reference edge times must be a list of numbers")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError("the reference edges do not rise in time")
    reference = reference[reference >= start]
    if reference.size < cycles + 1:
        raise MeasureError(f"only {reference.size} reference edges after {start * 1e9:.3f} ns, not {cycles + 1}")
    judged = reference[-cycles - 1:]
    if judged[-1] > time[-1]:
        raise MeasureError("the reference edges run past the end of the waveform")

    # ring cycles in each judged reference cycle
    counts = ring_cycles(judged, ring_edges)
    count = bool(np.all(np.abs(counts - ratio) < 0.5))

    # tuning voltage over the run
    after = time >= start
    vt_low, vt_high = float(np.min(vt[after])), float(np.max(vt[after]))
    inside = window[0] <= vt_low and vt_high <= window[1]

    # error about its final value, and its drift
    # A wrong count leaves the feedback edges unpaired, so the phase parts fail without being read.
    if not count:
        nan = float("nan")
        return Settling(False, False, False, inside, nan, nan, nan, list(counts), vt_low, vt_high)
    edges, errors = phase_error_deg(judged[:-1], feedback_edges, (judged[-1] - judged[0]) / cycles)
    final = float(np.mean(errors))
    deviation = float(np.max(np.abs(errors - final)))
    slope = np.polynomial.polynomial.polyfit(edges - edges[0], errors, 1)[1]
    drift = float(slope * (edges[-1] - edges[0]))
    step = abs(step_deg)
    return Settling(deviation <= share * step, abs(drift) < drift_share * step, True, inside,
                    final, deviation, drift, list(counts), vt_low, vt_high)


def loop_margin(frequency_hz, loop_gain):
    """Crossover frequency and phase margin in degrees of a loop gain sampled on a rising grid.

    The crossover is the first point where the gain's magnitude falls through 1, interpolated on a
    log scale, and the phase is unwrapped from the lowest frequency. A negative-feedback loop's
    gain is given without its sign, so an integrator alone has 90 degrees of margin.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.size < 2 or loop_gain.shape != frequency_hz.shape:
        raise MeasureError("the loop gain needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("a frequency or a loop gain is not a number")
    if np.any(frequency_hz <= 0) or np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    magnitude = np.log(np.maximum(np.abs(loop_gain), 1e-300))
    phase = np.unwrap(np.angle(loop_gain))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or falls.size == 0:
        raise MeasureError("the loop gain does not fall through 1 inside the grid")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log(frequency_hz[index:index + 2])
    crossover = math.exp(logs[0] + share * (logs[1] - logs[0]))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, 180.0 + math.degrees(angle)
