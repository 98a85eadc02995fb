import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import waveforms as wf  # noqa: E402


def square(period, duty, cycles, points=200, delay=0.0, edge=20e-12):
    """Trapezoid clock from 0 to 1 V, rising at delay + k*period."""
    corners = []
    for k in range(cycles):
        start = delay + k * period
        corners += [(start, 0.0), (start + edge, 1.0),
                    (start + duty * period, 1.0), (start + duty * period + edge, 0.0)]
    corners.append((delay + cycles * period, 0.0))
    times, values = zip(*corners)
    t = np.linspace(0.0, delay + cycles * period, cycles * points + 1)
    return t, np.interp(t, times, values, left=0.0)


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{x:.8e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# read_wrdata

@pytest.fixture
def wrdata(tmp_path):
    t = np.arange(5) * 1e-12
    return write_table(tmp_path / "run.dat", ["time", "v(out)", "i(vdd)"],
                       np.column_stack([t, 0.1 * np.arange(5), -1e-3 * np.ones(5)]))


def test_read_wrdata_columns(wrdata):
    data = wf.read_wrdata(wrdata, ["v(out)", "i(vdd)"])
    assert data["time"][1] == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert data["v(out)"][4] == pytest.approx(0.4)
    assert data["i(vdd)"][0] == pytest.approx(-1e-3)


def test_read_wrdata_bare_node_name(wrdata):
    assert wf.read_wrdata(wrdata, ["out"])["out"][2] == pytest.approx(0.2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        wf.read_wrdata(tmp_path / "none.dat", ["v(out)"])


def test_read_wrdata_missing_name(wrdata):
    with pytest.raises(ValueError, match="not found"):
        wf.read_wrdata(wrdata, ["v(in)"])


@pytest.mark.parametrize("bad_line", [
    "3.0e-12 0.3",
    "3.0e-12 0.3x -1e-3",
    "3.0e-12 nan -1e-3",
    "1.0e-12 0.3 -1e-3",
])
def test_read_wrdata_garbled_line(wrdata, bad_line):
    lines = wrdata.read_text().splitlines()
    lines[4] = bad_line
    wrdata.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        wf.read_wrdata(wrdata, ["v(out)"])


def test_read_wrdata_too_short(tmp_path):
    path = write_table(tmp_path / "short.dat", ["time", "v(out)"], [[0.0, 0.1]])
    with pytest.raises(ValueError):
        wf.read_wrdata(path, ["v(out)"])


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(ValueError):
        wf.read_wrdata(path, ["v(out)"])


# crossings

def test_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert wf.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert wf.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_bad_edge_and_input():
    t = np.linspace(0, 1, 10)
    with pytest.raises(ValueError):
        wf.crossings(t, np.sin(t), 0.0, "up")
    with pytest.raises(ValueError):
        wf.crossings(t, np.full(10, np.nan), 0.0, "rise")
    with pytest.raises(ValueError):
        wf.crossings([0.0], [1.0], 0.0, "rise")
    with pytest.raises(ValueError):
        wf.crossings(t, np.sin(t)[:5], 0.0, "rise")


# frequency

def test_frequency_of_sine():
    t = np.linspace(0.0, 10e-9, 20001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 2.5e9 * t)
    assert wf.frequency(t, v, 0.35) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_skips_start():
    # a slow first cycle must not pull the mean when skipped
    t = np.linspace(0.0, 1.0, 100001)
    phase = np.where(t < 0.2, 5 * t, 1 + 20 * (t - 0.2))
    v = np.sin(2 * np.pi * phase - 0.1)
    assert wf.frequency(t, v, 0.0, skip=2) == pytest.approx(20.0, rel=1e-3)


def test_frequency_too_few_crossings():
    t = np.linspace(0.0, 4.5e-9, 4501)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        wf.frequency(t, v, 0.0, skip=2)
    with pytest.raises(ValueError):
        wf.frequency(t, v, 0.0, skip=-1)


def glitched_clock(glitch_at=None, width=3e-12):
    t, v = square(200e-12, 0.5, 30, points=400, delay=10e-12, edge=20e-12)
    if glitch_at is not None:
        # a dip below the level and back, inside one high phase
        inside = (t >= glitch_at) & (t < glitch_at + width)
        v = np.where(inside, 0.0, v)
    return t, v


def test_frequency_of_a_steady_clock():
    t, v = glitched_clock()
    assert wf.frequency(t, v, 0.5) == pytest.approx(5e9, rel=1e-6)


def test_frequency_fails_on_a_glitch():
    t, v = glitched_clock(glitch_at=2.07e-9)
    with pytest.raises(ValueError, match="unsteady"):
        wf.frequency(t, v, 0.5)


def test_edge_frequency_known_answer_and_tolerance():
    edges = 1e-9 + 200e-12 * np.arange(11)
    assert wf.edge_frequency(edges) == pytest.approx(5e9, rel=1e-9)
    edges[5] += 3e-12
    assert wf.edge_frequency(edges, tolerance=0.02) == pytest.approx(5e9, rel=1e-9)
    with pytest.raises(ValueError):
        wf.edge_frequency(edges, tolerance=0.01)


def test_edge_frequency_fails_on_a_missed_edge():
    edges = np.delete(200e-12 * np.arange(12), 6)
    with pytest.raises(ValueError, match="unsteady"):
        wf.edge_frequency(edges)


def test_edge_frequency_fails_on_an_extra_edge():
    edges = np.sort(np.append(200e-12 * np.arange(12), 1.003e-9))
    with pytest.raises(ValueError):
        wf.edge_frequency(edges)


def test_edge_frequency_refuses_garbled_edges():
    with pytest.raises(ValueError):
        wf.edge_frequency([0.0, 200e-12, float("nan"), 600e-12])
    with pytest.raises(ValueError):
        wf.edge_frequency([0.0, 400e-12, 200e-12, 600e-12])
    with pytest.raises(ValueError):
        wf.edge_frequency([0.0, 200e-12])
    with pytest.raises(ValueError):
        wf.edge_frequency(["a", "b", "c"])
    with pytest.raises(ValueError):
        wf.edge_frequency(200e-12 * np.arange(5), tolerance=0.0)


# duty_cycle

def test_duty_cycle_forty_percent():
    t, v = square(1e-9, 0.4, 5, delay=0.1e-9)
    low, high = wf.duty_cycle(t, v, 0.5)
    assert low == pytest.approx(40.0, abs=0.2)
    assert high == pytest.approx(40.0, abs=0.2)


def test_duty_cycle_min_and_max():
    t1, v1 = square(1e-9, 0.3, 2, delay=0.1e-9)
    t2, v2 = square(1e-9, 0.6, 2)
    t = np.concatenate([t1, t2[1:] + t1[-1]])
    v = np.concatenate([v1, v2[1:]])
    low, high = wf.duty_cycle(t, v, 0.5)
    assert low == pytest.approx(30.0, abs=0.2)
    assert high == pytest.approx(60.0, abs=0.2)


def test_duty_cycle_needs_full_period():
    t, v = square(1e-9, 0.5, 1, delay=0.1e-9)
    with pytest.raises(ValueError):
        wf.duty_cycle(t, v, 0.5)


# count_per_window and count_errors

def test_count_per_window():
    windows = [0.0, 1.0, 2.0, 3.0]
    edges = [0.0, 0.5, 1.0, 1.2, 1.9, 2.999, 3.0]
    assert list(wf.count_per_window(windows, edges)) == [2, 3, 1]
    assert list(wf.count_per_window(windows, [])) == [0, 0, 0]


def test_count_errors():
    windows = [0.0, 1.0, 2.0, 3.0]
    assert wf.count_errors(windows, [0.1, 0.2, 1.1, 1.2, 2.1, 2.2], 2) == 0
    assert wf.count_errors(windows, [0.1, 0.2, 1.1, 2.1, 2.2, 2.3], 2) == 2
    assert wf.count_errors(windows, [], 2) == 3


def test_count_bad_input():
    with pytest.raises(ValueError):
        wf.count_per_window([0.0], [0.5])
    with pytest.raises(ValueError):
        wf.count_per_window([1.0, 0.0], [0.5])
    with pytest.raises(ValueError):
        wf.count_per_window([0.0, 1.0], [np.nan])
    with pytest.raises(ValueError):
        wf.count_per_window([0.0, 1.0], None)
    with pytest.raises(ValueError):
        wf.count_errors([0.0, 1.0], [0.5], -1)


# full_swing_edges

def test_full_swing_edges_skip_runt():
    corners_t = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    corners_v = [0, 1, 0, 0.6, 0, 1, 0.5, 1, 0, 1, 0]
    t = np.linspace(0, 10, 1001)
    v = np.interp(t, corners_t, corners_v)
    # the runt to 0.6 V gives no edge, and the dip to 0.5 V does not rearm
    edges = wf.full_swing_edges(t, v, 0.2, 0.8)
    assert edges == pytest.approx([0.8, 4.8, 8.8])


def test_full_swing_edges_bad_levels():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        wf.full_swing_edges(t, t, 0.8, 0.2)


# pulse_count

def test_pulse_count_drops_short_pulse():
    corners_t = [0, 1, 1.01, 2.01, 2.02, 4, 4.01, 4.11, 4.12, 6, 6.01, 7.01, 7.02, 9]
    corners_v = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    t = np.linspace(0, 9, 9001)
    v = np.interp(t, corners_t, corners_v)
    assert wf.pulse_count(t, v, 0.5, 0.5) == 2
    assert wf.pulse_count(t, v, 0.5, 0.05) == 3
    assert wf.pulse_count(t, v, 0.5, 2.0) == 0


def test_pulse_count_cut_pulses():
    t = np.linspace(0, 10, 1001)
    v = np.where((t < 2) | (t > 8), 1.0, 0.0)
    assert wf.pulse_count(t, v, 0.5, 1.5) == 2
    assert wf.pulse_count(t, v, 0.5, 2.5) == 0


def test_pulse_count_bad_width():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        wf.pulse_count(t, t, 0.5, 0.0)


# phase_errors

def test_phase_errors_sign():
    period = 0.2e-9
    t = np.linspace(0.0, 4e-9, 40001)
    vdiff = np.sin(2 * np.pi * t / period)
    # rising zero crossings sit at k*period
    samples = [1.0e-9 + 5e-12, 2.0e-9 - 7e-12]
    errors = wf.phase_errors(samples, t, vdiff)
    assert errors[0] == pytest.approx(5e-12, abs=0.1e-12)
    assert errors[1] == pytest.approx(-7e-12, abs=0.1e-12)


def test_phase_errors_sample_outside_crossings():
    t = np.linspace(0.0, 1e-9, 1001)
    vdiff = np.sin(2 * np.pi * t / 0.2e-9 - 0.5)
    with pytest.raises(ValueError):
        wf.phase_errors([0.01e-9], t, vdiff)
    with pytest.raises(ValueError):
        wf.phase_errors([], t, vdiff)
    with pytest.raises(ValueError):
        wf.phase_errors([0.5e-9], t, np.zeros_like(t))


# settled_error

def test_settled_error_picks_largest_magnitude():
    assert wf.settled_error([1e-12, -4e-12, 3e-12]) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert wf.settled_error([-3e-12, 4e-12, -1e-12]) == pytest.approx(4e-12, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        wf.settled_error([])
    with pytest.raises(ValueError):
        wf.settled_error([1e-12, np.nan])


# average_power

def test_average_power_sign_and_window():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert wf.average_power(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert wf.average_power(t, current, 0.7, 4e-9, 6e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_average_power_rejects_wrong_sign_and_window():
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError, match="sign"):
        wf.average_power(t, np.full(101, 1e-3), 0.7, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        wf.average_power(t, np.full(101, -1e-3), 0.7, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        wf.average_power(t, np.full(101, -1e-3), 0.7, 5e-9, 5e-9)


# worst

def test_worst_both_orders():
    assert wf.worst([2.6, 2.4, 2.5]) == 2.6
    assert wf.worst([2.4, 2.6, 2.5]) == 2.6
    assert wf.worst([2.6, 2.4, 2.5], kind="min") == 2.4
    assert wf.worst([2.4, 2.6, 2.5], kind="min") == 2.4


def test_worst_bad_input():
    with pytest.raises(ValueError):
        wf.worst([])
    with pytest.raises(ValueError):
        wf.worst([1.0, np.nan])
    with pytest.raises(ValueError):
        wf.worst(["a", "b"])
    with pytest.raises(ValueError):
        wf.worst([1.0], kind="mean")


def test_mean_over_a_ramp_and_a_parabola():
    t = np.linspace(0.0, 1e-9, 2001)
    assert wf.mean_over(t, t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(0.5, rel=1e-9)
    assert wf.mean_over(t, (t / 1e-9) ** 2, 0.0, 1e-9) == pytest.approx(1 / 3, rel=1e-5)
    assert wf.mean_over(t, 3.0 + 0 * t, 0.1e-9, 0.2e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("window", [(-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9), (0.6e-9, 0.4e-9)])
def test_mean_over_refuses_a_window_outside_the_record(window):
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        wf.mean_over(t, t, *window)
