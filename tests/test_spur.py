"""Spur reader and spur bench cases"""

import math

import numpy as np
import pytest

from kasro import measure, mismatch, spice, spur
from kasro.benches import spur as spur_bench

FREF = 250e6


def ripple(tones, stop=24e-9, step=5e-12, drift=0.0, jitter=False):
    """0.35 V with the given {frequency: (amplitude, phase)} tones, an optional ramp and uneven steps."""
    time = np.arange(0, stop + step / 2, step)
    if jitter:
        time = time + np.random.default_rng(7).uniform(-0.3, 0.3, time.size) * step
        time[0], time[-1] = 0.0, stop
    wave = 0.35 + drift * time
    for frequency, (amplitude, phase) in tones.items():
        wave = wave + amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return time, wave


# tone amplitude

def test_tone_of_a_pure_sine():
    time, wave = ripple({FREF: (2e-3, 0.4)})
    assert spur.tone_amplitude(time, wave, FREF, 2) == pytest.approx(2e-3, rel=1e-3)


def test_tone_ignores_its_harmonics_and_a_drift():
    print("reading 1 mV at fref under 5 mV at 2 fref, 3 mV at 3 fref and a 2 mV/ns ramp")
    time, wave = ripple({FREF: (1e-3, 1.0), 2 * FREF: (5e-3, 0.2), 3 * FREF: (3e-3, 2.0)}, drift=2e6, jitter=True)
    assert spur.tone_amplitude(time, wave, FREF, 3) == pytest.approx(1e-3, rel=0.01)
    assert spur.tone_amplitude(time, wave, FREF, 3, harmonic=2) == pytest.approx(5e-3, rel=0.01)
    assert spur.tone_amplitude(time, wave, FREF, 3, harmonic=3) == pytest.approx(3e-3, rel=0.01)


def test_tone_of_a_twice_as_large_sine_is_twice_as_large():
    time, small = ripple({FREF: (1e-3, 0.0)})
    _, large = ripple({FREF: (2e-3, 0.0)})
    ratio = spur.tone_amplitude(time, large, FREF, 2) / spur.tone_amplitude(time, small, FREF, 2)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_tone_at_the_wrong_frequency_reads_nothing():
    print("a 2 mV tone at 2 fref must read near zero at fref, and the other way round")
    time, wave = ripple({2 * FREF: (2e-3, 0.3)})
    assert spur.tone_amplitude(time, wave, FREF, 2) < 2e-5
    time, wave = ripple({FREF: (2e-3, 0.3)})
    assert spur.tone_amplitude(time, wave, FREF, 2, harmonic=2) < 2e-5


def test_tone_between_harmonics_reads_little_over_many_cycles():
    print("a 2 mV tone at 1.5 fref read at fref over ten cycles")
    time, wave = ripple({1.5 * FREF: (2e-3, 0.0)}, stop=48e-9)
    assert spur.tone_amplitude(time, wave, FREF, 10) < 0.2e-3


def test_tone_reads_only_the_last_cycles():
    time, first = ripple({FREF: (1e-3, 0.0)})
    _, second = ripple({FREF: (3e-3, 0.0)})
    wave = np.where(time < 12e-9, first, second)
    assert spur.tone_amplitude(time, wave, FREF, 2) == pytest.approx(3e-3, rel=1e-3)


def test_tone_of_a_flat_wave_is_zero():
    time = np.linspace(0, 16e-9, 3201)
    assert spur.tone_amplitude(time, np.full(time.size, 0.35), FREF, 2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("case", ["short", "sparse", "nan", "backwards", "lengths", "one_cycle", "no_frequency",
                                  "repeated_time", "half_harmonic"])
def test_tone_refuses_a_bad_input(case):
    time, wave = ripple({FREF: (1e-3, 0.0)})
    frequency, cycles = FREF, 2
    if case == "short":
        cycles = 7
    elif case == "sparse":
        time, wave = time[::200], wave[::200]
    elif case == "nan":
        wave = wave.copy()
        wave[100] = np.nan
    elif case == "backwards":
        time = time[::-1]
    elif case == "lengths":
        wave = wave[:-1]
    elif case == "one_cycle":
        cycles = 1
    elif case == "no_frequency":
        frequency = 0.0
    elif case == "half_harmonic":
        cycles = 2.5
    elif case == "repeated_time":
        time = time.copy()
        time[50] = time[49]
    with pytest.raises(measure.MeasureError):
        spur.tone_amplitude(time, wave, frequency, cycles)


# sideband level

def test_spur_of_the_architecture_example():
    print("1.4 GHz/V with 6.4 mV at 250 MHz gives about -35 dBc")
    assert spur.spur_dbc(1.4e9, 6.4e-3, FREF) == pytest.approx(-34.93, abs=0.02)


def test_spur_doubles_with_the_ripple_and_halves_with_the_offset():
    base = spur.spur_dbc(2.2e9, 1e-3, FREF)
    assert spur.spur_dbc(2.2e9, 2e-3, FREF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(2.2e9, 1e-3, 2 * FREF) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, offset", [(0.0, 1e-3, FREF), (2e9, -1e-3, FREF), (2e9, 1e-3, 0.0),
                                                      (float("nan"), 1e-3, FREF)])
def test_spur_refuses_a_bad_input(kvco, amplitude, offset):
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc(kvco, amplitude, offset)


def test_bench_takes_the_worst_harmonic_in_either_order():
    print("the largest sideband over the harmonics, whichever harmonic carries it")
    level, order = spur_bench.spur_of(2e9, [1e-3, 4e-3])
    assert order == 2 and level == pytest.approx(spur.spur_dbc(2e9, 4e-3, 2 * FREF))
    level, order = spur_bench.spur_of(2e9, [4e-3, 1e-3])
    assert order == 1 and level == pytest.approx(spur.spur_dbc(2e9, 4e-3, FREF))


# code choice as calibration makes it

def test_calibration_keeps_the_smallest_reading_in_either_order():
    assert spur_bench.choose(dict(zip(spur_bench.CODES, [9, 7, 5, 6, 8]))) == ("0011", False)
    assert spur_bench.choose(dict(zip(spur_bench.CODES, [5, 7, 9, 8, 6]))) == ("0000", False)
    assert spur_bench.choose(dict(zip(spur_bench.CODES, [8, 6, 9, 7, 4]))) == ("1111", False)


def test_calibration_keeps_the_first_of_equal_minima():
    assert spur_bench.choose(dict(zip(spur_bench.CODES, [9, 4, 6, 4, 8]))) == ("0001", False)


def test_flat_readings_leave_0011():
    assert spur_bench.choose(dict(zip(spur_bench.CODES, [12] * 5))) == ("0011", True)


def test_readings_decode_the_held_bits():
    values = {}
    for index, reading in enumerate([12, 0, 15, 5, 10]):
        for bit in range(4):
            values[f"bit_{index}_{bit}"] = 0.7 * ((reading >> bit) & 1)
    assert spur_bench.readings(values, 0.7, "case") == dict(zip(spur_bench.CODES, [12, 0, 15, 5, 10]))


@pytest.mark.parametrize("change", ["missing", "half"])
def test_readings_refuse_a_missing_or_undecided_bit(change):
    values = {f"bit_{index}_{bit}": 0.0 for index in range(5) for bit in range(4)}
    if change == "missing":
        del values["bit_2_3"]
    else:
        values["bit_2_3"] = 0.35
    with pytest.raises(measure.MeasureError):
        spur_bench.readings(values, 0.7, "case")


def test_trim_bits_follow_the_thermometer_code():
    assert spur_bench.code_bits("0011") == [1, 1, 0, 0]
    assert spur_bench.code_bits("0000") == [0, 0, 0, 0]
    with pytest.raises(measure.MeasureError):
        spur_bench.code_bits("0101")


# mismatch seeds

def block_netlist():
    return "\n".join(path.read_text() for path in sorted((spice.ROOT / "blocks").glob("*.sp")))


def test_seeded_copies_of_every_spur_block():
    print("spur seeds: a renamed, seeded copy of each block, and the same draws for the same seed")
    text, count = spur_bench.seeded_cells(block_netlist(), 5)
    for cell in spur_bench.SEEDED:
        assert f".subckt {cell}_seed5 " in text
    assert count == text.count("delvtrand=") > 50
    nets = {port: port for port in "v0 v0b hold vlo vmid vhi hsel0 hsel1 ib vc vdd vss".split()}
    assert spur_bench.place(block_netlist(), "tia", 5, "tia", nets).endswith(" tia_seed5")
    again, _ = spur_bench.seeded_cells(block_netlist(), 5)
    other, _ = spur_bench.seeded_cells(block_netlist(), 6)
    assert text == again and text != other


def test_seeding_refuses_a_netlist_without_the_blocks():
    with pytest.raises(spice.SpiceError):
        spur_bench.seeded_cells("* nothing\n", 5)


def test_lock_phase_wraps_to_half_a_period_in_either_direction():
    late = {"refi_rise_s": 40e-9, "divi_rise_s": 40.1e-9}
    early = {"refi_rise_s": 40e-9, "divi_rise_s": 39.9e-9 + 4e-9}
    assert spur_bench.lock_phase(late, "case") == pytest.approx(9.0)
    assert spur_bench.lock_phase(early, "case") == pytest.approx(-9.0)
    with pytest.raises(measure.MeasureError):
        spur_bench.lock_phase({"refi_rise_s": 40e-9}, "case")


def test_ripple_deck_starts_from_given_nodes_only_when_asked():
    print("a ripple deck with a start list keeps the filter preset, adds the list and skips its operating point")
    corner = spice.corner("tt")
    plain = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 5e-12, 76e-9)
    started = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 5e-12, 76e-9,
                                     start=[".ic v(xbias.ng)=0.25"])
    tran = [line for line in plain.splitlines() if line.startswith(".tran")]
    assert tran == [".tran 5e-12 7.6e-08 0 5e-12"]
    assert ".ic v(xbias.ng)=0.25" not in plain
    assert ".ic v(xbias.ng)=0.25" in started.splitlines()
    assert [line for line in started.splitlines() if line.startswith(".tran")] == [".tran 5e-12 7.6e-08 0 5e-12 uic"]
    assert ".ic v(vc)=0.35 v(vt)=0.35 v(xlpf.vc1)=0.35" in started.splitlines()
    print("and its first code holds for the longer warm-up")
    assert f"Vtrim0 trim0 0 PWL(0 0 {spur_bench.FIRST_CYCLES * 4e-9:.6g} " in plain
    assert f"Vtrim0 trim0 0 PWL(0 0 {spur_bench.CLEAN_START_CYCLES * 4e-9:.6g} " in started


def test_clean_body_swaps_the_seeded_blocks_and_keeps_the_drivers():
    print("the operating-point deck without mismatch: clean blocks, seeded drivers, .op in place of the run")
    corner = spice.corner("tt")
    body = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 5e-12, 76e-9)
    clean = spur_bench.clean_body(body, 5)
    lines = clean.splitlines()
    assert any(line.startswith("Xrcpd ") and line.endswith(" rcpd") for line in lines)
    assert any(line.startswith("Xbias ") and line.endswith(" bias") for line in lines)
    assert any(line.startswith("Xphases ") and line.endswith(" phase_drive_seed5") for line in lines)
    assert "_seed5" not in clean.replace("phase_drive_seed5", "")
    assert lines[-1] == ".op"
    assert not any(line.startswith((".tran", ".meas", ".ic")) for line in lines)


def test_an_unsettled_first_code_names_itself():
    print("a fundamental that grows 30 % a cycle during the first code is refused, naming code 0000")
    stop = spur_bench.ripple_stop()
    time = np.arange(0, stop + 2.5e-12, 5e-12)
    growth = np.where(time < spur_bench.FIRST_CYCLES * 4e-9, 1.3 ** (time / 4e-9), 1.3 ** spur_bench.FIRST_CYCLES)
    wave = 0.35 + 1e-4 * growth * np.sin(2 * math.pi * FREF * time)
    with pytest.raises(spur_bench.Unsettled) as caught:
        spur_bench.ripple_figures({"time": time, "v(vt)": wave, "v(vc)": wave}, "case")
    assert caught.value.code == "0000"
    print("the same wave held steady from the start passes")
    steady = 0.35 + 1e-4 * np.sin(2 * math.pi * FREF * time)
    figures = spur_bench.ripple_figures({"time": time, "v(vt)": steady, "v(vc)": steady}, "case")
    assert figures["1111"]["tones"][0] == pytest.approx(1e-4, rel=0.01)


def test_a_long_start_holds_the_first_code_longer():
    corner = spice.corner("tt")
    deck = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 5e-12, 200e-9, long_start=True)
    assert f"Vtrim0 trim0 0 PWL(0 0 {spur_bench.CLEAN_START_CYCLES * 4e-9:.6g} " in deck
    assert " uic" not in deck
