"""Multi-modulus divider bench.

The divider is clocked through a kit BUFx4 on a 2 fF tap net, with its
program bits and ext through 10 kohm and the 3 fF control-bit load. fb and cnt
each drive a kit INVxp67, which stands in for the clock pin of the PFD and
band-counter flip-flops (one 2-fin inverter in DFFHQNx1). Every N from 10 to
20 is run at the corner's test frequency, and each fb period after start-up
must hold exactly N input periods. For the codes that leave cells 0 and 1
dividing by two (N = 12, 16, 20) every cnt period must hold exactly four.

The test frequency is 1.1 times the ring's top frequency at the corner, from
the table below. Droop is taken on the dynamic nodes of every cell at a
2.5 GHz input with the all-ones code (N = 31), where each cell sees its
longest clock phases. It is read on the precharged and output nodes of
both flops, which hold state through a whole clock phase. The input nodes
(q_in, m_in) are left out, because after the rising edge they only have to
stay low, and a leak there shows up as droop on q_pre or m_pre. Power is
the divider's own supply at N = 20 and 5 GHz. Runs start from zero with uic, because the operating point of the dynamic
cells does not converge with a static clock.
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

# corner: (ring top frequency in GHz, the run it comes from)
RING_TOP_GHZ = {
    "tt": (8.207, "ring bench at tt, band 0 at vctrl = vdd - 0.15 V"),
    "ss_hot": (6.286, "ring bench at ss_hot, band 0 at vctrl = vdd - 0.15 V"),
    "ff_cold": (10.222, "ring bench at ff_cold, band 0 at vctrl = vdd - 0.15 V"),
}
TEST_MARGIN = 1.1

N_RANGE = range(10, 21)
WINDOWS = 6
SETTLE_PERIODS = 1
STEPS_PER_PERIOD = 50
# ngspice aborts in the kit buffer's input network when the step exceeds about 5 ps
MAX_STEP = 3e-12
EDGE = 20e-12
DELAY = 50e-12

DROOP_FREQUENCY = 2.5e9
DROOP_N = 31
DROOP_PERIODS = 1
DROOP_GUARD = 25e-12
DROOP_NODES = ("q_pre", "q", "m_pre", "m")
CELLS = 4

POWER_FREQUENCY = 5.0e9
POWER_N = 20
POWER_WINDOWS = 2


def code(n):
    """Program bits p0..p3 and ext for a division ratio from 8 to 31."""
    if not 8 <= n <= 31:
        raise ValueError(f"N = {n} is outside 8 to 31")
    ext = 1 if n < 16 else 0
    value = n - 8 if ext else n - 16
    return [(value >> bit) & 1 for bit in range(4)], ext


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


def circuit(header, netlist):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {MMD}",
        ".option method=trap",
        ".param fin=5g tedge=20p p0v=0 p1v=0 p2v=0 p3v=0 extv=0",
        "",
        "Vdd_mmd vdd_mmd 0 {vdd}",
        "Vdd_logic vdd_logic 0 {vdd}",
        "",
        f"Vck ck_source 0 pulse(0 {{vdd}} {DELAY:g} {{tedge}} {{tedge}} {{0.5/fin-tedge}} {{1/fin}})",
        "xck_driver 0 vdd_logic ck_source ck BUFx4_ASAP7_75t_R",
        "Cstated_ck ck 0 {2f*wscale}",
    ]
    for name in ("p0", "p1", "p2", "p3", "ext"):
        lines += [
            f"V{name} {name}_source 0 {{vdd*{name}v}}",
            f"R{name} {name}_source {name} 10k",
            f"Cstated_{name} {name} 0 {{3f*wscale}}",
        ]
    lines += [
        "",
        "xdut vdd_mmd 0 ck p0 p1 p2 p3 ext fb cnt mmd",
        "",
        "* pfd and band counter clock pins",
        "xfb_load 0 vdd_logic fb fb_load INVxp67_ASAP7_75t_R",
        "xcnt_load 0 vdd_logic cnt cnt_load INVxp67_ASAP7_75t_R",
    ]
    return lines


def control(runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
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


def case(name, n, frequency, periods, vectors):
    bits, ext = code(n)
    period = 1 / frequency
    params = {"fin": frequency, "tedge": min(EDGE, period / 6), "extv": ext}
    params.update({f"p{bit}v": value for bit, value in enumerate(bits)})
    return {
        "name": name, "n": n, "frequency": frequency, "params": params,
        "step": min(period / STEPS_PER_PERIOD, MAX_STEP), "stop": DELAY + periods * period,
        "file": f"{name}.txt", "vectors": vectors,
    }


def write_deck(path, body, runs):
    text = ["mmd bench", *body, "", *control(runs), ".end", ""]
    path.write_text("\n".join(text))


def edges(data, name, vdd):
    return waveforms.crossings(data["time"], data[name], vdd / 2, "rise")


def count_figures(folder, runs, vdd):
    count, tap = 0, 0
    for item in runs:
        data = waveforms.read_wrdata(folder / item["file"], ["ck", "fb", "cnt"])
        clock = edges(data, "ck", vdd)
        period = 1 / item["frequency"]
        start = DELAY + SETTLE_PERIODS * item["n"] * period
        errors = ratio_errors(clock, edges(data, "fb", vdd), item["n"], start, WINDOWS)
        count += errors
        line = f"N = {item['n']}: {errors} wrong fb windows"
        bits, _ = code(item["n"])
        if bits[0] == 0 and bits[1] == 0:
            windows = int((data["time"][-1] - start) / (4 * period)) - 2
            wrong = ratio_errors(clock, edges(data, "cnt", vdd), 4, start, windows)
            tap += wrong
            line += f", {wrong} wrong cnt windows of {windows}"
        print(line, file=sys.stderr)
    return count, tap


def droop_figure(folder, item, vdd):
    names = [f"xdut.xcell{cell}.{node}" for cell in range(CELLS) for node in DROOP_NODES]
    data = waveforms.read_wrdata(folder / item["file"], names)
    start = DELAY + SETTLE_PERIODS * item["n"] / item["frequency"]
    worst_name, worst = None, -1.0
    for name in names:
        value = plateau_droop(data["time"], data[name], vdd, start, DROOP_GUARD)
        if value > worst:
            worst_name, worst = name, value
    print(f"worst droop {1e3 * worst:.1f} mV on {worst_name}", file=sys.stderr)
    return 100 * worst / vdd


def power_figure(folder, item, vdd):
    data = waveforms.read_wrdata(folder / item["file"], ["fb", "i(vdd_mmd)"])
    fb = edges(data, "fb", vdd)
    start = DELAY + SETTLE_PERIODS * item["n"] / item["frequency"]
    fb = fb[fb >= start]
    if fb.size < POWER_WINDOWS + 1:
        raise ValueError(f"power run has {fb.size} fb edges after start-up")
    return waveforms.average_power(data["time"], data["i(vdd_mmd)"], vdd,
                                   fb[0], fb[POWER_WINDOWS])


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as exc:
        sys.exit(f"mmd bench needs the signoff environment: {exc}")
    if corner not in RING_TOP_GHZ:
        sys.exit(f"no test frequency for corner {corner}")
    ring_top, source = RING_TOP_GHZ[corner]
    frequency = TEST_MARGIN * ring_top * 1e9
    print(f"test frequency {frequency / 1e9:.3f} GHz ({source})", file=sys.stderr)

    count_vectors = ["v(ck)", "v(fb)", "v(cnt)"]
    periods = SETTLE_PERIODS + WINDOWS + 1
    counts = [case(f"n{n}", n, frequency, periods * n + 2, count_vectors) for n in N_RANGE]
    droop = case("droop", DROOP_N, DROOP_FREQUENCY, (SETTLE_PERIODS + DROOP_PERIODS) * DROOP_N + 2,
                 [f"v(xdut.xcell{cell}.{node})" for cell in range(CELLS) for node in DROOP_NODES])
    power = case("power", POWER_N, POWER_FREQUENCY, (SETTLE_PERIODS + POWER_WINDOWS + 1) * POWER_N + 2,
                 ["v(fb)", "i(vdd_mmd)"])

    # two decks of about equal length
    body = circuit(header, netlist)
    decks = {
        "low": [item for item in counts if item["n"] <= 16] + [droop],
        "high": [item for item in counts if item["n"] > 16] + [power],
    }
    for name, runs in decks.items():
        write_deck(folder / f"mmd_{name}.sp", body, runs)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, folder / f"mmd_{name}.sp", folder / f"mmd_{name}.log")
                for name in decks]
        for job in jobs:
            job.result()

    count, tap = count_figures(folder, counts, vdd)
    droop_pct = droop_figure(folder, droop, vdd)
    power_w = power_figure(folder, power, vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"count_errors = {count}")
    print(f"tap_errors = {tap}")
    print(f"droop_pct = {droop_pct:.3f}")
    print(f"power_mw = {1e3 * power_w:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
