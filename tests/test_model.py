"""Sampled loop model cases"""

import dataclasses
import math

import numpy as np
import pytest

from kasro import bands, inputs, measure, model, spice
from kasro.bands import WINDOW, choose_band, vt_at
from kasro.benches import model as bench
from kasro.loopfilter import Filter, Loop
from kasro.model import LoopParams, ModelError, SampledLoop

PLACEMENT = LoopParams(kpd=0.163, pd_pole_hz=290e6, gm=189e-6, rout=1e6, r1=5.02e3, c1=29.9e-12, c2=233e-15,
                       r3=10e3, c3=234e-15, kvco=1.76e9, n=32)


def type_two(zeta, natural_hz, kpd=0.1, gm=100e-6, n=32, kvco=1.5e9):
    """A type-II second-order loop: R1 and C1 only, with C2 far too small to matter."""
    omega = 2 * math.pi * natural_hz
    gain = kpd * gm * 2 * math.pi * kvco / n
    c1 = gain / omega ** 2
    r1 = 2 * zeta * omega / gain
    return LoopParams(kpd=kpd, pd_pole_hz=math.inf, gm=gm, rout=math.inf, r1=r1, c1=c1, c2=c1 * 1e-6,
                      r3=0.0, c3=0.0, kvco=kvco, n=n)


def first_order(gain_hz, fref=250e6):
    """A first-order loop: the transconductor into its own resistance, with a negligible C2."""
    kpd, gm, rout, n = 0.1, 100e-6, 1e6, 32
    return LoopParams(kpd=kpd, pd_pole_hz=math.inf, gm=gm, rout=rout, r1=0.0, c1=0.0, c2=1e-18, r3=0.0, c3=0.0,
                      kvco=gain_hz * n / (kpd * gm * rout), n=n, fref=fref)


def analytic_type_two(zeta, natural_hz, frequency):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * natural_hz
    return np.abs((2 * zeta * omega * s + omega ** 2) / (s ** 2 + 2 * zeta * omega * s + omega ** 2))


GRID = np.logspace(4, 8, 4000)


# readers on known responses

def test_reader_damped_type_two_peaks_2_1_db():
    peaking = model.peaking_db(GRID, analytic_type_two(1 / math.sqrt(2), 1e6, GRID))
    print(f"peaking {peaking:.3f} dB")
    assert peaking == pytest.approx(2.10, abs=0.03)


def test_reader_takes_minus_3_db_from_dc_not_from_the_peak():
    # a reader that measures 3 dB below the peak, or where the peak falls back through 0 dB, misses 2.058 fn
    bandwidth = model.bandwidth_hz(GRID, analytic_type_two(1 / math.sqrt(2), 1e6, GRID))
    print(f"bandwidth {bandwidth / 1e6:.4f} MHz")
    assert bandwidth == pytest.approx(2.058e6, rel=0.005)


def test_reader_first_order_corner_equals_its_gain():
    response = 1 / np.sqrt(1 + (GRID / 3e6) ** 2)
    assert model.bandwidth_hz(GRID, response) == pytest.approx(3e6, rel=0.002)
    assert model.peaking_db(GRID, response) == 0.0


def test_reader_takes_the_first_fall_going_up():
    # a notch dips below -3 dB near 2 MHz and the response recovers before its real roll-off at 30 MHz
    response = 1 / np.sqrt(1 + (GRID / 30e6) ** 2)
    notch = np.exp(-((np.log10(GRID) - math.log10(2e6)) / 0.05) ** 2)
    response = response * (1 - 0.6 * notch)
    bandwidth = model.bandwidth_hz(GRID, response)
    print(f"first fall at {bandwidth / 1e6:.3f} MHz")
    assert 1.7e6 < bandwidth < 2e6


def test_reader_peaking_is_in_voltage_decibels():
    response = np.where(GRID < 5e6, 1.0, 0.1)
    response[1000] = 2.0
    assert model.peaking_db(GRID, response) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("frequency, magnitude", [
    ([1e6, 2e6, 3e6], [1.0, 0.5]),
    ([1e6, 2e6, 3e6], [1.0, math.nan, 0.5]),
    ([3e6, 2e6, 1e6], [1.0, 0.9, 0.5]),
    ([1e6, 2e6, 3e6], [1.0, 0.9, 0.8]),
    ([1e6, 2e6, 3e6], [0.5, 0.4, 0.3]),
    ([1e6, 2e6, 3e6], ["one", 0.9, 0.5]),
    ([], []),
])
def test_reader_refuses_garbled_responses(frequency, magnitude):
    with pytest.raises(ModelError):
        model.bandwidth_hz(frequency, magnitude)


# the sampled loop against known loops

def test_model_damped_type_two_peaks_2_1_db():
    loop = SampledLoop(type_two(1 / math.sqrt(2), 1e6))
    print(f"peaking {loop.peaking_db():.3f} dB, bandwidth {loop.bandwidth_hz() / 1e6:.4f} MHz")
    assert loop.peaking_db() == pytest.approx(2.1, abs=0.1)
    assert loop.bandwidth_hz() == pytest.approx(2.058e6, rel=0.02)


def test_model_first_order_bandwidth_is_its_gain():
    params = first_order(1e6)
    loop = SampledLoop(params)
    gain = 2 * math.pi * 1e6 / params.fref
    exact = math.acos((1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))) * params.fref / (2 * math.pi)
    print(f"bandwidth {loop.bandwidth_hz() / 1e6:.4f} MHz, exact sampled {exact / 1e6:.4f} MHz")
    assert loop.bandwidth_hz() == pytest.approx(exact, rel=0.002)
    assert loop.bandwidth_hz() == pytest.approx(1e6, rel=0.02)
    assert loop.peaking_db() == 0.0


def test_model_first_order_step_and_time_constant():
    params = first_order(1e6)
    loop = SampledLoop(params)
    gain = 2 * math.pi * 1e6 / params.fref
    errors = loop.step_errors(10.0, 50)
    assert errors == pytest.approx(10.0 * (1 - gain) ** np.arange(50), rel=1e-4)
    assert loop.slowest_tau_s() == pytest.approx(-1 / (params.fref * math.log(1 - gain)), rel=1e-4)


def test_model_at_the_placement_converges_to_the_continuous_loop():
    # with a fast reference the held input costs nothing, so the continuous-time loop must agree
    fast = SampledLoop(dataclasses.replace(PLACEMENT, fref=20e9))
    loop = Loop(0.163, 189e-6, 1.76e9, 32, Filter(5.02e3, 29.9e-12, 233e-15, 10e3, 234e-15), 290e6, 1e6)
    figures = loop.figures()
    print(f"sampled {fast.bandwidth_hz() / 1e6:.3f} MHz, continuous {figures['bandwidth_hz'] / 1e6:.3f} MHz")
    assert fast.bandwidth_hz() == pytest.approx(figures["bandwidth_hz"], rel=0.01)
    assert fast.peaking_db() == pytest.approx(figures["peaking_db"], abs=0.05)


def test_model_at_the_placement_agrees_with_the_delayed_continuous_loop():
    # At 250 MHz the hold adds half a period of delay, which the continuous-time loop lacks.
    sampled = SampledLoop(PLACEMENT)
    loop = Loop(0.163, 189e-6, 1.76e9, 32, Filter(5.02e3, 29.9e-12, 233e-15, 10e3, 234e-15), 290e6, 1e6)
    gain = loop.open_loop(GRID) * np.exp(-1j * math.pi * GRID / PLACEMENT.fref)
    delayed = model.bandwidth_hz(GRID, np.abs(gain / (1 + gain)))
    plain = loop.figures()["bandwidth_hz"]
    print(f"sampled {sampled.bandwidth_hz() / 1e6:.3f} MHz, delayed {delayed / 1e6:.3f} MHz, plain {plain / 1e6:.3f} MHz")
    assert sampled.bandwidth_hz() == pytest.approx(delayed, rel=0.03)
    assert 1.05 < sampled.bandwidth_hz() / plain < 1.25


def test_model_loop_gain_of_the_placement():
    assert SampledLoop(PLACEMENT).loop_gain() == pytest.approx(8.5e6, rel=0.005)


def test_model_step_sign_and_linearity():
    loop = SampledLoop(PLACEMENT)
    up = loop.step_errors(10.0, 200)
    down = loop.step_errors(-5.0, 200)
    assert up[0] == pytest.approx(10.0)
    assert 0 < up[1] < 10.0
    assert abs(up[-1]) < 0.01
    assert down == pytest.approx(-0.5 * up)


def test_model_complex_pair_counts_both_halves():
    # the error envelope of a type-II loop with zeta = 0.3 starts at 1/sqrt(1 - zeta^2) of the step
    loop = SampledLoop(type_two(0.3, 1e6))
    slow = [share for tau, share in loop.modes() if tau > 1e-8]
    assert len(slow) == 1
    assert slow[0] == pytest.approx(1 / math.sqrt(1 - 0.3 ** 2), rel=0.03)


def test_model_centring_pole_only_counts_above_its_share():
    params = dataclasses.replace(PLACEMENT, kvtr=1.0e9, track_gm=0.8e-6, track_c=30e-12)
    loop = SampledLoop(params)
    expected = params.track_c * params.kvco / (params.track_gm * params.kvtr)
    slowest, weight = max(loop.modes())
    print(f"centring pole {slowest * 1e6:.2f} us with {weight:.3g} of a step")
    assert slowest == pytest.approx(expected, rel=0.03)
    assert loop.slowest_tau_s(0.01) < 200e-9
    assert loop.slowest_tau_s(weight / 2) == pytest.approx(expected, rel=0.03)


def test_model_centring_path_leaves_the_bandwidth():
    plain = SampledLoop(PLACEMENT)
    tracked = SampledLoop(dataclasses.replace(PLACEMENT, kvtr=1.0e9, track_gm=0.8e-6, track_c=30e-12))
    assert tracked.bandwidth_hz() == pytest.approx(plain.bandwidth_hz(), rel=0.01)


def test_model_track_drive_holds_its_phase_error():
    # vtr ramps at gm*drive/C, so the filter's capacitors must ramp vt by Kvtr/Kvco as fast,
    # and the detector must carry that current: error = -Ctotal*(Kvtr/Kvco)*ramp/(Kpd*gm)
    params = dataclasses.replace(PLACEMENT, kvtr=10e9, track_gm=0.4e-6, track_c=36e-12, track_drive_v=0.03)
    ramp = params.track_gm * params.track_drive_v / params.track_c
    total = params.c1 + params.c2 + params.c3
    expected = -math.degrees(total * params.kvtr / params.kvco * ramp / (params.kpd * params.gm))
    errors = SampledLoop(params).step_errors(1e-9, 400)
    print(f"track drive: {errors[300]:.4f} deg held against {expected:.4f} deg")
    assert errors[300] == pytest.approx(expected, rel=0.1)
    opposite = SampledLoop(dataclasses.replace(params, track_drive_v=-0.03)).step_errors(1e-9, 400)
    assert opposite[300] == pytest.approx(-errors[300], rel=1e-6)
    assert SampledLoop(dataclasses.replace(params, track_drive_v=0.0)).step_errors(1e-9, 400)[300] == pytest.approx(0, abs=1e-6)


def test_quiet_start_of_a_type_two_loop():
    # started on the fast mode, e = step*exp(-p1*t), so vt must make the ring run at p1*step at
    # the release, and C1 sits -step*N*p2/(2*pi*Kvco) from the lock point (p2 the slow root)
    zeta, natural = 2.0, 1e6
    params = type_two(zeta, natural)
    omega = 2 * math.pi * natural
    slow = omega * (zeta - math.sqrt(zeta ** 2 - 1))
    expected = -math.radians(10.0) * params.n * slow / (2 * math.pi * params.kvco)
    loop = SampledLoop(params)
    start = loop.quiet_start_v(10.0)
    print(f"quiet start {start * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert start == pytest.approx(expected, rel=0.03)
    assert loop.quiet_start_v(-10.0) == pytest.approx(-start, rel=1e-9)


def test_quiet_start_leaves_no_slow_tail():
    params = dataclasses.replace(PLACEMENT, kvtr=10e9, track_gm=0.4e-6, track_c=36e-12, track_drive_v=0.03)
    loop = SampledLoop(params)
    tau_cycles = loop.slowest_tau_s() * params.fref
    late = int(3 * tau_cycles)
    plain = loop.step_errors(10.0, late + 30)
    quiet = loop.step_errors(10.0, late + 30, loop.quiet_start_v(10.0))
    tail = np.ptp(quiet[late // 3:late])
    print(f"over cycles {late // 3} to {late}: quiet start moves {tail:.4f} deg, plain start {np.ptp(plain[late // 3:late]):.4f}")
    assert tail < 0.02 * np.ptp(plain[late // 3:late])
    assert quiet[late + 29] == pytest.approx(quiet[late], abs=0.01)


def test_filter_start_takes_each_capacitor_apart():
    loop = SampledLoop(PLACEMENT)
    same = loop.step_errors(10.0, 40, 2e-3)
    assert loop.step_errors(10.0, 40, {"vc": 2e-3, "v1": 2e-3, "vt": 2e-3}) == pytest.approx(same)

    # C2 and C3 held 30 mV low slow the ring at first, so the error grows more in the first cycles
    apart = loop.step_errors(10.0, 40, {"vc": -30e-3, "v1": 2e-3, "vt": -30e-3})
    print(f"error after 3 cycles: {same[3]:.3f} deg with every capacitor together, {apart[3]:.3f} with C2 and C3 low")
    assert apart[3] > same[3] + 0.5


@pytest.mark.parametrize("start", [math.nan, math.inf, "low", {"vc": 0.0, "v1": 0.0}, {"vc": 0.0, "v1": 0.0, "vt": "x"}])
def test_model_refuses_a_garbled_filter_start(start):
    with pytest.raises(ModelError):
        SampledLoop(PLACEMENT).step_errors(10.0, 10, start)


@pytest.mark.parametrize("change", [
    {"kpd": -0.163}, {"gm": math.nan}, {"c2": 0.0}, {"n": 0}, {"n": 32.5}, {"kvco": "fast"},
    {"kvtr": 1e9}, {"kvtr": -1e9, "track_gm": 1e-6, "track_c": 30e-12}, {"track_drive_v": math.inf},
    {"track_drive_v": "high"},
])
def test_model_refuses_bad_parameters(change):
    with pytest.raises(ModelError):
        SampledLoop(dataclasses.replace(PLACEMENT, **change))


def test_model_reports_an_unstable_loop():
    loop = SampledLoop(dataclasses.replace(PLACEMENT, kvco=1.76e11))
    assert not loop.stable
    assert loop.slowest_tau_s() == math.inf
    assert SampledLoop(PLACEMENT).stable


# step-response fit

def test_compare_steps_known_answer():
    model_errors = 10.0 * 0.8 ** np.arange(60)
    run_errors = model_errors.copy()
    run_errors[3] += 0.7
    assert model.compare_steps(model_errors, run_errors, 10.0) == pytest.approx(7.0, rel=1e-3)


def test_compare_steps_removes_each_settled_value():
    model_errors = 10.0 * 0.8 ** np.arange(60)
    assert model.compare_steps(model_errors, model_errors + 1.5, 10.0) == pytest.approx(0.0, abs=1e-9)


def test_compare_steps_largest_difference_in_both_orders():
    base = 10.0 * 0.8 ** np.arange(60)
    other = base.copy()
    other[2] += 0.3
    other[5] -= 0.9
    assert model.compare_steps(base, other, 10.0) == pytest.approx(9.0, rel=1e-3)
    assert model.compare_steps(other, base, 10.0) == pytest.approx(9.0, rel=1e-3)
    assert model.compare_steps(base, other, -10.0) == pytest.approx(9.0, rel=1e-3)


def test_compare_steps_aligns_at_the_release():
    base = 10.0 * 0.8 ** np.arange(60)
    early = np.concatenate([[10.0, 10.0, 10.0], base])
    assert model.compare_steps(base, early, 10.0, release=(0, 3)) == pytest.approx(0.0, abs=1e-9)
    assert model.compare_steps(base, early[:-3], 10.0, release=(0, 0)) > 10


@pytest.mark.parametrize("first, second, step", [
    ([], [], 10.0),
    (np.ones(40), np.ones(41), 10.0),
    (np.ones(40), np.r_[np.ones(39), math.nan], 10.0),
    (np.ones(40), ["late"] * 40, 10.0),
    (np.ones((2, 40)), np.ones((2, 40)), 10.0),
    (np.ones(40), np.ones(40), 0.0),
    (np.ones(40), np.ones(40), "ten"),
    (np.ones(15), np.ones(15), 10.0),
])
def test_compare_steps_refuses_garbled_input(first, second, step):
    with pytest.raises(ModelError):
        model.compare_steps(first, second, step)


# operating-point flags

def test_flags_name_a_point_outside_the_data():
    measured = {"vt": (0.10, 0.60), "phase_deg": (-10.0, 10.0)}
    assert model.flags({"vt": 0.35, "phase_deg": 9.0}, measured) == []
    found = model.flags({"vt": 0.62, "phase_deg": -9.0}, measured)
    assert len(found) == 1 and found[0].startswith("vt")
    assert len(model.flags({"vt": 0.05, "phase_deg": 12.0}, measured)) == 2


def test_flags_need_a_range_for_every_figure():
    with pytest.raises(ModelError):
        model.flags({"vc": 0.3}, {"vt": (0.1, 0.6)})


# bench readers

FILTER = """.subckt lpf vc vt vss
R1 vc vc1 {5.02k*rfac}
C1 vc1 vss {29.9p*cfac}
C2 vc vss {233f*cfac}
R3 vc vt {10k*rfac}
C3 vt vss {234f*cfac}
Cw_vc1 vc1 vss {cw}
.ends
"""


def test_filter_is_read_as_wired_and_scaled():
    part = inputs.read_filter(FILTER, spice.corner("ss_cold"))
    print(part)
    assert part["r1"] == pytest.approx(5.02e3 * 0.8)
    assert part["c1"] == pytest.approx(29.9e-12 * 1.2 + 0.15e-15)
    assert part["c2"] == pytest.approx(233e-15 * 1.2)
    assert part["r3"] == pytest.approx(10e3 * 0.8)
    assert part["c3"] == pytest.approx(234e-15 * 1.2)


def test_filter_with_c1_and_c2_exchanged_moves_the_rows():
    swapped = FILTER.replace("{29.9p*cfac}", "{C1}").replace("{233f*cfac}", "{29.9p*cfac}").replace("{C1}", "{233f*cfac}")
    part = inputs.read_filter(swapped, spice.corner("tt"))
    assert part["c1"] == pytest.approx(233e-15 + 0.15e-15)
    assert part["c2"] == pytest.approx(29.9e-12)
    good = SampledLoop(dataclasses.replace(PLACEMENT, **inputs.read_filter(FILTER, spice.corner("tt"))))
    bad = SampledLoop(dataclasses.replace(PLACEMENT, **part))
    print(f"peaking {good.peaking_db():.2f} dB as placed, {bad.peaking_db():.2f} dB with C1 and C2 exchanged")
    assert good.stable and not bad.stable
    assert bad.peaking_db() > good.peaking_db() + 2


@pytest.mark.parametrize("text", [
    FILTER.replace("C3 vt vss {234f*cfac}\n", ""),
    FILTER.replace("{10k*rfac}", "{10k*rfactor}"),
    FILTER.replace("R3 vc vt", "R3 vc1 vt"),
    FILTER.replace(".subckt lpf", ".subckt lpf2"),
    FILTER.replace("C2 vc vss {233f*cfac}", "L2 vc vss 1n"),
])
def test_filter_refuses_a_garbled_netlist(text):
    with pytest.raises(spice.SpiceError):
        inputs.read_filter(text, spice.corner("tt"))


def test_instance_connects_ports_by_name():
    text = ".subckt bias en ibn ibr vdd vss\n.ends\n"
    line = inputs.instance(text, "bias", "b", {"vss": "0", "en": "en", "ibn": "n1", "ibr": "r1", "vdd": "vdd"})
    assert line == "Xb en n1 r1 vdd 0 bias"
    with pytest.raises(spice.SpiceError):
        inputs.instance(text, "bias", "b", {"en": "en", "ibn": "n1", "vdd": "vdd", "vss": "0"})
    with pytest.raises(spice.SpiceError):
        inputs.instance(text, "ring", "r", {})


STAGE_BIAS = """
.subckt bias en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss
Npc2c pg pg pc2 vdd pmos_lvt l=40n nfin=24
Npo1 po1 pg vdd vdd pmos_lvt l=40n nfin=4
Npo1c ibn pg po1 vdd pmos_lvt l=40n nfin=24
Npo3c ib_fd pg po3 vdd pmos_lvt l=40n nfin=24
Nrd ibd ibd vss vss nmos_lvt l=40n nfin=8
No5 ibp ibd vss vss nmos_lvt l=40n nfin=8
Npt ib_tia x vdd vdd pmos_lvt l=40n nfin=6
Cx x vss {0.5p*cfac}
Ncg x vhi xo vss nmos_slvt l=20n nfin=4
Rl1 vdd vhi {4k*rfac}
Rl2 vhi vmid {3k*rfac}
Rl3 vmid vlo {3k*rfac}
Rl4 vlo lb {3.7k*rfac}
Nlsw lb en vss vss nmos_lvt l=20n nfin=16
Cw_po1 po1 vss {cw}
Cw_pg pg vss {cw}
.ends bias
"""


def test_bias_stages_keep_the_output_devices_and_hold_their_gates():
    chosen, edge = inputs.output_stages(STAGE_BIAS)
    names = [words[0] for words, _ in chosen]
    print(f"stage elements {names}, edge {edge}")
    assert edge == ["ibd", "pg", "x", "xo"]
    assert set(names) == {"Npo1", "Npo1c", "No5", "Npt", "Ncg", "Rl1", "Rl2", "Rl3", "Rl4", "Nlsw", "Cw_po1"}

    lines, nets = inputs.bias_block(STAGE_BIAS, "p", {"ibd": 0.31, "pg": 0.42, "x": 0.45, "xo": 0.12})
    assert "Vhold_p_pg bias_p_pg 0 0.420000000" in lines
    assert "Npo1c_p ibn_p bias_p_pg bias_p_po1 vdd pmos_lvt l=40n nfin=24" in lines
    assert "No5_p ibp_p bias_p_ibd 0 0 nmos_lvt l=40n nfin=8" in lines
    assert "Nlsw_p bias_p_lb en 0 0 nmos_lvt l=20n nfin=16" in lines
    assert nets["ib_tia"] == "ib_tia_p"
    assert not any(line.startswith(("Npc2c", "Nrd", "Cx", "Npo3c", "Xbias")) for line in lines)


def test_bias_stages_refuse_a_missing_output_or_level():
    with pytest.raises(spice.SpiceError, match="no subcircuit bias"):
        inputs.output_stages(".subckt other a b\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no port ibn"):
        inputs.output_stages(STAGE_BIAS.replace("en ibn ibp", "en ibx ibp"))
    with pytest.raises(spice.SpiceError, match="reaches its port ib_fd"):
        inputs.output_stages(STAGE_BIAS.replace("Npo1 po1 pg vdd", "Npo1 po1 pg ib_fd"))
    with pytest.raises(spice.SpiceError, match="bias node x"):
        inputs.bias_block(STAGE_BIAS, "p", {"ibd": 0.31, "pg": 0.42, "xo": 0.12})


def test_whole_bias_block_without_levels():
    lines, _ = inputs.bias_block(STAGE_BIAS, "a")
    assert lines[0] == "Xbias_a en ibn_a ibp_a ib_tia_a ib_fd_a ib_ed_a ibr_a vlo_a vmid_a vhi_a vdd 0 bias"


def detector_values(late_p, late_m, early_p=None, early_m=None):
    return {"vpd_p_late": late_p, "vpd_m_late": late_m, "vpd_p_early": early_p if early_p is not None else late_p,
            "vpd_m_early": early_m if early_m is not None else late_m, "vcm_p": 0.34, "vcm_m": 0.36,
            "ivc_p": 5e-6, "ivc_m": -5e-6}


def test_detector_gain_and_zero_phase():
    # 0.16 V/rad with zero output 2 degrees early
    kpd = 0.16
    figures = inputs.detector_figures(detector_values(kpd * math.radians(12), kpd * math.radians(-8)), "test")
    assert figures["kpd"] == pytest.approx(kpd)
    assert figures["zero_deg"] == pytest.approx(-2.0)
    assert figures["vcm"] == pytest.approx(0.35)


def test_detector_with_a_swapped_sign_or_unsettled_output_fails():
    with pytest.raises(inputs.measure.MeasureError):
        inputs.detector_figures(detector_values(-0.03, 0.03), "test")
    with pytest.raises(inputs.measure.MeasureError):
        inputs.detector_figures(detector_values(0.03, -0.03, 0.032, -0.032), "test")
    values = detector_values(0.03, -0.03)
    del values["ivc_m"]
    with pytest.raises(spice.SpiceError):
        inputs.detector_figures(values, "test")


def test_pole_from_a_known_step():
    when = np.arange(0, 10e-9, 2e-12)
    tau = 1 / (2 * math.pi * 290e6)
    output = np.where(when < 5e-9, 0.0, 0.028 * (1 - np.exp(-(when - 5e-9) / tau)))
    pole, resistance = inputs.pole_from_step(when, output, 5e-9, 2e-6)
    assert pole == pytest.approx(290e6, rel=0.01)
    assert resistance == pytest.approx(14e3, rel=0.01)
    with pytest.raises(inputs.measure.MeasureError):
        inputs.pole_from_step(when, -output, 5e-9, 2e-6)
    with pytest.raises(inputs.measure.MeasureError):
        inputs.pole_from_step(when, output + 3e-3 * when / 1e-9, 5e-9, 2e-6)


def test_transconductor_figures():
    # 190 uS at vdd/2, 180 and 200 uS at the window ends, 1 MOhm
    currents = [1.9e-6, -1.9e-6, 1.8e-6, -1.8e-6, 2.0e-6, -2.0e-6, 50e-9, -50e-9]
    found = inputs.tia_figures(currents)
    assert found["gm"] == pytest.approx(190e-6)
    assert found["gm_spread"] == pytest.approx(200 / 180)
    assert found["rout"] == pytest.approx(1e6)
    with pytest.raises(inputs.measure.MeasureError):
        inputs.tia_figures([-value for value in currents[:6]] + currents[6:])
    with pytest.raises(inputs.measure.MeasureError):
        inputs.tia_figures(currents[:7])


class FakeSweep:
    """A binary bank: each band 4 % slower than the one below it, 6 % of tuning across the window."""

    def __init__(self, band):
        self.band = band
        self.top = 10e9 / (1 + 0.04 * band)

    def frequency(self, voltage):
        return self.top * (1 + 0.2 * (np.asarray(voltage) - 0.35))

    def gain(self, voltage):
        return self.top * 0.2 + 0 * np.asarray(voltage)


def test_band_search_finds_the_band_nearest_the_centre():
    seen = []

    def bands(band):
        seen.append(band)
        return FakeSweep(band)

    for target in (6e9, 7e9, 8e9):
        band, voltage = choose_band(bands, target)
        best = min(range(32), key=lambda k: abs((target / (10e9 / (1 + 0.04 * k)) - 1) / 0.2))
        print(f"{target / 1e9:.0f} GHz: band {band} at {voltage:.3f} V")
        assert band == best
        assert FakeSweep(band).frequency(voltage) == pytest.approx(target, rel=1e-4)
    assert len(set(seen)) < 20


def test_band_search_from_a_faster_band_gives_the_same_band_sooner():
    seen = []

    def bands(band):
        seen.append(band)
        return FakeSweep(band)

    whole = choose_band(FakeSweep, 6e9)
    eight, _ = choose_band(FakeSweep, 8e9)
    assert choose_band(bands, 6e9, eight) == whole
    assert len(set(seen)) <= 4


class CurvedSweep(FakeSweep):
    """A bank whose period bends away from a straight line in the code, as wiring adds to the top codes."""

    def __init__(self, band):
        super().__init__(band)
        self.top = 10e9 / (1 + 0.03 * band + 0.0006 * band ** 2)


def test_band_search_interpolates_to_the_scanned_band_in_few_sweeps():
    # a binary search takes 13 sweeps for the three ratios
    for kind, most in ((FakeSweep, 6), (CurvedSweep, 9)):
        seen = set()

        def bands(band):
            seen.add(band)
            return kind(band)

        start = 0
        for target in (8e9, 7e9, 6e9):
            band, _ = choose_band(bands, target, start)
            scanned = [k for k in range(32) if vt_at(kind(k), target) is not None]
            best = min(scanned, key=lambda k: abs(vt_at(kind(k), target) - 0.35))
            print(f"{kind.__name__} {target / 1e9:.0f} GHz: band {band}, scan gives {best}; {len(seen)} bands swept so far")
            assert band == best
            start = band
        assert len(seen) <= most


class NominalSweep(FakeSweep):
    """A bank on the nominal law that the search guesses from."""

    def __init__(self, band):
        super().__init__(band)
        self.top = bands.NOMINAL_TOP_HZ / (1 + bands.CODE_STEP * band)


def test_band_search_on_the_nominal_law_sweeps_two_bands_per_target():
    seen = []

    def bands(band):
        seen.append(band)
        return NominalSweep(band)

    start = 0
    for target in (8e9, 7e9, 6e9):
        before = len(set(seen))
        start, _ = choose_band(bands, target, start)
        print(f"{target / 1e9:.0f} GHz: band {start}, {len(set(seen)) - before} new sweeps")
        assert len(set(seen)) - before <= 2
    assert len(set(seen)) == 6


class AnchoredBands:
    """A bank on the curved law, with the up ramps of its outermost bands known before any sweep."""

    def __init__(self, kind, reads=1.0):
        self.kind = kind
        self.seen = []
        centre = 0.5 * sum(WINDOW)
        self.anchors = {band: reads / float(kind(band).frequency(centre)) for band in (0, 31)}

    def __call__(self, band):
        self.seen.append(band)
        return self.kind(band)


def test_band_search_from_the_anchors_sweeps_fewer_bands():
    for kind, most in ((FakeSweep, 6), (CurvedSweep, 7)):
        bands = AnchoredBands(kind)
        start = 0
        for target in (8e9, 7e9, 6e9):
            band, _ = choose_band(bands, target, start)
            assert band == choose_band(kind, target, start)[0]
            start = band
        print(f"{kind.__name__}: {len(set(bands.seen))} bands swept from the anchors")
        assert len(set(bands.seen)) <= most
        assert not {0, 31} & set(bands.seen)


def test_band_search_gives_the_same_bands_whatever_the_anchors_read():
    # anchors 3 % off either way move the guesses, never the bands chosen
    for reads in (0.97, 1.03):
        bands = AnchoredBands(CurvedSweep, reads)
        for target in (8e9, 7e9, 6e9):
            assert choose_band(bands, target) == choose_band(CurvedSweep, target)


def test_band_search_with_no_band_in_reach_fails():
    with pytest.raises(inputs.measure.MeasureError):
        choose_band(FakeSweep, 20e9)


def test_lock_points_span_the_middle_of_the_band():
    sweep = FakeSweep(5)
    points = bench.lock_points(sweep)
    low, high = sweep.frequency(np.array(WINDOW))
    assert points[0] == pytest.approx(0.26, abs=1e-3)
    assert points[-1] == pytest.approx(0.44, abs=1e-3)
    assert sweep.frequency(points[2]) == pytest.approx(0.5 * (low + high), rel=1e-5)


def test_worst_kpd_in_both_orders():
    assert inputs.worst_kpd({"200mv": {"kpd": 0.150}, "700mv": {"kpd": 0.170}}) == "200mv"
    assert inputs.worst_kpd({"200mv": {"kpd": 0.170}, "700mv": {"kpd": 0.150}}) == "700mv"
    assert inputs.worst_kpd({"200mv": {"kpd": 0.163}, "700mv": {"kpd": 0.190}}) == "700mv"


TRACK_TEXT = """Vin in 0 1
.tran 0.1u 3010u 0 1u

.meas tran early find v(vtr) at=30u
.meas tran late find v(vtr) at=100u
.meas tran slope param='(late-early)/70u'
.meas tran sch_gain param='2*slope'
.meas tran reach find v(vtr) at=3000u
.meas tran t_up when v(vtr)=0.4 rise=1 td=100u
"""


def test_track_deck_stops_after_the_figures_it_needs():
    body, stop = inputs.figures_only(TRACK_TEXT, ["sch_gain"])
    print(body)
    assert stop == pytest.approx(101e-6)
    assert ".tran 0.1u 0.000101 0 1u" in body.split("\n")
    assert "3010u" not in body
    for name in ("early", "late", "slope", "sch_gain"):
        assert f".meas tran {name} " in body
    assert "reach" not in body and "t_up" not in body


def test_track_deck_refuses_a_missing_or_untimed_figure():
    with pytest.raises(spice.SpiceError, match="measures no sch_offset"):
        inputs.figures_only(TRACK_TEXT, ["sch_gain", "sch_offset"])
    with pytest.raises(spice.SpiceError, match="fixed times"):
        inputs.figures_only(TRACK_TEXT, ["t_up"])
    with pytest.raises(spice.SpiceError, match="maximum step"):
        inputs.figures_only(TRACK_TEXT.replace(".tran 0.1u 3010u 0 1u", ".tran 0.1u 3010u"), ["sch_gain"])


def test_bench_without_the_track_deck_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(inputs, "TRACK_DECK", tmp_path / "track.sp")
    with pytest.raises(spice.SpiceError, match="track.sp is missing"):
        inputs.check_track_inputs(".subckt ring vt vtr en ibr ck vdd vss\n.ends\n")


def test_bench_with_a_ring_without_vtr_fails(tmp_path, monkeypatch):
    deck = tmp_path / "track.sp"
    deck.write_text("track deck\n")
    monkeypatch.setattr(inputs, "TRACK_DECK", deck)
    with pytest.raises(spice.SpiceError, match="no vtr port"):
        inputs.check_track_inputs(".subckt ring vt en band0 ck vdd vss\n.ends\n")


def test_bench_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        inputs.model_inputs(tmp_path, "nokit")


def test_detector_refuses_an_unknown_amplitude(tmp_path):
    corner = spice.corner("tt")
    for labels in (["500mv"], []):
        with pytest.raises(inputs.measure.MeasureError):
            inputs.measure_detector(tmp_path, "", corner, labels)


def test_the_held_phases_deck_replaces_refiq_by_its_start_levels():
    body, _ = inputs.detector_deck(".subckt refiq ref en refi refib refq refqb clk vdd vss\n.ends refiq\n"
                                   ".subckt bias en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss\n.ends bias\n"
                                   ".subckt rcpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 "
                                   "ibn ibp v0 v0b vdd vss\n.ends rcpd\n"
                                   ".subckt tia v0 v0b hold vlo vmid vhi hsel0 hsel1 ib vc vdd vss\n.ends tia\n",
                                   0.1, 1e-9, 2e-12)
    found = inputs.phases_held(body)
    assert "Xrefiq" not in found and "Xrefiq" in body
    for line in ("Vhold_refi refi 0 0", "Vhold_refib refib 0 {vdd}", "Vhold_refq refq 0 0",
                 "Vhold_refqb refqb 0 {vdd}"):
        assert line in found.splitlines()
    with pytest.raises(spice.SpiceError, match="refiq"):
        inputs.phases_held(found)


class FlatSweep:
    def frequency(self, voltage):
        return 4e9 + 0 * voltage


def test_an_anchor_whose_up_ramp_is_too_short_comes_from_its_sweep(monkeypatch, tmp_path):
    def short(folder, band, corner_name):
        raise inputs.ringdeck.ShortRamp(f"band {band}: only 11 cycles on the up ramp")

    monkeypatch.setattr(inputs.ringdeck, "rise", short)
    monkeypatch.setattr(inputs.ringdeck, "sweep", lambda folder, band, corner_name: FlatSweep())
    found = inputs.Bands(tmp_path, "tt")
    assert isinstance(found.anchor(31), FlatSweep)
    assert found.anchors[31] == pytest.approx(0.25e-9) and 31 in found.seen


def test_other_anchor_failures_still_stop_the_model_bench(monkeypatch, tmp_path):
    def broken(folder, band, corner_name):
        raise measure.MeasureError(f"band {band}: the up ramp's fit does not rise steadily")

    monkeypatch.setattr(inputs.ringdeck, "rise", broken)
    with pytest.raises(measure.MeasureError, match="does not rise steadily"):
        inputs.Bands(tmp_path, "tt").anchor(31)
