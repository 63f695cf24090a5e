"""Logic bench tests"""

import json

import pytest

from kasro import bench, logic, plant
from kasro.benches import logic as logic_bench
from kasro.logic import cases

RESULTS = """<testsuites><testsuite name="all">
<testcase name="first" classname="kasro.logic.cases"/>
<testcase name="second" classname="kasro.logic.cases"><failure message="2 checks missed"/></testcase>
<testcase name="lock_time" classname="kasro.logic.cases"><skipped/></testcase>
</testsuite></testsuites>
"""

def test_results_and_figures_are_read(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    (tmp_path / "figures.jsonl").write_text(json.dumps({"case": "first", "figures": {"lock_us": 20.3}}) + "\n")
    found = logic.read_results(tmp_path / "results.xml", tmp_path / "figures.jsonl")
    assert found == {"first": (True, {"lock_us": 20.3}), "second": (False, {})}


def test_failures_count_each_failed_check_once():
    checks = {"lint": [], "synth": ["2 latch cells", "loop"], "reset": []}
    found = {"first": (True, {}), "second": (False, {}), "third": (False, {})}
    assert logic_bench.failures(checks, found) == 3
    assert logic_bench.failures({"lint": []}, {"first": (True, {})}) == 0


def test_ctrl_fields():
    assert cases.ctrl(2) == 0b10101
    assert cases.ctrl(0, auto_relock=True) == 0b00111
    assert cases.ctrl(3, cal_enable=False) == 0b11001
    assert [cases.thermometer(code) for code in range(5)] == [0, 1, 3, 7, 15]


def test_missing_simulator_is_one_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(logic.LogicError, match="iverilog is not on PATH"):
        logic.compile_rtl(tmp_path / "unused")
    assert not (tmp_path / "unused").exists()


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "kasro_ctrl.sv").write_text("module kasro_ctrl(input logic clk;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.compile_rtl(tmp_path / "build", rtl)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="no SystemVerilog sources"):
        logic.sources(tmp_path)


def test_logic_bench_takes_no_corner(capsys):
    assert bench.main(["logic", "--corner", "tt"]) == 1
    assert "takes no corner" in capsys.readouterr().err


def test_lock_time_of_the_tt_set(tmp_path):
    found = logic.lock_time_us(plant.load(cases.CASES / "plant_tt.json"), tmp_path)
    # Five binary steps, the reach check, acquisition and five calibration steps at tt.
    assert 15.0 < found < 25.0


def test_lock_time_refuses_a_garbled_set(tmp_path):
    broken = plant.load(cases.CASES / "plant_tt.json")
    del broken["ring"]
    with pytest.raises(logic.LogicError):
        logic.lock_time_us(broken, tmp_path)
