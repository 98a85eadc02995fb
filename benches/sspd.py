"""Sub-sampling detector bench: pulser, sampler, gmpump and lockdet, driven from the ring.

The ring runs at its 5.0 GHz lock point with the tap buffers and loads of
the top (benches/front.py), the bias cell feeds the pump and lockdet, and
benches/sspd/path.sp holds the rest of the path. A settling run gives the
state from which every point starts, so the ring, its taps and the detector
are in steady state and each sample is the only one of its run. The hold
capacitors start at the steady held voltage of the point, from the tap at
the sampling instant and the held offset of two runs at the lock point.

Timing error follows waveforms.phase_errors: the falling edge of smp minus
the nearest rising zero crossing of v(vp) - v(vn), so a late ring gives a
negative error. The pump current is the current into out averaged over the
reference period, positive when gmpump sources. out is held by a voltage
source that stands in for the filter capacitor and serves as the ammeter.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import front  # noqa: E402
import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

DECKS = Path(__file__).resolve().parent / "sspd"
TREF = 4e-9
REF_DELAY = 1.0e-9
# a 3 ps step moved the held voltage by 2 mV and the pump current by 0.7 nA against 1 ps, 2 ps
# by 0.3 mV and 0.1 nA
STEP = 2e-12
# with doubled wire loads at ss_hot the pump window closes 0.81 ns after the reference edge, the
# charge is read to 0.15 ns later and inwin settles only about 0.3 ns after the window
WINDOW_AFTER = 1.2e-9
QUIET_BEFORE = 0.4e-9
SETTLE_AFTER_WINDOW = 0.15e-9
INWIN_AFTER_WINDOW = 0.3e-9
STOP_MARGIN = 20e-12
# settling run: the bias cell starts and the bank nodes settle before the reference edge, and the
# run keeps the ring periods before the snapshot and the first pump window after it
SETTLE_REFERENCE = 1.4e-9
SNAPSHOT_LEAD = 0.1e-9
SAMPLE_AFTER = 0.4e-9
KEEP_PERIODS = 2.5
BIAS_SETTLE = 3e-9
# the first reference edge of a point that starts from the snapshot
EARLIEST = 0.06e-9
# a deck started from the snapshot does not begin exactly in it: ib_gm and the stacked mid nodes of the
# pump's references are kicked at the first time point and take about 0.7 ns to return, and an earlier
# window lost the whole sink current, so a point whose charge is read has its reference edge later
PUMP_SETTLE = 0.8e-9
# smp and pump start up to vdd/2 at the first time point of such a deck and fall within 10 ps
START_KICK = 20e-12
HOLD_PROBE = 0.02
# a sampler that tracks for many time constants leaves a memory within the runs' numerical noise
# of zero (-0.00015 at ss_hot), read as zero
MEMORY_NOISE = 0.002
HELD_AFTER = 30e-12
TARGET = 5.0e9
ERRORS_5G0_PS = (-60, -32, -20, -12, -6, 0, 6, 12, 20, 32, 60)
# the dense grid reaches past the 5 ps linear range so that its end is read between points 2 ps apart
DENSE_SPAN_PS = 8.0
DENSE_STEP_PS = 2.0
FILL_PASSES = 2
CENTRAL_PS = 5.0
LOCAL_PS = 3.0
COMPRESSION = 0.2
NEAR_PS = 1.0
MIDDLE_CODE = 8
GM_SPAN = 0.02
VCTRL_MARGIN = 0.15
WAVES = ["v(vp)", "v(vn)", "v(smp)", "v(pump)", "v(hp)", "v(hn)", "v(inwin)",
         "i(vout)", "v(ref)"]
# nets outside the ring kept from the snapshot in decks whose detector starts from uic
BIAS_NETS = ("vp", "vn", "ib_gm", "ib_det", "ib_fll", "ib_buf", "vmid", "en_bias")
# the pump and lockdet start from 0 V, never from the snapshot: started there with uic, the pump's
# references were kicked above vdd at the first time point and the sink reference was still 0.13 V
# low at the window 1.3 ns later, which moved the current zero by about 0.1 V of held hp - hn; from
# 0 V they settle within the 0.8 ns before the first window
PUMP_NETS = ("csrc", "csnk")
PUMP_PREFIXES = ("xgmpump.", "xlockdet.")


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1], trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("mean_over needs two or more finite samples of equal length")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is outside the record")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0))


def _sorted_pairs(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError("need three or more points of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite point in the characteristic")
    order = np.argsort(x)
    if np.any(np.diff(x[order]) <= 0):
        raise ValueError("repeated timing error in the characteristic")
    return x[order], y[order]


def zero_crossing(error, current):
    """Timing error at which the pump current changes from sourcing to sinking.

    The characteristic must change sign exactly once, from positive (late
    ring, sourcing) to negative (early ring, sinking), as the error rises.
    """
    error, current = _sorted_pairs(error, current)
    positive = current > 0
    changes = np.flatnonzero(positive[:-1] != positive[1:])
    if changes.size != 1:
        raise ValueError(f"the characteristic changes sign {changes.size} times, needs 1")
    k = changes[0]
    if not positive[k]:
        raise ValueError("the characteristic goes from sinking to sourcing: wrong sign")
    return float(error[k] - current[k] * (error[k + 1] - error[k]) / (current[k + 1] - current[k]))


def central_slope(error, current, centre, half_width):
    """Least-squares slope of the points within half_width of centre (two or more)."""
    error, current = _sorted_pairs(error, current)
    near = np.abs(error - centre) <= half_width
    if np.count_nonzero(near) < 2:
        raise ValueError(f"fewer than 2 points within {half_width} of {centre}")
    return float(np.polyfit(error[near], current[near], 1)[0])


def linear_sides(error, current, centre, slope, compression=COMPRESSION):
    """Extent of the linear part of the characteristic on each side of centre, (early, late).

    On each side the range ends where the current first departs from the
    central line slope * (error - centre) by more than the given fraction,
    short of it or beyond it, interpolated between points. Points within 1 ps
    of centre are left out, because their current is too small to judge a
    ratio. A side that stays linear to the end of the sweep raises, because
    its range is not known. The early side holds the errors below centre.
    """
    error, current = _sorted_pairs(error, current)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("slope must be finite and non-zero")
    sides = []
    for direction in (-1, 1):
        distance = direction * (error - centre)
        pick = np.flatnonzero(distance >= NEAR_PS)
        pick = pick[np.argsort(distance[pick])]
        if pick.size == 0:
            raise ValueError("no point of the characteristic on one side of the centre")
        line = slope * (error[pick] - centre)
        departure = np.abs(current[pick] / line - 1)
        outside = np.flatnonzero(departure > compression)
        if outside.size == 0:
            raise ValueError("the characteristic stays linear to the end of the sweep")
        j = outside[0]
        if j == 0:
            sides.append(float(distance[pick[0]]))
            continue
        d0, d1 = distance[pick[j - 1]], distance[pick[j]]
        r0, r1 = departure[j - 1], departure[j]
        sides.append(float(d0 + (compression - r0) * (d1 - d0) / (r1 - r0)))
    return tuple(sides)


def linear_range(error, current, centre, slope, compression=COMPRESSION):
    """Half-width of the linear part of the characteristic, the smaller of its two sides."""
    return min(linear_sides(error, current, centre, slope, compression))


def window_edges(error, inside, centre):
    """Timing errors where the lock window opens and closes around centre.

    inside holds 1 where inwin was high. The run of ones that holds the point
    nearest centre must end before both ends of the sweep; each edge is the
    midpoint between the last point inside and the first outside.
    """
    error, inside = _sorted_pairs(error, inside)
    if not np.all(np.isin(inside, (0, 1))):
        raise ValueError("inwin samples must be 0 or 1")
    k = int(np.argmin(np.abs(error - centre)))
    if inside[k] != 1:
        raise ValueError("inwin is low at the lock point")
    low = k
    while low > 0 and inside[low - 1] == 1:
        low -= 1
    high = k
    while high < error.size - 1 and inside[high + 1] == 1:
        high += 1
    if low == 0 or high == error.size - 1:
        raise ValueError("the window reaches the end of the sweep")
    return (float(0.5 * (error[low - 1] + error[low])),
            float(0.5 * (error[high] + error[high + 1])))




def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise RuntimeError("not run by signoff, missing " + " ".join(missing))
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def knobs(**values):
    """alterparam lines for the given .param knobs, bits of a trim code expanded."""
    lines = []
    for name, value in values.items():
        if name == "code":
            lines += [f"alterparam bit{k}={bit}" for k, bit in enumerate(code_bits(value))]
        else:
            lines.append(f"alterparam {name}={value:.6g}")
    return lines


def write_deck(setup, name, body, control, extra=()):
    """Deck that includes the corner, the cells, one circuit file of benches/sspd and extra lines."""
    # klu takes a quarter off the transients, and in the pump's .dc its gmin stepping reports a
    # singular matrix
    solver = " klu" if body == "path.sp" else ""
    lines = [f"sspd {name}", f".include {setup['header']}", f".include {setup['netlist']}",
             f".include {DECKS / body}", *extra, f".option method=trap{solver}", ".control",
             "set num_threads=1"]
    lines += control + [".endc", ".end"]
    deck = Path(setup["folder"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(setup, name, body, control, extra=()):
    """Run a deck after deleting its data files, so that no earlier run can be read."""
    folder = Path(setup["folder"])
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    deck = write_deck(setup, name, body, control, extra)
    return ngspice_run.run(deck, folder / f"{name}.log")


def transient_runs(name, runs):
    """Control lines for a list of knob settings, one transient and one data file each."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, values in enumerate(runs):
        values = dict(values)
        stop = values.pop("stop")
        lines += knobs(**values) + ["reset", f"tran {STEP} {stop:.4e} 0 {STEP} uic",
                                    f"wrdata {name}_{index}.txt " + " ".join(WAVES)]
    return lines


def read_run(setup, name, index):
    return wf.read_wrdata(Path(setup["folder"]) / f"{name}_{index}.txt", WAVES)


def reference_edge(data, vdd, after=0.0):
    edges = wf.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size < 1:
        raise ValueError("no reference edge reached the deck")
    return float(edges[0])


def first_cycle(data, vdd):
    """Reference edge, smp rise, sampling instant and pump window after the first reference edge."""
    t = data["time"]
    start = reference_edge(data, vdd)
    before = (t > max(start - QUIET_BEFORE, t[0] + START_KICK)) & (t < start)
    if np.any(data["v(smp)"][before] > vdd / 2) or np.any(data["v(pump)"][before] > vdd / 2):
        raise ValueError("smp or pump is high before the reference edge: start-up not settled")
    found = []
    for signal, edge in (("v(smp)", "rise"), ("v(smp)", "fall"),
                         ("v(pump)", "rise"), ("v(pump)", "fall")):
        edges = wf.crossings(t, data[signal], vdd / 2, edge)
        edges = edges[(edges > start) & (edges < start + TREF / 2)]
        if edges.size != 1:
            raise ValueError(f"{signal} has {edges.size} {edge} edges after the reference edge")
        found.append(float(edges[0]))
    return (start, *found)


def window_current(data, vdd, period=TREF):
    """Average current into out over the reference period, from a run that ends after the window.

    The charge is integrated from the reference edge to 0.15 ns after the pump
    window and divided by the whole period, because out carries only the
    closed-window leakage (sspd_leak) for the rest of it.
    """
    t = data["time"]
    start, _, _, _, pump_fall = first_cycle(data, vdd)
    end = pump_fall + SETTLE_AFTER_WINDOW
    return mean_over(t, data["i(vout)"], start, end) * (end - start) / period


def sweep_stops(data, vdd):
    """Times after the reference edge at which the charge and inwin are read, from one run.

    The pulser alone sets the window, so the stops hold for every point. The
    margin covers the numerical spread of the window between runs, under 1 ps.
    """
    start, *_, pump_fall = first_cycle(data, vdd)
    return (pump_fall - start + SETTLE_AFTER_WINDOW + STOP_MARGIN,
            pump_fall - start + INWIN_AFTER_WINDOW + STOP_MARGIN)


def sample_error(data, vdd):
    sample = first_cycle(data, vdd)[2]
    return float(wf.phase_errors([sample], data["time"], data["v(vp)"] - data["v(vn)"])[0])


def sampling_instant(data, vdd):
    """Falling edge of smp after the first reference edge, in a run that may end before the pump window."""
    t = data["time"]
    start = reference_edge(data, vdd)
    before = (t > max(start - QUIET_BEFORE, t[0] + START_KICK)) & (t < start)
    if np.any(data["v(smp)"][before] > vdd / 2):
        raise ValueError("smp is high before the reference edge: start-up not settled")
    found = []
    for edge in ("rise", "fall"):
        edges = wf.crossings(t, data["v(smp)"], vdd / 2, edge)
        edges = edges[(edges > start) & (edges < start + TREF / 2)]
        if edges.size != 1:
            raise ValueError(f"v(smp) has {edges.size} {edge} edges after the reference edge")
        found.append(float(edges[0]))
    return found[1]


def held_at_sample(data, vdd):
    """hp and hn just after the sampling instant."""
    sample = sampling_instant(data, vdd)
    t = data["time"]
    if sample + HELD_AFTER > t[-1]:
        raise ValueError("the run ends before the held voltage is read")
    return (float(np.interp(sample + HELD_AFTER, t, data["v(hp)"])),
            float(np.interp(sample + HELD_AFTER, t, data["v(hn)"])))


def charge_point(data, vdd, period=TREF):
    """Timing error and pump current of one point, from a run that may end once the charge is read."""
    return {"error_ps": sample_error(data, vdd) * 1e12,
            "current_na": window_current(data, vdd, period) * 1e9}


def measure_point(data, vdd, period=TREF):
    """One point of the characteristic from a run that ends after inwin has settled."""
    t = data["time"]
    start, smp_rise, sample, pump_rise, pump_fall = first_cycle(data, vdd)
    if pump_fall + INWIN_AFTER_WINDOW > t[-1]:
        raise ValueError("the run ends before inwin has settled")
    error = wf.phase_errors([sample], t, data["v(vp)"] - data["v(vn)"])[0]
    held = np.interp(sample + HELD_AFTER, t, data["v(hp)"] - data["v(hn)"])
    inwin = np.interp(pump_fall + INWIN_AFTER_WINDOW, t, data["v(inwin)"])
    if vdd * 0.2 < inwin < vdd * 0.8:
        raise ValueError(f"inwin is mid-rail ({inwin:.3f} V) at {error * 1e12:.1f} ps")
    crossing = np.interp(sample, t, 0.5 * (data["v(vp)"] + data["v(vn)"]))
    return {"error_ps": error * 1e12, "current_na": window_current(data, vdd, period) * 1e9,
            "held_v": held, "inwin": int(inwin > vdd / 2), "common_v": crossing,
            "smp_width_ps": (sample - smp_rise) * 1e12,
            "pump_delay_ps": (pump_rise - sample) * 1e12,
            "pump_width_ps": (pump_fall - pump_rise) * 1e12}


def disabled_ok(data, vdd, settled):
    """1 when a reference edge reached the deck after it settled and smp, pump and inwin stayed low."""
    after = data["time"] >= settled
    if np.count_nonzero(after) < 2:
        raise ValueError("the disabled run ends before it has settled")
    reference_edge(data, vdd, settled)
    quiet = all(np.max(data[name][after]) < 0.1 * vdd for name in ("v(smp)", "v(pump)", "v(inwin)"))
    return int(quiet)


def balance_error_ps(currents_na, kd_na_per_ps):
    """Worst equivalent static phase error of the pump alone, from its currents at zero input."""
    currents = np.asarray(currents_na, dtype=float)
    if currents.size < 1 or not np.all(np.isfinite(currents)):
        raise ValueError("balance needs finite currents at zero input")
    if not kd_na_per_ps > 0:
        raise ValueError("Kd must be positive")
    return float(np.max(np.abs(currents)) / kd_na_per_ps)


# pump and sampler runs

def dc_control(vdd, vctrl_v=None):
    """Leakage at three out levels (window closed, then disabled), then gm at every trim code."""
    low, high = VCTRL_MARGIN, vdd - VCTRL_MARGIN
    vctrl_v = vdd / 2 if vctrl_v is None else vctrl_v
    lines = knobs(pump_on=0, en=1, code=MIDDLE_CODE) + [
        "reset", f"dc vout {low:.4f} {high:.4f} {(high - low) / 2:.4f}", "print i(vout) > leak_on.out"]
    lines += knobs(en=0) + [
        "reset", f"dc vout {low:.4f} {high:.4f} {(high - low) / 2:.4f}", "print i(vout) > leak_off.out"]
    lines += knobs(pump_on=1, en=1, vout=vctrl_v)
    for code in range(16):
        lines += knobs(code=code) + ["reset", f"dc vdiff {-GM_SPAN / 2} {GM_SPAN / 2} {GM_SPAN / 4}",
                                     f"print i(vout) > gm_{code}.out"]
    return lines


def leak_figures(enabled_a, disabled_a):
    """Leakage figures (nA) from the three-point out sweeps with the window closed."""
    enabled = np.asarray(enabled_a, dtype=float)
    disabled = np.asarray(disabled_a, dtype=float)
    if enabled.size != 3 or disabled.size != 3:
        raise ValueError("leakage needs three operating points in each state")
    if not (np.all(np.isfinite(enabled)) and np.all(np.isfinite(disabled))):
        raise ValueError("non-finite leakage")
    return {"pump_leak_na": enabled[1] * 1e9,
            "pump_leak_max_na": float(np.max(np.abs(enabled))) * 1e9,
            "pump_leak_off_max_na": float(np.max(np.abs(disabled))) * 1e9}


def gm_from_sweep(vdiff, current):
    """Transconductance (S), positive when hp above hn makes the pump sink."""
    vdiff = np.asarray(vdiff, dtype=float)
    current = np.asarray(current, dtype=float)
    if vdiff.size < 3 or vdiff.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("gm needs three or more finite points")
    return float(-np.polyfit(vdiff, current, 1)[0])


def trim_figures(gms):
    """Gains relative to the middle code, and the span of the trim."""
    gms = np.asarray(gms, dtype=float)
    if gms.size != 16 or not np.all(gms > 0):
        raise ValueError("need 16 positive gains")
    if np.any(np.diff(gms) <= 0):
        raise ValueError("the trim is not monotonic")
    return gms / gms[MIDDLE_CODE]


def read_print(folder, name, column):
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    return print_table(path.read_text(), [column])[column]


def bias_nodeset(state):
    """.nodeset lines that start the bias cell in a .dc or .ac deck from a transient snapshot.

    The cell's outputs are left free: with the pump disabled a nodeset on
    ib_gm put the first Newton step on a singular matrix.
    """
    found = {node: value for node, value in state.items() if node.startswith("xbias.")}
    if not found:
        raise ValueError("the snapshot holds no node of the bias cell")
    return front.ic_lines(found, ".nodeset")


def pump_dc(setup, vctrl_v=None, nodeset=()):
    folder = Path(setup["folder"])
    outputs = ["leak_on.out", "leak_off.out"] + [f"gm_{code}.out" for code in range(16)]
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    text = run(setup, "dc", "pump_dc.sp", dc_control(setup["vdd"], vctrl_v), nodeset)
    figures = leak_figures(read_print(folder, "leak_on.out", "i(vout)"),
                           read_print(folder, "leak_off.out", "i(vout)"))
    vdiff = np.linspace(-GM_SPAN / 2, GM_SPAN / 2, 5)
    gms = []
    for code in range(16):
        current = read_print(folder, f"gm_{code}.out", "i(vout)")
        if current.size != vdiff.size:
            raise ValueError(f"dc sweep of code {code} has {current.size} points")
        gms.append(gm_from_sweep(vdiff, current))
    return figures, np.array(gms), text


def bias_start(setup, name="bias_start"):
    """.nodeset lines of the bias cell from a transient of the cell alone into its loads."""
    lines = ["Vdd vdd 0 {vdd}", "Ren_bias en_bias vdd 10k",
             "xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias",
             "Nload_gm ib_gm ib_gm 0 0 nmos_lvt l=21n nfin=8",
             "Nload_det ib_det ib_det 0 0 nmos_lvt l=21n nfin=8",
             "Nload_fll ib_fll ib_fll 0 0 nmos_lvt l=21n nfin=8",
             "Nload_buf ib_buf ib_buf 0 0 nmos_lvt l=21n nfin=2", ".option method=trap"]
    vectors = front.settle(setup, name, lines, BIAS_SETTLE, 0.1e-9, 10e-12)
    return bias_nodeset(front.state_at(vectors, BIAS_SETTLE))


def trim_ratios(folder, header, netlist, vdd, vctrl_v=None, nodeset=None):
    """Pump gains of the 16 trim codes relative to the middle code, from .dc sweeps with out at vctrl_v."""
    setup = {"folder": Path(folder), "header": header, "netlist": netlist, "vdd": vdd}
    nodeset = bias_start(setup) if nodeset is None else nodeset
    _, gms, _ = pump_dc(setup, vctrl_v, nodeset)
    return trim_figures(gms)


def f3db_from_log(text):
    values = [line.split() for line in text.splitlines() if line.strip().lower().startswith("f3db")]
    if len(values) != 1 or len(values[0]) < 3:
        raise ValueError("f3db measurement missing")
    try:
        f3db = float(values[0][2])
    except ValueError:
        raise ValueError(f"f3db value {values[0][2]!r} is not a number") from None
    if not 1e9 < f3db < 1e13:
        raise ValueError(f"f3db {f3db:.4g} Hz is implausible")
    return f3db


def ron_ch_ps(f3db):
    """Time constant of the tracking sampler from its -3 dB frequency."""
    return 1e12 / (2 * np.pi * f3db)


def gate_loads(netlist_text, cell, pins, nets, rails=("vdd", "vss")):
    """Copies of a cell's transistors whose gates are on the given pins, each on its own.

    nets maps the cell's ports to the deck's nets. Source and bulk of each copy
    go to the net of its bulk port and the drain to the other rail, so that it
    conducts in saturation as an input pair does; with drain and source on one
    rail the copy has no operating point.
    """
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError(f"no {cell} subcircuit in the netlist")
    lines = []
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith(("n", "m")) or words[2] not in pins:
            continue
        if words[4] not in rails:
            raise ValueError(f"{cell} device {words[0]} has its bulk on {words[4]}, not a rail")
        bulk = nets[words[4]]
        drain = nets[rails[1] if words[4] == rails[0] else rails[0]]
        lines.append(f"{words[0]}_{cell}_gate {drain} {nets[words[2]]} {bulk} {bulk} "
                     + " ".join(words[5:]))
    if not lines:
        raise ValueError(f"no device of {cell} has its gate on {', '.join(pins)}")
    return lines


def measure_ac(setup, nodeset):
    loads = gate_loads(Path(setup["netlist"]).read_text(), "lockdet", ("csrc", "csnk"),
                       {"vdd": "vdd_back", "vss": "0", "csrc": "csrc", "csnk": "csnk"})
    control = ["op", "ac dec 50 1e8 1e13", "meas ac f3db when vm(hp)=0.70711 fall=1"]
    text = run(setup, "ac", "sampler_ac.sp", control, [*loads, *nodeset])
    return {"ron_ch_ps": ron_ch_ps(f3db_from_log(text))}


def write_csv(path, rows):
    keys = list(rows[0])
    lines = ["# generated by benches/sspd.py", ",".join(keys)]
    lines += [",".join(f"{row[key]:.6g}" for key in keys) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def print_table(text, names):
    """Values of the named vectors from ngspice print output, one list per name."""
    values = {name: [] for name in names}
    header = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "Index":
            header = [word.lower() for word in words]
            continue
        if header and words and words[0].isdigit() and len(words) == len(header):
            for name in names:
                if name in header:
                    values[name].append(float(words[header.index(name)]))
        elif len(words) == 3 and words[1] == "=" and words[0].lower() in values:
            values[words[0].lower()].append(float(words[2]))
    for name, found in values.items():
        if not found:
            raise ValueError(f"{name} not found in the ngspice output")
    return {name: np.array(found) for name, found in values.items()}


def summarise(rows, period, memory):
    """Figures of the characteristic, its held voltage taken to the steady state with the memory."""
    error = np.array([row["error_ps"] for row in rows])
    current = np.array([row["current_na"] for row in rows])
    steady = steady_held(np.array([row["held_v"] for row in rows]),
                         np.array([row["start_v"] for row in rows]), memory)
    inside = np.array([row["inwin"] for row in rows])
    centre = zero_crossing(error, current)
    slope = central_slope(error, current, centre, LOCAL_PS)
    held_slope = central_slope(error, steady, centre, CENTRAL_PS)
    early_span, late_span = linear_sides(error, current, centre, slope)
    span = min(early_span, late_span)
    late = current[error < centre]
    early = current[error > centre]
    sign_ok = int(slope < 0 and late.size > 0 and early.size > 0
                  and np.all(late > 0) and np.all(early < 0))
    nearest = rows[int(np.argmin(np.abs(error - centre)))]
    figures = {"kd_5g0_na_per_ps": -slope,
               "zero_error_ps": centre,
               "steady_slope_mv_per_ps": held_slope * 1e3,
               "dvdphi_v_per_rad": held_slope * period * 1e12 / (2 * np.pi),
               "tap_crossing_v": nearest["common_v"],
               "lin_range_ps": span,
               "lin_range_early_ps": early_span,
               "lin_range_late_ps": late_span,
               "sign_ok": sign_ok,
               "smp_width_ps": nearest["smp_width_ps"],
               "pump_delay_ps": nearest["pump_delay_ps"],
               "pump_duty": nearest["pump_width_ps"] * 1e-12 / TREF}
    figures.update(lockdet_figures(error, inside, centre, span))
    return figures


def sampler_memory(held_plus, held_minus, start_plus, start_minus):
    """Share of the held difference before a sample that is left after it.

    Each argument is an (hp, hn) pair of one of two runs that differ only in
    the hold capacitors' start.
    """
    values = np.array([held_plus, held_minus, start_plus, start_minus], dtype=float)
    if values.shape != (4, 2) or not np.all(np.isfinite(values)):
        raise ValueError("the memory needs finite (hp, hn) pairs of two runs")
    held = values[0, 0] - values[0, 1] - (values[1, 0] - values[1, 1])
    start = values[2, 0] - values[2, 1] - (values[3, 0] - values[3, 1])
    if start == 0:
        raise ValueError("the two runs start the hold capacitors alike")
    memory = held / start
    if -MEMORY_NOISE <= memory < 0:
        memory = 0.0
    if not 0 <= memory < 1:
        raise ValueError(f"sampler memory {memory:.3g} is outside 0 to 1")
    return float(memory)


def steady_held(after, start, memory):
    """Held voltage that a sample would leave on itself, from one sample and its start."""
    if not 0 <= memory < 1:
        raise ValueError(f"sampler memory {memory:.3g} is outside 0 to 1")
    after = np.asarray(after, dtype=float)
    start = np.asarray(start, dtype=float)
    if after.shape != start.shape or not (np.all(np.isfinite(after)) and np.all(np.isfinite(start))):
        raise ValueError("held and start voltages must be finite and of equal length")
    return (after - memory * start) / (1 - memory)


def lockdet_figures(error, inside, centre, span):
    """Lock window around the zero of the characteristic, or why it has no edges.

    A window that stays open to an end of the sweep gives lockdet_closed = 0,
    and inwin low at the point nearest the zero gives lockdet_inwin_at_zero =
    0, both with no edges, because the edges are not known. No row reads these
    figures, so the detector's rows are still measured.
    """
    try:
        low, high = window_edges(error, inside, centre)
    except ValueError as exc:
        print(f"lockdet: {exc}", file=sys.stderr)
        if "end of the sweep" in str(exc):
            return {"lockdet_closed": 0}
        if "low at the lock point" in str(exc):
            return {"lockdet_inwin_at_zero": 0}
        raise
    return {"lockdet_inwin_at_zero": 1, "lockdet_closed": 1, "lockdet_low_ps": low - centre, "lockdet_high_ps": high - centre,
            "lockdet_ratio": 0.5 * (high - low) / span}


def settings(vdd, **changes):
    """Every knob of path.sp, so that no alterparam carries over from the run before."""
    values = {"ref_delay": REF_DELAY, "tref": TREF, "vout": vdd / 2, "code": MIDDLE_CODE,
              "en_front": 1, "en_back": 1, "balanced": 0, "hold_p": vdd / 2, "hold_n": vdd / 2}
    unknown = set(changes) - set(values) - {"stop"}
    if unknown:
        raise ValueError("unknown knobs " + " ".join(sorted(unknown)))
    values.update(changes)
    return values


def run_decks(setup, decks, body="path.sp"):
    """Run transient decks on two processes; decks maps a name to (settings, extra lines)."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, setup, name, body, transient_runs(name, runs), extra)
                for name, (runs, extra) in decks.items() if runs]
        for job in jobs:
            job.result()


class Drive:
    """The ring at a lock point and the steady state of the path deck that it drives.

    crossing is the first rising tap crossing after the start of a deck that
    starts from the snapshot, pulser_delay the time from the reference
    source's edge to the sampling instant, and stops the times after that
    edge at which the charge and inwin are read.
    """

    def __init__(self, point, vectors, instant, reference, vdd, body="path.sp", base=None):
        self.point = point
        self.body = body
        self.base = dict(settings(vdd) if base is None else base)
        self.vectors = vectors
        self.instant = instant
        self.state = front.state_at(vectors, instant)
        self.crossing, self.period = front.ring_timing(vectors, instant)
        self.tref = front.reference_period(self.period, TREF)
        data = {"time": vectors["time"], **{name: vectors[name] for name in
                                             ("v(ref)", "v(smp)", "v(pump)")}}
        start, _, sample, _, pump_fall = first_cycle(data, vdd)
        self.pulser_delay = sample - reference
        if not 0 < self.pulser_delay < SAMPLE_AFTER:
            raise ValueError(f"pulser delay {self.pulser_delay * 1e12:.1f} ps is implausible")
        self.stops = (pump_fall - reference + SETTLE_AFTER_WINDOW + STOP_MARGIN,
                      pump_fall - reference + INWIN_AFTER_WINDOW + STOP_MARGIN)

    def lines(self, steady=True):
        """Deck lines of the ring and the start state; a deck that is not steady starts its
        detector from uic and keeps the ring, its taps and the bias cell."""
        state = self.state if steady else front.ring_state(self.state, BIAS_NETS, ("xbias.",))
        state = {node: value for node, value in state.items()
                 if node not in PUMP_NETS and not node.startswith(PUMP_PREFIXES)}
        return (front.param_lines(self.point) + front.ring_lines(supply="vdd_ring")
                + front.ic_lines(state, skip=("hp", "hn")))

    def delay(self, error, earliest=EARLIEST):
        return front.placed_delay(self.crossing, self.pulser_delay, error, self.period, earliest)

    def tap(self, delay):
        """Tap voltages at the sampling instant of a reference edge at delay."""
        vp, vn = front.tap_at(self.vectors, self.instant, self.period, [delay + self.pulser_delay])
        return float(vp[0]), float(vn[0])


def drive(setup, name, target, vout, code, point=None, body="path.sp", base=None):
    """Lock point of the ring (found when not given) and one settling run of the deck.

    The settling run has its reference edge after the snapshot, so that it
    also gives the pulser's timing. base holds the knobs of a deck other than
    path.sp, whose out is then set there.
    """
    vdd = setup["vdd"]
    point = point or front.lock_point(setup, target, f"{name}_ring")
    base = settings(vdd, vout=vout, code=code) if base is None else dict(base)
    solver = " klu" if body == "path.sp" else ""
    lines = [f".include {DECKS / body}", f".option method=trap{solver}",
             *front.param_lines(point), *front.ring_lines(supply="vdd_ring"),
             *front.start_lines(vdd)]
    control = knobs(**dict(base, ref_delay=SETTLE_REFERENCE)) + ["reset"]
    stop = SETTLE_REFERENCE + WINDOW_AFTER
    keep = stop - SETTLE_REFERENCE + SNAPSHOT_LEAD + KEEP_PERIODS / point.frequency
    vectors = front.settle(setup, f"{name}_settle", lines, stop, keep, STEP, control)
    return Drive(point, vectors, SETTLE_REFERENCE - SNAPSHOT_LEAD, SETTLE_REFERENCE, vdd, body,
                 base)


def point_runs(setup, drive_, errors, stop_after, earliest=EARLIEST, **knobs_):
    """Settings of points at the requested errors (s), the hold capacitors started at the tap."""
    runs = []
    for error in errors:
        delay = drive_.delay(error, earliest)
        vp, vn = drive_.tap(delay)
        runs.append(dict(drive_.base, **knobs_, ref_delay=delay, tref=drive_.tref, hold_p=vp,
                         hold_n=vn, stop=delay + stop_after))
    return runs


def split_decks(name, runs, extra):
    """Two decks of alternate runs, for run_decks."""
    return {f"{name}_a": (runs[0::2], extra), f"{name}_b": (runs[1::2], extra)}


def read_split(setup, name, count):
    """Records of split_decks runs in their first order."""
    order = [(f"{name}_a", index) for index in range((count + 1) // 2)]
    order += [(f"{name}_b", index) for index in range(count // 2)]
    records = [read_run(setup, deck, index) for deck, index in order]
    merged = [None] * count
    merged[0::2] = records[:(count + 1) // 2]
    merged[1::2] = records[(count + 1) // 2:]
    return merged


def hold_offsets(setup, name, drive_, **knobs_):
    """Sampler memory and the steady held offsets from the tap at the lock point, by two runs.

    The two runs start the hold capacitors HOLD_PROBE above and below the tap
    in opposite senses on hp and hn.
    """
    base = point_runs(setup, drive_, [0.0], drive_.pulser_delay + HELD_AFTER + STOP_MARGIN,
                      **knobs_)[0]
    runs = []
    for sense in (1, -1):
        runs.append(dict(base, hold_p=base["hold_p"] + sense * HOLD_PROBE,
                         hold_n=base["hold_n"] - sense * HOLD_PROBE))
    run(setup, name, drive_.body, transient_runs(name, runs), drive_.lines())
    held = [held_at_sample(read_run(setup, name, index), setup["vdd"]) for index in range(2)]
    starts = [(values["hold_p"], values["hold_n"]) for values in runs]
    memory = sampler_memory(held[0], held[1], starts[0], starts[1])
    steady = [steady_held([held[0][side], held[1][side]], [starts[0][side], starts[1][side]],
                          memory).mean() for side in range(2)]
    return memory, (steady[0] - base["hold_p"], steady[1] - base["hold_n"])


def steady_points(setup, name, drive_, errors, stop_after, memory, starts=None, **knobs_):
    """Settings and records of points whose hold capacitors start at the steady held voltage.

    A short first run of each point, started at the tap, gives the held
    voltage after one sample, and the memory takes it to the voltage that a
    sample leaves on itself, at which the second run starts. Given starts,
    (hp, hn) pairs of the steady held voltage, the first runs are left out.
    """
    vdd = setup["vdd"]
    first = point_runs(setup, drive_, errors, drive_.pulser_delay + HELD_AFTER + STOP_MARGIN,
                       **knobs_)
    if starts is None:
        run_decks(setup, split_decks(f"{name}_first", first, drive_.lines()), drive_.body)
        starts = []
        for values, data in zip(first, read_split(setup, f"{name}_first", len(first))):
            held = held_at_sample(data, vdd)
            starts.append(steady_held(held, (values["hold_p"], values["hold_n"]), memory))
    if len(starts) != len(first):
        raise ValueError(f"{len(starts)} held starts for {len(first)} points")
    runs = []
    for error, values, start in zip(errors, first, starts):
        delay = drive_.delay(error, PUMP_SETTLE)
        runs.append(dict(values, ref_delay=delay, hold_p=float(start[0]), hold_n=float(start[1]),
                         stop=delay + stop_after))
    run_decks(setup, split_decks(name, runs, drive_.lines()), drive_.body)
    return runs, read_split(setup, name, len(runs))


def interpolated_starts(rows, requested):
    """Steady held starts at requested errors, interpolated in requested error between rows."""
    known = sorted((row["requested_s"], row["hold_p"], row["hold_n"]) for row in rows)
    if len(known) < 2 or len({item[0] for item in known}) < len(known):
        raise ValueError("held starts need two or more rows of distinct requested error")
    table = np.array(known)
    return [(float(np.interp(value, table[:, 0], table[:, 1])),
             float(np.interp(value, table[:, 0], table[:, 2]))) for value in requested]


def balance_point(errors, currents):
    """Error at which the current falls through zero nearest to zero error.

    The tails of a sweep out to 0.38 of a period may cross zero again, so the
    falling crossing nearest zero error is taken.
    """
    errors, currents = _sorted_pairs(errors, currents)
    falls = np.flatnonzero((currents[:-1] > 0) & (currents[1:] <= 0))
    if falls.size == 0:
        raise ValueError("the detector current never falls through zero")
    e0, e1 = errors[falls], errors[falls + 1]
    i0, i1 = currents[falls], currents[falls + 1]
    crossings = e0 + (e1 - e0) * i0 / (i0 - i1)
    return float(crossings[np.argmin(np.abs(crossings))])


def dense_targets(errors, currents, span, step, tolerance=None):
    """Errors of the grid within span of the balance with no measured point within tolerance."""
    centre = balance_point(errors, currents)
    tolerance = step / 2 if tolerance is None else tolerance
    count = int(round(span / step))
    grid = centre + step * np.arange(-count, count + 1)
    measured = np.asarray(errors, dtype=float)
    return [float(target) for target in grid if np.min(np.abs(measured - target)) > tolerance]


def placements(requested, errors, targets):
    """Requested errors expected to land on the targets, from the measured map."""
    requested = np.asarray(requested, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if requested.shape != errors.shape or requested.size < 2:
        raise ValueError("the placement map needs two or more points")
    order = np.argsort(errors)
    return [float(value) for value in np.interp(targets, errors[order], requested[order])]


def sweep(setup, name, drive_, requested, memory, stop_after, measure, span, step,
          passes=FILL_PASSES, **knobs_):
    """Steady points at the requested errors (s), then points on a grid about the balance.

    The grid's points are placed from the measured map of requested to
    measured error, because the sampler moves the tap crossing, and start
    from the steady held voltage interpolated between the points before.
    measure reads a record into a row with error_ps and current_na; rows
    carry the held start as hold_p, hold_n and start_v (their difference),
    and the requested error as requested_s.
    """
    rows, requested, starts = [], list(requested), None
    for index in range(passes + 1):
        if index:
            # the last pass fills only what the final check would miss
            tolerance = step if index == passes else step / 2
            targets = dense_targets([row["error_ps"] for row in rows],
                                    [row["current_na"] for row in rows], span, step, tolerance)
            if not targets:
                break
            requested = placements([row["requested_s"] for row in rows],
                                   [row["error_ps"] for row in rows], targets)
            starts = interpolated_starts(rows, requested)
        runs, records = steady_points(setup, f"{name}{index}", drive_, requested, stop_after,
                                      memory, starts, **knobs_)
        for error, values, data in zip(requested, runs, records):
            row = measure(data)
            row["start_v"] = values["hold_p"] - values["hold_n"]
            row["hold_p"], row["hold_n"] = values["hold_p"], values["hold_n"]
            row["requested_s"] = error
            rows.append(row)
    missing = dense_targets([row["error_ps"] for row in rows], [row["current_na"] for row in rows],
                            span, step, step)
    if missing:
        raise ValueError(f"no detector point within {step:g} ps of "
                         f"{np.round(missing, 1)} ps after {passes} passes")
    return sorted(rows, key=lambda row: row["error_ps"])


def main():
    setup = environment()
    vdd = setup["vdd"]
    started = os.times()
    figures = {}
    ends = (VCTRL_MARGIN, vdd - VCTRL_MARGIN)

    # lock point and the steady state there, with out held at the lock vctrl
    point = front.lock_point(setup, TARGET, "ring_5g0")
    print(f"lock point at {TARGET / 1e9:.1f} GHz: band {point.band}, vctrl {point.vctrl:.4f} V, "
          f"{point.frequency / 1e9:.5f} GHz", file=sys.stderr)
    figures["lock_band"] = point.band
    figures["lock_vctrl_v"] = point.vctrl
    ring = drive(setup, "drive_5g0", TARGET, point.vctrl, MIDDLE_CODE, point)
    nodeset = bias_nodeset(ring.state)

    # memory, pump and sampler, and the runs whose detector starts from uic
    aux = [("zero", end, settings(vdd, ref_delay=ring.delay(0.0, REF_DELAY), tref=ring.tref,
                                  balanced=1, vout=end, stop=ring.delay(0.0, REF_DELAY) + ring.stops[0],
                                  hold_p=sum(ring.tap(ring.delay(0.0))) / 2,
                                  hold_n=sum(ring.tap(ring.delay(0.0))) / 2))
           for end in ends]
    aux += [("idle", end, settings(vdd, en_back=0, vout=end, tref=ring.tref,
                                   stop=REF_DELAY + ring.stops[0])) for end in ends]
    aux += [("disabled", None, settings(vdd, en_front=0, en_back=0, tref=ring.tref,
                                        stop=REF_DELAY + ring.stops[1]))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        held = pool.submit(hold_offsets, setup, "memory", ring)
        other = pool.submit(run, setup, "aux", "path.sp",
                            transient_runs("aux", [values for *_, values in aux]), ring.lines(False))
        dc_figures, gms, _ = pump_dc(setup, None, nodeset)
        figures.update(measure_ac(setup, nodeset))
        memory, offsets = held.result()
        other.result()
    figures.update(dc_figures)
    ratios = trim_figures(gms)
    figures["gm_us"] = gms[MIDDLE_CODE] * 1e6
    figures["trim_low_ratio"] = ratios[0]
    figures["trim_high_ratio"] = ratios[-1]
    figures["trim_span"] = ratios[-1] / ratios[0]
    figures["sampler_memory"] = memory
    print(f"steady held offsets from the tap: hp {offsets[0] * 1e3:.2f} mV, "
          f"hn {offsets[1] * 1e3:.2f} mV", file=sys.stderr)

    zero_input, idle = {}, []
    for index, (kind, end, _) in enumerate(aux):
        data = read_run(setup, "aux", index)
        if kind == "zero":
            zero_input[end] = window_current(data, vdd, ring.tref) * 1e9
        elif kind == "idle":
            idle.append(window_current(data, vdd, ring.tref) * 1e9)
        else:
            figures["disabled_ok"] = disabled_ok(data, vdd, REF_DELAY - QUIET_BEFORE)
    figures["idle_current_low_na"], figures["idle_current_high_na"] = idle
    figures["idle_current_max_na"] = max(abs(value) for value in idle)

    # characteristic at the lock point
    rows = sweep(setup, "sweep", ring, np.array(ERRORS_5G0_PS) * 1e-12, memory, ring.stops[1],
                 lambda data: measure_point(data, vdd, ring.tref), DENSE_SPAN_PS, DENSE_STEP_PS,
                 vout=point.vctrl, code=MIDDLE_CODE)
    write_csv(setup["folder"] / "sspd_characteristic.csv", rows)
    figures.update(summarise(rows, ring.period, memory))
    near = [row for row in rows if abs(row["error_ps"] - figures["zero_error_ps"]) <= 10]
    figures["hold_start_residual_mv"] = max(abs(row["held_v"] - row["start_v"]) for row in near) * 1e3
    figures["balance_low_na"], figures["balance_high_na"] = (zero_input[end] for end in ends)
    figures["balance_error_max_ps"] = balance_error_ps(list(zero_input.values()),
                                                      figures["kd_5g0_na_per_ps"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    finished = os.times()
    cpu = sum(getattr(finished, key) - getattr(started, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, ValueError, RuntimeError, OSError) as exc:
        print(f"sspd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
