"""Reference splitter bench cases"""

import numpy as np
import pytest

from kasro import measure
from kasro.benches import refiq

PERIOD = 4e-9


def clock(duty_pct, count=5, start=1e-9, delay=0.0):
    rises = start + delay + PERIOD * np.arange(count)
    return rises, rises + PERIOD * duty_pct / 100


def quadrature(duty_i=50.0, duty_q=50.0, skew=0.0, count=5):
    rise_i, fall_i = clock(duty_i, count)
    rise_q, fall_q = clock(duty_q, count, delay=PERIOD / 4 + skew)
    return {("refi", "rise"): rise_i, ("refi", "fall"): fall_i, ("refq", "rise"): rise_q, ("refq", "fall"): fall_q}


# duty reader

@pytest.mark.parametrize("duty", [50.0, 52.5, 47.0])
def test_duty_reads_its_value(duty):
    rises, falls = clock(duty)
    assert refiq.cycle_duties(rises, falls, PERIOD) == pytest.approx([duty] * 4, abs=1e-9)


def test_swapped_edges_read_the_complement():
    rises, falls = clock(53.0)
    shifted = falls - PERIOD
    assert np.mean(refiq.cycle_duties(shifted[1:], rises[1:], PERIOD)) == pytest.approx(47.0, abs=1e-9)


def test_missing_rising_edge_fails():
    rises, falls = clock(50.0, count=6)
    with pytest.raises(measure.MeasureError, match="missing or extra"):
        refiq.cycle_duties(np.delete(rises, 2), falls, PERIOD)


def test_missing_falling_edge_fails():
    rises, falls = clock(50.0, count=6)
    with pytest.raises(measure.MeasureError, match="0 falling edges"):
        refiq.cycle_duties(rises, np.delete(falls, 2), PERIOD)


def test_duty_at_twice_the_period_fails():
    rises, falls = clock(50.0)
    with pytest.raises(measure.MeasureError, match="missing or extra"):
        refiq.cycle_duties(rises, falls, PERIOD / 2)


def test_garbled_edges_fail():
    rises, falls = clock(50.0)
    with pytest.raises(measure.MeasureError, match="not a number"):
        refiq.cycle_duties(rises, np.where(falls == falls[1], np.nan, falls), PERIOD)
    with pytest.raises(measure.MeasureError, match="do not rise"):
        refiq.cycle_duties(rises[::-1], falls, PERIOD)
    with pytest.raises(measure.MeasureError, match="at least two"):
        refiq.cycle_duties(rises[:1], falls, PERIOD)


# spacing reader

@pytest.mark.parametrize("skew_ps, angle", [(0.0, 0.0), (20.0, 1.8), (-10.0, -0.9)])
def test_spacing_reads_its_angle_and_sign(skew_ps, angle):
    edges = quadrature(skew=skew_ps * 1e-12)
    errors = refiq.spacings_deg(edges["refi", "rise"], edges["refq", "rise"], PERIOD)
    assert errors == pytest.approx([angle] * 4, abs=1e-6)


def test_swapped_pair_fails():
    edges = quadrature()
    with pytest.raises(measure.MeasureError, match="swapped or inverted"):
        refiq.spacings_deg(edges["refq", "rise"], edges["refi", "rise"], PERIOD)


def test_inverted_quadrature_fails():
    edges = quadrature()
    with pytest.raises(measure.MeasureError, match="swapped or inverted"):
        refiq.spacings_deg(edges["refi", "rise"], edges["refq", "fall"], PERIOD)


def test_missing_lagging_edge_fails():
    edges = quadrature()
    with pytest.raises(measure.MeasureError, match="0 lagging edges"):
        refiq.spacings_deg(edges["refi", "rise"], np.delete(edges["refq", "rise"], 1), PERIOD)


def test_copy_reading_splits_duty_from_spacing():
    # Q high 1 % longer moves its falling edge by 3.6 degrees, and its centre by half of that.
    found = refiq.read_copy(quadrature(duty_i=50.0, duty_q=51.0, skew=10e-12), PERIOD)
    assert found["duty_i"] == pytest.approx(50.0, abs=1e-9)
    assert found["duty_q"] == pytest.approx(51.0, abs=1e-9)
    assert found["iq_rise"] == pytest.approx(0.9, abs=1e-6)
    assert found["iq_fall"] == pytest.approx(0.9 + 3.6, abs=1e-6)
    assert found["iq_centre"] == pytest.approx(0.9 + 1.8, abs=1e-6)


def test_copy_reading_without_an_output_fails():
    edges = quadrature()
    del edges["refq", "fall"]
    with pytest.raises(measure.MeasureError, match="no fall edges of refq"):
        refiq.read_copy(edges, PERIOD)


# seed statistics and the worst amplitude

def test_three_sigma_adds_the_mean_and_three_sample_sigmas():
    assert refiq.three_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(3 * np.std([1, -1, 1, -1], ddof=1))
    assert refiq.three_sigma([-2.0, -2.0]) == pytest.approx(2.0)
    assert refiq.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(2.0 + 3.0)


def test_three_sigma_needs_two_finite_seeds():
    with pytest.raises(measure.MeasureError, match="at least two"):
        refiq.three_sigma([1.0])
    with pytest.raises(measure.MeasureError, match="not a number"):
        refiq.three_sigma([1.0, float("nan")])


def test_amplitude_figure_takes_the_worse_output():
    copies = [{"duty_i": 50.0 + d, "duty_q": 50.0 - 2 * d, "iq_centre": 0.1, "iq_rise": 0.2, "iq_fall": 0.0}
              for d in (0.1, -0.1, 0.3, -0.3)]
    figures = refiq.amplitude_figures(copies)
    assert figures["duty_q"] == pytest.approx(2 * figures["duty_i"])
    assert figures["duty"] == figures["duty_q"]
    assert figures["iq"] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_amplitude_in_both_orders(order):
    values = {0.2: {"duty": 1.5}, 0.7: {"duty": 0.4}}
    figures = {amplitude: values[amplitude] for amplitude in order}
    assert refiq.worst(figures, "duty") == (0.2, 1.5)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no amplitude"):
        refiq.worst({}, "duty")
