import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sspd  # noqa: E402


def clipped(error, slope, offset, limit):
    """Ideal detector: linear through offset with the given slope, clipped at +-limit."""
    return np.clip(slope * (np.asarray(error, dtype=float) - offset), -limit, limit)


ERRORS = np.array([-60, -30, -16, -10, -6, -3, -1, 1, 3, 5, 7, 9, 12, 16, 22, 30, 60], dtype=float)


# mean_over

def test_mean_over_square_wave():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 0.4e-9, 1.0, 0.0)
    assert sspd.mean_over(t, v, 0, 4e-9) == pytest.approx(0.1, rel=5e-3)


def test_mean_over_keeps_sign():
    t = np.linspace(0, 1, 101)
    assert sspd.mean_over(t, -2 * np.ones_like(t), 0.2, 0.7) == pytest.approx(-2)


@pytest.mark.parametrize("window", [(-0.1, 0.5), (0.5, 1.1), (0.6, 0.4)])
def test_mean_over_rejects_window_outside(window):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        sspd.mean_over(t, t, *window)


def test_mean_over_rejects_nan():
    t = np.linspace(0, 1, 11)
    v = t.copy()
    v[3] = np.nan
    with pytest.raises(ValueError):
        sspd.mean_over(t, v, 0, 1)


# zero crossing and slope

def test_zero_crossing_known_offset():
    current = clipped(ERRORS, -80.0, 4.0, 700.0)
    assert sspd.zero_crossing(ERRORS, current) == pytest.approx(4.0, abs=1e-9)


def test_zero_crossing_order_of_points_does_not_matter():
    current = clipped(ERRORS, -80.0, 4.0, 700.0)
    order = np.random.default_rng(1).permutation(ERRORS.size)
    assert sspd.zero_crossing(ERRORS[order], current[order]) == pytest.approx(4.0, abs=1e-9)


def test_zero_crossing_rejects_wrong_sign():
    current = clipped(ERRORS, 80.0, 4.0, 700.0)
    with pytest.raises(ValueError, match="wrong sign"):
        sspd.zero_crossing(ERRORS, current)


def test_zero_crossing_rejects_two_crossings():
    current = np.cos(ERRORS / 10.0)
    with pytest.raises(ValueError):
        sspd.zero_crossing(ERRORS, current)


def test_zero_crossing_rejects_repeated_error():
    errors = ERRORS.copy()
    errors[3] = errors[4]
    with pytest.raises(ValueError):
        sspd.zero_crossing(errors, clipped(errors, -80.0, 4.0, 700.0))


def test_central_slope_known_value():
    current = clipped(ERRORS, -80.0, 4.0, 700.0)
    assert sspd.central_slope(ERRORS, current, 4.0, 4.0) == pytest.approx(-80.0)


def test_central_slope_needs_two_points():
    with pytest.raises(ValueError):
        sspd.central_slope(ERRORS, ERRORS, 100.0, 1.0)


# linear range

def test_linear_range_of_clipped_line():
    # clipped at 400 nA with 40 nA/ps: compression passes 20 % at 400 / 32 = 12.5 ps
    errors = np.arange(-30.0, 30.5, 0.5)
    current = clipped(errors, -40.0, 0.0, 400.0)
    assert sspd.linear_range(errors, current, 0.0, -40.0) == pytest.approx(12.5, abs=0.05)


def test_linear_range_takes_the_shorter_side():
    errors = np.arange(-30.0, 30.5, 0.5)
    line = -40.0 * errors
    for short_side in (1, -1):
        current = np.where(short_side * errors > 0, np.clip(line, -200, 200), np.clip(line, -400, 400))
        assert sspd.linear_range(errors, current, 0.0, -40.0) == pytest.approx(6.25, abs=0.05)


def test_linear_range_fails_without_compression():
    with pytest.raises(ValueError, match="does not compress"):
        sspd.linear_range(ERRORS, -40.0 * ERRORS, 0.0, -40.0)


def test_linear_range_rejects_zero_slope():
    with pytest.raises(ValueError):
        sspd.linear_range(ERRORS, clipped(ERRORS, -40.0, 0.0, 400.0), 0.0, 0.0)


# lock window

def test_window_edges_are_midpoints():
    inside = (np.abs(ERRORS - 2.0) < 6).astype(int)
    low, high = sspd.window_edges(ERRORS, inside, 2.0)
    assert low == pytest.approx(-4.5)
    assert high == pytest.approx(8.0)


def test_window_edges_ignore_a_second_window():
    inside = (np.abs(ERRORS - 2.0) < 6).astype(int)
    inside[-1] = 1
    assert sspd.window_edges(ERRORS, inside, 2.0) == pytest.approx((-4.5, 8.0))


def test_window_edges_fail_when_low_at_centre():
    inside = (np.abs(ERRORS - 20.0) < 6).astype(int)
    with pytest.raises(ValueError, match="low at the lock point"):
        sspd.window_edges(ERRORS, inside, 0.0)


def test_window_edges_fail_when_open_to_the_sweep_end():
    inside = (ERRORS > -20).astype(int)
    with pytest.raises(ValueError, match="end of the sweep"):
        sspd.window_edges(ERRORS, inside, 0.0)


def test_window_edges_reject_non_binary():
    inside = 0.5 * np.ones_like(ERRORS)
    with pytest.raises(ValueError):
        sspd.window_edges(ERRORS, inside, 0.0)


# summary

def rows_for(slope, offset, limit, window):
    rows = []
    for error in ERRORS:
        rows.append({"error_ps": error, "current_na": float(clipped(error, slope, offset, limit)),
                     "held_v": float(np.clip(0.05 * (error - offset), -0.7, 0.7)),
                     "inwin": int(abs(error - offset) < window),
                     "smp_width_ps": 107.0, "pump_delay_ps": 10.0, "pump_width_ps": 400.0})
    return rows


def test_summarise_known_detector():
    figures = sspd.summarise(rows_for(-80.0, 3.0, 700.0, 5.0))
    assert figures["kd_na_per_ps"] == pytest.approx(80.0, rel=1e-6)
    assert figures["zero_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["sign_ok"] == 1
    assert figures["pump_duty"] == pytest.approx(0.1)
    # 0.05 V/ps over a 200 ps period is 1.59 V/rad
    assert figures["dvdphi_v_per_rad"] == pytest.approx(0.05 * 200 / (2 * np.pi), rel=1e-6)


def test_summarise_wrong_sign_fails():
    with pytest.raises(ValueError):
        sspd.summarise(rows_for(80.0, 3.0, 700.0, 5.0))


def test_summarise_flags_a_reversed_far_point():
    rows = rows_for(-80.0, 3.0, 700.0, 5.0)
    rows[0]["current_na"] = -rows[0]["current_na"]
    with pytest.raises(ValueError):
        sspd.summarise(rows)


# ngspice print parsing

PRINT_TEXT = """
Index   v-sweep         i(vout0)        i(vout1)
--------------------------------------------------------------------------------
0	-1.000000000e-02	-1.2e-07	-1.3e-07
1	0.0000000000e+00	-2.2e-07	-2.3e-07
i(vout3) = -7.0e-13
"""


def test_print_table_reads_columns_and_scalars():
    values = sspd.print_table(PRINT_TEXT, ["i(vout0)", "i(vout1)", "i(vout3)"])
    assert values["i(vout1)"] == pytest.approx([-1.3e-7, -2.3e-7])
    assert values["i(vout3)"] == pytest.approx([-7.0e-13])


def test_print_table_missing_name_fails():
    with pytest.raises(ValueError):
        sspd.print_table(PRINT_TEXT, ["i(vout9)"])


def test_print_table_garbled_value_fails():
    with pytest.raises(ValueError):
        sspd.print_table(PRINT_TEXT.replace("-2.3e-07", "-2.3e-0x"), ["i(vout1)"])


def test_disabled_ok_needs_every_signal_quiet_after_settling():
    quiet = {name: np.zeros(5) for name in ("v(smp)", "v(pump)", "v(inwin)")}
    quiet["time"] = np.arange(5.0)
    assert sspd.disabled_ok(quiet, 0.7, 1.0) == 1
    for name in ("v(smp)", "v(pump)", "v(inwin)"):
        noisy = dict(quiet)
        noisy[name] = np.array([0, 0, 0.4, 0, 0])
        assert sspd.disabled_ok(noisy, 0.7, 1.0) == 0
        assert sspd.disabled_ok(noisy, 0.7, 2.5) == 1


def test_disabled_ok_fails_on_a_short_record():
    quiet = {name: np.zeros(5) for name in ("v(smp)", "v(pump)", "v(inwin)")}
    quiet["time"] = np.arange(5.0)
    with pytest.raises(ValueError):
        sspd.disabled_ok(quiet, 0.7, 4.5)
