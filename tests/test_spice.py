"""Simulation runner cases"""

import pytest

from kasro import bench, spice

CASES = spice.ROOT / "tests" / "cases"

def body(name):
    return "\n".join((CASES / name).read_text().split("\n")[1:])


def test_a_good_run_gives_its_figure_and_waves(tmp_path):
    result = spice.simulate(body("rc_step.sp"), tmp_path, "rc", 200e-12, save=["v(in)", "v(out)"])
    # tau = 10 ps, so the output has settled to the supply by 190 ps
    assert result.values["out_final_v"] == pytest.approx(0.7, abs=1e-3)
    assert result.waves["time"][-1] == pytest.approx(200e-12)
    assert result.waves["v(out)"][-1] == pytest.approx(0.7, abs=1e-3)


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.simulate(body("rc_step.sp"), tmp_path, "rc", 200e-12, save=["v(nowhere)"])


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.simulate(body("bad_card.sp"), tmp_path, "bad", 100e-12)


def test_a_run_that_stops_short_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="short of its end time"):
        spice.simulate(body("rc_step.sp"), tmp_path, "rc", 400e-12)


def test_a_stop_time_finer_than_the_printed_end_passes(tmp_path):
    result = spice.simulate(body("rc_step.sp"), tmp_path, "rc", 200.0009e-12)
    assert result.end == pytest.approx(200e-12)


def test_an_unknown_corner_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit_tt")


def test_corners_come_from_the_limits():
    assert set(spice.corners()) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    assert spice.corner("ss_cold").vdd == pytest.approx(0.665)


def test_a_stop_time_written_as_an_expression_is_checked(tmp_path):
    text = body("rc_step.sp").replace(".tran 1p 200p", ".param half=100p\n.tran 1p {2*half}")
    result = spice.simulate(text, tmp_path, "rc", None)
    assert result.values["run_stop_s"] == pytest.approx(200e-12)
    assert result.end == pytest.approx(200e-12)


def test_garbled_printed_values_are_left_out():
    values = spice.parse_values("a_v = 0.5\nb_v = failed\nc = 1e-3 at= 2e-9\n")
    assert values == {"a_v": 0.5, "c": 1e-3}


def test_waves_with_missing_columns_fail(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 0\n1e-12 0.1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_waves(path, ["v(a)", "v(b)"])
    with pytest.raises(spice.SpiceError):
        spice.read_waves(tmp_path / "absent.dat", ["v(a)"])


def test_a_deck_that_prints_no_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="printed no figure"):
        bench.plain("silent", "tt", CASES / "silent.sp")
