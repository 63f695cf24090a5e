"""Closed-loop lock bench"""

import re
import resource

import numpy as np

from .. import measure, spice
from ..bench import run_folder
from . import ring

REFERENCE_HZ = 250e6
RATIO = 32
TARGET_HZ = REFERENCE_HZ * RATIO
WINDOW = (0.20, 0.50)
STEP_DEG = 10.0
HOLD_CYCLES = 4
RUN_CYCLES = 84
SETTLE_SHARE = 0.05
SETTLE_CYCLES = 20
TIME_STEPS = (2.5e-12, 2e-12, 1.6e-12)
DRIVE_OHMS = 1e3

BEHAVIOURAL = {"refiq": "analog.sp", "rcpd": "analog.sp", "tia": "analog.sp", "bias": "analog.sp", "fd": "analog.sp",
               "envdet": "analog.sp", "quant": "analog.sp", "outbuf": "analog.sp", "ring": "ring.sp",
               "div_tspc2": "dividers.sp", "div_678": "dividers.sp", "div_ms2": "dividers.sp", "retimer": "dividers.sp"}

PROBES = ["v(xdut.refi)", "v(divi)", "v(xdut.vt)", "v(xdut.vc)", "i(vdd)"]


def centre():
    return 0.5 * (WINDOW[0] + WINDOW[1])


def choose_band(folder, vmid):
    """The band whose frequency at vmid lies nearest the target, and its gain there.

    Frequency falls as the band code rises, so a binary search finds the slowest band still
    above the target, and the faster of its neighbours below is compared with it.
    """
    points = [vmid - 0.05, vmid, vmid + 0.05]
    seen = {}

    def at(band):
        if band not in seen:
            print(f"measuring band {band} at {', '.join(f'{v:.3f}' for v in points)} V", flush=True)
            seen[band] = ring.curve(folder, band, points)
        return seen[band]

    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if at(middle)[1] >= TARGET_HZ:
            low = middle
        else:
            high = middle - 1
    candidates = [band for band in (low, low + 1) if band <= 31]
    band = min(candidates, key=lambda band: abs(at(band)[1] - TARGET_HZ))
    below, middle, above = at(band)
    gain = (above - below) / (points[2] - points[0])
    return band, middle, gain


def stimulus(corner, band, phase_deg, hold_release, stop, step):
    """Sources and loads around the closed loop; logic inputs are driven through 1 kOhm with 20 ps edges."""
    # advance the reference by delaying its start, so that the input coupling starts from the same charge
    delay = ((-phase_deg) % 360.0) / 360.0 / REFERENCE_HZ
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    static = {"hsel0": 0, "hsel1": 0, "nsel0": 0, "nsel1": 1, "trim0": 1, "trim1": 1, "trim2": 0, "trim3": 0,
              "fd_en": 1, "ed_en": 0, "dac0": 0, "dac1": 0, "dac2": 0, "dac3": 0, "q_clk": 0} | bits
    lines = ["* supply and reference",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_source 0 SIN({{vdd/2}} 0.25 {REFERENCE_HZ:g} {delay:.6g} 0 0)",
             "Rref ref_source ref 50",
             "",
             "* control inputs",
             "Ven en_drive 0 PWL(0 0 20p {vdd})",
             f"Ren en_drive en {DRIVE_OHMS:g}",
             f"Vhold hold_drive 0 PWL(0 {{vdd}} {hold_release:.6g} {{vdd}} {hold_release + 20e-12:.6g} 0)",
             f"Rhold hold_drive hold {DRIVE_OHMS:g}"]
    for name, level in static.items():
        lines += [f"V{name} {name}_drive 0 {'{vdd}' if level else '0'}", f"R{name} {name}_drive {name} {DRIVE_OHMS:g}"]
    lines += ["",
              "* the closed loop",
              "Xdut ref en hold hsel0 hsel1 nsel0 nsel1 band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3",
              "+ fd_en ed_en dac0 dac1 dac2 dac3 q_clk ckp ckn clk divi beat qout vdd 0 kasro",
              "",
              "* sampler clock inputs and logic inputs",
              "Cckp ckp 0 30f", "Cckn ckn 0 30f", "Cclk clk 0 3f", "Cdivi divi 0 1f", "Cbeat beat 0 1f", "Cqout qout 0 1f",
              "",
              "* filter preset at the hold level",
              ".ic v(xdut.vc)={vmid} v(xdut.vt)={vmid} v(xdut.xlpf.vc1)={vmid}".replace("{vmid}", f"{corner.vdd / 2:.6g}"),
              ".save " + " ".join(PROBES),
              f".tran {step:g} {stop:.6g}"]
    return "\n".join(lines)


def finfets(netlist_text, behavioural=()):
    """FinFET instances in the closed loop, less those of the blocks on behavioural views."""
    return ring.count_parts(netlist_text, "kasro")[0] - sum(ring.count_parts(netlist_text, name)[0] for name in behavioural)


def edges(waves, name, vdd, after):
    found = measure.crossings(waves["time"], waves[name], vdd / 2, "rise")
    return found[found > after]


def phase_now(waves, vdd, after):
    """Phase of divi against refi at the first refi edge after a time, in degrees."""
    reference = edges(waves, "v(xdut.refi)", vdd, after)
    feedback = edges(waves, "v(divi)", vdd, after - 1 / REFERENCE_HZ)
    if reference.size == 0:
        raise spice.SpiceError("refi has no rising edge after the hold")
    return float(measure.phase_error_deg(reference[:1], feedback, 1 / REFERENCE_HZ)[1][0])


def top_level(folder, behavioural):
    """The closed loop's top level, with the named blocks on their behavioural views."""
    text = (spice.ROOT / "blocks" / "kasro.sp").read_text()
    if not behavioural:
        return spice.ROOT / "blocks" / "kasro.sp", []
    for name in behavioural:
        if name not in BEHAVIOURAL:
            raise spice.SpiceError(f"{name} has no behavioural view; choose from {', '.join(BEHAVIOURAL)}")
        text, count = re.subn(rf"(?m)^(X\S+ .* ){name}$", rf"\g<1>{name}_behav", text)
        if count != 1:
            raise spice.SpiceError(f"the top level instantiates {name} {count} times, not once")
    path = folder / "kasro_behav.sp"
    path.write_text(text)
    views = sorted({spice.ROOT / "behav" / BEHAVIOURAL[name] for name in behavioural})
    return path, views


def preset_and_run(corner, band, free_hz, folder, top, views, step):
    """Find divi's phase at the end of the hold, then run the loop from a 10 degree error."""
    period = 1 / REFERENCE_HZ
    release = HOLD_CYCLES * period + 0.25 * period
    first = spice.simulate(stimulus(corner, band, 0.0, release, release + 1.5 * period, step), folder, "loop_preset",
                           release + 1.5 * period, save=PROBES, includes=[top, *views])
    start = phase_now(first.waves, corner.vdd, release)

    # shift the reference so that the loop starts 10 degrees off, pulling vt the same way as the frequency error
    sign = 1.0 if TARGET_HZ > free_hz else -1.0
    wanted = sign * STEP_DEG
    # advancing refi raises the error by the same angle
    shift_deg = wanted - start
    stop = RUN_CYCLES * period
    print(f"phase at release {start:.2f} deg; advancing the reference by {shift_deg:.2f} deg for {wanted:+.0f} deg", flush=True)
    run = spice.simulate(stimulus(corner, band, shift_deg, release, stop, step), folder, "loop_run", stop, save=PROBES,
                         includes=[top, *views])
    return run, shift_deg


def main(corner_name=None, behavioural=()):
    corner = spice.corner(corner_name)
    folder = run_folder("loop", corner.name)
    header, netlist = spice.prepare(folder, corner.name)
    top, views = top_level(folder, behavioural)
    if behavioural:
        print(f"behavioural views: {', '.join(behavioural)}; no figure of this run is a schematic figure", flush=True)
    devices = finfets(netlist.read_text() + "\n" + (spice.ROOT / "blocks" / "kasro.sp").read_text(), behavioural)
    print(f"closed loop at {corner.name}: {devices} FinFETs", flush=True)

    # pick the band from the ring's own curve at this corner
    vmid = corner.vdd / 2
    band, free_hz, kvco = choose_band(folder, vmid)
    print(f"band {band}: {free_hz / 1e9:.4f} GHz at {vmid:.3f} V, {kvco / 1e9:.3f} GHz/V", flush=True)
    v_lock = vmid + (TARGET_HZ - free_hz) / kvco
    print(f"sch_band = {band}")
    print(f"sch_kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"sch_vt_preset_v = {vmid:.4f}")
    print(f"sch_vt_lock_estimate_v = {v_lock:.4f}")
    if abs(v_lock - centre()) > 0.05:
        print(f"note: the chosen band locks near {v_lock:.3f} V, more than 50 mV from the window's centre", flush=True)

    # shorten the largest step where ngspice gives up, as it can at the fast corners
    for step in TIME_STEPS:
        try:
            run, shift_deg = preset_and_run(corner, band, free_hz, folder, top, views, step)
            break
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower() or step == TIME_STEPS[-1]:
                raise
            print(f"ngspice stopped at a {step * 1e12:g} ps largest step; retrying with a shorter one", flush=True)
    period = 1 / REFERENCE_HZ
    release = HOLD_CYCLES * period + 0.25 * period
    stop = RUN_CYCLES * period

    # read the phase error cycle by cycle after the release
    waves = run.waves
    reference = edges(waves, "v(xdut.refi)", corner.vdd, release)
    feedback = edges(waves, "v(divi)", corner.vdd, release - period)
    reference = reference[reference < float(waves['time'][-1]) - period / 2]
    reference, errors = measure.phase_error_deg(reference, feedback, period)
    if errors.size < SETTLE_CYCLES + 5:
        raise spice.SpiceError(f"only {errors.size} reference cycles with a divider edge after the release")
    final = float(np.mean(errors[-SETTLE_CYCLES:]))
    tolerance = SETTLE_SHARE * STEP_DEG
    settled = measure.settled_at(errors, final, tolerance, SETTLE_CYCLES)
    locked = settled is not None and abs(final) < 45
    end = float(waves["time"][-1])
    tail = (waves["time"] >= end - SETTLE_CYCLES * period)
    power = measure.average_power(waves["time"], waves["i(vdd)"], corner.vdd, end - SETTLE_CYCLES * period, end)
    np.savetxt(folder / "phase_error.csv", np.column_stack([reference[:errors.size], errors]), delimiter=",",
               header="refi_edge_s,phase_error_deg", comments="")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phase_start_deg = {errors[0]:.3f}")
    print(f"phase_final_deg = {final:.3f}")
    print(f"phase_spread_last20_deg = {float(np.ptp(errors[-SETTLE_CYCLES:])):.3f}")
    print(f"settle_ns = {((reference[settled] - release) * 1e9) if locked else float('nan'):.1f}")
    print(f"vt_final_v = {float(np.mean(waves['v(xdut.vt)'][tail])):.4f}")
    if behavioural:
        print(f"behav_locked = {int(locked)}")
        print(f"behav_power_mw = {power * 1e3:.4f}")
    else:
        print(f"sch_locked = {int(locked)}")
        print(f"locked = {int(locked)}")
        print(f"sch_power_mw = {power * 1e3:.4f}")
    print(f"finfets = {devices}")
    print(f"sim_steps = {waves['time'].size}")
    print(f"reference_cycles = {RUN_CYCLES}")
    print(f"largest_step_ps = {step * 1e12:g}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0
