"""Loop response cases"""

import math

import pytest

from kasro.loopfilter import Filter, Loop, place


def second_order(zeta, natural_hz, n=32, kvco=1.5e9, gm=100e-6, kpd=0.1):
    """A type-II loop with no extra pole, sized for a damping and natural frequency."""
    omega = 2 * math.pi * natural_hz
    gain = kpd * gm * 2 * math.pi * kvco / n
    c1 = gain / omega ** 2
    r1 = 2 * zeta * omega / gain
    return Loop(kpd, gm, kvco, n, Filter(r1, c1, 0.0, 1e-3, 1e-21))


def test_damped_loop_peaks_2_1_db():
    figures = second_order(1 / math.sqrt(2), 5e6).figures()
    assert figures["peaking_db"] == pytest.approx(2.1, abs=0.05)


def test_bandwidth_of_a_known_loop():
    # the -3 dB point of a type-II loop with zeta = 0.707 lies at 2.058 times its natural frequency
    figures = second_order(1 / math.sqrt(2), 5e6).figures()
    assert figures["bandwidth_hz"] == pytest.approx(2.058 * 5e6, rel=0.01)


def test_heavier_damping_peaks_less():
    light = second_order(0.5, 5e6).figures()["peaking_db"]
    heavy = second_order(1.5, 5e6).figures()["peaking_db"]
    assert light > heavy
    assert heavy == pytest.approx(0.67, abs=0.1)


def test_placement_meets_the_crossover():
    part = place(kpd=0.12, gm=150e-6, kvco=1.6e9, n=32)
    loop = Loop(0.12, 150e-6, 1.6e9, 32, part)
    figures = loop.figures()
    assert figures["crossover_hz"] == pytest.approx(8.5e6, rel=0.05)
    assert part.r1 * part.c1 == pytest.approx(8 / (2 * math.pi * 8.5e6))
    assert 11e6 < figures["bandwidth_hz"] < 14e6
    assert figures["peaking_db"] < 1.2


def test_swapped_capacitors_peak_more():
    part = place(kpd=0.12, gm=150e-6, kvco=1.6e9, n=32)
    swapped = Filter(part.r1, part.c2, part.c1, part.r3, part.c3)
    good = Loop(0.12, 150e-6, 1.6e9, 32, part).figures()
    bad = Loop(0.12, 150e-6, 1.6e9, 32, swapped).figures()
    assert bad["peaking_db"] > good["peaking_db"] + 2
