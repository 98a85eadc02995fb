import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import outbuf  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
EDGE = 20e-12


def clock(t, period, duty, delay=0.0, high=VDD, low=0.0, skip=()):
    """Trapezoid clock rising at delay + k*period, with the cycles in skip held low."""
    corners = [(t[0], low)]
    cycle = int(np.floor((t[0] - delay) / period)) - 1
    while delay + cycle * period < t[-1]:
        start = delay + cycle * period
        top = low if cycle in skip else high
        corners += [(start, low), (start + EDGE, top),
                    (start + duty * period, top), (start + duty * period + EDGE, low)]
        cycle += 1
    times, values = zip(*corners)
    times = np.array(times)
    order = np.argsort(times, kind="stable")
    keep = np.concatenate(([True], np.diff(times[order]) > 0))
    return np.interp(t, times[order][keep], np.array(values)[order][keep])


def input_pair(t):
    v_p = clock(t, PERIOD, 0.5)
    return v_p - (VDD - v_p)


@pytest.fixture
def time():
    return np.arange(0.0, 20 * PERIOD, 0.5e-12)


def test_clean_output_has_no_errors(time):
    output = clock(time, PERIOD, 0.5, delay=230e-12)
    assert outbuf.missing_cycles(time, input_pair(time), output, VDD) == 0


def test_windows_centre_edges_that_wrap_around_the_input_edge():
    inputs = np.arange(12) * PERIOD
    outputs = inputs[1:] + np.where(np.arange(11) % 2, 2e-12, -2e-12)
    windows = outbuf.cycle_windows(inputs, outputs)
    shift = (windows - inputs) % PERIOD
    assert shift == pytest.approx(np.full(12, PERIOD / 2), abs=0.5e-12)
    assert outbuf.wf.count_errors(windows, outputs, 1) == 0


def test_one_skipped_cycle(time):
    output = clock(time, PERIOD, 0.5, delay=60e-12, skip={9})
    assert outbuf.missing_cycles(time, input_pair(time), output, VDD) == 1


def test_half_rate_output(time):
    output = clock(time, 2 * PERIOD, 0.5, delay=60e-12)
    errors = outbuf.missing_cycles(time, input_pair(time), output, VDD)
    assert 8 <= errors <= 10


def test_double_rate_output(time):
    output = clock(time, PERIOD / 2, 0.5, delay=30e-12)
    assert outbuf.missing_cycles(time, input_pair(time), output, VDD) == 18


def test_short_swing_output(time):
    output = clock(time, PERIOD, 0.5, delay=60e-12, high=0.85 * VDD)
    assert outbuf.missing_cycles(time, input_pair(time), output, VDD) == 18


def test_dead_output(time):
    output = np.full_like(time, VDD / 2)
    assert outbuf.missing_cycles(time, input_pair(time), output, VDD) == 18


def test_too_few_input_cycles():
    time = np.arange(0.0, 2.5 * PERIOD, 0.5e-12)
    output = clock(time, PERIOD, 0.5, delay=60e-12)
    with pytest.raises(ValueError):
        outbuf.missing_cycles(time, input_pair(time), output, VDD)


def write_trace(path, duty, period=PERIOD, cycles=40, current=-1e-3, drop=None):
    time = np.arange(0.0, cycles * period, 0.5e-12)
    v_p = clock(time, period, 0.5)
    columns = {"time": time, "v(ip)": v_p, "v(in)": VDD - v_p,
               "v(far)": clock(time, period, duty, delay=50e-12),
               "i(vsupply)": np.full_like(time, current),
               "v(xbuffer.trim)": np.full_like(time, 0.33)}
    if drop:
        del columns[drop]
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_measure_known_trace(tmp_path):
    data = write_trace(tmp_path / "trace.txt", duty=0.4)
    duty_min, duty_max, errors, power, trim = outbuf.measure(data, 1 / PERIOD, 10, VDD)
    assert duty_min == pytest.approx(40.0, abs=0.2)
    assert duty_max == pytest.approx(40.0, abs=0.2)
    assert errors == 0
    assert power == pytest.approx(0.7e-3, rel=1e-3)
    assert trim == pytest.approx(0.33)


def test_measure_wrong_supply_sign(tmp_path):
    data = write_trace(tmp_path / "trace.txt", duty=0.5, current=1e-3)
    with pytest.raises(ValueError):
        outbuf.measure(data, 1 / PERIOD, 10, VDD)


def test_measure_missing_column(tmp_path):
    data = write_trace(tmp_path / "trace.txt", duty=0.5, drop="v(far)")
    with pytest.raises(ValueError):
        outbuf.measure(data, 1 / PERIOD, 10, VDD)


def test_measure_garbled_file(tmp_path):
    data = write_trace(tmp_path / "trace.txt", duty=0.5)
    lines = data.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        outbuf.measure(data, 1 / PERIOD, 10, VDD)


def test_measure_missing_file(tmp_path):
    with pytest.raises(ValueError):
        outbuf.measure(tmp_path / "none.txt", 1 / PERIOD, 10, VDD)


def test_measure_short_record(tmp_path):
    data = write_trace(tmp_path / "trace.txt", duty=0.5, cycles=12)
    with pytest.raises(RuntimeError):
        outbuf.measure(data, 1 / PERIOD, 10, VDD)


def run(name, duty_min, duty_max, errors, power=0.5e-3):
    return (name, duty_min, duty_max, errors, power, 0.33)


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_picks_worst_of_both(order):
    results = [run("2g5", 48.0, 51.0, 0, 0.3e-3), run("5g0", 46.0, 53.5, 2, 0.6e-3)][::order]
    figures = outbuf.summarize(results)
    assert figures["duty_min_pct"] == 46.0
    assert figures["duty_max_pct"] == 53.5
    assert figures["count_errors"] == 2
    assert figures["power_mw"] == pytest.approx(0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_worst_from_either_frequency(order):
    results = [run("2g5", 44.0, 49.0, 3), run("5g0", 50.0, 56.0, 1)][::order]
    figures = outbuf.summarize(results)
    assert figures["duty_min_pct"] == 44.0
    assert figures["duty_max_pct"] == 56.0
    assert figures["count_errors"] == 4


def test_summarize_needs_both_frequencies():
    with pytest.raises(ValueError):
        outbuf.summarize([run("2g5", 50.0, 50.0, 0)])
    with pytest.raises(ValueError):
        outbuf.summarize([run("5g0", 50.0, 50.0, 0), run("5g0", 50.0, 50.0, 0)])


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Total analysis time (seconds) = 21.5
No. of Data Rows : 15001
Total analysis time (seconds) = 40.25
"""


def test_cpu_is_the_sum_of_both_runs():
    assert outbuf.cpu_seconds(LOG, 2) == pytest.approx(61.75)


def test_cpu_fails_on_a_missing_or_garbled_time():
    with pytest.raises(ValueError):
        outbuf.cpu_seconds(LOG, 3)
    with pytest.raises(ValueError):
        outbuf.cpu_seconds(LOG.replace("40.25", "40.2x5"), 2)
