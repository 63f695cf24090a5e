"""Ring bench measurements"""

import numpy as np
import pytest

from kasro import measure, ringdeck, spice
from kasro.benches import ring

CORNER_TEMP, CORNER_VDD = 27.0, 0.7


def held_box(temp_coefficient=0.0, supply_gain=0.0, rate=8e9):
    """Held frequencies over the box from a linear temperature and supply law."""
    points = [(CORNER_TEMP, CORNER_VDD)] + [(each, CORNER_VDD) for each in ring.BOX_TEMPS]
    points += [(CORNER_TEMP, each) for each in ring.BOX_SUPPLIES]
    points += [(hot, supply) for hot in ring.BOX_TEMPS for supply in ring.BOX_SUPPLIES]
    return {(temp, vdd): rate * (1 + temp_coefficient * (temp - CORNER_TEMP)) + supply_gain * (vdd - CORNER_VDD)
            for temp, vdd in points}


class Band:
    """A band with a linear law, standing in for a Sweep."""

    def __init__(self, band, centre_hz, slope):
        self.band, self.centre_hz, self.slope = band, centre_hz, slope

    def frequency(self, voltage):
        return self.centre_hz + self.slope * (np.asarray(voltage, dtype=float) - 0.35)

    def gain(self, voltage):
        return np.full_like(np.asarray(voltage, dtype=float), self.slope)


# check the overrides in a deck

def drain_current(tmp_path, extra):
    body = f"""
{extra}
Vd d 0 {{vdd}}
Vg g 0 0.3
Nm1 d g 0 0 nmos_lvt l=20n nfin=1
.tran 1p 10p
.meas tran drain_a avg i(Vd)
.meas tran drain_v avg v(d)
"""
    values = spice.simulate(body, tmp_path, "override", 10e-12, corner_name="tt").values
    return -values["drain_a"], values["drain_v"]


def test_a_temp_line_after_the_header_changes_the_temperature(tmp_path):
    print("running one FinFET at -40, 27 and 125 C")
    cold, _ = drain_current(tmp_path, ".temp -40")
    room, _ = drain_current(tmp_path, "")
    hot, _ = drain_current(tmp_path, ".temp 125")
    # near threshold an lvt NMOS carries clearly more current when hot
    assert cold < 0.85 * room and room < 0.85 * hot


def test_a_vdd_param_after_the_header_changes_the_supply(tmp_path):
    _, supply = drain_current(tmp_path, ".param vdd=0.735")
    assert supply == pytest.approx(0.735, abs=1e-6)


def test_the_deck_places_its_overrides_and_one_ibr_stand_in():
    body, _ = ringdeck.deck(8, fixed=0.33, vtr=0.2, temp=125, vdd=0.735)
    assert ".temp 125" in body and ".param vdd=0.735" in body
    assert "Vtr vtr 0 0.200000" in body
    assert body.count(ringdeck.IBR_SINK) == 1
    assert "Xring vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd 0 ring" in body
    plain, _ = ringdeck.deck(8, fixed=0.33)
    assert "Vtr vtr 0 {vdd/2}" in plain and ".temp" not in plain



def test_the_ramped_bias_deck_starts_the_bias_from_zero_with_the_ring_off():
    body, _ = ringdeck.deck(0, 0.3, vtr=None)
    found = ringdeck.ramped(body)
    assert "Vbias vbias 0 pwl(0 0 1n {vdd})" in found and "Vben ben 0 pwl(0 0 1n {vdd})" in found
    assert "Ven en 0 0\n" in found and "Ven en 0 pwl" not in found
    with pytest.raises(spice.SpiceError, match="Vben"):
        ringdeck.ramped(body.replace("Vben ben 0 {vdd}", ""))


LINE_RING = """.subckt ring vt vtr en hold ibr b0 ck vdd vss
Rpl ibr pb {20k*rfac}
Cpl pb vdd {150p*cfac}
Cnl nbf vss {300p*cfac}
Cw_pb pb vss {cw}
Cw_x x vss {cw}
.ends ring
"""


def test_the_line_nodes_are_the_filter_capacitors_less_the_rails():
    print("line nodes: two filter capacitors, one to each rail, and two wire loads")
    assert ringdeck.line_nodes(LINE_RING) == ["nbf", "pb"]
    assert ringdeck.line_nodes(LINE_RING.replace("Cpl pb vdd {150p*cfac}\n", "")) == ["nbf"]


def test_the_line_nodes_need_a_ring():
    print("line nodes: a netlist without the ring fails")
    with pytest.raises(spice.SpiceError, match="no subcircuit ring"):
        ringdeck.line_nodes(LINE_RING.replace("subckt ring ", "subckt other ").replace(".ends ring", ".ends other"))


def test_the_deck_places_the_line_start():
    print("deck: the lines' initial condition sits before the transient line")
    body, _ = ringdeck.deck(8, fixed=0.33, lines=".ic v(xring.pb)=0.41 v(xring.nbf)=0.29")
    assert body.index(".ic v(xring.pb)=0.41") < body.index(".tran")
    plain, _ = ringdeck.deck(8, fixed=0.33)
    assert ".ic" not in plain


# read the drift over the box

def test_a_temperature_law_shows_in_the_temperature_term_only():
    drift = ring.drift_figures(held_box(temp_coefficient=1e-4), CORNER_TEMP, CORNER_VDD)
    assert drift["temp_pct"] == pytest.approx(100 * 1e-4 * 165, rel=1e-9)
    assert drift["vdd_pct"] == pytest.approx(0.0, abs=1e-12)
    assert drift["box_pct"] == pytest.approx(drift["temp_pct"], rel=1e-9)


def test_a_supply_law_shows_in_the_supply_term_only():
    drift = ring.drift_figures(held_box(supply_gain=-4e9), CORNER_TEMP, CORNER_VDD)
    assert drift["vdd_pct"] == pytest.approx(100 * 4e9 * 0.07 / 8e9, rel=1e-9)
    assert drift["temp_pct"] == pytest.approx(0.0, abs=1e-12)


def test_the_box_adds_both_terms_in_either_order_of_sign():
    for temp_coefficient, supply_gain in ((1e-4, 4e9), (-1e-4, -4e9), (1e-4, -4e9)):
        drift = ring.drift_figures(held_box(temp_coefficient, supply_gain), CORNER_TEMP, CORNER_VDD)
        expected = 100 * (8e9 * 1e-4 * 165 + 4e9 * 0.07) / 8e9
        assert drift["box_pct"] == pytest.approx(expected, rel=1e-9)


def test_a_corner_at_the_box_edge_needs_no_extra_point():
    held = held_box(temp_coefficient=2e-4)
    held = {point: rate for point, rate in held.items() if point[0] != CORNER_TEMP}
    drift = ring.drift_figures({**held, (125.0, 0.665): held[(125.0, 0.665)]}, 125.0, 0.665)
    assert drift["temp_pct"] == pytest.approx(100 * 2e-4 * 165, rel=1e-9)


def test_a_missing_or_garbled_held_point_fails():
    held = held_box(temp_coefficient=1e-4)
    del held[(125.0, 0.735)]
    with pytest.raises(measure.MeasureError):
        ring.drift_figures(held, CORNER_TEMP, CORNER_VDD)
    held = held_box(temp_coefficient=1e-4)
    held[(-40.0, 0.665)] = float("nan")
    with pytest.raises(measure.MeasureError):
        ring.drift_figures(held, CORNER_TEMP, CORNER_VDD)


# check the supply gain and the tracking margin

def test_the_supply_ratio_keeps_its_sign():
    kvco = 2e9
    assert ring.supply_gain_ratio(held_box(supply_gain=-4e9), CORNER_TEMP, kvco) == pytest.approx(-2.0)
    assert ring.supply_gain_ratio(held_box(supply_gain=3e9), CORNER_TEMP, kvco) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        ring.supply_gain_ratio(held_box(), CORNER_TEMP, 0.0)
    with pytest.raises(measure.MeasureError):
        ring.supply_gain_ratio({}, CORNER_TEMP, kvco)


def test_the_tracking_margin_subtracts_each_term():
    # 40 mV at 2 GHz/V is 80 MHz, or 1 % of 8 GHz
    assert ring.track_margin(10.0, 4.0, 8.0, 2e9) == pytest.approx(10.0 - 4.0 - 2.4 - 1.0)
    assert ring.track_margin(10.0, 4.0, 8.0, 2e9, offset_mv=0.0) == pytest.approx(3.6)


# find the lock points and the gain spread

def test_the_lock_window_is_the_middle_of_a_linear_band():
    window = ring.lock_window(Band(8, 8e9, 2e9).frequency, 0.7)
    assert window == pytest.approx((0.26, 0.44), abs=1e-4)


def test_a_falling_band_has_no_lock_window():
    with pytest.raises(measure.MeasureError):
        ring.lock_window(Band(8, 8e9, -2e9).frequency, 0.7)


def test_the_gain_spread_is_largest_over_smallest():
    assert ring.gain_spread(lambda voltage: 1 + voltage, (0.26, 0.44)) == pytest.approx(1.44 / 1.26)
    assert ring.gain_spread(lambda voltage: 2 - voltage, (0.26, 0.44)) == pytest.approx(1.74 / 1.56)
    with pytest.raises(measure.MeasureError):
        ring.gain_spread(lambda voltage: voltage - 0.3, (0.26, 0.44))


def test_the_band_nearest_the_centre_is_chosen_in_either_order():
    early = Band(7, 8.1e9, 2e9)
    central = Band(8, 8.0e9, 2e9)
    for order in ([early, central], [central, early]):
        chosen, voltage = ring.eight_gigahertz(order)
        assert chosen.band == 8 and voltage == pytest.approx(0.35, abs=2e-3)


def test_a_target_outside_every_band_fails():
    with pytest.raises(measure.MeasureError, match="6 GHz"):
        ring.eight_gigahertz([Band(8, 8e9, 2e9)], 6e9)


# read an up ramp through the lag of a full sweep

def lagged_waves(delay, level=0.35):
    """A clock whose frequency follows 8 GHz + 2 GHz/V about 0.35 V of the ramp, delay behind it."""
    when = np.arange(0.0, ringdeck.START + 2 * ringdeck.RAMP, 0.5e-12)
    rate = 8e9 + 2e9 * (ringdeck.tuning_voltage(when - delay) - 0.35)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(when))))
    return {"time": when, "v(ck)": level + level * np.sin(2 * np.pi * phase), "i(vdd)": np.full_like(when, -1e-3)}


def test_the_up_ramp_lag_is_the_ramp_rate_times_the_delay():
    print("sweeping a linear band 0.2 ns behind its ramp")
    sweep = ringdeck.Sweep(6, lagged_waves(0.2e-9), 0.35, 1)
    voltages, lag = sweep.rise_lag()
    inside = (voltages >= ring.WINDOW[0]) & (voltages <= ring.WINDOW[1])
    rate = (ringdeck.SWEEP[1] - ringdeck.SWEEP[0]) / ringdeck.RAMP
    assert lag[inside] == pytest.approx(rate * 0.2e-9, abs=1e-3)
    assert sweep.frequency(0.35) == pytest.approx(8e9, rel=2e-4)


def test_an_up_ramp_read_through_the_lag_gives_the_band():
    waves = lagged_waves(0.2e-9)
    voltages, lag = ringdeck.Sweep(6, waves, 0.35, 1).rise_lag()
    alone = ringdeck.Rise(6, waves, 0.35, 1)
    with pytest.raises(measure.MeasureError, match="lag"):
        alone.frequency(0.35)
    alone.calibrate(voltages, lag)
    assert alone.frequency(np.array(ring.WINDOW)) == pytest.approx([7.7e9, 8.3e9], rel=2e-4)
    assert alone.gain(0.35) == pytest.approx(2e9, rel=0.01)

    # a lag of the wrong sign reads the band 2 x 25 mV off
    alone.calibrate(voltages, -lag)
    assert alone.frequency(0.35) == pytest.approx(8e9 - 2e9 * 0.05, rel=5e-4)


def test_reach_inverts_the_rising_part_and_rejects_a_dip_in_the_window():
    line = np.polynomial.Polynomial([8e9 - 0.7e9, 2e9])
    assert ringdeck.reach(line, [7.7e9, 8.3e9]) == pytest.approx([0.2, 0.5], abs=1e-6)

    # a dip while the bias settles, below the window, is left out
    curvature = 0.5e9 / 0.23 ** 2
    dipped = np.polynomial.Polynomial([7.5e9 + 0.0144 * curvature, -0.24 * curvature, curvature])
    assert dipped(0.12) == pytest.approx(7.5e9) and dipped(0.1) > dipped(0.12)
    assert ringdeck.reach(dipped, [8.0e9]) == pytest.approx([0.35], abs=1e-5)
    falling = np.polynomial.Polynomial.fit([0.1, 0.3, 0.4, 0.54], [7.5e9, 7.9e9, 7.8e9, 8.3e9], 3)
    with pytest.raises(measure.MeasureError):
        ringdeck.reach(falling, [8.0e9])


# stand in for the bias block

BIAS_TEXT = """
.subckt bias en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss
Nrd ibd ibd vss vss nmos_lvt l=40n nfin=8
Rf ibd ibrg {500k*rfac}
Cf ibrg vss {1p*cfac}
Nro ibr ibrg vss vss nmos_lvt l=40n nfin=132
Noff ibrg enb vss vss nmos_rvt l=200n nfin=1
Cw_ibrg ibrg vss {cw}
Cw_ibd ibd vss {cw}
.ends
"""


def test_the_output_stage_keeps_the_filtered_gate_and_holds_its_edge():
    lines, edge = ringdeck.output_stage(BIAS_TEXT)
    assert edge == ["enb", "ibd"]
    assert "Nro_bias ibr bias_ibrg 0 0 nmos_lvt l=40n nfin=132" in lines
    assert "Rf_bias bias_ibd bias_ibrg {500k*rfac}" in lines
    assert "Cf_bias bias_ibrg 0 {1p*cfac}" in lines
    assert not any(line.startswith(("Nrd", "Cw_ibd")) for line in lines)


def test_a_bias_block_without_an_ibr_device_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit bias"):
        ringdeck.output_stage(".subckt other a b\n.ends\n")
    with pytest.raises(spice.SpiceError, match="drives ibr"):
        ringdeck.output_stage(BIAS_TEXT.replace("Nro ibr", "Nro ibx"))


def test_a_band_between_two_runs_is_their_geometric_mean():
    between = ringdeck.Between(7, Band(6, 8.0e9, 2e9), Band(8, 7.2e9, 1.8e9))
    assert between.frequency(0.35) == pytest.approx(np.sqrt(8.0e9 * 7.2e9))
    assert between.gain(0.35) == pytest.approx(0.5 * (2e9 * np.sqrt(7.2 / 8.0) + 1.8e9 * np.sqrt(8.0 / 7.2)), rel=1e-4)


def test_line_time_constant_takes_the_largest_line_with_the_corner_scales():
    netlist = """.subckt ring vt en ibr vdd vss
Rpl ibr pb {20k*rfac}
Cpl pb vdd {150p*cfac}
Rnl nb nbf {20k*rfac}
Cnl nbf vss {300p*cfac}
Cw_nbf nbf vss {cw}
Rvn sv sn {1.17k*rfac}
.ends ring
"""
    assert ringdeck.line_time_constant(netlist, {"rfac": 1.0, "cfac": 1.0, "cw": 1.5e-16}) == pytest.approx(6e-6)
    assert ringdeck.line_time_constant(netlist, {"rfac": 1.2, "cfac": 1.2, "cw": 1.5e-16}) == pytest.approx(8.64e-6)


def test_line_time_constant_refuses_a_ring_without_a_filtered_line():
    netlist = ".subckt ring vt en vdd vss\nRvn sv sn {1.17k*rfac}\nCw_sn sn vss {cw}\n.ends ring\n"
    with pytest.raises(spice.SpiceError):
        ringdeck.line_time_constant(netlist, {"rfac": 1.0, "cfac": 1.0, "cw": 1.5e-16})


def test_a_band_whose_up_ramp_is_too_short_is_swept_up_and_down(monkeypatch):
    def short(folder, band, corner_name):
        raise ringdeck.ShortRamp(f"band {band}: only 11 cycles on the up ramp")

    monkeypatch.setattr(ringdeck, "rise", short)
    monkeypatch.setattr(ringdeck, "sweep", lambda folder, band, corner_name: ("swept", band))
    rises, full = {}, {}
    assert ring.up_ramp_or_sweep("folder", 31, "tt", rises, full) == ("swept", 31)
    assert rises == {} and full == {31: ("swept", 31)}


def test_other_up_ramp_failures_still_stop_the_ring_bench(monkeypatch):
    def broken(folder, band, corner_name):
        raise measure.MeasureError(f"band {band}: the up ramp's fit does not rise steadily")

    monkeypatch.setattr(ringdeck, "rise", broken)
    monkeypatch.setattr(ringdeck, "sweep", lambda folder, band, corner_name: pytest.fail("no sweep for this failure"))
    with pytest.raises(measure.MeasureError, match="does not rise steadily"):
        ring.up_ramp_or_sweep("folder", 31, "tt", {}, {})
