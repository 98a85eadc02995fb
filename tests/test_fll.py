import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fll  # noqa: E402

PERIOD = 4e-9


def ramp(start, step, count):
    ref = 2e-9 + PERIOD * np.arange(count)
    fb = ref + start + step * np.arange(count)
    return ref, fb


# edge pairing

def test_offsets_follow_the_late_fb_edge():
    ref, fb = ramp(50e-12, 10e-12, 5)
    starts, offsets = fll.pair_offsets(ref, fb, PERIOD)
    assert np.allclose(starts, ref)
    assert np.allclose(offsets * 1e12, [50, 60, 70, 80, 90])


def test_offsets_are_negative_when_fb_leads():
    ref, fb = ramp(-120e-12, 0.0, 3)
    _, offsets = fll.pair_offsets(ref, fb, PERIOD)
    assert np.allclose(offsets * 1e12, -120)


def test_pairing_fails_without_a_nearby_fb_edge():
    ref, _ = ramp(0.0, 0.0, 3)
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, ref[:1] + 10e-9, PERIOD)
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, [], PERIOD)


# pulse widths

def test_widths_follow_each_cycle():
    starts = np.array([0.0, 4e-9, 8e-9])
    rises = [4.2e-9, 8.1e-9]
    falls = [4.3e-9, 8.35e-9]
    widths = fll.cycle_widths(starts, rises, falls, PERIOD)
    assert np.isnan(widths[0])
    assert np.allclose(widths[1:] * 1e12, [100, 250])


def test_a_rise_late_in_the_cycle_is_not_counted():
    widths = fll.cycle_widths([0.0], [3.5e-9], [3.6e-9], PERIOD)
    assert np.isnan(widths[0])


def test_a_pulse_that_never_falls_fails():
    with pytest.raises(ValueError):
        fll.cycle_widths([0.0], [1e-9], [0.5e-9], PERIOD)


# dead zone

def test_zone_is_where_the_width_reaches_zero():
    offsets = np.array([0, 170, 220]) * 1e-12
    widths = np.array([np.nan, 110, 160]) * 1e-12
    assert fll.zero_width_offset(offsets, widths) == pytest.approx(60e-12)


def test_zone_moves_with_the_widths():
    offsets = np.array([0, 1200, 1500]) * 1e-12
    narrow = np.array([np.nan, 400, 700]) * 1e-12
    wide = np.array([np.nan, 800, 1100]) * 1e-12
    assert fll.zero_width_offset(offsets, narrow) == pytest.approx(800e-12)
    assert fll.zero_width_offset(offsets, wide) == pytest.approx(400e-12)


def test_zone_fails_when_pulsing_in_phase():
    offsets = np.array([0, 170, 220]) * 1e-12
    with pytest.raises(ValueError):
        fll.zero_width_offset(offsets, np.array([20, 110, 160]) * 1e-12)


def test_zone_fails_without_both_upper_pulses():
    offsets = np.array([0, 170, 220]) * 1e-12
    with pytest.raises(ValueError):
        fll.zero_width_offset(offsets, np.array([np.nan, np.nan, 160]) * 1e-12)


@pytest.mark.parametrize("widths", [[np.nan, 110, 210], [np.nan, 160, 110]])
def test_zone_fails_when_the_width_does_not_track_the_offset(widths):
    offsets = np.array([0, 170, 220]) * 1e-12
    with pytest.raises(ValueError):
        fll.zero_width_offset(offsets, np.array(widths) * 1e-12)


def test_zone_rejects_bad_offsets():
    with pytest.raises(ValueError):
        fll.zero_width_offset([0, 220e-12, 170e-12], [np.nan, 1e-10, 2e-10])
    with pytest.raises(ValueError):
        fll.zero_width_offset([0, 170e-12], [np.nan, 1e-10])


# printed values

def test_prints_are_read_by_name():
    text = "Circuit: x\np0_i_vo_up = -2.0e-05\np1_v_vmid = 3.5e-01\n"
    values = fll.read_prints(text, ["p0_i_vo_up", "p1_v_vmid"])
    assert values == {"p0_i_vo_up": -2.0e-05, "p1_v_vmid": 0.35}


def test_prints_keep_the_last_value():
    text = "a = 1\na = 2\n"
    assert fll.read_prints(text, ["a"])["a"] == 2


def test_missing_or_garbled_prints_fail():
    with pytest.raises(ValueError):
        fll.read_prints("a = 1\n", ["a", "b"])
    with pytest.raises(ValueError):
        fll.read_prints("a = 1.0e-0x5\n", ["a"])
    with pytest.raises(ValueError):
        fll.read_prints("a = nan\n", ["a"])


# settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 100e-9, 10001)
    v = 10.0 * (1 - np.exp(-t / 10e-9))
    assert fll.settle_time(t, v, 10.0, 1.0) == pytest.approx(10e-9 * np.log(10), rel=1e-3)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        fll.settle_time(t, np.zeros(11), 1.0, 0.1)
    with pytest.raises(ValueError):
        fll.settle_time(t[:1], np.zeros(1), 0.0, 0.1)
