import argparse
import csv
import dataclasses
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# the project root goes first, so that the model package wins over benches/model.py
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402
import waveforms  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import transient  # noqa: E402
from ngspice_run import SimulationError, log_problems, run  # noqa: E402

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
T_VCO = 1 / F_TARGET

TRIM = 0b1000
DEAD_ZONE = 0b10
DIVIDER = {"p0": 0, "p1": 0, "p2": 1, "p3": 0, "ext": 0}

# trap steps over about 3.5 ps abort in the kit cells' input networks at tt, and 3 ps
# steps already abort on the fast process, whose edges are fastest
MAX_STEP = {"ff": 2e-12}
MAX_STEP_DEFAULT = 3e-12
EDGE = 20e-12
RING_TIME = 3e-9
RING_SKIP = 1e-9
RING_TOLERANCE = 3e-4
OPEN_SKIP = 1.5e-9
EARLY_REF = 5e-9
EARLY_TIME = 5.6e-9
PLACED_TAIL = 0.5e-9
CLOSED_TAIL = 0.5e-9
OPEN_RUNS = 7
FREQUENCY_TOLERANCE = 1e-4
VCTRL_STEP = 0.03
TAP_NEXT_LOAD = 1e-15
HEADROOM = 0.15
PRESET_TOLERANCE = 2e-3
FIRST_EDGE_MIN = 3e-9

# runs start with the ring early, because from a late start the detector's steep side drives
# the phase into its compressed side and the R1 C1 tail takes over 40 cycles to bring it back
INITIAL_ERROR = 20e-12
INITIAL_LIMITS = (14e-12, 26e-12)
PLACEMENT_TOLERANCE = 5e-12
SHIFT_LIMIT = 30e-12
SLOPE_LIMITS = (0.25, 4.0)
# settled once the error moves less than SETTLED_RATE a cycle over WINDOW_CYCLES samples; a run
# whose first such window has not closed by sample SETTLE_LIMIT fails
SETTLED_RATE = 0.2e-12
WINDOW_CYCLES = 8
SETTLE_LIMIT = 48
# small step of the reference edges once settled, and the samples of its response
STEP = 3e-12
STEP_CYCLES = 6
# detector points printed either side of the balance
DENSE_PRINT = 6e-12
# range searched for the model's gain scale against the step response
GAIN_SCALE_LIMITS = (0.1, 10.0)
# the closed run stops three quarters into each reference cycle, where the reference source is
# flat, so the step can be altered in without a glitch
CHECK_PHASE = 0.75
# settling cycles of the two-run form's fixed-length runs
SETTLE_CYCLES = {"ss": 16}
SETTLE_CYCLES_DEFAULT = 12

# two-run form, for bring-up only: the whole transistor run stays under 30 CPU minutes at every
# corner, and costs less than the two runs
LOCK_CYCLES = 10
LOCK_ERROR = 20e-12
LOCK_LIMITS = (10e-12, 30e-12)
LOCK_TOLERANCE = 10e-12
FIT_SPAN = 0.04
MODEL_CYCLES = 20
LAG_TOLERANCE = 3e-12

LEAVES = ("ring", "tapbuf", "tapfull", "pulser", "sampler", "gmpump", "lockdet", "pfd", "fllpump",
          "lpf", "bias", "mmd", "outbuf")
PARENTS = {"ring": "ring.sp", "mmd": "mmd.sp"}
CHILDREN = {"ring": ("ringstage",), "mmd": ("div23", "divext")}
FILTER_NODE = "zero"
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RING_START = (1, 0, 0, 1, 1, 0, 0, 1)

# an off bank node rides on its output, clamped at vss by its switch, and from uic takes about
# 10 ns to settle with the ring 0.1 % fast meanwhile, so it starts at its settled level
BANK_OFF_SWING = 0.94
CONTROL_BITS = ("b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "t3", "dz0", "dz1",
                "p0", "p1", "p2", "p3", "ext", "en_bias", "en_sspd", "en_fll", "pre", "kick")
STATUS = ("upd", "dnd", "inwin", "cnt")
PROBES = {"ring_p": "v(xtop.ring_p1)", "ring_n": "v(xtop.ring_n1)", "tap1_p": "v(xtop.tap1_p)",
          "tap1_n": "v(xtop.tap1_n)", "tap2_p": "v(xtop.tap2_p)", "smp": "v(xtop.smp)",
          "ref": "v(ref)", "fb": "v(xtop.fb)", "up": "v(xtop.up)", "dn": "v(xtop.dn)",
          "clk_far": "v(clk_far)", "vctrl": "v(xtop.vctrl)", "lpf_out": "v(xtop.lpf_out)",
          "supply": "i(vdd)"}
VECTORS = tuple(PROBES)


def written(data):
    """Control lines that write the bench's vectors to data."""
    return ([f"let {name} = {probe}" for name, probe in PROBES.items()]
            + [f"wrdata {data} " + " ".join(VECTORS)])


def bit_levels(band, closed, trim=TRIM):
    """Static level (0 or 1) of every control bit of the analog top.

    The detector is enabled in every run, so that the pulser runs whichever
    enable it takes, and the helper only in the closed runs.
    """
    levels = {f"b{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"t{i}": (trim >> i) & 1 for i in range(4)})
    levels.update({"dz0": DEAD_ZONE & 1, "dz1": (DEAD_ZONE >> 1) & 1})
    levels.update(DIVIDER)
    levels.update({"en_bias": 1, "en_sspd": 1, "en_fll": int(closed),
                   "pre": 0, "kick": 0})
    return levels


def ring_start(prefix, band, vdd):
    """.ic line of the ring's outputs and of the off bank nodes on its high outputs."""
    values = [f"v({prefix}ring_{node})={level * vdd:.3f}"
              for node, level in zip(RING_NODES, RING_START)]
    for node, level in zip(RING_NODES, RING_START):
        side, stage = node[0], node[1]
        values += [f"v({prefix}xring.xstage{stage}.bank_{side}{bit})={BANK_OFF_SWING * vdd:.3f}"
                   for bit in range(5) if level and not (band >> bit) & 1]
    return ".ic " + " ".join(values)


def subcircuits(text):
    """Names of the subcircuits defined at the top level of a netlist."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            names.append(words[1].lower())
    return names


def drop_subcircuits(text, names):
    """The netlist without the top-level subcircuits named (lower case)."""
    kept = []
    skipping = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and words[1].lower() in names:
            skipping = True
            continue
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise ValueError("netlist ends inside a subcircuit")
    return "\n".join(kept) + "\n"


def preset_frequency(frequency, level, preset, gain):
    """Ring frequency read over a span where vctrl averaged level, taken back to the preset.

    From the uic start vctrl sits about 1 mV above its preset and decays over
    a few ns, so the ring read before the first reference edge runs fast by
    gain times the mean offset (about 600 ppm at tt).
    """
    if not gain > 0:
        raise ValueError(f"tuning gain {gain:.4g} Hz/V is not positive")
    return frequency - gain * (level - preset)


def secant_vctrl(points, target):
    """Next vctrl from the two last (vctrl, frequency) points, aiming at target Hz."""
    if len(points) < 2:
        raise ValueError("two points are needed")
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if (f1 - f0) * (v1 - v0) <= 0:
        raise ValueError(f"frequency does not rise with vctrl: {points}")
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0)


def reference_time(fb_edges, tap_rises, smp_delay, offset, earliest):
    """Time of the first reference edge at the top's ref input, and of its fb edge.

    The sampling instant (ref edge plus smp_delay) lands exactly offset after
    a rising crossing of the sampler's tap, so a positive offset is a ring
    that is early. Of the edges that do so, the one nearest the first divider
    edge after earliest is taken, so that the PFD sees both inside its dead
    zone.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    tap_rises = np.asarray(tap_rises, dtype=float)
    later = fb_edges[fb_edges >= earliest]
    if later.size == 0:
        raise ValueError(f"no divider edge after {earliest:.4g} s")
    first = later[0]
    if tap_rises.size < 2:
        raise ValueError("fewer than two tap crossings")
    candidates = tap_rises + offset - smp_delay
    candidates = candidates[candidates >= earliest]
    if candidates.size == 0:
        raise ValueError("no reference time after the earliest allowed")
    return float(candidates[np.argmin(np.abs(candidates - first))]), float(first)


def tracking_shift(tap_rises, sample, measured):
    """Move of the tap crossing by the sampler's load at one sample, in seconds.

    The crossing that the sample would have met without the sampler is
    extrapolated by whole periods from tap_rises, the crossings before the
    sampler began to track. The move is measured minus that crossing's error,
    taken into half a period either side, because the nearest crossing can
    change sides.
    """
    rises = np.asarray(tap_rises, dtype=float)
    if rises.ndim != 1 or rises.size < 3 or not np.all(np.isfinite(rises)):
        raise ValueError("three or more finite tap crossings are needed")
    if not (np.isfinite(sample) and np.isfinite(measured)):
        raise ValueError("the sample or its error is not finite")
    period = float(np.median(np.diff(rises[-4:])))
    if not period > 0:
        raise ValueError("the tap crossings do not rise in time")
    if sample < rises[-1]:
        raise ValueError("the sample comes before the last undisturbed crossing")
    cycles = np.round((sample - rises[-1]) / period)
    unloaded = sample - (rises[-1] + cycles * period)
    shift = measured - unloaded
    return float(shift - period * np.round(shift / period))


def corrected_reference(trials, offset):
    """Next reference time from (reference time, first error) pairs of earlier runs.

    The step uses the slope of the error against the reference time from the
    last two runs, or 1 when there are not two usable runs, because the
    sampler's kick onto the tap moves the crossing with the reference edge.
    """
    if len(trials) < 1:
        raise ValueError("no earlier run to correct from")
    times = np.array([time for time, _ in trials], dtype=float)
    errors = np.array([error for _, error in trials], dtype=float)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"unusable runs: {trials}")
    slope = 1.0
    if len(trials) >= 2 and abs(times[-1] - times[-2]) > 1e-12:
        measured = (errors[-1] - errors[-2]) / (times[-1] - times[-2])
        if SLOPE_LIMITS[0] <= measured <= SLOPE_LIMITS[1]:
            slope = measured
    return float(times[-1] + (offset - errors[-1]) / slope)


def centred_windows(window_edges, edges, period):
    """Window edges moved to lie half a period away from the counted edges.

    Counting edges in windows that start at the reference is ambiguous when
    an edge falls on a window boundary. The windows are shifted by the median
    offset of the nearest edge plus half the period, so every edge sits mid
    way between boundaries while the loop holds its phase.
    """
    windows = np.asarray(window_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if windows.size < 2 or edges.size < 1:
        raise ValueError("windows or edges missing")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    index = np.clip(np.searchsorted(edges, windows), 1, max(edges.size - 1, 1))
    before = edges[index - 1]
    after = edges[np.minimum(index, edges.size - 1)]
    nearest = np.where(np.abs(windows - before) <= np.abs(after - windows), before, after)
    offset = np.median(nearest - windows)
    return windows + offset + period / 2


def lock_figures(wave, ref_time, window_cycles, vdd, first=None):
    """Phase error at every sample and the figures over window_cycles reference cycles.

    The window starts at the sample numbered first, or is the last whole
    window_cycles cycles when first is None, and a record read from a given
    first keeps the samples after its last reference edge. Returns (figures,
    trace). The figures are the worst absolute error in the window, the count
    errors of the ring and of clk_out (one a window whose count is not N),
    the helper pulses on up and dn in the window, the supply power over the
    window and the first error of the run. The trace holds the sampling
    instants, their errors, the window flags and vctrl at each sample.
    """
    t = wave["time"]
    half = vdd / 2
    vdiff = wave["tap1_p"] - wave["tap1_n"]
    ref_rises = waveforms.crossings(t, wave["ref"], half, "rise")
    ref_rises = ref_rises[ref_rises >= ref_time - T_VCO]
    if ref_rises.size < window_cycles + 1:
        raise ValueError(f"{ref_rises.size} reference edges, needs {window_cycles + 1}")
    smp_falls = waveforms.crossings(t, wave["smp"], half, "fall")
    samples = smp_falls[smp_falls > ref_rises[0]]
    if first is None:
        samples = samples[samples < ref_rises[-1]]
        first = ref_rises.size - window_cycles - 1
    if first < 0 or ref_rises.size < first + window_cycles + 1:
        raise ValueError(f"{ref_rises.size} reference edges, the window needs "
                         f"{first + window_cycles + 1}")
    if samples.size < 1:
        raise ValueError("no sampling instant after the first reference edge")
    errors = waveforms.phase_errors(samples, t, vdiff)

    windows = ref_rises[first:first + window_cycles + 1]
    start, end = windows[0], windows[-1]
    inside = (samples >= start) & (samples < end)
    if np.count_nonzero(inside) != window_cycles or np.argmax(inside) != first:
        raise ValueError(f"{np.count_nonzero(inside)} samples in the window from sample "
                         f"{np.argmax(inside)}, expected {window_cycles} from {first}")

    ring = waveforms.crossings(t, wave["ring_p"] - wave["ring_n"], 0.0, "rise")
    ring_windows = centred_windows(windows, ring, T_VCO)
    clock = waveforms.full_swing_edges(t, wave["clk_far"], 0.1 * vdd, 0.9 * vdd)
    clock_windows = centred_windows(windows, clock, T_VCO)
    if max(ring_windows[-1], clock_windows[-1]) > t[-1]:
        raise ValueError("the last count window runs past the record")
    ring_errors = waveforms.count_errors(ring_windows, ring, N)
    clock_errors = waveforms.count_errors(clock_windows, clock, N)

    part = (t >= start) & (t <= end)
    pulses = (waveforms.pulse_count(t[part], wave["up"][part], half, 1e-12)
              + waveforms.pulse_count(t[part], wave["dn"][part], half, 1e-12))
    power = waveforms.average_power(t, wave["supply"], vdd, start, end)

    figures = {
        "settled_error_ps": waveforms.settled_error(errors[inside]) * 1e12,
        "ring_count_errors": ring_errors,
        "clock_count_errors": clock_errors,
        "count_errors": ring_errors + clock_errors,
        "helper_pulses": pulses,
        "power_mw": power * 1e3,
        "initial_error_ps": errors[0] * 1e12,
    }
    trace = {"samples": samples, "errors": errors, "window": inside,
             "vctrl": np.interp(samples, t, wave["vctrl"]),
             "start_error": steady_first_error(samples, errors, ring)}
    return figures, trace


def steady_start(trace):
    """Errors of a trace with the first one read through the tap buffer's steady delay."""
    errors = np.array(trace["errors"], dtype=float)
    errors[0] = trace["start_error"]
    return errors


def steady_first_error(samples, errors, ring_rises):
    """First error read through the tap buffer's delay at the second sample.

    The first sample finds the hold capacitors at their start state, so its
    kick moves the tap crossing by more than any later sample's (about 13 ps
    at tt). The ring's own crossing, ahead of the tap buffer, does not move,
    so the first error is taken from it and from the buffer's delay at the
    second sample, as the detector characteristic sees it.
    """
    samples = np.asarray(samples, dtype=float)
    errors = np.asarray(errors, dtype=float)
    ring_rises = np.asarray(ring_rises, dtype=float)
    if samples.size < 2 or errors.size < 2:
        raise ValueError("two samples are needed")
    delays = []
    for sample, error in zip(samples[:2], errors[:2]):
        crossing = sample - error
        before = ring_rises[ring_rises <= crossing]
        if before.size == 0 or crossing - before[-1] > T_VCO / 2:
            raise ValueError(f"no ring crossing within half a period before the tap crossing "
                             f"at {crossing * 1e9:.4f} ns")
        delays.append(crossing - before[-1])
    return float(errors[0] + delays[0] - delays[1])


def check_initial(error, limits):
    """Fail unless the first error lies inside limits (seconds)."""
    if not np.isfinite(error) or not limits[0] <= error <= limits[1]:
        raise ValueError(f"first error {error * 1e12:.1f} ps is outside "
                         f"{limits[0] * 1e12:.0f} to {limits[1] * 1e12:.0f} ps")


def first_correction(errors, vctrl):
    """Change of the error over the first reference cycle, and whether the loop corrects.

    The loop corrects with the right sign when vctrl falls after the first
    sample of a ring that is early (positive error) and rises after one of a
    ring that is late. The sign is read from vctrl at the first two samples,
    not from the errors, because the sampler's first kick onto an idle tap
    moves the first error by several ps.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.size < 2 or vctrl.size < 2:
        raise ValueError("two samples are needed")
    if not (np.all(np.isfinite(errors[:2])) and np.all(np.isfinite(vctrl[:2]))):
        raise ValueError("the first samples are not finite")
    change = errors[1] - errors[0]
    right = errors[0] != 0 and (vctrl[1] - vctrl[0]) * errors[0] < 0
    return float(change), int(right)


def fit_ring(points, v_lock):
    """Frequency against vctrl near v_lock, as (f_lock, kvco, curve) of a quadratic in v - v_lock."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 3:
        raise ValueError("three or more (vctrl, frequency) points are needed")
    if not np.all(np.isfinite(points)):
        raise ValueError("a ring point is not finite")
    offsets = points[:, 0] - v_lock
    if np.unique(np.round(offsets, 6)).size < 3:
        raise ValueError("three distinct vctrl values are needed")
    curve, kvco, f_lock = np.polyfit(offsets, points[:, 1], 2)
    span = np.max(np.abs(offsets))
    if kvco - 2 * abs(curve) * span <= 0:
        raise ValueError(f"the fitted ring does not rise with vctrl over +-{span:.3f} V")
    return float(f_lock), float(kvco), float(curve)


def ring_shape(slope, vdd, frequency):
    """Gain g of vdd * tanh(g sin x) / tanh(g) whose slope at the crossing is slope (V/s)."""
    ratio = slope / (vdd * 2 * np.pi * frequency)
    if not np.isfinite(ratio) or ratio < 1.0 or ratio > 20:
        raise ValueError(f"crossing slope {slope:.4g} V/s is outside the sine-to-square range")
    low, high = 1e-3, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        if middle / np.tanh(middle) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing_slope(t, v):
    """Median slope (V/s) of v at its rising zero crossings, from the samples either side."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if index.size < 2:
        raise ValueError(f"{index.size} rising zero crossings, needs 2")
    slopes = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    return float(np.median(slopes))


def divider_delay(ck_rises, fb_rises):
    """Median time from the divider's clock edge to the fb edge that it starts."""
    ck_rises = np.asarray(ck_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    if ck_rises.size < 2 or fb_rises.size < 1:
        raise ValueError("clock or fb edges missing")
    fb_rises = fb_rises[fb_rises > ck_rises[0]]
    if fb_rises.size < 1:
        raise ValueError("no fb edge after the first clock edge")
    before = ck_rises[np.searchsorted(ck_rises, fb_rises) - 1]
    return float(np.median(fb_rises - before))


def correction_ratio(measured, modelled):
    """First correction of a measured step response over the model's, from the same start."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < 2 or modelled.size < 2:
        raise ValueError("two cycles of each response are needed")
    if not (np.all(np.isfinite(measured[:2])) and np.all(np.isfinite(modelled[:2]))):
        raise ValueError("a response is not finite")
    if abs(measured[0] - modelled[0]) > 1e-15:
        raise ValueError("the responses do not start from the same error")
    model_change = modelled[1] - modelled[0]
    if model_change == 0:
        raise ValueError("the model makes no correction")
    return float((measured[1] - measured[0]) / model_change)


CHECKED = (PROBES["tap1_p"], PROBES["tap1_n"], PROBES["smp"])


def checked_errors(path, ref_time, vdd):
    """Sampling instants after ref_time and their errors, from a record of CHECKED."""
    wave = waveforms.read_wrdata(path, list(CHECKED))
    tap_p, tap_n, smp = (wave[name] for name in CHECKED)
    smp_falls = waveforms.crossings(wave["time"], smp, vdd / 2, "fall")
    samples = smp_falls[smp_falls > ref_time]
    if samples.size < 1:
        return samples, np.array([])
    return samples, waveforms.phase_errors(samples, wave["time"], tap_p - tap_n)


class NotSettled(ValueError):
    pass


def settled_cycle(errors, window=WINDOW_CYCLES, rate=SETTLED_RATE):
    """First sample of the first window over which the error moves less than rate a cycle.

    None when no window of the trace holds.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the error trace is not a row of finite values")
    if window < 2 or not rate > 0:
        raise ValueError(f"a window of {window} samples at {rate:.3g} s a cycle cannot settle")
    quiet = np.abs(np.diff(errors)) < rate
    for start in range(errors.size - window + 1):
        if np.all(quiet[start:start + window - 1]):
            return start
    return None


def settled_reading(errors, limit=SETTLE_LIMIT, window=WINDOW_CYCLES, rate=SETTLED_RATE):
    """(first sample, worst absolute error, mean error) of the first settled window.

    The window must close by sample limit, or NotSettled is raised, because a
    window read earlier would give the error of a loop still slewing.
    """
    errors = np.asarray(errors, dtype=float)
    start = settled_cycle(errors[:limit], window, rate)
    if start is None:
        moves = np.abs(np.diff(errors[:limit])) * 1e12
        raise NotSettled(f"not settled: no {window} samples moving less than {rate * 1e12:.2g} ps "
                         f"a cycle within {min(limit, errors.size)} samples (last moves "
                         + " ".join(f"{move:.2f}" for move in moves[-window:]) + " ps)")
    part = errors[start:start + window]
    return start, float(np.max(np.abs(part))), float(np.mean(part))


def settled_line(errors, start, window=WINDOW_CYCLES):
    """(slope a sample, value at sample 0) of the least-squares line through the settled window.

    The loop's slow tail can still move the error by up to the settled rate
    a cycle, so the step response is taken from this line carried on, not
    from the window's mean.
    """
    errors = np.asarray(errors, dtype=float)
    if start < 0 or errors.size < start + window or window < 2:
        raise ValueError(f"{errors.size} samples, the window needs {start + window}")
    part = errors[start:start + window]
    if not np.all(np.isfinite(part)):
        raise ValueError("the settled window is not finite")
    slope, value = np.polyfit(np.arange(start, start + window), part, 1)
    return float(slope), float(value)


def step_response(errors, first, line, cycles=STEP_CYCLES):
    """Errors from the first stepped sample on, less the settled line (slope, value at sample 0)."""
    errors = np.asarray(errors, dtype=float)
    if first < 1 or errors.size < first + cycles:
        raise ValueError(f"{errors.size} samples, the step response needs {first + cycles}")
    slope, value = line
    samples = np.arange(first, first + cycles)
    response = errors[first:first + cycles] - (value + slope * samples)
    if not np.all(np.isfinite(response)):
        raise ValueError("the step response is not finite")
    return response


def model_step(params, phase_step, start, cycles=STEP_CYCLES):
    """The model's response to a step of start from its own balance point, less that point."""
    balance = params.characteristic.balance()
    return phase_step(params, balance + start, cycles) - balance


def gain_scale(params, phase_step, response, limits=GAIN_SCALE_LIMITS):
    """Scale of the model's detector current whose step response fits the measured one best.

    Least squares over the samples of response, by golden section on the
    logarithm of the scale. A best fit at either limit raises ValueError.
    """
    response = np.asarray(response, dtype=float)
    if response.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError("two finite samples of the step response are needed")

    def misfit(logarithm):
        scale = float(np.exp(logarithm))
        scaled = dataclasses.replace(params, kd=params.kd * scale,
                                     characteristic=params.characteristic.scaled(scale))
        modelled = model_step(scaled, phase_step, response[0], response.size)
        return float(np.sum((modelled - response) ** 2))

    low, high = np.log(limits[0]), np.log(limits[1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left) <= misfit(right):
            high = right
        else:
            low = left
    best = (low + high) / 2
    if min(best - np.log(limits[0]), np.log(limits[1]) - best) < 1e-3:
        raise ValueError(f"the best gain scale lies at a limit, {np.exp(best):.3g}")
    return float(np.exp(best))


def model_error_pct(measured, modelled, cycles=MODEL_CYCLES):
    """Largest difference of the responses over the first cycles, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < cycles or modelled.size < cycles:
        raise ValueError(f"{cycles} cycles of each response are needed")
    measured, modelled = measured[:cycles], modelled[:cycles]
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a response is not finite")
    if measured[0] == 0 or abs(measured[0] - modelled[0]) > 1e-15:
        raise ValueError("the responses do not start from the same, non-zero error")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(measured[0]))


def write_trace(path, trace, comment):
    with open(path, "w", newline="") as file:
        file.write(f"# {comment}\n")
        writer = csv.writer(file)
        writer.writerow(["cycle", "time_ns", "error_ps", "vctrl_v", "window"])
        for cycle, (sample, error, vctrl, flag) in enumerate(
                zip(trace["samples"], trace["errors"], trace["vctrl"], trace["window"])):
            writer.writerow([cycle, f"{sample * 1e9:.5f}", f"{error * 1e12:.3f}",
                             f"{vctrl:.5f}", int(flag)])


def write_model_response(path, samples, modelled, comment, first=0):
    """The model's errors on the cycles and sampling instants of the run it is compared with.

    The model's first value falls on the run's sample numbered first, the
    start or the first stepped sample that the comparison starts from.
    """
    samples = np.asarray(samples, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if modelled.ndim != 1 or modelled.size < 2:
        raise ValueError("two cycles of the model's response are needed")
    if first < 0 or samples.size < first + modelled.size:
        raise ValueError(f"{samples.size} samples for {modelled.size} cycles of the model "
                         f"from sample {first}")
    shown = samples[first:first + modelled.size]
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(shown))):
        raise ValueError("the model's response or its samples are not finite")
    with open(path, "w", newline="") as file:
        file.write(f"# {comment}\n")
        writer = csv.writer(file)
        writer.writerow(["cycle", "time_ns", "error_ps"])
        for cycle, (sample, error) in enumerate(zip(shown, modelled), start=first):
            writer.writerow([cycle, f"{sample * 1e9:.5f}", f"{error * 1e12:.3f}"])


class Session:
    """ngspice in pipe mode, driven a command at a time.

    Every command and its output go to the log, and the commands alone to a
    file beside it, which replays the run through `ngspice -p deck`. The
    output of each command is checked as a batch log is.
    """

    def __init__(self, deck, log):
        self.count = 0
        self.log = open(log, "w")
        self.commands = open(Path(deck).with_suffix(".commands"), "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=Path(deck).parent, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as exc:
            raise SimulationError(f"cannot start ngspice: {exc}") from None
        try:
            self.command("set noaskquit")
        except BaseException:
            self.close()
            raise

    def command(self, text):
        self.count += 1
        mark = f"@@done{self.count}"
        self.commands.write(text + "\n")
        self.commands.flush()
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has stopped, before: {text}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice ended during: {text}")
            if line.strip() == mark:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        problems = ([line.strip() for line in lines if "no such command" in line.lower()]
                    + log_problems(output))
        if problems:
            raise SimulationError(f"ngspice failed on {text}: " + "; ".join(problems[:5]))
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
        self.process.wait()
        self.log.close()
        self.commands.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Bench:
    def __init__(self, standins):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ["SIGNOFF_PROCESS"]
        self.max_step = MAX_STEP.get(self.process, MAX_STEP_DEFAULT)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vmid = model_loop.VMID_FRACTION * self.vdd
        self.standins = standins
        self.cpu = 0.0
        self.slopes = {}
        self.trim = TRIM
        self.c_ring = None
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        netlist = drop_subcircuits(netlist, set(standins))
        self.netlist = self.folder / "cells_loop.spice"
        self.netlist.write_text(netlist)
        needed = [cell for block in LEAVES if block not in standins
                  for cell in CHILDREN.get(block, (block,))]
        missing = [cell for cell in needed if cell not in subcircuits(netlist)]
        if missing:
            raise ValueError(f"netlist has no {', '.join(missing)}")

    def includes(self, fitted=None):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for block, file in PARENTS.items():
            if fitted is not None:
                lines.append(f".include {BENCHES / 'behavioural' / (block + '_fitted.sp')}")
            elif block not in self.standins:
                lines.append(f".include {ROOT / 'circuits' / file}")
        for block in self.standins:
            lines.append(f".include {BENCHES / 'behavioural' / (block + '.sp')}")
        lines.append(f".include {ROOT / 'circuits' / 'jasfab_top.sp'}")
        return lines

    def deck(self, title, band, vctrl, ref_delay, closed, stop, data, fitted=None):
        vdd = self.vdd
        levels = bit_levels(band, closed, self.trim)
        lines = [title] + self.includes(fitted)
        # klu takes the same steps to the same values as the default solver, in about 15 % less
        # CPU on this deck
        lines += [".option method=trap klu", ""]
        if fitted is not None:
            lines += ["* fitted ring and divider",
                      ".param " + " ".join(f"{name}={value:.6e}" for name, value in fitted.items()),
                      ""]
        lines += ["* supplies, the top alone on vdd", "Vdd vdd 0 {vdd}", "Vbench vdd_bench 0 {vdd}", ""]

        lines += ["* reference through a kit inverter",
                  f"Vref_source ref_source 0 pulse({vdd} 0 {ref_delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                  f"{T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
                  "xref_driver 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R", ""]

        lines.append("* static control bits")
        for name in CONTROL_BITS:
            rail = "vdd_bench" if levels[name] else "0"
            lines.append(f"R{name} {name} {rail} 10k")
        lines.append("")

        lines += ["xtop vdd 0 ref clk_out " + " ".join(CONTROL_BITS) + " " + " ".join(STATUS)
                  + " jasfab_top", ""]
        lines += ["* fabric clock tree", "Cfabric_near clk_out 0 {30f*wscale}",
                  "Rfabric clk_out clk_far {60*rspread}", "Cfabric_far clk_far 0 {120f*wscale}", ""]
        lines.append("* logic inputs on the status outputs")
        for name in STATUS:
            lines.append(f"xload_{name} 0 vdd_bench {name} {name}_load INVx2_ASAP7_75t_R")
        lines.append("")

        lines.append("* preset filter, fb at its idle level, and the ring out of its common-mode latch")
        lines.append(f".ic v(xtop.vctrl)={vctrl:.6f} v(xtop.lpf_out)={vctrl:.6f} "
                     f"v(xtop.xlpf.{FILTER_NODE})={vctrl:.6f} v(xtop.fb)={vdd:.3f}")
        if "ring" not in self.standins and fitted is None:
            lines.append(ring_start("xtop.", band, vdd))
        lines.append("")

        if data is None:
            return "\n".join(lines + [".end", ""])
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {stop:.6e} 0 {self.max_step:.3e} uic"]
        lines += written(data) + [".endc", ".end", ""]
        return "\n".join(lines)

    def execute(self, deck):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run(deck, deck.with_suffix(".log"))
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu += seconds
        print(f"{deck.stem}: {seconds:.0f} s CPU", file=sys.stderr)
        return seconds

    def simulate(self, name, **settings):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        if data.exists():
            data.unlink()
        deck.write_text(self.deck(f"* jasfab loop, {name}", data=data, **settings))
        self.last_cpu = self.execute(deck)
        return waveforms.read_wrdata(data, VECTORS)

    def ring_rises(self, wave):
        return waveforms.crossings(wave["time"], wave["ring_p"] - wave["ring_n"], 0.0, "rise")

    def tap_rises(self, wave):
        return waveforms.crossings(wave["time"], wave["tap1_p"] - wave["tap1_n"], 0.0, "rise")

    def ring_deck(self, band, vctrl, data):
        vdd = self.vdd
        lines = [f"* jasfab loop, ring alone in band {band}"] + self.includes()[:-1]
        lines += [".option method=trap", "Vdd vdd 0 {vdd}", f"Vtune tune 0 {vctrl:.6f}",
                  "Rtune tune vctrl {10k*rspread}", "Cvctrl vctrl 0 {5f*wscale}", "Rkick kick 0 10k"]
        for bit in range(5):
            rail = "vdd" if (band >> bit) & 1 else "0"
            lines.append(f"Rb{bit} b{bit} {rail} 10k")
        lines.append("xring vdd 0 vctrl b0 b1 b2 b3 b4 kick ring_p1 ring_n1 ring_p2 ring_n2 "
                     "ring_p3 ring_n3 ring_p4 ring_n4 ring")
        for stage in range(1, 5):
            lines.append(f"xtap{stage} vdd 0 ring_p{stage} ring_n{stage} "
                         f"tap{stage}_p tap{stage}_n tapbuf")
            for side in "pn":
                lines.append(f"Ctap{stage}_{side} tap{stage}_{side} 0 "
                             f"{{{(2e-15 + TAP_NEXT_LOAD) * 1e15:g}f*wscale}}")
        levels = [(band >> bit) & 1 for bit in range(5)]
        lines.append(f".ic v(vctrl)={vctrl:.6f} " + " ".join(
            f"v(b{bit})={level * vdd:.3f}" for bit, level in enumerate(levels)))
        if "ring" not in self.standins:
            lines.append(ring_start("", band, vdd))
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran 1p {RING_TIME:.6e} 0 {self.max_step:.3e} uic",
                  f"wrdata {data} v(ring_p1) v(ring_n1)", ".endc", ".end", ""]
        return "\n".join(lines)

    def ring_frequency(self, band, vctrl):
        name = f"ring_b{band}_{vctrl * 1e3:.1f}mv"
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        if data.exists():
            data.unlink()
        deck.write_text(self.ring_deck(band, vctrl, data))
        self.execute(deck)
        wave = waveforms.read_wrdata(data, ["ring_p1", "ring_n1"])
        t = wave["time"]
        difference = wave["ring_p1"] - wave["ring_n1"]
        rises = waveforms.crossings(t, difference, 0.0, "rise")
        frequency = waveforms.edge_frequency(rises[rises >= RING_SKIP])
        late = t >= RING_SKIP
        self.slopes[(band, round(vctrl, 6))] = crossing_slope(t[late], difference[late])
        print(f"{name}: {frequency / 1e9:.5f} GHz", file=sys.stderr)
        return frequency

    def choose_band(self):
        """Band whose frequency at vmid is nearest F_TARGET, by binary search."""
        middle = self.vmid
        low, high = 0, 31
        found = {}
        while low < high:
            band = (low + high + 1) // 2
            found[band] = self.ring_frequency(band, middle)
            if found[band] >= F_TARGET:
                low = band
            else:
                high = band - 1
        for band in (low, low + 1):
            if band <= 31 and band not in found:
                found[band] = self.ring_frequency(band, middle)
        candidates = [band for band in (low, low + 1) if band <= 31]
        return min(candidates, key=lambda band: abs(found[band] - F_TARGET)), found

    def ring_alone(self):
        """Band, vctrl for F_TARGET, gain and the (vctrl, frequency) points of that band."""
        band, found = self.choose_band()
        middle = self.vmid
        points = [(middle, found[band])]
        vctrl = middle + (VCTRL_STEP if found[band] < F_TARGET else -VCTRL_STEP)
        for attempt in range(OPEN_RUNS + 2):
            self.check_window(band, vctrl)
            points.append((vctrl, self.ring_frequency(band, vctrl)))
            if abs(points[-1][1] / F_TARGET - 1) < RING_TOLERANCE:
                break
            vctrl = secant_vctrl(points, F_TARGET)
        else:
            raise ValueError(f"ring alone does not reach {F_TARGET / 1e9} GHz in band {band}: "
                             f"{points}")
        (v0, f0), (v1, f1) = points[-2], points[-1]
        gain = (f1 - f0) / (v1 - v0)
        print(f"band {band}, ring alone {vctrl:.5f} V, gain {gain / 1e9:.3f} GHz/V",
              file=sys.stderr)
        self.trim = model_loop.trim_code(band)
        print(f"trim code {self.trim} from the model's trim law (base {model_loop.TRIM_BASE}, "
              f"slope {model_loop.TRIM_SLOPE})", file=sys.stderr)
        return band, vctrl, gain, points

    def place(self, prefix, band, vctrl, gain, offset, tolerance, fitted=None, early=None,
              live=False):
        """Runs until the ring is on frequency and the first sample is offset from the tap crossing.

        Nothing before the first reference edge closes the loop, so the
        frequency and the preset are read before that edge and each run stops
        just after the first sample. The helper is off, except in live runs,
        which are closed runs stopped there (the helper enabled leaves vctrl
        within 2 uV of the open run until the first edge at tt); the one that
        is placed is returned still running, so that the closed run goes on
        from it. The early run places the reference from its ring, divider
        and pulser timing, and each later run moves it by its own first error,
        because the sampler's kick moves the tap crossing with the reference
        edge and a fresh placement from the moved crossing can flip between
        the two signs. A fitted deck also sets its divider lag from each run
        until its divider delay matches the transistor divider's.
        """
        source_delay = EARLY_REF
        placed = None
        placed_on_frequency = False
        trials = []
        for attempt in range(OPEN_RUNS):
            self.check_window(band, vctrl)
            session = None
            name = f"{prefix}{attempt}"
            # a placement read off a run that was not on frequency misses the divider's edges
            # once vctrl moves, so the reference is placed again from an early run at the new vctrl
            again = placed is None or not placed_on_frequency
            if attempt == 0 and early is not None:
                wave, name = early, "open0"
            elif live and not again:
                session, wave = self.start_closed(name, band, vctrl,
                                                  source_delay, placed)
            else:
                stop = EARLY_TIME if again else placed + PLACED_TAIL
                wave = self.simulate(name, band=band, vctrl=vctrl,
                                     ref_delay=EARLY_REF if again else source_delay,
                                     closed=False, stop=stop, fitted=fitted)
            placed_run = None
            try:
                t = wave["time"]
                ref_rises = waveforms.crossings(t, wave["ref"], self.vdd / 2, "rise")
                if ref_rises.size < 1:
                    raise ValueError(f"no reference edge in {name}")
                quiet = (t >= OPEN_SKIP) & (t < ref_rises[0])
                drift = np.max(np.abs(wave["vctrl"][quiet] - vctrl))
                if drift > PRESET_TOLERANCE:
                    raise ValueError(f"vctrl moved {drift * 1e3:.1f} mV from its preset in "
                                     f"{name}")
                rises = self.ring_rises(wave)
                rises = rises[(rises >= OPEN_SKIP) & (rises < ref_rises[0])]
                level = waveforms.mean_over(t, wave["vctrl"], rises[0], rises[-1])
                frequency = preset_frequency(waveforms.edge_frequency(rises), level, vctrl, gain)
                on_frequency = abs(frequency / F_TARGET - 1) < FREQUENCY_TOLERANCE
                print(f"{name}: vctrl {vctrl:.5f} V, {frequency / 1e9:.5f} GHz at the "
                      f"preset (vctrl {(level - vctrl) * 1e3:+.2f} mV from it meanwhile)",
                      file=sys.stderr)
                lag_ok = True
                if fitted is not None:
                    delay = self.divider_delay(wave)
                    print(f"{name}: divider delay {delay * 1e12:.1f} ps against "
                          f"{fitted['mmd_target'] * 1e12:.1f} ps", file=sys.stderr)
                    if abs(delay - fitted["mmd_target"]) > LAG_TOLERANCE:
                        # the lag is a phase offset of the fitted divider, so it may be negative
                        fitted["mmd_lag"] += fitted["mmd_target"] - delay
                        lag_ok = False

                if not again:
                    first = self.first_error(wave, placed)
                    print(f"{name}: first sample {first * 1e12:.1f} ps from the tap "
                          f"crossing", file=sys.stderr)
                    if on_frequency and lag_ok and abs(first - offset) <= tolerance:
                        placed_run = session
                        return vctrl, source_delay, placed, session
                    trials.append((placed, first))
            finally:
                if session is not None and placed_run is None:
                    session.close()
            if not on_frequency:
                vctrl += (F_TARGET - frequency) / gain
            if again:
                source_delay, placed = self.place_reference(wave, EARLY_REF, offset)
                placed_on_frequency = on_frequency
                trials = []
            else:
                driver_delay = placed - source_delay
                placed = corrected_reference(trials, offset)
                source_delay = placed - driver_delay
                self.check_placement(wave, placed)
        raise ValueError(f"no {prefix} run within {FREQUENCY_TOLERANCE:.0e} of {F_TARGET / 1e9} GHz "
                         f"with the first sample placed, after {OPEN_RUNS} runs")

    def divider_delay(self, wave):
        t = wave["time"]
        half = self.vdd / 2
        late = t >= OPEN_SKIP
        ck = waveforms.crossings(t[late], wave["tap2_p"][late], half, "rise")
        fb = waveforms.crossings(t[late], wave["fb"][late], half, "rise")
        return divider_delay(ck, fb)

    def fit(self, band, v_lock, points, divider):
        """Parameters of the behavioural ring and divider from this corner's transistor runs."""
        points = list(points)
        # the ring alone may meet the target far from v_lock (0.31 against 0.23 V at ss_hot), so
        # v_lock itself is run too, and three points always lie inside the span
        for vctrl in (v_lock - FIT_SPAN, v_lock, v_lock + FIT_SPAN):
            self.check_window(band, vctrl)
            points.append((vctrl, self.ring_frequency(band, vctrl)))
        near = [point for point in points if abs(point[0] - v_lock) <= FIT_SPAN + 1e-9]
        f_lock, kvco, curve = fit_ring(near, v_lock)
        nearest = min(near, key=lambda point: abs(point[0] - v_lock))
        slope = self.slopes[(band, round(nearest[0], 6))]
        shape = ring_shape(slope, self.vdd, nearest[1])
        self.c_ring = characterise.vctrl_capacitance(characterise.Environment(), band)
        print(f"fitted ring: {f_lock / 1e9:.5f} GHz at {v_lock:.5f} V, {kvco / 1e9:.3f} GHz/V, "
              f"curve {curve / 1e9:.2f} GHz/V^2, shape {shape:.3f} from {len(near)} points, "
              f"vctrl load {self.c_ring * 1e15:.2f} fF; divider delay {divider * 1e12:.1f} ps",
              file=sys.stderr)
        return {"ring_f_lock": f_lock, "ring_v_lock": v_lock, "ring_kvco": kvco,
                "ring_curve": curve, "ring_shape": shape, "ring_vctrl_load": self.c_ring,
                "mmd_modulus": N, "mmd_lag": divider, "mmd_target": divider}

    def first_error(self, wave, ref_time):
        t = wave["time"]
        smp_falls = waveforms.crossings(t, wave["smp"], self.vdd / 2, "fall")
        samples = smp_falls[smp_falls > ref_time]
        if samples.size < 1:
            raise ValueError("no sampling instant after the reference edge")
        return waveforms.phase_errors(samples[:1], t, wave["tap1_p"] - wave["tap1_n"])[0]

    def check_placement(self, wave, ref_time):
        fb_rises = waveforms.crossings(wave["time"], wave["fb"], self.vdd / 2, "rise")
        if fb_rises.size < 1:
            raise ValueError("no divider edge in the open-loop run")
        fb_time = fb_rises[np.argmin(np.abs(fb_rises - ref_time))]
        print(f"ref moved to {ref_time * 1e9:.4f} ns ({(ref_time - fb_time) * 1e12:.1f} ps from fb)",
              file=sys.stderr)
        if ref_time < FIRST_EDGE_MIN or abs(ref_time - fb_time) > T_VCO:
            raise ValueError(f"reference at {ref_time * 1e9:.4f} ns is not near a divider edge")

    def check_window(self, band, vctrl):
        if not HEADROOM <= vctrl <= self.vdd - HEADROOM:
            raise ValueError(f"vctrl {vctrl:.4f} V for {F_TARGET / 1e9} GHz in band {band} "
                             f"is outside the window {HEADROOM} to {self.vdd - HEADROOM} V")

    def place_reference(self, wave, source_delay, offset):
        """Source delay and first edge time of the reference, from an open-loop run."""
        t = wave["time"]
        half = self.vdd / 2
        ref_rises = waveforms.crossings(t, wave["ref"], half, "rise")
        smp_falls = waveforms.crossings(t, wave["smp"], half, "fall")
        fb_rises = waveforms.crossings(t, wave["fb"], half, "rise")
        if ref_rises.size < 1:
            raise ValueError("no reference edge in the open-loop run")
        driver_delay = ref_rises[0] - source_delay
        following = smp_falls[np.searchsorted(smp_falls, ref_rises[0]):]
        if following.size < 1:
            raise ValueError("no sampling instant after the reference edge")
        smp_delay = following[0] - ref_rises[0]
        if not 0 < smp_delay < T_REF / 2:
            raise ValueError(f"sampling instant {smp_delay * 1e12:.1f} ps after the reference edge")
        earliest = max(FIRST_EDGE_MIN, driver_delay + EDGE)
        taps = self.tap_rises(wave)
        undisturbed = taps[taps < ref_rises[0]]

        # the sampler's load moves the crossing that it samples, by about the same at every
        # phase near the offset (-10.6 and -10.8 ps at tt), so the aim takes back the move
        # seen at this run's own sample and the next run lands near the offset
        measured = self.first_error(wave, ref_rises[0])
        shift = tracking_shift(undisturbed, following[0], measured)
        print(f"sample at the early edge {measured * 1e12:.1f} ps from the tap crossing, "
              f"moved {shift * 1e12:+.1f} ps by the sampler", file=sys.stderr)
        if abs(shift) > SHIFT_LIMIT:
            print(f"move over {SHIFT_LIMIT * 1e12:.0f} ps, so the aim takes none", file=sys.stderr)
            shift = 0.0
        ref_time, fb_time = reference_time(fb_rises, undisturbed, smp_delay, offset - shift,
                                           earliest)
        if ref_time + smp_delay >= ref_rises[0]:
            raise ValueError(f"placed sample at {(ref_time + smp_delay) * 1e9:.4f} ns is not "
                             f"before the early reference edge")
        print(f"driver {driver_delay * 1e12:.1f} ps, smp {smp_delay * 1e12:.1f} ps after ref, "
              f"first fb {fb_time * 1e9:.4f} ns, ref at {ref_time * 1e9:.4f} ns "
              f"({(ref_time - fb_time) * 1e12:.1f} ps from fb)", file=sys.stderr)
        return ref_time - driver_delay, ref_time

    def model_parameters(self, band, vctrl, kvco, trim_code):
        """Loop parameters of the phase-domain model at this corner's lock point.

        The detector's characteristic comes from the sspd bench's deck in the
        lock band at the lock vctrl and trim code, each point at the error it
        measured, the pulser timing and the ring's vctrl load from the model's
        characterisation, and Kvco from the fitted ring.
        """
        environment = characterise.Environment()
        errors, currents = characterise.detector_points(environment, F_TARGET, vctrl,
                                                        code=trim_code, prefix="loop", band=band)
        detector = transient.Characteristic(errors, currents, T_VCO)
        near = np.abs(errors - detector.balance()) <= DENSE_PRINT
        print("detector near balance: " + ", ".join(
            f"{error * 1e12:.1f} ps {current * 1e9:+.2f} nA"
            for error, current in zip(errors[near], currents[near])), file=sys.stderr)
        delay, duty = characterise.pulser_timing(environment)
        c_ring = self.c_ring
        params = model_loop.LoopParameters(
            kd=detector.slope(), kvco=kvco, n=N, trim=1.0, duty=duty, pump_delay=delay,
            rspread=environment.rspread, cspread=environment.cspread,
            wscale=environment.wscale, c_ring=c_ring, characteristic=detector,
            **characterise.filter_values(environment))
        print(f"model: Kd {detector.slope() * 1e-3:.2f} nA/ps, Kvco {kvco / 1e9:.3f} GHz/V, "
              f"duty {duty:.4f}, pump delay {delay * 1e12:.1f} ps, ring vctrl load "
              f"{c_ring * 1e15:.2f} fF", file=sys.stderr)
        return params, transient.phase_step

    def start_closed(self, name, band, vctrl, source_delay, ref_time):
        """A closed run in pipe mode, stopped just after its first sample, and its record."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        if data.exists():
            data.unlink()
        deck.write_text(self.deck(f"* jasfab loop, {name}", band=band, vctrl=vctrl,
                                  ref_delay=source_delay, closed=True, stop=None, data=None))
        stop = ref_time + (SETTLE_LIMIT + STEP_CYCLES + 1) * T_REF
        session = Session(deck, deck.with_suffix(".log"))
        try:
            for line in ("set wr_singlescale", "set wr_vecnames",
                         f"stop when time > {ref_time + PLACED_TAIL:.6e}",
                         f"tran 1p {stop:.6e} 0 {self.max_step:.3e} uic"):
                session.command(line)
            for line in written(data):
                session.command(line)
            return session, waveforms.read_wrdata(data, VECTORS)
        except BaseException:
            session.close()
            raise

    def settle_and_step(self, session, ref_time, source_delay):
        """The closed run, stopped after every sample until the error has settled, then the step.

        The run goes on from its placement stop. At each stop the errors so far
        are read. Once a window has settled, the reference source's edges move
        STEP later from the next edge, and the run goes on for STEP_CYCLES
        samples. Returns the record, the sampling instants and errors read at
        the last stop, and the first stepped sample (None when the run has not
        settled by SETTLE_LIMIT).
        """
        name = Path(session.commands.name).stem
        check = self.folder / f"{name}_check.data"
        data = self.folder / f"{name}.data"
        stepped = None
        sample = WINDOW_CYCLES - 1
        while True:
            session.command("delete all")
            session.command(f"stop when time > {ref_time + (sample + CHECK_PHASE) * T_REF:.6e}")
            session.command("resume")
            session.command(f"wrdata {check} " + " ".join(CHECKED))
            samples, errors = checked_errors(check, ref_time, self.vdd)
            if errors.size != sample + 1:
                raise ValueError(f"{errors.size} samples at the stop after sample {sample}")
            if stepped is None:
                settled = settled_cycle(errors)
                if settled is not None:
                    stepped = sample + 1
                    session.command(
                        f"alter @vref_source[pulse] = [ {self.vdd} 0 {source_delay + STEP:.6e} "
                        f"{EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e} ]")
                    print(f"{name}: settled over samples {settled} to {sample}, reference "
                          f"{STEP * 1e12:.1f} ps later from sample {stepped}", file=sys.stderr)
                elif errors.size >= SETTLE_LIMIT:
                    break
            elif errors.size >= stepped + STEP_CYCLES:
                break
            sample += 1
        for line in written(data):
            session.command(line)
        end = ref_time + (sample + CHECK_PHASE) * T_REF
        print(f"{name}: {sample + 1} samples, record to {end * 1e9:.1f} ns", file=sys.stderr)
        return waveforms.read_wrdata(data, VECTORS), samples, errors, stepped

    def closed(self, name, band, vctrl, source_delay, ref_time, cycles, window, fitted=None):
        stop = ref_time + cycles * T_REF + CLOSED_TAIL
        wave = self.simulate(name, band=band, vctrl=vctrl, ref_delay=source_delay, closed=True,
                             stop=stop, fitted=fitted)
        return lock_figures(wave, ref_time, window, self.vdd)


def report(figures, runs):
    """Print each figure with the run it comes from, the run on stderr."""
    for name, value in figures.items():
        print(f"loop: {name} from {runs[name]}", file=sys.stderr)
        print(f"{name} = {value:.6g}")


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_SELF).ru_utime
            + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def cpu_parts(spent):
    """CPU seconds of each part from the running totals at the end of each, in order."""
    parts, before = {}, 0.0
    for name, total in spent.items():
        parts[name] = total - before
        before = total
    return parts


def write_unsettled(path, samples, errors, comment):
    trace = {"samples": samples, "errors": errors, "vctrl": np.full(len(errors), np.nan),
             "window": np.zeros(len(errors), dtype=bool)}
    write_trace(path, trace, comment)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks taken from benches/behavioural/")
    parser.add_argument("--settle", type=int, default=None,
                        help="reference cycles before the window of the two-run form")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES,
                        help="reference cycles in the window of the two-run form")
    parser.add_argument("--two-run", action="store_true",
                        help="settling run with the fitted ring and divider and a ten-cycle run on "
                             "transistors, for bring-up runs")
    options = parser.parse_args()
    standins = [name for name in options.standin.split(",") if name]
    if "all" in standins:
        standins = list(LEAVES)
    unknown = set(standins) - set(LEAVES)
    if unknown:
        raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}")

    bench = Bench(standins)
    settle = options.settle
    if settle is None:
        settle = SETTLE_CYCLES.get(bench.process, SETTLE_CYCLES_DEFAULT)
    cycles = settle + options.window
    spent = {}
    band, ring_vctrl, gain, points = bench.ring_alone()
    spent["ring alone"] = cpu_seconds()
    early = bench.simulate("open0", band=band, vctrl=ring_vctrl, ref_delay=EARLY_REF,
                           closed=False, stop=EARLY_TIME)
    spent["early run"] = cpu_seconds()

    whole = not options.two_run
    form = "whole transistor run" if whole else "two-run form"
    if whole:
        length = (f"until the error moves less than {SETTLED_RATE * 1e12:.1f} ps a cycle over "
                  f"{WINDOW_CYCLES} samples (at most {SETTLE_LIMIT}), then a {STEP * 1e12:.1f} ps "
                  f"step and {STEP_CYCLES} samples")
    else:
        length = f"{settle} settling and {options.window} window cycles"
    print(f"loop: the {form} serves at {bench.corner}"
          + ("" if whole else ", as asked for a bring-up run") + f", {length}", file=sys.stderr)

    stepped = None
    if whole:
        whole_run = "the whole transistor run (schematic)"
        comment = f"generated by benches/loop.py at {bench.corner}, {whole_run}"
        vctrl, source_delay, ref_time, session = bench.place(
            "closed", band, ring_vctrl, gain, INITIAL_ERROR, PLACEMENT_TOLERANCE, early=early,
            live=True)
        with session:
            wave, samples, errors, stepped = bench.settle_and_step(session, ref_time,
                                                                   source_delay)
        spent["placement and closed run"] = cpu_seconds()
        try:
            settled, worst, offset = settled_reading(errors)
        except NotSettled:
            write_unsettled(bench.folder / "phase_error.csv", samples, errors, comment)
            raise
        if stepped != settled + WINDOW_CYCLES:
            raise ValueError(f"step at sample {stepped}, the settled window ends at "
                             f"{settled + WINDOW_CYCLES - 1}")
        figures, trace = lock_figures(wave, ref_time, WINDOW_CYCLES, bench.vdd, first=settled)
        if (trace["errors"].size < stepped + STEP_CYCLES
                or not np.allclose(trace["errors"][:errors.size], errors, rtol=0, atol=1e-15)):
            raise ValueError("the closed run's record does not give the errors read at its stops")
        check_initial(trace["errors"][0], INITIAL_LIMITS)
        change, right = first_correction(trace["errors"], trace["vctrl"])
        write_trace(bench.folder / "phase_error.csv", trace, comment)
        fitted = bench.fit(band, vctrl, points, bench.divider_delay(early))
        results = {name: figures[name] for name in
                   ("settled_error_ps", "count_errors", "helper_pulses", "power_mw",
                    "initial_error_ps")}
        results.update({"settled_cycle": settled, "settled_offset_ps": offset * 1e12,
                        "first_correction_ps": change * 1e12, "correction_sign_ok": right})
        runs = {name: whole_run for name in results}
        runs["settled_cycle"] = (f"{whole_run}, first of {WINDOW_CYCLES} samples moving less "
                                 f"than {SETTLED_RATE * 1e12:.1f} ps a cycle")
        runs["settled_offset_ps"] = f"{whole_run}, mean error of the settled window"
        print(f"vctrl preset {vctrl:.5f} V, band {band}", file=sys.stderr)
        line = settled_line(trace["errors"], settled)
        results["settled_drift_ps"] = line[0] * 1e12
        runs["settled_drift_ps"] = f"{whole_run}, slope a cycle of the line through the window"
        response = step_response(trace["errors"], stepped, line)
        baseline = line[1] + line[0] * np.arange(stepped, stepped + STEP_CYCLES)
        print(f"step response less the settled line ({offset * 1e12:.2f} ps mean, "
              f"{line[0] * 1e12:+.3f} ps a cycle): "
              + " ".join(f"{value * 1e12:.2f}" for value in response) + " ps", file=sys.stderr)
    else:
        lock_run = "the ten-cycle run on transistors started in lock (schematic)"
        settling_run = "the settling run (behavioural ring and divider, the rest schematic)"
        vctrl, source_delay, ref_time, _ = bench.place("open", band, ring_vctrl, gain, LOCK_ERROR,
                                                       LOCK_TOLERANCE, early=early)
        divider = bench.divider_delay(early)
        lock, lock_trace = bench.closed("lock", band, vctrl, source_delay, ref_time,
                                        LOCK_CYCLES, LOCK_CYCLES)
        check_initial(lock_trace["errors"][0], LOCK_LIMITS)
        change, right = first_correction(lock_trace["errors"], lock_trace["vctrl"])
        write_trace(bench.folder / "lock_phase_error.csv", lock_trace,
                    f"generated by benches/loop.py at {bench.corner}, {lock_run}")

        fitted = bench.fit(band, vctrl, points, divider)
        fit_vctrl, fit_delay, fit_ref, _ = bench.place("fit", band, vctrl, fitted["ring_kvco"],
                                                       INITIAL_ERROR, PLACEMENT_TOLERANCE,
                                                       fitted=fitted)
        settling, trace = bench.closed("settling", band, fit_vctrl, fit_delay, fit_ref, cycles,
                                       options.window, fitted=fitted)
        check_initial(trace["errors"][0], INITIAL_LIMITS)
        write_trace(bench.folder / "phase_error.csv", trace,
                    f"generated by benches/loop.py at {bench.corner}, {settling_run}")
        # the fixed window must lie inside the first settled one or after it
        settled, _, _ = settled_reading(trace["errors"], limit=trace["errors"].size)
        if settled > trace["errors"].size - options.window:
            raise NotSettled(f"not settled: the settling run's first settled window starts at "
                             f"sample {settled}, after its fixed window")

        results = {
            "settled_error_ps": settling["settled_error_ps"],
            "count_errors": lock["ring_count_errors"] + settling["count_errors"],
            "helper_pulses": lock["helper_pulses"] + settling["helper_pulses"],
            "power_mw": lock["power_mw"],
            "initial_error_ps": settling["initial_error_ps"],
            "lock_count_errors": lock["ring_count_errors"],
            "lock_helper_pulses": lock["helper_pulses"],
            "lock_initial_error_ps": lock["initial_error_ps"],
            "lock_worst_error_ps": lock["settled_error_ps"],
            "first_correction_ps": change * 1e12,
            "correction_sign_ok": right,
        }
        # clk_out is counted in the settling run only, because the output buffer's duty loop
        # takes about 20 ns from its uic start to give full-swing cycles
        both = f"{lock_run} and the window of {settling_run}"
        runs = {name: lock_run for name in results}
        runs.update({"settled_error_ps": settling_run, "initial_error_ps": settling_run,
                     "count_errors": both, "helper_pulses": both})
        print(f"vctrl preset {vctrl:.5f} V (transistors), {fit_vctrl:.5f} V (fitted), band {band}",
              file=sys.stderr)
        spent["placement, lock and settling runs"] = cpu_seconds()

    # comparison with the phase-domain model
    model_written = None
    try:
        params, phase_step = bench.model_parameters(band, vctrl, fitted["ring_kvco"], bench.trim)
        lag = params.characteristic.balance()
        results["sampler_lag_ps"] = lag * 1e12
        runs["sampler_lag_ps"] = ("the detector characteristic at the lock point, its current "
                                  "zero from the tap crossing (sspd deck, schematic)")
        print(f"loop: settled error {results['settled_error_ps']:.2f} ps (worst of the window) "
              f"from the tap crossing, the sampler's lag to the held zero "
              f"{lag * 1e12:.2f} ps", file=sys.stderr)
        if whole:
            step_run = (f"{whole_run}, a {STEP * 1e12:.1f} ps step of the reference once settled, "
                        f"less the settled line, against the model (phase_step) from its "
                        f"balance")
            modelled = model_step(params, phase_step, response[0])
            results["correction_ratio"] = correction_ratio(response, modelled)
            runs["correction_ratio"] = step_run
            results["step_model_error_pct"] = model_error_pct(response, modelled,
                                                              cycles=STEP_CYCLES)
            runs["step_model_error_pct"] = f"{step_run}, over {STEP_CYCLES} samples"
            print("model: " + " ".join(f"{value * 1e12:.2f}" for value in modelled)
                  + " ps from the step", file=sys.stderr)
            try:
                results["gain_scale"] = gain_scale(params, phase_step, response)
                runs["gain_scale"] = f"{step_run}, least squares over {STEP_CYCLES} samples"
            except ValueError as exc:
                print(f"loop: no gain scale: {exc}", file=sys.stderr)

            start = steady_start(trace)
            compared = min(MODEL_CYCLES, stepped)
            start_model = phase_step(params, start[0], compared)
            results["model_error_pct"] = model_error_pct(start, start_model, cycles=compared)
            runs["model_error_pct"] = (f"{whole_run}, the start over {compared} samples, "
                                       f"against the model (phase_step)")
            print(f"loop: model_agreement compares the start from {start[0] * 1e12:.1f} ps, as "
                  f"before; the step response is not the better-posed comparison yet, because "
                  f"the loop settles {(lag - offset) * 1e12:.1f} ps from the detector's "
                  f"characterised balance, on another part of a curve whose steep part is a few "
                  f"ps wide, so step_model_error_pct and gain_scale are printed beside it",
                  file=sys.stderr)
            write_model_response(bench.folder / "model_step_response.csv", trace["samples"],
                                 modelled + baseline,
                                 f"generated by benches/loop.py at {bench.corner}, the model "
                                 f"(phase_step) on the same step as {whole_run}, from the "
                                 f"settled line", first=stepped)
            model_written = (0, start_model, whole_run)
        else:
            start = steady_start(lock_trace)
            results["correction_ratio"] = correction_ratio(start, phase_step(params, start[0], 2))
            runs["correction_ratio"] = f"{lock_run} against the model (phase_step)"
            start = steady_start(trace)
            modelled = phase_step(params, start[0], MODEL_CYCLES)
            results["model_error_pct"] = model_error_pct(start, modelled)
            runs["model_error_pct"] = f"{settling_run} against the model (phase_step)"
            model_written = (0, modelled, settling_run)
    except (ImportError, AttributeError, SimulationError, ValueError) as exc:
        print(f"loop: no comparison with the model: {exc}", file=sys.stderr)

    if model_written is not None:
        first, modelled, what = model_written
        write_model_response(bench.folder / "model_response.csv", trace["samples"], modelled,
                             f"generated by benches/loop.py at {bench.corner}, the model "
                             f"(phase_step) on the same step as {what}", first=first)

    order = ["settled_error_ps", "sampler_lag_ps"]
    results = {name: results[name] for name in order + [name for name in results
                                                         if name not in order] if name in results}
    spent["ring fit and model characterisation"] = cpu_seconds()
    report(results, runs)
    total = cpu_seconds()
    print("loop: CPU by part " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds
                                             in cpu_parts(spent).items()), file=sys.stderr)
    print(f"loop: bench CPU {total:.0f} s at {bench.corner}, {form}", file=sys.stderr)
    print(f"cpu_s = {total:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NotSettled as exc:
        print(f"loop bench failed, {exc}", file=sys.stderr)
        print(f"loop: bench CPU {cpu_seconds():.0f} s", file=sys.stderr)
        sys.exit(1)
    except (SimulationError, ValueError, KeyError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        print(f"loop: bench CPU {cpu_seconds():.0f} s", file=sys.stderr)
        sys.exit(1)
