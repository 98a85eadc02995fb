"""Sub-sampling detector bench: pulser, sampler, gmpump and lockdet.

The ring taps are stood in for by two kit inverters fed by complementary
5.0 GHz pulse sources with 20 ps edges, and the reference by a kit inverter
fed by a 250 MHz pulse source. The ring-side delay is stepped so that the
timing error covers about +-60 ps. Each step ends after the first pump
window, and one more run covers a whole reference period for the power.
The transients start from uic with the reference edge 1.2 ns in, because at
ff_cold ngspice finds no operating point for the pulser deck.

Timing error follows waveforms.phase_errors: the falling edge of smp minus
the nearest rising zero crossing of v(vp) - v(vn), so a late ring gives a
negative error. The pump current is the current into out averaged over the
reference period, positive when gmpump sources. gmpump out is held
at vdd/2 by a voltage source that stands in for the 3.7 pF filter capacitor
and serves as the ammeter.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

TREF = 4e-9
TVCO = 200e-12
EDGE = 20e-12
REF_DELAY = 1.2e-9
STEP = 2e-12
ERRORS_PS = (-60, -30, -16, -10, -6, -3, -1, 1, 3, 5, 7, 9, 12, 16, 22, 30, 60)
SHORT_STOP = REF_DELAY + 1.0e-9
QUIET_BEFORE = 0.4e-9
FULL_STOP = REF_DELAY + 1.05 * TREF
CENTRAL_PS = 4.0
COMPRESSION = 0.2
MIDDLE_CODE = 8
TRIM_CODES = (0, 8, 15)
GM_SPAN = 0.02
VCTRL_MARGIN = 0.15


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
    fraction, interpolated between points. A side that never compresses
    inside the sweep raises, because its range is not known.
    """
    error, current = _sorted_pairs(error, current)
    if slope == 0 or not np.isfinite(slope):
        raise ValueError("slope must be finite and non-zero")
    sides = []
    for direction in (1, -1):
        distance = direction * (error - centre)
        pick = np.flatnonzero(distance > 0)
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
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"])}


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def static_bit(name, node, high):
    rail = "vdd" if high else "0"
    return f"R{name} {node} {rail} 10k"


def head(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}",
            "vdd vdd 0 {vdd}", "vdd_front vdd_front 0 {vdd}", "vdd_back vdd_back 0 {vdd}",
            ".option method=trap"]


def bias(names):
    """Bench stand-in for the bias block: a pmos mirror output of 10 uA for each name."""
    # the nodeset is needed because ff_cold finds no operating point from 0 V on this node
    lines = ["Ibias_ref bias_gate 0 10u",
             "Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             ".nodeset v(bias_gate)={vdd-0.3}"]
    for name in names:
        lines.append(f"Nbias_{name} {name} bias_gate vdd vdd pmos_lvt l=21n nfin=4")
    return lines


def path_lines(code, en_front, en_back):
    """Pulser, sampler, gmpump and lockdet with their stated and next-stage loads."""
    bits = code_bits(code)
    lines = ["Cref ref 0 {5f*wscale}",
             "Cvp vp 0 {2f*wscale}", "Cvn vn 0 {2f*wscale}",
             "xpulser vdd_front 0 ref en_front smp smpb pump pumpb pulser",
             "xsampler vdd_front 0 vp vn smp smpb hp hn sampler",
             "xgmpump vdd_back 0 hp hn pump pumpb en_back ib_gm t0 t1 t2 t3 out gmpump",
             "xlockdet vdd_back 0 hp hn pumpb en_back ib_det inwin lockdet",
             "xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R",
             "Cinwin inwin 0 {3f*wscale}",
             static_bit("en_front", "en_front", en_front),
             static_bit("en_back", "en_back", en_back)]
    lines += [static_bit(f"t{k}", f"t{k}", bit) for k, bit in enumerate(bits)]
    lines += [f"Ct{k} t{k} 0 {{3f*wscale}}" for k in range(4)]
    lines += bias(["ib_gm", "ib_det"])
    return lines


def sweep_deck(env, name, runs, ring_base, enabled=True):
    """One deck that steps the ring delay; runs holds (offset in ps, stop time) pairs."""
    delay = f"{{{TVCO + ring_base:.5e}+toff}}"
    lines = head(env, "sspd timing sweep")
    lines += path_lines(MIDDLE_CODE, enabled, enabled)
    lines += ["Vout out 0 {vdd/2}",
              ".param toff=0",
              f"Vref_src ref_src 0 pulse({{vdd}} 0 {REF_DELAY} {EDGE} {EDGE} {TREF / 2 - EDGE} {TREF})",
              "xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_R",
              f"Vring_p ring_p 0 pulse({{vdd}} 0 {delay} {EDGE} {EDGE} {TVCO / 2 - EDGE} {TVCO})",
              f"Vring_n ring_n 0 pulse(0 {{vdd}} {delay} {EDGE} {EDGE} {TVCO / 2 - EDGE} {TVCO})",
              "xring_p 0 vdd ring_p vp INVx2_ASAP7_75t_R",
              "xring_n 0 vdd ring_n vn INVx2_ASAP7_75t_R",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (offset, stop) in enumerate(runs):
        lines += [f"alterparam toff={offset * 1e-12:.4e}", "reset",
                  f"tran {STEP} {stop:.4e} 0 {STEP} uic",
                  f"wrdata {name}_{index}.txt v(vp) v(vn) v(smp) v(pump) v(hp) v(hn) v(inwin) "
                  "i(vout) i(vdd_front) i(vdd_back) v(ref)"]
    lines += [".endc", ".end"]
    return lines


def run_deck(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return ngspice_run.run(deck, env["dir"] / f"{name}.log")


def read_run(env, name, index):
    names = ["v(vp)", "v(vn)", "v(smp)", "v(pump)", "v(hp)", "v(hn)", "v(inwin)",
             "i(vout)", "i(vdd_front)", "i(vdd_back)", "v(ref)"]
    return wf.read_wrdata(env["dir"] / f"{name}_{index}.txt", names)


def first_cycle(data, vdd):
    """Reference edge, smp rise, sampling instant and pump window after the first reference edge."""
    t = data["time"]
    ref_edges = wf.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if ref_edges.size < 1:
        raise ValueError("no reference edge")
    start = ref_edges[0]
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


def locate(env):
    """Ring delay that puts a rising tap crossing on the sampling instant."""
    run_deck(env, "locate", sweep_deck(env, "locate", [(0, SHORT_STOP)], 0.0))
    data = read_run(env, "locate", 0)
    _, _, sample, _, _ = first_cycle(data, env["vdd"])
    error = wf.phase_errors([sample], data["time"], data["v(vp)"] - data["v(vn)"])[0]
    return float(np.mod(error, TVCO))


def measure_point(data, vdd):
    """One point of the characteristic from a run that ends after the pump window.

    The charge into out is integrated from the reference edge to 0.15 ns after
    the pump window and divided by the whole reference period, because out
    carries only the off-state leakage (from the dc deck) for the rest of it.
    """
    t = data["time"]
    start, smp_rise, sample, pump_rise, pump_fall = first_cycle(data, vdd)
    end = pump_fall + 0.15e-9
    vdiff = data["v(vp)"] - data["v(vn)"]
    error = wf.phase_errors([sample], t, vdiff)[0]
    current = mean_over(t, data["i(vout)"], start, end) * (end - start) / TREF
    held = np.interp(sample + 30e-12, t, data["v(hp)"] - data["v(hn)"])
    inwin = np.interp(end, t, data["v(inwin)"])
    if vdd * 0.2 < inwin < vdd * 0.8:
        raise ValueError(f"inwin is mid-rail ({inwin:.3f} V) at {error * 1e12:.1f} ps")
    return {"error_ps": error * 1e12, "current_na": current * 1e9, "held_v": held,
            "inwin": int(inwin > vdd / 2),
            "smp_width_ps": (sample - smp_rise) * 1e12,
            "pump_delay_ps": (pump_rise - sample) * 1e12,
            "pump_width_ps": (pump_fall - pump_rise) * 1e12}


def measure_sweep(env, ring_base):
    """Characteristic over the offsets, and the path power over one whole reference period."""
    vdd = env["vdd"]
    halves = ([(-offset, SHORT_STOP) for offset in ERRORS_PS[0::2]] + [(0, FULL_STOP)],
              [(-offset, SHORT_STOP) for offset in ERRORS_PS[1::2]])
    names = ("sweep_a", "sweep_b")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_deck, env, name, sweep_deck(env, name, runs, ring_base))
                for name, runs in zip(names, halves)]
        jobs.append(pool.submit(run_deck, env, "disabled",
                                sweep_deck(env, "disabled", [(0, SHORT_STOP)], ring_base, False)))
        for job in jobs:
            job.result()

    rows = []
    for name, runs in zip(names, halves):
        for index, (offset, stop) in enumerate(runs):
            data = read_run(env, name, index)
            if stop == FULL_STOP:
                start = first_cycle(data, vdd)[0]
                t = data["time"]
                power = {"power_front_mw": 1e3 * wf.average_power(
                             t, data["i(vdd_front)"], vdd, start, start + TREF),
                         "power_back_mw": 1e3 * wf.average_power(
                             t, data["i(vdd_back)"], vdd, start, start + TREF)}
                continue
            rows.append(measure_point(data, vdd))
    rows.sort(key=lambda row: row["error_ps"])
    power["disabled_ok"] = disabled_ok(read_run(env, "disabled", 0), vdd, REF_DELAY - QUIET_BEFORE)
    return rows, power


def disabled_ok(data, vdd, settled):
    """1 when smp, pump and inwin stay below 10 % of vdd after the settled time, enables low."""
    after = data["time"] >= settled
    if np.count_nonzero(after) < 2:
        raise ValueError("the disabled run ends before it has settled")
    quiet = all(np.max(data[name][after]) < 0.1 * vdd for name in ("v(smp)", "v(pump)", "v(inwin)"))
    return int(quiet)


def dc_deck(env):
    """gm at three trim codes, and leakage into out with the pump off.

    Leakage is taken at out = 0.15 V, vdd/2 and vdd - 0.15 V (the vctrl window),
    with the block enabled and pump low, and again with en low.
    """
    lines = head(env, "sspd gmpump dc")
    lines += bias([f"ib{k}" for k in range(5)])
    lines += ["Vcm cm 0 {vdd/2}", "Vdiff hp_src cm 0", "Ehn hn_src cm hp_src cm -1",
              "Rhp hp hp_src 10k", "Rhn hn hn_src 10k"]
    copies = [(code, True, True) for code in TRIM_CODES] + [(MIDDLE_CODE, False, True),
                                                            (MIDDLE_CODE, False, False)]
    for k, (code, pump_on, enabled) in enumerate(copies):
        bits = code_bits(code)
        lines += [f"xgm{k} vdd_back 0 hp hn pump{k} pumpb{k} en{k} ib{k} "
                  f"t0_{k} t1_{k} t2_{k} t3_{k} out{k} gmpump",
                  f"Vout{k} out{k} 0 {{vdd/2}}",
                  static_bit(f"pump{k}", f"pump{k}", pump_on),
                  static_bit(f"pumpb{k}", f"pumpb{k}", not pump_on),
                  static_bit(f"en{k}", f"en{k}", enabled)]
        lines += [static_bit(f"t{j}_{k}", f"t{j}_{k}", bit) for j, bit in enumerate(bits)]
    span = GM_SPAN
    low, high = VCTRL_MARGIN, env["vdd"] - VCTRL_MARGIN
    lines += [".control",
              f"dc vout3 {low:.4f} {high:.4f} {(high - low) / 2:.4f}", "print i(vout3)",
              f"dc vout4 {low:.4f} {high:.4f} {(high - low) / 2:.4f}", "print i(vout4)",
              f"dc vdiff {-span / 2} {span / 2} {span / 4}",
              "print i(vout0) i(vout1) i(vout2)",
              ".endc", ".end"]
    return lines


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


def measure_dc(env):
    text = run_deck(env, "dc", dc_deck(env))
    leak = print_table(text, ["i(vout3)", "i(vout4)"])
    sweep = print_table(text, ["i(vout0)", "i(vout1)", "i(vout2)"])
    if leak["i(vout3)"].size != 3 or leak["i(vout4)"].size != 3:
        raise ValueError("leakage needs three operating points")
    result = {"pump_leak_na": leak["i(vout3)"][1] * 1e9,
              "pump_leak_max_na": float(np.max(np.abs(leak["i(vout3)"]))) * 1e9,
              "pump_leak_off_max_na": float(np.max(np.abs(leak["i(vout4)"]))) * 1e9}
    vid = np.linspace(-GM_SPAN, GM_SPAN, 5)
    for k, code in enumerate(TRIM_CODES):
        current = sweep[f"i(vout{k})"]
        if current.size != vid.size:
            raise ValueError(f"dc sweep of code {code} has {current.size} points")
        result[f"gm_code{code}_us"] = -np.polyfit(vid, current, 1)[0] * 1e6
    return result


def ac_deck(env):
    """Tracking bandwidth of the sampler with smp held high and the real hold loads."""
    lines = head(env, "sspd sampler tracking")
    lines += ["Vlow low_src 0 0", "Vhigh high_src 0 {vdd}",
              "xsmp 0 vdd low_src smp INVx2_ASAP7_75t_R",
              "xsmpb 0 vdd high_src smpb INVx2_ASAP7_75t_R",
              "Vvp vp 0 dc {vdd/2} ac 1", "Vvn vn 0 dc {vdd/2}",
              "xsampler vdd_front 0 vp vn smp smpb hp hn sampler",
              "xgmpump vdd_back 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out gmpump",
              "xlockdet vdd_back 0 hp hn pumpb en ib_det inwin lockdet",
              "Vout out 0 {vdd/2}", "Cinwin inwin 0 {3f*wscale}",
              static_bit("pump", "pump", True), static_bit("pumpb", "pumpb", False),
              static_bit("en", "en", True)]
    lines += [static_bit(f"t{k}", f"t{k}", bit) for k, bit in enumerate(code_bits(MIDDLE_CODE))]
    lines += bias(["ib_gm", "ib_det"])
    lines += [".control", "op", "ac dec 50 1e8 1e13", "meas ac f3db when vm(hp)=0.70711 fall=1",
              ".endc", ".end"]
    return lines


def measure_ac(env):
    text = run_deck(env, "ac", ac_deck(env))
    values = [line.split() for line in text.splitlines() if line.strip().lower().startswith("f3db")]
    if len(values) != 1 or len(values[0]) < 3:
        raise ValueError("f3db measurement missing")
    f3db = float(values[0][2])
    if not 1e9 < f3db < 1e13:
        raise ValueError(f"f3db {f3db:.4g} Hz is implausible")
    return {"ron_ch_ps": 1e12 / (2 * np.pi * f3db)}


def write_csv(path, rows):
    keys = list(rows[0])
    lines = [",".join(keys)]
    lines += [",".join(f"{row[key]:.6g}" for key in keys) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def summarise(rows, period=TVCO):
    error = np.array([row["error_ps"] for row in rows])
    current = np.array([row["current_na"] for row in rows])
    held = np.array([row["held_v"] for row in rows])
    inside = np.array([row["inwin"] for row in rows])
    centre = zero_crossing(error, current)
    slope = central_slope(error, current, centre, CENTRAL_PS)
    held_slope = central_slope(error, held, centre, CENTRAL_PS)
    span = linear_range(error, current, centre, slope)
    low, high = window_edges(error, inside, centre)
    late = current[error < centre]
    early = current[error > centre]
    sign_ok = int(slope < 0 and late.size > 0 and early.size > 0
                  and np.all(late > 0) and np.all(early < 0))
    nearest = rows[int(np.argmin(np.abs(error - centre)))]
    return {"kd_na_per_ps": -slope,
            "zero_error_ps": centre,
            "dvdphi_v_per_rad": held_slope * period * 1e12 / (2 * np.pi),
            "lin_range_ps": span,
            "lockdet_low_ps": low - centre,
            "lockdet_high_ps": high - centre,
            "lockdet_ratio": 0.5 * (high - low) / span,
            "sign_ok": sign_ok,
            "smp_width_ps": nearest["smp_width_ps"],
            "pump_delay_ps": nearest["pump_delay_ps"],
            "pump_duty": nearest["pump_width_ps"] * 1e-12 / TREF}


def main():
    env = environment()
    started = os.times()
    figures = {}
    figures.update(measure_dc(env))
    figures["gm_us"] = figures[f"gm_code{MIDDLE_CODE}_us"]
    figures.update(measure_ac(env))
    ring_base = locate(env)
    rows, power = measure_sweep(env, ring_base)
    write_csv(env["dir"] / "sspd_characteristic.csv", rows)
    figures.update(summarise(rows))
    figures.update(power)
    figures["power_mw"] = power["power_front_mw"] + power["power_back_mw"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    finished = os.times()
    cpu = sum(getattr(finished, key) - getattr(started, key)
              for key in ("user", "system", "children_user", "children_system"))
    print(f"cpu seconds of the bench and its ngspice runs: {cpu:.0f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, ValueError, RuntimeError, OSError) as exc:
        print(f"sspd bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
