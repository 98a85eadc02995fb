"""Ring oscillator tuning bench.

The deck is benches/ring_tuning.sp. The ring drives four tap buffers, each
output carrying the 2 fF tap net, vctrl comes through the filter's 10 kohm
output resistor, the band bits through 10 kohm, and kick from a kit INVx2 fed
with 20 ps edges. Every run starts from .ic with the ring already running.

Each band is one transient in which vctrl steps through seven levels from
0.15 V to vdd - 0.15 V, or through the two window ends alone. A level is held
until vctrl has settled and then for two more periods, and its frequency is
taken from the last full period of the buffered sampler tap (v(s_p) -
v(s_n)), over which vctrl must stay within 1 mV of the level. The first level
is held at least 0.6 ns, because the bank nodes of switched-off bits settle
for about half a nanosecond after the start.

The rows need each band at the window ends alone. With nominal wire loads the
end bands and the three bands around the one predicted to hold 5 GHz run
through all seven levels, for the fine-tuning figures and the vctrl
capacitance, and the other bands run at the window ends. RING_FULL_TABLE=1
in the environment runs every band through all seven levels, for the tuning
tables of the documents. The runs with wire loads other than 1 (the
ring_*_wire2x rows) measure every band at the window ends alone and print no
fine-tuning figures.

The end bands run first, at the lowest level alone and then through the
staircase with long holds. They give the settling time of vctrl after each
step, its time constant and the fastest period at the corner. The other bands
take their holds and time step from them, so every corner costs about the
same number of time points.

Range and overlap use each band's lowest and highest frequency inside the
window, with the overlap rule of benches/ringtable.py. Pairs are counted when
either band reaches into 2.5 to 5.0 GHz. vctrl_cap_ff is the largest
capacitance that the ring's vctrl input adds to the node, from the time
constant of vctrl after each step of the runs through every level.

kick_start_ok is 1 when the ring, started from the common-mode latch with
kick high for 0.3 ns and again for 4 ns (one reference cycle, as the logic
holds it), runs within 2 % of its swept frequency, measured from its first
full-swing cycle. A second run from the same state with kick low
throughout shows whether the latch holds, and is logged on stderr.
"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import ringtable  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_tuning.sp"
RING = ROOT / "circuits" / "ring.sp"

BANDS = 32
POINTS = 7
VCTRL_MARGIN = 0.15
VCTRL_TOLERANCE = 1e-3
MEASURE_PERIODS = 1
START_PERIODS = 1
# The bank nodes of switched-off bits start at their stage output (ring_tuning.sp) and then settle
# in about half a nanosecond, against 10 ns from 0 V. The first level is held at least this long.
START_TIME = 0.6e-9
STEPS_PER_PERIOD = 55
FULL_TABLE = "RING_FULL_TABLE"
TARGET = 5.0e9
EDGE = 20e-12
SETTLE_MARGIN = 1.15
SWEEP_MARGIN = 1.05
TUNE_RESISTOR = 10e3
STATED_VCTRL = 5e-15
KICK_TOLERANCE = 0.02
KICK_WIDTHS = (0.3e-9, 4e-9)
KICK_PERIODS = 3
LATCH_SWING = 0.1
VECTORS = ["v(s_p)", "v(s_n)", "v(vctrl)"]

# shortest and longest plausible periods of the end bands over every corner
END_PERIODS = {0: (90e-12, 320e-12), BANDS - 1: (280e-12, 1300e-12)}
# vctrl settles with at most 12 kohm and 16 fF (ss_hot, wire loads doubled)
END_TIME_CONSTANT = 0.2e-9
END_STEP_CEILING = 4e-12
# most that a band's frequency rises across the window
END_RANGE = 1.5
POWER_CYCLES = 6

# The step is also held under a 25th of the fastest period at the corner (3.9 ps at ff_cold),
# because the error follows the step and not the period. Band 31 at ff_cold read 0.06 % slow
# with 3.9 ps, 0.1 % with 5 ps and 0.2 % with 6.8 ps (a 50th of its period), where 6.8 ps also
# scattered it by 0.3 % from period to period.
FASTEST_SHARE = 25


def deck_text(header, netlist, runs, title):
    """The deck file with the run's includes and one control section for every run."""
    lines = DECK.read_text().splitlines()
    includes = {"header.spice": header, "cells.spice": netlist, "../circuits/ring.sp": RING}
    text = [title]
    skipping = False
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1] in includes:
            line = f".include {includes[words[1]]}"
        if line.strip() == ".control":
            skipping = True
            text += control(runs)
        if not skipping:
            text.append(line)
        if line.strip() == ".endc":
            skipping = False
    return "\n".join(text) + "\n"


def control(runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for run in runs:
        for name, value in run["params"].items():
            lines.append(f"alterparam {name} = {value:.6g}")
        lines.append("reset")
        if "pwl" in run:
            values = " ".join(f"{time:.6g} {level:.6g}" for time, level in run["pwl"])
            lines.append(f"alter @vtune[pwl] = [ {values} ]")
        lines += [
            f"tran {run['step']:.4g} {run['stop']:.6g} 0 {run['step']:.4g} uic",
            f"wrdata {run['file']} {' '.join(run['vectors'])}",
            "destroy all",
        ]
    lines += ["quit", ".endc"]
    return lines


def bits(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(5)}


def staircase(levels, holds):
    """PWL points of a vctrl staircase and the time at which each level starts.

    The last PWL point lies a hold beyond the end of the run, so that the run
    ends on no breakpoint.
    """
    points = [(0.0, levels[0])]
    edges = [0.0]
    for previous, level, hold in zip(levels, levels[1:], holds):
        edges.append(edges[-1] + hold)
        points += [(edges[-1], previous), (edges[-1] + EDGE, level)]
    edges.append(edges[-1] + holds[-1])
    points.append((edges[-1] + holds[-1], levels[-1]))
    return points, edges


def start_hold(period):
    return max(START_TIME, START_PERIODS * period) + (MEASURE_PERIODS + 1) * period


def band_run(band, levels, holds, step, vdd):
    pwl, edges = staircase(levels, holds)
    return {"band": band, "levels": list(levels), "edges": edges, "step": step,
            "stop": edges[-1], "pwl": pwl, "file": f"band{band:02d}.txt", "vectors": VECTORS,
            "params": {**bits(band), "vtune": levels[0], "kicklevel": vdd, "latched": 0}}


class Bench:
    def __init__(self, folder, header, netlist, vdd, processes=2):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.processes = processes

    def simulate(self, decks):
        """Write and run decks, `processes` ngspice runs at a time.

        Each run's data file is deleted first, so that no file from an
        earlier run can be read.
        """
        paths = []
        for name, runs in decks.items():
            for run in runs:
                (self.folder / run["file"]).unlink(missing_ok=True)
            path = self.folder / f"{name}.sp"
            path.write_text(deck_text(self.header, self.netlist, runs, f"ring {name}"))
            paths.append(path)
        with ThreadPoolExecutor(max_workers=self.processes) as pool:
            list(pool.map(lambda path: ngspice_run.run(path, path.with_suffix(".log")), paths))

    def read(self, run, names=("s_p", "s_n", "vctrl")):
        return waveforms.read_wrdata(self.folder / run["file"], list(names))

    def curve(self, run):
        """Frequency at every level of a band run."""
        data = self.read(run)
        difference = data["s_p"] - data["s_n"]
        edges, levels = run["edges"], run["levels"]
        frequencies = []
        for index, level in enumerate(levels):
            try:
                frequency = ringtable.step_frequency(
                    data["time"], difference, data["vctrl"], edges[index], edges[index + 1],
                    level, VCTRL_TOLERANCE, MEASURE_PERIODS)
            except ValueError as exc:
                raise ValueError(f"{run['file']} level {level:.4f} V: {exc}") from None
            if run["step"] * 50 > 1 / frequency:
                raise ValueError(f"{run['file']}: step {run['step']:.3g} s is over Tvco/50")
            frequencies.append(frequency)
        return frequencies

    def time_constants(self, run):
        data = self.read(run, ["vctrl"])
        edges, levels = run["edges"], run["levels"]
        return [ringtable.time_constant(data["time"], data["vctrl"], edges[index],
                                        edges[index + 1], levels[index], levels[index - 1])
                for index in range(1, len(levels))]

    def settle(self, run):
        data = self.read(run, ["vctrl"])
        return ringtable.settle_times(data["time"], data["vctrl"], run["edges"], run["levels"],
                                      VCTRL_TOLERANCE)

    def probe_runs(self, level):
        """End bands at the lowest level, for their slowest periods at the corner."""
        runs = {}
        for band, (shortest, longest) in END_PERIODS.items():
            step = min(shortest / STEPS_PER_PERIOD, END_STEP_CEILING)
            hold = (START_PERIODS + MEASURE_PERIODS + 1) * longest
            runs[band] = band_run(band, [level], [hold], step, self.vdd)
            runs[band]["file"] = f"probe{band:02d}.txt"
        return runs

    def end_runs(self, levels, probes):
        last = BANDS - 1
        ceiling = 1 / (END_RANGE * probes[0]) / FASTEST_SHARE
        settle = END_TIME_CONSTANT * np.log((levels[1] - levels[0]) / VCTRL_TOLERANCE)
        runs = {}
        for band in (0, last):
            period = SWEEP_MARGIN / probes[band]
            step = min(1 / (END_RANGE * probes[band]) / STEPS_PER_PERIOD, ceiling)
            holds = [settle + (MEASURE_PERIODS + 1) * period] * len(levels)
            holds[0] = start_hold(period)
            runs[band] = band_run(band, levels, holds, step, self.vdd)
        return runs

    def sweep_runs(self, plan, levels, ends, settle):
        """Band runs with holds from the end bands' periods, interpolated in 1/f.

        plan maps each band to the indices of the levels that it runs
        through, and settle(previous, index) gives the time that vctrl needs
        after a step between two levels.
        """
        last = BANDS - 1
        fastest = 1 / max(max(ends[0]), max(ends[last]))
        ceiling = fastest / FASTEST_SHARE
        runs = {}
        for band, indices in plan.items():
            share = band / last
            periods = [SWEEP_MARGIN * ((1 - share) / ends[0][index] + share / ends[last][index])
                       for index in indices]
            holds = [start_hold(periods[0])]
            holds += [settle(previous, index) + (MEASURE_PERIODS + 1) * period
                      for previous, index, period in zip(indices, indices[1:], periods[1:])]
            step = min(min(periods) / SWEEP_MARGIN ** 2 / STEPS_PER_PERIOD, ceiling)
            runs[band] = band_run(band, [levels[index] for index in indices], holds, step, self.vdd)
        return runs

    def decks(self, runs, prefix):
        """Spread runs over `processes` decks of about equal time points."""
        loads = [[] for _ in range(self.processes)]
        costs = [0.0] * self.processes
        for run in sorted(runs, key=lambda run: -run["stop"] / run["step"]):
            lightest = int(np.argmin(costs))
            loads[lightest].append(run)
            costs[lightest] += run["stop"] / run["step"]
        return {f"{prefix}{index}": load for index, load in enumerate(loads) if load}


def levels_for(vdd, points):
    return [float(level) for level in np.linspace(VCTRL_MARGIN, vdd - VCTRL_MARGIN, points)]


def settle_rule(bench, end_runs, levels):
    """Time that vctrl needs after a step between two levels, from the end runs.

    A step between neighbouring levels takes the longer settling time that the
    end bands showed there. A wider step takes the longest time constant of
    the end runs down to the tolerance, since vctrl closes on its level with
    the largest capacitance of the window.
    """
    measured = SETTLE_MARGIN * np.maximum(*(bench.settle(run) for run in end_runs.values()))
    longest = []

    def settle(previous, index):
        if index == previous + 1:
            return measured[index]
        if not longest:
            longest.append(max(tau for run in end_runs.values()
                               for tau in bench.time_constants(run)))
        distance = abs(levels[index] - levels[previous])
        return SETTLE_MARGIN * longest[0] * np.log(distance / VCTRL_TOLERANCE)
    return settle


def near_target(ends, target=TARGET):
    """The band expected to hold target nearest its middle and its two neighbours."""
    low, high = predicted_ends(ends)
    try:
        band = ringtable.band_for(low, high, target)
    except ValueError:
        return set()
    return {neighbour for neighbour in (band - 1, band, band + 1) if 0 <= neighbour < BANDS}


def predicted_ends(ends):
    """Window ends of every band, interpolated in 1/f between the end bands."""
    last = BANDS - 1
    share = np.arange(BANDS) / last
    low = 1 / ((1 - share) / min(ends[0]) + share / min(ends[last]))
    high = 1 / ((1 - share) / max(ends[0]) + share / max(ends[last]))
    return low, high


def measure(bench, levels, bands, first_extra=(), second_extra=None, fine=None, reach=False):
    """Curves of the given bands, with the end bands always run first.

    The end bands are first run at the lowest level alone, then through the
    staircase. first_extra are further runs for the decks of the first
    phase, and second_extra, given the end bands' curves, makes runs for the
    last. fine, given the end bands' curves, names the bands that run through
    every level, and the other bands run at the two window ends alone. Without
    it every band runs through every level. With reach, only the end bands and
    the bands of the pairs that the overlap counts are run, those predicted
    first and then any neighbour that the measured bands show to be needed.
    """
    probe_runs = bench.probe_runs(levels[0])
    bench.simulate(bench.decks([*probe_runs.values(), *first_extra], "probe"))
    probes = {band: bench.curve(run)[0] for band, run in probe_runs.items()}

    end_runs = bench.end_runs(levels, probes)
    bench.simulate(bench.decks(list(end_runs.values()), "ends"))
    curves = {band: bench.curve(run) for band, run in end_runs.items()}
    bench.sweep_basis = (levels, dict(curves), settle_rule(bench, end_runs, levels))

    every = list(range(len(levels)))
    chosen = set(fine(curves)) if fine else set(bands)
    requested = list(bands)
    if reach:
        low, high = predicted_ends(curves)
        counted = ringtable.counted_bands({band: (low[band], high[band]) for band in bands})
        bands = [band for band in bands if band in counted or band in end_runs]
    plan = {band: every if band in chosen else [0, len(levels) - 1]
            for band in bands if band not in end_runs}
    sweep = bench.sweep_runs(plan, levels, curves, bench.sweep_basis[2])
    extra = second_extra(curves) if second_extra else []
    bench.simulate(bench.decks([*sweep.values(), *extra], "sweep"))
    curves.update({band: bench.curve(run) for band, run in sweep.items()})
    runs = {**end_runs, **sweep}

    # neighbours that the measured bands show to be needed
    for _ in range(BANDS if reach else 0):
        measured = {band: (min(curves[band]), max(curves[band])) for band in runs}
        missing = [band for band in ringtable.counted_bands(measured) if band not in runs]
        if not missing:
            break
        print(f"bands {missing} were not predicted to reach 2.5 to 5.0 GHz and run now",
              file=sys.stderr)
        more = bench.sweep_runs({band: [0, len(levels) - 1] for band in missing}, levels,
                                bench.sweep_basis[1], bench.sweep_basis[2])
        bench.simulate(bench.decks(list(more.values()), "more"))
        curves.update({band: bench.curve(run) for band, run in more.items()})
        runs.update(more)
    measured = [band for band in requested if band in runs]
    return {band: curves[band] for band in measured}, {band: runs[band] for band in measured}


def run_through(bench, band):
    """One band through every level, on the end runs of the last measure()."""
    levels, ends, settle = bench.sweep_basis
    run = bench.sweep_runs({band: list(range(len(levels)))}, levels, ends, settle)[band]
    run["file"] = f"band{band:02d}_every.txt"
    bench.simulate({"through": [run]})
    return bench.curve(run), run


def tuning_table(folder, header, netlist, vdd, points=7, bands=range(BANDS), processes=2):
    """Ring frequency at `points` vctrl levels from 0.15 V to vdd - 0.15 V in every band.

    netlist must hold ringstage, tapbuf and INVx2_ASAP7_75t_R. Returns
    (band, vctrl_v, frequency_hz) rows, band by band.
    """
    bench = Bench(folder, header, netlist, vdd, processes)
    levels = levels_for(vdd, points)
    curves, _ = measure(bench, levels, list(bands))
    return [(band, level, frequency) for band, curve in curves.items()
            for level, frequency in zip(levels, curve)]


def staged_table(folder, header, netlist, vdd, plan, coarse=3, points=7, passes=6, processes=2):
    """Tuning rows of the bands that plan(rows) names, in passes on one set of end runs.

    plan(rows) gives, from the rows so far, the bands needed at `coarse`
    levels and the bands needed at every one of `points` levels. It is asked
    first with the end bands alone, which run through every level, and again
    after each pass until it names no band missing. The coarse levels are
    among the others, so points - 1 must be a multiple of coarse - 1. Returns
    (band, vctrl_v, frequency_hz) rows, band by band.
    """
    stride, rest = divmod(points - 1, coarse - 1)
    if rest or stride < 1:
        raise ValueError(f"{coarse} levels are not among {points}")
    bench = Bench(folder, header, netlist, vdd, processes)
    levels = levels_for(vdd, points)
    curves, _ = measure(bench, levels, [0, BANDS - 1])
    found = {band: dict(zip(levels, curve)) for band, curve in curves.items()}

    def rows():
        return [(band, level, found[band][level]) for band in sorted(found)
                for level in sorted(found[band])]

    for index in range(passes):
        sparse, every = plan(rows())
        outside = sorted(band for band in set(sparse) | set(every) if not 0 <= band < BANDS)
        if outside:
            raise ValueError(f"bands {outside} do not exist")

        # a band wanted at every level runs through all of them in one run, even after its
        # coarse run, because one period is read a level and that reading moves by up to
        # 0.1 % with the holds, which would bend the curve between levels of two runs
        schedule = {band: list(range(points)) for band in every
                    if len(found.get(band, ())) < points}
        schedule.update({band: list(range(0, points, stride)) for band in sparse
                         if band not in found and band not in schedule})
        if not schedule:
            return rows()
        _, ends, settle = bench.sweep_basis
        runs = bench.sweep_runs(schedule, levels, ends, settle)
        for band, run in runs.items():
            run["file"] = f"band{band:02d}_pass{index}.txt"
        bench.simulate(bench.decks(list(runs.values()), f"pass{index}_"))
        for band, run in runs.items():
            found[band] = dict(zip(run["levels"], bench.curve(run)))
    raise ValueError(f"the tuning table still misses bands after {passes} passes")


def write_table(path, rows, corner, note=""):
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/ring.py at {corner} (schematic)"
                     + (f", {note}" if note else "") + "\n")
        handle.write("band,vctrl_v,frequency_hz\n")
        for band, level, frequency in rows:
            handle.write(f"{band},{level:.4f},{frequency:.6e}\n")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_WSCALE"]),
                float(os.environ["SIGNOFF_RSPREAD"]))
    except (KeyError, ValueError) as exc:
        sys.exit(f"ring bench needs the signoff environment: {exc}")


def full_table(environ):
    """True when the environment asks for every band through every level."""
    value = environ.get(FULL_TABLE, "0")
    if value not in ("0", "1"):
        raise ValueError(f"{FULL_TABLE} must be 0 or 1, got {value!r}")
    return value == "1"


def main():
    header, netlist, folder, vdd, corner, wscale, rspread = environment()
    bench = Bench(folder, header, netlist, vdd)
    points = POINTS if wscale == 1 else 2
    levels = levels_for(vdd, points)
    last = BANDS - 1
    try:
        full = full_table(os.environ)
    except ValueError as exc:
        sys.exit(f"ring bench: {exc}")

    # power at band 0 and vdd/2, kick from the latch in band 31 at the low end
    shortest, longest = END_PERIODS[0]
    power_run = {
        "stop": POWER_CYCLES * longest, "step": min(shortest / STEPS_PER_PERIOD, END_STEP_CEILING),
        "params": {**bits(0), "vtune": vdd / 2, "kicklevel": vdd, "latched": 0},
        "file": "power.txt", "vectors": ["v(s_p)", "v(s_n)", "i(vdd_ring)", "i(vdd_tap)"],
    }

    def kick_runs(ends):
        period = 1 / ends[last][0]
        step = min(period / SWEEP_MARGIN / STEPS_PER_PERIOD, END_STEP_CEILING)
        runs = [("latch.txt", vdd, KICK_WIDTHS[0])]
        runs += [(f"kick{index}.txt", 0.0, width) for index, width in enumerate(KICK_WIDTHS)]
        return [{"stop": width + (KICK_PERIODS + 2) * SWEEP_MARGIN * period, "step": step,
                 "file": name, "vectors": ["v(s_p)", "v(s_n)", "v(p1)", "v(n1)"],
                 "params": {**bits(last), "vtune": VCTRL_MARGIN, "kicklevel": level,
                            "kickwidth": width, "latched": 1}}
                for name, level, width in runs]

    fine = None if full or points == 2 else near_target
    curves, runs = measure(bench, levels, list(range(BANDS)), [power_run], kick_runs, fine,
                           reach=wscale != 1)
    if fine:
        # the band that holds 5 GHz runs through every level if the prediction missed it
        try:
            band = ringtable.band_for(*window_ends(curves), TARGET)
        except ValueError:
            band = None
        if band is not None and len(runs[band]["levels"]) < len(levels):
            print(f"band {band} holds 5 GHz but was not predicted, so it runs again through "
                  "every level", file=sys.stderr)
            curves[band], runs[band] = run_through(bench, band)
    measured = sorted(curves)
    ends = {band: (min(curves[band]), max(curves[band])) for band in measured}
    rows = [(band, level, frequency) for band in measured
            for level, frequency in zip(runs[band]["levels"], curves[band])]
    every = [band for band in measured if len(runs[band]["levels"]) == len(levels)]
    skipped = [band for band in range(BANDS) if band not in measured]
    ends_only = [band for band in measured if band not in every]
    notes = [f"bands {spans(ends_only)} at the window ends alone"] if ends_only and points > 2 else []
    notes += [f"bands {spans(skipped)} not run"] if skipped else []
    write_table(folder / "ring_tuning.csv", rows,
                corner if wscale == 1 else f"{corner}, wscale {wscale:g}", ", ".join(notes))

    # power
    power = waveforms.read_wrdata(folder / "power.txt", ["s_p", "s_n", "i(vdd_ring)", "i(vdd_tap)"])
    rising = waveforms.crossings(power["time"], power["s_p"] - power["s_n"], 0.0, "rise")
    if rising.size < 4:
        raise ValueError(f"power run: {rising.size} rising crossings, run too short")
    start, end = rising[1], rising[-1]
    ring_power = waveforms.average_power(power["time"], power["i(vdd_ring)"], vdd, start, end)
    tap_power = waveforms.average_power(power["time"], power["i(vdd_tap)"], vdd, start, end)

    # start-up from the common-mode latch
    latch = waveforms.read_wrdata(folder / "latch.txt", ["p1", "n1"])
    late = latch["time"] > latch["time"][-1] / 2
    swing = float(np.ptp((latch["p1"] - latch["n1"])[late]))
    kick_frequencies = []
    for index, width in enumerate(KICK_WIDTHS):
        # the ring's own nodes, because the sampler's tap buffer passes only part of the swing
        kick = waveforms.read_wrdata(folder / f"kick{index}.txt", ["s_p", "s_n", "p1", "n1"])
        try:
            kick_frequencies.append(ringtable.start_frequency(
                kick["time"], kick["p1"] - kick["n1"], vdd, KICK_PERIODS))
        except ValueError as exc:
            print(f"kick run of {width * 1e9:g} ns: {exc}", file=sys.stderr)
            kick_frequencies.append(0.0)
    kick_ok = all(abs(frequency / curves[last][0] - 1) < KICK_TOLERANCE
                  for frequency in kick_frequencies)

    # vctrl load of the ring, from the runs through every level
    constants = [tau for band in every for tau in bench.time_constants(runs[band])]
    vctrl_cap = max(constants) / (TUNE_RESISTOR * rspread) - STATED_VCTRL * wscale

    overlap, overlap_band = ringtable.overlap_of(ends)
    print(f"latch with kick low: p1 - n1 swings {swing:.4f} V in the second half, "
          f"{'latched' if swing < LATCH_SWING else 'running'}", file=sys.stderr)
    for width, frequency in zip(KICK_WIDTHS, kick_frequencies):
        print(f"kick start, {width * 1e9:g} ns: {frequency / 1e9:.4f} GHz against "
              f"{curves[last][0] / 1e9:.4f} GHz from the sweep", file=sys.stderr)
    print(f"least overlap between bands {overlap_band} and {overlap_band + 1}", file=sys.stderr)
    print(f"band 0 at vdd/2: ring {ring_power * 1e3:.4f} mW, tap buffers {tap_power * 1e3:.4f} mW",
          file=sys.stderr)
    print(f"vctrl time constants {min(constants) * 1e12:.1f} to {max(constants) * 1e12:.1f} ps "
          f"in bands {spans(every)}", file=sys.stderr)
    if len(levels) > 2:
        for band in every:
            slope = ringtable.slopes(levels, curves[band]) / 1e9
            print(f"band {band} slope (GHz/V): " + " ".join(f"{value:.2f}" for value in slope),
                  file=sys.stderr)
    print(f"f_low_ghz = {min(low for low, _ in ends.values()) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high for _, high in ends.values()) / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"kick_start_ok = {int(kick_ok)}")
    print(f"power_mw = {(ring_power + tap_power) * 1e3:.4f}")
    print(f"vctrl_cap_ff = {vctrl_cap * 1e15:.3f}", flush=True)

    if len(levels) > 2:
        fine_tuning(bench, levels, curves, runs, *window_ends(curves))
    print(f"cpu_s = {cpu_seconds():.0f}")


def window_ends(curves):
    """Lowest and highest frequency of every band, band by band, all bands measured."""
    return (np.array([min(curves[band]) for band in range(BANDS)]),
            np.array([max(curves[band]) for band in range(BANDS)]))


def spans(bands):
    """Bands as runs of consecutive numbers, for example 1 to 3, 6 and 8 to 30."""
    bands = sorted(bands)
    groups = []
    for band in bands:
        if groups and band == groups[-1][1] + 1:
            groups[-1][1] = band
        else:
            groups.append([band, band])
    return ", ".join(f"{first}" if first == last else f"{first} to {last}"
                     for first, last in groups)


def fine_tuning(bench, levels, curves, runs, f_low, f_high):
    """Gain and sampler tap slope in the band that holds 5 GHz."""
    try:
        band = ringtable.band_for(f_low, f_high, 5.0e9)
    except ValueError as exc:
        sys.exit(f"ring bench: {exc}, so the 5 GHz figures are missing")
    if len(curves[band]) != len(levels):
        sys.exit(f"ring bench: band {band} holds 5 GHz but was run at {len(curves[band])} levels")
    vctrl_5g, kvco_5g = ringtable.tuning_point(levels, curves[band], 5.0e9)

    run = runs[band]
    index = int(np.argmin(np.abs(np.array(curves[band]) - 5.0e9)))
    data = bench.read(run)
    inside = (data["time"] >= run["edges"][index]) & (data["time"] < run["edges"][index + 1])
    time = data["time"][inside]
    difference = (data["s_p"] - data["s_n"])[inside]
    rising = waveforms.crossings(time, difference, 0.0, "rise")[-MEASURE_PERIODS - 1:]
    slope = np.gradient(difference, time)
    dv_dphi = float(np.mean(np.interp(rising, time, slope))) / (2 * np.pi * curves[band][index])
    print(f"sampler tap dv/dphi {dv_dphi:.4f} V/rad at {curves[band][index] / 1e9:.3f} GHz",
          file=sys.stderr)
    print(f"kvco_5g_ghz_per_v = {kvco_5g / 1e9:.4f}")
    print(f"band_5g = {band}")
    print(f"vctrl_5g = {vctrl_5g:.4f}")


if __name__ == "__main__":
    main()
