"""Multi-modulus divider bench.

The divider is clocked from a full-swing tap buffer with its 2 fF tap nets,
itself driven by kit inverters fed by 20 ps sources. The program bits and ext
come through 10 kohm with the 3 fF control-bit load. fb and cnt each drive a
kit INVxp67, which stands in for the clock pin of the PFD and band-counter
flip-flops (one 2-fin inverter in DFFHQNx1). The circuit is benches/mmd.sp,
and its knobs are .params set by alterparam for each run.

Every N from 10 to 20 is counted twice: at 1.1 times the ring's top frequency
at the corner (the table below), and at N x 250 MHz, the lowest clock that
each cell sees in use, where a dynamic cell is weakest. Each fb period after
start-up must hold exactly N input periods. For the codes that leave cells 0
and 1 dividing by two (N = 12, 16, 20) every cnt period must hold exactly
four.

Droop is read in the N x 250 MHz runs on the precharged and output nodes of
both flops of every cell, which hold state through a whole clock phase. The
input nodes (q_in, m_in) are left out, because after the rising edge they
only have to stay low, and a leak there shows up as droop on q_pre or m_pre.
Power is the divider's own supply at N = 20 and 5 GHz. Runs start from zero
with uic, because the operating point of the dynamic cells does not converge
with a static clock.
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
TOP_WINDOWS = 2
REFERENCE_WINDOWS = 2
# the first fb period after a start from zero is short, and counting starts after half of it
SETTLE_PERIODS = 0.5
DROOP_SETTLE_PERIODS = 1
STEPS_PER_PERIOD = 50
# steps of 4 ps and more have aborted in the kit cells' input networks at ff_cold
MAX_STEP = 3e-12
EDGE = 20e-12
DELAY = 50e-12

DROOP_GUARD = 25e-12
DROOP_NODES = ("q_pre", "q", "m_pre", "m")
CELLS = 4
DROOP_VECTORS = [f"v(xdut.xcell{cell}.{node})" for cell in range(CELLS) for node in DROOP_NODES]

POWER_N = 20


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


def ratio_errors(clock_edges, divided_edges, n, start, windows):
    """Windows of the divided clock after start whose input count is not n.

    The first `windows` periods of the divided clock that begin at or after
    start are checked, and every period missing from the record counts as an
    error, so a dead output gives `windows` errors.
    """
    if windows < 1:
        raise ValueError(f"windows must be at least 1, got {windows}")
    divided = np.asarray(divided_edges, dtype=float)
    divided = divided[divided >= start][: windows + 1]
    if divided.size < 2:
        return windows
    return waveforms.count_errors(divided, clock_edges, n) + windows - (divided.size - 1)


def plateau_droop(t, v, vdd, start, guard):
    """Worst departure from its rail of a held node at the end of a hold, in V.

    The node is split at its crossings of vdd / 2. Each stretch after start is
    read guard seconds before it ends (or at the end of the record), which
    leaves out the edges and any feedthrough spike that has decayed by then.
    A high stretch gives vdd minus that value and a low stretch the value
    itself, so a level that has leaked away or been shared off counts in
    full. A node that does not cross vdd / 2 twice after start raises.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    level = vdd / 2
    edges = np.sort(np.concatenate((waveforms.crossings(t, v, level, "rise"),
                                    waveforms.crossings(t, v, level, "fall"))))
    edges = edges[edges >= start]
    if edges.size < 2:
        raise ValueError(f"node crosses {level:.3g} V {edges.size} times after start")
    ends = np.concatenate((edges[1:] - guard, [t[-1]]))
    worst = 0.0
    for begin, end in zip(edges, ends):
        if end <= begin + guard:
            continue
        held = np.interp(end, t, v)
        high = np.interp(0.5 * (begin + end), t, v) >= level
        worst = max(worst, vdd - held if high else held)
    return worst


def case(name, n, frequency, windows, vectors):
    bits, ext = code(n)
    period = 1 / frequency
    params = {"fin": frequency, "tedge": min(EDGE, period / 6), "extv": ext}
    params.update({f"p{bit}v": value for bit, value in enumerate(bits)})
    periods = (SETTLE_PERIODS + windows + 1) * n + 2
    return {
        "name": name, "n": n, "frequency": frequency, "windows": windows, "params": params,
        "step": min(period / STEPS_PER_PERIOD, MAX_STEP), "stop": DELAY + periods * period,
        "file": f"{name}.txt", "vectors": vectors,
    }


def plan(top_frequency):
    """The runs of one bench at a corner whose test frequency is top_frequency."""
    count = ["v(ck)", "v(fb)", "v(cnt)"]
    top = [case(f"top_n{n}", n, top_frequency, TOP_WINDOWS, count) for n in N_RANGE]
    reference = [case(f"ref_n{n}", n, n * F_REF, REFERENCE_WINDOWS,
                      count + DROOP_VECTORS + (["i(vdd_mmd)"] if n == POWER_N else []))
                 for n in N_RANGE]
    return top, reference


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
    text = ["mmd bench", f".include {header}", f".include {netlist}", f".include {MMD}",
            f".include {CIRCUIT}", ".option method=trap", "", *control(runs), ".end", ""]
    path.write_text("\n".join(text))


def edges(data, name, vdd):
    return waveforms.crossings(data["time"], data[name], vdd / 2, "rise")


def count_figures(folder, runs, vdd):
    """Wrong fb windows and wrong cnt windows summed over the runs.

    Each run's record is read from its own file in folder. The check starts
    half an output period after the first input edge, and the cnt windows are
    counted only for the codes where cnt is fvco/4.
    """
    count, tap = 0, 0
    for item in runs:
        data = waveforms.read_wrdata(Path(folder) / item["file"], ["ck", "fb", "cnt"])
        clock = edges(data, "ck", vdd)
        period = 1 / item["frequency"]
        start = DELAY + SETTLE_PERIODS * item["n"] * period
        errors = ratio_errors(clock, edges(data, "fb", vdd), item["n"], start, item["windows"])
        count += errors
        line = f"{item['name']}: {errors} wrong fb windows of {item['windows']}"
        if tap_code(item["n"]):
            windows = int((data["time"][-1] - start) / (4 * period)) - 2
            wrong = ratio_errors(clock, edges(data, "cnt", vdd), 4, start, windows)
            tap += wrong
            line += f", {wrong} wrong cnt windows of {windows}"
        print(line, file=sys.stderr)
    return count, tap


def droop_figure(folder, runs, vdd):
    """Worst droop over the runs and the held nodes, in % of vdd."""
    names = [vector[2:-1] for vector in DROOP_VECTORS]
    worst_place, worst = None, -1.0
    for item in runs:
        data = waveforms.read_wrdata(Path(folder) / item["file"], names)
        start = DELAY + DROOP_SETTLE_PERIODS * item["n"] / item["frequency"]
        for name in names:
            value = plateau_droop(data["time"], data[name], vdd, start, DROOP_GUARD)
            if value > worst:
                worst_place, worst = f"{name} at N = {item['n']}", value
    print(f"worst droop {1e3 * worst:.1f} mV on {worst_place}", file=sys.stderr)
    return 100 * worst / vdd


def power_figure(folder, item, vdd):
    data = waveforms.read_wrdata(Path(folder) / item["file"], ["fb", "i(vdd_mmd)"])
    fb = edges(data, "fb", vdd)
    start = DELAY + SETTLE_PERIODS * item["n"] / item["frequency"]
    fb = fb[fb >= start]
    if fb.size < item["windows"] + 1:
        raise ValueError(f"power run has {fb.size} fb edges after start-up")
    return waveforms.average_power(data["time"], data["i(vdd_mmd)"], vdd,
                                   fb[0], fb[item["windows"]])


def split(runs, parts=2):
    """Runs dealt into parts of about equal simulated steps, longest first."""
    decks = [[] for _ in range(parts)]
    load = [0.0] * parts
    for item in sorted(runs, key=lambda item: -item["stop"] / item["step"]):
        index = int(np.argmin(load))
        decks[index].append(item)
        load[index] += item["stop"] / item["step"]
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
    for item in top + reference:
        (folder / item["file"]).unlink(missing_ok=True)
    decks = split(top + reference)
    for index, runs in enumerate(decks):
        write_deck(folder / f"mmd_{index}.sp", header, netlist, runs)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder / f"mmd_{index}.sp", folder / f"mmd_{index}.log")
                for index in range(len(decks))]
        for job in jobs:
            job.result()

    top_count, top_tap = count_figures(folder, top, vdd)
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
