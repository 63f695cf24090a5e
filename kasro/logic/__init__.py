"""Logic testbench runner"""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .. import plant, ringdeck, spice

RTL = spice.ROOT / "rtl"
TOP = "kasro_ctrl"
CASES_MODULE = "kasro.logic.cases"
SEED = 20261
TIMESCALE = "1ns/1ps"
# Calibration time does not depend on the readings, so the model bench takes any unequal set.
LOCK_TIME_READINGS = (8, 6, 4, 6, 8)


class LogicError(RuntimeError):
    """A missing tool or source, or a run that gave no result."""


def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} is not on PATH")
    return found


def cocotb_paths():
    try:
        import cocotb  # noqa: F401
    except ImportError:
        raise LogicError("cocotb is not installed (pip install -r requirements.txt)") from None
    found = {}
    for key, option in (("libs", "--lib-dir"), ("libpython", "--libpython"), ("python", "--python-bin")):
        run = subprocess.run([sys.executable, "-m", "cocotb.config", option], capture_output=True, text=True)
        if run.returncode != 0 or not run.stdout.strip():
            raise LogicError(f"python3 -m cocotb.config {option} failed: {run.stderr.strip() or 'no output'}")
        found[key] = run.stdout.strip()
    return found


def sources(rtl=RTL):
    rtl = Path(rtl)
    found = sorted(rtl.glob("*.sv"))
    if not found:
        raise LogicError(f"no SystemVerilog sources in {rtl}")
    if not (rtl / f"{TOP}.sv").exists():
        raise LogicError(f"{rtl} holds no {TOP}.sv")
    return found


def compile_rtl(folder, rtl=RTL):
    """Build the Icarus image of kasro_ctrl."""
    compiler = tool("iverilog")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "iverilog.cmd"
    commands.write_text(f"+timescale+{TIMESCALE}\n")
    image = folder / f"{TOP}.vvp"
    run = subprocess.run([compiler, "-g2012", "-s", TOP, "-c", str(commands), "-o", str(image),
                          *map(str, sources(rtl))], capture_output=True, text=True)
    if run.returncode != 0:
        lines = (run.stderr + run.stdout).strip().splitlines() or [f"exit {run.returncode}"]
        raise LogicError(f"iverilog failed on {rtl}: {lines[0]}")
    return image


def run_cases(folder, rtl=RTL, cases=(), parameters=None, echo=True):
    """Run cocotb cases on the Icarus image and return {case: (passed, figures)}.

    cases empty runs every case in the module. parameters, a parameter set, is handed to the cases
    that take one from outside (lock_time).
    """
    folder = Path(folder).resolve()
    paths = cocotb_paths()
    image = compile_rtl(folder, rtl)
    results, figures = folder / "results.xml", folder / "figures.jsonl"
    for stale in (results, figures):
        stale.unlink(missing_ok=True)
    environment = dict(os.environ, MODULE=CASES_MODULE, TOPLEVEL=TOP, TOPLEVEL_LANG="verilog",
                       COCOTB_RESULTS_FILE=str(results), KASRO_FIGURES=str(figures), RANDOM_SEED=str(SEED),
                       PYGPI_PYTHON_BIN=paths["python"], LIBPYTHON_LOC=paths["libpython"],
                       PYTHONPATH=os.pathsep.join(filter(None, [str(spice.ROOT), os.environ.get("PYTHONPATH")])),
                       COCOTB_REDUCED_LOG_FMT="1")
    environment.pop("TESTCASE", None)
    if cases:
        environment["TESTCASE"] = ",".join(cases)
    if parameters is not None:
        given = folder / "parameters.json"
        given.write_text(json.dumps(parameters))
        environment["KASRO_PARAMETERS"] = str(given)
    log = folder / "cocotb.log"
    with log.open("w") as output:
        process = subprocess.Popen([tool("vvp"), "-M", paths["libs"], "-m", "libcocotbvpi_icarus", str(image)],
                                   cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            output.write(line)
            if echo:
                print(line, end="", flush=True)
        process.wait()
    if not results.exists():
        raise LogicError(f"the cocotb run wrote no results (exit {process.returncode}, log {log})")
    return read_results(results, figures)


def read_results(results, figures):
    found = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        if case.find("skipped") is not None:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = [not failed, {}]
    if Path(figures).exists():
        for line in Path(figures).read_text().splitlines():
            record = json.loads(line)
            if record["case"] in found:
                found[record["case"]][1].update(record["figures"])
    return {name: tuple(value) for name, value in found.items()}


def lock_time_us(parameters, folder):
    """Enable to locked after calibration at N = 32, in us, from the RTL in Icarus around the plant."""
    found = run_cases(folder, cases=("lock_time",), parameters=parameters, echo=False)
    if "lock_time" not in found:
        raise LogicError(f"the lock_time case did not run (log {Path(folder) / 'cocotb.log'})")
    passed, figures = found["lock_time"]
    if not passed or "ready_us" not in figures:
        raise LogicError(f"the RTL did not lock around the plant (log {Path(folder) / 'cocotb.log'})")
    return figures["ready_us"]



def model_lock_time(inputs, folder):
    """lock_time_us from the model bench's measured inputs, once its bands for every ratio are swept."""
    corner = inputs["corner"]
    source = {"bench": "model", "corner": corner.name,
              "note": "figures measured in the same run; line_tau is the largest R*C of the ring's bias lines"}
    _, netlist = spice.prepare(folder, corner.name)
    line_tau = ringdeck.line_time_constant(netlist.read_text(), dict(corner.params))
    return lock_time_us(plant.parameter_set(inputs, LOCK_TIME_READINGS, source, line_tau=line_tau), folder)
