"""Block benches at the range crossings"""

import argparse
import json
import os
import queue
import signal
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from pathlib import Path

from . import spice, wires

RECORDS = spice.ROOT / "build" / "crossings"
DOC = spice.ROOT / "doc" / "crossings.rst"

# longest first, so that two cores finish together
BENCHES = ("model", "envdet", "refiq", "divider", "ring", "tb_bias", "tb_rcpd", "track", "refclk")
BLOCKS = {"model": "loop model on the detector, transconductor, ring and track", "envdet": "envdet", "refiq": "refiq",
          "divider": "divider and retimer", "ring": "ring and bias", "tb_bias": "bias", "tb_rcpd": "detector (rcpd)",
          "track": "track", "refclk": "refiq, clock with en low"}

# A hung simulator fails its bench rather than holding a core for good.
TIMEOUT_S = 45 * 60


class CrossingError(RuntimeError):
    """Bad input or a record that can't be read."""


def commit():
    try:
        return wires.commit()
    except wires.WireError as error:
        raise CrossingError(str(error)) from None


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
                                 stdout=out_file, stderr=err_file, text=True, start_new_session=True)
        alarm = threading.Timer(TIMEOUT_S, child.kill)
        alarm.start()
        _, status, usage = os.wait4(child.pid, 0)
        alarm.cancel()
        child.returncode = os.waitstatus_to_exitcode(status)

    # end what a killed bench left running, so that its core is free for the next
    if child.returncode < 0:
        try:
            os.killpg(child.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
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


def run_all(benches, names, cores, folder, again=False):
    """Each bench once at each crossing, one bench per core at a time; with again, only those not run or killed."""
    revision = commit()
    jobs = queue.Queue()
    for bench in benches:
        for name in names:
            path = record_path(folder, name, bench)
            if again and path.exists() and (json.loads(path.read_text()).get("exit") or 0) >= 0:
                continue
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


def read_rows():
    """The limits' and own rows whose figures the crossing benches print."""
    try:
        found = wires.read_rows()
    except wires.WireError as error:
        raise CrossingError(str(error)) from None
    rows = []
    for entry in found:
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench in BENCHES and figure:
            rows.append(entry | {"bench": bench, "figure_name": figure.lower()})
    return rows


def judge(value, row):
    """(passed, margin) of a figure against its row's min and max; the margin is the smaller distance."""
    margin = wires.margin(value, row)
    if margin is None:
        raise CrossingError(f"row {row['name']} has neither min nor max")
    return margin >= 0, margin


def load_records(folder, benches, names):
    """Every record asked for; a missing or garbled one is an error."""
    records = {}
    for name in names:
        for bench in benches:
            path = record_path(folder, name, bench)
            try:
                record = json.loads(path.read_text())
                for key in ("bench", "crossing", "commit", "exit", "figures", "failure", "cpu_min", "command"):
                    record[key]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise CrossingError(f"no usable record {path}: {error!r}") from None
            if record["bench"] != bench or record["crossing"] != name:
                raise CrossingError(f"{path} records {record['bench']} at {record['crossing']}")
            records[name, bench] = record
    return records


def verdicts(records, rows, names):
    """One entry a row and crossing: the figure, whether it passed, its margin, and a word on it."""
    table = {}
    for row in rows:
        for name in names:
            record = records.get((name, row["bench"]))
            if record is None:
                continue
            if record["failure"]:
                table[row["name"], name] = (None, False, None, "bench failed")
                continue
            value = record["figures"].get(row["figure_name"])
            if value is None:
                table[row["name"], name] = (None, False, None, "not printed")
                continue
            passed, margin = judge(value, row)
            word = "stretch" if row.get("stretch") else ("tt only" if row.get("corners") == ["tt"] else "")
            table[row["name"], name] = (value, passed, margin, word)
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return " ".join(parts + [row.get("unit", "")]).strip()


def write(folder, out, benches, names):
    records = load_records(folder, benches, names)
    rows = [row for row in read_rows() if row["bench"] in benches]
    table = verdicts(records, rows, names)
    known = spice.crossings()
    about = {entry["name"]: entry.get("about", "") for entry in tomllib.loads(spice.CROSSINGS.read_text())["corner"]}
    counts = {}
    for record in records.values():
        counts[record["commit"]] = counts.get(record["commit"], 0) + 1
    main_commit = max(counts, key=counts.get)
    others = [f"``{bench}`` at ``{name}`` on commit {record['commit']}" for (name, bench), record in records.items()
              if record["commit"] != main_commit]
    cpu = sum(record["cpu_min"] for record in records.values())
    text = ["Range crossings", "===============", "",
            ".. This file is generated by python3 -m kasro.crossings doc from the records of make crossings.",
            "   Run make crossings again rather than edit it.", "",
            "The five sign-off corners pair the slow process with 0.665 V and the fast process with 0.735 V, "
            "and fix the passives at each. The specification's ranges allow other pairings, and the crossings "
            "below are the ones that the block benches are run at outside the sign-off run. Every figure here "
            "is from the schematic, simulated with the ASAP7 predictive models.", ""]

    # crossings
    text += ["Crossings", "---------", "",
             "The crossings are defined in ``signoff/crossings.toml``, in the limits' corner format. You can run "
             "any bench at one by name, for example ``python3 -m kasro.bench ring --corner ss_cold_high_vdd``.", ""]
    text.append(wires.rst_table(["Crossing", "Process", "vdd (V)", "temp (C)", "rfac", "cfac", "cw (fF)"],
                          [[f"``{name}``", known[name].process, f"{known[name].vdd:g}", f"{known[name].temp:g}",
                            f"{known[name].params['rfac']:g}", f"{known[name].params['cfac']:g}",
                            f"{known[name].params['cw'] * 1e15:g}"] for name in names]))
    for name in names:
        text += [f"``{name}``: {about.get(name, '')}", ""]

    # runs
    text += ["The runs", "--------", "",
             f"Each bench ran once at each crossing through ``make crossings`` (``python3 -m kasro.crossings run``), "
             f"pinned to one core with one bench a core at a time, on commit {main_commit}"
             + (f", except {', '.join(others)}" if others else "")
             + f". The {len(records)} runs took {cpu:.1f} CPU-minutes in all.", ""]
    lines = []
    for bench in benches:
        line = [f"``{bench}``", BLOCKS[bench]]
        for name in names:
            record = records[name, bench]
            line.append(f"{record['cpu_min']:.2f}" if not record["failure"] else f"failed ({record['cpu_min']:.2f})")
        lines.append(line)
    text += ["CPU-minutes of each run:", ""]
    text.append(wires.rst_table(["Bench", "Block", *names], lines))

    # rows
    text += ["Rows", "----", "",
             "Each figure is compared with the min or max of the row that it feeds in the limits or the project's "
             "own rows. Each cell gives the figure and, in brackets, its margin, the distance to the nearer bound, "
             "which is negative where the row is missed. A row that the limits hold at tt alone, and a stretch row, "
             "is printed and marked so.", ""]
    lines = []
    for row in rows:
        line = [row["name"], f"``{row['bench']}.{row['figure_name']}``", limit_text(row)]
        for name in names:
            value, passed, margin, word = table.get((row["name"], name), (None, False, None, "no record"))
            if value is None:
                line.append(f"MISSED, {word}")
            else:
                verdict = "" if passed else " MISSED"
                note = f" {word}" if word else ""
                line.append(f"{value:.4g} ({margin:+.3g}){verdict}{note}")
        lines.append(line)
    text += ["Figures and margins by crossing (schematic):", ""]
    text.append(wires.rst_table(["Row", "Figure", "Limit", *names], lines))

    # failures
    text += ["Failures and misses", "-------------------", ""]
    misses = []
    for name in names:
        for bench in benches:
            record = records[name, bench]
            if record["failure"]:
                misses.append(f"* ``{bench}`` ({BLOCKS[bench]}) at ``{name}`` failed: {record['failure']}")
        for row in rows:
            value, passed, margin, word = table.get((row["name"], name), (None, True, None, ""))
            if value is not None and not passed and not word:
                misses.append(f"* {BLOCKS[row['bench']]} at ``{name}`` missed {row['name']}: "
                              f"``{row['bench']}.{row['figure_name']}`` is {value:.4g} against {limit_text(row)}.")
            elif word == "not printed":
                misses.append(f"* {BLOCKS[row['bench']]} at ``{name}``: the bench ran but printed no "
                              f"``{row['figure_name']}``, so {row['name']} has no figure.")
    text += (misses or ["Every bench ran, and every bound row held at every crossing."]) + [""]

    # printed figures
    text += ["Printed figures", "---------------", "",
             "Every figure that each bench printed, by crossing (schematic). A dash marks a figure that a run "
             "did not print.", ""]
    for bench in benches:
        keys = sorted({key for name in names for key in records[name, bench]["figures"]
                       if key not in ("run_end_s", "run_stop_s")})
        text += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        if not keys:
            text += ["No run of this bench printed a figure.", ""]
            continue
        lines = [[key, *(f"{records[name, bench]['figures'][key]:.5g}" if key in records[name, bench]["figures"]
                         else "-" for name in names)] for key in keys]
        text.append(wires.rst_table(["Figure", *names], lines))
    # wrap prose, and leave tables, titles and comments as they are
    wrapped = [textwrap.fill(line, 100, break_long_words=False, break_on_hyphens=False,
                             subsequent_indent="  " if line.startswith("* ") else "")
               if len(line) > 100 and not line.startswith(("=", "..", " ")) else line for line in text]
    Path(out).write_text("\n".join(wrapped).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kasro.crossings",
                                     description="Run the block benches at the range crossings, or write doc/crossings.rst.")
    parser.add_argument("action", choices=("run", "doc"))
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--crossing", default=None, help="crossings, with commas between them (default: all)")
    parser.add_argument("--cores", default="1,2", help="cores to pin the benches to, one bench per core at a time")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the run records")
    parser.add_argument("--again", action="store_true", help="run only the pairs with no record or a killed run")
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
            records = run_all(benches, names, cores, args.records, args.again)
            failed = [record for record in records if record["failure"]]
            print(f"crossings: {len(records)} runs, {len(failed)} failed", flush=True)
        else:
            write(Path(args.records), Path(args.out), benches, names)
            print(f"wrote {args.out}", flush=True)
    except (CrossingError, spice.SpiceError, OSError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
