import json
import os
import sys
import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
# the project root goes first, because benches/model.py would hide the model package
sys.path[:0] = [str(ROOT), str(Path(__file__).resolve().parent), str(ROOT / "benches")]

from model import search as bandsearch  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from model.tuning import Tuning  # noqa: E402
from mmd import code as divider_code  # noqa: E402
from plant import F_REF, Controls, LoopPlant, Zones  # noqa: E402
from registers import (COUNT, CTRL, DZ, DZ_ACQUIRE, DZ_HOLD, STATUS, TRIM, TRIM_BASE,  # noqa: E402
                       ctrl_word, dz_word, status_fields, trim_word)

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

SEQUENCER_BIAS = 1
LOCK_LIMIT = 3000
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
        self.counter_clock = None
        self.counter_period = None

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

    # loop around the logic, one step a reference cycle
    async def run(self):
        dut = self.dut
        while True:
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
        state = int(self.dut.u_seq.state.value)
        if state == SEQUENCER_BIAS and self.state != SEQUENCER_BIAS:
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
        case.check(f"N = {n} refused, BAD_N set, N = 12 kept",
                   error == 1 and status["bad_n"] == 1 and word >> 8 & 0x1F == 12 and word & 0b111 == 1,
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
