"""Waveform measurement cases"""

import dataclasses
import math

import numpy as np
import pytest

from kasro import measure, spice


def square(frequency, duty=0.5, delay=0.0, stop=40e-9, step=1e-12, high=0.7):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


def sine(frequency, stop=40e-9, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.3 * np.sin(2 * math.pi * frequency * (time - delay))


# frequency from crossings

def test_frequency_of_a_sine():
    time, wave = sine(250e6)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(250e6, rel=1e-4)


def test_frequency_of_a_fast_square_is_not_halved_or_doubled():
    time, wave = square(8e9, stop=5e-9, step=0.5e-12)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(8e9, rel=1e-3)


def test_frequency_window():
    time, first = square(5e9, stop=4e-9, step=0.25e-12)
    _, second = square(7e9, stop=4e-9, step=0.25e-12)
    wave = np.where(time < 2e-9, first, second)
    assert measure.frequency(time, wave, 0.35, start=2.1e-9) == pytest.approx(7e9, rel=5e-3)
    assert measure.frequency(time, wave, 0.35, stop=1.9e-9) == pytest.approx(5e9, rel=5e-3)


def test_crossings_interpolate_and_keep_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(time, wave, 0.25, "both") == pytest.approx([0.25, 2.75])


def test_frequency_needs_cycles():
    time, wave = square(1e9, stop=1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, wave, 0.35)


def test_garbled_waveforms_fail():
    time, wave = sine(250e6, stop=10e-9)
    wave[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, wave, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:-1], wave, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], wave, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.35, edge="up")


def test_duty():
    time, wave = square(1e9, duty=0.3, stop=20e-9)
    assert measure.duty(time, wave, 0.35) == pytest.approx(30.0, abs=0.1)


# band overlap

def test_band_overlap_known_answer():
    # band 0 spans 10 to 11, band 1 spans 9.5 to 10.4: 0.4 shared over the narrower span 0.9
    figures = measure.band_figures([10.0, 9.5], [11.0, 10.4])
    assert figures["overlap_min_pct"] == pytest.approx(100 * 0.4 / 0.9)
    assert figures["fmin"] == 9.5 and figures["fmax"] == 11.0


def test_band_gap_is_negative():
    figures = measure.band_figures([10.0, 9.0], [11.0, 9.8])
    assert figures["overlap_min_pct"] == pytest.approx(100 * -0.2 / 0.8)


@pytest.mark.parametrize("worst_first", [True, False])
def test_band_overlap_picks_the_worst_in_either_order(worst_first):
    # one pair shares 0.1 of a 0.5 span (20 %), the other at least half the narrower span
    low = [12.0, 11.6, 11.0]
    high = [12.6, 12.1, 11.9]
    if not worst_first:
        low = [12.0, 11.5, 11.1]
        high = [12.6, 12.3, 11.6]
    figures = measure.band_figures(low, high)
    assert figures["worst_pair"] == ((0, 1) if worst_first else (1, 2))
    assert figures["overlap_min_pct"] == pytest.approx(20.0)


def test_band_figures_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.band_figures([10.0], [11.0])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([10.0, 9.0], [11.0])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([10.0, math.nan], [11.0, 9.5])
    with pytest.raises(measure.MeasureError):
        measure.band_figures([10.0, 9.0], [9.0, 9.5])


# supply power

def test_average_power_of_a_constant_draw():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3)


def test_average_power_weights_by_time_not_by_sample():
    # dense samples during a short pulse must not inflate the mean
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.00001e-9, 10e-9, 10)])
    current = np.where(time <= 1e-9, -10e-3, -1e-3)
    expected = 0.7 * (10e-3 * 1e-9 + 1e-3 * 9e-9) / 10e-9
    assert measure.average_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(expected, rel=2e-3)


def test_average_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, -np.ones_like(time), 0.7, 5e-9, 12e-9)


# phase between refi and divi

def test_phase_error_sign_and_size():
    period = 4e-9
    reference = np.arange(10) * period
    late = reference + period * 10 / 360
    early = reference - period * 25 / 360
    times, errors = measure.phase_error_deg(reference, late, period)
    assert times == pytest.approx(reference)
    assert errors == pytest.approx(np.full(10, 10.0))
    assert measure.phase_error_deg(reference, early, period)[1] == pytest.approx(np.full(10, -25.0))


def test_phase_error_from_waveforms():
    period = 4e-9
    time, refi = square(250e6, stop=40e-9, step=2e-12)
    _, divi = square(250e6, stop=40e-9, step=2e-12, delay=period * 30 / 360)
    _, errors = measure.phase_error_deg(measure.crossings(time, refi, 0.35), measure.crossings(time, divi, 0.35), period)
    assert np.median(errors) == pytest.approx(30.0, abs=0.5)


def test_launched_edges_drop_the_time_step_quantisation():
    ring = np.arange(400) * 125e-12 + 3e-12
    chosen = ring[32::32]
    quantised = chosen + 21e-12 + np.random.default_rng(5).uniform(0, 5e-12, chosen.size)
    launched = measure.launched_edges(quantised, ring)
    assert np.ptp(launched - chosen) == pytest.approx(0.0, abs=1e-16)
    assert float(np.mean(launched - chosen)) == pytest.approx(23.5e-12, abs=1e-12)


def test_launched_edges_keep_a_slipped_cycle():
    ring = np.arange(400) * 125e-12
    chosen = np.concatenate([ring[32:200:32], ring[225::32]])
    launched = measure.launched_edges(chosen + 20e-12, ring)
    assert np.diff(launched) == pytest.approx(np.diff(chosen))


@pytest.mark.parametrize("bad", [
    ([1e-9], [2e-9, 3e-9]),
    ([], [0.0, 1e-9]),
    ([1e-9], [0.0]),
    ([1e-9, float("nan")], [0.0, 1e-9]),
    ([2e-9], [1e-9, 0.5e-9]),
])
def test_launched_edges_refuse_garbled_input(bad):
    with pytest.raises(measure.MeasureError):
        measure.launched_edges(*bad)


def test_launched_edges_refuse_mixed_pairing():
    ring = np.arange(100) * 125e-12
    feedback = np.array([ring[10] + 20e-12, ring[42] + 110e-12])
    with pytest.raises(measure.MeasureError):
        measure.launched_edges(feedback, ring)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_error_deg([], [1e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_deg([0.0], [1e-9], -4e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_deg([0.0, 4e-9], [math.nan, 4e-9], 4e-9)


def test_phase_error_raises_on_a_dropped_feedback_edge():
    period = 4e-9
    reference = np.arange(20) * period
    feedback = np.delete(reference + 0.1e-9, 12)
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        measure.phase_error_deg(reference, feedback, period)


def test_phase_error_raises_on_a_halving_divider():
    # every other reference edge sits a whole period from the nearest feedback edge
    period = 4e-9
    reference = np.arange(20) * period
    with pytest.raises(measure.MeasureError):
        measure.phase_error_deg(reference, reference[::2], period)


def test_phase_error_pairs_each_error_with_its_own_edge():
    period = 4e-9
    reference = np.arange(5) * period
    offsets = np.array([1.0, -2.0, 3.0, -4.0, 5.0])
    times, errors = measure.phase_error_deg(reference, reference + offsets / 360 * period, period)
    assert times == pytest.approx(reference)
    assert errors == pytest.approx(offsets)


# the lock criterion on edge times

def settling(start=10.0, decay=0.8, cycles=60):
    return start * decay ** np.arange(cycles)


def test_settled_at_known_cycle():
    errors = settling()
    index = measure.settled_at(errors, 0.0, 0.5, 20)
    assert index == int(np.ceil(math.log(0.05) / math.log(0.8)))


def test_not_settled_when_the_tail_is_short():
    errors = settling(cycles=25)
    assert measure.settled_at(errors, 0.0, 0.5, 20) is None


def test_a_late_slip_breaks_lock():
    errors = settling(cycles=80)
    errors[50] = 3.0
    assert measure.settled_at(errors, 0.0, 0.5, 20) == 51
    errors[70] = -3.0
    assert measure.settled_at(errors, 0.0, 0.5, 20) is None


def test_settled_tracks_a_signed_offset():
    errors = -5.0 + settling()
    assert measure.settled_at(errors, -5.0, 0.5, 20) is not None
    assert measure.settled_at(errors, 5.0, 0.5, 20) is None


# the settled test on a synthetic loop

PERIOD = 4e-9
RATIO = 32
RELEASE = 2e-9


def run(errors, ring_per_cycle=RATIO, ring_ppm=0.0, feedback_every=1, vt=None, offset=0.5):
    """Edges and vt of a loop whose phase error at each reference edge is given."""
    errors = np.asarray(errors, dtype=float)
    reference = RELEASE + 0.5e-9 + np.arange(errors.size + 1) * PERIOD
    feedback = (reference[:-1] + errors / 360 * PERIOD)[::feedback_every]
    ring_period = PERIOD / ring_per_cycle / (1 + ring_ppm * 1e-6)
    ring = reference[0] + (np.arange(int((reference[-1] - reference[0]) / ring_period) + ring_per_cycle) + offset) * ring_period
    ring = ring[ring < reference[-1] + PERIOD / 2]
    time = np.linspace(0, reference[-1] + PERIOD, 4001)
    wave = np.full_like(time, 0.35) if vt is None else vt(time)
    return reference, feedback, ring, time, wave


def judge(errors, step=10.0, **options):
    reference, feedback, ring, time, wave = run(errors, **options)
    return measure.settled(reference, feedback, ring, time, wave, step, RATIO, RELEASE)


def decaying(cycles=80, start=10.0, decay=0.8):
    # a fixed pattern of +-0.05 degree stands in for the detector's ripple
    return start * decay ** np.arange(cycles) + 0.05 * np.where(np.arange(cycles) % 3 == 0, 1.0, -0.5)


def test_a_settled_run_reads_as_locked():
    print("settled test: a settled run")
    result = judge(decaying())
    assert result.locked
    assert result.parts() == {"final": True, "drift": True, "count": True, "window": True}
    assert result.counts == pytest.approx([RATIO] * 20)
    assert abs(result.final_deg) < 0.05


def test_a_slow_exponential_tail_is_not_locked():
    # 2 degrees left on a 32-cycle pole, as the filter zero leaves it, spreads only 0.07 degree
    print("settled test: a slow tail")
    cycles = np.arange(80)
    result = judge(decaying() + 2.0 * np.exp(-cycles / 32))
    assert result.final and result.count and result.window
    assert not result.drift and not result.locked
    assert result.drift_deg == pytest.approx(-0.14, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_ramp_of_0_045_degree_a_cycle_is_not_locked(sign):
    # a ring 125 ppm off slips one cycle in 250 reference cycles, so the count can't see it
    print(f"settled test: a ramp of {sign * 0.045:+.3f} degree a cycle")
    cycles = np.arange(80)
    result = judge(decaying() + sign * 0.045 * (cycles - 70), ring_ppm=sign * 125)
    assert result.final and result.count
    assert not result.drift and not result.locked
    assert result.drift_deg == pytest.approx(sign * 0.045 * 19, rel=0.05)


def test_a_halving_divider_is_not_locked():
    print("settled test: a halving divider")
    result = judge(np.zeros(80), ring_per_cycle=RATIO // 2, feedback_every=2)
    assert not result.count and not result.locked
    assert result.counts == pytest.approx([RATIO // 2] * 20)


def test_a_dropped_feedback_edge_raises():
    print("settled test: a dropped feedback edge")
    reference, feedback, ring, time, wave = run(decaying())
    feedback = np.delete(feedback, 70)
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        measure.settled(reference, feedback, ring, time, wave, 10.0, RATIO, RELEASE)


@pytest.mark.parametrize("offset", [0.0, 0.02, 0.98, 0.5])
def test_a_ring_edge_on_the_reference_edge_still_counts(offset):
    # in lock a ring edge can sit on the reference edge, with a picosecond of jitter either way
    print(f"settled test: ring edges {offset} of a ring period after the reference edges")
    reference, feedback, ring, time, wave = run(decaying(), offset=offset)
    jitter = 1e-12 * np.where(np.arange(ring.size) % 2 == 0, 1.0, -1.0)
    result = measure.settled(reference, feedback, ring + jitter, time, wave, 10.0, RATIO, RELEASE)
    assert result.count and result.counts == pytest.approx([RATIO] * 20, abs=0.01)


def test_ring_cycles_read_the_fraction_between_edges():
    # a ring 1 % slow makes 31.68 cycles in each reference cycle
    reference = np.arange(6) * PERIOD
    ring = -0.2e-9 + np.arange(200) * PERIOD / RATIO * 1.01
    assert measure.ring_cycles(reference, ring) == pytest.approx(np.full(5, RATIO / 1.01))
    assert np.all(np.isnan(measure.ring_cycles(reference, ring[:40])[1:]))


def test_a_correcting_ring_still_counts_32():
    # the ring's edges slide by 0.3 of a ring cycle across the judged cycles, past a reference edge
    print("settled test: ring edges sliding across a reference edge")
    reference, feedback, ring, time, wave = run(decaying(), offset=0.1)
    ring = ring - 0.3 * PERIOD / RATIO * np.clip((ring - reference[60]) / (reference[-1] - reference[60]), 0, 1)
    result = measure.settled(reference, feedback, ring, time, wave, 10.0, RATIO, RELEASE)
    assert result.count


def test_one_extra_ring_cycle_fails_the_count():
    print("settled test: a ring slip of one cycle")
    reference, feedback, ring, time, wave = run(decaying())
    ring = np.sort(np.append(ring, reference[70] + 0.01 * PERIOD + 0.5 * PERIOD / RATIO))
    result = measure.settled(reference, feedback, ring, time, wave, 10.0, RATIO, RELEASE)
    assert not result.count and not result.locked
    assert list(np.round(result.counts)).count(RATIO + 1) == 1


@pytest.mark.parametrize("deviation, passes", [(0.45, True), (0.55, False), (-0.55, False)])
def test_the_final_band_is_5_percent_of_the_step(deviation, passes):
    print(f"settled test: one cycle {deviation:+.2f} degree off")
    errors = 10.0 * 0.7 ** np.arange(80)
    errors[70] += deviation * 20 / 19
    result = judge(errors)
    assert result.final == passes
    assert result.drift


def test_the_band_scales_with_the_step():
    print("settled test: the same run against a 20 degree step")
    errors = 10.0 * 0.7 ** np.arange(80)
    errors[70] += 0.8
    assert not judge(errors, step=10.0).final
    assert judge(errors, step=-20.0).final


@pytest.mark.parametrize("high, low", [(0.52, 0.30), (0.40, 0.18)])
def test_vt_outside_the_window_is_not_locked(high, low):
    print(f"settled test: vt from {low} to {high} V")
    # the excursion comes early in the run, long before the judged cycles
    result = judge(decaying(), vt=lambda time: np.where(time < 40e-9, np.where(time < 20e-9, high, low), 0.35))
    assert not result.window and not result.locked
    assert result.final and result.drift and result.count
    assert result.vt_high == pytest.approx(high) and result.vt_low == pytest.approx(low)


def test_vt_before_the_release_is_not_judged():
    result = judge(decaying(), vt=lambda time: np.where(time < RELEASE, 0.1, 0.35))
    assert result.window


def test_the_settled_test_refuses_garbled_input():
    print("settled test: garbled input")
    reference, feedback, ring, time, wave = run(decaying())
    bad = wave.copy()
    bad[10] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.settled(reference, feedback, ring, time, bad, 10.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference, feedback, ring, time[:-1], wave, 10.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference[:15], feedback, ring, time, wave, 10.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference, feedback, ring, time, wave, 0.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference[::-1], feedback, ring, time, wave, 10.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference, feedback, [math.nan], time, wave, 10.0, RATIO, RELEASE)
    with pytest.raises(measure.MeasureError):
        measure.settled(reference, feedback, ring, time[:100], wave[:100], 10.0, RATIO, RELEASE)


# loop bench presets

def test_filter_values_scale_by_the_corner():
    from kasro import spice
    from kasro.benches import loop
    print("loop preset: filter values at ss_hot")
    corner = spice.corner("ss_hot")
    text = ".subckt lpf vc vt vss\nR1 vc vc1 {5.02k*rfac}\nC1 vc1 vss {29.9p*cfac}\nC2 vc vss {233f*cfac}\n" \
           "R3 vc vt {10k*rfac}\nC3 vt vss {234f*cfac}\n.ends\n"
    parts = loop.filter_values(text, corner)
    assert parts["R1"] == pytest.approx(5.02e3 * 1.2)
    assert parts["C1"] == pytest.approx(29.9e-12 * 1.2)
    assert parts["R3"] == pytest.approx(10e3 * 1.2)
    with pytest.raises(spice.SpiceError):
        loop.filter_values(text.replace("C3 vt vss {234f*cfac}\n", ""), corner)
    with pytest.raises(spice.SpiceError):
        loop.part_value("{5.02k*wfac}", corner)
    with pytest.raises(spice.SpiceError):
        loop.part_value("{five*rfac}", corner)


def test_c1_preset_undoes_the_hold_decay_and_the_charge_sharing():
    from kasro.benches import loop
    print("loop preset: C1 for the lock point")
    # R1*C1 equal to the hold, so the offset must start e times larger
    parts = {"R1": loop.RELEASE / 1e-12, "C1": 1e-12, "C2": 0.0, "C3": 0.0}
    vc1, landing = loop.vc1_preset(parts, 0.35, 0.40)
    assert landing == pytest.approx(0.40)
    assert vc1 - 0.35 == pytest.approx(0.05 * math.e)
    # C2 and C3 as large as C1 halve the offset when they share its charge
    parts = {"R1": loop.RELEASE / 1e-12, "C1": 1e-12, "C2": 0.5e-12, "C3": 0.5e-12}
    vc1, landing = loop.vc1_preset(parts, 0.35, 0.30)
    assert landing == pytest.approx(0.25)
    assert vc1 - 0.35 == pytest.approx(-0.10 * math.e)


def test_step_error_reads_the_model_at_the_run_edges(tmp_path, capsys):
    from kasro import model
    from kasro.benches import loop
    print("model agreement: a run that is the model itself, 0.4 cycle after the release")
    params = model.LoopParams(kpd=0.164, pd_pole_hz=213e6, gm=140e-6, rout=767e3, r1=6024.0, c1=35.9e-12,
                              c2=280e-15, r3=12e3, c3=281e-15, kvco=1.61e9, n=32)
    cycles = np.arange(100)
    response = np.interp(cycles + 0.4, np.arange(102), model.SampledLoop(params).step_errors(-10.0, 102))
    reference = loop.RELEASE + (cycles + 0.4) * loop.PERIOD
    loop.step_error("behav", tmp_path, params, reference, response + 0.5, 0.0)
    shown = capsys.readouterr().out
    assert "model step -10.000 deg" in shown
    assert float(shown.split("step_error_pct = ")[-1]) < 0.1

    # the same run read as if its first edge came a whole cycle later than it did
    loop.step_error("behav", tmp_path, params, reference + loop.PERIOD, response + 0.5, 0.0)
    assert float(capsys.readouterr().out.split("step_error_pct = ")[-1]) > 5


def test_step_error_keeps_track_drive_apart_from_the_step(tmp_path, capsys):
    from kasro import model
    from kasro.benches import loop
    print("model agreement: a run with track driven 30 mV off vmid, read with and without the drive")
    params = model.LoopParams(kpd=0.143, pd_pole_hz=307e6, gm=225e-6, rout=1286e3, r1=3120.0, c1=46.1e-12,
                              c2=360e-15, r3=8e3, c3=281e-15, kvco=2.46e9, n=32, kvtr=10.9e9, track_gm=402e-9,
                              track_c=36e-12, track_drive_v=0.03)
    cycles = np.arange(100)
    response = np.interp(cycles + 0.4, np.arange(102), model.SampledLoop(params).step_errors(-10.0, 102))
    reference = loop.RELEASE + (cycles + 0.4) * loop.PERIOD
    loop.step_error("behav", tmp_path, params, reference, response, 0.0)
    shown = capsys.readouterr().out
    assert "model step -10.000 deg" in shown
    assert float(shown.split("step_error_pct = ")[-1]) < 0.1

    # the drive reversed must not match
    loop.step_error("behav", tmp_path, dataclasses.replace(params, track_drive_v=-0.03), reference, response, 0.0)
    assert float(capsys.readouterr().out.split("step_error_pct = ")[-1]) > 1


def test_step_error_starts_the_model_where_the_run_started(tmp_path, capsys):
    from kasro import model
    from kasro.benches import loop
    print("model agreement: a run started at the quiet start, read from that start and from the lock point")
    params = model.LoopParams(kpd=0.168, pd_pole_hz=293e6, gm=189e-6, rout=1375e3, r1=3900.0, c1=38.4e-12,
                              c2=300e-15, r3=10e3, c3=234e-15, kvco=2.2e9, n=32, kvtr=14.8e9, track_gm=386e-9,
                              track_c=30e-12, track_drive_v=-0.006)
    sampled = model.SampledLoop(params)
    start = sampled.quiet_start_v(10.0)
    cycles = np.arange(60)
    response = np.interp(cycles + 0.4, np.arange(62), sampled.step_errors(10.0, 62, start))
    reference = loop.RELEASE + (cycles + 0.4) * loop.PERIOD
    loop.step_error("sch", tmp_path, params, reference, response, start)
    shown = capsys.readouterr().out
    assert "model step +10.000 deg" in shown
    assert float(shown.split("step_error_pct = ")[-1]) < 0.1

    # read as if C1 had started at the lock point
    loop.step_error("sch", tmp_path, params, reference, response, 0.0)
    assert float(capsys.readouterr().out.split("step_error_pct = ")[-1]) > 5


class LineSweep:
    """A band whose frequency is a straight line, or bends with a square term, through 7.97 GHz at 0.3497 V."""

    def __init__(self, gain, bend=0.0):
        self.gain, self.bend = gain, bend

    def frequency(self, voltage):
        offset = np.asarray(voltage, dtype=float) - 0.3497
        return 7.97e9 + self.gain * offset + self.bend * offset ** 2


def hold_waves(vdd, rate, creep):
    from kasro.benches import loop
    time = np.arange(0, loop.RELEASE + 2e-9, 0.5e-12)
    return {"time": time,
            "v(xdut.ck)": vdd / 2 + 0.3 * np.sin(2 * math.pi * rate * time),
            "v(xdut.vt)": np.full(time.size, 0.3497),
            "v(xdut.vtr)": 0.3330 + creep * np.clip((time - (loop.RELEASE - loop.PERIOD)) / loop.PERIOD, 0, 1)}


def test_lock_point_read_in_the_hold_follows_vtr_to_the_release():
    from kasro.benches import loop
    print("lock point from the hold: ring at 7.97 GHz, vt still at 0.3497 V, vtr creeping 0.2 mV in the last cycle")
    kvco, kvtr, vdd = 2.46e9, 10.9e9, 0.665
    waves = hold_waves(vdd, 7.97e9, 0.2e-3)
    lock, read, held = loop.held_lock_point(waves, vdd, LineSweep(kvco), kvtr)
    moved = 7.97e9 + kvtr * 0.1e-3
    print(f"lock point {lock:.5f} V at {read / 1e9:.5f} GHz")
    assert held == pytest.approx(0.3497)
    assert read == pytest.approx(moved, rel=2e-5)
    assert lock == pytest.approx(0.3497 + (8e9 - moved) / kvco, abs=2e-5)

    # without the vtr gain the read is 0.44 mV high, and the sign of the creep matters
    plain = loop.held_lock_point(waves, vdd, LineSweep(kvco))[0]
    assert plain - lock == pytest.approx(kvtr * 0.1e-3 / kvco, rel=0.05)
    waves["v(xdut.vtr)"] = 2 * 0.3330 - waves["v(xdut.vtr)"]
    assert loop.held_lock_point(waves, vdd, LineSweep(kvco), kvtr)[0] > plain


def test_lock_point_read_in_the_hold_follows_the_curve():
    from kasro.benches import loop
    print("lock point from the hold: 30 mV to the lock point along a band whose gain falls 5 % across it")
    vdd, gain, bend = 0.7, 1.0e9, -0.85e9
    waves = hold_waves(vdd, 7.97e9, 0.0)
    lock = loop.held_lock_point(waves, vdd, LineSweep(gain, bend))[0]
    offset = (-gain + math.sqrt(gain ** 2 + 4 * bend * 0.03e9)) / (2 * bend)
    print(f"lock point {lock:.5f} V against {0.3497 + offset:.5f} V; the straight line gives {0.3497 + 0.03:.5f} V")
    assert lock == pytest.approx(0.3497 + offset, abs=2e-5)
    assert abs(lock - (0.3497 + 0.03)) > 3e-4

    # a rate that the band can't reach inside the window fails
    with pytest.raises(spice.SpiceError):
        loop.held_lock_point(hold_waves(vdd, 7.5e9, 0.0), vdd, LineSweep(gain, bend))


def test_c1_landing_counts_c2_and_c3_at_their_hold_level():
    from kasro.benches import loop
    print("C1's landing: C2 and C3 held at 0.358 V, the filter's mean aimed at 0.390 V")
    parts = {"R1": 4.68e3, "C1": 46.08e-12, "C2": 0.36e-12, "C3": 0.2808e-12}
    time = np.array([0.0, loop.RELEASE, loop.RELEASE + 1e-9])
    waves = {"time": time, "v(xdut.vc)": np.full(3, 0.358), "v(xdut.vt)": np.full(3, 0.3576)}
    landing = loop.c1_landing(parts, waves, 0.390)
    waves["v(xdut.xlpf.vc1)"] = np.full(3, landing)
    print(f"C1 lands at {landing:.5f} V")
    assert float(loop.filter_mean(waves, parts, loop.RELEASE)) == pytest.approx(0.390, abs=1e-9)

    # C2 and C3 taken at vdd/2 would put C1 0.35 mV high
    assert loop.vc1_preset(parts, 0.3325, 0.390)[1] - landing == pytest.approx(0.352e-3, rel=0.02)


def test_reference_sine_after_the_warm_up_continues_its_phase():
    from kasro.benches import loop
    print("reference delay for a 10 degree advance, and the sine at the warm-up's end against the loop's start")
    delay = loop.reference_delay(10.0)
    assert delay == pytest.approx(350 / 360 / 250e6, rel=1e-12)
    assert loop.reference_delay(-90.0) == pytest.approx(0.25 / 250e6, rel=1e-12)

    # evaluate both sources as ngspice would, with vdd/2 set
    def value(line, time, vdd=0.7):
        expression = line.split("V=", 1)[1].replace("{vdd/2}", str(vdd / 2)).replace("^", "**")
        return eval(expression, {"sin": math.sin, "exp": math.exp, "time": time})

    warm_end = loop.WARM_CYCLES * loop.PERIOD
    warm = value(loop.reference_sine(delay, loop.WARM_RISE), warm_end)
    start = value(loop.reference_sine(delay), 0.0)
    print(f"warm-up ends at {warm:.6f} V, the loop starts at {start:.6f} V")
    assert warm == pytest.approx(start, abs=1e-6)

    # the rising envelope starts from the sine's mid-level
    assert value(loop.reference_sine(delay, loop.WARM_RISE), 0.0) == pytest.approx(0.35, abs=1e-12)

    # a quarter period later the two would differ by the whole amplitude's slope, which the test would catch
    assert abs(value(loop.reference_sine(delay), loop.PERIOD / 4) - start) > 0.1


def integrator_with_poles(frequency, crossover, poles):
    """An integrator of unit gain at crossover with real poles, as a track loop with its line filters."""
    s = 2j * math.pi * frequency
    gain = 2 * math.pi * crossover / s
    for pole in poles:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def test_loop_margin_of_an_integrator_with_one_pole():
    print("loop margin: an integrator crossing at 10 kHz with a pole at 10 kHz, about 45 degrees")
    frequency = np.logspace(2, 7, 401)
    gain = integrator_with_poles(frequency, 10e3, [10e3])
    crossover, margin = measure.loop_margin(frequency, gain)
    # |L| = 1 where f/fc * sqrt(1 + (f/fp)^2) = 1 with fc = fp, so f = fc * 0.786
    assert crossover == pytest.approx(10e3 * math.sqrt((math.sqrt(5) - 1) / 2), rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / 10e3)), abs=0.3)


def test_loop_margin_sees_a_second_pole_and_a_factor_of_two():
    print("loop margin: a second pole lowers the margin, and twice the gain crosses higher")
    frequency = np.logspace(2, 7, 401)
    one = measure.loop_margin(frequency, integrator_with_poles(frequency, 10e3, [50e3]))
    two = measure.loop_margin(frequency, integrator_with_poles(frequency, 10e3, [50e3, 27e3]))
    double = measure.loop_margin(frequency, 2 * integrator_with_poles(frequency, 10e3, [50e3]))
    assert two[1] < one[1] - 15
    assert double[0] > 1.8 * one[0] and double[1] < one[1]


@pytest.mark.parametrize("frequency, gain", [
    ([1e3], [2.0]),
    ([1e3, 1e4], [0.5, 0.1]),
    ([1e3, 1e4], [5.0, 2.0]),
    ([1e4, 1e3], [5.0, 0.1]),
    ([1e3, 1e4], [float("nan"), 0.1]),
])
def test_loop_margin_refuses_a_grid_without_a_crossover_or_garbled(frequency, gain):
    print(f"loop margin: {gain} at {frequency} is refused")
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(frequency, gain)
