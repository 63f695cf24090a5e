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
