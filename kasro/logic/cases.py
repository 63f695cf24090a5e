"""Logic cases around the plant"""

import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from .. import spice
from ..plant import BANDS, CLAMP, PERIOD, REFERENCE_HZ, Plant, load

CASES = spice.ROOT / "tests" / "cases"
PERIOD_PS = round(PERIOD * 1e12)
CTRL, BAND, TRIM, CALWAIT, STATUS, RESULT0, RESULT1 = range(7)
LOCKED, LOL, BAND_DONE, CAL_DONE, CAL_FLAT, ACQ_FAIL = (1 << bit for bit in range(6))
NSEL = {24: 0, 28: 1, 32: 2}
PLANT_INPUTS = ("en", "hold", "hsel", "nsel", "band", "fd_en", "ed_en", "trim")
OUTPUTS = ("en", "hold", "fd_en", "ed_en", "hsel", "nsel", "band", "trim", "dac", "q_clk", "locked", "lol")
LOCK_LIMIT_US = 30.0
RUN_LIMIT_CYCLES = 10000
CENTRE_SHARE = (0.2, 0.8)
SEARCH_START = 16
SEARCH_STEP = 8
# The plant counts as locked when the ring sits within 100 ppm of N fref and inside the FD's dead zone.
LOCKED_OFFSET = 1e-4
LOSS_SCALE = 0.90
# The band-31 case places the target at this share of band 31's span, so band 30 falls outside the middle 60 %.
BAND31_SHARE = 0.35


def thermometer(code):
    return (1 << code) - 1


def ctrl(nsel, enable=True, auto_relock=False, cal_enable=True):
    return int(enable) | int(auto_relock) << 1 | int(cal_enable) << 2 | nsel << 3


def parameter_set(corner_name):
    return load(CASES / f"plant_{corner_name}.json")


def value(signal):
    try:
        return int(signal.value)
    except ValueError:
        raise AssertionError(f"{signal._name} reads {signal.value}, not a known value") from None


class Bench:
    """kasro_ctrl closed around the plant, with the checks of a case."""

    def __init__(self, dut, parameters, name, quantizer="readings"):
        self.dut = dut
        self.name = name
        self.plant = Plant(parameters, quantizer)
        self.readings = self.plant.readings if quantizer == "readings" else None
        self.misses = []
        self.figures = {}
        self.bands = []
        self.lol_seen = False
        self.line_lag_ppm = 0.0

    def say(self, text):
        self.dut._log.info(f"{self.name}: {text}")

    def check(self, passed, text):
        self.say(f"{'ok  ' if passed else 'MISS'} {text}")
        if not passed:
            self.misses.append(text)

    def finish(self):
        self.figures["line_lag_ppm"] = round(self.line_lag_ppm, 3)
        path = os.environ.get("KASRO_FIGURES")
        if path:
            with open(path, "a") as output:
                output.write(json.dumps({"case": self.name, "figures": self.figures}) + "\n")
        assert not self.misses, f"{len(self.misses)} checks missed: " + "; ".join(self.misses)

    def now_us(self):
        return get_sim_time("ns") / 1e3

    # start from reset

    async def start(self):
        dut = self.dut
        for name, level in (("rst_n", 0), ("fb_clk", 0), ("beat", 0), ("qout", 0), ("reg_we", 0),
                            ("reg_addr", STATUS), ("reg_wdata", 0)):
            getattr(dut, name).value = level
        cocotb.start_soon(Clock(dut.clk, PERIOD_PS, units="ps").start())
        await self.reset()
        cocotb.start_soon(self.drive())
        cocotb.start_soon(self.quantize())

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 2)
        await ReadOnly()
        unknown = [name for name in OUTPUTS + ("reg_rdata",) if not getattr(dut, name).value.is_resolvable]
        self.check(not unknown, f"every output known after reset ({', '.join(unknown) or 'none unknown'})")
        await FallingEdge(dut.clk)

    async def drive(self):
        """Step the plant once a reference cycle and play fb_clk's edges into the logic."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            inputs = {name: value(getattr(dut, name)) for name in PLANT_INPUTS}
            cycle = self.plant.step(**inputs)
            if not self.bands or self.bands[-1][1] != inputs["band"]:
                self.bands.append((self.plant.cycle, inputs["band"]))
            self.lol_seen |= bool(value(dut.lol))
            if self.plant.frequency > 0:
                self.line_lag_ppm = max(self.line_lag_ppm, 1e6 * abs(self.plant.line_offset_hz) / self.plant.frequency)
            dut.beat.value = cycle.beat
            elapsed = 0
            for when, level in cycle.edges:
                at = min(round(when * 1e12), PERIOD_PS - 1)
                if at > elapsed:
                    await Timer(at - elapsed, "ps")
                    elapsed = at
                dut.fb_clk.value = level

    async def quantize(self):
        """The comparator decides on each q_clk rise with the ladder as it stands."""
        dut = self.dut
        while True:
            await RisingEdge(dut.q_clk)
            await ReadOnly()
            decision = self.plant.compare(value(dut.dac))
            await Timer(1, "ps")
            dut.qout.value = decision

    # register port

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = address, data, 1
        await FallingEdge(dut.clk)
        dut.reg_we.value, dut.reg_addr.value = 0, STATUS

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await Timer(1, "ps")
        found = value(dut.reg_rdata)
        dut.reg_addr.value = STATUS
        return found

    async def registers(self):
        return [await self.read(address) for address in range(7)]

    async def wait_for(self, condition, cycles):
        """Cycles until condition() holds on the logic's outputs, or None after the limit."""
        for count in range(cycles):
            await RisingEdge(self.dut.clk)
            if condition():
                return count
        return None

    def high(self, name):
        return lambda: value(getattr(self.dut, name)) == 1

    # common sequences

    async def enable(self, ratio, auto_relock=False, limit=RUN_LIMIT_CYCLES):
        """Write en and wait for locked, which the logic sets after calibration. Returns us or None."""
        self.say(f"enable at N = {ratio}, auto_relock {int(auto_relock)}")
        await self.write(CTRL, ctrl(NSEL[ratio], auto_relock=auto_relock))
        started = self.now_us()
        if await self.wait_for(self.high("locked"), limit) is None:
            return None
        return self.now_us() - started

    async def relock(self, started, limit=RUN_LIMIT_CYCLES):
        """Wait for locked to fall and rise again, and return the us since started, or None."""
        dut = self.dut
        if value(dut.locked) and await self.wait_for(lambda: not value(dut.locked), limit) is None:
            return None
        if await self.wait_for(self.high("locked"), limit) is None:
            return None
        return self.now_us() - started

    def centring(self, band, ratio):
        """Where N fref lies in a band's span between the counts at vlo and vhi, and one count of it."""
        plant = self.plant
        low = plant.count(band, plant.levels[1], ratio)
        high = plant.count(band, plant.levels[2], ratio)
        return (ratio * REFERENCE_HZ * 128 * PERIOD / ratio - low) / (high - low), 1 / (high - low)

    async def check_lock(self, ratio, time_us, label="lock", limit_us=LOCK_LIMIT_US):
        """The checks of a lock: time, band reach and centring, plant state and status."""
        dut, plant = self.dut, self.plant
        self.check(time_us is not None and time_us <= limit_us,
                   f"{label} within {limit_us:g} us at N = {ratio} ("
                   + (f"{time_us:.2f} us" if time_us is not None else "no lock") + ")")
        if time_us is None:
            return False
        band = value(dut.band)
        share, count = self.centring(band, ratio)
        self.check(band in plant.reach(ratio), f"band {band} reaches {ratio * REFERENCE_HZ / 1e9:g} GHz between vlo "
                                               f"and vhi (bands that do: {plant.reach(ratio)})")
        self.check(CENTRE_SHARE[0] - count <= share <= CENTRE_SHARE[1] + count,
                   f"the target lies at {100 * share:.0f} % of band {band}'s span, inside "
                   f"{100 * CENTRE_SHARE[0]:.0f} to {100 * CENTRE_SHARE[1]:.0f} % within one count")
        await RisingEdge(dut.clk)
        self.check(abs(plant.target_offset()) < LOCKED_OFFSET and abs(plant.error) < math.pi / 2,
                   f"the plant is locked ({plant.target_offset() * 1e6:.1f} ppm, "
                   f"{math.degrees(plant.error):.1f} degrees)")
        status = await self.read(STATUS)
        self.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE and not status & (LOL | ACQ_FAIL),
                   f"STATUS reads locked and cal_done without lol or acq_fail ({status:06b})")
        self.figures.update({f"{label}_us": round(time_us, 3), f"{label}_band": band})
        return True

    async def check_calibration(self, flat=False):
        dut = self.dut
        result = await self.read(RESULT0)
        status = await self.read(STATUS)
        last = await self.read(RESULT1)
        code = result >> 5
        if flat:
            expected = 2
            self.check(status & CAL_FLAT, f"cal_flat set when every reading is equal ({status:06b})")
        else:
            expected = min(range(len(self.readings)), key=self.readings.__getitem__)
            self.check(not status & CAL_FLAT, f"cal_flat clear with unequal readings {self.readings}")
            self.check(last == self.readings[-1], f"RESULT1 holds the last code's reading {self.readings[-1]} ({last})")
        self.check(code == expected, f"RESULT0 names trim code {expected} ({code})")
        trim = value(dut.trim)
        self.check(trim == thermometer(expected), f"trim drives {thermometer(expected):04b} ({trim:04b})")
        self.check(not value(dut.ed_en), "ed_en low after calibration")
        self.check(result & 0x1F == value(dut.band), f"RESULT0 names the band driven ({result & 0x1F})")
        self.figures["trim_code"] = code

    def check_search(self, since_cycle, text):
        """A search entered after since_cycle starts at band 16 and never jumps more than a binary step."""
        moves = [(cycle, band) for cycle, band in self.bands if cycle > since_cycle]
        held = [band for cycle, band in self.bands if cycle <= since_cycle][-1:]
        path = held + [band for _, band in moves]
        self.check(bool(moves) and moves[0][1] == SEARCH_START or (not moves and held == [SEARCH_START]),
                   f"{text}: the search starts at band {SEARCH_START} (bands {path[:12]})")
        jumps = [abs(after - before) for before, after in zip(path, path[1:])]
        self.check(all(jump <= SEARCH_STEP for jump in jumps[1:]),
                   f"{text}: no band step larger than {SEARCH_STEP} after the start, so no wrap")


# cold start

async def cold_start(dut, corner_name, ratio):
    bench = Bench(dut, parameter_set(corner_name), f"cold_start_{corner_name}_n{ratio}")
    bench.say(f"cold start at {corner_name}: reset, enable, band search, lock and calibration at N = {ratio}")
    await bench.start()
    time_us = await bench.enable(ratio)
    if await bench.check_lock(ratio, time_us):
        await bench.check_calibration()
        bench.check_search(0, "cold start")
    bench.finish()


@cocotb.test()
async def cold_start_ss_cold_n24(dut):
    await cold_start(dut, "ss_cold", 24)


@cocotb.test()
async def cold_start_ss_cold_n28(dut):
    await cold_start(dut, "ss_cold", 28)


@cocotb.test()
async def cold_start_ss_cold_n32(dut):
    await cold_start(dut, "ss_cold", 32)


@cocotb.test()
async def cold_start_tt_n24(dut):
    await cold_start(dut, "tt", 24)


@cocotb.test()
async def cold_start_tt_n28(dut):
    await cold_start(dut, "tt", 28)


@cocotb.test()
async def cold_start_tt_n32(dut):
    await cold_start(dut, "tt", 32)


@cocotb.test()
async def cold_start_ff_hot_n24(dut):
    await cold_start(dut, "ff_hot", 24)


@cocotb.test()
async def cold_start_ff_hot_n28(dut):
    await cold_start(dut, "ff_hot", 28)


@cocotb.test()
async def cold_start_ff_hot_n32(dut):
    await cold_start(dut, "ff_hot", 32)


# DR-6: reach

async def target_sweep(dut, corner_name, points=5, ratio=32):
    parameters = parameter_set(corner_name)
    bench = Bench(dut, parameters, f"dr6_target_sweep_{corner_name}")
    ring, middle = bench.plant.ring, bench.plant.vmid
    target = ratio * REFERENCE_HZ
    band = min(range(BANDS - 1), key=lambda code: abs(ring.frequency(code, middle) - target))
    step = ring.frequency(band, middle) / ring.frequency(band + 1, middle)
    await bench.start()
    for point in range(points):
        # Scaling the ring by step^(-share) moves the target up by that share of a band step.
        share = point / (points - 1)
        bench.plant = Plant(parameters)
        bench.plant.scale = step ** -share
        bench.bands = []
        bench.say(f"target raised by {100 * share:.0f} % of one band step ({100 * (step - 1):.2f} % between bands "
                  f"{band} and {band + 1} at vmid)")
        await bench.reset()
        time_us = await bench.enable(ratio)
        if await bench.check_lock(ratio, time_us, label=f"point{point}"):
            await bench.check_calibration()
    bench.finish()


@cocotb.test()
async def dr6_target_sweep_ss_cold(dut):
    await target_sweep(dut, "ss_cold")


@cocotb.test()
async def dr6_target_sweep_ff_hot(dut):
    await target_sweep(dut, "ff_hot")


@cocotb.test()
async def dr6_override_out_of_reach(dut):
    bench = Bench(dut, parameter_set("tt"), "dr6_override_out_of_reach")
    ratio, band = 24, 0
    bench.say(f"band override to band {band} at N = {ratio}, which can't reach 6 GHz: two time-outs, then acq_fail")
    await bench.start()
    bench.check(band not in bench.plant.reach(ratio), f"band {band} is out of reach in the plant")
    await bench.write(BAND, 0x80 | band)
    await bench.write(CTRL, ctrl(NSEL[ratio]))
    started = bench.now_us()
    cycles = await bench.wait_for(lambda: (value(dut.reg_rdata) & ACQ_FAIL) != 0, RUN_LIMIT_CYCLES)
    failed_us = None if cycles is None else bench.now_us() - started
    bench.check(failed_us is not None, "acq_fail set " + (f"after {failed_us:.2f} us" if failed_us else "never"))
    bench.check(not value(dut.locked), "locked stays low")
    bench.say(f"bands driven: {[band for _, band in bench.bands]}")
    bench.figures["acq_fail_us"] = None if failed_us is None else round(failed_us, 3)
    bench.finish()


# DR-7: restarts

async def ratio_change(dut, corner_name, first, second):
    name = f"dr7_n{first}_to_n{second}_{corner_name}"
    bench = Bench(dut, parameter_set(corner_name), name)
    bench.say(f"lock at N = {first}, then write N = {second}: the search restarts at band 16 and locks")
    await bench.start()
    time_us = await bench.enable(first)
    if not await bench.check_lock(first, time_us, label="first"):
        bench.finish()
        return
    await bench.write(CTRL, ctrl(NSEL[second]))
    started, since = bench.now_us(), bench.plant.cycle
    time_us = await bench.relock(started)
    if await bench.check_lock(second, time_us, label="second"):
        await bench.check_calibration()
        bench.check_search(since, f"after the write of N = {second}")
    bench.finish()


@cocotb.test()
async def dr7_n32_to_n24_ff_hot(dut):
    await ratio_change(dut, "ff_hot", 32, 24)


@cocotb.test()
async def dr7_n24_to_n32_ss_cold(dut):
    await ratio_change(dut, "ss_cold", 24, 32)


@cocotb.test()
async def dr7_loss_in_band31_ss_cold(dut):
    ratio = 24
    bench = Bench(dut, parameter_set("ss_cold"), "dr7_loss_in_band31_ss_cold")
    plant = bench.plant

    # speed the ring up until band 31 holds 6 GHz
    low = plant.count(BANDS - 1, plant.levels[1], ratio)
    high = plant.count(BANDS - 1, plant.levels[2], ratio)
    plant.scale = 128 / (low + BAND31_SHARE * (high - low))
    bench.say(f"ring scaled by {plant.scale:.3f} so that N = {ratio} lies at {100 * BAND31_SHARE:.0f} % of band 31, "
              "then set back to 1: loss of lock in band 31, and auto_relock searches again from band 16")
    await bench.start()
    time_us = await bench.enable(ratio, auto_relock=True)
    if not await bench.check_lock(ratio, time_us, label="band31"):
        bench.finish()
        return
    bench.check(value(dut.band) == BANDS - 1, f"locked in band 31 ({value(dut.band)})")
    plant.scale = 1.0
    started, since = bench.now_us(), plant.cycle
    time_us = await bench.relock(started)
    bench.check(bench.lol_seen, "lol seen after the ring moved")
    if await bench.check_lock(ratio, time_us, label="relock"):
        await bench.check_calibration()
        bench.check_search(since, "after the loss")
    bench.finish()


# loss of lock

@cocotb.test()
async def forced_loss_of_lock(dut):
    ratio = 32
    bench = Bench(dut, parameter_set("tt"), "forced_loss_of_lock")
    bench.say(f"lock at N = {ratio} with auto_relock, then slow the ring by {100 * (1 - LOSS_SCALE):.0f} %, "
              "out of the band's reach: lol, then lock again")
    await bench.start()
    time_us = await bench.enable(ratio, auto_relock=True)
    if not await bench.check_lock(ratio, time_us, label="first"):
        bench.finish()
        return
    band = value(dut.band)
    reach = LOSS_SCALE * bench.plant.ring.frequency(band, CLAMP[1])
    bench.check(reach < ratio * REFERENCE_HZ, f"band {band} reaches only {reach / 1e9:.3f} GHz after the step")
    bench.plant.scale = LOSS_SCALE
    started, since = bench.now_us(), bench.plant.cycle
    lost = await bench.wait_for(bench.high("lol"), RUN_LIMIT_CYCLES)
    bench.check(lost is not None, "lol set " + (f"{lost} cycles after the step" if lost is not None else "never"))
    time_us = await bench.relock(started)
    if await bench.check_lock(ratio, time_us, label="relock"):
        await bench.check_calibration()
        bench.check_search(since, "after the loss")
    bench.finish()


# calibration

async def calibration_flag(dut, quantizer, text):
    ratio = 32
    bench = Bench(dut, parameter_set("tt"), f"calibration_{quantizer}", quantizer)
    bench.say(f"{text}: cal_flat set and trim left at 0011")
    await bench.start()
    time_us = await bench.enable(ratio)
    if await bench.check_lock(ratio, time_us):
        await bench.check_calibration(flat=True)
    bench.finish()


@cocotb.test()
async def calibration_flat(dut):
    await calibration_flag(dut, "flat", "every code reads the same")


@cocotb.test()
async def calibration_stuck0(dut):
    await calibration_flag(dut, "stuck0", "quantizer stuck at 0")


@cocotb.test()
async def calibration_stuck1(dut):
    await calibration_flag(dut, "stuck1", "quantizer stuck at 1")


# refused ratio

@cocotb.test()
async def nsel3_refused(dut):
    ratio = 32
    bench = Bench(dut, parameter_set("tt"), "nsel3_refused")
    bench.say("lock at N = 32, write nsel = 3: every register and output unchanged for 512 cycles")
    await bench.start()
    time_us = await bench.enable(ratio)
    if not await bench.check_lock(ratio, time_us):
        bench.finish()
        return
    before = await bench.registers()
    outputs = {name: value(getattr(dut, name)) for name in OUTPUTS}
    await bench.write(CTRL, ctrl(3))
    changed = set()
    for _ in range(512):
        await RisingEdge(dut.clk)
        changed |= {name for name in outputs if value(getattr(dut, name)) != outputs[name]}
    after = await bench.registers()
    bench.check(not changed, f"no output moved ({', '.join(sorted(changed)) or 'none'})")
    differ = [address for address in range(7) if before[address] != after[address]]
    bench.check(not differ, f"registers 0 to 6 unchanged ({before} then {after})")
    bench.finish()


# lock time for the model bench

@cocotb.test(skip="KASRO_PARAMETERS" not in os.environ)
async def lock_time(dut):
    ratio = 32
    bench = Bench(dut, load(os.environ["KASRO_PARAMETERS"]), "lock_time")
    bench.say(f"cold start at N = {ratio} with the given parameter set, enable to locked after calibration")
    await bench.start()
    time_us = await bench.enable(ratio)
    if await bench.check_lock(ratio, time_us, label="ready", limit_us=RUN_LIMIT_CYCLES * PERIOD * 1e6):
        await bench.check_calibration()
    bench.finish()
