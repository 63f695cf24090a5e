"""Ring band choice"""

import numpy as np

from . import measure

BANDS = 32
WINDOW = (0.20, 0.50)
TARGET_HZ = 8e9
# Band 0 at the window's centre and the period each code adds, as a share of band 0's, both at tt
NOMINAL_TOP_HZ = 9.6e9
CODE_STEP = 0.034


def vt_at(sweep, target):
    """Tuning voltage inside the window where the band runs at target, or None."""
    voltages = np.linspace(*WINDOW, 601)
    rates = sweep.frequency(voltages)
    if np.any(np.diff(rates) <= 0) or not rates[0] <= target <= rates[-1]:
        return None
    return float(np.interp(target, rates, voltages))


def choose_band(bands, target, first=0):
    """The band holding target nearest the window centre, searched from band first up.

    Frequency falls as the band code rises, so a slower target never needs a lower code. The
    bank adds equal capacitors, so the period at the centre is close to linear in the code. Each
    code is guessed by a straight line through the nearest codes known on either side, until two
    adjacent swept codes bracket the target. The up ramps of the outermost bands (the anchors of
    bands, when it has them) count as known until a sweep brackets the target, and without them
    the first code comes from the nominal law.
    """
    centre = 0.5 * sum(WINDOW)
    wanted = 1.0 / target
    periods = {}
    anchors = dict(getattr(bands, "anchors", {}))

    def period(band):
        if band not in periods:
            periods[band] = 1.0 / float(bands(band).frequency(centre))
        return periods[band]

    def guess(below, above):
        # interpolate between the bracketing codes, else between the nearest codes known on each side
        known = periods
        if below is not None and above is not None:
            pair = (below, above)
        else:
            known = anchors | periods
            faster = [band for band in known if known[band] <= wanted]
            slower = [band for band in known if known[band] > wanted]
            if anchors and faster and slower:
                pair = (max(faster, key=known.get), min(slower, key=known.get))
            else:
                known = periods
                pair = sorted(periods, key=lambda band: abs(periods[band] - wanted))[:2]
        if len(pair) == 2 and known[pair[1]] != known[pair[0]]:
            slope = (pair[1] - pair[0]) / (known[pair[1]] - known[pair[0]])
            return pair[0] + (wanted - known[pair[0]]) * slope
        if len(pair) == 1:
            return pair[0] + (wanted / periods[pair[0]] - 1) * (1 / CODE_STEP + pair[0])
        return (wanted * NOMINAL_TOP_HZ - 1) / CODE_STEP

    # start from the first code when an earlier target has swept it
    low = high = None
    if first > 0:
        if period(first) <= wanted:
            low = first
        else:
            high = first

    # sweep until the slowest code at or above the target is known
    for _ in range(BANDS):
        if low is not None and (low == BANDS - 1 or high == low + 1):
            break
        if high == first:
            low = first
            break
        floor = first if low is None else low + 1
        ceiling = BANDS - 1 if high is None else high - 1
        band = min(max(int(round(guess(low, high))), floor), ceiling)
        if period(band) <= wanted:
            low = band
        else:
            high = band
    found = []
    for band in (low, low + 1):
        if band < BANDS:
            voltage = vt_at(bands(band), target)
            if voltage is not None:
                found.append((abs(voltage - centre), band, voltage))
    if not found:
        raise measure.MeasureError(f"no band holds {target / 1e9:.3f} GHz inside the control window")
    _, band, voltage = min(found)
    return band, voltage


def lock_point(sweep):
    """Tuning voltage at which a band's curve gives the target, or None outside the control window.

    Only the window is read, because at ss_hot a band's curve can bend over near 0.6 V, where
    the tuning device leaves saturation.
    """
    grid = np.linspace(*WINDOW, 501)
    rates = sweep.frequency(grid)
    if np.any(np.diff(rates) <= 0):
        raise measure.MeasureError(f"band {sweep.band} does not rise in frequency across the control window")
    if not rates[0] <= TARGET_HZ <= rates[-1]:
        return None
    return float(np.interp(TARGET_HZ, rates, grid))


def lock_band(sweep_of, corner_name):
    """The band whose 8 GHz point lies nearest the window's centre, with its sweep and that point.

    sweep_of(band) measures one band and returns an object with frequency(voltage) and steps.
    """
    seen = {}

    def at(band):
        if band not in seen:
            print(f"sweeping band {band} at {corner_name}", flush=True)
            seen[band] = sweep_of(band)
        return seen[band]

    try:
        band, _ = choose_band(at, TARGET_HZ)
    except measure.MeasureError:
        raise measure.MeasureError(f"no band reaches 8 GHz within {WINDOW} V") from None
    point = lock_point(at(band))
    if point is None:
        raise measure.MeasureError(f"band {band} does not reach 8 GHz within {WINDOW} V")
    return at(band), point, sum(each.steps for each in seen.values())
