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


def test_reference_takes_the_late_candidate_when_it_is_nearer():
    ring = RING + 0.16 * NS
    ref, _ = loop.reference_time([1.0 * NS], ring, 0.12 * NS, 40 * PS, 0.2 * NS)
    assert ref == pytest.approx(1.05 * NS)
    sample = ref + 0.12 * NS
    nearest = ring[np.argmin(np.abs(ring - sample))]
    assert sample - nearest == pytest.approx(-40 * PS)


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


def test_correction_keeps_an_early_sample_early():
    ref = loop.corrected_reference([(3.613 * NS, -15 * PS)], 40 * PS)
    assert ref == pytest.approx(3.588 * NS)


def test_correction_keeps_a_late_sample_late():
    ref = loop.corrected_reference([(3.668 * NS, 15 * PS)], 40 * PS)
    assert ref == pytest.approx(3.693 * NS)


def test_correction_uses_the_measured_slope():
    first = 3.613 * NS
    second = loop.corrected_reference([(first, kicked_error(first))], 40 * PS)
    trials = [(first, kicked_error(first)), (second, kicked_error(second))]
    third = loop.corrected_reference(trials, 40 * PS)
    assert kicked_error(third) == pytest.approx(-40 * PS)


def test_correction_slope_works_in_either_order():
    early, late = 3.60 * NS, 3.62 * NS
    forward = [(early, kicked_error(early)), (late, kicked_error(late))]
    backward = [(late, kicked_error(late)), (early, kicked_error(early))]
    for trials in (forward, backward):
        ref = loop.corrected_reference(trials, 40 * PS)
        assert kicked_error(ref) == pytest.approx(-40 * PS)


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
    assert loop.bit_levels(0, closed=False)["en_sspd"] == 0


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
