"""Control logic cases"""

import shutil
import subprocess

import pytest

from kasro import rtl

FAULT = rtl.ROOT / "tests" / "faults" / "cal_keeps_last.patch"


def copy_sources(tmp_path):
    shutil.copytree(rtl.ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def edit(root, name, old, new):
    path = root / "rtl" / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    path.write_text(text.replace(old, new))


def test_lint_is_clean():
    assert rtl.lint() == []


def test_synthesis_is_clean_and_has_no_latch():
    assert rtl.synth() == []


def test_every_output_is_known_after_reset():
    assert rtl.reset_test() == []


def test_start_relock_and_calibration_on_the_simple_plant():
    assert rtl.start_test() == []


def test_an_unused_signal_fails_lint(tmp_path):
    root = copy_sources(tmp_path)
    edit(root, "kasro_ctrl.sv", "    logic       reset_n;\n", "    logic       reset_n;\n    logic       spare;\n")
    problems = rtl.lint(root, tmp_path / "build")
    assert any("spare" in problem for problem in problems)


def test_an_incomplete_always_comb_fails_synthesis(tmp_path):
    root = copy_sources(tmp_path)
    edit(root, "kasro_ctrl.sv", "        else               trim_code = cal_code;\n", "")
    problems = rtl.synth(root, tmp_path / "build")
    assert any("logic loop" in problem for problem in problems)
    assert any("check -assert" in problem for problem in problems)


def test_a_latch_fails_synthesis(tmp_path):
    root = copy_sources(tmp_path)
    edit(root, "kasro_ctrl.sv", "    always_comb begin\n        if (trim_override)", "    always @* begin\n        if (trim_override)")
    edit(root, "kasro_ctrl.sv", "        else               trim_code = cal_code;\n", "")
    problems = rtl.synth(root, tmp_path / "build")
    assert problems == ["synthesis infers 3 latch cells"]


def test_a_flop_without_reset_fails_the_reset_test(tmp_path):
    root = copy_sources(tmp_path)
    edit(root, "kasro_ctrl.sv", "\n            trim <= 4'b0011;\n", "\n")
    problems = rtl.reset_test(root, tmp_path / "build")
    assert problems and "trim=xxxx" in problems[0]


def test_the_calibration_fault_applies_and_is_caught(tmp_path):
    root = copy_sources(tmp_path)
    applied = subprocess.run(["git", "apply", str(FAULT)], cwd=root, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert rtl.lint(root, tmp_path / "lint") == []
    problems = rtl.start_test(root, tmp_path / "start")
    assert any("code 4 kept" in problem for problem in problems)


def test_latches_are_read_from_the_last_statistics():
    log = ("Printing statistics.\n     4   $_DLATCH_P_\n"
           "Printing statistics.\n     12   $_DFF_PN0_\n      3   $_DLATCH_N_\n      2   $dlatch\n")
    assert rtl.latch_count(log) == 5
    assert rtl.latch_count("Printing statistics.\n     12   $_DFF_PN0_\n") == 0


def test_a_log_without_statistics_fails():
    with pytest.raises(rtl.RtlError, match="no statistics"):
        rtl.latch_count("ERROR: nothing read\n")


def test_a_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda name: None)
    with pytest.raises(rtl.RtlError, match="verilator is not on PATH"):
        rtl.lint()


def test_a_missing_source_fails(tmp_path):
    root = copy_sources(tmp_path)
    (root / "rtl" / "kasro_lock.sv").unlink()
    with pytest.raises(rtl.RtlError, match="kasro_lock.sv"):
        rtl.reset_test(root, tmp_path / "build")


def test_an_unknown_check_fails(capsys):
    assert rtl.main(["timing"]) == 1
    assert "unknown check timing" in capsys.readouterr().err
