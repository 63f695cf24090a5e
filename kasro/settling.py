"""Final value of a settling exponential"""

import math

from .measure import MeasureError

# Largest ratio of successive changes that still counts as settling. At 0.8 the remainder after
# the last sample is four times the last change, and a little noise on two small changes would
# swing the estimate far.
LARGEST_RATIO = 0.8


def final_value(samples, tolerance, largest_ratio=LARGEST_RATIO):
    """Where a wave settles, from its last three samples at equal spacing.

    A first-order settling y = A + B exp(-t/tau) changes by the same ratio r = exp(-spacing/tau)
    between each pair of samples, so A lies r/(1 - r) of the last change beyond the last sample.
    A last change so small that even the largest ratio leaves less than tolerance to come counts
    as settled. An earlier fourth sample must lie on the same exponential within tolerance, which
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
    if abs(change) <= flat and abs(next_change) <= flat:
        final = last
        ratio = 0.0
    else:
        ratio = next_change / change if change else math.inf
        if not 0 < ratio <= largest_ratio:
            raise MeasureError(f"samples {', '.join(f'{value:.6g}' for value in values[-3:])} do not settle: "
                               f"their changes {change:+.3g} and {next_change:+.3g} have a ratio of {ratio:.3g}")
        final = last + next_change * ratio / (1 - ratio)

    # check an earlier sample against the same exponential
    if len(values) > 3:
        earlier = values[-4]
        expected = first - change / ratio if ratio else first
        if abs(earlier - expected) > tolerance:
            raise MeasureError(f"sample {earlier:.6g} lies {earlier - expected:+.3g} off the exponential through "
                               f"the last three, so the wave has not reached a single time constant")
    return final
