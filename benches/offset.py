"""Offset bench: static phase error of the detector path over 30 mismatch seeds.

The ring runs at its 5.0 GHz lock point and drives the sampler's tap buffer,
and every seed is timed from the ring's own crossing. The ring, the other tap
buffers, the reference distribution, the bias cell and the inwin load are bench
parts and get no mismatch.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import front  # noqa: E402
import mismatch  # noqa: E402
import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

DECKS = Path(__file__).resolve().parent / "offset"
SEEDS = tuple(range(1, 31))
PATH = {"xfront_tap_sample": "tapbuf", "xpulser": "pulser", "xsampler": "sampler",
        "xgmpump": "gmpump", "xlockdet": "lockdet"}
LOCKDET_NODES = ("xlockdet.", "xinwin_load.", "inwin", "inwin_load")
# the snapshot holds the pump at zero input, its references off and lockdet's window node high;
# from there the references and lockdet's comparison nodes (about 0.35 uA) take nanoseconds to
# follow the held inputs, so full runs solve them at the held inputs instead
FREED_NODES = LOCKDET_NODES + ("xgmpump.", "csrc", "csnk")
TARGET = 5.0e9
TREF = 4e-9
STEP = 2e-12
# at ff_cold a trap run at 2 ps stopped with a time step too small at front_vctrl; 1.5 ps held the
# sample's held voltages within 0.3 mV of 1 ps there, where gear at 2 ps was 4.5 mV off
FINE_STEP = 1.5e-12
# the ring's bank nodes settle within 0.6 ns of its start
SNAPSHOT_AT = 0.7e-9
OUT_RAMP = 0.1e-9
# the old two-sample runs gave the second sample about 1 ns after out's step
OUT_SETTLE = 1.0e-9
# the first placing run samples late enough for a tap crossing a period before the sample at ff_cold
REF_FIRST = 0.2e-9
REF_EARLIEST = 0.03e-9
SHORT_STOP = 0.5e-9
STOP_MARGIN = 50e-12
# the pulser delay spreads over at most 17 ps between seeds (ss_hot with wscale 2)
SHORT_MARGIN = 25e-12
FULL_STOP = 1.3e-9
HELD_AFTER = 80e-12
SETTLE_AFTER_WINDOW = 0.15e-9
VCTRL_MARGIN = 0.15
SLOPE_STEP_PS = 4.0
PLACE_LIMIT_PS = 40.0
PLACE_ROUNDS = 4
PLACE_TOLERANCE_PS = 1.0
HISTORY_STEP = 0.02
MEMORY_NOISE = 0.02
SWEEP_PS = 30.0
SWEEP_STEP_PS = 2.0
RAMP_POINTS = 4
SUBSTEPS = 2
CHECKED_SEEDS = 2
SPE_LIMIT_PS = 10.0
RECHECK_PS = 4.0
RECHECK_ROUNDS = 3
MIDDLE_CODE = 8
# at ff_cold the seedless .dc and a full run found no operating point without it or with 1e12
# (singular at internal nodes of off devices); 1e10 draws at most 55 pA through the ammeter
RSHUNT = 1e10
# a full run's operating point at tt failed on a singular ring node for one seed's held inputs and
# passed 1.5 mV away; gmin stepped by factors of 3, as in the .dc decks, found it
OP_RETRIES = ("", " gminfactor=3")
SHORT_WAVES = ["v(vp)", "v(vn)", "v(front_p1)", "v(front_n1)", "v(smp)", "v(pump)", "v(hp)", "v(hn)",
               "i(vout)", "v(ref)"]
WAVES = SHORT_WAVES + ["v(xlockdet.win)", "v(late)"]
# a window node within a tenth of vdd of the flip-flop's trip point is not taken as a sample
UNRESOLVED = 0.1
# ring periods in a reference period at the 5.0 GHz lock point, so every cycle samples the same error
REF_PERIODS = 20
# lockdet is judged over this many reference cycles, each latched at the late clock's edge
LATCH_CYCLES = 3
# the late clock rises within 50 ps of the reference's falling edge at every corner
LATE_AFTER = 0.1e-9
# the .dc lock points missed the full transients by up to 2.1 ps at tt with lockdet clocked by pumpb;
# an end whose .dc window edge lies closer than this, or than the run's own largest miss, runs in full
DC_MISS_PS = 2.1
WINDOW_ROUNDS = 3


def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise RuntimeError("not run by signoff, missing " + " ".join(missing))
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}


# figures

def ring_error(sample, t, ring, centre, period):
    """Sampling instant minus the ring's rising crossing nearest to centre before it.

    ring is the differential ring node that drives the sampler's tap buffer.
    A crossing a period away stands in for one that falls outside the record,
    such as the one at the start of a run.
    """
    rising = wf.crossings(t, ring, 0.0, "rise")
    if rising.size < 1:
        raise ValueError("the ring does not cross in the run")
    crossing = rising[np.argmin(np.abs(sample - centre - rising))]
    periods = np.rint((sample - centre - crossing) / period)
    if abs(periods) > 1:
        raise ValueError("no ring crossing within a period of where the sample expects one")
    return float(sample - crossing - periods * period)


def tap_delay(sample, t, ring, tap, period):
    """Delay from the ring's rising crossing to the tap's, a period and more before the sample.

    The tap crossing used is the last one more than three quarters of a period
    before the sample, when the sampler is holding and does not load the tap.
    The delay is taken from the nearest ring crossing and wrapped into one period.
    """
    taps = wf.crossings(t, tap, 0.0, "rise")
    taps = taps[taps < sample - 0.75 * period]
    rising = wf.crossings(t, ring, 0.0, "rise")
    if taps.size < 1 or rising.size < 1:
        raise ValueError("no tap or ring crossing a period before the sample")
    nearest = rising[np.argmin(np.abs(taps[-1] - rising))]
    return float(np.mod(taps[-1] - nearest, period))


def zero_point(line):
    """Timing error (ps) at which the seedless held line crosses zero, hp equal to hn."""
    difference = line["slope"][0] - line["slope"][1]
    if not np.isfinite(difference) or difference == 0:
        raise ValueError("the held line has no differential slope")
    return float(line["error_ps"] - (line["held"][0] - line["held"][1]) / difference)


def spe_ps(error_ps, current_na, kd_na_per_ps):
    """Timing error (ps) at which a current measured at error_ps would be zero, through Kd.

    A positive current (sourcing) comes from a late ring, so the zero lies at
    a larger error: the characteristic falls with slope -Kd.
    """
    if not np.isfinite(kd_na_per_ps) or kd_na_per_ps <= 0:
        raise ValueError(f"Kd must be positive, got {kd_na_per_ps}")
    if not (np.isfinite(error_ps) and np.isfinite(current_na)):
        raise ValueError("error and current must be finite")
    return float(error_ps + current_na / kd_na_per_ps)


def worst(figures):
    """Key and value of the largest magnitude in a {key: value} map."""
    if not figures:
        raise ValueError("no figures to pick a worst from")
    values = {key: float(value) for key, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a figure is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def rechecked(figures, limit=SPE_LIMIT_PS, within=RECHECK_PS, least=CHECKED_SEEDS):
    """Seeds to run again as full transients, worst first.

    figures maps (seed, end) to a fast estimate in ps. Every seed with an end
    within `within` of the limit is taken, and at least the `least` worst.
    """
    if not figures:
        raise ValueError("no seed figures to recheck")
    seeds = {}
    for (seed, _), value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"seed {seed} has a non-finite figure")
        seeds[seed] = max(seeds.get(seed, 0.0), abs(float(value)))
    ranked = sorted(seeds, key=lambda seed: (-seeds[seed], seed))
    return [seed for k, seed in enumerate(ranked) if k < least or seeds[seed] >= limit - within]


def recheck_ends(figures, seed, limit=SPE_LIMIT_PS, within=RECHECK_PS):
    """Window ends of a seed to run again: those within `within` of the limit, else its worse end."""
    ends = {end: abs(float(value)) for (key, end), value in figures.items() if key == seed}
    if not ends:
        raise ValueError(f"seed {seed} has no figures")
    near = tuple(end for end in ("low", "high") if ends.get(end, 0.0) >= limit - within)
    return near or (max(ends, key=ends.get),)


def sweep_zero(error_ps, current_na):
    """Timing error (ps) where a swept current changes from sourcing to sinking, and the slope there.

    The current must change sign exactly once, from positive to negative, as
    the error rises.
    """
    error = np.asarray(error_ps, dtype=float)
    current = np.asarray(current_na, dtype=float)
    if error.ndim != 1 or error.shape != current.shape or error.size < 3:
        raise ValueError("need three or more swept points of equal length")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite point in the sweep")
    if np.any(np.diff(error) <= 0):
        raise ValueError("the sweep is not increasing")
    positive = current > 0
    changes = np.flatnonzero(positive[:-1] != positive[1:])
    if changes.size != 1:
        raise ValueError(f"the swept current changes sign {changes.size} times, needs 1")
    k = changes[0]
    if not positive[k]:
        raise ValueError("the swept current goes from sinking to sourcing: wrong sign")
    slope = (current[k + 1] - current[k]) / (error[k + 1] - error[k])
    return float(error[k] - current[k] / slope), float(slope)


def inwin_at(error_ps, values, at_ps, vdd):
    """Window comparator's state at at_ps and its distance (ps) from the nearest window edge.

    The node is interpolated linearly between the sweep points on either side
    of at_ps and read against vdd/2, so the lock point is held against window
    edges placed between the points. Without an edge in the sweep the distance
    is to the nearer end of the sweep.
    """
    error = np.asarray(error_ps, dtype=float)
    values = np.asarray(values, dtype=float)
    if error.ndim != 1 or error.shape != values.shape or error.size < 2:
        raise ValueError("the window sweep and its scale differ in length or hold under two points")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(values)) and np.isfinite(at_ps)):
        raise ValueError("non-finite point in the window sweep")
    if np.any(np.diff(error) <= 0):
        raise ValueError("the window sweep is not increasing")
    if not error[0] <= at_ps <= error[-1]:
        raise ValueError(f"lock point {at_ps:.2f} ps is outside the sweep")
    state = int(np.interp(at_ps, error, values) > vdd / 2)
    edges = window_crossings(error, values, vdd)
    margin = min([abs(at_ps - edge) for edge in edges] or [at_ps - error[0], error[-1] - at_ps])
    return state, float(margin)


def window_crossings(error, values, vdd):
    """Errors (ps) at which the window node of a sweep crosses vdd/2, interpolated linearly."""
    error = np.asarray(error, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > vdd / 2
    return [float(error[k] + (vdd / 2 - values[k]) * (error[k + 1] - error[k]) / (values[k + 1] - values[k]))
            for k in np.flatnonzero(above[:-1] != above[1:])]


def window_edges(error, values, at_ps, vdd):
    """Nearest window edges below and above at_ps, in ps from it, from a sweep that holds at_ps inside."""
    state, _ = inwin_at(error, values, at_ps, vdd)
    if not state:
        raise ValueError(f"the window is not open at {at_ps:.2f} ps")
    edges = np.array(window_crossings(error, values, vdd))
    below, above = edges[edges < at_ps], edges[edges > at_ps]
    if below.size < 1 or above.size < 1:
        raise ValueError("the window stays open to an end of the sweep")
    return float(below.max() - at_ps), float(above.min() - at_ps)


def latched_window(t, clock, window, after, vdd, unresolved=UNRESOLVED):
    """Window node as the flip-flop samples it: its state at the clock's first rising edge after `after`.

    An undecided node fails here, since one edge leaves nothing to judge it by.
    """
    state = latched_states(t, clock, window, after, vdd, 1, unresolved)[0]
    if state < 0:
        raise ValueError("the window node is not at a logic level at the clock edge")
    return state


def latched_states(t, clock, window, after, vdd, count, unresolved=UNRESOLVED):
    """States of the window node at the clock's first count rising edges after `after`.

    A node within `unresolved` of vdd/2 at an edge is undecided and reads -1.
    A clock with fewer rising edges after `after` or a non-finite record fails.
    """
    t, clock, window = (np.asarray(values, dtype=float) for values in (t, clock, window))
    if t.ndim != 1 or clock.shape != t.shape or window.shape != t.shape or t.size < 2:
        raise ValueError("the clock, window and time records differ in length or hold under two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(clock)) and np.all(np.isfinite(window))):
        raise ValueError("non-finite point in the window record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the time record is not increasing")
    edges = wf.crossings(t, clock, vdd / 2, "rise")
    edges = edges[edges > after]
    if count < 1 or edges.size < count:
        raise ValueError(f"the clock has {edges.size} rising edges after the window opens, needs {count}")
    states = []
    for edge in edges[:count]:
        level = float(np.interp(edge, t, window))
        states.append(-1 if abs(level - vdd / 2) < unresolved * vdd else int(level > vdd / 2))
    return states


def steady_held(first, history, memory):
    """Held voltage that repeated samples converge to, from one sample after a known history.

    Each sample keeps the fraction memory of the voltage held before it,
    because the sampler shares its charge with a weakly driven tap.
    """
    memory = np.asarray(memory, dtype=float)
    # a sampler that keeps almost nothing reads a few thousandths either side of zero
    if not np.all((memory > -MEMORY_NOISE) & (memory < 1)):
        raise ValueError(f"sampler memory {memory} is outside 0 to 1")
    return (np.asarray(first, dtype=float) - memory * np.asarray(history, dtype=float)) / (1 - memory)


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name (scale first)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    lines = path.read_text().strip().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds no rows")
    header = [word.lower() for word in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path.name} line {number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name} holds a non-finite value")
    table = {"scale": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{name} missing from {path.name}")
        table[name] = data[:, header.index(name.lower())]
    return table


# decks

def freed(state):
    """Nodes of a snapshot that a full run leaves to its operating point."""
    prefixes = tuple(name for name in FREED_NODES if name.endswith("."))
    nodes = {node: value for node, value in state.items() if node in FREED_NODES or node.startswith(prefixes)}
    if not nodes:
        raise ValueError("the snapshot holds no pump or lockdet node")
    return nodes


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def path_knobs(ref, history, level, full, short_stop=SHORT_STOP, full_stop=FULL_STOP, tref=TREF, cycles=0):
    """alterparam lines of path.sp and the stop time of a run.

    A short run ends after the held voltage is read, a full one after the
    pump window has settled, with out held at level. A full run with cycles
    goes on to the late clock's edge of that many reference cycles.
    """
    values = {"ref_edge": ref, "tref": tref, "vout": level, "hold_p": history[0], "hold_n": history[1]}
    values.update({f"bit{k}": bit for k, bit in enumerate(code_bits(MIDDLE_CODE))})
    stop = ref + (full_stop if full else short_stop)
    if full and cycles:
        stop = ref + (cycles - 1) * tref + tref / 2 + LATE_AFTER
    return [f"alterparam {name}={value:.6g}" for name, value in values.items()], stop


def start_lines(state, held_nodes=("hp", "hn"), leave=()):
    """.ic lines of a snapshot without the hold nodes and the nodes in leave.

    An entry of leave that ends in a dot leaves every node below that instance.
    """
    prefixes = tuple(name for name in leave if name.endswith("."))
    kept = {node: value for node, value in state.items()
            if node not in held_nodes and node not in leave and not node.startswith(prefixes)}
    if not kept:
        raise ValueError("the snapshot holds no node voltages")
    return front.ic_lines(kept)


def dc_copy(text, cell, name):
    """A .subckt of text renamed, with its flip-flop replaced by a 1 Gohm tie of its output.

    The flip-flop only latches the window; with its clock static it gives
    the .dc no operating point worth the time, so the .dc copies leave it out.
    """
    cells = mismatch.subcircuits(text)
    if cell.lower() not in cells:
        raise ValueError(f"{cell} is not in the netlist")
    lines = cells[cell.lower()]
    out = [" ".join([".subckt", name] + lines[0].split()[2:])]
    latches = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() == "xlatch":
            out.append(f"Rlatch_tie {words[5]} {words[1]} 1e9")
            latches += 1
        else:
            out.append(line)
    if latches != 1:
        raise ValueError(f"{cell} has {latches} latches, expected 1")
    return out + [f".ends {name}"]


def seed_block(label, offset, gmpump_cell, lockdet_cell):
    """One seed's pump and lock detector on their own held inputs and ammeter, with a bias cell.

    A second instance of the same drawn pump sits on the seedless held line
    alone, fed by the bias cell's buffer output, so one sweep gives the pump's
    own part of the offset too.
    """
    k = label
    return [f"* seed {k}",
            f"xbias_{k} vdd 0 en ib_gm_{k} ib_fll_{k} ib_alone_{k} ib_det_{k} vmid_{k} bias",
            f"Nfll_load_{k} ib_fll_{k} ib_fll_{k} 0 0 nmos_lvt l=21n nfin=8",
            f"xalone_{k} vdd 0 hp_base hn_base pump pumpb en ib_alone_{k} t0 t1 t2 t3 out_alone_{k} "
            f"csrc_alone_{k} csnk_alone_{k} {gmpump_cell}",
            f"Valone_{k} out_alone_{k} out_level 0",
            f"Vhp_{k} hp_{k} hp_base {offset[0]:.6e}",
            f"Vhn_{k} hn_{k} hn_base {offset[1]:.6e}",
            f"xgmpump_{k} vdd 0 hp_{k} hn_{k} pump pumpb en ib_gm_{k} t0 t1 t2 t3 out_{k} csrc_{k} csnk_{k} "
            f"{gmpump_cell}",
            f"Vout_{k} out_{k} out_level 0",
            f"xlockdet_{k} vdd 0 csrc_{k} csnk_{k} late en ib_det_{k} inwin_{k} {lockdet_cell}"]


def sweep_range(line, vdd, margin=0.05):
    """Timing errors within SWEEP_PS of the line's centre where both held inputs stay inside the rails.

    The held line is straight, so far from its centre it would drive the inputs past a rail,
    where ngspice finds no operating point at ff_cold.
    """
    low, high = line["error_ps"] - SWEEP_PS, line["error_ps"] + SWEEP_PS
    for held, slope in zip(line["held"], line["slope"]):
        if slope == 0:
            continue
        ends = sorted(line["error_ps"] + (np.array([margin, vdd - margin]) - held) / slope)
        low, high = max(low, ends[0]), min(high, ends[1])
    if high - low < 4 * SWEEP_STEP_PS:
        raise ValueError(f"the held line leaves the rails within {high - low:.1f} ps")
    return float(low), float(high)


def average_current(open_na, width, correction_na=0.0):
    """Average current into out over a reference period from the open-window current along a sweep.

    The closed window's leakage is left out: the sspd_leak row holds it under 0.2 nA, a tenth
    of a picosecond at these gains.
    """
    return np.asarray(open_na, dtype=float) * width / TREF + correction_na


def sweep_plan(error_range, centre, ramp=RAMP_POINTS):
    """Points of the single .dc over both window ends as (grid index, end, out fraction).

    The grid is the error range in SWEEP_STEP_PS steps. The sweep starts at
    the grid point nearest the centre of the held line, where the operating
    point is easiest, and runs the low end down to the first grid point.
    There out ramps to the high end over ramp points whose end is None, the
    high end runs up the whole grid as in a plain forward sweep, out ramps
    back and the low end runs down to the centre.
    """
    low, high = error_range
    count = int(np.floor((high - low) / SWEEP_STEP_PS + 1e-6)) + 1
    if count < 3:
        raise ValueError(f"the error range {low:.2f} to {high:.2f} ps holds {count} sweep points")
    start = int(np.clip(np.rint((centre - low) / SWEEP_STEP_PS), 0, count - 1))
    steps = [j / (ramp + 1) for j in range(1, ramp + 1)]
    plan = [(k, "low", 0.0) for k in range(start, -1, -1)]
    plan += [(0, None, fraction) for fraction in steps]
    plan += [(k, "high", 1.0) for k in range(count)]
    if start < count - 1:
        plan += [(count - 1, None, 1 - fraction) for fraction in steps]
        plan += [(k, "low", 0.0) for k in range(count - 1, start, -1)]
    return plan


def refined(plan, substeps=SUBSTEPS):
    """The plan with substeps - 1 unrecorded points (end None) between neighbours.

    Sweeping a whole grid step at once sent ngspice into gmin stepping at
    one or two points of a seed at tt, which cost more than the points in
    between.
    """
    if substeps < 1:
        raise ValueError(f"substeps must be 1 or more, got {substeps}")
    out = []
    for (k, end, fraction), (k_next, _, fraction_next) in zip(plan, plan[1:]):
        out.append((k, end, fraction))
        for j in range(1, substeps):
            part = j / substeps
            out.append((k + (k_next - k) * part, None, fraction + (fraction_next - fraction) * part))
    return out + plan[-1:]


def pwl_source(head, values, per_line=6):
    """A behavioural source whose value follows values over the sweep index 0, 1, 2 ..."""
    pairs = [f"{index}, {value:.6g}" for index, value in enumerate(values)]
    if len(pairs) < 2:
        raise ValueError("a pwl source needs two or more points")
    lines = [f"{head} v=pwl(v(sweep),"]
    for first in range(0, len(pairs), per_line):
        chunk = ", ".join(pairs[first:first + per_line])
        last = first + per_line >= len(pairs)
        lines.append(f"+ {chunk}" + (")" if last else ","))
    return lines


def read_raw_point(path, index=0):
    """Node voltages of one point of an ascii raw file, by lower-case node name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    counts = [line.split(":")[1] for line in lines if line.startswith("No. Variables:")]
    points = [line.split(":")[1] for line in lines if line.startswith("No. Points:")]
    if len(counts) != 1 or len(points) != 1 or "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path.name} is not an ascii raw file of one plot")
    count, total = int(counts[0]), int(points[0])
    if not 0 <= index < total:
        raise ValueError(f"{path.name} holds {total} points, no point {index}")
    start = lines.index("Variables:") + 1
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    first = lines.index("Values:") + 1 + index * count
    rows = lines[first:first + count]
    if len(rows) != count:
        raise ValueError(f"{path.name} ends inside point {index}")
    try:
        values = [float(row.split()[-1]) for row in rows]
    except (ValueError, IndexError):
        raise ValueError(f"{path.name} point {index} is not numeric") from None
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")")}


BEHAVIOURAL_NODE = re.compile(r"^[be]\w*_int\d+$")
SEED_NODE = re.compile(r"^(xbias|ib_fll|vmid|ib_alone|xalone|out_alone|csrc_alone|csnk_alone|hp|hn|ib_gm|"
                       r"ib_det|xgmpump|out|csrc|csnk|xlockdet|inwin)_0(?=\.|$)")


def nodeset_lines(voltages, label):
    """.nodeset lines for one seed's block from the seedless block's solution (label 0).

    Nodes inside a device (#) and the behavioural sources' own nodes are left
    to ngspice, and so is the sweep source's node.
    """
    lines = []
    for node, value in sorted(voltages.items()):
        if "#" in node or BEHAVIOURAL_NODE.match(node) or node.startswith("v-") or node == "sweep":
            continue
        lines.append(f".nodeset v({SEED_NODE.sub(lambda m: f'{m.group(1)}_{label}', node)})={value:.9g}")
    if not lines:
        raise ValueError("the seedless solution holds no node voltages")
    return lines


# bench

class Bench:
    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup["vdd"]
        self.folder = Path(setup["folder"])
        self.ends = ("low", "high")
        self.levels = {"low": VCTRL_MARGIN, "high": self.vdd - VCTRL_MARGIN}
        self.base_netlist = Path(setup["netlist"])
        self.names = {}
        self.short_stop = SHORT_STOP
        self.full_stop = FULL_STOP
        self.step = STEP
        self.point = None
        self.period = None
        self.state = None
        self.centre = None
        self.reference = None
        self.deck_period = None
        (self.folder / "dc_seed0.spice").write_text(
            "\n".join(dc_copy(self.base_netlist.read_text(), "lockdet", "lockdet_dc0")) + "\n")

    def body(self, short):
        """Ring, tap buffers and path as one text, for renaming the drawn instances."""
        text = "\n".join(front.ring_lines("vp", "vn")) + "\n" + (DECKS / "path.sp").read_text()
        return text if short else text + (DECKS / "lockdet.sp").read_text()

    def locate(self):
        """The ring's 5.0 GHz lock point and snapshots of the settled seedless path there.

        The snapshot run starts from an operating point with the ring's nodes
        held at their start state, so the bias and the idle pump are settled
        from the first step. out is at the low end until the first snapshot,
        then steps to the high end and settles for the second. Every full
        run's lockdet is the .dc copy, whose flip-flop output is tied, so no
        operating point has a latch to resolve.
        """
        self.point = front.lock_point(self.setup, TARGET, "ring")
        self.period = self.point.period
        (self.folder / "path_short.sp").write_text(self.body(True))
        body = mismatch.renamed_instances(self.body(False), {"xlockdet": "lockdet"}, {"xlockdet": "lockdet_dc0"})
        (self.folder / "path.sp").write_text(body)
        low, high = self.levels["low"], self.levels["high"]
        step_at = SNAPSHOT_AT + self.period
        if body.count("Vout out 0 {vout}") != 1:
            raise ValueError("path.sp holds no single Vout line to step")
        body = body.replace("Vout out 0 {vout}", f"Vout out 0 pwl(0 {low} {step_at:.4e} {low} "
                            f"{step_at + OUT_RAMP:.4e} {high})")
        (self.folder / "path_snapshot.sp").write_text(body)
        knobs, _ = path_knobs(10e-9, (0.0, 0.0), low, False)
        stop = step_at + OUT_RAMP + OUT_SETTLE + 1.5 * self.period
        lines = ["offset snapshot", f".include {self.setup['header']}", f".include {self.base_netlist}",
                 f".include {self.folder / 'dc_seed0.spice'}"]
        lines += front.param_lines(self.point) + [f".include {self.folder / 'path_snapshot.sp'}"]
        lines += front.start_lines(self.vdd)
        # KLU reports a singular matrix at csnk during gmin stepping here, the default solver does not
        lines += [".option method=trap", ".control", "set num_threads=1", "set filetype=ascii"]
        lines += knobs + ["reset", f"tran {STEP} {stop:.4e} {SNAPSHOT_AT:.4e} {STEP}", "write snapshot.raw",
                          ".endc", ".end"]
        (self.folder / "snapshot.raw").unlink(missing_ok=True)
        deck = self.folder / "snapshot.sp"
        deck.write_text("\n".join(lines) + "\n")
        ngspice_run.run(deck, self.folder / "snapshot.log")
        vectors = front.read_raw(self.folder / "snapshot.raw")
        ring = vectors["v(front_p1)"] - vectors["v(front_n1)"]
        rising = wf.crossings(vectors["time"], ring, 0.0, "rise")
        # every deck starts on a rising crossing of the ring
        self.state = {}
        for end, before in (("low", step_at), ("high", stop)):
            crossings = rising[rising < before]
            if crossings.size < 1:
                raise ValueError(f"no ring crossing before the {end} end's snapshot")
            self.state[end] = front.state_at(vectors, float(crossings[-1]))

    def write_seed(self, seed):
        """Netlist and decks of one seed in the run folder, its drawn copies appended."""
        text = self.base_netlist.read_text()
        copies, names, _ = mismatch.mismatch_netlist(text, PATH, seed, f"_s{seed}")
        (self.folder / f"cells_seed{seed}.spice").write_text(text.rstrip() + "\n\n" + copies)
        (self.folder / f"dc_seed{seed}.spice").write_text(
            "\n".join(dc_copy(copies, names["xlockdet"], f"lockdet_dc{seed}")) + "\n")
        (self.folder / f"path_seed{seed}.sp").write_text(
            mismatch.renamed_instances(self.body(False), PATH, {**names, "xlockdet": f"lockdet_dc{seed}"}))
        short = {key: value for key, value in PATH.items() if key != "xlockdet"}
        (self.folder / f"path_short_seed{seed}.sp").write_text(
            mismatch.renamed_instances(self.body(True), short, {key: names[key] for key in short}))
        self.names[seed] = names

    def reference_for(self, error_ps):
        """Delay of the first reference edge that puts the seedless sample error_ps after a ring crossing."""
        crossing, pulser = self.reference
        return front.placed_delay(crossing, pulser, error_ps * 1e-12, self.period, REF_EARLIEST)

    def path_run(self, name, seed, error_ps, history, end=None, cycles=0, solver=0):
        """One transient of the path: a short run to the held voltage, or with end a full run
        through the pump window, out held at that window end. A full run with cycles goes on
        through that many reference cycles and latches lockdet's window at each late clock edge.

        error_ps is the ring timing asked for at the sample.
        """
        full = end is not None
        short = "" if full else "_short"
        netlists = [self.base_netlist] if seed is None else [self.folder / f"cells_seed{seed}.spice"]
        if full:
            netlists.append(self.folder / f"dc_seed{seed or 0}.spice")
        deck = self.folder / (f"path{short}.sp" if seed is None else f"path{short}_seed{seed}.sp")
        ref = REF_FIRST if error_ps is None else self.reference_for(error_ps)
        level = self.levels[end if full else "low"]
        step = self.step
        tref = REF_PERIODS * (self.deck_period or self.period)
        knobs, stop = path_knobs(ref, history, level, full, self.short_stop, self.full_stop, tref, cycles)
        waves = WAVES if full else SHORT_WAVES
        lines = [f"offset {name}", f".include {self.setup['header']}"]
        lines += [f".include {netlist}" for netlist in netlists]
        lines += front.param_lines(self.point) + [f".include {deck}"]
        # the operating point holds every node of the snapshot, so the devices' internal nodes
        # start where the snapshot's were; uic would start those at 0 V
        lines += start_lines(self.state[end or "low"], leave=FREED_NODES if full else LOCKDET_NODES)
        if full:
            # the pump and lockdet are solved at the held inputs, from the snapshot as a first guess
            lines += front.ic_lines(freed(self.state[end]), ".nodeset")
        # the shunt finds a full run's operating point at ff_cold, as in the .dc decks
        options = ".option method=trap klu" + (f" rshunt={RSHUNT:g}" + OP_RETRIES[solver] if full else "")
        lines += [options, ".control", "set num_threads=1",
                  "set wr_singlescale", "set wr_vecnames"] + knobs + [
                  "reset", f"tran {step} {stop:.4e} 0 {step}",
                  f"wrdata {name}.txt " + " ".join(waves), ".endc", ".end"]
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        try:
            # a full run's operating point solves the pump and lockdet, which can take gmin stepping
            run_through_gmin(path, log) if full else ngspice_run.run(path, log)
        except ngspice_run.SimulationError:
            # a run that stops on its time step moves the rest of the bench to the finer step
            text = log.read_text(errors="replace").lower() if log.is_file() else ""
            if full and "operating point could not" in text and solver + 1 < len(OP_RETRIES):
                print(f"{name}: no operating point, tried again with{OP_RETRIES[solver + 1]}", file=sys.stderr)
                return self.path_run(name, seed, error_ps, history, end, cycles, solver + 1)
            if step != STEP or "timestep too small" not in text or "operating point could not" in text:
                raise
            print(f"{name}: time step too small at {STEP * 1e12:g} ps, the bench goes on at "
                  f"{FINE_STEP * 1e12:g} ps", file=sys.stderr)
            self.step = FINE_STEP
            return self.path_run(name, seed, error_ps, history, end, cycles, solver)
        data = wf.read_wrdata(self.folder / f"{name}.txt", waves)
        event = self.event(data, full, max(cycles, 1), tref)
        result = self.sample_figures(data, event, cycles)
        # times from the source edge, which the reference buffer delays by up to 50 ps
        result["sample_after_edge"] = event["sample"] - ref
        result["asked_ps"] = error_ps
        if full:
            result["fall_after_edge"] = event["fall"] - ref
            rising = wf.crossings(data["time"], data["v(front_p1)"] - data["v(front_n1)"], 0.0, "rise")
            result["ring_period"] = float(np.mean(np.diff(rising))) if rising.size > 2 else None
        if cycles:
            result["sample_drift_ps"] = self.sample_drift(data) * 1e12
        return result

    def sample_drift(self, data):
        """Largest move of the sampled ring timing from the first cycle in a run of several cycles."""
        t = data["time"]
        ring = data["v(front_p1)"] - data["v(front_n1)"]
        samples = wf.crossings(t, data["v(smp)"], self.vdd / 2, "fall")
        errors = [ring_error(sample, t, ring, self.centre, self.period) for sample in samples]
        return float(max(abs(error - errors[0]) for error in errors))

    def event(self, data, window, cycles=1, tref=TREF):
        """First reference edge, its sampling instant and, when window, its pump window's edges."""
        t = data["time"]
        refs = wf.crossings(t, data["v(ref)"], self.vdd / 2, "rise")
        if refs.size != cycles:
            raise ValueError(f"{refs.size} reference edges in the run, expected {cycles}")
        found = {"ref": float(refs[0]), "rise": None, "fall": None}
        for signal, edge, key in (("v(smp)", "fall", "sample"), ("v(pump)", "rise", "rise"),
                                  ("v(pump)", "fall", "fall")):
            if key != "sample" and not window:
                continue
            times = wf.crossings(t, data[signal], self.vdd / 2, edge)
            times = times[(times > refs[0]) & (times < refs[0] + tref / 2)]
            if times.size != 1:
                raise ValueError(f"{signal} has {times.size} {edge} edges after the reference edge")
            found[key] = float(times[0])
        return found

    def sample_figures(self, data, event, cycles=0):
        t = data["time"]
        sample = event["sample"]
        ring = data["v(front_p1)"] - data["v(front_n1)"]
        tap = data["v(vp)"] - data["v(vn)"]
        centre = self.period / 2 if self.centre is None else self.centre
        if sample + HELD_AFTER > t[-1]:
            raise ValueError("the run ends before the held voltage is read")
        figures = {"error_ps": ring_error(sample, t, ring, centre, self.period) * 1e12,
                   "tap_delay_ps": tap_delay(sample, t, ring, tap, self.period) * 1e12 if self.centre is None
                   else None,
                   "held": np.array([np.interp(sample + HELD_AFTER, t, data["v(hp)"]),
                                     np.interp(sample + HELD_AFTER, t, data["v(hn)"])]),
                   "delay_ps": (sample - event["ref"]) * 1e12}
        if event["fall"] is not None:
            end = event["fall"] + SETTLE_AFTER_WINDOW
            if end > t[-1]:
                raise ValueError("the run ends before the pump window has settled")
            charge = wf.mean_over(t, data["i(vout)"], event["ref"], end) * (end - event["ref"])
            figures.update({"current_na": charge / TREF * 1e9, "span": end - event["ref"],
                            "width": event["fall"] - event["rise"]})
            if cycles:
                states = latched_states(t, data["v(late)"], data["v(xlockdet.win)"], event["rise"], self.vdd,
                                        cycles)
                # an undecided latch is not a lock: the flip-flop may resolve either way
                figures["inwin"] = int(all(state == 1 for state in states))
                figures["inwin_cycles"] = states
        return figures

    def parallel(self, jobs):
        """Run path_run jobs on two processes, results in order."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(self.path_run, *job) for job in jobs]
            try:
                return [future.result() for future in futures]
            except Exception:
                # the bench stops on the first failed run, without running the queued ones
                for future in futures:
                    future.cancel()
                raise

    def dc_sweep(self, name, line, copies, netlists, error_range, nodeset=(), keep=False):
        """Pump current and lockdet window of every copy along the error, at both window ends.

        keep writes every node voltage of the sweep, so that its first point can
        start the other decks.
        """
        blocks = []
        for label, (offset, gmpump_cell, lockdet_cell) in copies.items():
            blocks += seed_block(label, offset, gmpump_cell, lockdet_cell)
        knobs = {"hp_ref": line["held"][0], "hn_ref": line["held"][1], "hp_slope": line["slope"][0],
                 "hn_slope": line["slope"][1], "error_ref": line["error_ps"]}
        knobs.update({f"bit{k}": bit for k, bit in enumerate(code_bits(MIDDLE_CODE))})
        plan = refined(sweep_plan(error_range, line["error_ps"]))
        low = error_range[0]
        errors = [low + k * SWEEP_STEP_PS for k, _, _ in plan]
        levels = [self.levels["low"] + fraction * (self.levels["high"] - self.levels["low"])
                  for _, _, fraction in plan]
        labels = list(copies)
        names = (["v(error)"] + [f"i(vout_{k})" for k in labels] + [f"i(valone_{k})" for k in labels]
                 + [f"v(xlockdet_{k}.win)" for k in labels])
        lines = [f"offset {name}", f".include {self.setup['header']}"]
        lines += [f".include {path}" for path in netlists]
        lines += [f".include {DECKS / 'back_dc.sp'}", "Vsweep sweep 0 0"]
        lines += pwl_source("Berror error 0", errors) + pwl_source("Bout_level out_level 0", levels)
        # gmin stepped by factors of 3 rather than 10 took a third fewer iterations over eight seeds
        # at ff_cold, to the same solutions; the separate sweeps below keep the default
        lines += blocks + list(nodeset) + [f".option klu rshunt={RSHUNT:g} gminfactor=3", ".control",
                                           "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += [f"alterparam {key}={value:.6g}" for key, value in knobs.items()] + ["reset"]
        lines += [f"dc vsweep 0 {len(plan) - 1} 1", f"wrdata {name}.txt " + " ".join(names)]
        if keep:
            lines += ["set filetype=ascii", f"write {name}_nodes.raw all"]
        lines += [".endc", ".end"]
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        (self.folder / f"{name}_nodes.raw").unlink(missing_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        run_through_gmin(deck, self.folder / f"{name}.log")
        table = read_table(self.folder / f"{name}.txt", names)
        if table["scale"].size != len(plan) or np.any(np.abs(table["scale"] - np.arange(len(plan))) > 1e-6):
            raise ValueError(f"{name}: the sweep did not reach all {len(plan)} points")
        result = {}
        for end in self.ends:
            rows = sorted((k, row) for row, (k, at, _) in enumerate(plan) if at == end)
            keep = [row for _, row in rows]
            for k in labels:
                # i(vout_k) is positive when the pump sources into out_k, as i(vout) in the transient
                result[(k, end)] = {"error": table["v(error)"][keep],
                                    "open_na": table[f"i(vout_{k})"][keep] * 1e9,
                                    "alone_na": table[f"i(valone_{k})"][keep] * 1e9,
                                    "win": table[f"v(xlockdet_{k}.win)"][keep]}
        return result

    def dc_sweeps(self, name, line, copies, netlists, error_range, nodeset=(), keep=False):
        """Sweeps of dc_sweep, or when that fails, of dc_sweep without the nodeset, then of
        sweeps_once from the low end, then from the high end and then from the centre out.

        The single sweep of one seed at ff_cold stopped half way from the seedless start and ran
        through from ngspice's own operating point.
        """
        try:
            return self.dc_sweep(name, line, copies, netlists, error_range, nodeset, keep)
        except ngspice_run.SimulationError as exc:
            print(f"{name}: {str(exc).splitlines()[0]}", file=sys.stderr)
        if nodeset:
            try:
                return self.dc_sweep(name, line, copies, netlists, error_range, (), keep)
            except ngspice_run.SimulationError as exc:
                print(f"{name} without the nodeset: {str(exc).splitlines()[0]}", file=sys.stderr)
        for order in ("forward", "reverse", "centre"):
            try:
                return self.sweeps_once(f"{name}_{order}", line, copies, netlists, error_range, order)
            except ngspice_run.SimulationError as exc:
                print(f"{name} {order}: {str(exc).splitlines()[0]}", file=sys.stderr)
        raise ngspice_run.SimulationError(f"{name}: no sweep found an operating point")

    def sweeps_once(self, name, line, copies, netlists, error_range, order):
        """Pump current and lockdet window of every copy along the error, at both window ends."""
        blocks = []
        for label, (offset, gmpump_cell, lockdet_cell) in copies.items():
            blocks += seed_block(label, offset, gmpump_cell, lockdet_cell)
        knobs = {"hp_ref": line["held"][0], "hn_ref": line["held"][1], "hp_slope": line["slope"][0],
                 "hn_slope": line["slope"][1], "error_ref": line["error_ps"]}
        knobs.update({f"bit{k}": bit for k, bit in enumerate(code_bits(MIDDLE_CODE))})
        labels = list(copies)
        currents = " ".join(f"i(vout_{k})" for k in labels)
        windows = " ".join(f"v(xlockdet_{k}.win)" for k in labels)
        low, high = error_range
        centre = line["error_ps"]
        sweeps = {"forward": [(low, high, SWEEP_STEP_PS)], "reverse": [(high, low, -SWEEP_STEP_PS)],
                  "centre": [(centre, high, SWEEP_STEP_PS), (centre, low, -SWEEP_STEP_PS)]}[order]
        alone = " ".join(f"i(valone_{k})" for k in labels)
        control = []
        for end in self.ends:
            control.append(f"alter vout_level dc={self.levels[end]:.4f}")
            for part, (start, stop, step) in enumerate(sweeps):
                control += [f"dc verror {start:.4f} {stop:.4f} {step}",
                            f"wrdata {name}_{end}_{part}.txt {currents} {alone} {windows}"]
                (self.folder / f"{name}_{end}_{part}.txt").unlink(missing_ok=True)
        lines = [f"offset {name}", f".include {self.setup['header']}"]
        lines += [f".include {path}" for path in netlists]
        lines += [f".include {DECKS / 'back_dc.sp'}", "Verror error 0 {error_ref}",
                  "Vout_level out_level 0 {vdd/2}"] + blocks + [
            f".option klu rshunt={RSHUNT:g}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += [f"alterparam {key}={value:.6g}" for key, value in knobs.items()] + ["reset"]
        lines += control + [".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        run_through_gmin(deck, self.folder / f"{name}.log")
        result = {}
        for end in self.ends:
            names = ([f"i(vout_{k})" for k in labels] + [f"i(valone_{k})" for k in labels]
                     + [f"v(xlockdet_{k}.win)" for k in labels])
            parts = [read_table(self.folder / f"{name}_{end}_{part}.txt", names) for part in range(len(sweeps))]
            table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
            _, keep = np.unique(np.round(table["scale"], 6), return_index=True)
            table = {key: values[keep] for key, values in table.items()}
            for k in labels:
                # i(vout_k) is positive when the pump sources into out_k, as i(vout) in the transient
                result[(k, end)] = {"error": table["scale"], "open_na": table[f"i(vout_{k})"] * 1e9,
                                    "alone_na": table[f"i(valone_{k})"] * 1e9,
                                    "win": table[f"v(xlockdet_{k}.win)"]}
        return result


def run_through_gmin(deck, log):
    """Run a deck; singular-matrix warnings of gmin stepping pass when the run completes.

    Every other problem that ngspice_run finds still fails the run.
    """
    try:
        return ngspice_run.run(deck, log)
    except ngspice_run.SimulationError:
        text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
        if not text.strip():
            raise
        problems = [line for line in ngspice_run.log_problems(text)
                    if not line.lower().startswith("warning: singular matrix")]
        if problems:
            raise
        return text


def cpu_seconds(started):
    finished = os.times()
    return sum(getattr(finished, key) - getattr(started, key)
               for key in ("user", "system", "children_user", "children_system"))


def main():
    setup = environment()
    started = os.times()
    bench = Bench(setup)
    vdd = bench.vdd
    figures = {}
    guess = np.array([0.4 * vdd, 0.4 * vdd])

    # lock point and the settled start
    bench.locate()
    figures["ring_band"] = bench.point.band
    figures["ring_vctrl"] = bench.point.vctrl
    figures["ring_frequency_ghz"] = bench.point.frequency / 1e9
    print(f"cpu after the lock point: {cpu_seconds(started):.1f} s", file=sys.stderr)

    # seedless placement: a sample anywhere on the ring cycle gives the tap's delay, then the
    # sample goes on the tap's crossing for the held line and the sampler memory
    first = bench.path_run("place", None, None, guess)
    bench.reference = (first["sample_after_edge"] + REF_FIRST - first["error_ps"] * 1e-12,
                       first["sample_after_edge"])
    bench.centre = first["tap_delay_ps"] * 1e-12
    figures["tap_delay_ps"] = first["tap_delay_ps"]

    # later short runs end a margin after the held voltage is read, the margin well over the
    # spread of the pulser delay between seeds
    bench.short_stop = min(SHORT_STOP, first["sample_after_edge"] + HELD_AFTER + SHORT_MARGIN)
    target, history = first["tap_delay_ps"], first["held"]
    for attempt in range(PLACE_ROUNDS):
        centre, step = bench.parallel([(f"place{attempt}", None, target, history),
                                       (f"place{attempt}_step", None, target - SLOPE_STEP_PS, history)])
        slope = (step["held"] - centre["held"]) / (step["error_ps"] - centre["error_ps"])
        shift = float(-(centre["held"][0] - centre["held"][1]) / (slope[0] - slope[1]))
        if abs(shift) < PLACE_TOLERANCE_PS:
            break
        target = centre["error_ps"] + float(np.clip(shift, -PLACE_LIMIT_PS, PLACE_LIMIT_PS))
        history = centre["held"] + slope * (target - centre["error_ps"])
    else:
        raise ValueError(f"the sample is {shift:.2f} ps from the held zero after {PLACE_ROUNDS} rounds")
    print(f"cpu after placing: {cpu_seconds(started):.1f} s", file=sys.stderr)

    # every seed's sample from the same history and reference delay, and the sampler memory
    for seed in SEEDS:
        bench.write_seed(seed)
    runs = bench.parallel([("centre_memory", None, target, history + HISTORY_STEP)]
                          + [(f"short_seed{seed}", seed, target, history) for seed in SEEDS])
    remembered = runs[0]
    shorts = dict(zip(SEEDS, runs[1:]))
    print(f"cpu after short runs: {cpu_seconds(started):.1f} s", file=sys.stderr)
    memory = (remembered["held"] - centre["held"]) / HISTORY_STEP
    for side, value in zip(("p", "n"), memory):
        figures[f"sampler_memory_{side}"] = value
    held = steady_held(centre["held"], history, memory)
    held_step = steady_held(step["held"], history, memory)
    line = {"error_ps": centre["error_ps"], "held": held,
            "slope": (held_step - held) / (step["error_ps"] - centre["error_ps"])}
    zero = zero_point(line)
    figures["held_slope_mv_per_ps"] = float((line["slope"][0] - line["slope"][1]) * 1e3)
    figures["held_common_mode"] = float(np.mean(held + line["slope"] * (zero - line["error_ps"])))

    # .dc of every pump and lock detector, the seed's held offset on its inputs, one deck a seed
    # because ngspice needs minutes for the operating point of all of them in one deck
    jobs = {0: ({0: ((0.0, 0.0), "gmpump", "lockdet_dc0")}, [bench.base_netlist, bench.folder / "dc_seed0.spice"])}
    offsets = {0: np.zeros(2)}
    for seed in SEEDS:
        own = steady_held(shorts[seed]["held"], history, memory)
        at_own = line["held"] + line["slope"] * (shorts[seed]["error_ps"] - line["error_ps"])
        offsets[seed] = own - at_own
        names = bench.names[seed]
        jobs[seed] = ({seed: (tuple(offsets[seed]), names["xgmpump"], f"lockdet_dc{seed}")},
                      [bench.base_netlist, bench.folder / f"cells_seed{seed}.spice",
                       bench.folder / f"dc_seed{seed}.spice"])
    error_range = sweep_range(line, vdd)
    sweeps, unsolved = {}, []
    # the seedless sweep's first point starts every seed's sweep, which saves the gmin stepping
    # of the operating point, about a third of a seed's .dc
    copies, files = jobs.pop(0)
    sweeps.update(bench.dc_sweeps("dc_seed0", line, copies, files, error_range, keep=True))
    # the separate sweeps that stand in for a failed single sweep keep no solution
    kept = bench.folder / "dc_seed0_nodes.raw"
    seedless = read_raw_point(kept) if kept.is_file() else None
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {seed: pool.submit(bench.dc_sweeps, f"dc_seed{seed}", line, copies, files, error_range,
                                     nodeset_lines(seedless, seed) if seedless else ())
                   for seed, (copies, files) in jobs.items()}
        for seed, future in futures.items():
            try:
                sweeps.update(future.result())
            except ngspice_run.SimulationError:
                unsolved.append(seed)
    figures["transient_seeds"] = len(unsolved)
    print(f"cpu after .dc: {cpu_seconds(started):.1f} s", file=sys.stderr)

    # seedless lock points from the .dc, then a full transient there for what the .dc leaves out;
    # the first guess takes the window open for a fortieth of the period
    width = {end: TREF / 40 for end in bench.ends}
    predicted = {end: sweep_zero(sweeps[(0, end)]["error"],
                                 average_current(sweeps[(0, end)]["open_na"], width[end]))[0]
                 for end in bench.ends}
    full = dict(zip(bench.ends, bench.parallel([
        (f"full_seedless_{end}", None, predicted[end],
         line["held"] + line["slope"] * (predicted[end] - line["error_ps"]), end) for end in bench.ends])))
    print(f"cpu after the seedless full run: {cpu_seconds(started):.1f} s", file=sys.stderr)

    # the ring in the path deck runs 0.05 to 0.08 ps a period faster than in the snapshot deck (ff_cold,
    # tap buffer seeds within 0.02 ps of each other), which moved the sample 1.4 ps a reference cycle,
    # so the runs of several cycles take the period of the seedless full runs
    periods = [full[end]["ring_period"] for end in bench.ends if full[end]["ring_period"]]
    if not periods:
        raise ValueError("the seedless full runs hold too few ring crossings for the period")
    bench.deck_period = float(np.mean(periods))
    figures["deck_period_ps"] = bench.deck_period * 1e12

    # the seeds' full runs end a margin after the pump window has settled
    bench.full_stop = min(FULL_STOP, max(full[end]["fall_after_edge"] for end in bench.ends)
                          + SETTLE_AFTER_WINDOW + STOP_MARGIN)
    correction, kd, systematic = {}, {}, {}
    for end in bench.ends:
        width[end] = full[end]["width"]
        sweep = sweeps[(0, end)]
        at_run = float(np.interp(full[end]["error_ps"], sweep["error"],
                                 average_current(sweep["open_na"], width[end])))
        correction[end] = full[end]["current_na"] - at_run
        kd[end] = -sweep_zero(sweep["error"], average_current(sweep["open_na"], width[end], correction[end]))[1]
        systematic[end] = spe_ps(full[end]["error_ps"], full[end]["current_na"], kd[end]) - zero
        figures[f"kd_{end}_na_per_ps"] = kd[end]
        figures[f"window_correction_{end}_na"] = correction[end]
        figures[f"systematic_{end}_ps"] = systematic[end]
    figures["spe_systematic_ps"] = abs(worst(systematic)[1])

    # every seed's lock point, the pump's own part of it, and inwin there
    spe, dc_part, inwin, margin, lock_zero = {}, {}, {}, {}, {}
    for end in bench.ends:
        seedless = sweeps[(0, end)]
        lock_zero[end] = sweep_zero(seedless["error"],
                                    average_current(seedless["open_na"], width[end], correction[end]))[0]
        try:
            low, high = window_edges(seedless["error"], seedless["win"], lock_zero[end], vdd)
            figures[f"window_{end}_low_ps"], figures[f"window_{end}_high_ps"] = low, high
        except ValueError as exc:
            print(f"seedless {end}: {exc}, no window edges", file=sys.stderr)
        for seed in SEEDS:
            if seed in unsolved:
                continue
            sweep = sweeps[(seed, end)]
            try:
                lock = sweep_zero(sweep["error"], average_current(sweep["open_na"], width[end], correction[end]))[0]
            except ValueError as exc:
                # a lock point outside the swept range is found by full transients instead
                print(f"seed {seed} {end}: {exc}, estimated by a full transient", file=sys.stderr)
                unsolved.append(seed)
                continue
            alone = sweep_zero(sweep["error"], average_current(sweep["alone_na"], width[end], correction[end]))[0]
            spe[(seed, end)] = systematic[end] + lock - lock_zero[end]
            dc_part[(seed, end)] = alone - lock_zero[end]
            inwin[(seed, end)], margin[(seed, end)] = inwin_at(sweep["error"], sweep["win"], lock, vdd)

    # a seed whose .dc found no operating point runs full transients at the seedless lock points
    # first, its current converted through Kd
    def seed_job(name, seed, end, error_ps):
        history = line["held"] + line["slope"] * (error_ps - line["error_ps"]) + offsets[seed]
        own = error_ps - (shorts[seed]["error_ps"] - shorts[seed]["asked_ps"])
        return (name, seed, own, history, end)

    for key in [key for key in spe if key[0] in unsolved]:
        del spe[key], dc_part[key], inwin[key], margin[key]
    runs = [(seed, end) for seed in unsolved for end in bench.ends]
    results = bench.parallel([seed_job(f"estimate_seed{seed}_{end}", seed, end, lock_zero[end])
                              for seed, end in runs])
    for (seed, end), result in zip(runs, results):
        print(f"seed {seed} {end}: estimated by a full transient at the seedless lock point", file=sys.stderr)
        spe[(seed, end)] = spe_ps(result["error_ps"], result["current_na"], kd[end]) - zero
        dc_part[(seed, end)] = float("nan")
    figures["transient_seeds"] = len(unsolved)

    # full transients at their own lock points for every seed near the limit and the two worst,
    # at the ends near the limit; the full figure replaces the estimate. A residual larger than
    # the margin widens it to that residual for another round, because the estimates are then
    # not trusted to within the margin.
    estimate, dc_inwin = dict(spe), dict(inwin)
    residual, within = {}, RECHECK_PS
    pending = rechecked(estimate)
    pending += [seed for seed in unsolved if seed not in pending]
    for attempt in range(RECHECK_ROUNDS):
        runs = [(seed, end) for seed in pending
                for end in (bench.ends if seed in unsolved else recheck_ends(estimate, seed, within=within))
                if (seed, end) not in residual]
        results = bench.parallel([seed_job(f"full_seed{seed}_{end}", seed, end, estimate[(seed, end)] + zero)
                                  for seed, end in runs])
        for (seed, end), result in zip(runs, results):
            measured = spe_ps(result["error_ps"], result["current_na"], kd[end]) - zero
            residual[(seed, end)] = measured - estimate[(seed, end)]
            spe[(seed, end)] = measured
        largest = abs(worst(residual)[1])
        if largest <= within:
            break
        within = largest
        pending = rechecked(estimate, within=within, least=0)
    else:
        raise ValueError(f"full transients moved seed estimates by up to {largest:.2f} ps after "
                         f"{RECHECK_ROUNDS} rounds of rechecks")
    print(f"cpu after the rechecks: {cpu_seconds(started):.1f} s", file=sys.stderr)

    # lockdet at the lock points: the .dc reading stands where the lock point is clear of the
    # window's edges by more than the .dc's miss. Every other end, and always the one closest to
    # an edge, runs in full over several reference cycles, latched at each late clock edge. A full
    # run that latches another inwin than the .dc read shows that the .dc edge is off by more than
    # that end's margin, so the bound grows past it and the ends newly within it run too.
    latched, drift, disagreements = {}, {}, 0
    trusted = max(DC_MISS_PS, largest)
    closest = min(margin, key=margin.get) if margin else None
    for attempt in range(WINDOW_ROUNDS + 1):
        everything = attempt == WINDOW_ROUNDS
        runs = [(seed, end) for seed in SEEDS for end in bench.ends if (seed, end) not in latched
                and (everything or seed in unsolved or (seed, end) == closest or margin[(seed, end)] < trusted)]
        if not runs:
            break
        results = bench.parallel([seed_job(f"window_seed{seed}_{end}", seed, end, estimate[(seed, end)] + zero)
                                  + (LATCH_CYCLES,) for seed, end in runs])
        missed = []
        for (seed, end), result in zip(runs, results):
            latched[(seed, end)] = result["inwin_cycles"]
            drift[(seed, end)] = result["sample_drift_ps"]
            if seed not in unsolved and result["inwin"] != inwin[(seed, end)]:
                missed.append(margin[(seed, end)])
            inwin[(seed, end)] = result["inwin"]
        disagreements += len(missed)
        if not missed:
            break
        trusted = max(missed) + trusted
    figures["window_checked_ends"] = len(latched)
    if drift:
        figures["window_drift_max_ps"] = max(drift.values())
    figures["window_trusted_ps"] = trusted
    figures["check_inwin_agrees"] = int(disagreements == 0)
    print(f"cpu after the window checks: {cpu_seconds(started):.1f} s", file=sys.stderr)
    figures["full_ends"] = len(residual)
    figures["checked_seeds"] = len({seed for seed, _ in residual})
    figures["recheck_margin_ps"] = within
    figures["check_residual_max_ps"] = largest
    figures["inwin_dc_disagreements"] = sum(int(inwin[key] != value) for key, value in dc_inwin.items())

    for seed in SEEDS:
        for end in bench.ends:
            source = "full" if (seed, end) in residual else "dc"
            window = ("".join("x" if state < 0 else str(state) for state in latched[(seed, end)])
                      + f" drift {drift[(seed, end)]:.2f} ps"
                      if (seed, end) in latched else "dc")
            print(f"seed {seed} {end}: spe {spe[(seed, end)]:.3f} ps ({source}), estimate "
                  f"{estimate[(seed, end)]:.3f} ps, dc {dc_part[(seed, end)]:.3f} ps, "
                  f"inwin {inwin[(seed, end)]} (latched {window}, dc {dc_inwin.get((seed, end), '-')}), "
                  f"window margin {margin.get((seed, end), float('nan')):.2f} ps",
                  file=sys.stderr)
    (worst_seed, worst_end), spe_max = worst(spe)
    figures["spe_max_ps"] = abs(spe_max)
    figures["spe_worst_seed"] = worst_seed
    figures["spe_worst_high_end"] = int(worst_end == "high")
    figures["spe_dc_max_ps"] = abs(worst({key: value for key, value in dc_part.items()
                                          if np.isfinite(value)})[1])
    figures["spe_sigma_ps"] = float(np.std(list(spe.values())))
    figures["inwin_lock_seeds"] = sum(inwin[(seed, "low")] * inwin[(seed, "high")] for seed in SEEDS)
    margins = {key: value for key, value in margin.items() if key not in latched}
    if margins:
        figures["inwin_margin_min_ps"] = min(margins.values())
    figures["window_margin_min_ps"] = min(margin.values())
    delays = [shorts[seed]["delay_ps"] for seed in SEEDS]
    figures["pulser_delay_spread_ps"] = max(delays) - min(delays)

    figures["step_ps"] = bench.step * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds(started):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, ValueError, RuntimeError, OSError) as exc:
        print(f"offset bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
