"""Flow bench tests"""

from pathlib import Path

import pytest

from kasro import bench
from kasro.benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_setup_slack_is_read_in_ns():
    assert flow.worst_slack_ns(case("setup_slow.rpt")) == pytest.approx(1.14161)
    assert flow.worst_slack_ns(case("setup_fast.rpt")) == pytest.approx(1.36834)


def test_slack_in_a_ns_report_is_not_scaled():
    assert flow.worst_slack_ns(case("hold_ns.rpt")) == pytest.approx(0.063)


def test_negative_slack_stays_negative():
    assert flow.worst_slack_ns(case("hold_fast_violated.rpt")) == pytest.approx(-0.0124)


def test_worst_corner_is_taken_in_either_order():
    slow = flow.worst_slack_ns(case("setup_slow.rpt"))
    fast = flow.worst_slack_ns(case("setup_fast.rpt"))
    assert flow.worst_of({"slow": slow, "fast": fast}) == (pytest.approx(1.14161), "slow")
    assert flow.worst_of({"fast": fast, "slow": slow}) == (pytest.approx(1.14161), "slow")
    assert flow.worst_of({"slow": 0.0634, "fast": -0.0124}) == (-0.0124, "fast")
    assert flow.worst_of({"fast": -0.0124, "slow": 0.0634}) == (-0.0124, "fast")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_of({})


@pytest.mark.parametrize("name, reason", [
    ("garbled.rpt", "can't be read"),
    ("no_paths.rpt", "no timed path group"),
    ("no_units.rpt", "no time unit"),
    ("route_clean.log", "no time unit"),
])
def test_garbled_timing_report_fails(name, reason):
    with pytest.raises(flow.FlowError, match=reason):
        flow.worst_slack_ns(case(name), name)


def test_empty_slack_table_fails():
    with pytest.raises(flow.FlowError, match="no timed path group"):
        flow.worst_slack_ns(" time 1ps\nGroup   Slack\n--------------------\n\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing setup report"):
        flow.read_text(tmp_path / "setup_slow.rpt", "setup report")


def test_clean_route_reads_the_last_count():
    assert flow.route_violations(case("route_clean.log"), "") == 0
    assert flow.antenna_violations(case("route_clean.log")) == 0


def test_violations_left_by_the_router_are_counted():
    assert flow.route_violations(case("route_dirty.log"), case("route_dirty_drc.rpt")) == 2
    assert flow.antenna_violations(case("route_dirty.log")) == 1


def test_route_count_must_match_the_drc_report():
    with pytest.raises(flow.FlowError, match="counts 2 violations but the DRC report lists 0"):
        flow.route_violations(case("route_dirty.log"), "")
    with pytest.raises(flow.FlowError, match="counts 0 violations but the DRC report lists 2"):
        flow.route_violations(case("route_clean.log"), case("route_dirty_drc.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="does not show detailed routing complete"):
        flow.route_violations(case("route_unfinished.log"), "")
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(case("route_unfinished.log"))


def test_unchecked_paths_are_listed():
    assert flow.unchecked(case("check_setup_clean.rpt")) == []
    assert flow.unchecked(case("check_setup_outputs.rpt")) == [
        "Warning: There are 32 output ports missing set_output_delay.",
        "Warning: There are 32 unconstrained endpoints.",
    ]


def test_names_that_match_nothing_are_listed():
    assert flow.unmatched(case("sta_clean.log")) == []
    assert flow.unmatched(case("sta_misnamed.log")) == [
        "[WARNING STA-0363] pin 'fbcount.grey_meta*/D' not found.",
        "[WARNING STA-0473] no valid objects specified for -to.",
    ]


def test_missing_flow_home_is_one_error(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["flow"]) == 1
    error = capsys.readouterr().err.strip()
    assert error == "bench flow failed: FLOW_HOME is not set, so the OpenROAD flow scripts can't be found"


def test_missing_tool_is_one_error(monkeypatch, tmp_path, capsys):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", "")
    assert bench.main(["flow"]) == 1
    assert capsys.readouterr().err.strip() == "bench flow failed: make is not on PATH"
    assert not (tmp_path / "run").exists()


def test_flow_bench_takes_no_corner(capsys):
    assert bench.main(["flow", "--corner", "tt"]) == 1
    assert "takes no corner" in capsys.readouterr().err
