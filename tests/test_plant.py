"""Plant model tests"""

import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from kasro import model, plant
from kasro.plant import PERIOD, Plant, PlantError

CASES = Path(__file__).parent / "cases"
VT = [0.10, 0.35, 0.60]
LOOP = {"kpd": 0.168, "pd_pole_hz": 290e6, "gm": 189e-6, "rout": 1.375e6, "r1": 3900.0, "c1": 38.4e-12,
        "c2": 300e-15, "r3": 1e4, "c3": 234e-15, "kvco": 2.2e9, "kvtr": 0.0, "track_gm": 0.0, "track_c": 0.0}


def synthetic(line_tau=0.0, **loop):
    """Two swept bands with known curves, band 0 at exactly 8 GHz at vmid."""
    return {"vdd": 0.7, "loop": dict(LOOP, **loop), "fd_pump_a": 30e-6, "line_tau": line_tau,
            "ring": {"vt": VT, "bands": {"0": [7.9e9, 8.0e9, 8.1e9], "2": [7.4e9, 7.5e9, 7.6e9]}},
            "readings": [3, 12, 7, 0, 15]}


def run(found, cycles, band=0, nsel=2, hold=0, hsel=0, fd_en=0, ed_en=0, trim=0b0011):
    """Step the plant and return the rising fb_clk edges and beat edges that it gave."""
    rises, beats, beat = 0, 0, None
    for _ in range(cycles):
        cycle = found.step(1, hold, hsel, nsel, band, fd_en, ed_en, trim)
        assert all(0 <= when < PERIOD for when, _ in cycle.edges)
        rises += sum(level for _, level in cycle.edges)
        beats += beat is not None and cycle.beat != beat
        beat = cycle.beat
    return rises, beats


def sar(found):
    reading = 0
    for bit in (8, 4, 2, 1):
        if found.compare(reading | bit):
            reading |= bit
    return reading


# ring

def test_band_between_swept_bands_is_the_geometric_mean():
    ring = Plant(synthetic()).ring
    assert ring.frequency(1, 0.35) == pytest.approx(math.sqrt(8.0e9 * 7.5e9), rel=1e-9)
    assert ring.frequency(4, 0.35) == pytest.approx(7.5e9 ** 2 / 8.0e9, rel=1e-9)


def test_frequency_between_vt_points_is_log_interpolated():
    ring = Plant(synthetic()).ring
    assert ring.frequency(0, 0.225) == pytest.approx(math.sqrt(7.9e9 * 8.0e9), rel=1e-9)
    assert ring.frequency(0, 0.90) == pytest.approx(8.1e9, rel=1e-9)


def test_swept_band_reads_its_curve():
    found = plant.load(CASES / "plant_tt.json")
    ring = Plant(found).ring
    index = found["ring"]["vt"].index(0.35)
    assert ring.frequency(6, 0.35) == pytest.approx(found["ring"]["bands"]["6"][index], rel=1e-9)


def test_higher_band_is_slower_in_every_set():
    for corner in ("ss_cold", "tt", "ff_hot"):
        ring = Plant(plant.load(CASES / f"plant_{corner}.json")).ring
        rates = [ring.frequency(band, 0.35) for band in range(plant.BANDS)]
        assert all(high > low for high, low in zip(rates, rates[1:]))


# counts and hold

def test_count_at_vmid_over_128_cycles():
    found = Plant(synthetic())
    run(found, 64, hold=1)
    rises, _ = run(found, 128, hold=1)
    assert abs(rises - 128) <= 1
    assert found.count(0, 0.35, 32) == pytest.approx(128.0)


def test_count_follows_the_ratio():
    found = Plant(synthetic())
    run(found, 64, hold=1, nsel=0)
    rises, _ = run(found, 128, hold=1, nsel=0)
    assert abs(rises - 8.0e9 * 128 * PERIOD / 24) <= 1


def test_hold_ties_vt_to_the_level_that_hsel_picks():
    for hsel, level in ((0, 0.35), (1, 0.2), (2, 0.5)):
        found = Plant(synthetic())
        run(found, 50, hold=1, hsel=hsel)
        assert found.voltage("vt") == pytest.approx(level, abs=1e-3)


# loop

def test_tt_set_settles_in_lock_at_the_model_benchs_lock_point():
    found = Plant(plant.load(CASES / "plant_tt.json"))
    run(found, 200, band=6, hold=1)
    run(found, 1500, band=6, fd_en=1)
    _, beats = run(found, 256, band=6, fd_en=1)
    assert beats == 0
    assert abs(found.target_offset()) < 1e-6
    assert abs(math.degrees(found.error)) < 1.0
    # The model run put 8 GHz in band 6 at 0.3453 V.
    assert found.voltage("vt") == pytest.approx(0.3453, abs=0.005)


def test_fd_pumps_toward_the_target():
    for band, sign in ((2, 1), (0, -1)):
        found = Plant(synthetic(kpd=1e-9, rout=math.inf))
        found.scale = 8.0e9 / 7.75e9
        run(found, 100, band=band, hold=1)
        start = found.voltage("vt")
        run(found, 400, band=band, fd_en=1)
        assert sign * (found.voltage("vt") - start) > 0


def test_fd_charge_per_beat_cycle():
    found = Plant(synthetic(kpd=1e-9, rout=math.inf))
    run(found, 100, band=2, hold=1)
    start = found.voltage("v1")
    _, beats = run(found, 400, band=2, fd_en=1)
    run(found, 100, band=2)
    total = LOOP["c1"] + LOOP["c2"] + LOOP["c3"]
    pulses = beats // 2
    assert pulses > 2
    assert found.voltage("v1") - start == pytest.approx(pulses * 30e-6 * PERIOD / total, rel=0.5 / pulses + 0.05)


def test_triangle_and_wrap():
    assert plant.triangle(0.3) == pytest.approx(0.3)
    assert plant.triangle(-0.3) == pytest.approx(-0.3)
    assert plant.triangle(math.pi * 0.75) == pytest.approx(math.pi * 0.25)
    assert plant.triangle(-math.pi * 0.75) == pytest.approx(-math.pi * 0.25)
    assert plant.wrap(0.7) == pytest.approx(-0.3)
    assert plant.wrap(-1.2) == pytest.approx(-0.2)


# quantizer

def test_sar_reads_each_codes_reading_after_ten_time_constants():
    found = Plant(synthetic())
    settle = int(10 * found.tau / PERIOD)
    assert found.compare(15) == 0
    for code, trim in enumerate((0b0000, 0b0001, 0b0011, 0b0111, 0b1111)):
        run(found, settle, hold=1, ed_en=1, trim=trim)
        assert sar(found) == found.readings[code]


def test_envelope_settles_with_the_loops_slowest_time_constant():
    found = Plant(synthetic())
    assert found.tau == pytest.approx(model.SampledLoop(found.params).slowest_tau_s(0.01))
    run(found, int(found.tau / PERIOD), hold=1, ed_en=1, trim=0b1111)
    assert found.envelope == pytest.approx(15.5 * (1 - math.exp(-1)), rel=0.02)


def test_flat_and_stuck_quantizers():
    for mode, expected in (("flat", 7), ("stuck0", 0), ("stuck1", 15)):
        found = Plant(synthetic(), quantizer=mode)
        for trim in (0b0000, 0b1111):
            run(found, 2000, hold=1, ed_en=1, trim=trim)
            assert sar(found) == expected


# bias lines

TRACK = {"kvtr": 14.8e9, "track_gm": 386e-9, "track_c": 30e-12}


def test_lines_lag_vtr_by_line_tau():
    found = Plant(synthetic(line_tau=1e-6))
    cycles = round(1e-6 / PERIOD)
    for _ in range(cycles):
        found.settle_lines(0.01, shorted=False)
    assert found.line == pytest.approx(0.01 * (1 - math.exp(-1)), rel=1e-9)
    found.line = 0.0
    assert found.settle_lines(0.01, shorted=False) == pytest.approx(0.01 * (1 - math.exp(-PERIOD / 1e-6)), rel=1e-9)
    assert found.settle_lines(-0.02, shorted=True) == -0.02


def test_the_lag_reaches_the_ring_only_while_it_runs_free():
    print("one cycle with vtr 10 mV off and the lines at vmid, lagged and not", flush=True)
    lagged, plain = Plant(synthetic(line_tau=1e-6, **TRACK)), Plant(synthetic(**TRACK))
    for each in (lagged, plain):
        each.state[each.index["vtr"]] = 0.01
        each.step(1, 0, 0, 2, 0, 0, 0, 0b0011)
    vtr = plain.state[plain.index["vtr"]]
    assert vtr == pytest.approx(0.01, rel=1e-3)
    expected = TRACK["kvtr"] * vtr * math.exp(-PERIOD / 1e-6)
    assert plain.frequency - lagged.frequency == pytest.approx(expected, rel=1e-6)
    assert -lagged.line_offset_hz == pytest.approx(expected, rel=1e-6)
    assert plain.line_offset_hz == 0.0

    # hold parks vtr and shorts the lines, and en low shorts them too
    for each in (lagged, plain):
        each.step(1, 1, 0, 2, 0, 0, 0, 0b0011)
    assert lagged.line == 0.0 and lagged.frequency == plain.frequency
    lagged.state[lagged.index["vtr"]] = 0.01
    lagged.step(0, 0, 0, 2, 0, 0, 0, 0b0011)
    assert lagged.line == pytest.approx(lagged.state[lagged.index["vtr"]], rel=1e-12)


def test_line_tau_must_be_given_as_a_time():
    for given, message in ((None, "lacks line_tau"), ("1 us", "'1 us'"), (-1e-6, "0 s or more"), (math.nan, "0 s or more")):
        broken = synthetic()
        if given is None:
            del broken["line_tau"]
        else:
            broken["line_tau"] = given
        with pytest.raises(PlantError, match=message):
            Plant(broken)


def test_every_parameter_set_carries_its_corners_line_time_constant():
    expected = {"ss_cold": 5.76e-6, "tt": 6e-6, "ff_hot": 5.76e-6}
    for corner, line_tau in expected.items():
        assert Plant(plant.load(CASES / f"plant_{corner}.json")).line_tau == pytest.approx(line_tau)


# bad input

def test_refused_inputs():
    found = Plant(synthetic())
    with pytest.raises(PlantError, match="nsel = 3"):
        found.step(1, 1, 0, 3, 0, 0, 0, 0b0011)
    with pytest.raises(PlantError, match="thermometer"):
        found.step(1, 1, 0, 2, 0, 0, 0, 0b0101)
    with pytest.raises(PlantError, match="band 32"):
        found.step(1, 1, 0, 2, 32, 0, 0, 0b0011)


def test_garbled_parameter_sets_fail():
    broken = synthetic()
    del broken["loop"]["gm"]
    with pytest.raises(PlantError, match="gm"):
        Plant(broken)
    broken = synthetic()
    broken["readings"] = [1, 2, 3, 4]
    with pytest.raises(PlantError, match="readings"):
        Plant(broken)
    broken = synthetic()
    broken["ring"]["bands"]["0"] = [8.1e9, 8.0e9, 7.9e9]
    with pytest.raises(PlantError, match="rising"):
        Plant(broken)
    broken = synthetic()
    broken["ring"]["bands"] = {"0": [7.4e9, 7.5e9, 7.6e9], "2": [7.9e9, 8.0e9, 8.1e9]}
    with pytest.raises(PlantError, match="slow down"):
        Plant(broken)
    with pytest.raises(PlantError, match="quantizer"):
        Plant(synthetic(), quantizer="noisy")


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(PlantError, match="no parameter set"):
        plant.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"vdd\": 0.7,")
    with pytest.raises(PlantError, match="no JSON"):
        plant.load(garbled)


def test_parameter_set_from_model_inputs_round_trips():
    sweeps = {band: types.SimpleNamespace(frequency=lambda vt, rate=rate: rate * (1 + 0.2 * np.asarray(vt)))
              for band, rate in ((4, 8.0e9), (9, 7.0e9))}
    params = model.LoopParams(n=32, **LOOP)
    inputs = {"params": params, "bands": types.SimpleNamespace(seen=sweeps),
              "corner": types.SimpleNamespace(vdd=0.7)}
    found = plant.parameter_set(inputs, [1, 2, 3, 4, 5], {"bench": "model", "corner": "tt"})
    built = Plant(json.loads(json.dumps(found)))
    assert built.ring.frequency(4, 0.3) == pytest.approx(8.0e9 * 1.06, rel=1e-9)
    assert built.params.gm == LOOP["gm"]
    assert found["fd_pump_a"] == plant.FD_PUMP_A
    assert built.line_tau == plant.LINE_TAU_BOUND == 1e-6
