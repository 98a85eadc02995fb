"""Sub-sampling detector bench: pulser, sampler, gmpump and lockdet.

The sampler is driven by its tap buffer carrying the 2 fF tap load, and the
tap buffer by two kit inverters fed by complementary pulse sources with 20 ps
edges at the ring frequency. The pulser takes the reference from a kit
inverter. The circuit is benches/sspd/path.sp, and this script sets its
.param knobs and reads the runs.

Timing error follows waveforms.phase_errors: the falling edge of smp minus
the nearest rising zero crossing of v(vp) - v(vn), so a late ring gives a
negative error. The pump current is the current into out averaged over the
reference period, positive when gmpump sources. out is held by a voltage
source that stands in for the filter capacitor and serves as the ammeter.
Transients start from uic with the first reference edge 1.0 ns in, because
at ff_cold ngspice finds no operating point for the pulser deck.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

DECKS = Path(__file__).resolve().parent / "sspd"
TREF = 4e-9
REF_DELAY = 1.0e-9
# a 3 ps step moved the held voltage by 2 mV and the pump current by 0.7 nA against 1 ps, 2 ps
# by 0.3 mV and 0.1 nA
STEP = 2e-12
# short runs reach 1.2 ns past the reference edge, because with doubled wire loads at ss_hot the
# pump window closes 0.81 ns after it, the charge is read to 0.15 ns later and inwin settles
# only about 0.3 ns after the window
SHORT_STOP = REF_DELAY + 1.2e-9
# a run that only places the sample ends a ring period after it
LOCATE_AFTER = 0.5e-9
QUIET_BEFORE = 0.4e-9
SETTLE_AFTER_WINDOW = 0.15e-9
INWIN_AFTER_WINDOW = 0.3e-9
STOP_MARGIN = 20e-12
ERRORS_5G0_PS = (-60, -20, -8, -3, 1, 4, 7, 10, 14, 20, 32, 60)
CENTRAL_PS = 5.0
COMPRESSION = 0.2
NEAR_PS = 1.0
MIDDLE_CODE = 8
GM_SPAN = 0.02
VCTRL_MARGIN = 0.15
WAVES = ["v(vp)", "v(vn)", "v(smp)", "v(pump)", "v(hp)", "v(hn)", "v(inwin)",
         "i(vout)", "i(vdd_front)", "i(vdd_back)", "v(ref)"]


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


def linear_range(error, current, centre, slope, compression=COMPRESSION):
    """Half-width of the linear part of the characteristic, the smaller of its two sides.

    On each side of centre the range ends where the current first falls short
    of the central line slope * (error - centre) by more than the given
    fraction, interpolated between points. Points within 1 ps of centre are
    left out, because their current is too small to judge a ratio. A side
    that never compresses inside the sweep raises, because its range is not
    known.
    """
    error, current = _sorted_pairs(error, current)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("slope must be finite and non-zero")
    sides = []
    for direction in (1, -1):
        distance = direction * (error - centre)
        pick = np.flatnonzero(distance >= NEAR_PS)
        pick = pick[np.argsort(distance[pick])]
        line = slope * (error[pick] - centre)
        ratio = current[pick] / line
        short = np.flatnonzero(ratio < 1 - compression)
        if short.size == 0:
            raise ValueError("the characteristic does not compress inside the sweep")
        j = short[0]
        if j == 0:
            sides.append(float(distance[pick[0]]))
            continue
        d0, d1 = distance[pick[j - 1]], distance[pick[j]]
        r0, r1 = ratio[j - 1], ratio[j]
        sides.append(float(d0 + (1 - compression - r0) * (d1 - d0) / (r1 - r0)))
    return min(sides)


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


def write_deck(setup, name, body, control):
    """Deck that includes the corner, the cells and one circuit file of benches/sspd."""
    # klu takes a quarter off the transients, and in the pump's .dc its gmin stepping reports a
    # singular matrix
    solver = " klu" if body == "path.sp" else ""
    lines = [f"sspd {name}", f".include {setup['header']}", f".include {setup['netlist']}",
             f".include {DECKS / body}", f".option method=trap{solver}", ".control", "set num_threads=1"]
    lines += control + [".endc", ".end"]
    deck = Path(setup["folder"]) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(setup, name, body, control):
    """Run a deck after deleting its data files, so that no earlier run can be read."""
    folder = Path(setup["folder"])
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    deck = write_deck(setup, name, body, control)
    return ngspice_run.run(deck, folder / f"{name}.log")


def transient_runs(name, runs, stop_default=SHORT_STOP):
    """Control lines for a list of knob settings, one transient and one data file each."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, values in enumerate(runs):
        values = dict(values)
        stop = values.pop("stop", stop_default)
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
    before = (t > start - QUIET_BEFORE) & (t < start)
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


def window_current(data, vdd):
    """Average current into out over the reference period, from a run that ends after the window.

    The charge is integrated from the reference edge to 0.15 ns after the pump
    window and divided by the whole period, because out carries only the
    closed-window leakage (sspd_leak) for the rest of it.
    """
    t = data["time"]
    start, _, _, _, pump_fall = first_cycle(data, vdd)
    end = pump_fall + SETTLE_AFTER_WINDOW
    return mean_over(t, data["i(vout)"], start, end) * (end - start) / TREF


def sweep_stops(data, vdd):
    """Stop times after the charge is read and after inwin is read, from a run of the same pulser.

    The margin covers the numerical spread of the window between runs, under 1 ps.
    """
    *_, pump_fall = first_cycle(data, vdd)
    return pump_fall + SETTLE_AFTER_WINDOW + STOP_MARGIN, pump_fall + INWIN_AFTER_WINDOW + STOP_MARGIN


def charge_point(data, vdd):
    """Timing error and pump current of one point, from a run that may end once the charge is read."""
    sample = first_cycle(data, vdd)[2]
    error = wf.phase_errors([sample], data["time"], data["v(vp)"] - data["v(vn)"])[0]
    return {"error_ps": error * 1e12, "current_na": window_current(data, vdd) * 1e9}


def measure_point(data, vdd):
    """One point of the characteristic from a run that ends after inwin has settled."""
    t = data["time"]
    start, smp_rise, sample, pump_rise, pump_fall = first_cycle(data, vdd)
    end = pump_fall + SETTLE_AFTER_WINDOW
    if pump_fall + INWIN_AFTER_WINDOW > t[-1]:
        raise ValueError("the run ends before inwin has settled")
    error = wf.phase_errors([sample], t, data["v(vp)"] - data["v(vn)"])[0]
    held = np.interp(sample + 30e-12, t, data["v(hp)"] - data["v(hn)"])
    inwin = np.interp(pump_fall + INWIN_AFTER_WINDOW, t, data["v(inwin)"])
    if vdd * 0.2 < inwin < vdd * 0.8:
        raise ValueError(f"inwin is mid-rail ({inwin:.3f} V) at {error * 1e12:.1f} ps")
    return {"error_ps": error * 1e12, "current_na": window_current(data, vdd) * 1e9,
            "held_v": held, "inwin": int(inwin > vdd / 2),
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


def idle_current(folder, header, netlist, vdd, vctrl_v):
    """Average current into out (A) with the pump disabled and the pulser running."""
    setup = {"folder": Path(folder), "header": header, "netlist": netlist, "vdd": vdd}
    run(setup, "idle", "path.sp", transient_runs("idle", [settings(vdd, en_back=0, vout=vctrl_v)]))
    return window_current(read_run(setup, "idle", 0), vdd)


def zero_input_current(folder, header, netlist, vdd, vctrl_v, frequency_hz=5e9):
    """Average current into out (A) with both sampler inputs on the same tap waveform.

    The sampling instant is placed where the differential tap crosses zero, so
    the held common mode is the one of the lock point.
    """
    setup = {"folder": Path(folder), "header": header, "netlist": netlist, "vdd": vdd}
    tvco = 1.0 / frequency_hz
    base = locate(setup, "zero_locate", tvco)
    runs = [settings(vdd, tvco=tvco, toff=base, balanced=1, vout=vctrl_v)]
    run(setup, "zero", "path.sp", transient_runs("zero", runs))
    return window_current(read_run(setup, "zero", 0), vdd)


def balance_error(folder, header, netlist, vdd, kd_na_per_ps):
    """Worst equivalent static phase error (ps) of the pump alone at both ends of the vctrl window."""
    currents = [zero_input_current(folder, header, netlist, vdd, end) * 1e9
                for end in (VCTRL_MARGIN, vdd - VCTRL_MARGIN)]
    return balance_error_ps(currents, kd_na_per_ps)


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


def pump_dc(setup, vctrl_v=None):
    folder = Path(setup["folder"])
    outputs = ["leak_on.out", "leak_off.out"] + [f"gm_{code}.out" for code in range(16)]
    for stale in outputs:
        (folder / stale).unlink(missing_ok=True)
    text = run(setup, "dc", "pump_dc.sp", dc_control(setup["vdd"], vctrl_v))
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


def trim_ratios(folder, header, netlist, vdd, vctrl_v=None):
    """Pump gains of the 16 trim codes relative to the middle code, from .dc sweeps with out at vctrl_v."""
    setup = {"folder": Path(folder), "header": header, "netlist": netlist, "vdd": vdd}
    _, gms, _ = pump_dc(setup, vctrl_v)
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


def measure_ac(setup):
    control = ["op", "ac dec 50 1e8 1e13", "meas ac f3db when vm(hp)=0.70711 fall=1"]
    text = run(setup, "ac", "sampler_ac.sp", control)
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


def summarise(rows, period):
    error = np.array([row["error_ps"] for row in rows])
    current = np.array([row["current_na"] for row in rows])
    held = np.array([row["held_v"] for row in rows])
    inside = np.array([row["inwin"] for row in rows])
    centre = zero_crossing(error, current)
    slope = central_slope(error, current, centre, CENTRAL_PS)
    held_slope = central_slope(error, held, centre, CENTRAL_PS)
    span = linear_range(error, current, centre, slope)
    late = current[error < centre]
    early = current[error > centre]
    sign_ok = int(slope < 0 and late.size > 0 and early.size > 0
                  and np.all(late > 0) and np.all(early < 0))
    nearest = rows[int(np.argmin(np.abs(error - centre)))]
    figures = {"kd_5g0_na_per_ps": -slope,
               "zero_error_ps": centre,
               "dvdphi_v_per_rad": held_slope * period * 1e12 / (2 * np.pi),
               "lin_range_ps": span,
               "sign_ok": sign_ok,
               "smp_width_ps": nearest["smp_width_ps"],
               "pump_delay_ps": nearest["pump_delay_ps"],
               "pump_duty": nearest["pump_width_ps"] * 1e-12 / TREF}
    figures.update(lockdet_figures(error, inside, centre, span))
    return figures


def lockdet_figures(error, inside, centre, span):
    """Lock window around the zero of the characteristic, or lockdet_closed = 0.

    A window that stays open to an end of the sweep is reported as such, with
    no edges, because the edges are not known; inwin low at the zero raises.
    """
    try:
        low, high = window_edges(error, inside, centre)
    except ValueError as exc:
        if "end of the sweep" not in str(exc):
            raise
        print(f"lockdet: {exc}", file=sys.stderr)
        return {"lockdet_closed": 0}
    return {"lockdet_closed": 1, "lockdet_low_ps": low - centre, "lockdet_high_ps": high - centre,
            "lockdet_ratio": 0.5 * (high - low) / span}


def settings(vdd, **changes):
    """Every knob of path.sp, so that no alterparam carries over from the run before."""
    values = {"tvco": 200e-12, "toff": 0.0, "vout": vdd / 2, "code": MIDDLE_CODE,
              "en_front": 1, "en_back": 1, "balanced": 0}
    unknown = set(changes) - set(values) - {"stop"}
    if unknown:
        raise ValueError("unknown knobs " + " ".join(sorted(unknown)))
    values.update(changes)
    return values


def run_decks(setup, decks):
    """Run transient decks on two processes; decks maps a name to its list of settings."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, setup, name, "path.sp", transient_runs(name, runs))
                for name, runs in decks.items()]
        for job in jobs:
            job.result()


def sampling_instant(data, vdd):
    """Falling edge of smp after the first reference edge, in a run that may end before the pump window."""
    t = data["time"]
    start = reference_edge(data, vdd)
    before = (t > start - QUIET_BEFORE) & (t < start)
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


def sample_run(setup, name, tvco, toff, stop=None):
    stop = REF_DELAY + LOCATE_AFTER + tvco if stop is None else stop
    run(setup, name, "path.sp",
        transient_runs(name, [settings(setup["vdd"], tvco=tvco, toff=toff, stop=stop)]))
    data = read_run(setup, name, 0)
    sample = sampling_instant(data, setup["vdd"])
    return float(wf.phase_errors([sample], data["time"], data["v(vp)"] - data["v(vn)"])[0]), data


def sample_error(setup, name, tvco, toff):
    return sample_run(setup, name, tvco, toff)[0]


def locate(setup, name, tvco):
    """Ring delay that puts a rising tap crossing on the sampling instant.

    A second run at that delay corrects it by its own error, because the
    tracking sampler moves the crossing by 5 to 20 ps with the phase of the
    sample.
    """
    base = float(np.mod(sample_error(setup, name, tvco, 0.0), tvco))
    return base + sample_error(setup, f"{name}_check", tvco, base)


def locate_window(setup, name, tvco):
    """locate(), and the stop of a run that only reads the charge, from its check run.

    The check run goes on past the pump window. The pulser alone sets the
    window, so the stop holds for every ring delay.
    """
    base = float(np.mod(sample_error(setup, name, tvco, 0.0), tvco))
    error, data = sample_run(setup, f"{name}_check", tvco, base, SHORT_STOP)
    return base + error, sweep_stops(data, setup["vdd"])[0]


def main():
    setup = environment()
    vdd = setup["vdd"]
    started = os.times()
    figures = {}

    # pump, sampler and the idle pump at the low end, whose pulser sets the later runs' stop times
    ends = (VCTRL_MARGIN, vdd - VCTRL_MARGIN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        located = pool.submit(locate, setup, "locate_5g0", 200e-12)
        dc_figures, gms, _ = pump_dc(setup)
        figures.update(measure_ac(setup))
        run(setup, "idle", "path.sp", transient_runs("idle", [settings(vdd, en_back=0, vout=ends[0])]))
        base_5g0 = located.result()
    figures.update(dc_figures)
    ratios = trim_figures(gms)
    figures["gm_us"] = gms[MIDDLE_CODE] * 1e6
    figures["trim_low_ratio"] = ratios[0]
    figures["trim_high_ratio"] = ratios[-1]
    figures["trim_span"] = ratios[-1] / ratios[0]
    idle_low = read_run(setup, "idle", 0)
    charge_read, inwin_read = sweep_stops(idle_low, vdd)

    # characteristic at 5.0 GHz, the pump at zero input, the idle pump at the high end and the
    # disabled path
    runs = [("point", settings(vdd, toff=base_5g0 - error * 1e-12, stop=inwin_read))
            for error in ERRORS_5G0_PS]
    runs += [("zero", settings(vdd, toff=base_5g0, balanced=1, vout=end, stop=charge_read))
             for end in ends]
    runs += [("idle", settings(vdd, en_back=0, vout=ends[1], stop=charge_read)),
             ("disabled", settings(vdd, en_front=0, en_back=0, stop=inwin_read))]
    decks = {"sweep_a": runs[0::2], "sweep_b": runs[1::2]}
    run_decks(setup, {name: [values for _, values in part] for name, part in decks.items()})
    rows, zero_input, idle = [], {}, [window_current(idle_low, vdd) * 1e9]
    for name, part in decks.items():
        for index, (kind, values) in enumerate(part):
            data = read_run(setup, name, index)
            if kind == "point":
                rows.append(measure_point(data, vdd))
            elif kind == "zero":
                zero_input[values["vout"]] = window_current(data, vdd) * 1e9
            elif kind == "idle":
                idle.append(window_current(data, vdd) * 1e9)
            else:
                figures["disabled_ok"] = disabled_ok(data, vdd, REF_DELAY - QUIET_BEFORE)
    figures["idle_current_low_na"], figures["idle_current_high_na"] = idle
    figures["idle_current_max_na"] = max(abs(value) for value in idle)
    rows.sort(key=lambda row: row["error_ps"])
    write_csv(setup["folder"] / "sspd_characteristic.csv", rows)
    figures.update(summarise(rows, 200e-12))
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
