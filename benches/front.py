"""The ring as the detector's driver in the detector, offset and spur decks.

The ring runs at a lock point (band and vctrl) with the four tap buffers and
the stated loads of the top. Each deck starts from a snapshot of a settled
run, so that the ring, its taps and the detector are in steady state at the
first time point.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "circuits" / "ring.sp"
BANDS = 32
VMID_FRACTION = 0.43
TUNE_RESISTOR = "10k*rspread"
STEPS_PER_PERIOD = 60
# band 31 at ff_cold stopped with a time step too small at an 8 ps step; the ring bench holds
# its step under 4 ps there
STEP_CEILING = 3e-12
# the bank nodes of switched-off bits start at their stage output and settle within 0.6 ns
RING_SETTLE = 0.6e-9
MEASURE_PERIODS = 3
FREQUENCY_TOLERANCE = 5e-4
SEARCH_ROUNDS = 6
VCTRL_STEP = 0.04
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RING_START = (1, 0, 0, 1, 1, 0, 0, 1)


@dataclass
class LockPoint:
    band: int
    vctrl: float
    frequency: float

    @property
    def period(self):
        return 1 / self.frequency


# deck lines

def bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(5)]


def parameters(point):
    """.param values of a lock point, for alterparam or a .param line."""
    values = {"front_vctrl": float(point.vctrl)}
    values.update({f"front_bit{bit}": level for bit, level in enumerate(bits(point.band))})
    return values


def param_lines(point):
    return [".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters(point).items())]


def ring_lines(vp="vp", vn="vn", supply="vdd"):
    """Ring, its tap buffers and their loads, with the sampler tap on vp and vn.

    vctrl and the band bits follow the .param values front_vctrl and
    front_bit0 to front_bit4 (param_lines). Every other net is named front_*.
    """
    lines = [f".include {RING}",
             "* ring, vctrl through the filter's output resistor",
             "Vfront_tune front_tune 0 {front_vctrl}",
             f"Rfront_tune front_tune front_vctrl {{{TUNE_RESISTOR}}}",
             "Cfront_vctrl front_vctrl 0 {5f*wscale}",
             "Rfront_kick front_kick 0 10k",
             "Cfront_kick front_kick 0 {3f*wscale}"]
    for bit in range(5):
        lines += [f"Rfront_b{bit}_high front_b{bit} {supply} {{front_bit{bit} > 0.5 ? 10k : 1e12}}",
                  f"Rfront_b{bit}_low front_b{bit} 0 {{front_bit{bit} > 0.5 ? 1e12 : 10k}}",
                  f"Cfront_b{bit} front_b{bit} 0 {{3f*wscale}}"]
    lines.append(f"xfront_ring {supply} 0 front_vctrl front_b0 front_b1 front_b2 front_b3 front_b4 "
                 "front_kick " + " ".join(f"front_{node}" for node in RING_NODES) + " ring")

    lines += ["* tap buffers and the stated tap loads",
              f"xfront_tap_sample {supply} 0 front_p1 front_n1 {vp} {vn} tapbuf",
              f"xfront_tap_divider {supply} 0 front_p2 front_n2 front_tap2_p front_tap2_n tapfull",
              f"xfront_tap_output {supply} 0 front_p3 front_n3 front_tap3_p front_tap3_n tapfull",
              f"xfront_tap_dummy {supply} 0 front_p4 front_n4 front_tap4_p front_tap4_n tapbuf"]
    for net in (vp, vn, "front_tap2_p", "front_tap2_n", "front_tap3_p", "front_tap3_n",
                "front_tap4_p", "front_tap4_n"):
        lines.append(f"Cfront_{net} {net} 0 {{2f*wscale}}")

    # gate-only devices stand in for the divider's clock gates (8 pmos and 7 nmos fins of the
    # first div23) and the output buffer's 4-fin input pair
    lines += ["* divider and output buffer inputs",
              f"Nfront_divider_p {supply} front_tap2_p {supply} {supply} pmos_lvt l=21n nfin=8",
              "Nfront_divider_n 0 front_tap2_p 0 0 nmos_lvt l=21n nfin=7",
              "Nfront_output_p 0 front_tap3_p 0 0 nmos_slvt l=21n nfin=4",
              "Nfront_output_n 0 front_tap3_n 0 0 nmos_slvt l=21n nfin=4"]
    return lines


def start_lines(vdd):
    """.ic of a ring running from stage 1 in transition, for a deck with no snapshot."""
    lines = [".ic v(front_vctrl)={front_vctrl} " + " ".join(
        f"v(front_{node})={level * vdd:.4f}" for node, level in zip(RING_NODES, RING_START))]
    # the bank nodes of switched-off bits start at their stage output
    for stage in range(1, 5):
        output = dict(zip(RING_NODES, RING_START))
        for side in "pn":
            level = output[f"{side}{stage}"] * vdd
            lines.append(".ic " + " ".join(
                f"v(xfront_ring.xstage{stage}.bank_{side}{bit})={{{level:.4f}*(1-front_bit{bit})}}"
                for bit in range(5)))
    return lines


# ring runs

def ring_deck(setup, name, runs, stop, step):
    """A deck of the ring alone, one transient a run of lock points."""
    vdd = setup["vdd"]
    lines = [f"front {name}", f".include {setup['header']}", f".include {setup['netlist']}",
             ".option method=trap", "Vdd vdd 0 {vdd}"]
    lines += param_lines(runs[0]) + ring_lines("front_vp", "front_vn") + start_lines(vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(runs):
        lines += [f"alterparam {key}={value:.6g}" for key, value in parameters(point).items()]
        lines += ["reset", f"tran {step:.4g} {stop:.5g} {RING_SETTLE / 2:.4g} {step:.4g} uic",
                  f"wrdata {name}_{index}.txt v(front_vp) v(front_vn)", "destroy all"]
    lines += [".endc", ".end"]
    folder = Path(setup["folder"])
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    ngspice_run.run(deck, folder / f"{name}.log")
    return [wf.read_wrdata(folder / f"{name}_{index}.txt", ["v(front_vp)", "v(front_vn)"])
            for index in range(len(runs))]


def tap_period(time, difference, after, periods=MEASURE_PERIODS):
    """Mean period of the last whole periods of the tap after the given time."""
    rises = wf.crossings(time, difference, 0.0, "rise")
    rises = rises[rises > after]
    if rises.size < periods + 1:
        raise ValueError(f"{rises.size} rising tap crossings after {after * 1e9:.2f} ns, "
                         f"needs {periods + 1}")
    return float((rises[-1] - rises[-1 - periods]) / periods)


def ring_frequencies(setup, name, points, slowest):
    """Frequency of the ring at each lock point, from short runs from the start state."""
    stop = RING_SETTLE + (MEASURE_PERIODS + 1.5) / slowest
    fastest = 1.6 * max(point.frequency for point in points)
    step = min(1 / fastest / STEPS_PER_PERIOD, STEP_CEILING)
    found = []
    for data in ring_deck(setup, name, points, stop, step):
        found.append(1 / tap_period(data["time"], data["v(front_vp)"] - data["v(front_vn)"],
                                    RING_SETTLE))
    return found


def ring_points(setup, name, points):
    """Frequencies of lock points, two decks at a time."""
    slowest = min(point.frequency for point in points) / 1.6
    halves = [points[0::2], points[1::2]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ring_frequencies, setup, f"{name}{index}", half, slowest)
                for index, half in enumerate(halves) if half]
        found = [job.result() for job in jobs]
    merged = [None] * len(points)
    merged[0::2] = found[0]
    if len(found) > 1:
        merged[1::2] = found[1]
    return merged


def predicted_band(fast, slow, target, bands=BANDS):
    """Band nearest target with the period taken as linear in the band code."""
    if not 1 / slow > 1 / fast:
        raise ValueError("the last band is not slower than band 0")
    share = (1 / target - 1 / fast) / (1 / slow - 1 / fast)
    return int(np.clip(round(share * (bands - 1)), 0, bands - 1))


def secant_vctrl(levels, frequencies, target):
    """vctrl at which the line through the two runs nearest target reaches it."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.size < 2 or levels.shape != frequencies.shape:
        raise ValueError("the secant needs two or more runs")
    nearest = np.argsort(np.abs(frequencies - target))[:2]
    (v0, v1), (f0, f1) = levels[nearest], frequencies[nearest]
    if v0 == v1 or not (f1 - f0) / (v1 - v0) > 0:
        raise ValueError(f"the ring does not speed up with vctrl near {v0:.3f} V")
    return float(v0 + (target - f0) * (v1 - v0) / (f1 - f0))


def lock_point(setup, target, name="front", band=None, vctrl=None):
    """Band and vctrl at which the ring runs at target in the front deck.

    Without a band, the band nearest target at vctrl (or vmid) is taken from
    runs of the end bands and the bands around the predicted one. vctrl then
    follows by secant from there, and the point is accepted within 0.05 % of
    target; it may lie outside the vctrl window, which the caller judges.
    """
    vdd = setup["vdd"]
    vmid = VMID_FRACTION * vdd if vctrl is None else float(vctrl)
    start = vmid
    if band is None:
        fast, slow = ring_points(setup, f"{name}_ends", [LockPoint(0, vmid, 1.6 * target),
                                                          LockPoint(BANDS - 1, vmid, target / 4)])
        guess = predicted_band(fast, slow, target)
        trial = [b for b in (guess - 1, guess, guess + 1) if 0 <= b < BANDS]
        found = dict(zip(trial, ring_points(setup, f"{name}_bands",
                                            [LockPoint(b, vmid, target) for b in trial])))
        found.setdefault(0, fast)
        found.setdefault(BANDS - 1, slow)
        for _ in range(BANDS):
            faster = [b for b in found if found[b] >= target]
            slower = [b for b in found if found[b] < target]
            if faster and slower and min(slower) - max(faster) == 1:
                break
            # an end band that misses target at vmid is kept, and vctrl moves from there
            if (not faster and 0 in found) or (not slower and BANDS - 1 in found):
                break
            edge = max(faster) + 1 if faster else 0
            if edge in found:
                edge = min(slower) - 1
            found[edge] = ring_points(setup, f"{name}_band{edge}", [LockPoint(edge, vmid, target)])[0]
        band = min(found, key=lambda b: abs(1 / found[b] - 1 / target))
        levels, frequencies = [vmid], [found[band]]
        start = vmid
    else:
        levels = [start]
        frequencies = ring_points(setup, f"{name}_v0", [LockPoint(band, start, target)])
    for index in range(SEARCH_ROUNDS):
        if abs(frequencies[-1] / target - 1) <= FREQUENCY_TOLERANCE:
            return LockPoint(band, levels[-1], frequencies[-1])
        if len(levels) < 2:
            level = start + (VCTRL_STEP if frequencies[-1] < target else -VCTRL_STEP)
        else:
            level = secant_vctrl(levels, frequencies, target)
        level = float(np.clip(level, 0.0, vdd))
        levels.append(level)
        frequencies += ring_points(setup, f"{name}_v{index + 1}", [LockPoint(band, level, target)])
    raise ValueError(f"band {band} reached {frequencies[-1] / 1e9:.4f} GHz after "
                     f"{SEARCH_ROUNDS} vctrl runs, not {target / 1e9:.4f} GHz")


# snapshots

def read_raw(path):
    """Vectors of an ascii ngspice rawfile of one real plot, by lower-case name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from None
    count = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        elif line.startswith("Values:"):
            words = " ".join(lines[index + 1:]).split()
            break
    else:
        raise ValueError(f"{Path(path).name} has no Values section")
    if not names or not points or names[0] != "time":
        raise ValueError(f"{Path(path).name} is not a transient rawfile")
    if len(words) != points * (count + 1):
        raise ValueError(f"{Path(path).name} holds {len(words)} words, expected "
                         f"{points * (count + 1)}")
    table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, column] for column, name in enumerate(names)}


def node_name(vector):
    """Node of a rawfile voltage vector, or None for currents and device-internal nodes."""
    if vector.startswith("v(") and vector.endswith(")"):
        vector = vector[2:-1]
    if "#" in vector or vector == "time" or vector.startswith("i(") or "[" in vector:
        return None
    return vector


def state_at(vectors, instant):
    """Voltage of every circuit node at one instant of a rawfile, interpolated."""
    time = vectors["time"]
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant * 1e9:.3f} ns is outside the record")
    state = {}
    for vector, values in vectors.items():
        node = node_name(vector)
        if node is not None:
            state[node] = float(np.interp(instant, time, values))
    if not state:
        raise ValueError("the record holds no node voltages")
    return state


def ic_lines(state, keyword=".ic", skip=(), per_line=6):
    """.ic (or .nodeset) lines for a snapshot, the nodes in skip left out."""
    skip = {name.lower() for name in skip}
    items = [f"v({node})={value:.5f}" for node, value in sorted(state.items())
             if node not in skip and node != "0"]
    return [f"{keyword} " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def snapshot_control(name, step, stop, start):
    """Control lines of a settling run that keeps its last stretch in an ascii rawfile."""
    return ["set filetype=ascii", f"tran {step:.4g} {stop:.5g} {start:.5g} {step:.4g} uic",
            f"write {name}.raw"]


def tap_crossings(time, vp, vn, edge="rise"):
    return wf.crossings(time, np.asarray(vp) - np.asarray(vn), 0.0, edge)


def placed_delay(crossing, pulser_delay, error, period, earliest):
    """Reference delay that puts the sampling instant error after a tap crossing.

    crossing is one rising tap crossing of the deck and pulser_delay the time
    from the reference edge to the sampling instant. The delay is moved by
    whole ring periods to the first one at or after earliest.
    """
    if not period > 0 or not np.isfinite(crossing + pulser_delay + error):
        raise ValueError("placement needs finite times and a positive period")
    delay = crossing + error - pulser_delay
    return float(delay + np.ceil((earliest - delay) / period) * period)


def settle(setup, name, lines, stop, keep, step=2e-12, control=()):
    """Run a deck body from its start state and return the last stretch of every vector.

    lines is the deck without title, includes of the corner or control
    section, and control holds lines to run before the transient (alterparam
    and reset). The run ends at stop and keeps the time from stop - keep.
    """
    folder = Path(setup["folder"])
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    text = [f"front {name}", f".include {setup['header']}", f".include {setup['netlist']}",
            *lines, ".control", "set num_threads=1", *control,
            *snapshot_control(name, step, stop, stop - keep), ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    ngspice_run.run(deck, folder / f"{name}.log")
    return read_raw(raw)


def ring_state(state, nets=(), prefixes=()):
    """The part of a snapshot that belongs to the ring, its taps and the named nets or blocks."""
    nets = {net.lower() for net in nets}
    prefixes = ("front_", "xfront_") + tuple(prefix.lower() for prefix in prefixes)
    return {node: value for node, value in state.items()
            if node.startswith(prefixes) or node in nets}


def ring_timing(vectors, instant, vp="vp", vn="vn"):
    """First rising tap crossing after the instant, as time from it, and the ring's period."""
    time = vectors["time"]
    difference = vectors[f"v({vp})"] - vectors[f"v({vn})"]
    rises = wf.crossings(time, difference, 0.0, "rise")
    rises = rises[rises <= instant]
    if rises.size < 2:
        raise ValueError("the settling run keeps fewer than two rising tap crossings")
    period = float(np.mean(np.diff(rises[-3:])))
    return float(rises[-1] + period - instant), period


def tap_at(vectors, instant, period, offsets, vp="vp", vn="vn"):
    """Tap voltages at times after the instant, from the last period before it."""
    time = vectors["time"]
    offsets = np.asarray(offsets, dtype=float)
    if time[-1] < instant or time[0] > instant - period:
        raise ValueError("the settling run keeps less than a period before the instant")
    back = instant - period + np.mod(offsets, period)
    return (np.interp(back, time, vectors[f"v({vp})"]), np.interp(back, time, vectors[f"v({vn})"]))


def reference_period(period, nominal=4e-9):
    """Whole number of ring periods nearest the nominal reference period."""
    if not period > 0:
        raise ValueError("the ring period must be positive")
    return float(max(1, round(nominal / period)) * period)
