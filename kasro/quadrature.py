"""Quadrature and retiming readers"""

import numpy as np

from .measure import MeasureError

# A period may differ from the one expected by this share before the edges count as missing or extra.
PERIOD_TOLERANCE = 0.01
# A spacing this far from 90 degrees is a swapped or inverted pair, not an error to be measured.
SPACING_LIMIT_DEG = 45.0


def edge_times(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{name} edges must be a flat list of times")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} edges hold a value that is not a number")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} edges do not rise in time")
    return times


def iq_error_deg(in_phase, quadrature, period):
    """Spacing of each in-phase edge to the next quadrature edge, less 90 degrees.

    Both lists hold edges of one polarity. Every in-phase edge but the last must be followed by
    exactly one quadrature edge within a period, and the in-phase edges must be one period apart.
    """
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"the output period {period!r} is not a positive time")
    first = edge_times(in_phase, "in-phase")
    second = edge_times(quadrature, "quadrature")
    if first.size < 2:
        raise MeasureError(f"{first.size} in-phase edges, at least two are needed")

    # check the in-phase period
    spacing = np.diff(first) / period
    if np.any(np.abs(spacing - 1) > PERIOD_TOLERANCE):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise MeasureError(f"in-phase edges {worst:.3f} periods apart, so an edge is missing or extra")

    # pair each in-phase edge with the quadrature edges that follow it
    errors = []
    for start, stop in zip(first[:-1], first[1:]):
        inside = second[(second >= start) & (second < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} quadrature edges in the period from {start:.6g} s, not one")
        errors.append(360.0 * (inside[0] - start) / period - 90.0)
    errors = np.array(errors)
    if np.any(np.abs(errors) > SPACING_LIMIT_DEG):
        worst = errors[np.argmax(np.abs(errors))]
        raise MeasureError(f"quadrature spacing {worst + 90:.1f} degrees, so the pair is swapped or inverted")
    return errors


def retiming_margins(data, clock):
    """Smallest setup and hold of data changes against the sampling clock edges, in seconds.

    Setup runs from a change to the next clock edge, and hold from the clock edge before it.
    Changes outside the clock edges are left out.
    """
    changes = edge_times(data, "data")
    edges = edge_times(clock, "clock")
    if edges.size < 2:
        raise MeasureError(f"{edges.size} clock edges, at least two are needed")
    inside = changes[(changes > edges[0]) & (changes < edges[-1])]
    if inside.size == 0:
        raise MeasureError("no data change falls between two clock edges")
    after = np.searchsorted(edges, inside, side="right")
    setup = edges[after] - inside
    hold = inside - edges[after - 1]
    return float(setup.min()), float(hold.min())


def iq_window_deg(in_rise, in_fall, quad_rise, quad_fall, period, count=2):
    """I/Q error of each in-phase edge in one window, by polarity, in degrees.

    The in-phase edges of both polarities must alternate half a period apart from the first of
    them on, and at least count of them are needed. Each is followed by exactly one quadrature edge
    of its own polarity before the next in-phase edge. The last may have none when the window ends
    first, and then only its spacing is checked. Every polarity must give at least one error.
    """
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"the output period {period!r} is not a positive time")
    rises = edge_times(in_rise, "in-phase rising")
    falls = edge_times(in_fall, "in-phase falling")
    quadrature = {"rise": edge_times(quad_rise, "quadrature rising"), "fall": edge_times(quad_fall, "quadrature falling")}

    # merge the in-phase edges and check that they alternate
    order = np.argsort(np.concatenate([rises, falls]), kind="stable")
    times = np.concatenate([rises, falls])[order]
    kinds = np.array(["rise"] * rises.size + ["fall"] * falls.size)[order]
    if times.size < count:
        raise MeasureError(f"{times.size} in-phase edges, at least {count} are needed")
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("two in-phase edges of one polarity follow each other, so an edge is missing or extra")

    # check the half periods
    spacing = np.diff(times) / period
    if np.any(np.abs(spacing - 0.5) > PERIOD_TOLERANCE):
        worst = spacing[np.argmax(np.abs(spacing - 0.5))]
        raise MeasureError(f"in-phase edges {worst:.3f} periods apart, not half a period, so an edge is missing or extra")

    # pair each in-phase edge with the quadrature edges that follow it
    errors = {"rise": [], "fall": []}
    for index, (start, kind) in enumerate(zip(times, kinds)):
        last = index == times.size - 1
        stop = start + period / 2 if last else times[index + 1]
        edges = quadrature[kind]
        inside = edges[(edges >= start) & (edges < stop)]
        if last and inside.size == 0:
            continue
        if inside.size != 1:
            raise MeasureError(f"{inside.size} quadrature edges in the half period from {start:.6g} s, not one")
        errors[kind].append(360.0 * (inside[0] - start) / period - 90.0)

    # reject swapped pairs and a polarity without an error
    for kind, values in errors.items():
        if not values:
            raise MeasureError(f"no {kind} edge of the quadrature output follows an in-phase edge in the window")
        worst = max(values, key=abs)
        if abs(worst) > SPACING_LIMIT_DEG:
            raise MeasureError(f"quadrature spacing {worst + 90:.1f} degrees, so the pair is swapped or inverted")
    return {kind: np.array(values) for kind, values in errors.items()}
