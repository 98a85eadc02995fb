import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveforms as wf  # noqa: E402

FREQUENCIES = {"2g5": 2.5e9, "5g0": 5.0e9}
SETTLE_CYCLES = {"2g5": 50, "5g0": 100}
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def cycle_windows(input_edges, output_edges):
    """Window edges, one window per input cycle, centred on the output edges.

    The windows follow the input rising edges, shifted by the mean phase of the
    output edges within the input period less half a period, so that a steady
    output edge sits in the middle of its window whatever the delay.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.size < 3:
        raise ValueError(f"{input_edges.size} input edges, needs at least 3")
    period = float(np.median(np.diff(input_edges)))
    if period <= 0:
        raise ValueError("input edges are not increasing")
    if output_edges.size == 0:
        return input_edges
    angle = 2 * np.pi * (output_edges - input_edges[0]) / period
    phase = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period
    return input_edges + (phase % period) - period / 2


def missing_cycles(t, v_input, v_output, vdd):
    """Input cycles that have not exactly one full-swing output cycle."""
    # drop the first input cycle, so that every window has a whole output
    # low phase before it to arm the full-swing edge
    input_edges = wf.crossings(t, v_input, 0.0, "rise")[1:]
    output_edges = wf.full_swing_edges(t, v_output, 0.1 * vdd, 0.9 * vdd)
    windows = cycle_windows(input_edges, output_edges)
    return wf.count_errors(windows, output_edges, 1)


def measure(data, frequency, settle_cycles, vdd):
    period = 1.0 / frequency
    trace = wf.read_wrdata(data, ["v(ip)", "v(in)", "v(far)", "i(vsupply)",
                                  "v(xbuffer.trim)"])
    t = trace["time"]
    start = (settle_cycles + 0.5) * period
    if t[-1] < start + 4 * period:
        raise RuntimeError(f"{data}: record ends at {t[-1]:.4g} s, too short")
    keep = t >= start
    t_window = t[keep]
    far = trace["v(far)"][keep]
    v_input = trace["v(ip)"][keep] - trace["v(in)"][keep]

    duty_min, duty_max = wf.duty_cycle(t_window, far, vdd / 2)
    errors = missing_cycles(t_window, v_input, far, vdd)
    whole = int((t_window[-1] - t_window[0]) / period)
    power = wf.average_power(t, trace["i(vsupply)"], vdd, t_window[0],
                             t_window[0] + whole * period)
    trim = float(np.mean(trace["v(xbuffer.trim)"][keep]))
    return duty_min, duty_max, errors, power, trim


def summarize(results):
    """Bench figures from (name, duty_min, duty_max, errors, power, trim) rows."""
    figures = {}
    for name, duty_min, duty_max, errors, power, trim in results:
        figures[f"duty_min_{name}_pct"] = duty_min
        figures[f"duty_max_{name}_pct"] = duty_max
        figures[f"count_errors_{name}"] = errors
        figures[f"trim_{name}_v"] = trim
        if name == "5g0":
            figures["power_mw"] = power * 1e3
    names = sorted(row[0] for row in results)
    if names != sorted(FREQUENCIES):
        raise ValueError(f"runs {names} do not match {sorted(FREQUENCIES)}")
    figures["duty_min_pct"] = wf.worst([row[1] for row in results], "min")
    figures["duty_max_pct"] = wf.worst([row[2] for row in results], "max")
    figures["count_errors"] = sum(row[3] for row in results)
    return figures


def cpu_seconds(text, runs):
    """Sum of the analysis times that ngspice reports after each run, in CPU seconds."""
    found = CPU_LINE.findall(text)
    if len(found) != runs:
        raise ValueError(f"{len(found)} analysis times in the log, expected {runs}")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise ValueError(f"garbled analysis time in {found}") from None


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    results = []
    for name, frequency in FREQUENCIES.items():
        data = directory / f"outbuf_{name}.txt"
        results.append((name, *measure(data, frequency, SETTLE_CYCLES[name], vdd)))

    figures = summarize(results)
    log = directory / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing")
    figures["cpu_s"] = cpu_seconds(log.read_text(errors="replace"), len(FREQUENCIES))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as exc:
        print(f"outbuf bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
