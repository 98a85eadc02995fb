import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing" / "front"))
import check  # noqa: E402


def test_crossing_finds_rising_and_falling_times():
    t = np.linspace(0.0, 1.5, 1501)
    y = np.sin(2 * np.pi * t)
    assert check.crossing(t, y, 0.0, rising=True, after=0.1) == pytest.approx([1.0], abs=1e-6)
    assert check.crossing(t, y, 0.0, rising=False) == pytest.approx([0.5], abs=1e-6)
    assert check.crossing(t, y, 0.5, rising=True) == pytest.approx([1 / 12, 13 / 12], abs=1e-4)


def test_zero_of_reads_the_pump_zero_and_its_sign():
    sweep = np.linspace(-0.1, 0.1, 41)
    current = -4e-6 * (sweep - 0.012)
    assert check.zero_of(sweep, current) == pytest.approx(0.012, abs=1e-9)
    assert check.gm_at_zero(sweep, current) == pytest.approx(4e-6)
    assert check.gm_at_zero(sweep, -current) == pytest.approx(-4e-6)


def test_zero_of_refuses_no_crossing_or_several():
    sweep = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(check.CheckError):
        check.zero_of(sweep, np.full_like(sweep, 1e-9))
    with pytest.raises(check.CheckError):
        check.zero_of(sweep, np.sin(60 * sweep))


def test_window_edges_both_orders_and_open_ends():
    sweep = np.linspace(-0.2, 0.2, 201)
    win = np.where((sweep > -0.05) & (sweep < 0.08), 0.7, 0.0)
    low, high = check.window_edges(sweep, win, 0.7)
    assert low == pytest.approx(-0.048, abs=2.1e-3) and high == pytest.approx(0.078, abs=2.1e-3)
    assert low < high
    with pytest.raises(check.CheckError):
        check.window_edges(sweep, np.full_like(sweep, 0.7), 0.7)
    with pytest.raises(check.CheckError):
        check.window_edges(sweep, np.zeros_like(sweep), 0.7)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1 3 1 4\n")
    sweep, values = check.read_columns(good, 2)
    assert list(sweep) == [0, 1] and list(values[1]) == [2, 4]
    with pytest.raises(check.CheckError):
        check.read_columns(tmp_path / "missing.txt", 2)
    with pytest.raises(check.CheckError):
        check.read_columns(good, 3)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 0 1 0 nan\n 1 3 1 4\n")
    with pytest.raises(check.CheckError):
        check.read_columns(nan, 2)


def test_sample_reads_one_instant_and_refuses_two():
    run = type("Run", (), {"vdd": 0.7})()
    t = np.linspace(0.0, 1e-9, 1001)
    smp = np.where(t < 0.5e-9, 0.7, 0.0)
    wave = {"t": t, "smp": smp, "hp": 0.4 + 0 * t, "hn": 0.3 + 0 * t}
    instant, held, common = check.sample(run, wave)
    assert instant == pytest.approx(0.5e-9, abs=2e-12)
    assert held == pytest.approx(0.1) and common == pytest.approx(0.35)
    wave["smp"] = np.where((t < 0.3e-9) | ((t > 0.5e-9) & (t < 0.7e-9)), 0.7, 0.0)
    with pytest.raises(check.CheckError):
        check.sample(run, wave)


def test_charge_sign_follows_the_pump_current():
    t = np.linspace(0.0, 2e-9, 2001)
    pump = np.where((t > 1.0e-9) & (t < 1.1e-9), 0.7, 0.0)
    wave = {"t": t, "pump": pump, "iout": np.where(pump > 0, 1e-6, 0.0)}
    assert check.charge(wave, 0.7) == pytest.approx(1e-6 * 0.1e-9, rel=0.03)
    wave["iout"] = -wave["iout"]
    assert check.charge(wave, 0.7) == pytest.approx(-1e-6 * 0.1e-9, rel=0.03)
