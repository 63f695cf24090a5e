"""Final value of a settling exponential"""

import math

from .measure import MeasureError

# Largest ratio of successive changes that still counts as settling. envdet's slowest tail at
# ff_cold changed by 0.895 of itself every 8 ns, on a clean exponential.
LARGEST_RATIO = 0.95


def final_value(samples, tolerance, largest_ratio=LARGEST_RATIO):
    """Where a wave settles, from its last three samples at equal spacing.

    A first-order settling y = A + B exp(-t/tau) changes by the same ratio r = exp(-spacing/tau)
    between each pair of samples, so A lies r/(1 - r) of the last change beyond the last sample.
    Changes that do not shrink, but are so small that even the largest ratio would leave less
    than tolerance to come, count as settled. An earlier fourth sample must lie on the same exponential within tolerance, which
    refuses a wave whose faster poles have not died out yet.
    """
    try:
        values = [float(value) for value in samples]
    except (TypeError, ValueError):
        raise MeasureError(f"settling samples {samples!r} are not all numbers") from None
    if len(values) < 3:
        raise MeasureError(f"a settling reading needs three or more samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"settling samples {values} are not all numbers")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"settling tolerance {tolerance!r} is not a positive number")
    if not 0 < largest_ratio < 1:
        raise MeasureError(f"largest ratio {largest_ratio!r} is not between 0 and 1")

    # take the last three samples
    first, middle, last = values[-3:]
    change, next_change = middle - first, last - middle
    flat = tolerance * (1 - largest_ratio) / largest_ratio
    ratio = next_change / change if change else math.inf
    if 0 < ratio <= largest_ratio:
        final = last + next_change * ratio / (1 - ratio)
    elif abs(change) <= flat and abs(next_change) <= flat:
        final = last
        ratio = 0.0
    else:
        raise MeasureError(f"samples {', '.join(f'{value:.6g}' for value in values[-3:])} do not settle: "
                           f"their changes {change:+.3g} and {next_change:+.3g} have a ratio of {ratio:.3g}")

    # check an earlier sample against the same exponential
    if len(values) > 3:
        earlier = values[-4]
        expected = first - change / ratio if ratio else first
        if abs(earlier - expected) > tolerance:
            raise MeasureError(f"sample {earlier:.6g} lies {earlier - expected:+.3g} off the exponential through "
                               f"the last three, so the wave has not reached a single time constant")
    return final
