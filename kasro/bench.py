"""Bench runner"""

import argparse
import importlib
import os
import re
import resource
import shutil
import sys
from pathlib import Path

from . import spice
from .measure import MeasureError

COMMAND_BENCHES = ("ring", "loop", "model", "logic", "flow", "divider", "spur", "refiq", "envdet")
# The logic runs on the reference clock alone, and the flow times it at its own library corners,
# so neither takes a corner.
CORNER_FREE = ("logic", "flow")

# programs and Python modules that each bench runs
SIMULATOR = ("ngspice",)
TOOLS = {"logic": ("verilator", "yosys", "iverilog", "vvp"), "flow": ("make", "yosys", "openroad"),
         "model": ("ngspice", "iverilog", "vvp")}
MODULES = {"logic": ("cocotb",), "model": ("cocotb",)}


def missing_tool(name):
    """The first program or module that the bench needs and can't find, as an error line, or None."""
    for program in TOOLS.get(name, SIMULATOR):
        if shutil.which(program) is None:
            return f"{program} is not on PATH"
    for module in MODULES.get(name, ()):
        try:
            importlib.import_module(module)
        except ImportError:
            return f"{module} is not installed (pip install -r requirements.txt)"
    return None


def run_folder(name, corner_name):
    given = os.environ.get("SIGNOFF_DIR")
    if given:
        return Path(given)
    return spice.ROOT / "build" / "runs" / name / corner_name


def plain(name, corner_name, path=None):
    """Run benches/NAME.sp, a plain deck, and print its figures."""
    path = path or spice.ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise spice.SpiceError(f"no bench {path}")
    lines = path.read_text().split("\n")
    kept = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(include\s+(header|cells)\.spice|end)\s*$", line)]
    body = "\n".join(kept)
    folder = run_folder(name, corner_name)
    print(f"running {name} at {corner_name} in {folder}", flush=True)
    result = spice.simulate(body, folder, name, None, corner_name=corner_name)
    figures = {key: value for key, value in result.values.items() if key not in ("run_end_s", "run_stop_s")}
    if not figures:
        raise spice.SpiceError(f"{name} printed no figure")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasro.bench", description="Run one of the project's benches.")
    parser.add_argument("name", help="a command bench (ring, loop, model, logic, flow, divider, spur, refiq, envdet) or a plain deck in benches/ (tb_ring, ...)")
    parser.add_argument("--corner", default=None, help="corner of the limits file; signoff sets it by itself")
    parser.add_argument("--step", type=float, default=None,
                        help="loop only: reference phase step in degrees, sign included (default 10 toward the window's centre)")
    args = parser.parse_args(argv)
    try:
        if args.name not in COMMAND_BENCHES and not (spice.ROOT / "benches" / f"{args.name}.sp").exists():
            raise spice.SpiceError(f"unknown bench {args.name}; the command benches are {', '.join(COMMAND_BENCHES)}, "
                                   f"and benches/ holds no {args.name}.sp")
        if args.name in CORNER_FREE:
            if args.corner or args.step is not None:
                raise spice.SpiceError(f"{args.name} takes no corner or --step")
            corner_name = None
        else:
            corner_name = spice.corner(args.corner).name
        problem = missing_tool(args.name)
        if problem:
            raise spice.SpiceError(problem)
        if args.name in COMMAND_BENCHES:
            module = importlib.import_module(f"kasro.benches.{args.name}")
            options = {}
            if args.name == "loop":
                options = {"step_deg": args.step}
            elif args.step is not None:
                raise spice.SpiceError(f"--step applies to the loop bench only, not {args.name}")
            module.main(corner_name, **options)
        else:
            plain(args.name, corner_name)
    # A program that vanishes between the check and its start, or a file that can't be opened, still
    # gets one line.
    except (spice.SpiceError, MeasureError, OSError) as error:
        print(f"bench {args.name} failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    where = f"at {corner_name}" if corner_name else "without a corner"
    print(f"bench {args.name} done {where} in {(used.ru_utime + used.ru_stime) / 60:.2f} CPU-minutes of simulation", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
