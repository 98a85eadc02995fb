"""Ring taps, the drive of the full-swing tap buffer, and tap buffer input capacitance.

The ring runs in band 0 at vctrl = vdd - 0.15 V with its four tap buffers as
in jasfab_top. The same full-swing buffer is also driven from kit inverters
as the output buffer bench drives it (loaded with the ring node's
capacitance) and as the divider bench drives it (unloaded). The input
capacitance of each kind of buffer is the charge into its p input over one
full-swing edge from a kit inverter, divided by vdd. The circuit and its
knobs are in benches/taps.sp.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms as wf  # noqa: E402
from ngspice_run import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STOP = 3e-9
STEP = 1e-12
SETTLED = 1.5e-9
# the step inputs rise at 0.1 ns and fall at 0.6 ns
RISE_WINDOW = (0.05e-9, 0.55e-9)
FALL_WINDOW = (0.55e-9, 1.05e-9)
VECTORS = ["v(p2)", "v(tap1_p)", "v(tap2_p)", "v(loaded_p)", "v(loaded_out_p)",
           "v(bare_out_p)", "i(vmeter_slow)", "i(vmeter_full)"]


def rise_times(t, v, low, high):
    """20 to 80 % style rise times: from each crossing of low to the next crossing of high."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    starts = wf.crossings(t, v, low, "rise")
    ends = wf.crossings(t, v, high, "rise")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no rise from {low:.3g} V to {high:.3g} V")
    return np.array(times)


def edge_charge(t, current, begin, end):
    """Charge in C carried by current over [begin, end], by the trapezoid rule."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.size < 2 or t.size != current.size or not np.all(np.isfinite(current)):
        raise ValueError("need a finite current record as long as its time axis")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"window {begin:.4g} to {end:.4g} s is outside the record")
    keep = (t >= begin) & (t <= end)
    return float(np.trapezoid(current[keep], t[keep]))


def input_capacitance(t, current, vdd):
    """Mean of the rising and falling edge charges over vdd, in F.

    The two charges must have opposite signs and agree within 10 %, or the
    edge was not a full swing into a capacitive input.
    """
    rise = edge_charge(t, current, *RISE_WINDOW)
    fall = edge_charge(t, current, *FALL_WINDOW)
    if rise * fall >= 0:
        raise ValueError(f"edge charges {rise:.3g} and {fall:.3g} C do not have opposite signs")
    if abs(abs(rise) - abs(fall)) > 0.1 * max(abs(rise), abs(fall)):
        raise ValueError(f"edge charges {rise:.3g} and {fall:.3g} C differ by over 10 %")
    return 0.5 * (abs(rise) + abs(fall)) / vdd


def figures(data, vdd):
    t = data["time"]
    late = t >= SETTLED
    result = {"ring_frequency_ghz": wf.frequency(t[late], data["v(p2)"][late], vdd / 2) / 1e9}
    for name, key in (("ring", "v(p2)"), ("tapbuf", "v(tap1_p)"), ("tapfull", "v(tap2_p)"),
                      ("driver", "v(loaded_p)"), ("tapfull_loaded", "v(loaded_out_p)"),
                      ("tapfull_bare", "v(bare_out_p)")):
        trace = data[key][late]
        result[f"{name}_low_v"] = float(trace.min())
        result[f"{name}_high_v"] = float(trace.max())
        if name != "tapbuf":
            result[f"{name}_rise_ps"] = float(
                np.median(rise_times(t[late], trace, 0.2 * vdd, 0.8 * vdd))) * 1e12
    result["tapbuf_cin_ff"] = input_capacitance(t, data["i(vmeter_slow)"], vdd) * 1e15
    result["tapfull_cin_ff"] = input_capacitance(t, data["i(vmeter_full)"], vdd) * 1e15
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        sys.exit(f"taps bench needs the signoff environment: {exc}")

    data = folder / "taps.txt"
    data.unlink(missing_ok=True)
    deck = folder / "taps.sp"
    deck.write_text("\n".join([
        "taps bench", f".include {header}", f".include {netlist}",
        f".include {ROOT / 'circuits' / 'ring.sp'}", f".include {ROOT / 'benches' / 'taps.sp'}",
        ".option method=trap", "", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", f"tran {STEP:g} {STOP:g} 0 {STEP:g} uic",
        f"wrdata {data.name} {' '.join(VECTORS)}", "quit", ".endc", ".end", ""]))
    run(deck, folder / "taps.log")

    result = figures(wf.read_wrdata(data, VECTORS), vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
