"""Range crossings"""

import json

import pytest

from kasro import crossings, spice


@pytest.fixture
def pdk(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")


def write_crossings(tmp_path, monkeypatch, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    monkeypatch.setattr(spice, "CROSSINGS", path)
    return path


CROSSING = """
[[corner]]
name = "ss_cold_high_vdd"
process = "ss"
vdd = 0.735
temp = -40
params = {rfac = 0.8, cfac = 1.2, cw = 0.15e-15}
"""


# corner lookup
def test_crossing_is_found_after_the_limits():
    found = spice.corner("ss_cold_high_vdd")
    assert (found.process, found.vdd, found.temp) == ("ss", 0.735, -40.0)
    assert spice.corner("ss_cold").vdd == 0.665


def test_crossing_header_carries_process_supply_temperature_and_passives(pdk):
    header = spice.header_text(spice.corner("ff_hot_low_vdd"))
    assert "/pdk/asap7/models/ngspice/7nm_FF.pm" in header
    assert ".temp 125.0" in header and ".param vdd=0.665" in header
    assert ".param rfac=1.2" in header and ".param cfac=0.8" in header and ".param cw=1.5e-16" in header


def test_rc_crossings_move_both_passives_the_same_way():
    assert spice.corner("ss_hot_rc_low").params["rfac"] == spice.corner("ss_hot_rc_low").params["cfac"] == 0.8
    assert spice.corner("ff_cold_rc_high").params["rfac"] == spice.corner("ff_cold_rc_high").params["cfac"] == 1.2


def test_unknown_corner_fails_and_names_it():
    with pytest.raises(spice.SpiceError, match="unknown corner 'ss_warm'"):
        spice.corner("ss_warm")


def test_crossing_cannot_shadow_a_limits_corner(tmp_path, monkeypatch):
    write_crossings(tmp_path, monkeypatch, CROSSING + CROSSING.replace("ss_cold_high_vdd", "tt"))
    with pytest.raises(spice.SpiceError, match="redefines the limits' corner tt"):
        spice.crossings()
    with pytest.raises(spice.SpiceError, match="redefines"):
        spice.corner("ss_cold_high_vdd")


def test_missing_or_garbled_crossings_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CROSSINGS", tmp_path / "absent.toml")
    with pytest.raises(spice.SpiceError, match="absent.toml"):
        spice.corner("ss_cold_high_vdd")
    write_crossings(tmp_path, monkeypatch, CROSSING.replace("vdd = 0.735\n", ""))
    with pytest.raises(spice.SpiceError, match="can't read"):
        spice.crossings()


def test_limits_corners_need_no_crossings_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CROSSINGS", tmp_path / "absent.toml")
    assert spice.corner("ff_hot").vdd == 0.735


def test_crossings_are_few_and_in_range():
    found = spice.crossings()
    assert 4 <= len(found) <= 6
    for entry in found.values():
        assert 0.665 <= entry.vdd <= 0.735 and -40 <= entry.temp <= 125
        assert all(0.8 <= entry.params[key] <= 1.2 for key in ("rfac", "cfac"))


# judging
def test_judge_min_and_max_rows():
    assert crossings.judge(6.5, {"name": "a", "min": 6.0}) == (True, pytest.approx(0.5))
    assert crossings.judge(5.5, {"name": "a", "min": 6.0}) == (False, pytest.approx(-0.5))
    assert crossings.judge(1.5, {"name": "b", "max": 2.0}) == (True, pytest.approx(0.5))
    assert crossings.judge(4.0, {"name": "b", "max": 2.0}) == (False, pytest.approx(-2.0))


def test_judge_takes_the_nearer_bound_either_way():
    row = {"name": "clock", "min": 249, "max": 251}
    assert crossings.judge(249.5, row) == (True, pytest.approx(0.5))
    assert crossings.judge(250.75, row) == (True, pytest.approx(0.25))
    assert crossings.judge(252.0, row) == (False, pytest.approx(-1.0))


def test_judge_refuses_a_row_without_bounds():
    with pytest.raises(crossings.CrossingError):
        crossings.judge(1.0, {"name": "bare"})


def test_failure_line_prefers_the_bench_line():
    text = "Traceback-free noise\nbench ring failed: ngspice reported 'Timestep too small'\ntrailing\n"
    assert crossings.failure_line(text) == "bench ring failed: ngspice reported 'Timestep too small'"
    assert crossings.failure_line("") == "no output"


def test_rows_come_from_both_files():
    names = {row["name"]: row for row in crossings.read_rows()}
    assert names["range_low"]["bench"] == "ring" and names["range_low"]["figure_name"] == "sch_fmin_ghz"
    assert names["track_time_constant"]["bench"] == "track"
    assert names["bandwidth_low"]["bench"] == "model" and names["peaking"]["figure_name"] == "peaking_db"
    assert "logic_bench" not in names and "logic_setup" not in names


# records and the document
def record(folder, bench, name, figures, failure=None, revision="abc1234"):
    path = crossings.record_path(folder, name, bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"bench": bench, "crossing": name, "commit": revision, "exit": 0 if not failure else 1,
                                "figures": figures, "failure": failure, "cpu_min": 1.5,
                                "command": f"python3 -m kasro.bench {bench} --corner {name}"}))


def test_document_marks_passes_misses_and_failures(tmp_path):
    names = ["ss_cold_high_vdd", "ff_hot_low_vdd"]
    record(tmp_path, "track", names[0], {"sch_track_tau_us": 50.0, "sch_track_gm_ns": 600.0})
    record(tmp_path, "track", names[1], {"sch_track_tau_us": 20.0, "sch_track_gm_ns": 1200.0})
    record(tmp_path, "refclk", names[0], {"clk_en_low_mhz": 250.0})
    record(tmp_path, "refclk", names[1], {}, failure="bench refclk failed: ngspice reported 'Timestep too small'",
           revision="def5678")
    out = tmp_path / "crossings.rst"
    crossings.write(tmp_path, out, ["track", "refclk"], names)
    text = out.read_text()
    assert "on commit abc1234, except ``refclk`` at ``ff_hot_low_vdd`` on commit def5678." in " ".join(text.split())
    assert "generated by python3 -m kasro.crossings doc" in text and "abc1234" in text and "schematic" in text
    assert "50 (+11)" in text and "20 (-19) MISSED" in text
    assert "600 (+400)" in text and "1200 (-200) MISSED" in text
    assert "MISSED, not printed" in text
    assert "printed no ``clk_en_low_duty_pct``, so clock_from_reset_duty" in " ".join(text.split())
    assert "MISSED, bench failed" in text
    flat = " ".join(text.split())
    assert "track at ``ff_hot_low_vdd`` missed track_time_constant" in flat
    assert "``refclk`` (refiq, clock with en low) at ``ff_hot_low_vdd`` failed: bench refclk failed" in flat


def test_document_fails_on_a_missing_or_garbled_record(tmp_path):
    names = ["ss_cold_high_vdd"]
    with pytest.raises(crossings.CrossingError, match="no usable record"):
        crossings.write(tmp_path, tmp_path / "out.rst", ["track"], names)
    path = crossings.record_path(tmp_path, names[0], "track")
    path.parent.mkdir(parents=True)
    path.write_text("{not json")
    with pytest.raises(crossings.CrossingError, match="no usable record"):
        crossings.write(tmp_path, tmp_path / "out.rst", ["track"], names)
    record(tmp_path, "ring", names[0], {})
    path.write_text(crossings.record_path(tmp_path, names[0], "ring").read_text())
    with pytest.raises(crossings.CrossingError, match="records ring"):
        crossings.write(tmp_path, tmp_path / "out.rst", ["track"], names)


def test_command_line_refuses_unknown_names(capsys):
    assert crossings.main(["run", "--crossing", "tt_warm"]) == 1
    assert "unknown crossing tt_warm" in capsys.readouterr().err
    assert crossings.main(["doc", "--bench", "spur"]) == 1
    assert "unknown bench spur" in capsys.readouterr().err
    assert crossings.main(["run", "--cores", "one"]) == 1
    assert "can't read the cores" in capsys.readouterr().err


def test_signoff_sets_only_a_limits_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold_high_vdd")
    with pytest.raises(spice.SpiceError, match="the limits define tt, ss_hot, ss_cold, ff_cold, ff_hot$"):
        spice.corner()
