"""Closed loop at 5.0 GHz (N = 20), every analog block as transistors.

The run starts near lock from preset codes and a preset vctrl, with the
reference placed so that the first sampling instant is 40 ps from a rising
zero crossing of the sampler's tap and the divider edge sits inside the hold
dead zone. Every control bit is static through 10 kohm to a rail, so no logic
acts during the run.

The characterisation picks the band by a binary search on the ring alone (the
ring and its four tap buffers) at vdd / 2, keeping the nearer of the two
bands around 5.0 GHz, and finds the vctrl for 5.0 GHz there by secant steps.
Open-loop runs of the whole deck (SSPD and helper disabled, filter preset by
.ic) then correct vctrl with the ring's gain until the ring is within 1e-4 of
5.0 GHz. The first of them places the reference from its ring, divider and
pulser timing, and each later one moves it by its own first error until the
first sample lands. The closed run lasts --settle plus --window
reference cycles, and every figure is taken over the window.

Phase error follows benches/waveforms.phase_errors: the sampling instant
(falling smp) minus the nearest rising zero crossing of tap1_p - tap1_n, so a
positive error is a ring that is early. Ring cycles are counted on the ring's
own stage-1 outputs, clk_out cycles at the far end of the fabric load, each in
windows placed half a period away from the counted edges.

Every run starts with uic from the .ic values. The operating point did not
converge with the behavioural stand-ins, and the ring bench meets the same
with the ring at ff_cold. With --standin BLOCK[,BLOCK] the named
blocks come from benches/behavioural/ instead, for bring-up only.
"""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import waveforms  # noqa: E402
from ngspice_run import SimulationError, run  # noqa: E402

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
T_VCO = 1 / F_TARGET

TRIM = 0b1000
DEAD_ZONE = 0b10
DIVIDER = {"p0": 0, "p1": 0, "p2": 1, "p3": 0, "ext": 0}

# trap steps over about 3.5 ps abort in the kit cells' input networks at tt, and 3 ps
# steps already abort on the fast process, whose edges are fastest
MAX_STEP = {"ff": 2e-12}
MAX_STEP_DEFAULT = 3e-12
EDGE = 20e-12
RING_TIME = 3e-9
RING_SKIP = 1e-9
RING_TOLERANCE = 3e-4
OPEN_TIME = 6.5e-9
OPEN_SKIP = 2e-9
OPEN_RUNS = 5
FREQUENCY_TOLERANCE = 1e-4
VCTRL_STEP = 0.03
TAP_NEXT_LOAD = 1e-15
HEADROOM = 0.15
PRE_REF_DELAY = 1e-9
PRESET_TOLERANCE = 2e-3
FIRST_EDGE_MIN = 0.2e-9

INITIAL_ERROR = 40e-12
INITIAL_LIMITS = (30e-12, 50e-12)
PLACEMENT_TOLERANCE = 5e-12
SLOPE_LIMITS = (0.25, 4.0)
SETTLE_CYCLES = 14
WINDOW_CYCLES = 20

LEAVES = ("ring", "tapbuf", "pulser", "sampler", "gmpump", "lockdet", "pfd", "fllpump",
          "lpf", "bias", "mmd", "outbuf")
PARENTS = {"ring": "ring.sp", "mmd": "mmd.sp"}
CHILDREN = {"ring": ("ringstage",), "mmd": ("div23", "divext")}
FILTER_NODE = "zero"
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RING_START = (1, 0, 0, 1, 1, 0, 0, 1)
CONTROL_BITS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "dz0", "dz1",
                "p0", "p1", "p2", "p3", "ext", "en_bias", "en_sspd", "en_fll", "pre", "kick")
STATUS = ("upd", "dnd", "inwin", "cnt")
VECTORS = ("ring_p", "ring_n", "tap1_p", "tap1_n", "smp", "ref", "fb", "up", "dn", "clk_far",
           "vctrl", "lpf_out", "supply")


def bit_levels(band, closed):
    """Static level (0 or 1) of every control bit of the analog top."""
    levels = {f"b{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"t{i}": (TRIM >> i) & 1 for i in range(4)})
    levels.update({"dz0": DEAD_ZONE & 1, "dz1": (DEAD_ZONE >> 1) & 1})
    levels.update(DIVIDER)
    levels.update({"en_bias": 1, "en_sspd": int(closed), "en_fll": int(closed),
                   "pre": 0, "kick": 0})
    return levels


def subcircuits(text):
    """Names of the subcircuits defined at the top level of a netlist."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


def drop_subcircuits(text, names):
    """The netlist without the top-level subcircuits named (lower case)."""
    kept = []
    skipping = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise ValueError("netlist ends inside a subcircuit")
    return "\n".join(kept) + "\n"


def secant_vctrl(points, target):
    """Next vctrl from the two last (vctrl, frequency) points, aiming at target Hz."""
    if len(points) < 2:
        raise ValueError("two points are needed")
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if (f1 - f0) * (v1 - v0) <= 0:
        raise ValueError(f"frequency does not rise with vctrl: {points}")
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0)


def reference_time(fb_edges, tap_rises, smp_delay, offset, earliest):
    """Time of the first reference edge at the top's ref input, and of its fb edge.

    The edge goes as near as it can to the first divider edge after earliest,
    so that the PFD sees both inside its dead zone, while the sampling instant
    (ref edge plus smp_delay) lands exactly offset away from a rising crossing
    of the sampler's tap. Of the two candidates (ring early or late by offset)
    the one nearer the divider edge is taken.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    tap_rises = np.asarray(tap_rises, dtype=float)
    later = fb_edges[fb_edges >= earliest]
    if later.size == 0:
        raise ValueError(f"no divider edge after {earliest:.4g} s")
    first = later[0]
    if tap_rises.size < 2:
        raise ValueError("fewer than two tap crossings")
    crossing = tap_rises[np.argmin(np.abs(tap_rises - (first + smp_delay)))]
    candidates = np.array([crossing + offset, crossing - offset]) - smp_delay
    candidates = candidates[candidates >= earliest]
    if candidates.size == 0:
        raise ValueError("no reference time after the earliest allowed")
    return float(candidates[np.argmin(np.abs(candidates - first))]), float(first)


def corrected_reference(trials, offset):
    """Next reference time from (reference time, first error) pairs of earlier runs.

    The target keeps the sign of the last error, so the run moves towards the
    nearer of the two placements. The step uses the slope of the error against
    the reference time from the last two runs, or 1 when there are not two
    usable runs, because the sampler's kick onto the tap moves the crossing
    with the reference edge.
    """
    if len(trials) < 1:
        raise ValueError("no earlier run to correct from")
    times = np.array([time for time, _ in trials], dtype=float)
    errors = np.array([error for _, error in trials], dtype=float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"unusable runs: {trials}")
    target = offset if errors[-1] >= 0 else -offset
    slope = 1.0
    if len(trials) >= 2 and abs(times[-1] - times[-2]) > 1e-12:
        measured = (errors[-1] - errors[-2]) / (times[-1] - times[-2])
        if SLOPE_LIMITS[0] <= measured <= SLOPE_LIMITS[1]:
            slope = measured
    return float(times[-1] + (target - errors[-1]) / slope)


def centred_windows(window_edges, edges, period):
    """Window edges moved to lie half a period away from the counted edges.

    Counting edges in windows that start at the reference is ambiguous when
    an edge falls on a window boundary. The windows are shifted by the median
    offset of the nearest edge plus half the period, so every edge sits mid
    way between boundaries while the loop holds its phase.
    """
    windows = np.asarray(window_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if windows.size < 2 or edges.size < 1:
        raise ValueError("windows or edges missing")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    index = np.clip(np.searchsorted(edges, windows), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(windows - before) <= np.abs(after - windows), before, after)
    offset = np.median(nearest - windows)
    return windows + offset + period / 2


class Bench:
    def __init__(self, standins):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.max_step = MAX_STEP.get(os.environ["SIGNOFF_PROCESS"], MAX_STEP_DEFAULT)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.standins = standins
        self.cpu = 0.0
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        netlist = drop_subcircuits(netlist, set(standins))
        self.netlist = self.folder / "cells_loop.spice"
        self.netlist.write_text(netlist)
        needed = [cell for block in LEAVES if block not in standins
                  for cell in CHILDREN.get(block, (block,))]
        missing = [cell for cell in needed if cell not in subcircuits(netlist)]
        if missing:
            raise ValueError(f"netlist has no {', '.join(missing)}")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for block, file in PARENTS.items():
            if block not in self.standins:
                lines.append(f".include {ROOT / 'circuits' / file}")
        for block in self.standins:
            lines.append(f".include {BENCHES / 'behavioural' / (block + '.sp')}")
        lines.append(f".include {ROOT / 'circuits' / 'jasfab_top.sp'}")
        return lines

    def deck(self, title, band, vctrl, ref_delay, closed, stop, data):
        vdd = self.vdd
        levels = bit_levels(band, closed)
        lines = [title] + self.includes()
        lines += [".option method=trap", "", "* supplies, the top alone on vdd",
                  "Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]

        lines += ["* reference through a kit inverter",
                  f"Vref_source ref_source 0 pulse({vdd} 0 {ref_delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                  f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
                  "xref_driver 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R", ""]

        lines.append("* static control bits")
        for name in CONTROL_BITS:
            rail = "vdd_bench" if levels[name] else "0"
            lines.append(f"R{name} {name} {rail} 10k")
        lines.append("")

        lines += ["xtop vdd 0 ref clk_out " + " ".join(CONTROL_BITS) + " " + " ".join(STATUS)
                  + " jasfab_top", ""]
        lines += ["* fabric clock tree", "Cfabric_near clk_out 0 {30f*wscale}",
                  "Rfabric clk_out clk_far {60*rspread}", "Cfabric_far clk_far 0 {120f*wscale}", ""]
        lines.append("* logic inputs on the status outputs")
        for name in STATUS:
            lines.append(f"xload_{name} 0 vdd_bench {name} {name}_load INVx2_ASAP7_75t_R")
        lines.append("")

        lines.append("* preset filter, fb at its idle level, and the ring out of its common-mode latch")
        lines.append(f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.lpf_out)={vctrl:.6f} "
                     f"v(xtop.xlpf.{FILTER_NODE})={vctrl:.6f} v(xtop.fb)={vdd:.3f}")
        if "ring" not in self.standins:
            lines.append(".ic " + " ".join(f"v(xtop.ring_{node})={level * vdd:.3f}"
                                           for node, level in zip(RING_NODES, RING_START)))
        lines.append("")

        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {stop:.6e} 0 {self.max_step:.3e} uic",
                  "let ring_p = v(xtop.ring_p1)", "let ring_n = v(xtop.ring_n1)",
                  "let tap1_p = v(xtop.tap1_p)", "let tap1_n = v(xtop.tap1_n)",
                  "let smp = v(xtop.smp)", "let ref = v(ref)", "let fb = v(xtop.fb)",
                  "let up = v(xtop.up)", "let dn = v(xtop.dn)", "let clk_far = v(clk_far)",
                  "let vctrl = v(xtop.vctrl)", "let lpf_out = v(xtop.lpf_out)",
                  "let supply = i(vdd)",
                  f"wrdata {data} " + " ".join(VECTORS), ".endc", ".end", ""]
        return "\n".join(lines)

    def execute(self, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run(deck, deck.with_suffix(".log"))
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu += seconds
        print(f"{deck.stem}: {seconds:.0f} s CPU", file=sys.stderr)

    def simulate(self, name, **settings):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        deck.write_text(self.deck(f"* jasfab loop, {name}", data=data, **settings))
        self.execute(deck)
        return waveforms.read_wrdata(data, VECTORS)

    def ring_rises(self, wave):
        return waveforms.crossings(wave["time"], wave["ring_p"] - wave["ring_n"], 0.0, "rise")

    def tap_rises(self, wave):
        return waveforms.crossings(wave["time"], wave["tap1_p"] - wave["tap1_n"], 0.0, "rise")

    def ring_deck(self, band, vctrl, data):
        vdd = self.vdd
        lines = [f"* jasfab loop, ring alone in band {band}"] + self.includes()[:-1]
        lines += [".option method=trap", "Vdd vdd 0 {vdd}", f"Vtune tune 0 {vctrl:.6f}",
                  "Rtune tune vctrl {10k*rspread}", "Cvctrl vctrl 0 {5f*wscale}", "Rkick kick 0 10k"]
        for bit in range(5):
            rail = "vdd" if (band >> bit) & 1 else "0"
            lines.append(f"Rb{bit} b{bit} {rail} 10k")
        lines.append("xring vdd 0 vctrl b0 b1 b2 b3 b4 kick ring_p1 ring_n1 ring_p2 ring_n2 "
                     "ring_p3 ring_n3 ring_p4 ring_n4 ring")
        for stage in range(1, 5):
            lines.append(f"xtap{stage} vdd 0 ring_p{stage} ring_n{stage} "
                         f"tap{stage}_p tap{stage}_n tapbuf")
            for side in "pn":
                lines.append(f"Ctap{stage}_{side} tap{stage}_{side} 0 "
                             f"{{{(2e-15 + TAP_NEXT_LOAD) * 1e15:g}f*wscale}}")
        levels = [(band >> bit) & 1 for bit in range(5)]
        lines.append(f".ic v(vctrl)={vctrl:.6f} " + " ".join(
            f"v(b{bit})={level * vdd:.3f}" for bit, level in enumerate(levels)))
        if "ring" not in self.standins:
            lines.append(".ic " + " ".join(f"v(ring_{node})={level * vdd:.3f}"
                                           for node, level in zip(RING_NODES, RING_START)))
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {RING_TIME:.6e} 0 {self.max_step:.3e} uic",
                  f"wrdata {data} v(ring_p1) v(ring_n1)", ".endc", ".end", ""]
        return "\n".join(lines)

    def ring_frequency(self, band, vctrl):
        name = f"ring_b{band}_{vctrl * 1e3:.1f}mv"
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        deck.write_text(self.ring_deck(band, vctrl, data))
        self.execute(deck)
        wave = waveforms.read_wrdata(data, ["ring_p1", "ring_n1"])
        rises = waveforms.crossings(wave["time"], wave["ring_p1"] - wave["ring_n1"], 0.0, "rise")
        rises = rises[rises >= RING_SKIP]
        if rises.size < 3:
            raise ValueError(f"ring gives {rises.size} crossings in {name}")
        frequency = (rises.size - 1) / (rises[-1] - rises[0])
        print(f"{name}: {frequency / 1e9:.5f} GHz", file=sys.stderr)
        return frequency

    def choose_band(self):
        """Band whose frequency at vdd / 2 is nearest F_TARGET, by binary search."""
        middle = self.vdd / 2
        low, high = 0, 31
        found = {}
        while low < high:
            band = (low + high + 1) // 2
            found[band] = self.ring_frequency(band, middle)
            if found[band] >= F_TARGET:
                low = band
            else:
                high = band - 1
        for band in (low, low + 1):
            if band <= 31 and band not in found:
                found[band] = self.ring_frequency(band, middle)
        candidates = [band for band in (low, low + 1) if band <= 31]
        return min(candidates, key=lambda band: abs(found[band] - F_TARGET)), found

    def characterise(self):
        """Band, vctrl, reference source delay and first reference edge for the closed run."""
        band, found = self.choose_band()
        middle = self.vdd / 2
        points = [(middle, found[band])]
        vctrl = middle + (VCTRL_STEP if found[band] < F_TARGET else -VCTRL_STEP)
        for attempt in range(OPEN_RUNS + 2):
            self.check_window(band, vctrl)
            points.append((vctrl, self.ring_frequency(band, vctrl)))
            if abs(points[-1][1] / F_TARGET - 1) < RING_TOLERANCE:
                break
            vctrl = secant_vctrl(points, F_TARGET)
        else:
            raise ValueError(f"ring alone does not reach {F_TARGET / 1e9} GHz in band {band}: "
                             f"{points}")
        (v0, f0), (v1, f1) = points[-2], points[-1]
        gain = (f1 - f0) / (v1 - v0)
        print(f"band {band}, ring alone {vctrl:.5f} V, gain {gain / 1e9:.3f} GHz/V",
              file=sys.stderr)

        # place once from the early-reference run, then correct by each run's own first
        # error, because the sampler's kick moves the tap crossing with the reference edge
        # and a fresh placement from the moved crossing can flip between the two signs
        source_delay = PRE_REF_DELAY
        placed = None
        trials = []
        for attempt in range(OPEN_RUNS):
            self.check_window(band, vctrl)
            wave = self.simulate(f"open{attempt}", band=band, vctrl=vctrl,
                                 ref_delay=source_delay, closed=False, stop=OPEN_TIME)
            settled = wave["time"] >= OPEN_SKIP
            drift = np.max(np.abs(wave["vctrl"][settled] - vctrl))
            if drift > PRESET_TOLERANCE:
                raise ValueError(f"vctrl moved {drift * 1e3:.1f} mV from its preset in open{attempt}")
            rises = self.ring_rises(wave)
            rises = rises[rises >= OPEN_SKIP]
            if rises.size < 3:
                raise ValueError(f"ring gives {rises.size} crossings in open{attempt}")
            frequency = (rises.size - 1) / (rises[-1] - rises[0])
            on_frequency = abs(frequency / F_TARGET - 1) < FREQUENCY_TOLERANCE
            print(f"open{attempt}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz", file=sys.stderr)

            if placed is not None:
                first = self.first_error(wave, placed)
                print(f"open{attempt}: first sample {first * 1e12:.1f} ps from the tap crossing",
                      file=sys.stderr)
                if on_frequency and abs(abs(first) - INITIAL_ERROR) <= PLACEMENT_TOLERANCE:
                    return band, vctrl, source_delay, placed
                trials.append((placed, first))
            if not on_frequency:
                vctrl += (F_TARGET - frequency) / gain
            if placed is None:
                source_delay, placed = self.place_reference(wave, source_delay)
            else:
                driver_delay = placed - source_delay
                placed = corrected_reference(trials, INITIAL_ERROR)
                source_delay = placed - driver_delay
                self.check_placement(wave, placed)
        raise ValueError(f"no open-loop run within {FREQUENCY_TOLERANCE:.0e} of {F_TARGET / 1e9} GHz "
                         f"with the first sample placed, after {OPEN_RUNS} runs")

    def first_error(self, wave, ref_time):
        t = wave["time"]
        smp_falls = waveforms.crossings(t, wave["smp"], self.vdd / 2, "fall")
        samples = smp_falls[smp_falls > ref_time]
        if samples.size < 1:
            raise ValueError("no sampling instant after the reference edge")
        return waveforms.phase_errors(samples[:1], t, wave["tap1_p"] - wave["tap1_n"])[0]

    def check_placement(self, wave, ref_time):
        fb_rises = waveforms.crossings(wave["time"], wave["fb"], self.vdd / 2, "rise")
        if fb_rises.size < 1:
            raise ValueError("no divider edge in the open-loop run")
        fb_time = fb_rises[np.argmin(np.abs(fb_rises - ref_time))]
        print(f"ref moved to {ref_time * 1e9:.4f} ns ({(ref_time - fb_time) * 1e12:.1f} ps from fb)",
              file=sys.stderr)
        if ref_time < FIRST_EDGE_MIN or abs(ref_time - fb_time) > T_VCO:
            raise ValueError(f"reference at {ref_time * 1e9:.4f} ns is not near a divider edge")

    def check_window(self, band, vctrl):
        if not HEADROOM <= vctrl <= self.vdd - HEADROOM:
            raise ValueError(f"vctrl {vctrl:.4f} V for {F_TARGET / 1e9} GHz in band {band} "
                             f"is outside the window {HEADROOM} to {self.vdd - HEADROOM} V")

    def place_reference(self, wave, source_delay):
        """Source delay and first edge time of the reference, from an open-loop run."""
        t = wave["time"]
        half = self.vdd / 2
        ref_rises = waveforms.crossings(t, wave["ref"], half, "rise")
        smp_falls = waveforms.crossings(t, wave["smp"], half, "fall")
        fb_rises = waveforms.crossings(t, wave["fb"], half, "rise")
        if ref_rises.size < 1:
            raise ValueError("no reference edge in the open-loop run")
        driver_delay = ref_rises[0] - source_delay
        following = smp_falls[np.searchsorted(smp_falls, ref_rises[0]):]
        if following.size < 1:
            raise ValueError("no sampling instant after the reference edge")
        smp_delay = following[0] - ref_rises[0]
        if not 0 < smp_delay < T_REF / 2:
            raise ValueError(f"sampling instant {smp_delay * 1e12:.1f} ps after the reference edge")
        earliest = max(FIRST_EDGE_MIN, driver_delay + EDGE)
        ref_time, fb_time = reference_time(fb_rises, self.tap_rises(wave), smp_delay,
                                           INITIAL_ERROR, earliest)
        print(f"driver {driver_delay * 1e12:.1f} ps, smp {smp_delay * 1e12:.1f} ps after ref, "
              f"first fb {fb_time * 1e9:.4f} ns, ref at {ref_time * 1e9:.4f} ns "
              f"({(ref_time - fb_time) * 1e12:.1f} ps from fb)", file=sys.stderr)
        return ref_time - driver_delay, ref_time

    def measure(self, wave, ref_time, window_cycles):
        t = wave["time"]
        half = self.vdd / 2
        vdiff = wave["tap1_p"] - wave["tap1_n"]
        ref_rises = waveforms.crossings(t, wave["ref"], half, "rise")
        ref_rises = ref_rises[ref_rises >= ref_time - T_VCO]
        if ref_rises.size < window_cycles + 1:
            raise ValueError(f"{ref_rises.size} reference edges, needs {window_cycles + 1}")
        smp_falls = waveforms.crossings(t, wave["smp"], half, "fall")
        samples = smp_falls[smp_falls > ref_rises[0]]
        samples = samples[samples < ref_rises[-1]]
        errors = waveforms.phase_errors(samples, t, vdiff)

        start, end = ref_rises[-window_cycles - 1], ref_rises[-1]
        inside = (samples >= start) & (samples < end)
        if np.count_nonzero(inside) != window_cycles:
            raise ValueError(f"{np.count_nonzero(inside)} samples in the window, "
                             f"expected {window_cycles}")
        windows = ref_rises[-window_cycles - 1:]

        ring = self.ring_rises(wave)
        ring_windows = centred_windows(windows, ring, T_VCO)
        clock = waveforms.full_swing_edges(t, wave["clk_far"], 0.1 * self.vdd, 0.9 * self.vdd)
        clock_windows = centred_windows(windows, clock, T_VCO)
        if max(ring_windows[-1], clock_windows[-1]) > t[-1]:
            raise ValueError("the last count window runs past the record")
        ring_errors = waveforms.count_errors(ring_windows, ring, N)
        clock_errors = waveforms.count_errors(clock_windows, clock, N)

        part = (t >= start) & (t <= end)
        pulses = (waveforms.pulse_count(t[part], wave["up"][part], half, 1e-12)
                  + waveforms.pulse_count(t[part], wave["dn"][part], half, 1e-12))
        power = waveforms.average_power(t, wave["supply"], self.vdd, start, end)

        with open(self.folder / "phase_error.csv", "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["cycle", "time_ns", "error_ps", "vctrl_v", "window"])
            for cycle, (sample, error) in enumerate(zip(samples, errors)):
                writer.writerow([cycle, f"{sample * 1e9:.5f}", f"{error * 1e12:.3f}",
                                 f"{np.interp(sample, t, wave['vctrl']):.5f}",
                                 int(start <= sample < end)])

        print(f"ring count errors {ring_errors}, clk_out count errors {clock_errors}",
              file=sys.stderr)
        return {
            "settled_error_ps": waveforms.settled_error(errors[inside]) * 1e12,
            "count_errors": ring_errors + clock_errors,
            "helper_pulses": pulses,
            "power_mw": power * 1e3,
            "initial_error_ps": errors[0] * 1e12,
        }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks taken from benches/behavioural/")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES,
                        help="reference cycles before the window, for bring-up runs")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES,
                        help="reference cycles in the window, for bring-up runs")
    options = parser.parse_args()
    standins = [name for name in options.standin.split(",") if name]
    if "all" in standins:
        standins = list(LEAVES)
    unknown = set(standins) - set(LEAVES)
    if unknown:
        raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}")

    bench = Bench(standins)
    band, vctrl, source_delay, ref_time = bench.characterise()
    stop = ref_time + (options.settle + options.window) * T_REF + T_REF / 2
    wave = bench.simulate("closed", band=band, vctrl=vctrl, ref_delay=source_delay,
                          closed=True, stop=stop)
    figures = bench.measure(wave, ref_time, options.window)
    print(f"vctrl preset {vctrl:.5f} V, band {band}, CPU {bench.cpu:.0f} s", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    initial = abs(figures["initial_error_ps"]) * 1e-12
    if not INITIAL_LIMITS[0] <= initial <= INITIAL_LIMITS[1]:
        print(f"initial error {initial * 1e12:.1f} ps is outside "
              f"{INITIAL_LIMITS[0] * 1e12:.0f} to {INITIAL_LIMITS[1] * 1e12:.0f} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
