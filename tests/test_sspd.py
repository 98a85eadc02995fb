import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sspd  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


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


def test_linear_range_ignores_a_point_next_to_the_centre():
    errors = np.concatenate(([0.1], np.arange(-30.0, 30.5, 0.5)))
    current = clipped(errors, -40.0, 0.0, 400.0)
    current[0] = -40.0 * 0.1 * 0.5
    assert sspd.linear_range(errors, current, 0.0, -40.0) == pytest.approx(12.5, abs=0.05)


def test_linear_range_fails_without_compression():
    with pytest.raises(ValueError, match="stays linear"):
        sspd.linear_range(ERRORS, -40.0 * ERRORS, 0.0, -40.0)


def test_linear_range_ends_where_one_side_expands():
    # the late side doubles its slope from 5 ps on: 20 % above the line at 6.25 ps
    errors = np.arange(-30.0, 30.5, 0.5)
    line = -40.0 * errors
    current = np.where(errors < -5.0, line - 40.0 * (errors + 5.0), np.clip(line, -800, 800))
    assert sspd.linear_range(errors, current, 0.0, -40.0) == pytest.approx(6.25, abs=0.05)
    assert sspd.linear_range(-errors, -current, 0.0, -40.0) == pytest.approx(6.25, abs=0.05)


def test_linear_range_rejects_zero_slope():
    with pytest.raises(ValueError):
        sspd.linear_range(ERRORS, clipped(ERRORS, -40.0, 0.0, 400.0), 0.0, 0.0)



def test_linear_sides_are_early_then_late():
    # early side clipped at 200 nA (6.25 ps), late side at 400 nA (12.5 ps), then swapped
    errors = np.arange(-30.0, 30.5, 0.5)
    line = -40.0 * errors
    current = np.where(errors < 0, np.clip(line, -200, 200), np.clip(line, -400, 400))
    early, late = sspd.linear_sides(errors, current, 0.0, -40.0)
    assert early == pytest.approx(6.25, abs=0.05)
    assert late == pytest.approx(12.5, abs=0.05)
    swapped = np.where(errors > 0, np.clip(line, -200, 200), np.clip(line, -400, 400))
    early, late = sspd.linear_sides(errors, swapped, 0.0, -40.0)
    assert early == pytest.approx(12.5, abs=0.05)
    assert late == pytest.approx(6.25, abs=0.05)


def test_linear_sides_follow_an_offset_centre():
    errors = np.arange(-30.0, 30.5, 0.5)
    current = clipped(errors, -40.0, 3.0, 400.0)
    early, late = sspd.linear_sides(errors, current, 3.0, -40.0)
    assert early == pytest.approx(12.5, abs=0.05)
    assert late == pytest.approx(12.5, abs=0.05)


def test_linear_sides_reject_garbled_input():
    current = clipped(ERRORS, -40.0, 0.0, 400.0)
    with pytest.raises(ValueError):
        sspd.linear_sides(ERRORS, np.where(ERRORS == ERRORS[3], np.nan, current), 0.0, -40.0)
    with pytest.raises(ValueError):
        sspd.linear_sides(ERRORS[:-1], current, 0.0, -40.0)
    with pytest.raises(ValueError, match="one side"):
        sspd.linear_sides(ERRORS, current, ERRORS.max() + 5.0, -40.0)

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

def rows_for(slope, offset, limit, window, memory=0.0):
    """Rows whose steady held difference is 0.05 V/ps; each started 0.1 V below it."""
    rows = []
    for error in ERRORS:
        steady = float(np.clip(0.05 * (error - offset), -0.7, 0.7))
        rows.append({"error_ps": error, "current_na": float(clipped(error, slope, offset, limit)),
                     "held_v": (1 - memory) * steady + memory * (steady - 0.1),
                     "start_v": steady - 0.1, "common_v": 0.28,
                     "inwin": int(abs(error - offset) < window),
                     "smp_width_ps": 107.0, "pump_delay_ps": 10.0, "pump_width_ps": 400.0})
    return rows


def test_summarise_known_detector():
    figures = sspd.summarise(rows_for(-80.0, 3.0, 700.0, 5.0), 200e-12, 0.0)
    assert figures["kd_5g0_na_per_ps"] == pytest.approx(80.0, rel=1e-6)
    assert figures["steady_slope_mv_per_ps"] == pytest.approx(50.0, rel=1e-6)
    assert figures["tap_crossing_v"] == pytest.approx(0.28)
    assert figures["zero_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert figures["sign_ok"] == 1
    assert figures["pump_duty"] == pytest.approx(0.1)
    # 0.05 V/ps over a 200 ps period is 1.59 V/rad
    assert figures["dvdphi_v_per_rad"] == pytest.approx(0.05 * 200 / (2 * np.pi), rel=1e-6)


def test_summarise_reports_a_window_open_to_the_sweep_end():
    figures = sspd.summarise(rows_for(-80.0, 3.0, 700.0, 100.0), 200e-12, 0.0)
    assert figures["lockdet_closed"] == 0
    assert "lockdet_low_ps" not in figures
    closed = sspd.summarise(rows_for(-80.0, 3.0, 700.0, 5.0), 200e-12, 0.0)
    assert closed["lockdet_closed"] == 1
    # inside from -1 to 7 ps, edges at the midpoints -2 and 8, zero at 3
    assert closed["lockdet_low_ps"] == pytest.approx(-5.0, abs=1e-6)
    assert closed["lockdet_high_ps"] == pytest.approx(5.0, abs=1e-6)


def test_summarise_reports_inwin_low_at_the_zero():
    rows = rows_for(-80.0, 3.0, 700.0, 5.0)
    for row in rows:
        row["inwin"] = 0
    figures = sspd.summarise(rows, 200e-12, 0.0)
    assert figures["lockdet_inwin_at_zero"] == 0
    assert "lockdet_closed" not in figures and "lockdet_low_ps" not in figures
    assert figures["kd_5g0_na_per_ps"] > 0


def test_summarise_wrong_sign_fails():
    with pytest.raises(ValueError):
        sspd.summarise(rows_for(80.0, 3.0, 700.0, 5.0), 200e-12, 0.0)


def test_summarise_flags_a_reversed_far_point():
    rows = rows_for(-80.0, 3.0, 700.0, 5.0)
    rows[0]["current_na"] = -rows[0]["current_na"]
    with pytest.raises(ValueError):
        sspd.summarise(rows, 200e-12, 0.0)


def test_summarise_takes_the_held_slope_to_the_steady_state():
    # with memory 0.4 each held value is 40 mV short of its steady value; the slope stays
    figures = sspd.summarise(rows_for(-80.0, 3.0, 700.0, 5.0, memory=0.4), 200e-12, 0.4)
    assert figures["steady_slope_mv_per_ps"] == pytest.approx(50.0, rel=1e-6)
    rows = rows_for(-80.0, 3.0, 700.0, 5.0, memory=0.4)
    for row in rows:
        row["start_v"] = row["held_v"] - 0.1 + 0.002 * row["error_ps"]
    tilted = sspd.summarise(rows, 200e-12, 0.4)
    # the starts tilt by 2 mV/ps, which the memory moves by -0.4 / 0.6 of it
    assert tilted["steady_slope_mv_per_ps"] == pytest.approx(50.0 - 2.0 * 0.4 / 0.6, rel=1e-3)


# sampler memory and steady held voltage

def test_sampler_memory_known_share():
    # a 40 mV step in the start leaves 16 mV after the sample
    assert sspd.sampler_memory((0.308, 0.292), (0.300, 0.300), (0.32, 0.28), (0.30, 0.30)) == \
        pytest.approx(0.4)
    assert sspd.sampler_memory((0.300, 0.300), (0.308, 0.292), (0.30, 0.30), (0.32, 0.28)) == \
        pytest.approx(0.4)


@pytest.mark.parametrize("held_plus, held_minus", [((0.35, 0.25), (0.3, 0.3)),
                                                   ((0.29, 0.31), (0.3, 0.3))])
def test_sampler_memory_outside_zero_to_one_fails(held_plus, held_minus):
    with pytest.raises(ValueError, match="outside"):
        sspd.sampler_memory(held_plus, held_minus, (0.32, 0.28), (0.30, 0.30))


def test_sampler_memory_reads_noise_below_zero_as_zero():
    # a 40 mV start step that leaves -0.004 mV reads 0; -0.4 mV (-0.01) still fails
    assert sspd.sampler_memory((0.299998, 0.300002), (0.3, 0.3), (0.32, 0.28), (0.30, 0.30)) == 0.0
    with pytest.raises(ValueError, match="outside"):
        sspd.sampler_memory((0.2998, 0.3002), (0.3, 0.3), (0.32, 0.28), (0.30, 0.30))

def test_sampler_memory_rejects_equal_starts_and_garbled_pairs():
    with pytest.raises(ValueError, match="alike"):
        sspd.sampler_memory((0.31, 0.29), (0.3, 0.3), (0.3, 0.3), (0.3, 0.3))
    with pytest.raises(ValueError):
        sspd.sampler_memory((0.31, np.nan), (0.3, 0.3), (0.32, 0.28), (0.3, 0.3))
    with pytest.raises(ValueError):
        sspd.sampler_memory((0.31,), (0.3, 0.3), (0.32, 0.28), (0.3, 0.3))


def test_steady_held_is_the_fixed_point():
    # after = 0.6 x + 0.4 start with x = 0.25
    starts = np.array([0.1, 0.4])
    after = 0.6 * 0.25 + 0.4 * starts
    assert sspd.steady_held(after, starts, 0.4) == pytest.approx([0.25, 0.25])
    assert sspd.steady_held(after, starts, 0.0) == pytest.approx(after)
    with pytest.raises(ValueError):
        sspd.steady_held(after, starts, 1.0)
    with pytest.raises(ValueError):
        sspd.steady_held(after, starts[:1], 0.4)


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


def quiet_record(edge_at=2.5):
    record = {name: np.zeros(6) for name in ("v(smp)", "v(pump)", "v(inwin)")}
    record["time"] = np.arange(6.0)
    record["v(ref)"] = np.where(record["time"] > edge_at, 0.7, 0.0)
    return record


def test_disabled_ok_needs_every_signal_quiet_after_settling():
    assert sspd.disabled_ok(quiet_record(), 0.7, 1.0) == 1
    for name in ("v(smp)", "v(pump)", "v(inwin)"):
        noisy = quiet_record()
        noisy[name] = np.array([0, 0, 0.4, 0, 0, 0])
        assert sspd.disabled_ok(noisy, 0.7, 1.0) == 0
        assert sspd.disabled_ok(noisy, 0.7, 2.2) == 1


def test_disabled_ok_needs_a_reference_edge():
    with pytest.raises(ValueError, match="no reference edge"):
        sspd.disabled_ok(quiet_record(edge_at=10.0), 0.7, 1.0)
    with pytest.raises(ValueError, match="no reference edge"):
        sspd.disabled_ok(quiet_record(edge_at=0.5), 0.7, 1.0)


def test_disabled_ok_fails_on_a_short_record():
    with pytest.raises(ValueError):
        sspd.disabled_ok(quiet_record(), 0.7, 5.5)


# currents over a reference period

def pulse_record(charge, width=100e-12, edge=1.2e-9, vdd=0.7):
    """Record with a reference edge, one smp pulse, one pump window carrying the given charge."""
    t = np.arange(0, 6e-9, 1e-12)
    def high(start, stop):
        return np.where((t >= start) & (t < stop), vdd, 0.0)
    window = (edge + 0.4e-9, edge + 0.4e-9 + width)
    return {"time": t, "v(ref)": high(edge, edge + 2e-9), "v(smp)": high(edge + 0.02e-9, edge + 0.13e-9),
            "v(pump)": high(*window), "i(vout)": np.where(high(*window) > 0, charge / width, 0.0)}


@pytest.mark.parametrize("charge", [40e-18, -40e-18])
def test_window_current_is_charge_over_the_period(charge):
    # 40 aC a 4 ns period is 10 nA
    assert sspd.window_current(pulse_record(charge), 0.7) == pytest.approx(charge / 4e-9, rel=0.02)


def test_window_current_needs_the_pump_window():
    record = pulse_record(40e-18)
    record["v(pump)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        sspd.window_current(record, 0.7)


def test_window_current_needs_a_reference_edge():
    record = pulse_record(8e-18)
    record["v(ref)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="no reference edge"):
        sspd.window_current(record, 0.7)


# balance

def test_balance_error_takes_the_worse_end_in_either_order():
    assert sspd.balance_error_ps([6.0, -12.0], 4.0) == pytest.approx(3.0)
    assert sspd.balance_error_ps([-12.0, 6.0], 4.0) == pytest.approx(3.0)
    assert sspd.balance_error_ps([2.0, 1.0], 4.0) == pytest.approx(0.5)


@pytest.mark.parametrize("currents, kd", [([], 4.0), ([1.0, np.nan], 4.0), ([1.0], 0.0), ([1.0], -4.0)])
def test_balance_error_rejects_bad_input(currents, kd):
    with pytest.raises(ValueError):
        sspd.balance_error_ps(currents, kd)


# pump dc figures from canned ngspice output

def test_leak_figures_from_canned_output():
    enabled = sspd.read_print(CASES, "sspd_leak_on.out", "i(vout)")
    disabled = sspd.read_print(CASES, "sspd_leak_off.out", "i(vout)")
    figures = sspd.leak_figures(enabled, disabled)
    assert figures["pump_leak_na"] == pytest.approx(-0.0005)
    assert figures["pump_leak_max_na"] == pytest.approx(0.004)
    assert figures["pump_leak_off_max_na"] == pytest.approx(0.007)


def test_leak_figures_take_the_largest_magnitude_at_either_end():
    assert sspd.leak_figures([5e-9, 0, -1e-9], [0, 0, 0])["pump_leak_max_na"] == pytest.approx(5.0)
    assert sspd.leak_figures([-1e-9, 0, 5e-9], [0, 0, 0])["pump_leak_max_na"] == pytest.approx(5.0)
    assert sspd.leak_figures([0, 0, 0], [-3e-9, 0, 1e-9])["pump_leak_off_max_na"] == pytest.approx(3.0)


@pytest.mark.parametrize("enabled", [[1e-12, 2e-12], [1e-12, np.nan, 2e-12]])
def test_leak_figures_reject_bad_sweeps(enabled):
    with pytest.raises(ValueError):
        sspd.leak_figures(enabled, [0, 0, 0])


def test_read_print_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="not written"):
        sspd.read_print(tmp_path, "none.out", "i(vout)")
    garbled = (CASES / "sspd_leak_on.out").read_text().replace("-5.000000000e-13", "-5.0x0e-13")
    (tmp_path / "garbled.out").write_text(garbled)
    with pytest.raises(ValueError):
        sspd.read_print(tmp_path, "garbled.out", "i(vout)")


def test_gm_from_canned_sweep():
    current = sspd.read_print(CASES, "sspd_gm.out", "i(vout)")
    vdiff = np.linspace(-0.01, 0.01, 5)
    assert sspd.gm_from_sweep(vdiff, current) == pytest.approx(10e-6, rel=1e-6)
    assert sspd.gm_from_sweep(vdiff, -current) == pytest.approx(-10e-6, rel=1e-6)


def test_trim_figures_relative_to_the_middle_code():
    gms = (5 + np.arange(16)) * 1e-6
    ratios = sspd.trim_figures(gms)
    assert ratios[8] == pytest.approx(1.0)
    assert ratios[0] == pytest.approx(5 / 13)
    assert ratios[15] == pytest.approx(20 / 13)


@pytest.mark.parametrize("gms", [np.arange(1, 16) * 1e-6, np.arange(16) * 1e-6,
                                 np.concatenate((np.arange(1, 9), np.arange(1, 9))) * 1e-6])
def test_trim_figures_reject_bad_sets(gms):
    with pytest.raises(ValueError):
        sspd.trim_figures(gms)


# sampler time constant from canned ngspice output

def test_ron_ch_from_canned_log():
    f3db = sspd.f3db_from_log((CASES / "sspd_ac.log").read_text())
    assert f3db == pytest.approx(4e10)
    assert sspd.ron_ch_ps(f3db) == pytest.approx(1e12 / (2 * np.pi * 4e10))
    assert sspd.ron_ch_ps(f3db) == pytest.approx(3.979, abs=0.001)


@pytest.mark.parametrize("text", ["no measurement here\n", "f3db = 4.0e+1x\n",
                                  "f3db = 4e10\nf3db = 5e10\n", "f3db = 1e5\n"])
def test_ron_ch_rejects_bad_logs(text):
    with pytest.raises(ValueError):
        sspd.f3db_from_log(text)


# knobs

def test_knobs_expand_the_trim_code():
    assert sspd.knobs(code=8) == ["alterparam bit0=0", "alterparam bit1=0", "alterparam bit2=0",
                                  "alterparam bit3=1"]
    assert sspd.knobs(code=5)[:3] == ["alterparam bit0=1", "alterparam bit1=0", "alterparam bit2=1"]
    with pytest.raises(ValueError):
        sspd.knobs(code=16)


def test_settings_set_every_knob_and_refuse_unknown_ones():
    values = sspd.settings(0.7, ref_delay=1e-10)
    assert values["ref_delay"] == 1e-10 and values["en_back"] == 1
    assert values["vout"] == pytest.approx(0.35) and values["hold_p"] == pytest.approx(0.35)
    with pytest.raises(ValueError):
        sspd.settings(0.7, toff=1e-12)


# runs that end early

def test_sampling_instant_is_the_falling_edge_of_smp():
    record = pulse_record(40e-18)
    assert sspd.sampling_instant(record, 0.7) == pytest.approx(1.33e-9, abs=2e-12)
    early = {key: value[:1500] for key, value in record.items()}
    assert sspd.sampling_instant(early, 0.7) == pytest.approx(1.33e-9, abs=2e-12)


def test_sampling_instant_needs_one_pulse_after_a_quiet_start():
    record = pulse_record(40e-18)
    record["v(smp)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="0 rise edges"):
        sspd.sampling_instant(record, 0.7)
    record = pulse_record(40e-18)
    record["v(smp)"][(record["time"] > 0.9e-9) & (record["time"] < 1.0e-9)] = 0.7
    with pytest.raises(ValueError, match="before the reference edge"):
        sspd.sampling_instant(record, 0.7)


def test_sweep_stops_follow_the_pump_window():
    # reference edge at 1.2 ns, window closes 0.5 ns after it
    charge, inwin = sspd.sweep_stops(pulse_record(40e-18), 0.7)
    assert charge == pytest.approx(0.5e-9 + 0.17e-9, abs=2e-12)
    assert inwin == pytest.approx(0.5e-9 + 0.32e-9, abs=2e-12)
    wide = pulse_record(40e-18, width=200e-12)
    assert sspd.sweep_stops(wide, 0.7)[1] == pytest.approx(0.6e-9 + 0.32e-9, abs=2e-12)


def test_measure_point_needs_the_record_to_reach_inwin():
    record = pulse_record(40e-18)
    short = {key: value[:2000] for key, value in record.items()}
    with pytest.raises(ValueError, match="inwin has settled"):
        sspd.measure_point(short, 0.7)


# points read at the charge alone

def ringed_record(charge, lead, period=200e-12):
    """pulse_record with a ring whose rising crossing comes lead before the sampling instant."""
    record = pulse_record(charge)
    # smp falls between the 1 ps samples at 1.329 and 1.330 ns
    sample = 1.3295e-9
    record["v(vp)"] = 0.35 + 0.2 * np.sin(2 * np.pi * (record["time"] - sample + lead) / period)
    record["v(vn)"] = 0.7 - record["v(vp)"]
    return record


@pytest.mark.parametrize("lead, charge", [(6e-12, -40e-18), (-9e-12, 40e-18)])
def test_charge_point_known_answer(lead, charge):
    point = sspd.charge_point(ringed_record(charge, lead), 0.7)
    assert point["error_ps"] == pytest.approx(lead * 1e12, abs=0.05)
    assert point["current_na"] == pytest.approx(charge / 4e-9 * 1e9, rel=0.02)


def test_charge_point_needs_the_charge_read():
    record = ringed_record(40e-18, 6e-12)
    # the window closes at 1.7 ns and the charge is read to 1.85 ns
    short = {key: value[:1800] for key, value in record.items()}
    with pytest.raises(ValueError, match="outside the record"):
        sspd.charge_point(short, 0.7)
    garbled = dict(record)
    garbled["v(pump)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="pump"):
        sspd.charge_point(garbled, 0.7)


def test_held_at_sample_reads_both_sides_after_the_sample():
    record = ringed_record(40e-18, 6e-12)
    record["v(hp)"] = np.where(record["time"] > 1.33e-9, 0.30, 0.20)
    record["v(hn)"] = np.where(record["time"] > 1.33e-9, 0.26, 0.40)
    assert sspd.held_at_sample(record, 0.7) == pytest.approx((0.30, 0.26))
    short = {key: value[:1340] for key, value in record.items()}
    with pytest.raises(ValueError, match="held voltage"):
        sspd.held_at_sample(short, 0.7)


# local Kd

def test_local_slope_at_balance_ignores_the_tails():
    # 1.5 nA/ps about the balance at 4 ps, 6 nA/ps late of -2 ps
    errors = np.array([-30, -20, -10, -6, -2, 0, 2, 4, 6, 8, 10, 14, 20, 40], dtype=float)
    current = -1.5 * (errors - 4.0) + np.where(errors < -2, -4.5 * (errors + 2), 0.0)
    centre = sspd.zero_crossing(errors, current)
    assert centre == pytest.approx(4.0)
    assert sspd.central_slope(errors, current, centre, sspd.LOCAL_PS) == pytest.approx(-1.5)
    assert sspd.central_slope(errors, current, centre, 10.0) < -1.7


# lockdet gate loads

LOCKDET = """.subckt lockdet vdd vss csrc csnk clk en ib inwin
Nsrc_copy a csrc vdd vdd pmos_slvt l=21n nfin=5 $ 5 fins
Nsnk_copy b csnk vss vss nmos_lvt l=21n nfin=4
Nother c clk vss vss nmos_lvt l=21n nfin=1
.ends lockdet
"""


def test_gate_loads_copy_the_gates_on_the_pins():
    lines = sspd.gate_loads(LOCKDET, "lockdet", ("csrc", "csnk"),
                            {"vdd": "vdd_back", "vss": "0", "csrc": "csrc", "csnk": "csnk"})
    assert lines == ["Nsrc_copy_lockdet_gate 0 csrc vdd_back vdd_back pmos_slvt l=21n nfin=5 $ 5 fins",
                     "Nsnk_copy_lockdet_gate vdd_back csnk 0 0 nmos_lvt l=21n nfin=4"]


def test_gate_loads_fail_on_a_missing_cell_or_pin():
    nets = {"vdd": "vdd", "vss": "0", "hp": "hp"}
    with pytest.raises(ValueError, match="no gmpump"):
        sspd.gate_loads(LOCKDET, "gmpump", ("hp",), nets)
    with pytest.raises(ValueError, match="gate on hp"):
        sspd.gate_loads(LOCKDET, "lockdet", ("hp",), nets)
    with pytest.raises(ValueError, match="not a rail"):
        sspd.gate_loads(LOCKDET.replace("vss vss nmos_lvt l=21n nfin=4", "vss ib nmos_lvt l=21n nfin=4"),
                        "lockdet", ("csnk",), {"vdd": "v", "vss": "0", "csnk": "csnk"})


def test_bias_nodeset_needs_the_bias_cell():
    lines = sspd.bias_nodeset({"xbias.vbp": 0.4, "ib_gm": 0.27, "hp": 0.3})
    assert lines == [".nodeset v(xbias.vbp)=0.40000"]
    with pytest.raises(ValueError):
        sspd.bias_nodeset({"ib_gm": 0.27})


# ring-driven points

def settled_vectors(period=200e-12, phase=50e-12, reference=1.4e-9, vdd=0.7):
    """A settling run: the ring's tap, and one reference edge with its smp and pump pulses."""
    t = np.arange(0.5e-9, 2.6e-9, 0.5e-12)

    def high(start, stop):
        return np.where((t >= start) & (t < stop), vdd, 0.0)
    vp = 0.3 + 0.2 * np.sin(2 * np.pi * (t - phase) / period)
    return {"time": t, "v(vp)": vp, "v(vn)": 0.6 - vp, "v(hp)": 0.3 + 0 * t,
            "v(ref)": high(reference + 10e-12, reference + 2e-9),
            "v(smp)": high(reference + 60e-12, reference + 160e-12),
            "v(pump)": high(reference + 400e-12, reference + 500e-12)}


def test_drive_reads_the_ring_and_the_pulser():
    drive = sspd.Drive(front_point(), settled_vectors(), 1.3e-9, 1.4e-9, 0.7)
    assert drive.period == pytest.approx(200e-12, rel=1e-4)
    # rising crossings at 50 ps + k 200 ps: the first after 1.3 ns is at 1.45 ns
    assert drive.crossing == pytest.approx(150e-12, abs=0.2e-12)
    assert drive.pulser_delay == pytest.approx(160e-12, abs=1e-12)
    assert drive.stops[0] == pytest.approx(0.5e-9 + 0.17e-9, abs=1e-12)
    assert drive.tref == pytest.approx(20 * 200e-12, rel=1e-4)
    assert drive.state["hp"] == pytest.approx(0.3)
    # a point 5 ps late of the crossing: reference 155 ps before the sample at 155 ps
    assert drive.delay(5e-12) == pytest.approx(195e-12, abs=0.3e-12)
    vp, vn = drive.tap(drive.delay(0.0))
    assert vp == pytest.approx(0.3, abs=2e-3) and vn == pytest.approx(0.3, abs=2e-3)


def test_drive_refuses_a_settling_run_without_a_sample():
    vectors = settled_vectors()
    vectors["v(smp)"] = np.zeros_like(vectors["time"])
    with pytest.raises(ValueError):
        sspd.Drive(front_point(), vectors, 1.3e-9, 1.4e-9, 0.7)


def test_point_runs_start_the_hold_at_the_tap():
    drive = sspd.Drive(front_point(), settled_vectors(), 1.3e-9, 1.4e-9, 0.7)
    runs = sspd.point_runs({"vdd": 0.7}, drive, [0.0, 50e-12], 0.8e-9, vout=0.31)
    assert runs[0]["hold_p"] == pytest.approx(0.3, abs=2e-3)
    # a quarter period after the rising crossing vp is at its top
    assert runs[1]["hold_p"] == pytest.approx(0.5, abs=2e-3)
    assert runs[1]["hold_n"] == pytest.approx(0.1, abs=2e-3)
    assert runs[1]["stop"] == pytest.approx(runs[1]["ref_delay"] + 0.8e-9)
    assert runs[0]["vout"] == pytest.approx(0.31) and runs[0]["code"] == sspd.MIDDLE_CODE


def front_point():
    import front
    return front.LockPoint(band=4, vctrl=0.31, frequency=5e9)


def test_read_split_restores_the_order(monkeypatch):
    monkeypatch.setattr(sspd, "read_run", lambda setup, deck, index: (deck, index))
    assert sspd.read_split({}, "s", 5) == [("s_a", 0), ("s_b", 0), ("s_a", 1), ("s_b", 1), ("s_a", 2)]
    assert sspd.split_decks("s", [1, 2, 3], ["x"]) == {"s_a": ([1, 3], ["x"]), "s_b": ([2], ["x"])}


# dense fill

def test_dense_targets_and_placements():
    errors = np.array([-20.0, -6.0, 0.0, 6.0, 20.0])
    currents = -2.0 * (errors - 1.0)
    targets = sspd.dense_targets(errors, currents, 4.0, 2.0)
    # the grid -3 to 5 ps about the balance at 1 ps; -1, 1 and 5 lie within 1 ps of a point
    assert targets == pytest.approx([-3.0, 3.0])
    # the requested map is the measured error plus 10 ps
    requested = (errors + 10.0) * 1e-12
    assert sspd.placements(requested, errors, [1.0, -3.0]) == pytest.approx([11e-12, 7e-12])
    assert sspd.placements(requested[::-1], errors[::-1], [1.0]) == pytest.approx([11e-12])
    with pytest.raises(ValueError):
        sspd.placements(requested[:1], errors[:1], [1.0])


def test_sweep_fills_the_grid_about_the_balance(monkeypatch):
    # the sampler moves the crossing: measured error = 0.8 x requested - 9 ps, balance at 4 ps
    passes = []

    def steady_points(setup, name, drive, requested, stop_after, memory, starts=None, **knobs):
        passes.append(starts)
        if starts is None:
            starts = [(0.3, 0.3 - 0.01 * error * 1e12) for error in requested]
        runs = [{"hold_p": start[0], "hold_n": start[1]} for start in starts]
        return runs, [0.8 * error * 1e12 - 9.0 for error in requested]

    monkeypatch.setattr(sspd, "steady_points", steady_points)
    rows = sspd.sweep({}, "s", None, [-60e-12, 0.0, 20e-12, 60e-12], 0.4, 1e-9,
                      lambda error: {"error_ps": error, "current_na": -1.5 * (error - 4.0)},
                      6.0, 2.0)
    errors = np.array([row["error_ps"] for row in rows])
    assert np.all(np.diff(errors) > 0)
    for target in np.arange(-2.0, 10.5, 2.0):
        assert np.min(np.abs(errors - target)) <= 1.0
    assert rows[0]["start_v"] == pytest.approx(-0.6)
    # the fill passes start from starts interpolated on the linear held map
    assert passes[0] is None and passes[1] is not None
    for row in rows:
        assert row["hold_n"] == pytest.approx(0.3 - 0.01 * row["requested_s"] * 1e12)


def test_sweep_fails_when_the_fill_cannot_land(monkeypatch):
    def steady_points(setup, name, drive, requested, stop_after, memory, starts=None, **knobs):
        # no measured error lands within 9 ps of zero
        return [{"hold_p": 0.3, "hold_n": 0.3} for _ in requested], \
            [9.0 * np.sign(error) + 0.01 * error * 1e12 for error in requested]

    monkeypatch.setattr(sspd, "steady_points", steady_points)
    with pytest.raises(ValueError, match="no detector point"):
        sspd.sweep({}, "s", None, [-60e-12, -20e-12, 20e-12, 60e-12], 0.4, 1e-9,
                   lambda error: {"error_ps": error, "current_na": -1.5 * error}, 6.0, 2.0)


def test_measure_point_reads_the_tap_crossing_voltage():
    record = ringed_record(40e-18, 6e-12)
    record["v(vn)"] = record["v(vn)"] - 0.08
    record["v(hp)"] = np.full_like(record["time"], 0.30)
    record["v(hn)"] = np.full_like(record["time"], 0.26)
    record["v(inwin)"] = np.full_like(record["time"], 0.7)
    point = sspd.measure_point(record, 0.7)
    # vp + vn is 0.62 V throughout: the crossing voltage is 0.31 V
    assert point["common_v"] == pytest.approx(0.31, abs=1e-6)
    assert point["held_v"] == pytest.approx(0.04)
    assert point["inwin"] == 1
    swapped = dict(record, **{"v(vp)": record["v(vn)"], "v(vn)": record["v(vp)"]})
    assert sspd.measure_point(swapped, 0.7)["error_ps"] != pytest.approx(point["error_ps"], abs=20)


def test_interpolated_starts_between_rows_in_either_order():
    rows = [{"requested_s": 10e-12, "hold_p": 0.40, "hold_n": 0.20},
            {"requested_s": -10e-12, "hold_p": 0.20, "hold_n": 0.40}]
    for order in (rows, rows[::-1]):
        starts = np.array(sspd.interpolated_starts(order, [0.0, 5e-12]))
        assert starts == pytest.approx(np.array([[0.30, 0.30], [0.35, 0.25]]))


def test_interpolated_starts_need_two_distinct_rows():
    row = {"requested_s": 0.0, "hold_p": 0.3, "hold_n": 0.3}
    with pytest.raises(ValueError):
        sspd.interpolated_starts([row], [0.0])
    with pytest.raises(ValueError):
        sspd.interpolated_starts([row, dict(row)], [0.0])
    with pytest.raises(KeyError):
        sspd.interpolated_starts([row, {"requested_s": 1e-12}], [0.0])


def test_balance_point_picks_the_falling_crossing_nearest_zero():
    errors = [-90.0, -40.0, -10.0, 4.0, 8.0, 60.0, 95.0]
    currents = [-5.0, 20.0, 30.0, 10.0, -10.0, -30.0, 5.0]
    assert sspd.balance_point(errors, currents) == pytest.approx(6.0)
    assert sspd.balance_point(errors[::-1], currents[::-1]) == pytest.approx(6.0)
    with pytest.raises(ValueError, match="never falls"):
        sspd.balance_point([0.0, 1.0, 2.0], [-1.0, -2.0, -3.0])
    with pytest.raises(ValueError):
        sspd.balance_point([0.0, 1.0, np.nan], [1.0, -2.0, -3.0])


def test_first_cycle_ignores_the_start_kick_only():
    record = pulse_record(40e-18, edge=0.3e-9)
    record["v(smp)"][:5] = 0.6
    assert sspd.first_cycle(record, 0.7)[0] == pytest.approx(0.3e-9, abs=2e-12)
    assert sspd.sampling_instant(record, 0.7) == pytest.approx(0.43e-9, abs=2e-12)
    record["v(smp)"][:40] = 0.6
    with pytest.raises(ValueError, match="before the reference edge"):
        sspd.first_cycle(record, 0.7)


class FakeDrive:
    base = {"tref": 4e-9}
    pulser_delay = 0.2e-9
    tref = 4e-9
    body = "path.sp"

    def delay(self, error, earliest=sspd.EARLIEST):
        return 0.1e-9 + error + 0.2e-9 * np.ceil((earliest - 0.1e-9 - error) / 0.2e-9)

    def tap(self, delay):
        return 0.3, 0.4

    def lines(self, steady=True):
        return []


def test_steady_points_read_the_charge_after_the_pump_has_settled(monkeypatch):
    monkeypatch.setattr(sspd, "run_decks", lambda *args, **kwargs: None)
    monkeypatch.setattr(sspd, "read_split", lambda setup, name, count: [None] * count)
    errors = [-5e-12, 3e-12]
    runs, _ = sspd.steady_points({"vdd": 0.7}, "points", FakeDrive(), errors, 0.6e-9, 0.002,
                                 starts=[(0.2, 0.5), (0.5, 0.2)])
    for error, values in zip(errors, runs):
        assert sspd.PUMP_SETTLE <= values["ref_delay"] < sspd.PUMP_SETTLE + 0.2e-9
        assert (values["ref_delay"] - 0.1e-9 - error) / 0.2e-9 == pytest.approx(
            round((values["ref_delay"] - 0.1e-9 - error) / 0.2e-9), abs=1e-6)
        assert values["stop"] == pytest.approx(values["ref_delay"] + 0.6e-9)
    assert (runs[0]["hold_p"], runs[1]["hold_n"]) == (0.2, 0.2)
