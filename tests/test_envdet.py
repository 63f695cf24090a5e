"""Envelope detector bench reader"""

import math

import numpy as np
import pytest

from kasro import measure
from kasro.benches import envdet

STOP = envdet.SEGMENTS[-1][2]
SPAN = {name: (start, stop) for name, start, stop in envdet.SEGMENTS}


def ved_wave(levels, tau=5e-9, step=50e-12, ripple=0.0):
    """ved stepping to each segment's level with a first-order settling, and an optional ripple at fref."""
    time = np.arange(0, STOP + step / 2, step)
    wave = np.full(time.size, levels["none"])
    for name, start, _ in envdet.SEGMENTS[1:]:
        previous = np.interp(start, time, wave)
        after = time >= start
        wave[after] = levels[name] + (previous - levels[name]) * np.exp(-(time[after] - start) / tau)
    return time, wave + ripple * np.sin(2 * math.pi * envdet.REFERENCE_HZ * time)


LEVELS = {"none": 0.100, "fundamental": 0.101, "pulses": 0.103, "second": 0.200, "step": 0.160,
          "largest": 0.260}


# readings

def test_readings_of_settled_segments():
    print("reading four settled levels under a 1 mV ripple at fref")
    time, wave = ved_wave(LEVELS, ripple=1e-3)
    found = envdet.readings(time, wave)
    for name, level in LEVELS.items():
        assert found[name] == pytest.approx(level, abs=0.1e-3)


def test_readings_refuse_a_level_still_moving():
    print("a 60 ns settling leaves the last segment moving, which must fail")
    time, wave = ved_wave(LEVELS, tau=60e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        envdet.readings(time, wave)


def test_readings_refuse_a_short_run():
    time, wave = ved_wave(LEVELS)
    keep = time < STOP - 30e-9
    with pytest.raises(measure.MeasureError, match="before segment largest"):
        envdet.readings(time[keep], wave[keep])


def test_readings_refuse_a_garbled_wave():
    time, wave = ved_wave(LEVELS)
    wave[100] = math.nan
    with pytest.raises(measure.MeasureError):
        envdet.readings(time, wave)


# rejection

def test_rejection_of_a_tenth_is_20_db():
    assert envdet.rejection_db(0.1, 0.2, 0.11) == pytest.approx(20.0, abs=1e-9)


def test_rejection_reads_a_drop_as_its_size():
    print("a reading 10 mV below the empty one counts as 10 mV")
    assert envdet.rejection_db(0.1, 0.2, 0.09) == pytest.approx(20.0, abs=1e-9)


def test_rejection_halves_twice_as_large_a_leak():
    small = envdet.rejection_db(0.1, 0.2, 0.105)
    large = envdet.rejection_db(0.1, 0.2, 0.110)
    assert small - large == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_rejection_floors_a_vanishing_leak():
    assert envdet.rejection_db(0.1, 0.2, 0.1) == pytest.approx(20 * math.log10(0.1 / envdet.FLOOR_V))


def test_rejection_refuses_a_second_harmonic_that_reads_nothing():
    print("the second harmonic reading below the empty one must fail, not give a figure")
    with pytest.raises(measure.MeasureError, match="second harmonic"):
        envdet.rejection_db(0.2, 0.1, 0.2)
    with pytest.raises(measure.MeasureError):
        envdet.rejection_db(0.1, math.nan, 0.1)


# settling

def test_settle_time_of_a_known_exponential():
    print("5 ns settling over 40 mV to within 2 mV takes 5 ln(20) ns")
    time, wave = ved_wave(LEVELS, tau=5e-9)
    start, stop = SPAN["step"]
    assert envdet.settle_time(time, wave, start, stop, 2e-3) == pytest.approx(5e-9 * math.log(0.040 / 2e-3), abs=0.1e-9)


def test_settle_time_of_a_slower_exponential_is_longer():
    start, stop = SPAN["step"]
    fast = envdet.settle_time(*ved_wave(LEVELS, tau=4e-9), start, stop, 2e-3)
    slow = envdet.settle_time(*ved_wave(LEVELS, tau=8e-9), start, stop, 2e-3)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_settle_time_in_a_wider_band_is_shorter():
    print("a band of a ladder step, 20 mV, is reached 5 ln(10) ns before a band of 2 mV")
    start, stop = SPAN["second"]
    time, wave = ved_wave(LEVELS, tau=5e-9)
    narrow = envdet.settle_time(time, wave, start, stop, 2e-3)
    wide = envdet.settle_time(time, wave, start, stop, 20e-3)
    assert narrow - wide == pytest.approx(5e-9 * math.log(10), abs=0.1e-9)


def test_settle_time_refuses_a_level_still_moving():
    start, stop = SPAN["step"]
    with pytest.raises(measure.MeasureError, match="still outside"):
        envdet.settle_time(*ved_wave(LEVELS, tau=40e-9), start, stop, 0.5e-3)


# ladder steps

def test_ladder_steps_of_a_known_change():
    print("60 mV at 0.7 V is three steps of 20 mV")
    assert envdet.ladder_steps(0.100, 0.160, 0.7) == pytest.approx(3.0, abs=1e-9)


def test_ladder_steps_follow_the_sign_and_the_supply():
    assert envdet.ladder_steps(0.160, 0.100, 0.7) == pytest.approx(-3.0, abs=1e-9)
    assert envdet.ladder_steps(0.100, 0.160, 0.35) == pytest.approx(6.0, abs=1e-9)


def test_ladder_steps_refuse_a_garbled_reading():
    with pytest.raises(measure.MeasureError):
        envdet.ladder_steps(0.1, math.nan, 0.7)
    with pytest.raises(measure.MeasureError):
        envdet.ladder_steps(0.1, 0.2, 0.0)


# seeds

def test_rejections_of_one_run():
    tone, pulses = envdet.rejections({"none": 0.1, "fundamental": 0.101, "pulses": 0.11, "second": 0.2})
    assert tone == pytest.approx(40.0, abs=1e-9)
    assert pulses == pytest.approx(20.0, abs=1e-9)


def test_rejections_refuse_a_missing_segment():
    with pytest.raises(measure.MeasureError, match="pulses"):
        envdet.rejections({"none": 0.1, "fundamental": 0.101, "second": 0.2})


def test_worst_seed_in_both_orders():
    print("the seed with the smaller rejection is the worst whichever comes first")
    assert envdet.worst_seed({101: 30.0, 202: 25.0}) == (202, 25.0)
    assert envdet.worst_seed({202: 25.0, 101: 30.0}) == (202, 25.0)
    assert envdet.worst_seed({101: 22.0, 202: 38.0}) == (101, 22.0)
    assert envdet.worst_seed({202: 38.0, 101: 22.0}) == (101, 22.0)


def test_worst_seed_refuses_no_seed_or_a_garbled_one():
    with pytest.raises(measure.MeasureError):
        envdet.worst_seed({})
    with pytest.raises(measure.MeasureError, match="seed 303"):
        envdet.worst_seed({101: 30.0, 303: math.nan})


# stimulus

def test_pulses_alternate_on_every_half_period():
    points = envdet.pulse_points(0.0, 4 * envdet.PERIOD + envdet.FIRST_EDGE_S)
    values = [float(word) for word in points.split()[1::2]]
    tops = [value for value in values if value != 0]
    assert len(tops) == 2 * 8
    assert tops[0] == envdet.PULSE_V and tops[2] == -envdet.PULSE_V


def test_pulses_sit_on_the_edges_of_divi():
    print("the first pulse is centred on the first rising edge of divi, the next half a period later")
    words = envdet.pulse_points(0.0, 2 * envdet.PERIOD).split()
    times = [float(word) for word in words[2::2]]
    centres = [(times[index] + times[index + 3]) / 2 for index in range(0, len(times), 4)]
    assert centres[0] == pytest.approx(envdet.FIRST_EDGE_S, abs=1e-15)
    assert centres[1] - centres[0] == pytest.approx(envdet.PERIOD / 2, abs=1e-15)


def test_deck_connects_every_envdet_port_in_order():
    deck, _ = envdet.on_deck(0.7)
    line = next(line for line in deck.splitlines() if line.startswith("Xed "))
    assert line.split()[1:] == ["vc", "divi", "divq", "en", "ib", "ved", "vdd", "0", "envdet"]


def test_seeded_deck_names_the_seeded_cell_and_carries_only_the_pulses():
    deck, stop = envdet.on_deck(0.7, segments=envdet.SEEDED_SEGMENTS, cell="envdet_seed101")
    assert stop == envdet.SEEDED_SEGMENTS[-1][2]
    line = next(line for line in deck.splitlines() if line.startswith("Xed "))
    assert line.split()[-1] == "envdet_seed101"
    source = next(line for line in deck.splitlines() if line.startswith("Bvc "))
    assert "cos" not in source
    assert "PWL" in next(line for line in deck.splitlines() if line.startswith("Vpulse "))
