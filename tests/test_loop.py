import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import plot_lock  # noqa: E402

NS = 1e-9
PS = 1e-12


# secant step towards the target frequency

def line(v):
    return 5.0e9 + 1.6e9 * (v - 0.35)


def test_secant_lands_on_a_straight_line():
    points = [(0.30, line(0.30)), (0.33, line(0.33))]
    assert loop.secant_vctrl(points, 5.0e9) == pytest.approx(0.35, abs=1e-9)


def test_secant_works_from_either_side():
    points = [(0.40, line(0.40)), (0.37, line(0.37))]
    assert loop.secant_vctrl(points, 5.0e9) == pytest.approx(0.35, abs=1e-9)


def test_secant_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        loop.secant_vctrl([(0.30, 5.1e9), (0.33, 5.0e9)], 5.0e9)


def test_secant_needs_two_points():
    with pytest.raises(ValueError):
        loop.secant_vctrl([(0.30, 5.0e9)], 5.0e9)


# reference placement

RING = 0.05 * NS + 0.2 * NS * np.arange(60)


def test_reference_gives_the_offset_and_stays_near_fb():
    ref, fb = loop.reference_time([1.0 * NS, 5.0 * NS], RING, 0.12 * NS, 40 * PS, 0.2 * NS)
    assert fb == pytest.approx(1.0 * NS)
    assert ref == pytest.approx(0.97 * NS)
    sample = ref + 0.12 * NS
    nearest = RING[np.argmin(np.abs(RING - sample))]
    assert sample - nearest == pytest.approx(40 * PS)


def test_reference_with_a_negative_offset_puts_the_ring_late():
    ring = RING + 0.16 * NS
    ref, _ = loop.reference_time([1.0 * NS], ring, 0.12 * NS, -40 * PS, 0.2 * NS)
    assert ref == pytest.approx(1.05 * NS)
    sample = ref + 0.12 * NS
    nearest = ring[np.argmin(np.abs(ring - sample))]
    assert sample - nearest == pytest.approx(-40 * PS)


def test_reference_keeps_the_sign_of_the_offset_when_the_other_is_nearer():
    ring = RING + 0.16 * NS
    ref, _ = loop.reference_time([1.0 * NS], ring, 0.12 * NS, 40 * PS, 0.2 * NS)
    assert ref == pytest.approx(0.93 * NS)
    sample = ref + 0.12 * NS
    nearest = ring[np.argmin(np.abs(ring - sample))]
    assert sample - nearest == pytest.approx(40 * PS)


def test_reference_skips_fb_edges_before_the_earliest_time():
    _, fb = loop.reference_time([0.1 * NS, 4.1 * NS], RING, 0.12 * NS, 40 * PS, 0.2 * NS)
    assert fb == pytest.approx(4.1 * NS)


def test_reference_without_fb_edges_fails():
    with pytest.raises(ValueError):
        loop.reference_time([], RING, 0.12 * NS, 40 * PS, 0.2 * NS)


def test_reference_without_ring_fails():
    with pytest.raises(ValueError):
        loop.reference_time([1.0 * NS], [0.5 * NS], 0.12 * NS, 40 * PS, 0.2 * NS)


# placement corrected by the first error

def kicked_error(ref, slope=0.55, centre=3.64 * NS):
    return slope * (ref - centre)


def test_correction_aims_at_the_signed_offset_from_either_side():
    assert loop.corrected_reference([(3.613 * NS, -15 * PS)], 40 * PS) == pytest.approx(3.668 * NS)
    assert loop.corrected_reference([(3.668 * NS, 15 * PS)], 40 * PS) == pytest.approx(3.693 * NS)
    assert loop.corrected_reference([(3.668 * NS, 15 * PS)], -40 * PS) == pytest.approx(3.613 * NS)


def test_correction_uses_the_measured_slope():
    first = 3.613 * NS
    second = loop.corrected_reference([(first, kicked_error(first))], 40 * PS)
    trials = [(first, kicked_error(first)), (second, kicked_error(second))]
    third = loop.corrected_reference(trials, 40 * PS)
    assert kicked_error(third) == pytest.approx(40 * PS)


def test_correction_slope_works_in_either_order():
    early, late = 3.60 * NS, 3.62 * NS
    forward = [(early, kicked_error(early)), (late, kicked_error(late))]
    backward = [(late, kicked_error(late)), (early, kicked_error(early))]
    for trials in (forward, backward):
        ref = loop.corrected_reference(trials, 40 * PS)
        assert kicked_error(ref) == pytest.approx(40 * PS)


def test_correction_ignores_a_slope_across_a_wrap():
    trials = [(3.60 * NS, -90 * PS), (3.62 * NS, 95 * PS)]
    ref = loop.corrected_reference(trials, 40 * PS)
    assert ref == pytest.approx(3.565 * NS)


def test_correction_without_runs_fails():
    with pytest.raises(ValueError):
        loop.corrected_reference([], 40 * PS)


def test_correction_with_a_garbled_error_fails():
    with pytest.raises(ValueError):
        loop.corrected_reference([(3.6 * NS, float("nan"))], 40 * PS)


# move of the tap crossing by the sampler's load

TAPS = 3.0 * NS + np.arange(10) * 200 * PS


def test_tracking_shift_of_an_early_and_a_late_sample():
    sample = TAPS[-1] + 3 * 200 * PS + 19 * PS
    assert loop.tracking_shift(TAPS, sample, 8.5 * PS) == pytest.approx(-10.5 * PS)
    assert loop.tracking_shift(TAPS, sample, 31 * PS) == pytest.approx(12 * PS)
    sample = TAPS[-1] + 2 * 200 * PS - 60 * PS
    assert loop.tracking_shift(TAPS, sample, -70 * PS) == pytest.approx(-10 * PS)


def test_tracking_shift_across_the_half_period():
    sample = TAPS[-1] + 200 * PS - 95 * PS
    # the loaded crossing moved past the sample's half period, so the nearest one changed sides
    assert loop.tracking_shift(TAPS, sample, 95 * PS) == pytest.approx(-10 * PS)
    sample = TAPS[-1] + 200 * PS + 95 * PS
    assert loop.tracking_shift(TAPS, sample, -95 * PS) == pytest.approx(10 * PS)


def test_tracking_shift_takes_the_period_of_the_last_crossings():
    taps = np.concatenate(([1.0 * NS, 1.3 * NS], 2.0 * NS + np.arange(4) * 190 * PS))
    sample = taps[-1] + 5 * 190 * PS + 30 * PS
    assert loop.tracking_shift(taps, sample, 20 * PS) == pytest.approx(-10 * PS)


def test_tracking_shift_refuses_bad_inputs():
    with pytest.raises(ValueError):
        loop.tracking_shift(TAPS[:2], TAPS[-1] + 50 * PS, 0.0)
    with pytest.raises(ValueError):
        loop.tracking_shift(TAPS, TAPS[-1] + 50 * PS, float("nan"))
    with pytest.raises(ValueError):
        loop.tracking_shift(TAPS[::-1], TAPS[0] + 50 * PS, 0.0)
    with pytest.raises(ValueError):
        loop.tracking_shift(TAPS, TAPS[-2], 0.0)


def fb_wave():
    time = np.linspace(0, 8 * NS, 8001)
    fb = np.where((time > 3.634 * NS) & (time < 5.634 * NS), 0.7, 0.0)
    return {"time": time, "fb": fb}


def placement_bench():
    bench = loop.Bench.__new__(loop.Bench)
    bench.vdd = 0.7
    return bench


def test_placement_near_fb_is_accepted():
    placement_bench().check_placement(fb_wave(), 3.594 * NS)


def test_placement_far_from_fb_fails():
    with pytest.raises(ValueError):
        placement_bench().check_placement(fb_wave(), 3.30 * NS)


def test_placement_without_fb_fails():
    wave = fb_wave()
    wave["fb"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        placement_bench().check_placement(wave, 3.594 * NS)


# count windows

WINDOWS = 4.0 * NS * np.arange(6)


def test_windows_move_half_a_period_past_late_edges():
    edges = 10 * PS + 0.2 * NS * np.arange(121)
    moved = loop.centred_windows(WINDOWS, edges, 0.2 * NS)
    assert moved - WINDOWS == pytest.approx(np.full(6, 110 * PS))


def test_windows_move_half_a_period_past_early_edges():
    edges = -10 * PS + 0.2 * NS * np.arange(1, 122)
    moved = loop.centred_windows(WINDOWS, edges, 0.2 * NS)
    assert moved - WINDOWS == pytest.approx(np.full(6, 90 * PS))


def test_centred_windows_count_every_edge_once():
    edges = 1 * PS + 0.2 * NS * np.arange(121)
    moved = loop.centred_windows(WINDOWS, edges, 0.2 * NS)
    counts = np.diff(np.searchsorted(edges, moved))
    assert list(counts) == [20] * 5


def test_centred_windows_without_edges_fail():
    with pytest.raises(ValueError):
        loop.centred_windows(WINDOWS, [], 0.2 * NS)


def test_centred_windows_with_a_bad_period_fail():
    with pytest.raises(ValueError):
        loop.centred_windows(WINDOWS, [1 * NS], 0.0)


# netlist handling

NETLIST = """* cells
.subckt pfd a b
N1 a b b b nmos_lvt l=21n nfin=1
.ends pfd
.subckt tapbuf a b
N2 a b b b nmos_lvt l=21n nfin=1
.ends tapbuf
"""


def test_subcircuits_are_listed():
    assert loop.subcircuits(NETLIST) == ["pfd", "tapbuf"]


def test_dropped_subcircuit_is_gone_and_the_other_kept():
    text = loop.drop_subcircuits(NETLIST, {"pfd"})
    assert loop.subcircuits(text) == ["tapbuf"]
    assert "N1 " not in text and "N2 " in text


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError):
        loop.drop_subcircuits(".subckt pfd a b\nN1 a b b b nmos_lvt\n", {"pfd"})


# control bits

def test_bits_give_band_trim_code_and_enables():
    levels = loop.bit_levels(0b10110, closed=True)
    assert [levels[f"b{i}"] for i in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"t{i}"] for i in range(4)] == [0, 0, 0, 1]
    assert (levels["dz1"], levels["dz0"]) == (1, 0)
    assert (levels["en_sspd"], levels["en_fll"], levels["pre"], levels["kick"]) == (1, 1, 0, 0)
    assert loop.bit_levels(0, closed=False)["en_fll"] == 0
    assert loop.bit_levels(0, closed=False)["en_sspd"] == 1


def test_divider_code_is_twenty():
    bits = loop.DIVIDER
    value = bits["p0"] + 2 * bits["p1"] + 4 * bits["p2"] + 8 * bits["p3"]
    assert bits["ext"] == 0 and 16 + value == loop.N


# phase-error csv

def test_plot_reads_a_good_csv(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("cycle,time_ns,error_ps,vctrl_v,window\n0,4.0,40.0,0.35,0\n1,8.0,-2.5,0.34,1\n")
    columns = plot_lock.read_errors(path)
    assert columns["error_ps"] == [40.0, -2.5]
    assert columns["window"] == [0.0, 1.0]


def test_plot_refuses_a_garbled_csv(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("cycle,time_ns,error_ps,vctrl_v,window\n0,4.0,forty,0.35,0\n1,8.0,1,0.3,1\n")
    with pytest.raises(ValueError):
        plot_lock.read_errors(path)


def test_plot_refuses_a_missing_csv(tmp_path):
    with pytest.raises(OSError):
        plot_lock.read_errors(tmp_path / "absent.csv")


# figures of a closed run, on a synthetic record

VDD = 0.7
REF0 = 2.0 * NS
SMP_DELAY = 0.1 * NS
TAP_DELAY = 30 * PS
CLOCK_DELAY = 50 * PS


def crossing_times(errors, cycles):
    """Rising tap crossings, 20 a reference cycle, with the nearest one error_j before sample j."""
    k = np.arange(-20, 20 * (cycles + 2))
    cycle = np.clip(np.round(k / 20).astype(int), 0, len(errors) - 1)
    return REF0 + SMP_DELAY + k * loop.T_VCO - np.asarray(errors)[cycle]


def differential(t, rises, amplitude):
    """Piecewise-linear difference whose rising zero crossings are exactly rises."""
    nodes, values = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        middle = (start + end) / 2
        nodes += [start, (start + middle) / 2, middle, (middle + end) / 2]
        values += [0.0, amplitude, 0.0, -amplitude]
    return np.interp(t, nodes, values)


def pulses(t, starts, width, heights, edge=20 * PS):
    """Trapezoid pulses rising from each start over edge, high for width."""
    nodes = np.column_stack([starts, starts + edge, starts + width, starts + width + edge]).ravel()
    values = np.column_stack([0 * heights, heights, heights, 0 * heights]).ravel()
    return np.interp(t, nodes, values, left=0, right=0)


def synthetic_record(errors, missing_ring=None, missing_clock=None, pulse_at=None, step=0.5 * PS):
    cycles = len(errors)
    t = np.arange(0.0, REF0 + (cycles + 0.5) * loop.T_REF, step)
    taps = crossing_times(errors, cycles)
    tap = differential(t, taps, 0.3)
    ring_rises = taps - TAP_DELAY
    if missing_ring is not None:
        ring_rises = np.delete(ring_rises, missing_ring)
    ring = differential(t, ring_rises, VDD)

    refs = REF0 + loop.T_REF * np.arange(cycles + 1)
    edge = 20 * PS
    ref = pulses(t, refs - edge / 2, loop.T_REF / 2, np.full(refs.size, VDD))
    smp = pulses(t, refs, SMP_DELAY - edge / 2, np.full(refs.size, VDD))
    heights = np.full(ring_rises.size, VDD)
    if missing_clock is not None:
        heights[missing_clock] = 0.5 * VDD
    clock = pulses(t, ring_rises + CLOCK_DELAY - edge / 2, 0.1 * NS, heights)

    up = np.zeros_like(t)
    if pulse_at is not None:
        up = np.interp(t, [pulse_at, pulse_at + 10 * PS, pulse_at + 50 * PS, pulse_at + 60 * PS],
                       [0, VDD, VDD, 0], left=0, right=0)
    return {
        "time": t, "ring_p": VDD / 2 + ring / 2, "ring_n": VDD / 2 - ring / 2,
        "tap1_p": VDD / 2 + tap / 2, "tap1_n": VDD / 2 - tap / 2, "smp": smp, "ref": ref,
        "up": up, "dn": np.zeros_like(t), "clk_far": clock,
        "vctrl": np.full_like(t, 0.35), "supply": np.full_like(t, -1e-3),
    }


SETTLING = [40, 28, 15, 6, -3, -6, 4.5, -2, 3, -1.5, 2, -1, 1.2, 0.5]
WINDOW = 8


def figures_of(errors=SETTLING, **faults):
    wave = synthetic_record(np.array(errors) * PS, **faults)
    return loop.lock_figures(wave, REF0, WINDOW, VDD)


def test_figures_of_a_clean_record():
    figures, trace = figures_of()
    assert trace["errors"] * 1e12 == pytest.approx(SETTLING, abs=0.01)
    assert figures["settled_error_ps"] == pytest.approx(4.5, abs=0.01)
    assert figures["initial_error_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["count_errors"] == 0
    assert figures["helper_pulses"] == 0
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert list(trace["window"]) == [False] * 6 + [True] * 8


def test_settled_error_takes_the_worst_of_either_sign():
    late = list(SETTLING)
    late[9], late[11] = -7.5, 7.0
    assert figures_of(late)[0]["settled_error_ps"] == pytest.approx(7.5, abs=0.01)
    early = list(SETTLING)
    early[9], early[11] = 7.5, -7.0
    assert figures_of(early)[0]["settled_error_ps"] == pytest.approx(7.5, abs=0.01)


def test_settled_error_leaves_out_the_settling_cycles():
    errors = list(SETTLING)
    errors[5] = -9.0
    assert figures_of(errors)[0]["settled_error_ps"] == pytest.approx(4.5, abs=0.01)


def test_a_late_ring_reads_negative():
    figures, trace = figures_of([-40] + SETTLING[1:])
    assert figures["initial_error_ps"] == pytest.approx(-40.0, abs=0.01)


def test_a_missing_ring_edge_is_one_count_error():
    figures, _ = figures_of(missing_ring=20 * 10 + 27)
    assert (figures["ring_count_errors"], figures["clock_count_errors"]) == (1, 1)
    assert figures["count_errors"] == 2


def test_a_missing_clock_edge_is_one_count_error():
    figures, _ = figures_of(missing_clock=20 * 9 + 33)
    assert (figures["ring_count_errors"], figures["clock_count_errors"]) == (0, 1)
    assert figures["count_errors"] == 1


def test_a_missing_edge_before_the_window_is_not_counted():
    figures, _ = figures_of(missing_ring=20 * 2 + 27)
    assert figures["count_errors"] == 0


def test_one_helper_pulse_in_the_window():
    figures, _ = figures_of(pulse_at=REF0 + 9.5 * loop.T_REF)
    assert figures["helper_pulses"] == 1


def test_a_helper_pulse_before_the_window_is_not_counted():
    figures, _ = figures_of(pulse_at=REF0 + 2.5 * loop.T_REF)
    assert figures["helper_pulses"] == 0


def test_figures_need_enough_reference_edges():
    wave = synthetic_record(np.array(SETTLING) * PS)
    with pytest.raises(ValueError):
        loop.lock_figures(wave, REF0, len(SETTLING) + 1, VDD)


def test_figures_refuse_a_garbled_record():
    wave = synthetic_record(np.array(SETTLING) * PS)
    wave["tap1_p"] = wave["tap1_p"].copy()
    wave["tap1_p"][5000] = np.nan
    with pytest.raises(ValueError):
        loop.lock_figures(wave, REF0, WINDOW, VDD)
    wave = synthetic_record(np.array(SETTLING) * PS)
    del wave["clk_far"]
    with pytest.raises(KeyError):
        loop.lock_figures(wave, REF0, WINDOW, VDD)


def test_figures_refuse_a_record_without_samples():
    wave = synthetic_record(np.array(SETTLING) * PS)
    wave["smp"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        loop.lock_figures(wave, REF0, WINDOW, VDD)


# first error and first correction

def test_initial_error_inside_the_limits_passes():
    loop.check_initial(20e-12, loop.INITIAL_LIMITS)
    loop.check_initial(21e-12, loop.LOCK_LIMITS)


def test_initial_error_outside_the_limits_fails():
    for error in (12e-12, 30e-12, -20e-12, float("nan")):
        with pytest.raises(ValueError):
            loop.check_initial(error, loop.INITIAL_LIMITS)


def test_correction_is_right_when_vctrl_opposes_the_error():
    assert loop.first_correction([40e-12, 28e-12], [0.40, 0.39]) == (pytest.approx(-12e-12), 1)
    assert loop.first_correction([-20e-12, -14e-12], [0.39, 0.40]) == (pytest.approx(6e-12), 1)


def test_correction_is_wrong_when_vctrl_follows_the_error():
    assert loop.first_correction([20e-12, 26e-12], [0.39, 0.40])[1] == 0
    assert loop.first_correction([-20e-12, -26e-12], [0.40, 0.39])[1] == 0


def test_correction_sign_ignores_the_first_error_step():
    # a kicked first sample can read the error growing while vctrl already corrects
    assert loop.first_correction([41e-12, 48e-12], [0.3930, 0.3925]) == (pytest.approx(7e-12), 1)


def test_correction_needs_two_samples():
    with pytest.raises(ValueError):
        loop.first_correction([20e-12], [0.4])
    with pytest.raises(ValueError):
        loop.first_correction([20e-12, float("nan")], [0.4, 0.39])
    with pytest.raises(ValueError):
        loop.first_correction([20e-12, 10e-12], [0.4, float("nan")])


# fitted ring and divider

def test_ring_fit_returns_the_quadratic():
    points = [(v, 5e9 + 4.8e9 * (v - 0.35) - 2e9 * (v - 0.35) ** 2) for v in (0.31, 0.35, 0.39, 0.33)]
    f_lock, kvco, curve = loop.fit_ring(points, 0.35)
    assert (f_lock, kvco, curve) == (pytest.approx(5e9), pytest.approx(4.8e9), pytest.approx(-2e9))


def test_ring_fit_refuses_a_falling_ring_and_too_few_points():
    with pytest.raises(ValueError):
        loop.fit_ring([(0.31, 5.1e9), (0.35, 5.0e9), (0.39, 4.9e9)], 0.35)
    with pytest.raises(ValueError):
        loop.fit_ring([(0.31, 4.9e9), (0.35, 5.0e9)], 0.35)
    with pytest.raises(ValueError):
        loop.fit_ring([(0.31, 4.9e9), (0.35, float("nan")), (0.39, 5.1e9)], 0.35)


def test_ring_shape_matches_the_slope():
    for gain in (0.5, 1.6, 4.0):
        slope = 0.7 * 2 * np.pi * 5e9 * gain / np.tanh(gain)
        assert loop.ring_shape(slope, 0.7, 5e9) == pytest.approx(gain, rel=1e-6)


def test_ring_shape_refuses_a_slope_below_a_sine():
    with pytest.raises(ValueError):
        loop.ring_shape(0.5 * 0.7 * 2 * np.pi * 5e9, 0.7, 5e9)


def test_crossing_slope_of_a_sine():
    t = np.linspace(0, 2 * NS, 2001)
    v = 0.7 * np.sin(2 * np.pi * 5e9 * t - 0.3)
    assert loop.crossing_slope(t, v) == pytest.approx(0.7 * 2 * np.pi * 5e9, rel=1e-3)
    assert loop.crossing_slope(t, -v) == pytest.approx(0.7 * 2 * np.pi * 5e9, rel=1e-3)


def test_divider_delay_from_the_clock_edge_before():
    ck = 0.2 * NS * np.arange(40)
    fb = np.array([0.845, 4.845]) * NS
    assert loop.divider_delay(ck, fb) == pytest.approx(45 * PS)


def test_divider_delay_without_fb_fails():
    with pytest.raises(ValueError):
        loop.divider_delay(0.2 * NS * np.arange(40), [])


def test_plot_reads_the_generator_line(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("# generated by benches/loop.py at tt, the whole transistor run (schematic)\n"
                    "cycle,time_ns,error_ps,vctrl_v,window\n0,4.0,40.0,0.35,0\n1,8.0,-2.5,0.34,1\n")
    columns = plot_lock.read_errors(path)
    assert columns["error_ps"] == [40.0, -2.5]
    assert columns["comment"].endswith("the whole transistor run (schematic)")


def test_trace_written_by_the_bench_reads_back(tmp_path):
    trace = {"samples": np.array([4e-9, 8e-9]), "errors": np.array([40e-12, -2.5e-12]),
             "vctrl": np.array([0.35, 0.34]), "window": np.array([False, True])}
    path = tmp_path / "phase_error.csv"
    loop.write_trace(path, trace, "generated by benches/loop.py at tt, a run")
    columns = plot_lock.read_errors(path)
    assert columns["error_ps"] == [40.0, -2.5]
    assert columns["window"] == [0.0, 1.0]
    assert columns["comment"] == "generated by benches/loop.py at tt, a run"


# comparison with the model

MEASURED = np.array([40, 30, 18, 9, 3, 0, -1.5, -2, -1.8, -1.4, -1, -0.8, -0.5, -0.4, -0.3,
                     -0.2, -0.1, 0, 0, 0.1]) * PS


def test_correction_ratio_known_answer_and_order():
    modelled = MEASURED.copy()
    modelled[1] = 35 * PS
    assert loop.correction_ratio(MEASURED, modelled) == pytest.approx(2.0)
    assert loop.correction_ratio(modelled, MEASURED) == pytest.approx(0.5)


def test_correction_ratio_of_a_wrong_sign_is_negative():
    modelled = MEASURED.copy()
    modelled[1] = 45 * PS
    assert loop.correction_ratio(MEASURED, modelled) == pytest.approx(-2.0)


def test_correction_ratio_refuses_other_starts_and_no_correction():
    with pytest.raises(ValueError):
        loop.correction_ratio(MEASURED, MEASURED + 1 * PS)
    with pytest.raises(ValueError):
        loop.correction_ratio(MEASURED, np.full(5, 40 * PS))
    with pytest.raises(ValueError):
        loop.correction_ratio(MEASURED[:1], MEASURED)


def test_model_error_is_the_worst_difference_in_percent_of_the_step():
    modelled = MEASURED.copy()
    modelled[4] += 6 * PS
    modelled[9] -= 2 * PS
    assert loop.model_error_pct(MEASURED, modelled) == pytest.approx(15.0)
    assert loop.model_error_pct(modelled, MEASURED) == pytest.approx(15.0)
    negative = -MEASURED
    assert loop.model_error_pct(negative, -modelled) == pytest.approx(15.0)


def test_model_error_looks_at_the_first_twenty_cycles_only():
    measured = np.concatenate([MEASURED, [30 * PS]])
    modelled = np.concatenate([MEASURED, [0.0]])
    assert loop.model_error_pct(measured, modelled) == pytest.approx(0.0)


def test_model_error_refuses_short_or_garbled_responses():
    with pytest.raises(ValueError):
        loop.model_error_pct(MEASURED[:10], MEASURED[:10])
    garbled = MEASURED.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        loop.model_error_pct(garbled, MEASURED)
    with pytest.raises(ValueError):
        loop.model_error_pct(MEASURED - MEASURED[0], MEASURED - MEASURED[0])



# model response beside the run

CASES = Path(__file__).resolve().parent / "cases"


def test_model_csv_reads_known_values():
    model = plot_lock.read_model(CASES / "lock_model_response.csv")
    assert model["cycle"] == [0.0, 1.0, 2.0]
    assert model["time_ns"] == [4.0, 8.0, 12.0]
    assert model["error_ps"] == [40.0, 35.5, -2.25]
    assert model["comment"].endswith("the model (phase_step) on the same step as a run")


@pytest.mark.parametrize("name", ["lock_model_garbled.csv", "lock_model_no_error.csv",
                                  "lock_phase_error.csv"])
def test_model_csv_refuses_a_garbled_file_or_other_columns(name):
    with pytest.raises(ValueError):
        plot_lock.read_model(CASES / name)


def test_model_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        plot_lock.read_model(tmp_path / "model_response.csv")


def test_model_starts_at_the_cycle_the_comparison_starts_from(tmp_path):
    # unequal spacing, so a row moved by one cycle shows in its time
    samples = np.array([4.0, 8.5, 12.25, 16.0, 20.0]) * NS
    measured = np.array([40.0, 30.0, 18.0, 9.0, 3.0]) * PS
    modelled = np.array([40.0, 32.0, 18.0, 5.0]) * PS
    assert loop.model_error_pct(measured, modelled, cycles=4) == pytest.approx(10.0)

    path = tmp_path / "model_response.csv"
    loop.write_model_response(path, samples, modelled, "generated by benches/loop.py at tt, a")
    model = plot_lock.read_model(path)
    assert model["cycle"] == [0.0, 1.0, 2.0, 3.0]
    assert model["time_ns"] == [4.0, 8.5, 12.25, 16.0]
    assert model["error_ps"] == [40.0, 32.0, 18.0, 5.0]
    worst = int(np.argmax(np.abs(measured[:4] - modelled)))
    assert model["time_ns"][worst] == pytest.approx(samples[3] / NS)


def test_model_and_trace_written_by_the_bench_share_their_axis(tmp_path):
    trace = {"samples": np.array([4.0, 8.0, 12.0]) * NS,
             "errors": np.array([31.0, 36.0, -1.5]) * PS,
             "vctrl": np.array([0.35, 0.349, 0.3485]), "window": np.array([False, False, True])}
    loop.write_trace(tmp_path / "phase_error.csv", trace, "generated by benches/loop.py at tt, a")
    loop.write_model_response(tmp_path / "model_response.csv", trace["samples"],
                              np.array([40.0, 35.5]) * PS, "generated by benches/loop.py at tt, a")
    columns = plot_lock.read_errors(tmp_path / "phase_error.csv")
    model = plot_lock.read_model(tmp_path / "model_response.csv")
    plot_lock.check_axis(columns, model)
    assert model["time_ns"][0] == columns["time_ns"][0]


def test_model_writer_refuses_short_or_garbled_input(tmp_path):
    path = tmp_path / "model_response.csv"
    with pytest.raises(ValueError):
        loop.write_model_response(path, np.array([4.0, 8.0]) * NS, np.array([40, 30, 20]) * PS, "a")
    with pytest.raises(ValueError):
        loop.write_model_response(path, np.array([4.0, 8.0]) * NS, np.array([40, np.nan]) * PS, "a")
    with pytest.raises(ValueError):
        loop.write_model_response(path, np.array([4.0]) * NS, np.array([40]) * PS, "a")
    assert not path.exists()


def test_plot_refuses_a_model_off_the_run_cycles(tmp_path):
    columns = plot_lock.read_errors(CASES / "lock_phase_error.csv")
    model = plot_lock.read_model(CASES / "lock_model_response.csv")
    plot_lock.check_axis(columns, model)
    late = dict(model, time_ns=[8.0, 12.0, 16.0])
    beyond = dict(model, cycle=[2.0, 3.0, 4.0], time_ns=[12.0, 16.0, 20.0])
    for bad in (late, beyond):
        with pytest.raises(ValueError):
            plot_lock.check_axis(columns, bad)
        with pytest.raises(ValueError):
            plot_lock.plot(columns, "a run", tmp_path / "lock.png", bad)
    assert not (tmp_path / "lock.png").exists()


def test_plot_draws_the_model_beside_the_run(tmp_path):
    columns = plot_lock.read_errors(CASES / "lock_phase_error.csv")
    model = plot_lock.read_model(CASES / "lock_model_response.csv")
    plot_lock.plot(columns, "a run", tmp_path / "lock.png", model)
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_bits_take_the_trim_code_given():
    levels = loop.bit_levels(5, closed=True, trim=0b0110)
    assert [levels[f"t{i}"] for i in range(4)] == [0, 1, 1, 0]


def test_preset_frequency_takes_back_the_vctrl_offset():
    # read 5.003 GHz while vctrl sat 0.6 mV above its preset, at 5 GHz/V
    assert loop.preset_frequency(5.003e9, 0.3116, 0.311, 5e9) == pytest.approx(5.000e9, rel=1e-9)
    assert loop.preset_frequency(4.997e9, 0.3104, 0.311, 5e9) == pytest.approx(5.000e9, rel=1e-9)


@pytest.mark.parametrize("gain", [0.0, -5e9, float("nan")])
def test_preset_frequency_needs_a_positive_gain(gain):
    with pytest.raises(ValueError):
        loop.preset_frequency(5e9, 0.3116, 0.311, gain)


# first error through the tap buffer's steady delay

def ring_before(crossings, delays):
    edges = [crossing - delay for crossing, delay in zip(crossings, delays)]
    return np.sort(np.concatenate([np.array(edges) + k * 200 * PS for k in (-2, -1, 1, 2)]
                                  + [np.array(edges)]))


def test_first_error_takes_the_second_samples_tap_delay():
    samples = np.array([3.8 * NS, 7.8 * NS, 11.8 * NS])
    errors = np.array([42.0, 50.3, 45.5]) * PS
    crossings = samples - errors
    ring = ring_before(crossings, [49.9 * PS, 36.7 * PS, 35.0 * PS])
    assert loop.steady_first_error(samples, errors, ring) == pytest.approx(55.2 * PS, abs=1e-15)

    # the delays the other way round move the start the other way
    ring = ring_before(crossings, [36.7 * PS, 49.9 * PS, 35.0 * PS])
    assert loop.steady_first_error(samples, errors, ring) == pytest.approx(28.8 * PS, abs=1e-15)


def test_first_error_without_a_ring_crossing_fails():
    samples = np.array([3.8 * NS, 7.8 * NS])
    errors = np.array([42.0, 50.3]) * PS
    with pytest.raises(ValueError):
        loop.steady_first_error(samples, errors, np.array([7.7 * NS]))
    with pytest.raises(ValueError):
        loop.steady_first_error(samples[:1], errors[:1], np.array([3.7 * NS]))


def test_steady_start_replaces_only_the_first_error():
    trace = {"errors": np.array([42.0, 50.3, 45.5]) * PS, "start_error": 55.2 * PS}
    assert loop.steady_start(trace) == pytest.approx(np.array([55.2, 50.3, 45.5]) * PS)
    assert trace["errors"][0] == pytest.approx(42.0 * PS)


# settled error

def settling_trace(settle_at=14, cycles=30, final=2.0):
    """Errors (ps) slewing 2 ps a cycle from 40 ps, then halving their distance to final.

    The moves fall under 0.2 ps a cycle from sample settle_at on.
    """
    errors = [40.0 - 2.0 * cycle for cycle in range(settle_at)]
    distance = 0.3
    while len(errors) < cycles:
        errors.append(final + distance)
        distance /= 2
    return np.array(errors) * PS


def test_settled_cycle_of_a_known_trace():
    errors = settling_trace()
    assert np.all(np.abs(np.diff(errors[14:])) < 0.2 * PS)
    assert abs(errors[14] - errors[13]) > 0.2 * PS
    assert loop.settled_cycle(errors) == 14
    start, worst, offset = loop.settled_reading(errors)
    assert start == 14
    assert worst == pytest.approx(2.3 * PS, abs=1e-16)
    assert offset == pytest.approx(np.mean(errors[14:22]), abs=1e-18)


def test_settled_cycle_moves_with_the_trace():
    assert loop.settled_cycle(settling_trace(settle_at=9)) == 9
    assert loop.settled_cycle(settling_trace(settle_at=21)) == 21


def test_a_window_cut_short_by_the_trace_is_not_settled():
    errors = settling_trace(settle_at=14, cycles=21)
    assert loop.settled_cycle(errors) is None
    assert loop.settled_cycle(settling_trace(settle_at=14, cycles=22)) == 14


def test_a_move_just_over_the_rate_is_not_settled():
    errors = np.full(12, 2.0 * PS)
    errors[6:] += 0.201 * PS
    assert loop.settled_cycle(errors, window=8) is None
    errors[6:] -= 0.002 * PS
    assert loop.settled_cycle(errors, window=8) == 0


def test_a_trace_that_never_settles_fails():
    ringing = 3.0 * PS * (-1.0) ** np.arange(60)
    assert loop.settled_cycle(ringing) is None
    with pytest.raises(loop.NotSettled, match="not settled"):
        loop.settled_reading(ringing)


def test_a_trace_that_settles_after_the_limit_fails():
    errors = settling_trace(settle_at=35, cycles=50)
    assert loop.settled_cycle(errors) == 35
    with pytest.raises(loop.NotSettled):
        loop.settled_reading(errors, limit=40)
    assert loop.settled_reading(errors, limit=43)[0] == 35


@pytest.mark.parametrize("garble", ["nan", "inf", "rows", "empty"])
def test_a_garbled_trace_fails(garble):
    errors = settling_trace()
    if garble == "nan":
        errors[17] = np.nan
    elif garble == "inf":
        errors[3] = np.inf
    elif garble == "rows":
        errors = errors.reshape(5, 6)
    else:
        errors = np.array([])
        assert loop.settled_cycle(errors) is None
        with pytest.raises(loop.NotSettled):
            loop.settled_reading(errors)
        return
    with pytest.raises(ValueError):
        loop.settled_cycle(errors)
    with pytest.raises(ValueError):
        loop.settled_reading(errors)


def test_settled_error_is_the_worst_of_either_sign_in_either_order():
    window = np.array([1.0, 1.1, 1.25, 1.1, 1.0, 0.9, 0.8, 0.9]) * PS
    lead = np.array([30.0, 20.0, 10.0]) * PS
    for values in (window, window[::-1], -window, -window[::-1]):
        start, worst, offset = loop.settled_reading(np.concatenate([lead, values]))
        assert start == 3
        assert worst == pytest.approx(1.25 * PS, abs=1e-18)
        assert offset == pytest.approx(np.sign(values[0]) * 1.00625 * PS, abs=1e-18)


def test_lock_figures_read_the_window_at_a_given_sample():
    errors = [40, 28, 15, 6, 3, 2.5, 2.4, 2.3, 2.3, 2.2, 2.2, 5.2, 4.0, 3.1]
    wave = synthetic_record(np.array(errors) * PS)
    figures, trace = loop.lock_figures(wave, REF0, 6, VDD, first=5)
    # the record runs past its last reference edge, whose sample repeats the last error
    assert list(trace["window"]) == [False] * 5 + [True] * 6 + [False] * 4
    assert figures["settled_error_ps"] == pytest.approx(2.5, abs=0.01)
    assert trace["errors"] * 1e12 == pytest.approx(errors + [3.1], abs=0.01)


def test_lock_figures_refuse_a_window_past_the_record():
    wave = synthetic_record(np.array(SETTLING) * PS)
    with pytest.raises(ValueError):
        loop.lock_figures(wave, REF0, WINDOW, VDD, first=len(SETTLING) - 3)
    with pytest.raises(ValueError):
        loop.lock_figures(wave, REF0, WINDOW, VDD, first=-1)


# small step

class Detector:
    def __init__(self, balance):
        self.point = balance

    def balance(self):
        return self.point


def halving_model(params, start, cycles):
    """A stand-in for phase_step: the error halves its distance to the balance each cycle."""
    balance = params.characteristic.balance()
    return balance + (start - balance) * 0.5 ** np.arange(cycles)


def test_model_step_starts_at_the_step_and_removes_the_balance():
    from types import SimpleNamespace
    params = SimpleNamespace(characteristic=Detector(6.1 * PS))
    modelled = loop.model_step(params, halving_model, 3.0 * PS, cycles=4)
    assert modelled == pytest.approx(np.array([3.0, 1.5, 0.75, 0.375]) * PS, abs=1e-18)


def test_step_response_removes_the_settled_offset():
    errors = np.array([40, 20, 2.5, 2.4, 2.45, 5.45, 4.0, 3.2, 2.8]) * PS
    response = loop.step_response(errors, 5, (0.0, 2.45 * PS), cycles=4)
    assert response == pytest.approx(np.array([3.0, 1.55, 0.75, 0.35]) * PS, abs=1e-18)
    with pytest.raises(ValueError):
        loop.step_response(errors, 6, (0.0, 2.45 * PS), cycles=4)
    with pytest.raises(ValueError):
        loop.step_response(errors, 0, (0.0, 2.45 * PS), cycles=4)
    with pytest.raises(ValueError):
        loop.step_response(errors, 5, (0.0, np.nan), cycles=4)


@pytest.mark.parametrize("drift", [-0.12, 0.0, 0.15])
def test_step_response_removes_a_drifting_settled_line(drift):
    samples = np.arange(30)
    line = 2.4 + drift * (samples - 20)
    step = np.where(samples >= 28, 3.0 * 0.6 ** (samples - 28), 0.0)
    errors = np.where(samples < 15, 40.0 - 2.5 * samples, line + step) * PS
    slope, value = loop.settled_line(errors, 20)
    assert slope == pytest.approx(drift * PS, abs=1e-18)
    assert value + 20 * slope == pytest.approx(2.4 * PS, abs=1e-18)
    response = loop.step_response(errors, 28, (slope, value), cycles=2)
    assert response == pytest.approx(np.array([3.0, 1.8]) * PS, abs=1e-18)


def test_settled_line_refuses_a_short_or_garbled_window():
    errors = np.full(12, 2.0 * PS)
    with pytest.raises(ValueError):
        loop.settled_line(errors, 6)
    errors[8] = np.nan
    with pytest.raises(ValueError):
        loop.settled_line(errors, 2)


@pytest.mark.parametrize("scale", [0.5, 1.0, 1.6])
def test_step_correction_is_the_ratio_of_a_scaled_model(scale):
    from types import SimpleNamespace
    params = SimpleNamespace(characteristic=Detector(6.1 * PS))
    offset, step = 2.45 * PS, 3.0 * PS
    model = loop.model_step(params, halving_model, step, cycles=6)
    measured = offset + step - scale * (step - model)
    errors = np.concatenate([np.array([40, 20, 2.5, 2.4]) * PS, np.full(8, offset), measured])
    response = loop.step_response(errors, 12, (0.0, offset), cycles=6)
    modelled = loop.model_step(params, halving_model, response[0], cycles=6)
    assert loop.correction_ratio(response, modelled) == pytest.approx(scale, rel=1e-9)
    expected = 100 * abs(1 - scale) * (step - model[-1]) / step
    assert loop.model_error_pct(response, modelled, cycles=6) == pytest.approx(expected,
                                                                                rel=1e-9)


def test_step_correction_of_the_wrong_sign_is_negative():
    from types import SimpleNamespace
    params = SimpleNamespace(characteristic=Detector(0.0))
    model = loop.model_step(params, halving_model, 3.0 * PS, cycles=3)
    measured = 2 * 3.0 * PS - model
    assert loop.correction_ratio(measured, model) == pytest.approx(-1.0)


def test_model_written_from_the_stepped_sample(tmp_path):
    samples = np.array([4.0, 8.0, 12.0, 16.5, 20.0, 24.0]) * NS
    path = tmp_path / "model_response.csv"
    loop.write_model_response(path, samples, np.array([5.0, 3.5, 2.8]) * PS,
                              "generated by benches/loop.py at tt, a", first=3)
    model = plot_lock.read_model(path)
    assert model["cycle"] == [3.0, 4.0, 5.0]
    assert model["time_ns"] == [16.5, 20.0, 24.0]
    with pytest.raises(ValueError):
        loop.write_model_response(path, samples, np.array([5.0, 3.5, 2.8]) * PS, "a", first=4)


# closed run in pipe mode

PIPE_DECK = """* pipe session
Vsource a 0 pulse(0.7 0 1n 20p 20p 1.98n 4n)
R1 a b 1k
C1 b 0 10f
.option method=trap
.end
"""


def falls(path):
    data = loop.waveforms.read_wrdata(path, ["v(a)"])
    return loop.waveforms.crossings(data["time"], data["v(a)"], 0.35, "fall")


def test_session_stops_resumes_and_moves_the_source(tmp_path):
    deck = tmp_path / "pipe.sp"
    deck.write_text(PIPE_DECK)
    with loop.Session(deck, tmp_path / "pipe.log") as session:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command("stop when time > 7n")
        session.command("tran 1p 14n 0 3p uic")
        session.command(f"wrdata {tmp_path / 'first.data'} v(a)")
        session.command("alter @vsource[pulse] = [ 0.7 0 1.003e-9 2e-11 2e-11 1.98e-9 4e-9 ]")
        session.command("delete all")
        session.command("stop when time > 11n")
        session.command("resume")
        session.command(f"wrdata {tmp_path / 'second.data'} v(a)")
    assert falls(tmp_path / "first.data") == pytest.approx([1.01 * NS, 5.01 * NS], abs=0.2 * PS)
    assert falls(tmp_path / "second.data") == pytest.approx([1.01 * NS, 5.01 * NS, 9.013 * NS],
                                                            abs=0.2 * PS)
    assert (tmp_path / "pipe.commands").read_text().splitlines()[0] == "set noaskquit"


def test_session_fails_on_a_bad_command(tmp_path):
    deck = tmp_path / "pipe.sp"
    deck.write_text(PIPE_DECK)
    with pytest.raises(loop.SimulationError):
        with loop.Session(deck, tmp_path / "pipe.log") as session:
            session.command("tarn 1p 4n")


# closed run stopped after every sample, on a synthetic record

class RecordedSession:
    """Stands in for a pipe session on a synthetic record, written up to each stop."""

    def __init__(self, wave, folder):
        self.wave = wave
        self.stop = 0.0
        self.alters = []
        self.commands = folder / "closed1.commands"
        self.names = {probe: name for name, probe in loop.PROBES.items()}

    def command(self, text):
        words = text.split()
        if text.startswith("stop when time >"):
            self.stop = float(words[-1])
        elif words[0] == "alter":
            self.alters.append(self.stop)
        elif words[0] == "wrdata":
            keep = self.wave["time"] <= self.stop
            columns = [self.wave["time"][keep]]
            names = ["time"]
            for word in words[2:]:
                columns.append(self.wave[self.names.get(word, word)][keep])
                names.append(word)
            np.savetxt(words[1], np.column_stack(columns), header=" ".join(names), comments="")
        return ""


def settle_on(errors, tmp_path):
    wave = synthetic_record(np.array(errors), step=2 * PS)
    wave["fb"] = wave["tap2_p"] = wave["lpf_out"] = wave["vctrl"]
    session = RecordedSession(wave, tmp_path)
    bench = object.__new__(loop.Bench)
    bench.folder, bench.vdd = tmp_path, VDD
    return session, loop.Bench.settle_and_step(bench, session, REF0, REF0 - 30 * PS)


def test_closed_run_steps_once_settled_and_stops_after_the_response(tmp_path):
    errors = settling_trace(settle_at=11, cycles=11 + loop.WINDOW_CYCLES + loop.STEP_CYCLES + 2)
    session, (wave, samples, read, stepped) = settle_on(errors, tmp_path)
    assert stepped == 11 + loop.WINDOW_CYCLES
    assert read.size == stepped + loop.STEP_CYCLES
    assert read == pytest.approx(errors[:read.size], abs=0.01 * PS)
    assert session.alters == [pytest.approx(REF0 + (stepped - 1 + loop.CHECK_PHASE) * loop.T_REF)]
    assert wave["time"][-1] <= REF0 + (read.size - 1 + loop.CHECK_PHASE) * loop.T_REF
    assert wave["time"][-1] > samples[-1]


def test_closed_run_that_never_settles_stops_at_the_limit(tmp_path):
    ringing = 3.0 * PS * (-1.0) ** np.arange(loop.SETTLE_LIMIT + 4)
    session, (wave, samples, read, stepped) = settle_on(ringing, tmp_path)
    assert stepped is None
    assert session.alters == []
    assert read.size == loop.SETTLE_LIMIT
    with pytest.raises(loop.NotSettled):
        loop.settled_reading(read)


def test_checked_errors_read_the_probes(tmp_path):
    wave = synthetic_record(np.array(SETTLING) * PS)
    path = tmp_path / "check.data"
    names = ["time"] + list(loop.CHECKED)
    keys = ["time", "tap1_p", "tap1_n", "smp"]
    np.savetxt(path, np.column_stack([wave[key] for key in keys]), header=" ".join(names),
               comments="")
    samples, errors = loop.checked_errors(path, REF0, VDD)
    assert errors * 1e12 == pytest.approx(SETTLING + [SETTLING[-1]], abs=0.01)
    with pytest.raises(ValueError):
        loop.checked_errors(tmp_path / "missing.data", REF0, VDD)


def proportional_model(params, start, cycles):
    """A stand-in for phase_step: each cycle the detector current times 62.5 us/A moves the error."""
    errors = [start]
    for _ in range(cycles - 1):
        errors.append(errors[-1] + 6.25e-5 * float(params.characteristic(errors[-1])))
    return np.array(errors)


@pytest.mark.parametrize("scale", [0.5, 0.8, 1.0, 1.3])
def test_gain_scale_recovers_a_scaled_detector(scale):
    from model import loop as model_loop
    from model import transient
    detector = transient.Characteristic.linear(8e3, 20 * PS, loop.T_VCO)
    params = model_loop.LoopParameters(kd=8e3, kvco=4.6e9, characteristic=detector)
    scaled = model_loop.LoopParameters(kd=8e3 * scale, kvco=4.6e9,
                                       characteristic=detector.scaled(scale))
    measured = loop.model_step(scaled, proportional_model, 3 * PS, cycles=6)
    assert measured[1] == pytest.approx(3 * PS * (1 - 0.5 * scale), rel=1e-9)
    assert loop.gain_scale(params, proportional_model, measured) == pytest.approx(scale, rel=1e-4)


def test_gain_scale_at_a_limit_or_of_a_garbled_response_fails():
    from model import loop as model_loop
    from model import transient
    detector = transient.Characteristic.linear(8e3, 20 * PS, loop.T_VCO)
    params = model_loop.LoopParameters(kd=8e3, kvco=4.6e9, characteristic=detector)
    with pytest.raises(ValueError):
        loop.gain_scale(params, proportional_model, np.full(6, 3 * PS))
    with pytest.raises(ValueError):
        loop.gain_scale(params, proportional_model, np.array([3, np.nan, 1, 0.5]) * PS)


def test_cpu_parts_from_running_totals():
    parts = loop.cpu_parts({"ring alone": 17.0, "early run": 49.0, "closed run": 811.0})
    assert parts == {"ring alone": 17.0, "early run": 32.0, "closed run": 762.0}
