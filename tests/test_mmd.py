import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mmd  # noqa: E402

PERIOD = 100e-12


def clock(cycles):
    return np.arange(cycles) * PERIOD


def divided(n, cycles, offset=30e-12):
    return np.arange(0, cycles, n) * PERIOD + offset


def node(plateaus, vdd=0.7, period=1e-9, edge=20e-12, step=1e-12):
    """Square wave whose high and low halves move linearly by the given amounts."""
    t = np.arange(0.0, len(plateaus) * period, step)
    v = np.empty_like(t)
    half = period / 2
    for index, (high_drop, low_rise) in enumerate(plateaus):
        for part, (level, change) in enumerate(((vdd, -high_drop), (0.0, low_rise))):
            begin = index * period + part * half
            inside = (t >= begin) & (t < begin + half)
            fraction = (t[inside] - begin) / half
            v[inside] = level + change * fraction
    # finite edges
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return t, np.convolve(v, kernel, mode="same")


def test_code_gives_every_ratio():
    assert mmd.code(10) == ([0, 1, 0, 0], 1)
    assert mmd.code(16) == ([0, 0, 0, 0], 0)
    assert mmd.code(20) == ([0, 0, 1, 0], 0)
    for n in range(8, 32):
        bits, ext = mmd.code(n)
        cells = 3 if ext else 4
        assert 2 ** cells + sum(bit << index for index, bit in enumerate(bits)) == n


@pytest.mark.parametrize("n", [7, 32])
def test_code_refuses_out_of_range(n):
    with pytest.raises(ValueError):
        mmd.code(n)


def test_ratio_exact():
    assert mmd.ratio_errors(clock(200), divided(10, 200), 10, 0.0, 6) == 0


def test_ratio_factor_of_two():
    assert mmd.ratio_errors(clock(200), divided(10, 200), 20, 0.0, 6) == 6
    assert mmd.ratio_errors(clock(300), divided(20, 300), 10, 0.0, 6) == 6


def test_ratio_one_slipped_edge():
    edges = divided(10, 200)
    edges[3] += PERIOD
    assert mmd.ratio_errors(clock(200), edges, 10, 0.0, 6) == 2


def test_ratio_ignores_start_up():
    edges = np.concatenate(([5e-12, 300e-12], divided(10, 200)[1:]))
    assert mmd.ratio_errors(clock(200), edges, 10, 0.9e-9, 6) == 0
    assert mmd.ratio_errors(clock(200), edges, 10, 0.0, 6) > 0


def test_ratio_dead_or_short_output():
    assert mmd.ratio_errors(clock(200), [], 10, 0.0, 6) == 6
    assert mmd.ratio_errors(clock(200), divided(10, 30), 10, 0.0, 6) == 4


def test_ratio_garbled_input():
    with pytest.raises(ValueError):
        mmd.ratio_errors([0.0, np.nan, 2e-10], divided(10, 200), 10, 0.0, 6)
    with pytest.raises(ValueError):
        mmd.ratio_errors(clock(200), divided(10, 200), 10, 0.0, 0)
    with pytest.raises(ValueError):
        mmd.ratio_errors(clock(200), ["x", 1e-9], 10, 0.0, 6)


def test_droop_known_answer():
    t, v = node([(0.05, 0.0)] * 5)
    assert mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12) == pytest.approx(0.05, abs=0.004)


def test_droop_clean_edges_are_not_droop():
    t, v = node([(0.0, 0.0)] * 5)
    assert mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12) < 1e-3


@pytest.mark.parametrize("plateaus, expected", [
    ([(0.03, 0.08)] * 5, 0.08),
    ([(0.08, 0.03)] * 5, 0.08),
    ([(0.02, 0.0), (0.02, 0.0), (0.06, 0.0), (0.02, 0.0), (0.02, 0.0)], 0.06),
])
def test_droop_picks_the_worst_either_way(plateaus, expected):
    t, v = node(plateaus)
    assert mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12) == pytest.approx(expected, abs=0.004)


def test_droop_ignores_a_spike_that_decays():
    t, v = node([(0.0, 0.0)] * 5)
    spike = (t > 2.2e-9) & (t < 2.23e-9)
    v[spike] -= 0.2
    assert mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12) < 1e-3


def test_droop_counts_a_level_that_stays_shared_off():
    t, v = node([(0.0, 0.0)] * 5)
    v[(t > 2.6e-9) & (t < 2.995e-9)] += 0.23
    assert mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12) == pytest.approx(0.23, abs=0.004)


def test_droop_fails_on_stuck_or_garbled_node():
    t = np.linspace(0.0, 5e-9, 1000)
    with pytest.raises(ValueError):
        mmd.plateau_droop(t, np.full_like(t, 0.7), 0.7, 0.0, 25e-12)
    t, v = node([(0.05, 0.0)] * 5)
    v[100] = np.nan
    with pytest.raises(ValueError):
        mmd.plateau_droop(t, v, 0.7, 1e-9, 12e-12)
    with pytest.raises(ValueError):
        mmd.plateau_droop(t, v[:-5], 0.7, 1e-9, 12e-12)
