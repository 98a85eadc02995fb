import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fll  # noqa: E402

PERIOD = 4e-9


DRIVEN = np.array([0, 250, -250, 320, -320]) * 1e-12


def pins(driven, skew=8e-12):
    ref = 2e-9 + 1.5e-9 * np.arange(len(driven)) + np.maximum(-driven, 0)
    return ref, ref + driven + skew


# edge pairing

def test_offsets_pair_the_edges_of_each_cycle():
    ref, fb = pins(DRIVEN)
    starts, offsets = fll.pair_offsets(ref, fb, DRIVEN)
    assert np.allclose(starts, ref)
    assert np.allclose(offsets * 1e12, [8, 258, -242, 328, -312])


def test_offsets_longer_than_half_the_cycle_spacing_pair():
    driven = np.array([0, 1400, -1400, 1800, -1800]) * 1e-12
    ref, fb = pins(driven, skew=-5e-12)
    _, offsets = fll.pair_offsets(ref, fb, driven)
    assert np.allclose(offsets * 1e12, [-5, 1395, -1405, 1795, -1805])


def test_swapped_clocks_fail():
    ref, fb = pins(DRIVEN)
    with pytest.raises(ValueError):
        fll.pair_offsets(fb, ref, DRIVEN)


def test_a_missing_or_extra_edge_fails():
    ref, fb = pins(DRIVEN)
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, fb[:-1], DRIVEN)
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, np.append(fb, fb[-1] + 1e-9), DRIVEN)
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, [], DRIVEN)


def test_an_offset_off_its_driven_value_fails():
    ref, fb = pins(DRIVEN)
    fb[2] += 60e-12
    with pytest.raises(ValueError):
        fll.pair_offsets(ref, fb, DRIVEN)


# pulse widths

def test_widths_follow_each_cycle():
    starts = np.array([0.0, 2e-9, 4e-9])
    ends = np.array([2e-9, 4e-9, 5e-9])
    rises = [2.2e-9, 4.1e-9]
    falls = [2.3e-9, 4.35e-9]
    widths = fll.cycle_widths(starts, ends, rises, falls)
    assert np.isnan(widths[0])
    assert np.allclose(widths[1:] * 1e12, [100, 250])


def test_a_rise_after_the_cycle_end_is_not_counted():
    widths = fll.cycle_widths([0.0], [1e-9], [1.2e-9], [1.3e-9])
    assert np.isnan(widths[0])


def test_a_pulse_that_never_falls_fails():
    with pytest.raises(ValueError):
        fll.cycle_widths([0.0], [2e-9], [1e-9], [0.5e-9])


# cycle schedule

def test_each_cycle_starts_a_gap_after_the_later_edge():
    ref, fb = fll.cycle_offsets((250e-12, 320e-12))
    starts, ends = fll.cycle_times(ref, fb, 1e-9)
    late = np.array([0, 250, 250, 320, 320]) * 1e-12
    assert starts[0] == pytest.approx(fll.SETTLE)
    assert np.allclose(starts[1:], ends[:-1])
    assert np.allclose(ends[:-1] - starts[:-1], late[:-1] + 1e-9)
    assert ends[-1] - starts[-1] == pytest.approx(320e-12 + fll.TAIL)


def test_schedule_rejects_bad_offsets():
    with pytest.raises(ValueError):
        fll.cycle_times([0.0, -1e-12], [0.0, 0.0], 1e-9)
    with pytest.raises(ValueError):
        fll.cycle_times([0.0], [0.0, 1e-12], 1e-9)
    with pytest.raises(ValueError):
        fll.cycle_times([0.0], [0.0], 0.0)


def pwl_points(line):
    values = [float(item) for item in line[line.index("(") + 1:line.index(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_clock_source_falls_at_each_pin_rise():
    times, levels = pwl_points(fll.offset_clock("x", "x", [2e-9, 5e-9], [3e-9, 6.5e-9], 0.7)[0])
    assert np.all(np.diff(times) > 0)
    assert np.allclose(times[:-1][np.diff(levels) < 0], [2e-9, 5e-9])
    assert np.allclose(times[:-1][np.diff(levels) > 0], [3e-9, 6.5e-9])
    assert levels[0] == pytest.approx(0.7) and levels[-1] == pytest.approx(0.7)


@pytest.mark.parametrize("tag", ["acquisition", "hold"])
def test_deck_clocks_fall_after_the_later_edge(tmp_path, tag):
    deck = fll.ZONE_DECKS[tag]
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 0.7}
    lines = fll.deadzone_deck(env, ("00",), deck["offsets"], deck["gap"], "x.dat")
    ref_times, ref_levels = pwl_points(next(line for line in lines if line.startswith("vr00")))
    fb_times, fb_levels = pwl_points(next(line for line in lines if line.startswith("vf00")))
    ref_rises = ref_times[:-1][np.diff(ref_levels) < 0]
    fb_rises = fb_times[:-1][np.diff(fb_levels) < 0]
    fb_falls = fb_times[:-1][np.diff(fb_levels) > 0]
    offsets = np.array(deck["offsets"])
    assert np.allclose(fb_rises - ref_rises, [0, offsets[0], -offsets[0], offsets[1], -offsets[1]])
    later = np.maximum(ref_rises, fb_rises)
    assert np.allclose(fb_falls, later + deck["gap"] / 2)
    stop = float(next(line for line in lines if line.startswith(".tran")).split()[2])
    assert stop == pytest.approx(later[-1] + fll.TAIL)


def test_report_deck_drives_each_code_at_its_own_offsets(tmp_path):
    env = {"header": "h", "netlist": "n", "dir": tmp_path, "vdd": 0.7}
    schedule = {"00": ([0, 0, 70e-12], [0, 80e-12, 0]), "10": ([0, 0, 610e-12], [0, 620e-12, 0])}
    lines = fll.pfd_deck(env, "t", schedule, 1.75e-9, "x.dat")
    rises = {}
    for key in schedule:
        for clock in ("r", "f"):
            times, levels = pwl_points(next(line for line in lines if line.startswith(f"v{clock}{key}")))
            rises[clock + key] = times[:-1][np.diff(levels) < 0]
    assert np.allclose((rises["f00"] - rises["r00"]) * 1e12, [0, 80, -70])
    assert np.allclose((rises["f10"] - rises["r10"]) * 1e12, [0, 620, -610])
    assert np.allclose(np.minimum(rises["r00"], rises["f00"]), np.minimum(rises["r10"], rises["f10"]))
    assert any(line.startswith("save") and "v(up_10)" in line and "v(dnd_00)" in line for line in lines)


def test_dead_zones_refuse_unknown_codes(tmp_path):
    with pytest.raises(ValueError):
        fll.dead_zones(tmp_path, "header", "netlist", 0.7, codes=("00", "12"))
    with pytest.raises(ValueError):
        fll.dead_zones(tmp_path, "header", "netlist", 0.7, codes=())


def test_narrowed_codes_leave_out_the_other_deck(tmp_path, monkeypatch):
    calls = []

    def measure(env, codes, offsets, gap, tag):
        calls.append((tag, tuple(codes), offsets, gap))
        zones = {f"{path}_{key}": 1e-10 for path in fll.PATHS for key in codes}
        return zones, {key: 9e-11 for key in codes}, {key: -1e-11 for key in codes}

    monkeypatch.setattr(fll, "measure_deadzone", measure)
    result = fll.dead_zones(tmp_path, "header", "netlist", 0.7, codes=("10",))
    hold = fll.ZONE_DECKS["hold"]
    assert calls == [("hold", ("10",), hold["offsets"], hold["gap"])]
    assert set(result) == {"hold", "reset_pulse", "skews"}
    assert result["skews"] == {"10": -1e-11}
    assert set(result["hold"]) == {"up_10", "dn_10"}
    calls.clear()
    result = fll.dead_zones(tmp_path, "header", "netlist", 0.7)
    assert sorted(tag for tag, *_ in calls) == ["acquisition", "hold"]
    assert set(result["acquisition"]) == {"up_00", "dn_00", "up_01", "dn_01"}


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


# both paths of one code

FIVE = np.array([0, 250, -250, 320, -320]) * 1e-12
UP = [np.nan, 180e-12, np.nan, 250e-12, np.nan]
DN = [np.nan, np.nan, 200e-12, np.nan, 270e-12]


def test_both_paths_from_five_cycles():
    zone_up, zone_dn = fll.path_zones(FIVE, UP, DN)
    assert zone_up == pytest.approx(70e-12, abs=0.1e-12)
    assert zone_dn == pytest.approx(50e-12, abs=0.1e-12)


def test_paths_are_not_swapped():
    dn = [np.nan, np.nan, 120e-12, np.nan, 190e-12]
    zone_up, zone_dn = fll.path_zones(FIVE, UP, dn)
    assert zone_up == pytest.approx(70e-12, abs=0.1e-12)
    assert zone_dn == pytest.approx(130e-12, abs=0.1e-12)
    zone_up, zone_dn = fll.path_zones(FIVE, [np.nan, 120e-12, np.nan, 190e-12, np.nan], DN)
    assert zone_up == pytest.approx(130e-12, abs=0.1e-12)
    assert zone_dn == pytest.approx(50e-12, abs=0.1e-12)


def test_a_pulse_on_the_wrong_path_fails():
    with pytest.raises(ValueError):
        fll.path_zones(FIVE, [np.nan, 180e-12, 10e-12, 250e-12, np.nan], DN)
    with pytest.raises(ValueError):
        fll.path_zones(FIVE, UP, [np.nan, 5e-12, 200e-12, np.nan, 270e-12])


def test_cycles_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        fll.path_zones(-FIVE, [np.nan] * 5, [np.nan] * 5)
    with pytest.raises(ValueError):
        fll.path_zones(FIVE[[0, 1, 3, 2, 4]], UP, DN)
    with pytest.raises(ValueError):
        fll.path_zones(FIVE[:4], [np.nan] * 4, [np.nan] * 4)


def test_cycle_offsets_alternate_the_late_clock():
    ref, fb = fll.cycle_offsets((1.0, 2.0))
    assert np.allclose(np.array(fb) - np.array(ref), [0, 1, -1, 2, -2])
    assert min(ref + fb) == 0


def test_low_pulse_width():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t > 1e-9) & (t < 1.15e-9), 0.0, 0.7)
    assert fll.low_pulse_width(t, v, 0.35, 0.9e-9, 2e-9) == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(ValueError):
        fll.low_pulse_width(t, v, 0.35, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        fll.low_pulse_width(t, np.where(t > 1e-9, 0.0, 0.7), 0.35, 0.9e-9, 2e-9)


def zones(hold, acquisition=None):
    acquisition = acquisition or {"up_00": 65e-12, "dn_00": 53e-12, "up_01": 82e-12, "dn_01": 70e-12}
    return {"acquisition": acquisition, "hold": hold, "reset_pulse": 40e-12}


@pytest.mark.parametrize("order", [1, -1])
def test_hold_figures_are_the_worst_of_four(order):
    items = list({"up_10": 603e-12, "dn_10": 380e-12, "up_11": 620e-12, "dn_11": 990e-12}.items())
    figures = fll.zone_figures(zones(dict(items[::order])))
    assert figures["dz_hold_min_ps"] == pytest.approx(380)
    assert figures["dz_hold_max_ps"] == pytest.approx(990)
    assert figures["dz_acq_min_ps"] == pytest.approx(53)
    assert figures["dz_acq_max_ps"] == pytest.approx(82)
    assert figures["dz_hold_dn_11_ps"] == pytest.approx(990)
    assert figures["reset_pulse_ps"] == pytest.approx(40)


def test_hold_figures_need_both_paths_of_both_codes():
    with pytest.raises(ValueError):
        fll.zone_figures(zones({"up_10": 603e-12, "up_11": 620e-12}))
    with pytest.raises(ValueError):
        fll.zone_figures(zones({"up_10": 6e-10, "dn_10": 6e-10, "up_11": 6e-10, "dn_11": 6e-10,
                                "up_00": 6e-10}))


# reports to the logic

CYCLE_STARTS = np.array([0.0, 2e-9, 4e-9])
CYCLE_ENDS = np.array([2e-9, 4e-9, 6e-9])


def test_report_widths_follow_the_gated_cycles():
    gated = [np.nan, 5e-12, np.nan]
    widths = fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, gated, [2.31e-9], [2.39e-9])
    assert np.isnan(widths[0]) and np.isnan(widths[2])
    assert widths[1] * 1e12 == pytest.approx(80)


def test_a_report_without_a_gated_pulse_fails():
    with pytest.raises(ValueError):
        fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, [np.nan, np.nan, 6e-12], [2.31e-9], [2.39e-9])


def test_an_added_report_fails():
    with pytest.raises(ValueError):
        fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, [np.nan, 5e-12, np.nan],
                          [0.5e-9, 2.31e-9], [0.6e-9, 2.39e-9])
    with pytest.raises(ValueError):
        fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, [np.nan, 5e-12, np.nan],
                          [2.31e-9, 2.5e-9], [2.39e-9, 2.6e-9])


def test_a_narrow_pulse_may_go_unreported():
    gated = [np.nan, 5e-12, np.nan]
    widths = fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, gated, [], [])
    assert np.all(np.isnan(widths))


def test_a_report_that_never_falls_fails():
    with pytest.raises(ValueError):
        fll.report_widths(CYCLE_STARTS, CYCLE_ENDS, [np.nan, 5e-12, np.nan], [2.31e-9], [2.2e-9])


def test_report_offsets_land_beyond_each_zone():
    zones = {"up_00": 64e-12, "dn_00": 53e-12}
    ref, fb = fll.report_offsets(zones, {"00": -11.5e-12}, steps=(5e-12, 20e-12))["00"]
    assert np.allclose(np.array(fb) * 1e12, [0, 80.5, 0, 95.5, 0])
    assert np.allclose(np.array(ref) * 1e12, [0, 0, 46.5, 0, 61.5])
    # seen at the pins, each late edge is its step beyond its own path's zone
    seen = np.array(fb) - np.array(ref) - 11.5e-12
    assert np.allclose((seen[[1, 3]] - zones["up_00"]) * 1e12, [5, 20])
    assert np.allclose((-seen[[2, 4]] - zones["dn_00"]) * 1e12, [5, 20])


def test_report_offsets_refuse_a_negative_offset():
    with pytest.raises(ValueError):
        fll.report_offsets({"up_00": 5e-12, "dn_00": 5e-12}, {"00": -40e-12}, steps=(5e-12,))


NAN = np.nan
# in phase, then fb late and ref late at three steps
GATED_UP = [NAN, NAN, NAN, 6e-12, NAN, 16e-12, NAN]
REPORTS_UP = [NAN, NAN, NAN, NAN, NAN, 82e-12, NAN]
FB_LATE, REF_LATE = np.array([1, 3, 5]), np.array([2, 4, 6])
SILENT_UP = np.array([0, 2, 4, 6])


def test_path_reports_keep_the_late_cycles():
    gated, reports = fll.path_reports(GATED_UP, REPORTS_UP, FB_LATE, SILENT_UP)
    assert np.isnan(gated[0]) and gated[1:] * 1e12 == pytest.approx([6, 16])
    assert np.isnan(reports[:2]).all() and reports[2] * 1e12 == pytest.approx(82)


def test_path_reports_fail_without_a_report_at_the_widest_step():
    with pytest.raises(ValueError):
        fll.path_reports(GATED_UP, [NAN, NAN, NAN, 84e-12, NAN, NAN, NAN], FB_LATE, SILENT_UP)
    with pytest.raises(ValueError):
        fll.path_reports(GATED_UP, [NAN] * 7, FB_LATE, SILENT_UP)


def test_path_reports_fail_without_a_pulse_at_the_widest_step():
    with pytest.raises(ValueError):
        fll.path_reports([NAN, NAN, NAN, 6e-12, NAN, NAN, NAN], REPORTS_UP, FB_LATE, SILENT_UP)


@pytest.mark.parametrize("gated, reports", [
    ([NAN, 4e-12, NAN, NAN, NAN, 16e-12, NAN], REPORTS_UP),
    (GATED_UP, [NAN, NAN, NAN, 84e-12, NAN, NAN, NAN]),
    ([NAN, 4e-12, NAN, 6e-12, NAN, 16e-12, NAN], [NAN, 84e-12, NAN, NAN, NAN, 82e-12, NAN]),
])
def test_path_reports_fail_on_a_pulse_or_report_that_comes_and_goes(gated, reports):
    with pytest.raises(ValueError):
        fll.path_reports(gated, reports, FB_LATE, SILENT_UP)


def test_path_reports_fail_on_a_pulse_while_silent():
    gated = [NAN, NAN, 3e-12, 6e-12, NAN, 16e-12, NAN]
    with pytest.raises(ValueError):
        fll.path_reports(gated, REPORTS_UP, FB_LATE, SILENT_UP)


def test_report_threshold_lies_between_unreported_and_reported():
    gated = np.array([NAN, 9.7, 11.5, 14.5, 18.7]) * 1e-12
    reports = np.array([NAN, NAN, NAN, 90, 88]) * 1e-12
    assert fll.report_threshold(gated, reports) * 1e12 == pytest.approx(13.0)
    # every pulse reported: halfway to zero
    assert fll.report_threshold(gated[3:], reports[3:]) * 1e12 == pytest.approx(7.25)
    # the widest unreported and the narrowest reported wherever they lie
    assert fll.report_threshold(gated[::-1], reports[::-1]) * 1e12 == pytest.approx(13.0)


@pytest.mark.parametrize("gated, reports", [
    ([9e-12, 16e-12], [NAN, NAN]),
    ([NAN, 16e-12], [80e-12, 80e-12]),
    ([17e-12, 16e-12], [NAN, 80e-12]),
])
def test_report_threshold_fails_on_reports_out_of_order(gated, reports):
    with pytest.raises(ValueError):
        fll.report_threshold(gated, reports)


def entry(gated, reports, peaks=None):
    gated = np.array(gated) * 1e-12
    peaks = np.where(np.isfinite(gated), 1.0, 0.0) if peaks is None else np.array(peaks)
    return {"beyond": np.arange(len(gated)) * 2e-12 + 10e-12, "gated": gated,
            "reports": np.array(reports) * 1e-12, "peaks": peaks}


REPORTS = {"up_00": entry([NAN, 9, 14], [NAN, NAN, 81], [0.3, 0.8, 1.0]),
           "dn_00": entry([8, 11, 15], [NAN, 96, 95], [0.7, 0.95, 1.0]),
           "up_10": entry([NAN, 10, 20], [NAN, 83, 84]), "dn_10": entry([NAN, 8, 16], [NAN, NAN, 90])}


@pytest.mark.parametrize("order", [1, -1])
def test_report_figures_pick_the_narrowest_report_and_the_highest_threshold(order):
    figures = fll.report_figures(dict(list(REPORTS.items())[::order]))
    assert figures["report_width_min_ps"] == pytest.approx(81)
    assert figures["report_threshold_max_ps"] == pytest.approx(12)
    assert figures["report_threshold_up_10_ps"] == pytest.approx(5)
    assert figures["report_width_dn_10_ps"] == pytest.approx(90)
    assert figures["report_gated_dn_00_ps"] == pytest.approx(11)


def test_report_offsets_take_their_own_dn_steps():
    zones = {"up_00": 64e-12, "dn_00": 53e-12}
    ref, fb = fll.report_offsets(zones, {"00": -11.5e-12}, steps=(5e-12, 6e-12),
                                 dn_steps=(7e-12, 8e-12))["00"]
    seen = np.array(fb) - np.array(ref) - 11.5e-12
    assert np.allclose((seen[[1, 3]] - zones["up_00"]) * 1e12, [5, 6])
    assert np.allclose((-seen[[2, 4]] - zones["dn_00"]) * 1e12, [7, 8])
    with pytest.raises(ValueError):
        fll.report_offsets(zones, {"00": 0.0}, steps=(5e-12, 6e-12), dn_steps=(7e-12,))


def test_edge_steps_run_through_the_first_pulse():
    steps = fll.edge_steps([5e-12, 9e-12, 12e-12, 14e-12, 16e-12], [NAN, NAN, NAN, NAN, 11e-12])
    assert steps[0] * 1e12 == pytest.approx(14)
    assert steps[-1] * 1e12 == pytest.approx(17)
    assert np.diff(steps) * 1e12 == pytest.approx([0.25] * 12)
    # a pulse already at the first step: the sweep starts 4 ps before it
    assert fll.edge_steps([5e-12, 9e-12], [8e-12, 12e-12])[0] * 1e12 == pytest.approx(1)
    with pytest.raises(ValueError):
        fll.edge_steps([5e-12, 9e-12], [NAN, NAN])


def test_edge_runts_count_reported_runts_only():
    gated = np.array([NAN, NAN, 4, 7, 10, 12]) * 1e-12
    peaks = [0.1, 0.4, 0.6, 0.8, 0.95, 1.0]
    # a report on a runt below vdd/2, one on a 7 ps runt, none on the first full pulse
    reports = np.array([NAN, 90, NAN, 95, NAN, 96]) * 1e-12
    runts, full, first = fll.edge_runts(gated, reports, peaks)
    assert runts == 2
    assert full * 1e12 == pytest.approx(10)
    assert first * 1e12 == pytest.approx(12)
    clean = np.array([NAN, NAN, NAN, NAN, NAN, 96]) * 1e-12
    assert fll.edge_runts(gated, clean, peaks)[0] == 0
    with pytest.raises(ValueError):
        fll.edge_runts(gated, clean, peaks[:-1])
    with pytest.raises(ValueError):
        fll.edge_runts(gated, clean, [0.1, NAN, 0.6, 0.8, 0.95, 1.0])


def test_edge_figures_sum_the_runts():
    figures = fll.edge_figures({"up_00": (0, 10e-12, np.nan), "dn_00": (2, 9e-12, 7e-12)})
    assert figures == {"edge_runts_dn_00": 2, "edge_runts_up_00": 0, "edge_runts": 2}


def test_report_figure_needs_every_path_and_code():
    reports = dict(REPORTS)
    del reports["dn_10"]
    with pytest.raises(ValueError):
        fll.report_figures(reports)
    with pytest.raises(ValueError):
        fll.report_figures({**REPORTS, "up_01": REPORTS["up_00"]})


@pytest.mark.parametrize("garbled", [entry([NAN, 9, 14], [NAN] * 3), entry([NAN, 9, 14], [NAN, NAN, 0]),
                                     entry([NAN, NAN, 14], [NAN, 80, 81])])
def test_a_missing_report_or_gated_pulse_fails_the_figure(garbled):
    with pytest.raises(ValueError):
        fll.report_figures({**REPORTS, "up_00": garbled})


def test_reports_are_taken_for_the_codes_in_use(tmp_path, monkeypatch):
    calls = []

    def measure(env, zones, skews, gap, tag):
        calls.append((tag, zones, skews, gap))
        return {f"{path}_{key}": entry([NAN, 10, 14], [NAN, NAN, 80])
                for path in fll.PATHS for key in skews}

    monkeypatch.setattr(fll, "measure_reports", measure)
    found = zones({"up_10": 603e-12, "dn_10": 590e-12, "up_11": 620e-12, "dn_11": 608e-12})
    found["skews"] = {"00": -11e-12, "01": -12e-12, "10": -13e-12, "11": -14e-12}
    result = fll.reports_beyond(tmp_path, "header", "netlist", 0.7, found)
    assert set(result) == {"up_00", "dn_00", "up_10", "dn_10"}
    assert sorted(calls, key=lambda call: call[0]) == [
        ("acquisition", {"up_00": 65e-12, "dn_00": 53e-12}, {"00": -11e-12},
         fll.ZONE_DECKS["acquisition"]["gap"]),
        ("hold", {"up_10": 603e-12, "dn_10": 590e-12}, {"10": -13e-12}, fll.ZONE_DECKS["hold"]["gap"])]


# pump figures from a canned DC log

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [0.15, 0.35, 0.55]


def pump_log():
    return (CASES / "fll_pump.log").read_text()


def test_pump_figures_known_answer():
    figures = fll.pump_figures(fll.read_prints(pump_log(), fll.pump_keys()), LEVELS, 0.7)
    assert figures["pump_up_ua"] == pytest.approx(20.0)
    assert figures["pump_dn_ua"] == pytest.approx(19.0)
    assert figures["pump_leak_na"] == pytest.approx(0.12)
    assert figures["pump_leak_550mv_na"] == pytest.approx(0.12)
    assert figures["pump_leak_150mv_na"] == pytest.approx(-5e-5)
    assert figures["lpf_leak_na"] == pytest.approx(0.04)
    assert figures["ib_min_ua"] == pytest.approx(9.8)
    assert figures["ib_max_ua"] == pytest.approx(10.2)
    assert figures["vmid_error_mv"] == pytest.approx(-2.0)
    assert figures["power_bias_mw"] == pytest.approx(0.0875)


def test_pump_leak_takes_either_sign():
    text = pump_log().replace("p2_i_vo_off = -1.2000000000e-10", "p2_i_vo_off = 1.2000000000e-10")
    text = text.replace("p1_i_vo_off = 2.0000000000e-12", "p1_i_vo_off = -3.0000000000e-10")
    figures = fll.pump_figures(fll.read_prints(text, fll.pump_keys()), LEVELS, 0.7)
    assert figures["pump_leak_na"] == pytest.approx(0.3)


def test_pump_figures_fail_on_missing_or_garbled_lines():
    text = pump_log()
    with pytest.raises(ValueError):
        fll.read_prints(text.replace("p1_i_vo_up", "p1_i_vo_upx"), fll.pump_keys())
    with pytest.raises(ValueError):
        fll.read_prints(text.replace("= 2.0000000000e-12", "= 2.00000x0000e-12"), fll.pump_keys())
    values = fll.read_prints(text, fll.pump_keys())
    del values["p2_i_vo_off"]
    with pytest.raises(ValueError):
        fll.pump_figures(values, LEVELS, 0.7)
    with pytest.raises(ValueError):
        fll.pump_figures(fll.read_prints(text, fll.pump_keys()), LEVELS[:2], 0.7)


def test_pump_current_units_and_signs():
    values = fll.read_prints(pump_log(), fll.pump_keys())
    figures = fll.pump_figures(values, LEVELS, 0.7)
    assert figures["pump_up_ua"] > 0 and figures["pump_dn_ua"] > 0
    assert figures["pump_up_ua"] * 1e-6 == pytest.approx(-values["p1_i_vo_up"])


# up sign from a canned power log

def test_out_rise_known_answer():
    values = fll.read_prints((CASES / "fll_power.log").read_text(), ["out_start", "out_end"])
    assert fll.out_rise(values) * 1e3 == pytest.approx(4.2, abs=1e-6)


def test_out_rise_sign_follows_the_order():
    assert fll.out_rise({"out_start": 0.36, "out_end": 0.35}) == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        fll.out_rise({"out_start": 0.35})


def test_out_rise_fails_on_a_garbled_log():
    text = (CASES / "fll_power.log").read_text().replace("3.542", "3.5x2")
    with pytest.raises(ValueError):
        fll.read_prints(text, ["out_start", "out_end"])


# bias start against the design current

def start_record(final_ua, delay=20e-9):
    t = np.linspace(0, 200e-9, 2001)
    current = np.where(t > delay, final_ua * 1e-6 * (1 - np.exp(-(t - delay) / 5e-9)), 0.0)
    zero = np.where(t > delay, 0.301 * (1 - np.exp(-(t - delay) / 10e-9)), 0.0)
    return t, current, zero


def test_start_passes_at_the_design_current():
    t, current, zero = start_record(10.3)
    figures, ok = fll.start_figures(t, [current] * 4, zero, 0.7, 20e-9, "enable")
    assert ok
    assert figures["bias_start_enable_ns"] == pytest.approx(5 * np.log(10.3 / 2.3), abs=0.2)
    assert figures["preset_enable_ns"] == pytest.approx(10 * np.log(301 / 5), abs=0.3)


@pytest.mark.parametrize("final_ua", [0.0, 5.0, 7.5, 12.5, 20.0])
def test_start_fails_for_a_dead_or_wrong_core(final_ua):
    t, current, zero = start_record(10.0)
    _, wrong, _ = start_record(final_ua)
    _, ok = fll.start_figures(t, [current, current, wrong, current], zero, 0.7, 20e-9, "enable")
    assert not ok


def test_start_fails_when_the_preset_does_not_settle():
    t, current, zero = start_record(10.0)
    _, ok = fll.start_figures(t, [current] * 4, zero * 0.5, 0.7, 20e-9, "enable")
    assert not ok


def test_every_long_pulse_must_be_reported():
    widths = {"up": [NAN, 200e-12, NAN], "upd": [NAN, 310e-12, NAN],
              "dn": [NAN, NAN, 190e-12], "dnd": [NAN, NAN, 300e-12]}
    fll.check_reported(widths)
    with pytest.raises(ValueError):
        fll.check_reported({**widths, "dnd": [NAN] * 3})
    with pytest.raises(ValueError):
        fll.check_reported({**widths, "upd": [NAN, NAN, NAN]})
