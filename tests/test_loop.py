"""Loop bench readers"""

import math

import numpy as np
import pytest

from kasro import spice
from kasro.benches import loop

VDD = 0.7
LOCK = 0.3712
GAIN = 2.3e9
KVTR = 11e9


def closed_waves(lock=LOCK, gain=GAIN, kvtr=KVTR, cycles=12):
    """A closed loop whose ring follows vt and vtr along straight lines through 8 GHz at lock."""
    time = np.arange(0, loop.RELEASE + cycles * loop.PERIOD, 0.25e-12)
    vt = lock + 4e-3 * np.exp(-(time - loop.RELEASE) / 20e-9) * (time > loop.RELEASE) + 1e-3 * np.sin(4 * math.pi * 250e6 * time)
    vtr = 0.35 + 2e-3 * np.clip((time - loop.RELEASE) / 40e-9, 0, None)
    anchor = float(np.interp(loop.RELEASE + loop.VTR_SETTLE, time, vtr))
    rate = loop.TARGET_HZ + gain * (vt - lock) + kvtr * (vtr - anchor)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    return {"time": time,
            "v(xdut.refi)": VDD / 2 + 0.3 * np.sin(2 * math.pi * 250e6 * time - 0.3),
            "v(xdut.ck)": VDD / 2 + 0.3 * np.sin(2 * math.pi * phase),
            "v(xdut.vt)": vt, "v(xdut.vtr)": vtr}


def test_interval_means_of_a_ramp():
    print("interval means: a ramp averages to its midpoint")
    time = np.linspace(0, 10e-9, 1001)
    means = loop.interval_means(time, 3 * time / 10e-9, [0, 2e-9], [4e-9, 10e-9])
    assert means == pytest.approx([0.6, 1.8], rel=1e-9)


def test_closed_lock_point_reads_the_ring_through_its_transient():
    print("closed loop's lock point: vt falls 4 mV onto 0.3712 V while vtr ramps 2 mV")
    waves = closed_waves()
    lock, points = loop.closed_lock_point(waves, VDD, GAIN, KVTR)
    print(f"read {lock:.5f} V over {points.size} cycles, spread {np.ptp(points) * 1e6:.1f} uV")
    assert lock == pytest.approx(LOCK, abs=20e-6)
    assert np.ptp(points) < 40e-6

    # leaving vtr's ramp in, or doubling the gain, reads it far off
    assert abs(loop.closed_lock_point(waves, VDD, GAIN)[0] - LOCK) > 3e-4
    assert abs(loop.closed_lock_point(waves, VDD, 2 * GAIN, KVTR)[0] - LOCK) > 3e-4


def test_closed_lock_point_follows_the_sign_of_the_offset():
    print("closed loop's lock point: a ring 2 MHz fast reads the lock point 0.87 mV lower")
    waves = closed_waves(lock=LOCK - 2e6 / GAIN)
    lock = loop.closed_lock_point(waves, VDD, GAIN, KVTR)[0]
    assert lock - LOCK == pytest.approx(-2e6 / GAIN, abs=20e-6)


def test_closed_lock_point_refuses_a_short_or_garbled_run():
    print("closed loop's lock point: too few cycles and a broken vt must fail")
    with pytest.raises(spice.SpiceError):
        loop.closed_lock_point(closed_waves(cycles=3), VDD, GAIN, KVTR)
    waves = closed_waves()
    waves["v(xdut.vt)"][len(waves["time"]) // 2] = math.nan
    with pytest.raises(spice.SpiceError):
        loop.closed_lock_point(waves, VDD, GAIN, KVTR)


def test_start_lines_keep_the_ring_and_dividers_only():
    print("start state: the ring and divider nodes stay, refiq, the filter, vtr and the sources go")
    state = [".ic v(vdd)=0.7", ".ic v(en_drive)=0.7", ".ic v(xdut.xring.n1)=0.01", ".ic v(xdut.ck)=0.69",
             ".ic v(divi)=0.0", ".ic v(xdut.xrefiq.ncm)=0.33", ".ic v(xdut.refi)=0.7", ".ic v(xdut.vt)=0.35",
             ".ic v(xdut.xlpf.vc1)=0.36", ".ic v(xdut.vtr)=0.35", ".ic v(xdut.xdiv678.q1)=0.7"]
    found = loop.start_lines(state)
    print("\n".join(found))
    assert found == [".ic v(xdut.xring.n1)=0.01", ".ic v(xdut.ck)=0.69", ".ic v(divi)=0.0", ".ic v(xdut.xdiv678.q1)=0.7"]


@pytest.mark.parametrize("state", [[], [".ic v(vdd)=0.7"], [".ic v(xdut.ck)=nan"], [".ic v(xdut.ck)=high"],
                                   ["v(xdut.ck)=0.7"]])
def test_start_lines_refuse_an_empty_or_garbled_state(state):
    with pytest.raises(spice.SpiceError):
        loop.start_lines(state)


def test_resume_lines_set_c1_and_leave_out_the_sources():
    print("resume state: C1 set to 0.3712 V, the supply, the reference and the drives left to their sources")
    state = [".ic v(vdd)=0.7", ".ic v(ref_source)=0.31", ".ic v(hold_drive)=0.7", ".ic v(hold)=0.7",
             ".ic v(xdut.xlpf.vc1)=0.3650", ".ic v(xdut.vtr)=0.3331", ".ic v(xdut.xrefiq.ncm)=0.33", ".ic v(ref)=0.32"]
    found = loop.resume_lines(state, 0.3712)
    print("\n".join(found))
    assert found == [".ic v(hold)=0.7", ".ic v(xdut.xlpf.vc1)=0.3712", ".ic v(xdut.vtr)=0.3331",
                     ".ic v(xdut.xrefiq.ncm)=0.33", ".ic v(ref)=0.32"]


@pytest.mark.parametrize("state", [[], [".ic v(xdut.vt)=0.35"], [".ic v(xdut.xlpf.vc1)=nan"],
                                   [".ic v(xdut.xlpf.vc1)=0.36", "v(xdut.vt)=0.35"]])
def test_resume_lines_refuse_a_state_without_c1_or_garbled(state):
    with pytest.raises(spice.SpiceError):
        loop.resume_lines(state, 0.36)


def test_joined_waves_continue_at_the_release():
    print("joined waves: the hold up to the release, then the resumed run shifted onto the same time scale")
    held = {"time": np.array([0.0, 5e-9, loop.RELEASE]), "v(xdut.vt)": np.array([0.35, 0.351, 0.352])}
    resumed = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xdut.vt)": np.array([0.36, 0.361, 0.362])}
    waves = loop.joined(held, resumed, loop.RELEASE)
    assert waves["time"] == pytest.approx([0.0, 5e-9, loop.RELEASE, loop.RELEASE + 1e-9, loop.RELEASE + 2e-9])
    assert waves["v(xdut.vt)"] == pytest.approx([0.35, 0.351, 0.36, 0.361, 0.362])

    # the resumed run's value stands at the release, not the hold's
    assert float(np.interp(loop.RELEASE, waves["time"], waves["v(xdut.vt)"])) == pytest.approx(0.36)
    with pytest.raises(spice.SpiceError):
        loop.joined(held, {"time": resumed["time"]}, loop.RELEASE)


def edge_waves(divi_period, divi_first):
    """refi and divi square waves with sharp edges, divi at its own period."""
    time = np.arange(0, loop.RELEASE + 2 * loop.PERIOD, 1e-12)
    refi = np.where((time % loop.PERIOD) < loop.PERIOD / 2, VDD, 0.0)
    divi = np.where(((time - divi_first) % divi_period) < divi_period / 2, VDD, 0.0)
    return {"time": time, "v(xdut.refi)": refi, "v(divi)": divi}


@pytest.mark.parametrize("divi_period, offset, expected", [
    (4.03e-9, -2.007e-9, 179.4),   # a slow ring: divi's edge 2.007 ns early wraps to +179.4 degrees
    (4.0e-9, -0.1e-9, -9.0),
    (4.0e-9, 0.3e-9, 27.0),
])
def test_release_phase_wraps_past_half_a_period(divi_period, offset, expected):
    print(f"release phase: divi {offset * 1e9:+.3f} ns from the first refi edge after the release reads {expected} degrees")
    first_refi = math.ceil(loop.RELEASE / loop.PERIOD) * loop.PERIOD
    # place divi's edges so that the one nearest the first refi edge after the release is at the offset
    anchor = first_refi + offset
    waves = edge_waves(divi_period, anchor - divi_period * math.ceil((anchor - (loop.RELEASE - loop.PERIOD)) / divi_period))
    assert loop.release_phase_deg(waves, VDD) == pytest.approx(expected, abs=0.5)


def test_release_phase_refuses_a_run_without_divi_edges():
    print("release phase: a run whose divi never rises is refused")
    waves = edge_waves(4e-9, 0.0)
    waves["v(divi)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SpiceError):
        loop.release_phase_deg(waves, VDD)
