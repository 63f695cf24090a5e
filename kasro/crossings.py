"""Block benches at the range crossings"""

import argparse
import json
import os
import queue
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

from . import spice

RECORDS = spice.ROOT / "build" / "crossings"
DOC = spice.ROOT / "doc" / "crossings.rst"
CONFIG = spice.ROOT / "signoff" / "kasro.toml"

# longest first, so that two cores finish together
BENCHES = ("envdet", "refiq", "divider", "ring", "tb_bias", "tb_rcpd", "track", "refclk")
BLOCKS = {"envdet": "envdet", "refiq": "refiq", "divider": "divider and retimer", "ring": "ring and bias",
          "tb_bias": "bias", "tb_rcpd": "detector (rcpd)", "track": "track", "refclk": "refiq, clock with en low"}

# A hung simulator fails its bench rather than holding a core for good.
TIMEOUT_S = 45 * 60


class CrossingError(RuntimeError):
    """Bad input or a record that can't be read."""


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=spice.ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def record_path(folder, crossing, bench):
    return Path(folder) / crossing / f"{bench}.json"


def failure_line(text):
    """The bench's own one-line error, else the last line it wrote."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in reversed(lines):
        if line.startswith("bench ") and " failed: " in line:
            return line
    return lines[-1] if lines else "no output"


def run_one(bench, crossing, core, folder, revision):
    command = ["python3", "-m", "kasro.bench", bench, "--corner", crossing]
    path = record_path(folder, crossing, bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    out_path, err_path = path.with_suffix(".out"), path.with_suffix(".err")
    started = time.time()

    # wait for the child by its pid, so that its CPU time is its own and not the other core's
    with open(out_path, "w") as out_file, open(err_path, "w") as err_file:
        child = subprocess.Popen(["taskset", "-c", str(core), sys.executable, *command[1:]], cwd=spice.ROOT,
                                 stdout=out_file, stderr=err_file, text=True)
        alarm = threading.Timer(TIMEOUT_S, child.kill)
        alarm.start()
        _, status, usage = os.wait4(child.pid, 0)
        alarm.cancel()
        child.returncode = os.waitstatus_to_exitcode(status)
    out, err = out_path.read_text(), err_path.read_text()
    code = child.returncode
    if code < 0:
        err += f"\nbench {bench} failed: stopped by signal {-code}, the {TIMEOUT_S / 60:.0f}-minute limit or a kill"
    record = {
        "bench": bench, "crossing": crossing, "commit": revision, "core": core, "command": " ".join(command),
        "exit": code, "figures": spice.parse_values(out) if code == 0 else {},
        "failure": None if code == 0 else failure_line(err or out),
        "wall_s": round(time.time() - started, 1), "cpu_min": round((usage.ru_utime + usage.ru_stime) / 60, 3),
    }
    if code == 0 and not record["figures"]:
        record["failure"] = f"bench {bench} printed no figure"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(benches, names, cores, folder):
    """Each bench once at each crossing, one bench per core at a time."""
    revision = commit()
    jobs = queue.Queue()
    for bench in benches:
        for name in names:
            jobs.put((bench, name))
    total = jobs.qsize()
    lock = threading.Lock()
    finished = []

    def worker(core):
        while True:
            try:
                bench, name = jobs.get_nowait()
            except queue.Empty:
                return
            with lock:
                print(f"core {core}: {bench} at {name} started", flush=True)
            record = run_one(bench, name, core, folder, revision)
            with lock:
                finished.append(record)
                verdict = "ran" if record["failure"] is None else f"FAILED ({record['failure']})"
                print(f"core {core}: {bench} at {name} {verdict} in {record['wall_s'] / 60:.1f} minutes "
                      f"[{len(finished)} of {total}]", flush=True)

    threads = [threading.Thread(target=worker, args=(core,)) for core in cores]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return finished


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasro.crossings",
                                     description="Run the block benches at the range crossings, or write doc/crossings.rst.")
    parser.add_argument("action", choices=("run", "doc"))
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--crossing", default=None, help="crossings, with commas between them (default: all)")
    parser.add_argument("--cores", default="1,2", help="cores to pin the benches to, one bench per core at a time")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the run records")
    parser.add_argument("--out", default=str(DOC), help="the generated document")
    args = parser.parse_args(argv)
    try:
        known = spice.crossings()
        names = args.crossing.split(",") if args.crossing else list(known)
        for name in names:
            if name not in known:
                raise CrossingError(f"unknown crossing {name}; {spice.CROSSINGS.name} defines {', '.join(known)}")
        benches = args.bench.split(",")
        for bench in benches:
            if bench not in BENCHES:
                raise CrossingError(f"unknown bench {bench}; the crossings run {', '.join(BENCHES)}")
        if args.action == "run":
            try:
                cores = [int(core) for core in args.cores.split(",")]
            except ValueError:
                raise CrossingError(f"can't read the cores {args.cores!r}") from None
            records = run_all(benches, names, cores, args.records)
            failed = [record for record in records if record["failure"]]
            print(f"crossings: {len(records)} runs, {len(failed)} failed", flush=True)
        else:
            raise CrossingError("the document writer is not built yet")
    except (CrossingError, spice.SpiceError, OSError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
