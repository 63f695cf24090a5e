"""Control logic checks"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "kasro_ctrl"
MODULES = ("kasro_ctrl", "kasro_seq", "kasro_band", "kasro_cal", "kasro_lock", "kasro_regs", "kasro_fbcount")
TESTBENCHES = ROOT / "tests" / "rtl"


class RtlError(RuntimeError):
    """A check that cannot run: a missing tool, source or testbench."""


def sources(root=ROOT):
    folder = Path(root) / "rtl"
    files = [folder / f"{name}.sv" for name in MODULES]
    missing = [path.name for path in files if not path.exists()]
    if missing:
        raise RtlError(f"missing RTL source {', '.join(missing)} in {folder}")
    return files


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on PATH")
    return path


def build_folder(folder, name):
    path = Path(folder) if folder else ROOT / "build" / "rtl" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, folder):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def lint(root=ROOT, folder=None):
    """Lint every module with Verilator's -Wall and return the problems."""
    files = sources(root)
    verilator = tool("verilator")
    folder = build_folder(folder, "lint")
    print(f"rtl: verilator --lint-only -Wall on {len(files)} files", flush=True)
    result = run([verilator, "--lint-only", "-Wall", "--top-module", TOP, *files], folder)
    problems = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                if line.startswith(("%Warning", "%Error"))]
    if result.returncode != 0 and not problems:
        problems.append(f"verilator exited with {result.returncode}")
    return problems


def latch_count(log):
    """Sum the latch cells of the last statistics in a Yosys log."""
    last = log.rfind("Printing statistics")
    if last < 0:
        raise RtlError("yosys printed no statistics")
    cells = re.findall(r"^\s*(\d+)\s+\$_?(\w+)", log[last:], re.MULTILINE)
    return sum(int(number) for number, cell in cells if "latch" in cell.lower())


def synth(root=ROOT, folder=None):
    """Synthesise the top in Yosys through read_slang and return the problems."""
    files = sources(root)
    yosys = tool("yosys")
    folder = build_folder(folder, "synth")
    script = (f"read_slang {' '.join(str(path) for path in files)} --top {TOP}; "
              f"synth -top {TOP}; check -assert; stat")
    print(f"rtl: yosys read_slang, synth -top {TOP}, check -assert", flush=True)
    result = run([yosys, "-p", script], folder)
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)

    # read_slang turns an incomplete always_comb into a logic loop, not a latch cell
    if result.returncode != 0:
        errors = [line.strip() for line in log.splitlines()
                  if "ERROR" in line or "error:" in line or "found logic loop" in line]
        return list(dict.fromkeys(errors)) or [f"yosys exited with {result.returncode}"]

    problems = []
    latches = latch_count(log)
    if latches:
        problems.append(f"synthesis infers {latches} latch cells")
    cells = re.findall(r"^\s*(\d+)\s+cells\s*$", log, re.MULTILINE)
    print(f"rtl: {cells[-1] if cells else 'no'} cells, {latches} latches", flush=True)
    return problems


def simulate(testbench, verdict, root=ROOT, folder=None):
    """Run one testbench under tests/rtl in Icarus and return its failed checks."""
    bench = TESTBENCHES / f"{testbench}.sv"
    if not bench.exists():
        raise RtlError(f"no testbench {bench}")
    files = sources(root)
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    folder = build_folder(folder, testbench)
    image = folder / f"{testbench}.vvp"

    print(f"rtl: {testbench} in Icarus", flush=True)
    compiled = run([iverilog, "-g2012", "-o", image, "-s", testbench, bench, *files], folder)
    if compiled.returncode != 0:
        lines = [line.strip() for line in (compiled.stdout + compiled.stderr).splitlines() if line.strip()]
        return lines or [f"iverilog exited with {compiled.returncode}"]

    result = run([vvp, "-n", image], folder)
    output = result.stdout + result.stderr
    (folder / f"{testbench}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith(("  ", "PASS", "FAIL")):
            print(f"rtl: {line.strip()}", flush=True)

    problems = [line.strip() for line in output.splitlines() if line.lstrip().startswith("FAIL")]
    if not problems and f"PASS {verdict}" not in output:
        problems.append(f"{testbench} ended without a verdict (vvp exit {result.returncode})")
    return problems


def reset_test(root=ROOT, folder=None):
    """Fail on any unknown output in reset and for 64 cycles after it."""
    return simulate("tb_reset", "reset test", root, folder)


def start_test(root=ROOT, folder=None):
    """Cold start, change of N, refused write, relock and flat calibration on a simple plant."""
    return simulate("tb_start", "start test", root, folder)


CHECKS = {"lint": lint, "synth": synth, "reset": reset_test, "start": start_test}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasro.rtl", description="Lint, synthesise and test the control logic.")
    parser.add_argument("checks", nargs="*", default=list(CHECKS), help=f"any of {', '.join(CHECKS)} (default all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.checks if name not in CHECKS]
    if unknown:
        print(f"rtl check failed: unknown check {', '.join(unknown)}", file=sys.stderr)
        return 1

    problems = []
    try:
        for name in args.checks:
            found = CHECKS[name]()
            print(f"rtl: {name} {'clean' if not found else f'{len(found)} problems'}", flush=True)
            problems += [f"{name}: {problem}" for problem in found]
    except RtlError as error:
        print(f"rtl check failed: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(problem)
    print(f"rtl: {len(problems)} problems", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
