"""ngspice runs for the benches"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kasro.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
TOP_LEVEL = {"kasro.sp"}

# Lines that void a run, as ngspice words them
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit",
                   re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SpiceError(RuntimeError):
    """A simulation that failed, stopped short or printed no figure."""


def no_operating_point(error):
    """Whether a failed run's message says that the solver found no operating point or gave up at its start."""
    return "operating point" in str(error) or "timestep too small" in str(error).lower()


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


def read_corners(path):
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      dict(entry.get("params", {})))
                for entry in entries}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpiceError(f"can't read the corners of {path}: {error!r}") from None


def corners():
    return read_corners(LIMITS)


def crossings():
    """The range crossings, which may not reuse a name of the limits."""
    found = read_corners(CROSSINGS)
    shadowed = sorted(set(found) & set(corners()))
    if shadowed:
        raise SpiceError(f"{CROSSINGS.name} redefines the limits' corner {', '.join(shadowed)}")
    return found


def corner(name=None):
    """The corner that signoff set, from the locked limits, or the one named, from the limits and then the crossings."""
    given = name
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    found = corners()
    if name in found:
        return found[name]
    if not given:
        raise SpiceError(f"unknown corner {name!r}; the limits define {', '.join(found)}")
    extra = crossings()
    if name not in extra:
        raise SpiceError(f"unknown corner {name!r}; the limits define {', '.join(found)} "
                         f"and the crossings {', '.join(extra)}")
    return extra[name]


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"]) + "\n"


def options():
    """The simulator options that the signoff configuration gives every run."""
    config = tomllib.loads((ROOT / "signoff" / "kasro.toml").read_text())
    return config.get("spice", {}).get("options", "")


def header_text(found):
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{found.process.upper()}.pm",
             f".option seed=1 {options()}", f".temp {found.temp}", f".param vdd={found.vdd}"]
    lines += [f".param {key}={value}" for key, value in found.params.items()]
    return "\n".join(lines) + "\n"


def leaf_blocks():
    return sorted(path for path in (ROOT / "blocks").glob("*.sp") if path.name not in TOP_LEVEL)


def prepare(folder, corner_name=None):
    """Write .spiceinit, and the header and netlist where signoff gave none; return (header, netlist)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(header_text(corner(corner_name)))
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() + "\n" for path in leaf_blocks()))
    return Path(header), Path(netlist)


@dataclasses.dataclass
class Result:
    values: dict
    waves: dict
    log: str
    end: float
    state: list = dataclasses.field(default_factory=list)


def simulate(body, folder, name, stop, save=(), corner_name=None, includes=(), state=False):
    """Run one transient deck and return its printed figures and saved waveforms.

    body holds the circuit and its .tran line; the header, the leaf netlist and any further
    includes are placed above it, and a control block that runs it, checks its end time
    and writes the saved vectors is placed below. With state, the .ic lines of every node
    where the run ends are returned too.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    header, netlist = prepare(folder, corner_name)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [body.strip()]
    if stop is None:
        # let ngspice evaluate a stop time written as an expression
        found = re.search(r"(?im)^\.tran\s+\S+\s+(\{[^}]*\}|\S+)", body)
        if not found:
            raise SpiceError(f"{name}: the deck has no .tran line")
        lines += [f".param run_stop={found[1]}", ".meas tran run_stop_s param='run_stop'"]
    lines += [".control", "run", "let run_end = time[length(time)-1]", 'echo "run_end_s = $&run_end"']
    if save:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(save)]
    if state:
        lines += [f"wrnodev {name}.ic"]
    lines += ["quit", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = FATAL.search(log)
    if fatal:
        line = log[log.rfind("\n", 0, fatal.start()) + 1:log.find("\n", fatal.end())]
        raise SpiceError(f"{name}: ngspice reported '{line.strip()}'; see {folder / (name + '.log')}")
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with code {done.returncode}; see {folder / (name + '.log')}")
    values = parse_values(log)
    if stop is None:
        stop = values.get("run_stop_s")
        if stop is None or not np.isfinite(stop) or stop <= 0:
            raise SpiceError(f"{name}: ngspice printed no stop time for the deck")
    end = values.get("run_end_s")
    if end is None or not np.isfinite(end):
        raise SpiceError(f"{name}: the run printed no end time, so it did not finish")
    # echo prints six significant digits, and one time step is 1e-3 of a run or more
    if end < stop * (1 - 1e-5):
        raise SpiceError(f"{name}: the run stopped at {end:.4g} s, short of its end time {stop:.4g} s")
    waves = read_waves(folder / f"{name}.dat", save) if save else {}
    found = []
    if state:
        path = folder / f"{name}.ic"
        text = path.read_text() if path.exists() else ""
        found = [line.replace(" = ", "=") for line in text.splitlines() if line.startswith(".ic ")]
        if not found or any("nan" in line.lower() for line in found):
            raise SpiceError(f"{name}: the run wrote no usable node state; see {folder / (name + '.log')}")
    return Result(values, waves, log, end, found)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def passive_value(text, params):
    """A passive's value written as a product of numbers and corner parameters, such as {5.02k*rfac}."""
    total = 1.0
    for word in text.strip("{}'\"").lower().split("*"):
        word = word.strip()
        found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word)
        if found:
            total *= float(found[1]) * SCALE.get(found[2] or "", 1.0)
        elif word in params:
            total *= float(params[word])
        else:
            raise SpiceError(f"can't read {word!r} in the value {text!r}")
    return total


def parse_values(log):
    """Figures printed as 'name = number'; a failed measure is left out."""
    values = {}
    for key, text in VALUE.findall(log):
        try:
            values[key.lower()] = float(text)
        except ValueError:
            continue
    return values


def read_waves(path, names):
    """Columns that wrdata wrote with one time scale, by the names asked for."""
    if not Path(path).exists():
        raise SpiceError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SpiceError(f"{path} has {data.shape[1]} columns, not {len(names) + 1}")
    waves = {"time": data[:, 0]}
    for index, vector in enumerate(names):
        waves[vector] = data[:, index + 1]
    return waves


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the header, netlist and .spiceinit for a hand run of a deck.")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    header, netlist = prepare(args.folder, args.corner)
    print(f"wrote {header}, {netlist} and .spiceinit in {args.folder}")
    print(f"run with: cd {args.folder} && SPICE_USERINIT_DIR=. ngspice -b DECK")


if __name__ == "__main__":
    sys.exit(main())
