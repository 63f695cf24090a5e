"""Spur reader and spur bench cases"""

import math

import numpy as np
import pytest

from kasro import measure, mismatch, settling, spice, spur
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


def test_measured_phase_wraps_to_half_a_period_in_either_direction():
    values = {"refi_s": 40e-9, "divi_s": 40.1e-9}
    assert spur_bench.measured_phase(values, "case", "0000") == pytest.approx(9.0)
    values["divi_s"] = 43.9e-9
    assert spur_bench.measured_phase(values, "case", "0000") == pytest.approx(-9.0)
    del values["divi_s"]
    with pytest.raises(measure.MeasureError, match="0000"):
        spur_bench.measured_phase(values, "case", "0000")


def test_ripple_deck_starts_the_run_or_runs_on_from_the_state_given():
    print("the first stretch presets the filter and starts from the operating point, or a ramp's nodes when given")
    corner = spice.corner("tt")
    plain, stop = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 10e-12, 4, ("0000", "0000"))
    started, _ = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 10e-12, 4, ("0000", "0000"),
                                        start=[".ic v(xbias.ng)=0.25"])
    assert stop == pytest.approx(16e-9)
    assert [line for line in plain.splitlines() if line.startswith(".tran")] == [f".tran 1e-11 {stop:.6g} 0 1e-11"]
    assert ".ic v(xbias.ng)=0.25" not in plain
    assert ".ic v(xbias.ng)=0.25" in started.splitlines()
    assert [line for line in started.splitlines() if line.startswith(".tran")] == [f".tran 1e-11 {stop:.6g} 0 1e-11 uic"]
    assert ".ic v(vc)=0.35 v(vt)=0.35 v(xlpf.vc1)=0.35" in started.splitlines()
    assert "Vri ri 0 PWL(" in plain and "Vrq rq 0 PWL(" in plain
    assert "Vvc " not in plain
    assert ".meas tran itia_a avg i(Vtia) from=8e-09 to=1.6e-08" in plain.splitlines()
    print("a later stretch starts every node from the state, with no preset, and steps the trim from the code before")
    state = [".ic v(vc)=0.352", ".ic v(xbias.ng)=0.26", ".ic v(trim0)=0"]
    later, stop = spur_bench.ripple_deck(block_netlist(), corner, 5, 0.1, 1.2e-9, 0.35, 8e-12, 3, ("0000", "0001"), state)
    lines = later.splitlines()
    assert stop == pytest.approx(12e-9)
    assert all(line in lines for line in state) and not any(line.startswith(".ic v(vc)=0.35 ") for line in lines)
    assert "Vtrim0 trim0 0 PWL(0 0 20p 0.7)" in lines and "Vtrim1 trim1 0 PWL(0 0 20p 0)" in lines
    assert ".tran 8e-12 1.2e-08 0 8e-12" in lines
    assert ".meas tran ib_ed_a avg i(Vib_ed) from=0 to=1.2e-08" in lines


def test_divider_edges_take_each_codes_delay():
    print("divi rises 1.0 ns after each period in the first code and 1.3 ns after it in the second")
    starts = [0.0, 8e-9, 16e-9, 24e-9, 32e-9]
    delays = [1.0e-9, 1.3e-9, 1.3e-9, 1.3e-9, 1.3e-9]
    edges = spur_bench.edge_times(delays, starts, 0.0, 16e-9)
    rises = [when for when, rising in edges if rising]
    assert rises[:4] == pytest.approx([1.0e-9, 5.0e-9, 9.3e-9, 13.3e-9])
    falls = [when for when, rising in edges if not rising]
    assert falls[:3] == pytest.approx([3.0e-9, 7.0e-9, 11.3e-9])
    quarter = spur_bench.edge_times(delays, starts, 1e-9, 16e-9)
    assert [when for when, rising in quarter if rising][:2] == pytest.approx([2.0e-9, 6.0e-9])


def test_driver_input_falls_where_its_phase_rises():
    text = spur_bench.inverted_phase([(1e-9, 1), (3e-9, 0), (5e-9, 1)], 0.7)
    values = text[4:-1].split()
    points = list(zip(map(float, values[0::2]), map(float, values[1::2])))
    assert points[0] == (0.0, 0.7)
    assert points[1] == pytest.approx((1e-9 - 12.5e-12, 0.7)) and points[2] == pytest.approx((1e-9 + 12.5e-12, 0.0))
    assert points[4] == pytest.approx((3e-9 + 12.5e-12, 0.7))
    assert spur_bench.inverted_phase([(1e-9, 0), (3e-9, 1)], 0.7).startswith("PWL(0 0 ")


def test_overlapping_divider_edges_are_refused():
    with pytest.raises(measure.MeasureError):
        spur_bench.edge_times([3.0e-9, 1.01e-9, 1e-9, 1e-9, 1e-9], [0.0, 8e-9, 16e-9, 24e-9, 32e-9], 0.0, 16e-9)


def test_held_deck_holds_vc_and_reads_the_transconductor_at_every_code():
    corner = spice.corner("tt")
    deck, stop = spur_bench.held_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 10e-12)
    lines = deck.splitlines()
    assert "Vvc vc 0 0.35" in lines
    reads = [line for line in lines if line.startswith(".meas tran itia_")]
    assert len(reads) == 5 and all("avg i(Vtia)" in line for line in reads)
    assert reads[-1].endswith(f"to={stop:.6g}")
    assert stop == pytest.approx((spur_bench.HELD_FIRST_CYCLES + 4 * spur_bench.HELD_CODE_CYCLES) * 4e-9)


def test_ramp_circuit_starts_every_supply_from_zero_with_the_reference_off():
    corner = spice.corner("tt")
    starts = spur_bench.code_starts(spur_bench.HELD_FIRST_CYCLES, spur_bench.HELD_CODE_CYCLES)
    lines = spur_bench.circuit(block_netlist(), corner, 5, 0.1, [0.0] * 5, starts, 100e-9, 0.35, held=True, ramp=True)
    ramp = f"PWL(0 0 {spur_bench.RAMP_TIME:g} 0.7)"
    for name in ("Vdd vdd", "Vone one", "Ven en"):
        assert f"{name} 0 {ramp}" in lines
    assert "Vref ref_source 0 SIN(0 0 2.5e+08)" in lines
    trims = [line.split("PWL(")[1].rstrip(")").split()[1::2] for line in lines if line.startswith("Vtrim")]
    assert len(trims) == 4 and all(float(level) == 0 for levels in trims for level in levels)


def test_envelope_deck_drives_the_divider_phases_only_into_a_switched_detector():
    print("an envdet without divi and divq replays without the phase drivers, and one with them gets both")
    corner = spice.corner("tt")
    period = np.full(spur_bench.REPLAY_POINTS, 0.35)
    old, new = ".subckt envdet vc en ib ved vdd vss", ".subckt envdet vc divi divq en ib ved vdd vss"
    text = block_netlist().replace(new, old)
    assert old in text
    plain, _ = spur_bench.envelope_deck(text, corner, 5, period, 10e-6, 1e-9, 56e-9)
    switched, _ = spur_bench.envelope_deck(text.replace(old, new), corner, 5, period, 10e-6, 1e-9, 56e-9)
    assert "Vri " not in plain
    assert "Xenvdet vc one" in plain
    assert "Vri ri 0 PWL(" in switched and "Vrq rq 0 PWL(" in switched
    assert "Xenvdet vc divi divq one ib_ed ved vdd 0 envdet_seed5" in switched
    print("and its run takes the step it is given")
    stepped, stop = spur_bench.envelope_deck(text, corner, 5, period, 10e-6, 1e-9, 56e-9, "gear", 8e-12)
    assert stop == pytest.approx(56e-9)
    assert f".tran 8e-12 {stop:.8g} 0 8e-12" in stepped.splitlines() and ".option method=gear" in stepped


def test_envelope_deck_replays_whole_periods_from_the_state_given():
    corner = spice.corner("tt")
    period = 0.35 + 1e-3 * np.sin(2 * np.pi * np.arange(spur_bench.REPLAY_POINTS) / spur_bench.REPLAY_POINTS)
    start = [".ic v(xenvdet.p1f)=0.3", ".ic v(vc)=0.351", ".ic v(ri)=0.7", ".ic v(ved)=0.12"]
    deck, _ = spur_bench.envelope_deck(block_netlist(), corner, 5, period, 10e-6, 1e-9, 56e-9, start=start)
    lines = deck.splitlines()
    print("the state is kept, with vc at the code's own first point, and held through the operating point")
    assert ".ic v(xenvdet.p1f)=0.3" in lines and ".ic v(ved)=0.12" in lines and ".ic v(ri)=0.7" in lines
    assert ".ic v(vc)=0.351" not in lines and ".ic v(vc)=0.35" in lines
    assert ".tran 1e-11 5.6e-08 0 1e-11" in lines
    fresh, _ = spur_bench.envelope_deck(block_netlist(), corner, 5, period, 10e-6, 1e-9, 72e-9)
    assert ".tran 1e-11 7.2e-08 0 1e-11" in fresh.splitlines()
    print("the replayed period repeats for 14 whole periods and ends where it started")
    points = [float(value) for value in next(line for line in lines if line.startswith("Vvc")).split("PWL(")[1]
              .rstrip(")").split()]
    times, values = points[0::2], points[1::2]
    assert len(times) == 14 * spur_bench.REPLAY_POINTS + 1
    assert times[-1] == pytest.approx(56e-9) and values[-1] == pytest.approx(values[0])
    assert values[spur_bench.REPLAY_POINTS // 4] == pytest.approx(0.351, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="whole number"):
        spur_bench.envelope_deck(block_netlist(), corner, 5, period, 10e-6, 1e-9, 55e-9)


def test_replay_reads_equally_spaced_means_up_to_its_end():
    times = spur_bench.read_times(56e-9)
    assert len(times) == spur_bench.READ_SAMPLES
    assert times[-1] == pytest.approx((52e-9, 56e-9))
    assert np.diff([end for _, end in times]) == pytest.approx([spur_bench.READ_SPACING] * (len(times) - 1))
    print("a short run on from an unsettled code gives only the means that fit")
    short = [when for pair in spur_bench.read_times(spur_bench.EXTRA_WAIT) for when in pair]
    assert short == pytest.approx([4e-9, 8e-9, 12e-9, 16e-9])
    values = {f"ved_{index}_v": 0.1 + 0.01 * index for index in range(4)}
    assert spur_bench.replay_samples(values, 56e-9, "replay") == pytest.approx([0.1, 0.11, 0.12, 0.13])
    del values["ved_2_v"]
    with pytest.raises(measure.MeasureError, match="ved_2_v"):
        spur_bench.replay_samples(values, 56e-9, "replay")


def test_one_held_phase_and_the_slopes_before_give_each_lock():
    print("currents of +1 and -2 uA on slopes of 0.5 uA/deg put the locks 2 degrees below and 4 above")
    slopes = [0.5e-6] * 5
    found = spur_bench.guessed_phases(3.0, [1e-6, -2e-6, 0.0, 1e-6, -2e-6], slopes)
    assert found == pytest.approx([1.0, 7.0, 3.0, 1.0, 7.0])
    print("a lock beyond the bracket, or a falling slope, gives no guess")
    assert spur_bench.guessed_phases(3.0, [6e-6, 0, 0, 0, 0], slopes) is None
    assert spur_bench.guessed_phases(3.0, [0, 0, 0, 0, -6e-6], slopes) is None
    assert spur_bench.guessed_phases(3.0, [0.1e-6] * 5, [0.5e-6] * 4 + [-0.5e-6]) is None
    with pytest.raises(measure.MeasureError):
        spur_bench.guessed_phases(3.0, [1e-6] * 4, slopes)
    with pytest.raises(measure.MeasureError):
        spur_bench.guessed_phases(3.0, [float("nan")] * 5, slopes)


def test_a_missed_guess_holds_next_toward_the_lock():
    print("+9.4 uA on 0.5 uA/deg at +1.9 degrees points 18.8 degrees down, and a huge current stops at 40")
    slopes = [0.5e-6] * 5
    assert spur_bench.second_phase(1.9, [0, 0, 9.4e-6, 0, 0], slopes) == pytest.approx(-16.9)
    assert spur_bench.second_phase(1.9, [0, 0, -9.4e-6, 0, 0], slopes) == pytest.approx(20.7)
    assert spur_bench.second_phase(0.0, [0, 0, 90e-6, 0, 0], slopes) == pytest.approx(-40.0)
    print("a small step is widened to the usual spacing, and a falling slope takes it upward")
    assert spur_bench.second_phase(0.0, [0, 0, 2e-6, 0, 0], slopes) == pytest.approx(-20.0)
    assert spur_bench.second_phase(0.0, [0, 0, 2e-6, 0, 0], [-0.5e-6] * 5) == pytest.approx(20.0)


def test_a_stretch_starts_at_the_step_that_last_converged(tmp_path, monkeypatch):
    print("10 ps stalls and 8 ps runs; the next stretch of the case starts at 8 ps")
    tried = []

    def simulate(body, folder, label, stop, **options):
        tried.append(body)
        if body == "10 ps":
            (folder / f"{label}.log").write_text("Timestep too small")
            raise spice.SpiceError(f"{label}: ngspice reported 'Timestep too small'")
        return body

    monkeypatch.setattr(spice, "simulate", simulate)
    corner = spice.corner("tt")
    known = {}
    make = lambda step, method: f"{step * 1e12:g} ps"
    assert spur_bench.solve(tmp_path, "first", make, 1e-9, corner, "seeded", start=[], known=known) == "8 ps"
    assert spur_bench.solve(tmp_path, "second", make, 1e-9, corner, "seeded", start=[], known=known) == "8 ps"
    assert tried == ["10 ps", "8 ps", "8 ps"]
    print("without a memory every run starts at 10 ps")
    assert spur_bench.solve(tmp_path, "third", make, 1e-9, corner, "seeded", start=[]) == "8 ps"
    assert tried[-2:] == ["10 ps", "8 ps"]
    print("a run that stalls from the remembered step on goes back to the coarser steps last")
    known[spur_bench.ATTEMPTS] = 3
    monkeypatch.setattr(spice, "simulate", lambda body, folder, label, stop, **options: stall_but(body, folder, label,
                                                                                                "8 ps"))
    assert spur_bench.solve(tmp_path, "fourth", make, 1e-9, corner, "seeded", start=[], known=known) == "8 ps"
    assert known[spur_bench.ATTEMPTS] == 1


def stall_but(body, folder, label, passing):
    if body != passing:
        (folder / f"{label}.log").write_text("Timestep too small")
        raise spice.SpiceError(f"{label}: ngspice reported 'Timestep too small'")
    return body


def test_an_unsettled_code_names_itself():
    print("a fundamental that grows 30 % a cycle through a 3-cycle stretch is refused, naming its code")
    time = np.arange(0, 12e-9 + 2.5e-12, 5e-12)
    wave = 0.35 + 1e-3 * 1.3 ** (time / 4e-9) * np.sin(2 * math.pi * FREF * time)
    with pytest.raises(spur_bench.Unsettled) as caught:
        spur_bench.ripple_figures({"time": time, "v(vt)": wave, "v(vc)": wave}, "case", "0111")
    assert caught.value.code == "0111"
    print("the same wave held steady passes on uneven steps, and its tones and replayed period come from its end")
    time = np.unique(np.concatenate([time[::3], np.random.default_rng(3).uniform(0, 12e-9, 700), [12e-9]]))
    steady = 0.35 + 1e-4 * np.sin(2 * math.pi * FREF * time) + 2e-4 * np.sin(4 * math.pi * FREF * time)
    figures = spur_bench.ripple_figures({"time": time, "v(vt)": steady, "v(vc)": steady}, "case", "0111")
    assert figures["tones"][0] == pytest.approx(1e-4, rel=0.01)
    assert figures["tones"][1] == pytest.approx(2e-4, rel=0.01)
    assert len(figures["period"]) == spur_bench.REPLAY_POINTS
    print("a stretch started from a state, whose first point falls 80 fs in, reads the same")
    late = {"time": np.concatenate([[8e-14], time[1:]]), "v(vt)": steady, "v(vc)": steady}
    assert spur_bench.ripple_figures(late, "case", "0111")["tones"][1] == pytest.approx(2e-4, rel=0.01)


# lock phase from held runs

def test_zero_phase_of_a_line_in_either_order():
    print("a current of -0.1 uA per degree through zero at +7 degrees, held at 0 and 20 degrees")
    for phases in ([0.0, 20.0], [20.0, 0.0]):
        currents = [-0.1e-6 * (phase - 7.0) for phase in phases]
        phase, slope = spur.zero_phase(phases, currents)
        assert phase == pytest.approx(7.0)
        assert slope == pytest.approx(-0.1e-6)


def test_zero_phase_extrapolates_past_both_held_phases():
    phase, _ = spur.zero_phase([0.0, 20.0], [0.3e-6 * (phase + 45.0) for phase in (0.0, 20.0)])
    assert phase == pytest.approx(-45.0)


def test_zero_phase_takes_the_bracketing_pair_of_three():
    print("a bent characteristic: the pair that brackets zero sets the answer, not the far point")
    phases = [0.0, 20.0, -40.0]
    currents = [2e-6, 3e-6, -1e-6]
    phase, slope = spur.zero_phase(phases, currents)
    assert phase == pytest.approx(-40.0 + 40.0 / 3.0)
    assert slope == pytest.approx(3e-6 / 40.0)
    assert spur.zero_phase(phases[::-1], currents[::-1]) == pytest.approx((phase, slope))


def test_zero_phase_takes_the_rising_crossing_where_the_loop_holds():
    print("a characteristic that rises through zero at -47 degrees and falls through it at +128")
    phases = [0.0, 20.0, -40.0, -62.8, 100.0, 140.0]
    currents = [3.7e-6, 3.8e-6, 0.8e-6, -1.8e-6, 3.4e-6, -1.4e-6]
    phase, slope = spur.zero_phase(phases, currents)
    assert phase == pytest.approx(-40.0 - 0.8 / 2.6 * 22.8) and slope > 0
    assert spur.zero_phase(phases[::-1], currents[::-1]) == pytest.approx((phase, slope))


@pytest.mark.parametrize("case", ["one", "lengths", "nan", "flat", "repeated"])
def test_zero_phase_refuses_a_bad_input(case):
    phases, currents = [0.0, 20.0], [1e-6, -1e-6]
    if case == "one":
        phases, currents = [0.0], [1e-6]
    elif case == "lengths":
        currents = [1e-6]
    elif case == "nan":
        currents = [1e-6, float("nan")]
    elif case == "flat":
        currents = [1e-6, 1e-6]
    elif case == "repeated":
        phases = [0.0, 0.0]
    with pytest.raises(measure.MeasureError):
        spur.zero_phase(phases, currents)


def test_residual_phase_keeps_the_sign_and_refuses_a_missing_current():
    assert spur.residual_phase(0.2e-6, -0.1e-6) == pytest.approx(-2.0)
    assert spur.residual_phase(-0.2e-6, -0.1e-6) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        spur.residual_phase(None, -0.1e-6)
    with pytest.raises(measure.MeasureError):
        spur.residual_phase(0.1e-6, 0.0)


def test_largest_size_reads_a_negative_phase_in_either_order():
    print("-53 degrees with the fault must read 53, above a +15")
    assert spur.largest_size([15.1, -53.4, 2.0]) == pytest.approx(53.4)
    assert spur.largest_size([-53.4, 15.1]) == pytest.approx(53.4)
    assert spur.largest_size([2.0, 15.1]) == pytest.approx(15.1)
    with pytest.raises(measure.MeasureError):
        spur.largest_size([])
    with pytest.raises(measure.MeasureError):
        spur.largest_size([1.0, float("nan")])


def test_flat_count_counts_only_equal_readings():
    flat = dict(zip(spur_bench.CODES, [8] * 5))
    moving = dict(zip(spur_bench.CODES, [8, 8, 9, 9, 9]))
    assert spur.flat_count([flat, moving, flat]) == 2
    assert spur.flat_count([moving, moving]) == 0
    with pytest.raises(measure.MeasureError):
        spur.flat_count([])
    with pytest.raises(measure.MeasureError):
        spur.flat_count([flat, {}])


def test_search_stops_when_every_code_crosses_near_the_held_phases():
    print("lock phases at -3 and +25 degrees need no further held run")
    assert spur_bench.next_phase({0.0: [0.5e-6] * 5, 20.0: [3.3e-6] * 5}) is None
    assert spur_bench.next_phase({0.0: [-2.5e-6] * 5, 20.0: [-0.5e-6] * 5}) is None
    assert spur_bench.next_phase({0.0: [-1e-6] * 5, 20.0: [1e-6] * 5}) is None


def test_search_steps_toward_the_smaller_current_where_the_slope_vanishes():
    print("a detector fed the wrong phase: flat between 0 and 20 degrees, smaller toward negative phases")
    flat = {0.0: [3.73e-6, 3.84e-6, 3.91e-6, 3.99e-6, 4.02e-6], 20.0: [3.82e-6, 3.89e-6, 3.94e-6, 3.99e-6, 4.00e-6]}
    assert spur_bench.next_phase(flat) == pytest.approx(-spur_bench.SEARCH_DEG)
    print("a current that stays positive is followed to smaller phases, one that stays negative to larger ones")
    falling = {0.0: [4.0e-6] * 5, 20.0: [3.9e-6] * 5}
    assert spur_bench.next_phase(falling) == pytest.approx(-spur_bench.SEARCH_DEG)
    negative = {0.0: [-4.0e-6] * 5, 20.0: [-3.9e-6] * 5}
    assert spur_bench.next_phase(negative) == pytest.approx(20.0 + spur_bench.SEARCH_DEG)
    print("a line that crosses 30 degrees below the held phases is followed there")
    line = {0.0: [3.0e-6] * 5, 20.0: [5.0e-6] * 5}
    assert spur_bench.next_phase(line) == pytest.approx(-30.0)
    flat[-40.0] = [-1e-6] * 5
    assert spur_bench.next_phase(flat) is None


def test_held_deck_leaves_out_the_loads_and_their_start():
    corner = spice.corner("tt")
    start = [".ic v(xbias.ng)=0.25", ".ic v(xlpf.vc1)=0.3", ".ic v(vt)=0.3", ".ic v(ed_a)=0.2", ".ic v(vtrim0)=0"]
    deck, _ = spur_bench.held_deck(block_netlist(), corner, 5, 0.1, 1e-9, 0.35, 10e-12, start)
    lines = deck.splitlines()
    assert ".ic v(xbias.ng)=0.25" in lines and ".ic v(vtrim0)=0" in lines
    assert not any(line.startswith(".ic v(" + node) for line in lines for node in ("xlpf", "vt)", "ed_a"))
    assert not any(line.startswith(("Xlpf", "Xenvdet", "Nring_vt", "Ced_in")) for line in lines)


# final value of a settling exponential

def exponential(final, start, time_constant, times):
    return [final + (start - final) * math.exp(-when / time_constant) for when in times]


def test_final_value_of_a_rising_and_a_falling_exponential():
    print("samples at 10, 20 and 30 ns of a 12 ns settling toward 180 mV, from above and from below")
    for start in (0.10, 0.26):
        samples = exponential(0.18, start, 12e-9, (10e-9, 20e-9, 30e-9))
        assert settling.final_value(samples, 0.5e-3) == pytest.approx(0.18, abs=1e-9)


def test_final_value_is_not_the_last_sample():
    print("a slow settling still 20 mV short at the last sample must read its end, not the sample")
    samples = exponential(0.20, 0.10, 25e-9, (20e-9, 30e-9, 40e-9))
    assert samples[-1] < 0.185
    assert settling.final_value(samples, 1e-3) == pytest.approx(0.20, abs=1e-6)


def test_final_value_of_a_flat_wave_is_its_last_sample():
    assert settling.final_value([0.15005, 0.14998, 0.15003], 2e-3) == pytest.approx(0.15003)


def test_final_value_of_a_slow_clean_tail():
    print("envdet's tail at ff_cold: changes of 0.957, 0.856 and 0.766 mV settle 6.5 mV above the last")
    samples = [0.272992 - 0.000957 / 0.8945, 0.272992, 0.273948, 0.274805]
    assert settling.final_value(samples, 2e-3) == pytest.approx(0.274805 + 0.000857 * 0.8945 / 0.1055, abs=2e-4)


def test_final_value_checks_an_earlier_sample():
    print("four samples on one exponential pass, and a second, faster pole in the first one fails")
    times = (10e-9, 20e-9, 30e-9, 40e-9)
    samples = exponential(0.18, 0.1, 15e-9, times)
    assert settling.final_value(samples, 0.5e-3) == pytest.approx(0.18, abs=1e-9)
    fast = [value + 0.03 * math.exp(-when / 3e-9) for value, when in zip(samples, times)]
    fast[0] += 0.01
    with pytest.raises(measure.MeasureError, match="single time constant"):
        settling.final_value(fast, 0.5e-3)


def test_final_value_refuses_a_slow_ramp_of_small_changes():
    print("0.7 mV every 8 ns is inside a 2 mV tolerance but not settled")
    with pytest.raises(measure.MeasureError, match="do not settle"):
        settling.final_value([0.1023, 0.1031, 0.1038, 0.1045], 2e-3)


@pytest.mark.parametrize("case", ["ramp", "growing", "ringing", "two", "nan", "text", "tolerance"])
def test_final_value_refuses_a_wave_that_does_not_settle_or_a_bad_input(case):
    samples = {"ramp": [0.10, 0.12, 0.14], "growing": [0.10, 0.11, 0.13], "ringing": [0.10, 0.20, 0.15],
               "two": [0.10, 0.12], "nan": [0.10, float("nan"), 0.12], "text": [0.1, "x", 0.2],
               "tolerance": [0.10, 0.15, 0.17]}[case]
    tolerance = -1.0 if case == "tolerance" else 0.5e-3
    with pytest.raises(measure.MeasureError):
        settling.final_value(samples, tolerance)


# replay loads, warm-up and reading times

DETECTOR = """.subckt rcpd refi divi divib divq divqb vdd vss
Nqa v0 divq ni vss nmos_lvt l=20n nfin=2
Nqb v0b divqb ni vss nmos_lvt l=20n nfin=2
Nqc v0b divq nib vss nmos_lvt l=20n nfin=3
Nqd v0 divqb nib vss nmos_lvt l=20n nfin=2
Npa v0 divib pq vdd pmos_lvt l=20n nfin=3
Npb v0b divi pq vdd pmos_lvt l=20n nfin=5
Nsw tail refi vss vss nmos_lvt l=20n nfin=7
.ends rcpd
"""


def test_replay_loads_each_phase_with_the_detector_gates():
    print("a detector with 5 fins on divq, 4 on divqb, 3 on divib and 5 on divi gives one load a phase")
    loads = spur_bench.detector_gate_loads(DETECTOR)
    assert sorted(loads) == sorted(["Nload_divq_nmos_lvt 0 divq 0 0 nmos_lvt l=20n nfin=5",
                                    "Nload_divqb_nmos_lvt 0 divqb 0 0 nmos_lvt l=20n nfin=4",
                                    "Nload_divib_pmos_lvt vdd divib vdd vdd pmos_lvt l=20n nfin=3",
                                    "Nload_divi_pmos_lvt vdd divi vdd vdd pmos_lvt l=20n nfin=5"])
    print("a detector without divib, one without fins, and no detector are refused")
    with pytest.raises(spice.SpiceError, match="divib"):
        spur_bench.detector_gate_loads(DETECTOR.replace("divib pq", "divi pq"))
    with pytest.raises(spice.SpiceError, match="fins"):
        spur_bench.detector_gate_loads(DETECTOR.replace("nfin=5", "nf=5"))
    with pytest.raises(spice.SpiceError, match="rcpd"):
        spur_bench.detector_gate_loads(DETECTOR.replace("rcpd", "other"))


def test_replay_deck_carries_the_detector_gates():
    corner = spice.corner("tt")
    period = 0.35 + 0.001 * np.sin(2 * np.pi * np.arange(spur_bench.REPLAY_POINTS) / spur_bench.REPLAY_POINTS)
    deck, _ = spur_bench.envelope_deck(block_netlist(), corner, 5, period, 10e-6, 1e-9, 24e-9)
    phases = [line.split()[2] for line in deck.splitlines() if line.startswith("Nload_")]
    assert sorted(phases) == sorted(spur_bench.PHASES)


def test_second_warm_up_runs_on_from_the_first():
    corner = spice.corner("tt")
    print("the first warm-up ramps the sine up from zero over 40 periods")
    lines, stop = spur_bench.warmup_lines(block_netlist(), corner, 5, 0.2)
    assert stop == pytest.approx(spur_bench.WARM_CYCLES * spur_bench.PERIOD)
    assert any(line.startswith("Bsine") and "0.2*sin(" in line and "(1 - exp(" in line for line in lines)
    print("the second starts where the first left every node, its amplitude moving from 0.2 to 0.7 V")
    state = [".ic v(xrefiq.zi)=0.35", ".ic v(ref)=0"]
    lines, stop = spur_bench.warmup_lines(block_netlist(), corner, 5, 0.7, (0.2, state))
    assert stop == pytest.approx(spur_bench.WARM_ON_CYCLES * spur_bench.PERIOD)
    assert stop < spur_bench.WARM_CYCLES * spur_bench.PERIOD
    sine = next(line for line in lines if line.startswith("Bsine"))
    assert "(0.7 + -0.5*exp(" in sine
    assert all(line in lines for line in state)
    for waits in (spur_bench.WARM_CYCLES, spur_bench.WARM_ON_CYCLES):
        assert float(waits).is_integer()


def test_every_replay_length_keeps_whole_periods_and_equal_spacing():
    for wait in (spur_bench.FIRST_WAIT, spur_bench.CODE_WAIT, spur_bench.SAME_CODE_WAIT, spur_bench.EXTRA_WAIT):
        assert wait / spur_bench.PERIOD == pytest.approx(round(wait / spur_bench.PERIOD))
        assert len(spur_bench.read_times(wait)) == spur_bench.READ_SAMPLES or wait == spur_bench.EXTRA_WAIT
    extra = spur_bench.EXTRA_WAIT / spur_bench.READ_SPACING
    assert extra == pytest.approx(round(extra))
    print("a run on continues the means at the same spacing")
    ends = [end for _, end in spur_bench.read_times(spur_bench.CODE_WAIT)]
    ends += [spur_bench.CODE_WAIT + end for _, end in spur_bench.read_times(spur_bench.EXTRA_WAIT)]
    assert np.diff(ends) == pytest.approx([spur_bench.READ_SPACING] * (len(ends) - 1))
