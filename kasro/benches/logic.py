"""Logic bench"""

import resource
import time

from .. import logic, rtl, spice
from ..bench import run_folder

CHECKS = (("lint", rtl.lint), ("synth", rtl.synth), ("reset", rtl.reset_test))


def failures(checks, cases):
    """Failed cases, plus one for each RTL check that found a problem."""
    return sum(1 for problems in checks.values() if problems) + sum(1 for passed, _ in cases.values() if not passed)


def shown(figures):
    return ", ".join(f"{name} {amount}" for name, amount in figures.items()) or "no figures"


def run(folder=None):
    folder = (folder or run_folder("logic", "all")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"logic bench in {folder}", flush=True)

    # lint, synthesise and reset the RTL
    checks = {}
    for name, check in CHECKS:
        checks[name] = check(folder=folder / name)
        for problem in checks[name]:
            print(f"{name}: {problem}", flush=True)
        print(f"check {name}: {'clean' if not checks[name] else f'{len(checks[name])} problems'}", flush=True)

    # run the cocotb cases around the plant
    print("cocotb cases on Icarus around the plant", flush=True)
    cases = logic.run_cases(folder / "cases")
    if not cases:
        raise logic.LogicError("the cocotb run reported no case")
    for name, (passed, figures) in cases.items():
        print(f"case {name}: {'pass' if passed else 'FAIL'} ({shown(figures)})", flush=True)

    cpu = (time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started) / 60
    print(f"cases = {len(cases)}")
    print(f"cases_failed = {sum(1 for passed, _ in cases.values() if not passed)}")
    print(f"failures = {failures(checks, cases)}")
    print(f"cpu_minutes = {cpu:.3f}")
    return 0


def main(corner_name=None):
    try:
        return run()
    except (logic.LogicError, rtl.RtlError) as error:
        raise spice.SpiceError(str(error)) from None
