"""Jitter estimate tests"""

import math

import numpy as np
import pytest

from kasro import jitter

PERIOD = 125e-12
CHARGE = 2e-15
KICKS = 24
SPACING = 6


def synthetic_record(gain=4e12, offset=1e12, sign=1.0):
    """Edges of an unkicked and a kicked ring whose ISF is gain*sin(2 pi x) + offset in rad/C."""
    cycles = KICKS * SPACING + 8
    reference = 1e-9 + PERIOD * np.arange(cycles)
    phases = (np.arange(KICKS) + 0.5) / KICKS
    kicks = reference[2 + SPACING * np.arange(KICKS)] + phases * PERIOD
    steps = CHARGE * (gain * np.sin(2 * math.pi * phases) + offset)
    shift = np.zeros(cycles)
    for when, step in zip(kicks, steps):
        after = reference > when
        moved = -step * PERIOD / (2 * math.pi)
        # the first edge after a kick carries a recovering swing that the reader must wait out
        ringing = np.zeros(cycles)
        first = np.nonzero(after)[0][0]
        ringing[first] = 0.5 * moved
        shift += after * moved + ringing
    kicked = reference + sign * shift
    return kicks, reference, kicked, phases, steps / CHARGE


def test_sinusoidal_isf_is_recovered():
    print("reading a known sinusoidal ISF from a synthetic phase record")
    kicks, reference, kicked, phases, truth = synthetic_record()
    found_phases, sensitivity, period = jitter.impulse_sensitivity(kicks, CHARGE, reference, reference, kicked)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert sensitivity == pytest.approx(truth, rel=1e-6, abs=1e3)
    figures = jitter.isf_figures(found_phases, sensitivity, 100e-15)
    assert figures["gamma_dc"] == pytest.approx(0.1, rel=1e-3)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.4 ** 2 / 2 + 0.1 ** 2), rel=1e-3)


def test_swapped_runs_flip_the_sign():
    print("swapping the kicked and unkicked runs must negate the ISF")
    kicks, reference, kicked, _, truth = synthetic_record()
    _, sensitivity, _ = jitter.impulse_sensitivity(kicks, CHARGE, reference, kicked, reference)
    assert sensitivity == pytest.approx(-truth, rel=1e-6, abs=1e3)
    assert not np.allclose(sensitivity, truth, rtol=0.1)


def test_delayed_edges_give_a_negative_step():
    print("a kick that delays the edges must read as a negative phase step")
    kicks, reference, kicked, _, truth = synthetic_record(gain=0.0, offset=2e12, sign=-1.0)
    _, sensitivity, _ = jitter.impulse_sensitivity(kicks, CHARGE, reference, reference, kicked)
    assert np.all(sensitivity < 0)
    assert sensitivity == pytest.approx(-truth, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "unsorted", "short", "kick_outside", "zero_charge", "too_large"])
def test_garbled_record_fails(damage):
    print(f"a record with {damage} must fail")
    kicks, reference, kicked, _, _ = synthetic_record()
    charge = CHARGE
    if damage == "nan":
        kicked = kicked.copy()
        kicked[40] = float("nan")
    elif damage == "unsorted":
        kicked = kicked[::-1]
    elif damage == "short":
        kicked = kicked[:20]
    elif damage == "kick_outside":
        kicks = kicks + 1e-6
    elif damage == "zero_charge":
        charge = 0.0
    elif damage == "too_large":
        kicked = kicked + np.where(reference > kicks[3], 0.4 * PERIOD, 0.0)
    with pytest.raises(jitter.JitterError):
        jitter.impulse_sensitivity(kicks, charge, reference, reference, kicked)


def test_close_kicks_fail():
    print("kicks closer than the settling time must fail")
    kicks, reference, kicked, _, _ = synthetic_record()
    with pytest.raises(jitter.JitterError):
        jitter.impulse_sensitivity(kicks, CHARGE, reference, reference, kicked, settle=SPACING + 1)


def test_flat_spectrum_integrates_to_its_analytic_jitter():
    print("flat spectrum against its analytic jitter")
    frequency = jitter.grid()
    level = 1e-14
    expected = 1e12 * math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * 8e9)
    assert jitter.jitter_ps(frequency, np.full(frequency.size, level), 8e9) == pytest.approx(expected, rel=2e-3)


def test_inverse_square_spectrum_integrates_to_its_analytic_jitter():
    print("1/f^2 spectrum against its analytic jitter")
    frequency = jitter.grid()
    coefficient = 1e-2
    expected = 1e12 * math.sqrt(coefficient * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 8e9)
    found = jitter.jitter_ps(frequency, coefficient / frequency ** 2, 8e9)
    assert found == pytest.approx(expected, rel=2e-3)


def test_factor_of_two_slip_fails_the_analytic_check():
    print("a spectrum twice too large must miss the analytic answer")
    frequency = jitter.grid()
    coefficient = 1e-2
    expected = 1e12 * math.sqrt(coefficient * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 8e9)
    slipped = jitter.jitter_ps(frequency, 2 * coefficient / frequency ** 2, 8e9)
    assert slipped != pytest.approx(expected, rel=2e-3)
    assert slipped == pytest.approx(math.sqrt(2) * expected, rel=2e-3)


@pytest.mark.parametrize("damage", ["nan", "length", "falling", "empty", "negative_carrier"])
def test_garbled_spectrum_fails(damage):
    print(f"a spectrum with {damage} must fail")
    frequency = jitter.grid()
    spectrum = np.full(frequency.size, 1e-14)
    carrier = 8e9
    if damage == "nan":
        spectrum[3] = float("nan")
    elif damage == "length":
        spectrum = spectrum[:-1]
    elif damage == "falling":
        frequency = frequency[::-1]
    elif damage == "empty":
        frequency, spectrum = [], []
    elif damage == "negative_carrier":
        carrier = -8e9
    with pytest.raises(jitter.JitterError):
        jitter.jitter_ps(frequency, spectrum, carrier)


def test_missing_spectrum_fails():
    print("a source without its spectrum must fail")
    frequency = jitter.grid()
    with pytest.raises(jitter.JitterError):
        jitter.breakdown([jitter.Source("lost", jitter.RING)], frequency, np.zeros(frequency.size), 32, 8e9)


def test_worst_pick_in_both_orders():
    print("the worst estimate is the largest, whichever comes first")
    assert jitter.worst({"tt": (1.2,), "ss_hot": (2.5,)}) == "ss_hot"
    assert jitter.worst({"ss_hot": (2.5,), "tt": (1.2,)}) == "ss_hot"
    assert jitter.worst({"a": 3.0, "b": 1.0}) == "a"
    assert jitter.worst({"b": 1.0, "a": 3.0}) == "a"
    with pytest.raises(jitter.JitterError):
        jitter.worst({"a": float("nan")})
    with pytest.raises(jitter.JitterError):
        jitter.worst({})


def test_transfers_shape_ring_and_reference_sources():
    print("ring noise through 1 - H, reference noise through N H")
    frequency = jitter.grid(5)
    closed = np.array([1.0, 1.0, 0.5, 0.0, 0.0], dtype=complex)
    sources = [jitter.Source("ring", jitter.RING, np.ones(5)), jitter.Source("ref", jitter.REFERENCE, np.ones(5)),
               jitter.Source("budget", jitter.BUDGET, budget_ps=0.3)]
    shaped = jitter.output_spectra(sources, frequency, closed, 32)
    assert shaped["ring"] == pytest.approx([0, 0, 0.25, 1, 1])
    assert shaped["ref"] == pytest.approx([1024, 1024, 256, 0, 0])
    assert "budget" not in shaped
    total, shares, _ = jitter.breakdown(sources, frequency, closed, 32, 8e9)
    assert shares["budget"] == 0.3
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))


def test_stage_coefficients():
    print("white noise takes the ISF's rms, flicker its mean")
    phases = (np.arange(24) + 0.5) / 24
    sensitivity = 3e12 * np.sin(2 * math.pi * phases)
    a2, a3 = jitter.stage_coefficients(sensitivity, np.full(24, 1e-22), np.full(24, 1e-16))
    assert a2 == pytest.approx((3e12) ** 2 / 2 * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)
    assert a3 == pytest.approx(0.0, abs=1e-12 * a2)
    shifted = sensitivity + 1e12
    _, a3 = jitter.stage_coefficients(shifted, np.full(24, 1e-22), np.full(24, 1e-16))
    assert a3 == pytest.approx((1e12) ** 2 * 1e-16 / (2 * math.pi) ** 2, rel=1e-9)
    with pytest.raises(jitter.JitterError):
        jitter.stage_coefficients(sensitivity, np.full(24, -1e-22), np.full(24, 1e-16))


def test_flicker_corner_and_fom():
    print("the 1/f^3 corner of a2/f^2 + a3/f^3 lies at a3/a2, and the FoM of a known ring")
    frequency = jitter.grid()
    a2, a3 = 1e-2, 3e3
    total = a2 / frequency ** 2 + a3 / frequency ** 3
    assert jitter.flicker_corner_hz(frequency, total, a3 / frequency ** 3) == pytest.approx(3e5, rel=1e-3)
    assert jitter.fom_db(-110.0, 10e6, 8e9, 5e-3) == pytest.approx(-110 - 20 * math.log10(800) + 10 * math.log10(5))
    with pytest.raises(jitter.JitterError):
        jitter.flicker_corner_hz(frequency, total, 2 * total)


def test_resistor_behind_a_capacitor():
    print("a resistor behind a capacitor gives 4kT/R above its corner and falls below it")
    frequency = np.array([1e3, 1e9])
    psd = jitter.resistor_current_psd(10e3, 100e-12, frequency, 27.0)
    four_kt = 4 * jitter.BOLTZMANN * 300.15
    assert psd[1] == pytest.approx(four_kt / 10e3, rel=1e-3)
    assert psd[0] == pytest.approx(four_kt * 10e3 * (2 * math.pi * 1e3 * 100e-12) ** 2, rel=1e-3)
