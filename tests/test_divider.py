"""Divider bench cases"""

import math

import numpy as np
import pytest

from kasro import measure, mismatch, quadrature, spice
from kasro.benches import divider

PERIOD = 4e-9


def pair(count=4, skew=0.0, start=1e-9):
    in_phase = start + PERIOD * np.arange(count)
    return in_phase, in_phase + PERIOD / 4 + skew


# I/Q error reader

def test_quadrature_pair_reads_zero():
    in_phase, quad = pair()
    assert quadrature.iq_error_deg(in_phase, quad, PERIOD) == pytest.approx([0.0] * 3, abs=1e-9)


@pytest.mark.parametrize("skew_ps, angle", [(5.0, 0.45), (-10.0, -0.9), (1e12 * PERIOD / 36, 10.0)])
def test_known_skew_reads_its_angle_and_sign(skew_ps, angle):
    in_phase, quad = pair(skew=skew_ps * 1e-12)
    assert quadrature.iq_error_deg(in_phase, quad, PERIOD) == pytest.approx([angle] * 3, abs=1e-3)


def test_error_scales_with_the_period_given():
    in_phase, quad = pair(skew=20e-12)
    assert np.mean(quadrature.iq_error_deg(in_phase, quad, PERIOD)) == pytest.approx(1.8, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        quadrature.iq_error_deg(in_phase, quad, PERIOD / 2)


def test_swapped_pair_fails():
    in_phase, quad = pair()
    with pytest.raises(measure.MeasureError, match="swapped or inverted"):
        quadrature.iq_error_deg(quad, in_phase, PERIOD)


def test_inverted_quadrature_fails():
    in_phase, quad = pair()
    with pytest.raises(measure.MeasureError, match="swapped or inverted"):
        quadrature.iq_error_deg(in_phase, quad + PERIOD / 2, PERIOD)


def test_missing_in_phase_edge_fails():
    in_phase, quad = pair(count=5)
    with pytest.raises(measure.MeasureError, match="missing or extra"):
        quadrature.iq_error_deg(np.delete(in_phase, 2), quad, PERIOD)


def test_missing_quadrature_edge_fails():
    in_phase, quad = pair(count=5)
    with pytest.raises(measure.MeasureError, match="0 quadrature edges"):
        quadrature.iq_error_deg(in_phase, np.delete(quad, 1), PERIOD)


def test_extra_quadrature_edge_fails():
    in_phase, quad = pair(count=5)
    with pytest.raises(measure.MeasureError, match="2 quadrature edges"):
        quadrature.iq_error_deg(in_phase, np.sort(np.append(quad, quad[1] + 1e-9)), PERIOD)


@pytest.mark.parametrize("garble", ["nan", "backwards", "nested", "one edge"])
def test_garbled_edges_fail(garble):
    in_phase, quad = pair()
    if garble == "nan":
        quad[1] = math.nan
    elif garble == "backwards":
        in_phase = in_phase[::-1]
    elif garble == "nested":
        in_phase = in_phase.reshape(2, 2)
    else:
        in_phase = in_phase[:1]
    with pytest.raises(measure.MeasureError):
        quadrature.iq_error_deg(in_phase, quad, PERIOD)


# I/Q error over one window

def window(skew_rise=0.0, skew_fall=0.0, start=1e-9, halves=2):
    """Edges of a quadrature pair from a rising in-phase edge on, over the given half periods."""
    in_phase = start + PERIOD / 2 * np.arange(halves)
    quad = in_phase + PERIOD / 4 + np.where(np.arange(halves) % 2, skew_fall, skew_rise)
    return in_phase[::2], in_phase[1::2], quad[::2], quad[1::2]


def test_window_reads_each_polarity():
    found = quadrature.iq_window_deg(*window(5e-12, -10e-12), PERIOD)
    assert found["rise"] == pytest.approx([0.45], abs=1e-6)
    assert found["fall"] == pytest.approx([-0.9], abs=1e-6)


def test_window_may_start_on_a_falling_edge():
    rises, falls, quad_rises, quad_falls = window(5e-12, -10e-12, halves=3)
    found = quadrature.iq_window_deg(rises[1:], falls, quad_rises[1:], quad_falls, PERIOD)
    assert found["fall"] == pytest.approx([-0.9], abs=1e-6)
    assert found["rise"] == pytest.approx([0.45], abs=1e-6)


def test_window_skips_the_last_edge_without_its_quadrature():
    rises, falls, quad_rises, quad_falls = window(5e-12, -10e-12, halves=3)
    found = quadrature.iq_window_deg(rises, falls, quad_rises[:1], quad_falls, PERIOD, count=3)
    assert found["rise"] == pytest.approx([0.45], abs=1e-6)
    with pytest.raises(measure.MeasureError, match="at least 3"):
        quadrature.iq_window_deg(*window(), PERIOD, count=3)


def test_window_fails_on_a_wrong_ratio():
    rises, falls, quad_rises, quad_falls = window()
    with pytest.raises(measure.MeasureError, match="not half a period"):
        quadrature.iq_window_deg(rises, falls + 2 * 125e-12, quad_rises, quad_falls + 2 * 125e-12, PERIOD)
    with pytest.raises(measure.MeasureError, match="not half a period"):
        quadrature.iq_window_deg(rises, falls, quad_rises, quad_falls, PERIOD * 30 / 32)


def test_window_fails_on_a_missing_or_swapped_edge():
    rises, falls, quad_rises, quad_falls = window(halves=4)
    with pytest.raises(measure.MeasureError, match="missing or extra"):
        quadrature.iq_window_deg(rises, falls[1:], quad_rises, quad_falls, PERIOD)
    with pytest.raises(measure.MeasureError, match="0 quadrature edges"):
        quadrature.iq_window_deg(rises, falls, quad_rises[1:], quad_falls, PERIOD)
    with pytest.raises(measure.MeasureError, match="no fall edge"):
        quadrature.iq_window_deg(*window()[:3], [], PERIOD)
    with pytest.raises(measure.MeasureError):
        quadrature.iq_window_deg(quad_rises, quad_falls, rises, falls, PERIOD)
    with pytest.raises(measure.MeasureError, match="swapped or inverted"):
        quadrature.iq_window_deg(*window(PERIOD * 0.2, PERIOD * 0.2), PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD, math.nan])
def test_window_bad_period_fails(period):
    with pytest.raises(measure.MeasureError):
        quadrature.iq_window_deg(*window(), period)


@pytest.mark.parametrize("period", [0.0, -PERIOD, math.nan])
def test_bad_period_fails(period):
    in_phase, quad = pair()
    with pytest.raises(measure.MeasureError):
        quadrature.iq_error_deg(in_phase, quad, period)


# retiming margins

def test_margins_of_a_fixed_offset():
    clock = 125e-12 * np.arange(40)
    data = clock[5:30:4] + 40e-12
    setup, hold = quadrature.retiming_margins(data, clock)
    assert setup == pytest.approx(85e-12)
    assert hold == pytest.approx(40e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_pick_the_worst_change_in_either_order(order):
    clock = 125e-12 * np.arange(40)
    offsets = [100e-12, 30e-12][::order]
    data = np.array([clock[10] + offsets[0], clock[20] + offsets[1]])
    setup, hold = quadrature.retiming_margins(data, clock)
    assert setup == pytest.approx(25e-12)
    assert hold == pytest.approx(30e-12)


def test_margins_need_a_change_between_clock_edges():
    clock = 125e-12 * np.arange(10)
    with pytest.raises(measure.MeasureError):
        quadrature.retiming_margins([2e-9], clock)
    with pytest.raises(measure.MeasureError):
        quadrature.retiming_margins([100e-12], [50e-12])


# seeded mismatch

NETLIST = """* flop and its user
.subckt inner d q vdd vss
Nn1 q d vss vss nmos_lvt l=20n nfin=1
Np1 q d vdd vdd pmos_lvt l=20n
+ nfin=4
Cw_q q vss {cw}
.ends inner

.subckt outer a b vdd vss
Xone a m vdd vss inner
Xtwo m b vdd vss inner
Nn2 b a vss vss nmos_lvt l=20n nfin=2
.ends outer
"""


def test_every_finfet_gets_its_own_draw():
    text, draws = mismatch.seeded(NETLIST, ["outer"], 3)
    assert [draw.path for draw in draws] == ["outer.xone.nn1", "outer.xone.np1", "outer.xtwo.nn1", "outer.xtwo.np1",
                                             "outer.nn2"]
    assert len({draw.delvtrand for draw in draws}) == 5
    assert text.count("delvtrand=") == 5
    assert ".subckt outer_seed3 a b vdd vss" in text
    assert "Xone a m vdd vss outer_seed3_xone" in text
    assert ".subckt outer_seed3_xtwo d q vdd vss" in text
    assert "Cw_q q vss {cw}" in text


def test_draws_repeat_by_seed_and_differ_between_seeds():
    _, first = mismatch.seeded(NETLIST, ["outer"], 7)
    _, again = mismatch.seeded(NETLIST, ["outer"], 7)
    _, other = mismatch.seeded(NETLIST, ["outer"], 8)
    assert [draw.delvtrand for draw in first] == [draw.delvtrand for draw in again]
    assert [draw.delvtrand for draw in first] != [draw.delvtrand for draw in other]


@pytest.mark.parametrize("fins", [1, 4])
def test_sigma_falls_with_the_root_of_the_fins(fins):
    lines = [f"Nn{index} d g s b nmos_lvt l=20n nfin={fins}" for index in range(4000)]
    text = ".subckt wide d g s b\n" + "\n".join(lines) + "\n.ends wide\n"
    _, draws = mismatch.seeded(text, ["wide"], 1)
    shifts = np.array([draw.delvtrand for draw in draws])
    assert np.std(shifts) == pytest.approx(0.015 / math.sqrt(fins), rel=0.05)
    assert abs(np.mean(shifts)) < 0.1 * 0.015 / math.sqrt(fins)


@pytest.mark.parametrize("text, cell", [
    (NETLIST, "missing"),
    (".subckt bad d\nNn1 d d 0 0 nmos_lvt l=20n\n.ends bad\n", "bad"),
    (".subckt bad d\nNn1 d d 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends bad\n", "bad"),
    (".subckt bad d\nNn1 d d 0 0 nmos_lvt l=20n nfin=1\n", "bad"),
    (".subckt bad d\nXone d\n.ends bad\n", "bad"),
])
def test_bad_netlists_fail(text, cell):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded(text, [cell], 1)


# combined figure

SYSTEMATIC = {24: {"i_rise": -0.3, "i_fall": 0.1, "ib_rise": 0.0, "ib_fall": 0.0},
              28: {"i_rise": 0.2, "i_fall": -0.5, "ib_rise": 0.0, "ib_fall": 0.0}}


def seeds_with(spread_deg):
    return [{"i_rise": sign * spread_deg, "i_fall": 0.0, "ib_rise": 0.0, "ib_fall": 0.0} for sign in (1, -1) * 8]


def test_figure_adds_three_sigma_to_the_worst_systematic_error():
    figure, by_view = divider.iq_figure(SYSTEMATIC, seeds_with(0.2))
    sigma = np.std([0.2, -0.2] * 8, ddof=1)
    assert by_view["i_rise"] == pytest.approx(0.3 + 3 * sigma)
    assert by_view["i_fall"] == pytest.approx(0.5)
    assert figure == pytest.approx(0.3 + 3 * sigma)


def test_figure_picks_the_worst_ratio_in_either_order():
    reordered = {28: SYSTEMATIC[28], 24: SYSTEMATIC[24]}
    assert divider.iq_figure(reordered, seeds_with(0.0))[0] == pytest.approx(0.5)
    assert divider.iq_figure(SYSTEMATIC, seeds_with(0.0))[0] == pytest.approx(0.5)


def test_figure_needs_runs_and_seeds():
    with pytest.raises(measure.MeasureError):
        divider.iq_figure({}, seeds_with(0.1))
    with pytest.raises(measure.MeasureError):
        divider.iq_figure(SYSTEMATIC, seeds_with(0.1)[:1])


# decks and the seed start

@pytest.mark.parametrize("ratio, bits", [(24, (0, 0)), (28, (1, 0)), (32, (0, 1))])
def test_deck_selects_the_ratio(ratio, bits):
    text = divider.deck(ratio, 1e-9)
    assert f"Vsel0 nsel0 0 {{vdd*{bits[0]}}}" in text
    assert f"Vsel1 nsel1 0 {{vdd*{bits[1]}}}" in text
    assert f".tran {1 / (ratio * 250e6) / 50:g} " in text


def test_reduced_deck_drives_ck2_from_a_source():
    whole = divider.deck(32, 1e-9)
    reduced = divider.deck(32, 1e-9, (10e-12, 150e-12), suffix="_seed4", shift=4e-9,
                           initial={"divi": 0.7, "x678.q1": 0.0})
    assert "div_tspc2" in whole and "Bck2" not in whole and ".ic" not in whole
    assert "div_tspc2" not in reduced and "Bck2 ck2_src 0 v=" in reduced
    assert "retimer_seed4" in reduced and "Xrcpd" in reduced
    assert ".ic v(divi)=0.7" in reduced and ".ic v(x678.q1)=0" in reduced


def smooth_clock(line, times):
    """Evaluate a clock_source line at times, with vdd = 1."""
    expression = line.split("v={", 1)[1][:-1].replace("vdd", "1").replace("time", "times")
    return eval(expression, {"tanh": np.tanh, "sin": np.sin, "times": times})


@pytest.mark.parametrize("rise, fall", [(20e-12, 150e-12), (150e-12, 20e-12), (-230e-12, -100e-12)])
def test_clock_source_crosses_mid_rail_at_its_edges(rise, fall):
    period = 250e-12
    times = np.arange(0, 2 * period, 0.01e-12)
    wave = smooth_clock(divider.clock_source("ck2", period, rise, fall, 18.75e-12), times)
    ups = measure.crossings(times, wave, 0.5, "rise")
    downs = measure.crossings(times, wave, 0.5, "fall")
    assert ups[0] == pytest.approx(rise % period, abs=0.05e-12)
    assert downs[0] == pytest.approx(fall % period, abs=0.05e-12)
    assert wave.min() < 0.01 and wave.max() > 0.99


def test_clock_source_edges_match_the_trapezoid():
    period = 125e-12
    times = np.arange(0, period, 0.01e-12)
    wave = smooth_clock(divider.clock_source("ck", period, 10e-12, 72.5e-12, 18.75e-12), times)
    low = measure.crossings(times, wave, 0.1, "rise")[0]
    high = measure.crossings(times, wave, 0.9, "rise")[0]
    assert high - low == pytest.approx(0.8 * 18.75e-12, rel=0.05)


def test_source_shift_moves_the_reference():
    text = divider.deck(32, 1e-9, (10e-12, 150e-12), shift=5e-9)
    assert "Vrefi refi 0 pulse(0 {vdd} 3e-09 " in text
    assert "Vrefq refq 0 pulse(0 {vdd} 0 " in text


def test_state_nodes_walk_the_hierarchy():
    text = NETLIST + """
.subckt div_678 ck2 nsel0 nsel1 ck8 vdd vss
Xa ck2 ck8 vdd vss outer
.ends div_678
.subckt div_ms2 ck8 di dq vdd vss
Nn1 di ck8 vss vss nmos_lvt l=20n nfin=1
.ends div_ms2
.subckt retimer ck ck2 di dq divi divib divq divqb vdd vss
Nn1 sid ck vss vss nmos_lvt l=20n nfin=1
.ends retimer
.subckt rcpd a b c d e f g h t0 t1 t2 t3 ibn ibp v0 v0b vdd vss
Cw_tail tail vss {cw}
.ends rcpd
"""
    nodes = divider.state_nodes(text)
    assert nodes[:len(divider.TOP_NETS)] == list(divider.TOP_NETS)
    assert nodes[len(divider.TOP_NETS):] == ["x678.xa.m", "xret.sid", "xrcpd.tail"]
    with pytest.raises(measure.MeasureError):
        divider.state_nodes(NETLIST)


def clock_waves(divi_rise, ck2_parity=0, stop=10e-9):
    """Ideal whole-chain waves at N = 32: ring clock, ck2 and divi."""
    ring = 125e-12
    time = np.arange(0, stop, 0.5e-12)
    ck = np.where(((time - 12e-12) % ring) < ring / 2, 0.7, 0.0)
    ck2 = np.where(((time - 22e-12 - ck2_parity * ring) % (2 * ring)) < ring, 0.7, 0.0)
    divi = np.where(((time - divi_rise) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    return {"time": time, "v(ck)": ck, "v(ck2)": ck2, "v(divi)": divi}


def snapshot_values(nodes):
    return {f"s{index:02d}_{number:03d}": 0.7 * (number % 2) for index in range(divider.SNAPSHOTS)
            for number in range(len(nodes))}


@pytest.mark.parametrize("divi_rise, index", [(3.9e-9, 10), (4.1e-9, 11), (6.2e-9, 28)])
def test_seed_start_keeps_the_last_state_ahead_of_the_lead(divi_rise, index):
    nodes = list(divider.TOP_NETS)
    moment, initial, _, divi = divider.seed_start(clock_waves(divi_rise), snapshot_values(nodes), nodes, 0.35, 0.7,
                                                  (10e-12, 16e-12))
    assert moment == pytest.approx(2.5e-9 + index * 125e-12)
    assert divi == pytest.approx(divi_rise - moment, abs=1e-12)
    assert 125e-12 <= divi < 250e-12
    assert initial["ck2_g1"] == pytest.approx(0.7 - initial["ck2"])


@pytest.mark.parametrize("parity, cycles", [(0, 1), (1, 0)])
def test_seed_start_places_ck2_on_its_own_ring_edge(parity, cycles):
    nodes = list(divider.TOP_NETS)
    _, _, (rise, fall), _ = divider.seed_start(clock_waves(4.1e-9, parity), snapshot_values(nodes), nodes, 0.35, 0.7,
                                               (10e-12, 16e-12))
    edge = 0.15 * 125e-12
    assert rise == pytest.approx(cycles * 125e-12 + edge / 2 + 10e-12)
    assert fall == pytest.approx(rise + 125e-12 + 6e-12)


def test_seed_start_fails_without_a_state_or_an_edge():
    nodes = list(divider.TOP_NETS)
    values = snapshot_values(nodes)
    del values["s11_002"]
    with pytest.raises(measure.MeasureError, match="no voltage of ck at"):
        divider.seed_start(clock_waves(4.1e-9), values, nodes, 0.35, 0.7, (10e-12, 16e-12))
    flat = clock_waves(4.1e-9)
    flat["v(divi)"] = np.zeros_like(flat["time"])
    with pytest.raises(measure.MeasureError, match="no rising divi"):
        divider.seed_start(flat, snapshot_values(nodes), nodes, 0.35, 0.7, (10e-12, 16e-12))


def test_snapshots_fall_on_whole_ring_cycles():
    cycles = np.array(divider.snapshot_times()) * 32 * 250e6
    assert cycles == pytest.approx(np.round(cycles), abs=1e-9)


def test_first_divi_edge_is_the_first_rise_after_the_start():
    time = np.arange(0, 14e-9, 1e-12)
    wave = np.where(((time - 1.035e-9) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    waves = {"time": time, "v(divi)": wave}
    assert divider.first_divi_edge(waves, 0.35, 0.2e-9) == pytest.approx(1.035e-9, abs=2e-12)
    assert divider.first_divi_edge(waves, 0.35, 1.1e-9) == pytest.approx(5.035e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        divider.first_divi_edge({"time": time, "v(divi)": np.zeros_like(time)}, 0.35, 0.2e-9)


# runs that stop with a too-small time step

def make(smooth):
    return divider.deck(32, 1e-9, (20e-12, 150e-12), smooth=smooth)


def test_a_stopped_run_runs_again_on_pulse_clocks(monkeypatch, tmp_path):
    bodies = []

    def fake(body, *args, **options):
        bodies.append(body)
        if len(bodies) == 1:
            raise spice.SpiceError("w: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.9e-09'")
        return spice.Result({}, {"time": np.arange(5.0)}, "", 1.0)

    monkeypatch.setattr(spice, "simulate", fake)
    _, count, smooth = divider.simulate(tmp_path, "w", make, 1e-9, "tt", True)
    assert count == 5 and not smooth
    assert "Bck ck_src" in bodies[0] and "Vck ck_src 0 pulse(" in bodies[1] and "Vck2 ck2_src 0 pulse(" in bodies[1]
    _, _, smooth = divider.simulate(tmp_path, "w", make, 1e-9, "tt", False)
    assert len(bodies) == 3 and "Bck" not in bodies[2] and not smooth


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    calls = []

    def fake(body, *args, **options):
        calls.append(body)
        raise spice.SpiceError("w: the run stopped at 1e-09 s, short of its end time 2e-09 s")

    monkeypatch.setattr(spice, "simulate", fake)
    with pytest.raises(spice.SpiceError, match="short of its end time"):
        divider.simulate(tmp_path, "w", make, 1e-9, "tt", True)
    assert len(calls) == 1


def test_pulse_source_keeps_the_edges():
    assert divider.pulse_source("ck", 125e-12, 0.15 * 125e-12 / 2, 0.575 * 125e-12, 0.15 * 125e-12) == \
        f"Vck ck_src 0 pulse(0 {{vdd}} 0 {0.15 * 125e-12:g} {0.15 * 125e-12:g} {0.35 * 125e-12:g} 1.25e-10)"
    line = divider.pulse_source("ck2", 250e-12, 20e-12, 150e-12, 18.75e-12)
    assert f"pulse(0 {{vdd}} {20e-12 - 9.375e-12:g} 1.875e-11 1.875e-11 {130e-12 - 18.75e-12:g} 2.5e-10)" in line
