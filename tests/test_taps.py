import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import taps  # noqa: E402

VDD = 0.7


def trapezoid(t, period, rise, fall):
    """Clock from 0 to VDD with linear edges, rising at the start of every period."""
    phase = np.mod(t, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return VDD * (up - down)


def test_rise_time_known_answer():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = trapezoid(t, 200e-12, 10e-12, 30e-12)
    times = taps.rise_times(t, v, 0.2 * VDD, 0.8 * VDD)
    assert np.median(times) == pytest.approx(6e-12, abs=0.1e-12)


def test_rise_time_is_not_the_fall_time():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = trapezoid(t, 200e-12, 30e-12, 10e-12)
    assert np.median(taps.rise_times(t, v, 0.2 * VDD, 0.8 * VDD)) == pytest.approx(18e-12, abs=0.1e-12)


def test_rise_time_fails_without_a_full_swing():
    t = np.arange(0, 2e-9, 0.1e-12)
    v = 0.5 * trapezoid(t, 200e-12, 10e-12, 10e-12)
    with pytest.raises(ValueError):
        taps.rise_times(t, v, 0.2 * VDD, 0.8 * VDD)


def edge_currents(t, charge_rise, charge_fall, width=20e-12):
    """Rectangular current pulses at the two step edges carrying the given charges."""
    current = np.zeros_like(t)
    current[(t >= 0.1e-9) & (t < 0.1e-9 + width)] = charge_rise / width
    current[(t >= 0.6e-9) & (t < 0.6e-9 + width)] = charge_fall / width
    return current


def test_input_capacitance_known_answer():
    t = np.arange(0, 1.2e-9, 0.1e-12)
    charge = 0.25e-15 * VDD
    current = edge_currents(t, -charge, charge)
    assert taps.input_capacitance(t, current, VDD) == pytest.approx(0.25e-15, rel=0.01)
    assert taps.input_capacitance(t, -current, VDD) == pytest.approx(0.25e-15, rel=0.01)


def test_input_capacitance_fails_on_one_sided_or_unequal_edges():
    t = np.arange(0, 1.2e-9, 0.1e-12)
    charge = 0.25e-15 * VDD
    with pytest.raises(ValueError):
        taps.input_capacitance(t, edge_currents(t, charge, charge), VDD)
    with pytest.raises(ValueError):
        taps.input_capacitance(t, edge_currents(t, -charge, 2 * charge), VDD)


def test_input_capacitance_fails_on_a_short_or_garbled_record():
    t = np.arange(0, 0.8e-9, 0.1e-12)
    charge = 0.25e-15 * VDD
    with pytest.raises(ValueError):
        taps.input_capacitance(t, edge_currents(t, -charge, charge), VDD)
    t = np.arange(0, 1.2e-9, 0.1e-12)
    current = edge_currents(t, -charge, charge)
    current[5000] = np.nan
    with pytest.raises(ValueError):
        taps.input_capacitance(t, current, VDD)
