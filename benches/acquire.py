import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import waveforms  # noqa: E402
from loop import CHILDREN, LEAVES, PARENTS, ring_start, subcircuits  # noqa: E402
from model import loop as model_loop  # noqa: E402
from ngspice_run import SimulationError, run  # noqa: E402

N = 10
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
DIVIDER = {"p0": 0, "p1": 1, "p2": 0, "p3": 0, "ext": 1}
TRIM = 15
DEAD_ZONE = 0b00
QUIET_CYCLES = 32

EDGE = 20e-12
BIT_RESISTANCE = 2e3
STATUS_LOAD = 0.5e-15
MAX_STEP = {"ff": 2e-12}
MAX_STEP_DEFAULT = 3e-12
REF_DELAY = 2e-9

# open runs of the top read the ring after its start from the common-mode latch
OPEN_TIME = 3.5e-9
OPEN_SKIP = 1e-9
BAND_RATIO = 1.05
BAND_RUNS = 8

# ACQUIRE from vmid: the preset holds vmid while the bias starts, as in the sequencer's BIAS
# state, then the helper runs long enough for C1 to settle onto vctrl, and the last 50 cycles
# are taken as the settled state
PRESET_TIME = 10e-9
ACQUIRE_TIME = 0.8e-6
SETTLED_CYCLES = 50

CONTROL_BITS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "dz0", "dz1",
                "p0", "p1", "p2", "p3", "ext", "en_bias", "en_sspd", "en_fll", "pre", "kick")
STATUS = ("upd", "dnd", "inwin", "cnt")
PROBES = {"ref": "v(ref)", "fb": "v(xtop.fb)", "upd": "v(upd)", "dnd": "v(dnd)",
          "up": "v(xtop.up)", "dn": "v(xtop.dn)", "vctrl": "v(xtop.vctrl)",
          "zero": "v(xtop.xlpf.zero)"}
OPEN_PROBES = {"ring_p": "v(xtop.ring_p1)", "ring_n": "v(xtop.ring_n1)"}


def levels(band, helper, preset):
    """Level (0 or 1) of every control bit, as the logic holds them around ACQUIRE."""
    bits = {f"b{i}": (band >> i) & 1 for i in range(5)}
    bits.update({f"t{i}": (TRIM >> i) & 1 for i in range(4)})
    bits.update({"dz0": DEAD_ZONE & 1, "dz1": (DEAD_ZONE >> 1) & 1})
    bits.update(DIVIDER)
    bits.update({"en_bias": 1, "en_sspd": 0, "en_fll": int(helper), "pre": int(preset),
                 "kick": 0})
    return bits


def reported_cycles(ref_rises, report_rises, period=T_REF):
    """Whether each reference cycle, centred on its ref edge, holds a report."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    if ref_rises.size < 1:
        raise ValueError("no reference edge")
    edges = np.concatenate((ref_rises - period / 2, [ref_rises[-1] + period / 2]))
    counts = waveforms.count_per_window(edges, np.sort(np.asarray(report_rises, dtype=float)))
    return counts > 0


def longest_quiet(reported):
    """Longest run of consecutive cycles without a report."""
    longest = length = 0
    for flag in reported:
        length = 0 if flag else length + 1
        longest = max(longest, length)
    return longest


def first_quiet(reported, cycles=QUIET_CYCLES):
    """Index of the cycle that completes the first run of `cycles` quiet cycles, or -1."""
    length = 0
    for index, flag in enumerate(reported):
        length = 0 if flag else length + 1
        if length >= cycles:
            return index
    return -1


def offsets(ref_rises, fb_rises):
    """fb - ref at each ref edge, from the nearest fb edge."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if fb_rises.size < 2:
        raise ValueError("fewer than two divider edges")
    index = np.clip(np.searchsorted(fb_rises, ref_rises), 1, fb_rises.size - 1)
    before, after = fb_rises[index - 1], fb_rises[index]
    nearest = np.where(np.abs(before - ref_rises) <= np.abs(after - ref_rises), before, after)
    return nearest - ref_rises


def judge(wave, vdd, start, stop, window):
    """Reports a cycle from start to stop, the last `window` cycles taken as settled."""
    t = wave["time"]
    ref = waveforms.crossings(t, wave["ref"], vdd / 2, "rise")
    ref = ref[(ref >= start) & (ref <= stop - T_REF / 2)]
    fb = waveforms.crossings(t, wave["fb"], vdd / 2, "rise")
    reports = np.concatenate([waveforms.crossings(t, wave[name], vdd / 2, "rise")
                              for name in ("upd", "dnd")])
    reported = reported_cycles(ref, reports)
    if not QUIET_CYCLES <= window <= ref.size:
        raise ValueError(f"a settled window of {window} cycles in a run of {ref.size}, against the "
                         f"{QUIET_CYCLES} that the hand-over needs")
    settled = np.arange(ref.size) >= ref.size - window
    handover = first_quiet(reported)
    offset = offsets(ref, fb)
    end = t >= ref[settled][0]
    return {
        "quiet": longest_quiet(reported[settled]),
        "reports": int(np.count_nonzero(reported[settled])),
        "cycles": int(np.count_nonzero(settled)),
        "handover_us": (ref[handover] + T_REF / 2 - start) * 1e6 if handover >= 0 else np.inf,
        "offset_ps": float(np.mean(offset[settled])) * 1e12,
        "drift_ps": float(offset[settled][-1] - offset[settled][0]) * 1e12,
        "vctrl_v": float(wave["vctrl"][-1]),
        "c1_mv": float(np.max(np.abs(wave["vctrl"][end] - wave["zero"][end]))) * 1e3,
        "reported": reported,
    }


def bands(measure):
    """The two bands about the target at vmid (faster one, slower one) and their frequencies.

    measure(band) gives a band's frequency at vmid. A band step changes the
    frequency by about BAND_RATIO, so the search starts from band 16 and
    steps from there on its own readings.
    """
    found = {}
    band = 16
    for _ in range(BAND_RUNS):
        if band not in found:
            found[band] = measure(band)
        if band + 1 in found and found[band] >= F_TARGET > found[band + 1]:
            return band, band + 1, found
        if band - 1 in found and found[band - 1] >= F_TARGET > found[band]:
            return band - 1, band, found
        step = int(round(np.log(found[band] / F_TARGET) / np.log(BAND_RATIO)))
        if step == 0:
            step = 1 if found[band] >= F_TARGET else -1
        band = int(np.clip(band + step, 0, 31))
        if band in found:
            band = int(np.clip(band + (1 if found[band] >= F_TARGET else -1), 0, 31))
    raise ValueError(f"no band pair brackets {F_TARGET / 1e9} GHz at vmid: {found}")


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.max_step = MAX_STEP.get(os.environ["SIGNOFF_PROCESS"], MAX_STEP_DEFAULT)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vmid = model_loop.VMID_FRACTION * self.vdd
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.cells = subcircuits(self.netlist.read_text())

    def need(self, cells):
        missing = [cell for cell in cells if cell.lower() not in self.cells]
        if missing:
            raise ValueError(f"netlist has no {', '.join(missing)}")

    def top_deck(self, title, band, stop, probes, data, start=None):
        """The whole top on transistors from the vmid preset, held as the logic holds it, the
        preset released and the helper enabled at start."""
        vdd = self.vdd
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'circuits' / file}" for file in PARENTS.values()]
        lines += [f".include {ROOT / 'circuits' / 'jasfab_top.sp'}", ".option method=trap klu", ""]
        lines += ["* supplies, the top alone on vdd", "Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}",
                  ""]
        lines += ["* reference through a kit buffer",
                  f"Vref_source ref_source 0 pulse(0 {vdd} {REF_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} "
                  f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
                  "xref_driver 0 vdd_bench ref_source ref BUFx2_ASAP7_75t_R", ""]

        lines.append("* control bits from the logic, pre and en_fll switched at the start of ACQUIRE")
        before = levels(band, helper=False, preset=True)
        after = levels(band, helper=True, preset=False)
        for name in CONTROL_BITS:
            if start is not None and before[name] != after[name]:
                low, high = before[name] * vdd, after[name] * vdd
                lines.append(f"V{name} {name}_source 0 pwl(0 {low} {start:.6e} {low} "
                             f"{start + EDGE:.6e} {high})")
            else:
                lines.append(f"V{name} {name}_source 0 {before[name] * vdd}")
            lines.append(f"R{name} {name} {name}_source {BIT_RESISTANCE:g}")
        lines.append("")

        lines += ["xtop vdd 0 ref clk_out " + " ".join(CONTROL_BITS) + " " + " ".join(STATUS)
                  + " jasfab_top", ""]
        lines += ["* fabric clock tree", "Cfabric_near clk_out 0 {30f*wscale}",
                  "Rfabric clk_out clk_far {60*rspread}", "Cfabric_far clk_far 0 {120f*wscale}", ""]
        lines.append("* logic inputs on the status outputs")
        lines += [f"Cload_{name} {name} 0 {STATUS_LOAD * 1e15:g}f" for name in STATUS]
        lines.append("")

        lines.append("* filter preset at vmid, fb at its idle level, ring out of its common-mode latch")
        lines.append(f".ic v(xtop.vctrl)={self.vmid:.6f} v(xtop.lpf_out)={self.vmid:.6f} "
                     f"v(xtop.xlpf.zero)={self.vmid:.6f} v(xtop.fb)={vdd:.3f}")
        lines.append(ring_start("xtop.", band, vdd))
        lines += ["", ".save " + " ".join(probes.values()),
                  ".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {stop:.6e} 0 {self.max_step:.3e} uic"]
        lines += [f"let {name} = {probe}" for name, probe in probes.items()]
        lines += [f"wrdata {data} " + " ".join(probes), ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, text, probes):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        if data.exists():
            data.unlink()
        deck.write_text(text(data))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run(deck, deck.with_suffix(".log"))
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"{name}: {seconds:.0f} s CPU", file=sys.stderr)
        return waveforms.read_wrdata(data, list(probes))

    def open_run(self, band):
        """Ring frequency of the top at the vmid preset, helper off."""
        name = f"open_b{band}"
        wave = self.simulate(name, lambda data: self.top_deck(
            f"* jasfab acquire, {name}", band, OPEN_TIME, OPEN_PROBES, data),
            OPEN_PROBES)
        t = wave["time"]
        rises = waveforms.crossings(t, wave["ring_p"] - wave["ring_n"], 0.0, "rise")
        frequency = waveforms.edge_frequency(rises[rises >= OPEN_SKIP])
        print(f"{name}: {frequency / 1e9:.5f} GHz at vmid", file=sys.stderr)
        return frequency

    def cold(self, band):
        self.need([cell for block in LEAVES for cell in CHILDREN.get(block, (block,))])
        stop = PRESET_TIME + ACQUIRE_TIME
        name = f"cold_b{band}"
        wave = self.simulate(name, lambda data: self.top_deck(
            f"* jasfab acquire, {name}", band, stop, PROBES, data, start=PRESET_TIME),
            PROBES)
        return judge(wave, self.vdd, PRESET_TIME + T_REF / 2, stop, SETTLED_CYCLES)


def describe(name, result):
    flags = "".join("x" if flag else "." for flag in result["reported"])
    print(f"{name}: longest quiet run {result['quiet']} of the {result['cycles']} settled cycles "
          f"({result['reports']} reported), first {QUIET_CYCLES} quiet cycles at "
          f"{result['handover_us']:.3f} us, fb - ref {result['offset_ps']:.1f} ps (moving "
          f"{result['drift_ps']:+.2f} ps over the settled cycles), vctrl {result['vctrl_v']:.5f} V, "
          f"C1 within {result['c1_mv']:.2f} mV\n{name} reports a cycle: {flags}", file=sys.stderr)


def print_figures(results):
    """Each side's figures, then the worst of the sides; a missing hand-over prints the run's
    length, which fails the limit."""
    for side, result in results.items():
        print(f"quiet_cycles_{side} = {result['quiet']}")
        handover = result["handover_us"]
        print(f"handover_{side}_us = "
              f"{handover if np.isfinite(handover) else ACQUIRE_TIME * 1e6:.4g}")
    worst = min(results.values(), key=lambda result: result["quiet"])
    latest = max(result["handover_us"] for result in results.values())
    print(f"quiet_cycles = {worst['quiet']}")
    print(f"handover_us = {latest if np.isfinite(latest) else ACQUIRE_TIME * 1e6:.4g}")


def main():
    sides = os.environ.get("ACQUIRE_SIDES", "dn,up").split(",")
    started = cpu_seconds()
    bench = Bench()
    fast, slow, _ = bands(bench.open_run)
    # from the faster band the ring runs early and the helper comes in on dn, from the slower on up
    chosen = {"dn": fast, "up": slow}
    print(f"bands {fast} (dn side) and {slow} (up side) about {F_TARGET / 1e9} GHz at vmid",
          file=sys.stderr)
    results = {side: bench.cold(chosen[side]) for side in sides}
    for side, result in results.items():
        describe(f"{side} side, band {chosen[side]}", result)
    print_figures(results)
    print(f"acquire bench CPU: {cpu_seconds() - started:.0f} s", file=sys.stderr)


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_SELF).ru_utime
            + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as exc:
        print(f"acquire: {exc}", file=sys.stderr)
        sys.exit(1)
