import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


def test_landing_bands_known_answer():
    # band b spans 6 - 0.5 b to 6.6 - 0.5 b GHz: 5.0 GHz sits in bands 2 and 3, 2.5 GHz in 7 and 8
    rows = []
    for band in range(32):
        rows += [(band, 0.15, (6.0 - 0.5 * band) * 1e9), (band, 0.55, (6.6 - 0.5 * band) * 1e9)]
    found = characterise.landing_bands([row for row in rows if row[2] > 0])
    assert found == set(range(1, 10))


def test_landing_bands_empty_when_nothing_reaches():
    rows = [(0, 0.15, 8e9), (0, 0.55, 9e9)]
    assert characterise.landing_bands(rows) == set()


def test_needed_names_the_missing_function():
    with pytest.raises(RuntimeError, match="benches/ring.py has no tuning_table"):
        characterise.needed(types.SimpleNamespace(__name__="ring"), "tuning_table")


def test_kept_bands_follow_the_search():
    # bands 5 % apart at vmid: each N keeps the band nearest its target, or its neighbour
    # where the truncated counts of the two are equally near
    rows = []
    for band in range(32):
        centre = 7e9 * 0.95 ** band
        rows += [(band, 0.15, centre * 0.9), (band, 0.35, centre), (band, 0.55, centre * 1.1)]
    kept = characterise.kept_bands(rows, 0.35)
    expected = set()
    for n in range(10, 21):
        distance = [abs(7e9 * 0.95 ** band - n * 250e6) for band in range(32)]
        expected.add(distance.index(min(distance)))
    assert expected <= kept
    assert all(band - 1 in expected or band + 1 in expected or band in expected for band in kept)
    assert len(kept) <= len(expected) + 2


def ring_waves(period, times, jumps, stop, step=0.5e-12):
    # p1 - n1 as a sine; each kick moves the phase by its jump (rad) from the kick on
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * t / period
    for time, jump in zip(times, jumps):
        phase = phase + np.where(t >= time, jump, 0.0)
    half = 0.3 * np.sin(phase)
    return {"time": t, "v(p1)": half, "v(n1)": -half}


def test_isf_known_answer():
    period = 200e-12
    times = [4 * period + k * 3 * period + (k / 8 + 0.01) * period for k in range(8)]
    sensitivity = 1e14 * np.cos(2 * np.pi * (np.arange(8) / 8 + 0.01))
    charge = 0.5e-15
    stop = times[-1] + 3 * period
    free = ring_waves(period, times, np.zeros(8), stop)
    kicked = ring_waves(period, times, sensitivity * charge, stop)
    phases, measured = characterise.isf_from_runs(free, kicked, times, charge)
    assert phases == approx(np.arange(8) / 8 + 0.01, abs=2e-3)
    assert measured == approx(sensitivity, rel=0.02, abs=1e12)
    # a delayed crossing is a negative phase step
    _, flipped = characterise.isf_from_runs(free, ring_waves(period, times, -sensitivity * charge,
                                                             stop), times, charge)
    assert flipped == approx(-sensitivity, rel=0.02, abs=1e12)


def test_isf_needs_matching_runs():
    period = 200e-12
    times = [4 * period + k * 3 * period for k in range(4)]
    free = ring_waves(period, times, np.zeros(4), times[-1] + 3 * period)
    late = ring_waves(period, [0.0], [0.3], times[-1] + 3 * period)
    with pytest.raises(ValueError):
        characterise.isf_from_runs(free, late, times, 1e-15)
    short = ring_waves(period, times, np.zeros(4), 3 * period)
    with pytest.raises(ValueError):
        characterise.isf_from_runs(short, short, times, 1e-15)


def test_printed_values():
    text = "low0 = 1.0e-12\nhigh0 = 2e-12\nlow1 = 3e-12\nhigh1 = 4e-12\nother = 5\n"
    assert list(characterise.printed(text, "low", 2)) == [1e-12, 3e-12]
    with pytest.raises(ValueError):
        characterise.printed(text, "low", 3)
    with pytest.raises(ValueError):
        characterise.printed("low0 = 1\nlow2 = 1\n", "low", 2)


def test_sweep_column():
    text = ("Index   v-sweep         i(vnode)\n"
            "---------------------------------\n"
            "0\t1.500000e-01\t-6.3e-11\n1\t3.500000e-01\t2.0e-11\n2\t5.500000e-01\t4.0e-11\n")
    assert list(characterise.sweep_column(text, 3)) == [-6.3e-11, 2.0e-11, 4.0e-11]
    with pytest.raises(ValueError):
        characterise.sweep_column(text, 4)


def test_filter_values_from_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gmpump a b\nR1 a b {99k*rspread}\n.ends gmpump\n"
                       ".subckt lpf vss out vctrl pre vpre\nR1 out zero {20k*rspread}\n"
                       "C1 zero vss {3.7p*cspread}\nC2 out vss {70f*cspread}\n"
                       "R3 out vctrl {10k*rspread}\nC3 vctrl vss {8f*cspread} $ 8 fF\n.ends lpf\n")
    env = types.SimpleNamespace(netlist=str(netlist))
    values = characterise.filter_values(env)
    assert values == approx({"r1": 20e3, "c1": 3.7e-12, "c2": 70e-15, "r3": 10e3,
                                    "c3": 8e-15})
    netlist.write_text(".subckt lpf vss out vctrl pre vpre\nR1 out zero 20k\n.ends lpf\n")
    with pytest.raises(ValueError):
        characterise.filter_values(env)
