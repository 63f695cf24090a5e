"""Flow bench"""

import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from .. import spice
from ..bench import run_folder

FLOW = spice.ROOT / "flow"
DESIGN = "kasro_ctrl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
FLOW_VARIABLES = ("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES", "RCX_RULES", "PLATFORM_TCL", "RESULTS_DIR", "LOG_DIR",
                  "REPORTS_DIR")


class FlowError(RuntimeError):
    """A flow step that cannot run, or a report that cannot be read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def flow_home():
    given = os.environ.get("FLOW_HOME")
    if not given:
        raise FlowError("FLOW_HOME is not set, so the OpenROAD flow scripts can't be found")
    home = Path(given)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow Makefile in {home}")
    return home


def cpu_seconds():
    """CPU time of this process and of every finished child."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {what} {path}")
    return path.read_text(errors="replace")


# Report readers

def time_unit_ns(text, name="report"):
    """Nanoseconds in one time unit of an OpenSTA report, from its report_units lines."""
    match = re.search(r"^\s*time\s+1(fs|ps|ns)\s*$", text, re.MULTILINE)
    if match is None:
        raise FlowError(f"{name} gives no time unit")
    return TIME_UNITS_NS[match.group(1)]


def worst_slack_ns(text, name="report"):
    """Worst slack over the path groups of a slack_only report from report_checks, in ns."""
    scale = time_unit_ns(text, name)
    header = re.search(r"^Group\s+Slack\s*\n-{10,}\s*\n", text, re.MULTILINE)
    if header is None:
        raise FlowError(f"{name} has no slack table")
    slacks = []
    for line in text[header.end():].splitlines():
        if not line.strip() or line.strip() == "No paths found.":
            break
        match = re.fullmatch(r"\S.*?\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if match is None:
            raise FlowError(f"{name} has a slack line that can't be read: {line.strip()!r}")
        slacks.append(float(match.group(1)) * scale)
    if not slacks:
        raise FlowError(f"{name} lists no timed path group")
    return min(slacks)


def worst_of(corners):
    """Smallest figure over the corners, with the corner that gives it."""
    if not corners:
        raise FlowError("no corner was read")
    corner = min(corners, key=corners.get)
    return corners[corner], corner


def route_violations(log, report, name="route log"):
    """DRC violations left by the detailed router, from its log and checked against its DRC report."""
    if "Complete detail routing" not in log:
        raise FlowError(f"{name} does not show detailed routing complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError(f"{name} gives no violation count")
    found = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != found:
        raise FlowError(f"{name} counts {found} violations but the DRC report lists {listed}")
    return found


def antenna_violations(log, name="route log"):
    """Nets that break the antenna rule in the last antenna check of the route log."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError(f"{name} gives no antenna check")
    return int(counts[-1])


def unmatched(log):
    """Warnings of the timer about names in the constraints that match nothing in the block."""
    return [line.strip() for line in log.splitlines()
            if re.match(r"\[WARNING STA-\d+\] .*('\S+' not found\.|no valid objects)", line)]


def unchecked(text):
    """Warnings of check_setup, one string for each, or none when the constraints cover every path."""
    return [line.strip() for line in text.splitlines() if line.startswith(("Warning", "Error"))]


# Flow runs

def make(home, work, targets, log=None):
    """Run the flow's Makefile on this design, printing each step as it ends."""
    command = [tool("make"), "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=1", *targets]
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            step = re.fullmatch(r"(\d_\w+)\s+(\d+)\s+\d+\s+[0-9a-f]+\s*", line)
            if log is not None and step:
                print(f"flow: step {step.group(1)} took {step.group(2)} s", flush=True)
    output = "".join(lines)
    if log is not None:
        Path(log).write_text(output)
    if process.returncode != 0:
        errors = [line.strip() for line in lines if "ERROR" in line or "Error" in line]
        reason = errors[-1] if errors else f"make {' '.join(targets)} exited with {process.returncode}"
        raise FlowError(f"flow failed: {reason}")
    return output


def flow_variables(home, work):
    output = make(home, work, [f"print-{name}" for name in FLOW_VARIABLES])
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            found[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return found


def time_routed(folder, variables):
    """Run OpenSTA on the routed block at both corners and return the report folder."""
    folder.mkdir(parents=True, exist_ok=True)
    routed = Path(variables["RESULTS_DIR"]) / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"missing routed block {routed}")
    # The kit's own slow and fast libraries, whatever the flow was given
    environment = dict(os.environ, **variables, SLOW_LIB_FILES=variables["WC_NLDM_LIB_FILES"],
                       FAST_LIB_FILES=variables["BC_NLDM_LIB_FILES"], ROUTED_ODB=str(routed),
                       KASRO_SDC=str(FLOW / "constraint.sdc"), STA_DIR=str(folder))
    command = [tool("openroad"), "-no_splash", "-exit", str(FLOW / "sta.tcl")]
    print(f"flow: OpenSTA at {' and '.join(CORNERS)} on {routed.name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    if result.returncode != 0 or "[ERROR" in output:
        errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
        raise FlowError(f"timing failed: {errors[-1] if errors else f'openroad exited with {result.returncode}'}")
    return folder


def run(folder=None):
    folder = (folder or run_folder("flow", "all")).resolve()
    home = flow_home()
    for name in TOOLS:
        tool(name)
    for part in ("config.mk", "constraint.sdc", "sta.tcl"):
        read_text(FLOW / part, "flow file")
    work = folder / "orfs"
    reports = folder / "sta"
    for old in (work, reports):
        shutil.rmtree(old, ignore_errors=True)
    work.mkdir(parents=True)
    started = cpu_seconds()
    print(f"flow bench in {folder}", flush=True)

    # synthesise, place and route
    print(f"flow: {DESIGN} through the stock flow on asap7 to detailed routing", flush=True)
    make(home, work, ["route"], folder / "flow.log")
    variables = flow_variables(home, work)

    # read the routing reports
    log = read_text(Path(variables["LOG_DIR"]) / "5_2_route.log", "route log")
    drc = route_violations(log, read_text(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt", "DRC report"))
    antennas = antenna_violations(log)
    print(f"flow: {drc} DRC and {antennas} antenna violations after detailed routing", flush=True)

    # time the routed block
    time_routed(reports, variables)
    names = unmatched(read_text(reports / "sta.log", "timing log"))
    if names:
        raise FlowError(f"the constraints name what the block lacks: {names[0]}")
    problems = unchecked(read_text(reports / "check_setup.rpt", "constraint check"))
    if problems:
        raise FlowError(f"the constraints leave paths unchecked: {problems[0]}")
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner] = worst_slack_ns(read_text(reports / f"setup_{corner}.rpt", "setup report"), f"setup_{corner}.rpt")
        hold[corner] = worst_slack_ns(read_text(reports / f"hold_{corner}.rpt", "hold report"), f"hold_{corner}.rpt")
        print(f"flow: {corner} corner, setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", flush=True)
    worst_setup, setup_corner = worst_of(setup)
    worst_hold, hold_corner = worst_of(hold)
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", flush=True)

    cpu = (cpu_seconds() - started) / 60
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"route_violations = {drc + antennas}")
    print(f"cpu_minutes = {cpu:.2f}")
    return 0


def main(corner_name=None):
    try:
        return run()
    except FlowError as error:
        raise spice.SpiceError(str(error)) from None
