"""Reference spur from filter ripple"""

import math

import numpy as np

from .measure import MeasureError, _checked

# points a period on the uniform grid
GRID = 256
# fewest source points a period, below which a tone can't be read
SPARSE = 8


def tone_amplitude(time, wave, frequency, cycles, harmonic=1):
    """Peak amplitude of a harmonic of a wave that repeats at frequency, over its last whole cycles.

    A straight drift, such as a filter that is still charging, is taken out first: the means of
    the first and the last period of a periodic wave are equal, so their difference over the
    time between them is the drift's slope.
    """
    time, wave = _checked(time, wave)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"tone frequency {frequency!r} is not a positive number")
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError(f"a tone needs at least two whole cycles, not {cycles!r}")
    if int(harmonic) != harmonic or harmonic < 1:
        raise MeasureError(f"harmonic {harmonic!r} is not a whole number from 1")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise at every point")

    # take the last whole cycles
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"the waveform spans {time[-1] - time[0]:.4g} s, short of {cycles} cycles at {frequency:.4g} Hz")
    inside = np.count_nonzero(time >= start)
    if inside < SPARSE * cycles:
        raise MeasureError(f"only {inside} points in {cycles} cycles, too few to read a tone")
    grid = start + period * np.arange(GRID * cycles) / GRID
    values = np.interp(grid, time, wave)

    # remove the drift between the first and the last period
    first, last = values[:GRID].mean(), values[-GRID:].mean()
    slope = (last - first) / ((cycles - 1) * period)
    values = values - slope * (grid - grid[0])

    # project onto the tone
    phase = 2 * np.pi * harmonic * frequency * (grid - grid[0])
    in_phase = 2 * np.mean(values * np.cos(phase))
    quadrature = 2 * np.mean(values * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def spur_dbc(kvco, amplitude, offset):
    """Sideband level in dBc of a tone of amplitude (V) at offset (Hz) on a tuning gain kvco (Hz/V).

    Narrow-band FM: a ripple A at f moves the oscillator by kvco*A, so each sideband sits at
    kvco*A/(2 f) of the carrier.
    """
    for name, number in (("kvco", kvco), ("amplitude", amplitude), ("offset", offset)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"{name} {number!r} is not a positive number")
    return 20 * math.log10(kvco * amplitude / (2 * offset))


def zero_phase(phases, currents):
    """Phase at which a mean current rises through zero, and the slope there, from two or more held phases.

    The loop holds only where the current rises with the divider's lag, so of the adjacent held
    phases whose currents rise through zero, the pair nearest zero degrees is used; without such a
    pair, the line through the two phases of smallest current is solved for zero.
    """
    if len(phases) != len(currents) or len(phases) < 2:
        raise MeasureError(f"a lock phase needs two or more held phases with a current each, not {len(phases)} "
                           f"phases and {len(currents)} currents")
    points = [(float(phase), float(current)) for phase, current in zip(phases, currents)]
    if not all(math.isfinite(phase) and math.isfinite(current) for phase, current in points):
        raise MeasureError(f"held phases {phases} and currents {currents} are not all numbers")
    if len({phase for phase, _ in points}) != len(points):
        raise MeasureError(f"held phases {phases} repeat")
    points.sort()
    rising = [(first, second) for first, second in zip(points, points[1:]) if first[1] <= 0 <= second[1]
              and second[1] > first[1]]
    if rising:
        (low, low_current), (high, high_current) = min(rising, key=lambda pair: min(abs(pair[0][0]), abs(pair[1][0])))
    else:
        (low, low_current), (high, high_current) = sorted(sorted(points, key=lambda point: abs(point[1]))[:2])
    slope = (high_current - low_current) / (high - low)
    if slope == 0:
        raise MeasureError(f"the mean current does not move between {low:g} and {high:g} degrees")
    return low - low_current / slope, slope


def residual_phase(current, slope):
    """Degrees by which a lock phase misses, from the mean current left there and the slope in A per degree."""
    if current is None or slope is None or not (math.isfinite(current) and math.isfinite(slope)) or slope == 0:
        raise MeasureError(f"a residual needs a mean current and a slope, not {current!r} and {slope!r}")
    return current / slope


def largest_size(values):
    """The largest magnitude of a list of signed figures."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no largest size of {values}")
    return max(abs(value) for value in values)


def flat_count(readings):
    """Calibrations whose readings are equal at every code, from one {code: reading} per calibration."""
    if not readings or any(not each for each in readings):
        raise MeasureError("a flat count needs the readings of every calibration")
    return sum(len(set(each.values())) == 1 for each in readings)
