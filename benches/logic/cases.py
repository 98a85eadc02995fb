import json
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
# the project root goes first, because benches/model.py would hide the model package
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent), str(ROOT / "benches")]

from model import search as bandsearch  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model.tuning import Tuning  # noqa: E402
from mmd import code as divider_code  # noqa: E402
from plant import F_REF, Controls, LoopPlant, Zones  # noqa: E402
from registers import (ACQUIRE, BIAS, COUNT, CTRL, DZ, DZ_ACQUIRE, DZ_HOLD, IDLE, RUN, STATUS,  # noqa: E402
                       STOPPED, TRACK, TRIM, TRIM_BASE, ctrl_word, dz_word, run_fields, status_fields,
                       trim_word)

TABLES = Path(os.environ.get("LOGIC_TABLES", Path(__file__).resolve().parent / "tables"))
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
REACH_Q8 = bandsearch.REACH_Q8
N_RANGE = range(10, 21)

# helper dead zones (s) by code dz1 dz0, from the fll bench at each corner
DEAD_ZONES = {
    "tt": {0: 65e-12, 1: 82e-12, 2: 603e-12, 3: 620e-12},
    "ss_hot": {0: 107e-12, 1: 131e-12, 2: 921e-12, 3: 946e-12},
    "ff_cold": {0: 32e-12, 1: 44e-12, 2: 372e-12, 3: 384e-12},
}

TRIM_SLOPE = -3
RESET_OUTPUTS = {"b": 16, "t": 8, "dz": 0, "p": 0, "ext": 0, "en_bias": 0, "en_sspd": 0,
                 "en_fll": 0, "pre": 0, "kick": 0, "lock": 0}

LOCK_LIMIT = 3000
LOCK_TIMEOUT = 4096
RECAL_LIMIT = 3
RECAL_CLEAR = 65536
SIM_LIMIT_US = 100
SETTLE_CYCLES = bandsearch.SETTLE_CYCLES
PRESET_CYCLES = bandsearch.PRESET_CYCLES


def corner_vdd():
    limits = tomllib.loads((ROOT / "signoff" / "jasfab.limits.toml").read_text())
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


# every corner of the specification needs its table, so a missing one fails its cases
CORNERS = list(corner_vdd())


class Scaled:
    """A tuning table with every frequency times scale."""

    def __init__(self, tuning, scale):
        self.tuning = tuning
        self.scale = scale

    def frequency(self, band, vctrl):
        return self.scale * self.tuning.frequency(band, vctrl)


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.notes = []

    def check(self, name, ok, detail=""):
        self.checks.append({"check": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            cocotb.log.warning("%s: miss: %s (%s)", self.name, name, detail)

    def save(self, **facts):
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.name, "checks": self.checks, "notes": self.notes,
                                     **facts}) + "\n")


class Bench:
    dz_acquire = DZ_ACQUIRE
    dz_hold = DZ_HOLD

    def __init__(self, dut, case, corner="tt", scale=1.0):
        self.dut = dut
        self.case = case
        self.corner = corner
        self.vdd = corner_vdd()[corner]
        self.tuning = Tuning.from_csv(TABLES / f"{corner}.csv")
        self.plant = LoopPlant(self.tuning, self.vdd, Zones(DEAD_ZONES[corner]), scale=scale)
        self.controls = Controls()
        self.cycle = 0
        self.windows = []
        self.open_window = None
        self.band_changed = 0
        self.bias_started = None
        self.calibration_cycles = None
        self.state = None
        self.violations = {}
        self.helper_pulses = 0
        self.lock_cycles = 0
        self.counter_clock = None
        self.counter_period = None
        self.still = None

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "upd", "dnd", "inwin"):
            getattr(dut, name).value = 0
        dut.cnt_clk.value = 0
        await Timer(1, unit="ns")
        Clock(dut.ref_clk, round(1e15 / F_REF), unit="fs", impl="gpi").start()
        cocotb.start_soon(self.run())
        await self.reset()

    async def reset(self, cycles=4):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.ref_clk, cycles)
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        await ClockCycles(self.dut.ref_clk, 2)

    # apb access
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 1, 1, address, data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        error = int(dut.pslverr.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        return error

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.pwrite.value, dut.paddr.value = 1, 0, address
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def run_state(self):
        return run_fields(await self.read(RUN))

    # loop around the logic, one step a reference cycle
    async def run(self):
        dut = self.dut
        while True:
            if self.still is not None:
                await self.still.wait()
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            controls = Controls(
                b=int(dut.b.value), t=int(dut.t.value), dz=int(dut.dz.value), p=int(dut.p.value),
                ext=int(dut.ext.value), en_bias=int(dut.en_bias.value),
                en_sspd=int(dut.en_sspd.value), en_fll=int(dut.en_fll.value),
                pre=int(dut.pre.value), kick=int(dut.kick.value))
            window = int(dut.u_counter.window.value)
            done = int(dut.u_counter.done.value)
            count = int(dut.u_counter.count.value)
            self.observe(controls, window, done, count)
            step = self.plant.step(controls)

            await Timer(300, unit="ps")
            dut.inwin.value = int(step.inwin)
            self.set_counter_clock(step.frequency)
            if step.upd or step.dnd:
                self.helper_pulses += 1
                pin = dut.upd if step.upd else dut.dnd
                pin.value = 1
                await Timer(100, unit="ps")
                pin.value = 0

    async def hold_still(self, cycles):
        """Run cycles reference cycles with the plant's outputs held, True if LOCK never fell.

        A long steady lock costs a Python step a cycle otherwise; inwin stays as the plant
        last set it and no helper pulse is given.
        """
        still = self.still = Event()
        await RisingEdge(self.dut.ref_clk)
        await Timer(1, unit="ns")
        period = round(1e15 / F_REF)
        ended = await First(Timer(cycles * period, unit="fs"), FallingEdge(self.dut.lock))
        held = isinstance(ended, Timer)
        self.still = None
        still.set()
        return held

    def set_counter_clock(self, frequency):
        # the fvco/4 clock is restarted only on a real change, so its phase runs on
        period = None if frequency <= 0 else 2 * round(2e15 / frequency)
        if period == self.counter_period:
            return
        if period and self.counter_period and abs(period - self.counter_period) < 1e-4 * period:
            return
        if self.counter_clock is not None:
            self.counter_clock.stop()
            self.counter_clock = None
        self.counter_period = period
        if period:
            self.counter_clock = Clock(self.dut.cnt_clk, period, unit="fs", impl="gpi")
            self.counter_clock.start(start_high=False)

    def violation(self, name):
        self.violations[name] = self.violations.get(name, 0) + 1

    def observe(self, controls, window, done, count):
        previous = self.controls
        if controls.b != previous.b:
            self.band_changed = self.cycle
        # outputs are registered, so they follow the sequencer's state one cycle later
        self.lock_cycles += int(self.dut.lock.value)
        state = int(self.dut.u_seq.state.value)
        if state == BIAS and self.state != BIAS:
            self.bias_started = self.cycle + 1
        self.state = state
        if window:
            if self.open_window is None:
                self.open_window = {"band": controls.b, "cycles": 0, "opened": self.cycle,
                                    "settle": self.cycle - self.band_changed, "count": None,
                                    "after_bias": None if self.bias_started is None
                                    else self.cycle - self.bias_started}
                self.windows.append(self.open_window)
            self.open_window["cycles"] += 1
            if controls.b != self.open_window["band"]:
                self.violation("band moved inside a count window")
            if controls.p or controls.ext:
                self.violation("divider code not p = 0, ext = 0 inside a count window")
            if not (controls.pre and controls.en_bias) or controls.en_fll or controls.en_sspd:
                self.violation("preset, bias or loop enables wrong inside a count window")
        else:
            self.open_window = None
            if done and self.windows and self.windows[-1]["count"] is None:
                self.windows[-1]["count"] = count
        if controls.en_sspd and (controls.dz != self.dz_hold or not controls.en_fll or controls.pre):
            self.violation("tracking without the hold zone, helper or with the preset")
        if controls.en_fll and not controls.en_sspd and (controls.dz != self.dz_acquire or controls.pre):
            self.violation("acquisition without the acquisition zone or with the preset")
        if controls.kick and not (controls.en_bias and controls.pre):
            self.violation("kick outside the bias start")
        self.controls = controls

    # waits
    async def wait_for(self, predicate, limit):
        for cycles in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if predicate():
                return cycles + 1
        return None

    def cal_done(self):
        return int(self.dut.u_seq.cal_done.value) == 1

    def locked(self):
        return int(self.dut.lock.value) == 1

    def lol(self):
        return int(self.dut.u_regs.lol.value) == 1

    def cal_error(self):
        return int(self.dut.u_seq.cal_error.value) == 1

    def sequencer(self):
        return int(self.dut.u_seq.state.value)

    # expectations from the model
    def count_function(self):
        scaled = Scaled(self.tuning, self.plant.scale)
        return lambda band, cycles: bandsearch.ideal_count(scaled, band, cycles, self.plant.vmid)

    def expected(self, n):
        return bandsearch.search(self.count_function(), n, reach_q8=REACH_Q8)

    def read_counts(self, windows):
        table = {(window["band"], window["cycles"]): window["count"] for window in windows}

        def count(band, cycles):
            if (band, cycles) not in table:
                raise KeyError(f"band {band} was not counted over {cycles} cycles")
            return table[(band, cycles)]
        return count


# checks shared by the cases

async def start_search(bench, n, base=TRIM_BASE, slope=TRIM_SLOPE, cp_override=0, band=16,
                       band_override=0, auto_recal=0):
    await bench.write(TRIM, trim_word(base, slope, cp_override, band, band_override))
    await bench.write(DZ, dz_word())
    first_window = len(bench.windows)
    await bench.write(CTRL, ctrl_word(n, auto_recal=auto_recal))
    return first_window


def check_search(bench, n, windows, expected):
    case = bench.case
    rtl = [(window["band"], window["cycles"]) for window in windows]
    try:
        replay = bandsearch.search(bench.read_counts(windows), n, reach_q8=REACH_Q8)
        model = [(trial.band, trial.cycles) for trial in replay.trials]
        same = rtl == model and replay.band == bench.controls.b and \
            replay.cal_err == bool(bench.dut.u_seq.cal_error.value)
        detail = f"logic {rtl} to band {bench.controls.b}, model {model} to band {replay.band}"
    except KeyError as exc:
        same, detail = False, exc
    case.check("windows and band follow the model run on the logic's counts", same, detail)

    count = bench.count_function()
    wrong = [(window["band"], window["cycles"], window["count"]) for window in windows
             if window["count"] is None
             or not 0 <= window["count"] - count(window["band"], window["cycles"]) <= 1]
    case.check("every count the table's or one more", not wrong, f"off: {wrong}")

    settles = sorted({window["settle"] for window in windows[1:]})
    case.check(f"band settles {SETTLE_CYCLES} cycles before each window", settles == [SETTLE_CYCLES],
               f"settle cycles seen {settles}")
    first = windows[0]["after_bias"] if windows else None
    case.check(f"first window opens {PRESET_CYCLES} + {SETTLE_CYCLES} cycles after bias start",
               first == PRESET_CYCLES + SETTLE_CYCLES, f"opens {first} cycles after en_bias")

    # a count can end one edge above the phase-0 model's, which may move a trial but not the band
    ideal = [(trial.band, trial.cycles) for trial in expected.trials]
    if rtl != ideal:
        case.notes.append(f"trials differ from the phase-0 model: logic {rtl}, model {ideal}")


async def check_lock(bench, n, expected, limit=LOCK_LIMIT, slope=TRIM_SLOPE, base=TRIM_BASE):
    case = bench.case
    band = bench.controls.b
    case.check("band equals the model's search", band == expected.band and not expected.cal_err,
               f"logic {band}, model {expected.band} (cal_err {expected.cal_err})")
    await RisingEdge(bench.dut.ref_clk)
    await ReadOnly()
    status = await bench.status()
    case.check("CAL_DONE set and CAL_ERR clear", status["cal_done"] == 1 and status["cal_err"] == 0,
               status)
    trim = loopmodel.trim_code(band, base, slope)
    case.check("CP_TRIM follows the band", status["cp_trim"] == trim and bench.controls.t == trim,
               f"STATUS {status['cp_trim']}, t {bench.controls.t}, expected {trim}")
    case.check("STATUS band equals b", status["band"] == bench.controls.b,
               f"STATUS {status['band']}, b {bench.controls.b}")
    bits, ext = divider_code(n)
    program = sum(bit << index for index, bit in enumerate(bits))
    lock_cycles = await bench.wait_for(bench.locked, limit)
    case.check("LOCK asserted", lock_cycles is not None, f"no LOCK in {limit} cycles")
    case.check("divider code for N after the search", (bench.controls.p, bench.controls.ext) == (program, ext),
               f"p {bench.controls.p} ext {bench.controls.ext}, expected p {program} ext {ext}")
    return lock_cycles


def check_controls(bench):
    bench.case.check("control outputs right in every cycle", not bench.violations, bench.violations)


async def lock_from_start(bench, n, **settings):
    first = await start_search(bench, n, **settings)
    started = bench.cycle
    done = await bench.wait_for(bench.cal_done, LOCK_LIMIT)
    bench.case.check("calibration ends", done is not None, f"no CAL_DONE in {LOCK_LIMIT} cycles")
    bench.calibration_cycles = done
    await ClockCycles(bench.dut.ref_clk, 2)
    await ReadOnly()
    return first, started


# cases

@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(corner=CORNERS, n=list(N_RANGE))
async def every_n(dut, corner, n):
    case = Case(f"every_n[{corner},{n}]")
    bench = Bench(dut, case, corner)
    await bench.start()
    expected = bench.expected(n)
    first, _ = await lock_from_start(bench, n)
    windows = bench.windows[first:]
    check_search(bench, n, windows, expected)
    count = await bench.read(COUNT)
    last = windows[-1]["count"] if windows else None
    case.check("COUNT holds the last window's count", count == last, f"COUNT {count}, last window {last}")
    lock_cycles = await check_lock(bench, n, expected)
    check_controls(bench)

    # the plant's lock point must sit inside the table, or the case proves nothing
    frequency = n * F_REF
    case.check("lock point inside the band's table",
               bench.tuning.vctrl_for(expected.band, frequency) is not None,
               f"band {expected.band} at {frequency / 1e9:.3f} GHz")
    case.save(corner=corner, n=n, band=bench.controls.b, model_band=expected.band,
              calibration_cycles=bench.calibration_cycles, lock_cycles=lock_cycles,
              vctrl=round(bench.plant.vctrl, 4))


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(end=["above", "below"])
async def beyond_range(dut, end):
    case = Case(f"beyond_range[{end}]")
    n, scale = (20, 0.5) if end == "above" else (10, 2.0)
    bench = Bench(dut, case, "tt", scale=scale)
    await bench.start()
    expected = bench.expected(n)
    case.check("model reports CAL_ERR for this target", expected.cal_err, expected)
    first, _ = await lock_from_start(bench, n)
    check_search(bench, n, bench.windows[first:], expected)
    status = await bench.status()
    case.check("CAL_ERR and CAL_DONE set", status["cal_err"] == 1 and status["cal_done"] == 1, status)
    case.check("ring held at band 16", bench.controls.b == 16 and status["band"] == 16,
               f"b {bench.controls.b}, STATUS {status['band']}")
    await ClockCycles(dut.ref_clk, 200)
    await ReadOnly()
    held = (bench.controls.pre, bench.controls.en_fll, bench.controls.en_sspd, int(dut.lock.value))
    case.check("no lock attempted, preset held", held == (1, 0, 0, 0),
               f"pre, en_fll, en_sspd, lock = {held}")
    check_controls(bench)
    case.save(band=bench.controls.b)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def neighbour(dut):
    # target 0.05 of a band step above the vmid frequency of the band below the search's end
    case = Case("neighbour")
    n = 20
    probe = Bench(dut, case, "tt")
    slower = probe.expected(n).band
    fast = probe.tuning.frequency(slower - 1, probe.plant.vmid)
    slow = probe.tuning.frequency(slower, probe.plant.vmid)
    scale = n * F_REF / (slow + 0.05 * (fast - slow))
    bench = Bench(dut, case, "tt", scale=scale)
    await bench.start()
    expected = bench.expected(n)
    approximation = expected.trials[4].band if expected.trials[4].count >= expected.trials[4].target \
        else expected.trials[4].band - 1
    case.check("model's approximation ends one band faster than its choice",
               approximation == slower - 1 and expected.band == slower,
               f"approximation {approximation}, choice {expected.band}, band {slower}")
    first, _ = await lock_from_start(bench, n)
    check_search(bench, n, bench.windows[first:], expected)
    lock_cycles = await check_lock(bench, n, expected)
    check_controls(bench)
    case.save(band=bench.controls.b, scale=round(scale, 5), calibration_cycles=bench.calibration_cycles,
              lock_cycles=lock_cycles)


async def locked_bench(dut, case, n=20, auto_recal=0):
    bench = Bench(dut, case, "tt")
    await bench.start()
    expected = bench.expected(n)
    await lock_from_start(bench, n, auto_recal=auto_recal)
    lock_cycles = await bench.wait_for(bench.locked, LOCK_LIMIT)
    case.check("LOCK before the disturbance", lock_cycles is not None, f"no LOCK in {LOCK_LIMIT} cycles")
    await ClockCycles(dut.ref_clk, 50)
    return bench, expected


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def cycle_slip(dut):
    case = Case("cycle_slip")
    bench, expected = await locked_bench(dut, case)
    period = 1 / bench.plant.frequency(bench.controls.b)
    before = bench.plant.error
    pulses = bench.helper_pulses
    # past half a period the detector pulls the ring on to the next sampling point
    bench.plant.jump(0.6 * period)
    lost = await bench.wait_for(bench.lol, 100)
    case.check("LOL set by the slip", lost is not None, "no LOL in 100 cycles")
    case.check("LOCK dropped", not bench.locked(), "LOCK still high")
    case.check("helper stayed quiet, so only inwin saw the slip", bench.helper_pulses == pulses,
               f"{bench.helper_pulses - pulses} helper pulses")
    relocked = await bench.wait_for(bench.locked, 500)
    slipped = round((bench.plant.error - before) / period)
    case.check("ring slipped by a whole period", slipped != 0 and
               abs(bench.plant.error - before - slipped * period) < 5e-12,
               f"moved {(bench.plant.error - before) * 1e12:.1f} ps, period {period * 1e12:.1f} ps")
    case.check("LOCK again without a new search", relocked is not None and bench.controls.b == expected.band,
               f"relocked after {relocked} cycles, band {bench.controls.b}")
    await bench.write(STATUS, 1 << 1)
    status = await bench.status()
    case.check("LOL cleared by writing 1", status["lol"] == 0, status)
    check_controls(bench)
    case.save(slipped=slipped, lost_after=lost, relocked_after=relocked)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def slow_drift(dut):
    case = Case("slow_drift")
    bench, expected = await locked_bench(dut, case)
    bench.plant.drift = -5e-5
    lost = await bench.wait_for(bench.lol, 6000)
    case.check("LOL set when the drift runs vctrl out of range", lost is not None, "no LOL in 6000 cycles")
    case.check("LOCK dropped", not bench.locked(), "LOCK still high")
    low, high = bench.tuning.window(bench.controls.b)
    case.check("vctrl at the end of the band when lock was lost", bench.plant.vctrl >= high - 0.01,
               f"vctrl {bench.plant.vctrl:.3f} V")
    windows = len(bench.windows)
    await ClockCycles(dut.ref_clk, 100)
    status = await bench.status()
    case.check("LOL sticky, no new search without AUTO_RECAL",
               status["lol"] == 1 and len(bench.windows) == windows and bench.controls.b == expected.band,
               f"{status}, {len(bench.windows) - windows} new windows")
    check_controls(bench)
    case.save(lost_after=lost, vctrl=round(bench.plant.vctrl, 4))


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def auto_recal(dut):
    case = Case("auto_recal")
    n = 20
    bench, expected = await locked_bench(dut, case, n, auto_recal=1)
    first = len(bench.windows)
    bench.plant.scale *= 0.9
    moved = bench.expected(n)
    lost = await bench.wait_for(bench.lol, 200)
    case.check("LOL set after the ring moved 10 %", lost is not None, "no LOL in 200 cycles")
    done = await bench.wait_for(lambda: bench.cal_done() and len(bench.windows) > first, LOCK_LIMIT)
    relocked = await bench.wait_for(bench.locked, LOCK_LIMIT)
    windows = bench.windows[first:]
    case.check("sequence searched again", len(windows) == len(moved.trials),
               f"{len(windows)} windows after LOL, model {len(moved.trials)}")
    check_search(bench, n, windows, moved)
    case.check("band equals the model's search at the moved ring",
               bench.controls.b == moved.band and moved.band != expected.band,
               f"logic {bench.controls.b}, model {moved.band}, before {expected.band}")
    case.check("LOCK again", relocked is not None, f"no LOCK in {LOCK_LIMIT} cycles")
    status = await bench.status()
    case.check("LOL stays set", status["lol"] == 1, status)
    check_controls(bench)
    case.save(band=bench.controls.b, before=expected.band, lost_after=lost, calibrated=done,
              relocked_after=relocked)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def bad_n(dut):
    case = Case("bad_n")
    bench = Bench(dut, case, "tt")
    await bench.start()
    await bench.write(CTRL, ctrl_word(12, start=0))
    for n in (9, 21, 31):
        error = await bench.write(CTRL, ctrl_word(n, start=1, auto_recal=1))
        word = await bench.read(CTRL)
        status = await bench.status()
        case.check(f"N = {n} refused, BAD_N set, N = 12 kept, EN and AUTO_RECAL taken",
                   error == 1 and status["bad_n"] == 1 and word >> 8 & 0x1F == 12 and word & 0b111 == 0b101,
                   f"pslverr {error}, CTRL {word:#06x}, BAD_N {status['bad_n']}")
        case.check(f"N = {n} starts nothing", bench.controls.en_bias == 0 and not bench.windows,
                   f"en_bias {bench.controls.en_bias}, windows {len(bench.windows)}")
        await bench.write(STATUS, 1 << 4)
        status = await bench.status()
        case.check(f"BAD_N cleared by writing 1 after N = {n}", status["bad_n"] == 0, status)
    error = await bench.write(CTRL, ctrl_word(20, start=0))
    word = await bench.read(CTRL)
    case.check("N = 20 accepted", error == 0 and word >> 8 & 0x1F == 20, f"CTRL {word:#06x}")
    check_controls(bench)
    case.save()


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def band_override(dut):
    case = Case("band_override")
    n = 17
    bench = Bench(dut, case, "tt")
    await bench.start()
    expected = bench.expected(n)
    forced = expected.band
    first, _ = await lock_from_start(bench, n, band=forced, band_override=1)
    case.check("no count window with BAND_OVR", len(bench.windows) == first,
               f"{len(bench.windows) - first} windows")
    case.check("b follows BAND", bench.controls.b == forced, f"b {bench.controls.b}, BAND {forced}")
    lock_cycles = await check_lock(bench, n, expected)
    check_controls(bench)
    case.save(band=bench.controls.b, lock_cycles=lock_cycles)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def cp_override(dut):
    case = Case("cp_override")
    n = 20
    base, slope = 11, 5
    bench = Bench(dut, case, "tt")
    await bench.start()
    expected = bench.expected(n)
    await lock_from_start(bench, n, base=base, slope=slope, cp_override=1)
    formula = loopmodel.trim_code(bench.controls.b, base, slope)
    status = await bench.status()
    case.check("CP_OVR gives TRIM_BASE", bench.controls.t == base and status["cp_trim"] == base,
               f"t {bench.controls.t}, STATUS {status['cp_trim']}, base {base}, by band {formula}")
    case.check("case distinguishes the override", formula != base, f"band {bench.controls.b}")
    case.check("band equals the model's search", bench.controls.b == expected.band,
               f"logic {bench.controls.b}, model {expected.band}")
    lock_cycles = await bench.wait_for(bench.locked, LOCK_LIMIT)
    case.check("LOCK asserted", lock_cycles is not None, f"no LOCK in {LOCK_LIMIT} cycles")
    check_controls(bench)
    case.save(trim=bench.controls.t)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def start_during_search(dut):
    case = Case("start_during_search")
    bench = Bench(dut, case, "tt")
    await bench.start()
    await start_search(bench, 14)
    await ClockCycles(dut.ref_clk, 120)
    case.check("search under way at the second START", len(bench.windows) >= 2 and not bench.cal_done(),
               f"{len(bench.windows)} windows")
    n = 19
    expected = bench.expected(n)
    first, started = await lock_from_start(bench, n)
    windows = bench.windows[first:]
    if windows and windows[0]["opened"] < started + PRESET_CYCLES:
        windows = windows[1:]
    check_search(bench, n, windows, expected)
    lock_cycles = await check_lock(bench, n, expected)
    check_controls(bench)
    case.save(band=bench.controls.b, lock_cycles=lock_cycles)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def reset_mid_search(dut):
    case = Case("reset_mid_search")
    n = 15
    bench = Bench(dut, case, "tt")
    await bench.start()
    await start_search(bench, n)
    await ClockCycles(dut.ref_clk, 150)
    case.check("search under way at reset", len(bench.windows) >= 2 and not bench.cal_done(),
               f"{len(bench.windows)} windows")
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    outputs = {name: int(getattr(dut, name).value) for name in RESET_OUTPUTS}
    case.check("outputs at their reset values while reset is low", outputs == RESET_OUTPUTS, outputs)
    await FallingEdge(dut.ref_clk)
    await ClockCycles(dut.ref_clk, 3)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    words = [await bench.read(address) for address in (CTRL, TRIM, DZ)]
    defaults = [16 << 8, trim_word(loopmodel.TRIM_BASE, loopmodel.TRIM_SLOPE), dz_word()]
    case.check("registers back at their defaults, the model's trim among them", words == defaults,
               f"read {[f'{word:#06x}' for word in words]}, expected {[f'{word:#06x}' for word in defaults]}")
    reach = int(dut.u_search.REACH_Q8.value)
    case.check("REACH_Q8 of the logic is the model's", reach == bandsearch.REACH_Q8,
               f"logic {reach}, model {bandsearch.REACH_Q8}")
    expected = bench.expected(n)
    first, _ = await lock_from_start(bench, n)
    check_search(bench, n, bench.windows[first:], expected)
    lock_cycles = await check_lock(bench, n, expected)
    check_controls(bench)
    case.save(band=bench.controls.b, lock_cycles=lock_cycles)


# time-outs, retries and refused writes

def slow_out_of_reach(bench, n, margin=0.03):
    """Slow the ring 5 %, or more until the top of its band is margin below the target."""
    band = bench.controls.b
    low, high = bench.tuning.window(band)
    top = max(bench.tuning.frequency(band, low), bench.tuning.frequency(band, high))
    bench.plant.scale = min(0.95 * bench.plant.scale, (1 - margin) * n * F_REF / top)


async def check_stopped(bench, cal_err, lol=1, cycles=500):
    case = bench.case
    # the outputs follow the state one cycle later
    await ClockCycles(bench.dut.ref_clk, 2)
    windows = len(bench.windows)
    pulses = bench.helper_pulses
    await ClockCycles(bench.dut.ref_clk, cycles)
    await ReadOnly()
    held = (bench.controls.b, bench.controls.pre, bench.controls.en_fll, bench.controls.en_sspd,
            int(bench.dut.lock.value))
    case.check("stopped at band 16 with the preset on and both loops off", held == (16, 1, 0, 0, 0),
               f"b, pre, en_fll, en_sspd, lock = {held}")
    case.check(f"nothing moves for {cycles} cycles",
               len(bench.windows) == windows and bench.helper_pulses == pulses,
               f"{len(bench.windows) - windows} windows, {bench.helper_pulses - pulses} helper pulses")
    status = await bench.status()
    run = await bench.run_state()
    case.check(f"STOPPED with CAL_ERR {cal_err} and LOL {lol}",
               run["state"] == STOPPED and status["cal_err"] == cal_err and status["lol"] == lol
               and status["cal_done"] == 1, f"{status}, {run}")
    return status, run


@cocotb.test(timeout_time=200, timeout_unit="us")
@cocotb.parametrize(mode=["hold", "recal"])
async def drift_after_cal(dut, mode):
    # the ring leaves its band's reach as soon as CAL_DONE is set, after every search
    case = Case(f"drift_after_cal[{mode}]")
    recal = int(mode == "recal")
    n = 20 if mode == "hold" else 15
    bench = Bench(dut, case, "tt")
    await bench.start()
    limits = (int(dut.u_seq.LOCK_TIMEOUT.value), int(dut.u_seq.RECAL_LIMIT.value))
    case.check("lock time-out and retry limit of the logic", limits == (LOCK_TIMEOUT, RECAL_LIMIT),
               f"logic {limits}, bench {(LOCK_TIMEOUT, RECAL_LIMIT)}")
    await start_search(bench, n, auto_recal=recal)

    timeouts = []
    searches = []
    for attempt in range(RECAL_LIMIT + 1 if recal else 1):
        expected = bench.expected(n)
        first = len(bench.windows)
        done = await bench.wait_for(lambda: bench.cal_done() and len(bench.windows) > first, LOCK_LIMIT)
        case.check(f"search {attempt + 1} ends", done is not None, f"no CAL_DONE in {LOCK_LIMIT} cycles")
        searches.append((bench.controls.b, expected.band))
        case.check(f"search {attempt + 1} ends on the model's band",
                   not bench.cal_error() and int(dut.u_seq.band.value) == expected.band,
                   f"logic {int(dut.u_seq.band.value)}, model {expected.band} (cal_err {expected.cal_err})")
        calibrated = bench.cycle
        slow_out_of_reach(bench, n)
        lock_cycles = bench.lock_cycles
        ended = await bench.wait_for(lambda: bench.sequencer() not in (ACQUIRE, TRACK), LOCK_TIMEOUT + 200)
        waited = bench.cycle - calibrated
        timeouts.append(waited)
        case.check(f"attempt {attempt + 1} ends by the time-out, with no LOCK",
                   ended is not None and abs(waited - LOCK_TIMEOUT) <= 4 and bench.lock_cycles == lock_cycles,
                   f"left acquisition after {waited} cycles, LOCK high for {bench.lock_cycles - lock_cycles}")
        case.check(f"LOL set by time-out {attempt + 1}", bench.lol(), "LOL clear")
        if recal and attempt < RECAL_LIMIT:
            run = await bench.run_state()
            case.check(f"restart {attempt + 1} counted", run["recals"] == attempt + 1 and not bench.cal_error(),
                       run)

    status, run = await check_stopped(bench, cal_err=recal)
    if recal:
        case.check(f"{RECAL_LIMIT} restarts, then CAL_ERR", run["recals"] == RECAL_LIMIT and len(searches) == 4,
                   f"{run}, {len(searches)} searches")
    check_controls(bench)
    case.save(timeouts=timeouts, searches=searches, helper_pulses=bench.helper_pulses)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def recal_after_long_lock(dut):
    # each loss comes after LOCK has held longer than the logic's clear time, so every restart
    # is the first of its run and the four together stay under RECAL_LIMIT
    case = Case("recal_after_long_lock")
    n = 20
    bench, expected = await locked_bench(dut, case, n, auto_recal=1)
    clear = int(dut.u_seq.RECAL_CLEAR.value)
    case.check("restart count clear time of the logic", clear == RECAL_CLEAR,
               f"logic {clear}, bench {RECAL_CLEAR}")
    period = 1 / bench.plant.frequency(bench.controls.b)
    held = []
    relocks = []
    for loss in range(RECAL_LIMIT + 1):
        # hold, the plant still
        steady = await bench.hold_still(RECAL_CLEAR + 100)
        await ClockCycles(dut.ref_clk, 20)
        await ReadOnly()
        held.append(steady)
        run = await bench.run_state()
        case.check(f"LOCK held for {RECAL_CLEAR + 100} cycles before loss {loss + 1}",
                   steady and bench.locked(), f"LOCK fell during the hold: {not steady}")
        case.check(f"RECALS 0 before loss {loss + 1}", run["recals"] == 0, run)

        # loss, restart and relock
        first = len(bench.windows)
        bench.plant.jump(0.6 * period)
        restarted = await bench.wait_for(lambda: bench.sequencer() == BIAS, 200)
        case.check(f"loss {loss + 1} restarts from BIAS", restarted is not None, "no restart in 200 cycles")
        done = await bench.wait_for(lambda: bench.cal_done() and len(bench.windows) > first, LOCK_LIMIT)
        relocked = await bench.wait_for(bench.locked, LOCK_LIMIT)
        relocks.append(relocked)
        run = await bench.run_state()
        status = await bench.status()
        case.check(f"LOCK again after loss {loss + 1}, RECALS 1 and no CAL_ERR",
                   done is not None and relocked is not None and run["recals"] == 1
                   and status["cal_err"] == 0 and bench.controls.b == expected.band,
                   f"CAL_DONE after {done}, LOCK after {relocked}, {run}, {status}, band {bench.controls.b}")
    check_controls(bench)
    case.save(band=bench.controls.b, held=held, relocked_after=relocks)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def bad_n_en_low(dut):
    case = Case("bad_n_en_low")
    n = 20
    bench, expected = await locked_bench(dut, case, n)
    windows = len(bench.windows)
    error = await bench.write(CTRL, ctrl_word(31, enable=0, start=0))
    await ClockCycles(dut.ref_clk, 3)
    await ReadOnly()
    held = (bench.controls.en_bias, bench.controls.pre, bench.controls.en_fll, bench.controls.en_sspd,
            int(dut.lock.value))
    case.check("loop stopped by EN low in a refused write", held == (0, 0, 0, 0, 0),
               f"en_bias, pre, en_fll, en_sspd, lock = {held}")
    word = await bench.read(CTRL)
    status = await bench.status()
    run = await bench.run_state()
    case.check("N = 31 refused with pslverr and BAD_N, N = 20 kept, EN low",
               error == 1 and status["bad_n"] == 1 and word >> 8 & 0x1F == n and word & 1 == 0,
               f"pslverr {error}, CTRL {word:#06x}, {status}")
    case.check("RUN shows N = 20 and IDLE", run["n"] == n and run["state"] == IDLE, run)

    error = await bench.write(CTRL, ctrl_word(9, enable=1, start=1))
    await ClockCycles(dut.ref_clk, 100)
    await ReadOnly()
    run = await bench.run_state()
    case.check("N = 9 with START and EN starts nothing",
               error == 1 and run["state"] == IDLE and bench.controls.en_bias == 0 and len(bench.windows) == windows,
               f"pslverr {error}, {run}, en_bias {bench.controls.en_bias}, {len(bench.windows) - windows} windows")

    await bench.write(STATUS, 1 << 4)
    await lock_from_start(bench, n)
    await check_lock(bench, n, expected)
    check_controls(bench)
    case.save()


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def n_in_lock(dut):
    case = Case("n_in_lock")
    n, later = 20, 17
    bench, expected = await locked_bench(dut, case, n)
    windows = len(bench.windows)
    error = await bench.write(CTRL, ctrl_word(later, start=0))
    dropped = await bench.wait_for(lambda: not bench.locked() or bench.lol(), 300)
    case.check("N written in lock is accepted and the loop stays locked", error == 0 and dropped is None,
               f"pslverr {error}, LOCK dropped after {dropped} cycles")
    bits, ext = divider_code(n)
    program = sum(bit << index for index, bit in enumerate(bits))
    case.check("divider code stays for the running N", (bench.controls.p, bench.controls.ext) == (program, ext),
               f"p {bench.controls.p} ext {bench.controls.ext}")
    word = await bench.read(CTRL)
    run = await bench.run_state()
    case.check("CTRL holds the new N, RUN the running one, no search",
               word >> 8 & 0x1F == later and run["n"] == n and run["state"] == TRACK and len(bench.windows) == windows,
               f"CTRL {word:#06x}, {run}, {len(bench.windows) - windows} windows")

    moved = bench.expected(later)
    first, _ = await lock_from_start(bench, later)
    check_search(bench, later, bench.windows[first:], moved)
    lock_cycles = await check_lock(bench, later, moved)
    run = await bench.run_state()
    case.check("RUN shows the new N after START", run["n"] == later, run)
    check_controls(bench)
    case.save(band=bench.controls.b, before=expected.band, lock_cycles=lock_cycles)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(side=["inside", "outside"])
async def reach_limit(dut, side):
    # every band too slow, the fastest one counting just inside or just outside the reach
    case = Case(f"reach_limit[{side}]")
    n = 15
    goal = bandsearch.target_count(n, bandsearch.CHECK_WINDOW)
    reach = bandsearch.reach_counts(n)
    distance = reach if side == "inside" else reach + 2
    probe = Bench(dut, case, "tt")
    fastest = probe.tuning.frequency(0, probe.plant.vmid)
    # inside, the window holds just over a whole number of edges, so the count cannot gain one
    edges = goal - distance + (0.01 if side == "inside" else 0.5)
    scale = edges * 4 * F_REF / (bandsearch.CHECK_WINDOW * fastest)
    bench = Bench(dut, case, "tt", scale=scale)
    await bench.start()
    expected = bench.expected(n)
    outside = side == "outside"
    case.check(f"model counts band 0 {distance} below the target and sets CAL_ERR {int(outside)}",
               expected.count == goal - distance and expected.cal_err == outside, expected)
    case.check("a floored reach would refuse the inside case", outside or distance > goal * REACH_Q8 >> 8,
               f"distance {distance}, floored reach {goal * REACH_Q8 >> 8}")

    first, _ = await lock_from_start(bench, n)
    check_search(bench, n, bench.windows[first:], expected)
    status = await bench.status()
    if outside:
        case.check("CAL_ERR and band 16", status["cal_err"] == 1 and bench.controls.b == 16, status)
        await check_stopped(bench, cal_err=1, lol=0, cycles=100)
    else:
        read = bench.windows[-1]["count"] if bench.windows[first:] else None
        case.check("logic read band 0 exactly the reach below the target", read == goal - distance,
                   f"read {read}, target {goal}")
        run = await bench.run_state()
        case.check("band 0 kept, CAL_ERR clear, acquisition started",
                   status["cal_err"] == 0 and bench.controls.b == 0 and run["state"] in (ACQUIRE, TRACK)
                   and bench.controls.en_fll == 1, f"{status}, {run}")
    check_controls(bench)
    case.save(distance=distance, reach=reach, counts=[window["count"] for window in bench.windows[first:]])


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
async def ring_never_starts(dut):
    case = Case("ring_never_starts")
    n = 15
    bench = Bench(dut, case, "tt")
    bench.plant.dead = True
    await bench.start()
    first, _ = await lock_from_start(bench, n)
    windows = bench.windows[first:]
    counts = [window["count"] for window in windows]
    case.check("six windows, every count 0", len(windows) == 6 and counts == [0] * 6, counts)
    replay = bandsearch.search(bench.read_counts(windows), n)
    same = [(trial.band, trial.cycles) for trial in replay.trials] == \
        [(window["band"], window["cycles"]) for window in windows]
    case.check("windows follow the model run on the logic's counts, model sets CAL_ERR",
               same and replay.cal_err, replay)
    case.check("search ends within the usual search time", bench.calibration_cycles is not None
               and bench.calibration_cycles < 400, f"{bench.calibration_cycles} cycles")
    await check_stopped(bench, cal_err=1, lol=0, cycles=100)
    check_controls(bench)
    case.save(calibration_cycles=bench.calibration_cycles)


@cocotb.test(timeout_time=SIM_LIMIT_US, timeout_unit="us")
@cocotb.parametrize(corner=CORNERS)
async def trim_defaults(dut, corner):
    # no TRIM or DZ write: the search and the pump trim run on the reset values
    case = Case(f"trim_defaults[{corner}]")
    n = 16
    bench = Bench(dut, case, corner)
    await bench.start()
    word = await bench.read(TRIM)
    defaults = trim_word(loopmodel.TRIM_BASE, loopmodel.TRIM_SLOPE)
    case.check("TRIM reads the model's defaults", word == defaults, f"read {word:#06x}, expected {defaults:#06x}")
    expected = bench.expected(n)
    first = len(bench.windows)
    await bench.write(CTRL, ctrl_word(n))
    done = await bench.wait_for(bench.cal_done, LOCK_LIMIT)
    case.check("calibration ends", done is not None, f"no CAL_DONE in {LOCK_LIMIT} cycles")
    await ClockCycles(dut.ref_clk, 2)
    await ReadOnly()
    check_search(bench, n, bench.windows[first:], expected)
    lock_cycles = await check_lock(bench, n, expected, slope=loopmodel.TRIM_SLOPE, base=loopmodel.TRIM_BASE)
    check_controls(bench)
    case.save(corner=corner, band=bench.controls.b, trim=bench.controls.t, lock_cycles=lock_cycles)
