import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ringtable  # noqa: E402

GHZ = 1e9


def ladder():
    # four bands 1 GHz apart, each 1.5 GHz wide: overlap 50 % everywhere
    centre = np.array([6.0, 5.0, 4.0, 3.0]) * GHZ
    return centre - 0.75 * GHZ, centre + 0.75 * GHZ


def test_overlap_known_answer():
    f_low, f_high = ladder()
    overlaps = ringtable.band_overlaps(f_low, f_high)
    assert overlaps == pytest.approx({0: 50.0, 1: 50.0, 2: 50.0})


def test_overlap_gap_is_negative():
    f_low = np.array([5.2, 4.0]) * GHZ
    f_high = np.array([6.0, 4.8]) * GHZ
    overlap, band = ringtable.overlap_min(f_low, f_high)
    assert overlap == pytest.approx(-100 * 0.4 / 1.2)
    assert band == 0


def test_overlap_worst_in_both_orders():
    f_low, f_high = ladder()
    narrow = f_high.copy()
    narrow[2] -= 0.25 * GHZ
    overlap, band = ringtable.overlap_min(f_low, narrow)
    assert band == 1
    assert overlap == pytest.approx(100 * 0.25 / 1.125)
    narrow = f_high.copy()
    narrow[1] -= 0.25 * GHZ
    overlap, band = ringtable.overlap_min(f_low, narrow)
    assert band == 0
    assert overlap == pytest.approx(100 * 0.25 / 1.125)


def test_overlap_counts_only_pairs_near_the_target():
    f_low, f_high = ladder()
    f_low, f_high = f_low * 2, f_high * 2
    # bands at 12, 10, 8 and 6 GHz: only the slowest reaches below 5.0 GHz
    overlaps = ringtable.band_overlaps(f_low, f_high)
    assert list(overlaps) == [2]


def test_swapped_bands_fail_the_floor():
    f_low, f_high = ladder()
    overlaps = ringtable.band_overlaps(f_low[::-1], f_high[::-1])
    assert min(overlaps.values()) == -100.0


def test_band_for_prefers_the_centre():
    f_low = np.array([4.8, 4.2]) * GHZ
    f_high = np.array([5.6, 5.1]) * GHZ
    assert ringtable.band_for(f_low, f_high, 5.0e9) == 0
    assert ringtable.band_for(f_low[::-1], f_high[::-1], 5.0e9) == 1
    assert ringtable.band_for(f_low, f_high, 4.5e9) == 1


def test_tuning_point_known_answer():
    vctrl = [0.15, 0.35, 0.55]
    frequency = [4.6e9, 4.9e9, 5.5e9]
    voltage, gain = ringtable.tuning_point(vctrl, frequency, 5.0e9)
    assert gain == pytest.approx(3.0e9)
    assert voltage == pytest.approx(0.35 + 0.1 / 3)
    voltage, gain = ringtable.tuning_point(vctrl[::-1], frequency[::-1], 4.75e9)
    assert gain == pytest.approx(1.5e9)
    assert voltage == pytest.approx(0.25)


@pytest.mark.parametrize("f_low, f_high", [
    ([], []),
    ([4e9], [5e9]),
    ([4e9, np.nan], [5e9, 4e9]),
    ([4e9, 3e9], [5e9]),
    ([4e9, 3e9], [3.5e9, 4e9]),
    (["four", 3e9], [5e9, 4e9]),
])
def test_garbled_table_fails(f_low, f_high):
    with pytest.raises(ValueError):
        ringtable.band_overlaps(f_low, f_high)


def test_unreachable_targets_fail():
    f_low, f_high = ladder()
    with pytest.raises(ValueError):
        ringtable.band_for(f_low, f_high, 9e9)
    with pytest.raises(ValueError):
        ringtable.band_overlaps(f_low * 10, f_high * 10)
    with pytest.raises(ValueError):
        ringtable.tuning_point([0.15, 0.55], [5.5e9, 4.6e9], 5e9)
    with pytest.raises(ValueError):
        ringtable.tuning_point([0.15, 0.55], [4.6e9, 4.9e9], 5e9)
