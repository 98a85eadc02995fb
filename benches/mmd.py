"""Multi-modulus divider bench.

The divider is clocked from a full-swing tap buffer with its 2 fF tap nets,
itself driven by kit inverters fed by 20 ps sources. The program bits and ext
come through 10 kohm with the 3 fF control-bit load. fb and cnt each drive a
kit INVxp67, which stands in for the clock pin of the PFD and band-counter
flip-flops (one 2-fin inverter in DFFHQNx1). The circuit is benches/mmd.sp,
and its knobs are .params set by alterparam for each run.

Every N from 10 to 20 is counted once at each of two clocks: 1.1 times the
ring's top frequency at the corner (the table below), and N x 250 MHz, the
lowest clock that each cell sees in use, where a dynamic cell is weakest. The
first whole fb period after start-up must hold exactly N input periods. For
the codes that leave cells 0 and 1 dividing by two (N = 12, 16, 20) every cnt
period must hold exactly four.

Droop is read in the N x 250 MHz runs on the precharged and output nodes of
both flops of every cell. The input nodes (q_in, m_in) are left out, because
after the rising edge they only have to stay low, and a leak there shows up
as droop on q_pre or m_pre. Power is the divider's own supply at N = 20 and
5 GHz. Runs start from zero with uic, because the operating point of the
dynamic cells does not converge with a static clock.
"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms  # noqa: E402
from ngspice_run import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MMD = ROOT / "circuits" / "mmd.sp"
CIRCUIT = ROOT / "benches" / "mmd.sp"

# (corner, temp, vdd): ring top frequency in GHz and the run it comes from. The crossings keep
# the corner's name with another temp or vdd, so they need entries of their own. Passives move
# the top by less than 0.2 % (8.196 and 8.220 GHz at tt with +-20 %) and are left out of the key.
RING_TOP_GHZ = {
    ("tt", 25.0, 0.7): (8.207, "ring bench at tt, band 0 at vctrl = vdd - 0.15 V"),
    ("ss_hot", 125.0, 0.665): (6.286, "ring bench at ss_hot, band 0 at vctrl = vdd - 0.15 V"),
    ("ff_cold", -40.0, 0.735): (10.222, "ring bench at ff_cold, band 0 at vctrl = vdd - 0.15 V"),
    ("ss_hot", -40.0, 0.665): (7.426, "ring bench at ss_hot with temp -40 C, band 0 at vctrl = vdd - 0.15 V"),
    ("ff_cold", 125.0, 0.665): (7.982, "ring bench at ff_cold with temp 125 C and vdd 0.665 V, band 0 at vctrl = vdd - 0.15 V"),
}
TEST_MARGIN = 1.1
F_REF = 250e6

N_RANGE = range(10, 21)
WINDOWS = 1
# the first fb period after a start from zero is one or two input periods short, so the first
# whole one ends before 2 N, and counting starts halfway through the short one
SETTLE_PERIODS = 0.5
RECORD_CYCLES = 2
DROOP_SETTLE_PERIODS = 0.75
# below N = 16 the fourth cell divides co2 by two outside the chain, so its holds last a whole fb
# period and repeat every two. Its low hold is longest at N = 15, where all three cells in the
# chain swallow, and that record runs to the end of the second one, because the first after
# start-up reads 0.3 mV low at ss_hot.
FREE_CELL_WORST = 15
FREE_CELL_PERIODS = 3.5
STEPS_PER_PERIOD = 50
# steps of 4 ps and more abort in the inverters that drive the tap buffer at ff_cold, with the
# kit's extracted network or without it
MAX_STEP = 3e-12
EDGE = 20e-12
DELAY = 50e-12

DROOP_GUARD = 25e-12
DROOP_NODES = ("q_pre", "q", "m_pre", "m")
CELLS = 4
DROOP_VECTORS = [f"v(xdut.xcell{cell}.{node})" for cell in range(CELLS) for node in DROOP_NODES]
# cell 0 is clocked by ck and every other cell by the co of the one before
CELL_CLOCKS = ["v(ck)"] + [f"v(xdut.co{cell})" for cell in range(CELLS - 1)]

POWER_N = 20

# ext only goes high in this order, which leaves the fourth cell out cleanly. When ext goes low
# the fourth cell joins in whatever state it runs, and the first period is wrong.
CHAIN = (16, 17, 18, 19, 20, 10, 11, 12, 13, 14, 15)
# the program moves at the input edge that ends each period, in the middle of the moves from two
# edges before it to one after it that gave a whole period at the new ratio at tt
PROGRAM_EDGE = 10e-12


def code(n):
    """Program bits p0..p3 and ext for a division ratio from 8 to 31."""
    if not 8 <= n <= 31:
        raise ValueError(f"N = {n} is outside 8 to 31")
    ext = 1 if n < 16 else 0
    value = n - 8 if ext else n - 16
    return [(value >> bit) & 1 for bit in range(4)], ext


def tap_code(n):
    """True where cells 0 and 1 both divide by two, so cnt is exactly fvco/4."""
    bits, _ = code(n)
    return bits[0] == 0 and bits[1] == 0


def sequence_errors(clock_edges, divided_edges, sequence, start):
    """Periods of the divided clock after start whose input count is not the expected one.

    The k-th period that begins at or after start must hold sequence[k] input
    edges, and every period missing from the record counts as an error.
    """
    if len(sequence) < 1:
        raise ValueError("no expected ratios")
    divided = np.asarray(divided_edges, dtype=float)
    divided = divided[divided >= start][: len(sequence) + 1]
    if divided.size < 2:
        return len(sequence)
    counts = waveforms.count_per_window(divided, clock_edges)
    wrong = np.count_nonzero(counts != np.asarray(sequence[: counts.size]))
    return int(wrong) + len(sequence) - counts.size


def tap_errors(clock_edges, tap_edges, begin, end, n):
    """Wrong cnt periods in the fb period from begin to end, for a code where cnt is fvco/4.

    The period must hold exactly n / 4 rising cnt edges, and four input edges
    must lie between each cnt edge and the next.
    """
    tap = np.asarray(tap_edges, dtype=float)
    inside = tap[(tap >= begin) & (tap < end)]
    wrong = abs(inside.size - n // 4)
    if inside.size >= 2:
        wrong += waveforms.count_errors(inside, clock_edges, 4)
    return wrong


def first_trigger(n):
    """Index of the input edge that ends the short first fb period after a start from zero."""
    return n - 2 - n % 2


def both_edges(t, v, level):
    return np.sort(np.concatenate((waveforms.crossings(t, v, level, "rise"),
                                   waveforms.crossings(t, v, level, "fall"))))


def held_droop(t, v, vdd, clock_edges, start, stop, guard):
    """Worst departure from its rail of a held node between start and stop, in V.

    The node is read guard seconds before every edge of its cell's clock and
    before each of its own crossings of vdd / 2, which is where the next stage
    or the next clock phase uses the level. Readings within guard of one of the
    node's own crossings are left out, so neither its edge nor its settling
    counts, and feedthrough has decayed by then. A level above vdd / 2 counts from vdd and one
    below from zero, so a level that has leaked away or been shared off counts
    in full even where the node recovers before it next crosses. A node that
    does not cross vdd / 2 between start and stop raises.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    level = vdd / 2
    edges = both_edges(t, v, level)
    if not np.any((edges >= start) & (edges <= stop)):
        raise ValueError(f"node does not cross {level:.3g} V between start and stop")
    clock = np.asarray(clock_edges, dtype=float)
    if clock.size == 0 or not np.all(np.isfinite(clock)):
        raise ValueError("no clock edges for the held node")
    readings = np.concatenate((edges, clock)) - guard
    readings = readings[(readings >= start) & (readings <= stop - guard)]
    following = np.searchsorted(edges, readings, side="right")
    after = (following == 0) | (readings - edges[np.maximum(following - 1, 0)] >= guard)
    before = (following == edges.size) | (
        edges[np.minimum(following, edges.size - 1)] - readings >= guard * (1 - 1e-6))
    held = np.interp(readings[after & before], t, v)
    if held.size == 0:
        raise ValueError("no reading of the held node between start and stop")
    return float(np.max(np.where(held >= level, vdd - held, held)))


def record_cycles(n, reference):
    """Input periods in the record of one run at a single ratio."""
    cycles = (1 + WINDOWS) * n + RECORD_CYCLES
    if reference and n == FREE_CELL_WORST:
        cycles = max(cycles, FREE_CELL_PERIODS * n)
    return int(np.ceil(cycles))


def case(name, n, frequency, vectors, reference=True):
    bits, ext = code(n)
    period = 1 / frequency
    params = {"fin": frequency, "tedge": min(EDGE, period / 6), "extv": ext}
    params.update({f"p{bit}v": value for bit, value in enumerate(bits)})
    return {
        "name": name, "n": n, "sequence": [n] * WINDOWS, "frequency": frequency,
        "params": params, "program": None,
        "step": min(period / STEPS_PER_PERIOD, MAX_STEP),
        "stop": DELAY + record_cycles(n, reference) * period,
        "file": f"{name}.txt", "vectors": vectors,
    }


def chain_case(name, frequency, vectors):
    """Every ratio of CHAIN in turn in one run, the program moving at each period's last edge."""
    period = 1 / frequency
    edge = first_trigger(CHAIN[0])
    program = [(0.0, CHAIN[0])]
    for previous, n in zip(CHAIN, CHAIN[1:]):
        edge += previous
        program.append((DELAY + edge * period, n))
    return {
        "name": name, "n": CHAIN[0], "sequence": list(CHAIN), "frequency": frequency,
        "params": {"fin": frequency, "tedge": min(EDGE, period / 6)}, "program": program,
        "step": min(period / STEPS_PER_PERIOD, MAX_STEP),
        "stop": DELAY + (edge + CHAIN[-1] + RECORD_CYCLES) * period,
        "file": f"{name}.txt", "vectors": vectors,
    }


def plan(top_frequency):
    """The runs of one bench at a corner whose test frequency is top_frequency."""
    count = ["v(ck)", "v(fb)", "v(cnt)"]
    held = count + CELL_CLOCKS[1:] + DROOP_VECTORS
    top = chain_case("top", top_frequency, count)
    reference = [case(f"ref_n{n}", n, n * F_REF,
                      held + (["i(vdd_mmd)"] if n == POWER_N else []))
                 for n in N_RANGE]
    return top, reference


def program_sources(program):
    """Sources of the program bits and ext, set by .params or stepped at the given times."""
    names = [f"p{bit}" for bit in range(4)] + ["ext"]
    if program is None:
        return [f"V{name} {name}_source 0 {{vdd*{name}v}}" for name in names]
    levels = []
    for _, n in program:
        bits, ext = code(n)
        levels.append(bits + [ext])
    lines = []
    for index, name in enumerate(names):
        points = [f"0 {{vdd*{levels[0][index]}}}"]
        for (time, _), before, after in zip(program[1:], levels, levels[1:]):
            points.append(f"{time:.6g} {{vdd*{before[index]}}}")
            points.append(f"{time + PROGRAM_EDGE:.6g} {{vdd*{after[index]}}}")
        lines.append(f"V{name} {name}_source 0 pwl({' '.join(points)})")
    return lines


def control(runs):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set noaskquit"]
    for item in runs:
        for name, value in item["params"].items():
            lines.append(f"alterparam {name} = {value:.6g}")
        lines += [
            "reset",
            f"tran {item['step']:.4g} {item['stop']:.4g} 0 {item['step']:.4g} uic",
            f"wrdata {item['file']} {' '.join(item['vectors'])}",
            "destroy all",
        ]
    lines += ["quit", ".endc"]
    return lines


def write_deck(path, header, netlist, runs):
    programs = {repr(item["program"]) for item in runs}
    if len(programs) != 1:
        raise ValueError("runs of one deck must share their program sources")
    text = ["mmd bench", f".include {header}", f".include {netlist}", f".include {MMD}",
            f".include {CIRCUIT}", *program_sources(runs[0]["program"]), ".option method=trap",
            "", *control(runs), ".end", ""]
    path.write_text("\n".join(text))


def edges(data, name, vdd):
    return waveforms.crossings(data["time"], data[name], vdd / 2, "rise")


def count_figures(folder, runs, vdd):
    """Wrong fb periods and wrong cnt periods summed over the runs.

    Each run's record is read from its own file in folder. The check starts
    half an output period after the first input edge, and each fb period after
    that must hold the next ratio of the run's sequence. cnt is checked inside
    the fb periods of the codes where it is fvco/4.
    """
    count, tap = 0, 0
    for item in runs:
        data = waveforms.read_wrdata(Path(folder) / item["file"], ["ck", "fb", "cnt"])
        clock = edges(data, "ck", vdd)
        divided = edges(data, "fb", vdd)
        sequence = item["sequence"]
        start = DELAY + SETTLE_PERIODS * sequence[0] / item["frequency"]
        errors = sequence_errors(clock, divided, sequence, start)
        count += errors
        line = f"{item['name']}: {errors} wrong fb periods of {len(sequence)}"
        opening = divided[divided >= start]
        tap_edges = edges(data, "cnt", vdd)
        checked, wrong = 0, 0
        for index, n in enumerate(sequence):
            if not tap_code(n):
                continue
            checked += n // 4
            if index + 1 >= opening.size:
                wrong += n // 4
                continue
            wrong += tap_errors(clock, tap_edges, opening[index], opening[index + 1], n)
        if checked:
            tap += wrong
            line += f", {wrong} wrong cnt periods of {checked}"
        print(line, file=sys.stderr)
    return count, tap


def droop_figure(folder, runs, vdd):
    """Worst droop over the runs and the held nodes, in % of vdd."""
    names = [vector[2:-1] for vector in DROOP_VECTORS]
    clocks = [vector[2:-1] for vector in CELL_CLOCKS]
    worst_place, worst = None, -1.0
    for item in runs:
        data = waveforms.read_wrdata(Path(folder) / item["file"], clocks + names)
        t = data["time"]
        clock_edges = [both_edges(t, data[clock], vdd / 2) for clock in clocks]
        start = DELAY + DROOP_SETTLE_PERIODS * item["n"] / item["frequency"]
        for name in names:
            cell = int(name.split(".")[1].removeprefix("xcell"))
            value = held_droop(t, data[name], vdd, clock_edges[cell], start, t[-1], DROOP_GUARD)
            if value > worst:
                worst_place, worst = f"{name} at N = {item['n']}", value
    print(f"worst droop {1e3 * worst:.1f} mV on {worst_place}", file=sys.stderr)
    return 100 * worst / vdd


def power_figure(folder, item, vdd):
    data = waveforms.read_wrdata(Path(folder) / item["file"], ["fb", "i(vdd_mmd)"])
    fb = edges(data, "fb", vdd)
    start = DELAY + SETTLE_PERIODS * item["n"] / item["frequency"]
    fb = fb[fb >= start]
    if fb.size < 2:
        raise ValueError(f"power run has {fb.size} fb edges after start-up")
    return waveforms.average_power(data["time"], data["i(vdd_mmd)"], vdd, fb[0], fb[1])


def steps(runs):
    return sum(item["stop"] / item["step"] for item in runs)


def split(runs, parts=2):
    """Runs dealt into parts of about equal simulated steps, longest first."""
    decks = [[] for _ in range(parts)]
    for item in sorted(runs, key=lambda item: -steps([item])):
        decks[int(np.argmin([steps(deck) for deck in decks]))].append(item)
    return decks


def ring_top_ghz(corner, temp, vdd):
    """The ring's top frequency at a corner, temp and vdd, with its source; unknown ones fail."""
    for (name, at_temp, at_vdd), entry in RING_TOP_GHZ.items():
        if name == corner and abs(temp - at_temp) < 0.01 and abs(vdd - at_vdd) < 1e-4:
            return entry
    sys.exit(f"no ring top frequency for corner {corner} at {temp:g} C and {vdd:g} V")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        sys.exit(f"mmd bench needs the signoff environment: {exc}")
    ring_top, source = ring_top_ghz(corner, temp, vdd)
    frequency = TEST_MARGIN * ring_top * 1e9
    print(f"test frequency {frequency / 1e9:.3f} GHz ({source})", file=sys.stderr)

    top, reference = plan(frequency)
    for item in [top] + reference:
        (folder / item["file"]).unlink(missing_ok=True)
    # the top run has a deck of its own, because its program sources are stepped
    decks = sorted([[top]] + split(reference), key=lambda runs: -steps(runs))
    for index, runs in enumerate(decks):
        write_deck(folder / f"mmd_{index}.sp", header, netlist, runs)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder / f"mmd_{index}.sp", folder / f"mmd_{index}.log")
                for index in range(len(decks))]
        for job in jobs:
            job.result()

    top_count, top_tap = count_figures(folder, [top], vdd)
    reference_count, reference_tap = count_figures(folder, reference, vdd)
    droop_pct = droop_figure(folder, reference, vdd)
    power_w = power_figure(folder, next(item for item in reference if item["n"] == POWER_N), vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count_errors = {top_count + reference_count}")
    print(f"count_errors_top = {top_count}")
    print(f"count_errors_reference = {reference_count}")
    print(f"tap_errors = {top_tap + reference_tap}")
    print(f"droop_max_pct = {droop_pct:.3f}")
    print(f"power_mw = {1e3 * power_w:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
