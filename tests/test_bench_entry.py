"""Bench entry errors"""

import os
import shutil
import subprocess
import sys

import pytest

from kasro import bench, spice

PROGRAMS = ("ngspice", "iverilog", "vvp", "verilator", "yosys", "make", "openroad")


def tool_folder(tmp_path, left_out):
    """A folder for PATH that holds python and every program but the one left out."""
    folder = tmp_path / "path"
    folder.mkdir()
    os.symlink(sys.executable, folder / "python3")
    for program in PROGRAMS:
        found = shutil.which(program)
        if program != left_out and found:
            os.symlink(found, folder / program)
    return folder


def run_entry(arguments, tmp_path, path, python_path=None):
    environment = os.environ | {"PATH": str(path), "SIGNOFF_DIR": str(tmp_path / "run")}
    environment.pop("SIGNOFF_CORNER", None)
    if python_path:
        environment["PYTHONPATH"] = f"{python_path}{os.pathsep}{spice.ROOT}"
    print(f"running python3 -m kasro.bench {' '.join(arguments)} with PATH={path}", flush=True)
    return subprocess.run([sys.executable, "-m", "kasro.bench", *arguments], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def assert_one_line(done, expected, tmp_path):
    assert done.returncode == 1
    assert done.stderr.splitlines() == [expected]
    assert "Traceback" not in done.stdout + done.stderr
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("arguments, program", [
    (["ring", "--corner", "tt"], "ngspice"),
    (["spur", "--corner", "ss_hot"], "ngspice"),
    (["loop", "--corner", "tt"], "ngspice"),
    (["tb_ring", "--corner", "tt"], "ngspice"),
    (["model", "--corner", "tt"], "ngspice"),
    (["model", "--corner", "tt"], "iverilog"),
    (["logic"], "verilator"),
    (["logic"], "yosys"),
    (["logic"], "iverilog"),
    (["logic"], "vvp"),
    (["flow"], "openroad"),
    (["flow"], "make"),
])
def test_a_missing_program_is_one_line(arguments, program, tmp_path):
    done = run_entry(arguments, tmp_path, tool_folder(tmp_path, program))
    assert_one_line(done, f"bench {arguments[0]} failed: {program} is not on PATH", tmp_path)
    assert done.stdout == ""


def test_python_alone_on_path_names_the_first_program(tmp_path):
    folder = tmp_path / "path"
    folder.mkdir()
    os.symlink(sys.executable, folder / "python3")
    done = run_entry(["divider", "--corner", "ff_cold"], tmp_path, folder)
    assert_one_line(done, "bench divider failed: ngspice is not on PATH", tmp_path)


@pytest.mark.parametrize("name", ["logic", "model"])
def test_missing_cocotb_is_one_line(name, tmp_path):
    # A package that fails on import stands in for cocotb's absence, because the real one is installed.
    stub = tmp_path / "stub" / "cocotb"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text("raise ImportError('cocotb is absent in this test')\n")
    arguments = [name] if name == "logic" else [name, "--corner", "tt"]
    done = run_entry(arguments, tmp_path, tool_folder(tmp_path, None), stub.parent)
    assert_one_line(done, f"bench {name} failed: cocotb is not installed (pip install -r requirements.txt)", tmp_path)


@pytest.mark.parametrize("arguments, expected", [
    (["nosuch"], "unknown bench nosuch"),
    (["tb_nosuch", "--corner", "tt"], "unknown bench tb_nosuch"),
    (["ring", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["divider", "--corner", "tt", "--step", "5"], "--step applies to the loop bench only"),
])
def test_bad_names_are_one_line(arguments, expected, tmp_path):
    done = run_entry(arguments, tmp_path, tool_folder(tmp_path, None))
    assert done.returncode == 1
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"bench {arguments[0]} failed: {expected}")
    assert done.stdout == ""


def test_a_corner_from_signoff_is_checked_too(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_warm")
    assert bench.main(["refiq"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        "bench refiq failed: unknown corner 'ss_warm'; the limits define tt, ss_hot, ss_cold, ff_cold, ff_hot"]


def test_the_simulator_itself_refuses_a_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="^ngspice is not on PATH$"):
        spice.simulate(".tran 1p 2p", tmp_path, "unused", 2e-12, corner_name="tt")

