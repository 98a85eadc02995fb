import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch  # noqa: E402
import offset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "offset_cells.sp").read_text()
DECK = (CASES / "offset_deck.sp").read_text()
PATH = {"xdet": "detector", "xother": "detector"}


def device_lines(text):
    return [line for line in text.splitlines() if mismatch.is_device(line)]


def drawn(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# conversion to ps

def test_spe_known_answer():
    assert offset.spe_ps(3.0, 4.0, 2.0) == pytest.approx(5.0, abs=1e-9)
    assert offset.spe_ps(3.0, 4.0, 4.0) == pytest.approx(4.0, abs=1e-9)


def test_spe_sign():
    # sourcing comes from a late ring, so the zero lies later than the point measured
    assert offset.spe_ps(0.0, 2.0, 1.0) > 0
    assert offset.spe_ps(0.0, -2.0, 1.0) == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("kd", [0.0, -1.0, np.nan])
def test_spe_needs_positive_gain(kd):
    with pytest.raises(ValueError):
        offset.spe_ps(0.0, 1.0, kd)


def test_sweep_zero_known_answer():
    error = np.arange(-10.0, 11.0, 2.0)
    zero, slope = offset.sweep_zero(error, -3.0 * (error - 1.5))
    assert zero == pytest.approx(1.5, abs=1e-9)
    assert slope == pytest.approx(-3.0)


def test_sweep_zero_rejects_wrong_sign_and_no_crossing():
    error = np.arange(-10.0, 11.0, 2.0)
    with pytest.raises(ValueError):
        offset.sweep_zero(error, 3.0 * (error - 1.5))
    with pytest.raises(ValueError):
        offset.sweep_zero(error, -3.0 * (error - 40))


def test_steady_held_known_answer():
    steady, history, memory = 0.30, 0.20, 0.4
    first = steady * (1 - memory) + memory * history
    assert offset.steady_held(first, history, memory) == pytest.approx(steady)
    assert offset.steady_held(0.3, 0.2, -0.003) == pytest.approx((0.3 + 0.0006) / 1.003)
    with pytest.raises(ValueError):
        offset.steady_held(first, history, 1.0)
    with pytest.raises(ValueError):
        offset.steady_held(first, history, -0.05)


def test_average_current_known_answer():
    total = offset.average_current(np.array([400.0, -80.0]), 0.1e-9, 1.0)
    assert total == pytest.approx([11.0, -1.0])


# timing errors

def tap(t, crossing, period=200e-12):
    return np.sin(2 * np.pi * (t - crossing) / period)


def test_ring_error_from_the_ring_crossing_nearest_the_centre():
    t = np.linspace(0, 1e-9, 20001)
    ring = tap(t, 100e-12)
    # ring crossings at 100, 300, 500 ... ps
    assert offset.ring_error(715e-12, t, ring, 15e-12, 200e-12) == pytest.approx(15e-12, abs=0.05e-12)
    assert offset.ring_error(715e-12, t, ring, 105e-12, 200e-12) == pytest.approx(15e-12, abs=0.05e-12)
    assert offset.ring_error(715e-12, t, ring, 120e-12, 200e-12) == pytest.approx(215e-12, abs=0.05e-12)
    assert offset.ring_error(695e-12, t, ring, 15e-12, 200e-12) == pytest.approx(-5e-12, abs=0.05e-12)


def test_ring_error_takes_a_crossing_a_period_away_for_one_before_the_record():
    t = np.linspace(0, 1e-9, 20001)
    ring = tap(t, 0.0)
    # the crossing at 0 is not found, the one at 200 ps stands in for it
    assert offset.ring_error(195e-12, t, ring, 100e-12, 200e-12) == pytest.approx(195e-12, abs=0.05e-12)
    assert offset.ring_error(195e-12, t, ring, 45e-12, 200e-12) == pytest.approx(-5e-12, abs=0.05e-12)


def test_ring_error_needs_a_ring_crossing_near_the_centre():
    t = np.linspace(0, 1e-9, 20001)
    with pytest.raises(ValueError):
        offset.ring_error(715e-12, t, tap(t, 100e-12) * 0 + 1, 15e-12, 200e-12)
    short = t < 0.15e-9
    with pytest.raises(ValueError):
        offset.ring_error(715e-12, t[short], tap(t[short], 100e-12), 15e-12, 200e-12)


def test_tap_delay_from_a_crossing_before_the_sample():
    t = np.linspace(0, 1e-9, 20001)
    ring = tap(t, 100e-12)
    sample = 703e-12
    # the tracking sampler pulls the crossing under the sample 10 ps late; it is not used
    taps = np.where(t > sample - 150e-12, tap(t, 150e-12), tap(t, 140e-12))
    assert offset.tap_delay(sample, t, ring, taps, 200e-12) == pytest.approx(40e-12, abs=0.05e-12)
    # a tap crossing before the first ring crossing in the record
    assert offset.tap_delay(sample, t, tap(t, 180e-12), tap(t, 20e-12), 200e-12) == pytest.approx(
        40e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        offset.tap_delay(100e-12, t, ring, tap(t, 140e-12), 200e-12)


def test_zero_point_of_the_held_line():
    line = {"error_ps": 20.0, "held": np.array([0.31, 0.27]), "slope": np.array([0.015, -0.015])}
    assert offset.zero_point(line) == pytest.approx(20.0 - 0.04 / 0.03)
    swapped = {"error_ps": 20.0, "held": np.array([0.27, 0.31]), "slope": np.array([0.015, -0.015])}
    assert offset.zero_point(swapped) == pytest.approx(20.0 + 0.04 / 0.03)
    with pytest.raises(ValueError):
        offset.zero_point({"error_ps": 0.0, "held": np.array([0.3, 0.3]), "slope": np.array([0.01, 0.01])})


# worst pick

def test_worst_in_both_orders():
    first = {("a", "low"): 3.0, ("b", "high"): -5.0, ("c", "low"): 4.0}
    second = dict(reversed(list(first.items())))
    assert offset.worst(first) == (("b", "high"), -5.0)
    assert offset.worst(second) == (("b", "high"), -5.0)


def test_rechecked_takes_every_seed_near_the_limit():
    figures = {(1, "low"): 2.0, (1, "high"): -6.5, (2, "low"): 5.9, (2, "high"): 1.0,
               (3, "low"): 3.0, (3, "high"): 0.5, (4, "low"): 11.0, (4, "high"): 0.0,
               (5, "low"): -1.0, (5, "high"): 1.5}
    assert offset.rechecked(figures, 10.0, 4.0, 2) == [4, 1]
    assert offset.rechecked(figures, 10.0, 4.0, 3) == [4, 1, 2]
    assert offset.rechecked(figures, 10.0, 4.2, 0) == [4, 1, 2]
    reverse = dict(reversed(list(figures.items())))
    assert offset.rechecked(reverse, 10.0, 4.0, 2) == [4, 1]
    assert offset.rechecked({(1, "low"): 0.1, (2, "low"): -0.2}, 10.0, 4.0, 1) == [2]


def test_recheck_ends_near_the_limit_or_the_worse_one():
    figures = {(1, "low"): 2.0, (1, "high"): -6.5, (2, "low"): 7.0, (2, "high"): -9.0,
               (3, "low"): 3.0, (3, "high"): 0.5}
    assert offset.recheck_ends(figures, 1, 10.0, 4.0) == ("high",)
    assert offset.recheck_ends(figures, 2, 10.0, 4.0) == ("low", "high")
    assert offset.recheck_ends(figures, 3, 10.0, 4.0) == ("low",)
    assert offset.recheck_ends(dict(reversed(list(figures.items()))), 3, 10.0, 4.0) == ("low",)
    assert offset.recheck_ends({(3, "low"): 0.5, (3, "high"): -3.0}, 3, 10.0, 4.0) == ("high",)
    with pytest.raises(ValueError):
        offset.recheck_ends(figures, 4)


def test_rechecked_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        offset.rechecked({})
    with pytest.raises(ValueError):
        offset.rechecked({(1, "low"): np.nan, (2, "low"): 1.0})


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"a": np.nan})


def test_inwin_at_interpolates_between_points():
    error = np.arange(0.0, 10.0, 1.0)
    values = np.array([0.0, 0.1, 0.7, 0.7, 0.7, 0.7, 0.6, 0.0, 0.0, 0.0])
    # rising edge at 1 + 0.25 / 0.6, falling edge at 6 + 0.25 / 0.6
    rise, fall = 1 + 0.25 / 0.6, 6 + 0.25 / 0.6
    assert offset.inwin_at(error, values, 4.0, 0.7) == (1, pytest.approx(fall - 4.0))
    assert offset.inwin_at(error, values, 1.45, 0.7) == (1, pytest.approx(1.45 - rise))
    assert offset.inwin_at(error, values, 1.40, 0.7) == (0, pytest.approx(rise - 1.40))
    assert offset.inwin_at(error, values, 6.45, 0.7) == (0, pytest.approx(6.45 - fall))
    assert offset.inwin_at(error, values, 6.40, 0.7) == (1, pytest.approx(fall - 6.40))
    assert offset.inwin_at(error, values, 8.0, 0.7) == (0, pytest.approx(8.0 - fall))


def test_inwin_at_without_an_edge():
    error = np.arange(0.0, 10.0, 2.0)
    assert offset.inwin_at(error, np.full(5, 0.7), 3.0, 0.7) == (1, pytest.approx(3.0))
    assert offset.inwin_at(error, np.zeros(5), 7.0, 0.7) == (0, pytest.approx(1.0))


@pytest.mark.parametrize("error, values, at", [
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.7], 2.5),
    ([0.0, 1.0, 2.0], [0.0, 0.7], 1.5),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.7], 1.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7], 1.5),
    ([0.0, 1.0, 2.0], [0.0, 0.7, 0.7], np.nan),
    ([0.0], [0.7], 0.0),
])
def test_inwin_at_rejects_garbled_sweeps(error, values, at):
    with pytest.raises(ValueError):
        offset.inwin_at(np.array(error), np.array(values), at, 0.7)


def test_window_edges_about_the_lock_point():
    error = np.arange(0.0, 10.0, 1.0)
    values = np.array([0.0, 0.1, 0.7, 0.7, 0.7, 0.7, 0.6, 0.0, 0.0, 0.0])
    rise, fall = 1 + 0.25 / 0.6, 6 + 0.25 / 0.6
    assert offset.window_crossings(error, values, 0.7) == [pytest.approx(rise), pytest.approx(fall)]
    low, high = offset.window_edges(error, values, 3.0, 0.7)
    assert low == pytest.approx(rise - 3.0)
    assert high == pytest.approx(fall - 3.0)


def test_window_edges_need_an_open_window_with_both_edges():
    error = np.arange(0.0, 10.0, 1.0)
    values = np.array([0.0, 0.1, 0.7, 0.7, 0.7, 0.7, 0.6, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        offset.window_edges(error, values, 8.0, 0.7)
    with pytest.raises(ValueError):
        offset.window_edges(error, np.where(error > 3, 0.7, 0.0), 6.0, 0.7)


# simulator output

def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write(tmp_path, " v-sweep i(vout_3) v(xlockdet_3.win)\n 1 2e-9 0.7\n 2 -1e-9 0.0\n")
    table = offset.read_table(path, ["i(vout_3)", "v(xlockdet_3.win)"])
    assert list(table["scale"]) == [1, 2]
    assert list(table["i(vout_3)"]) == [2e-9, -1e-9]


@pytest.mark.parametrize("text", [
    " v-sweep i(vout_3)\n 1 2e-9\n 2\n",
    " v-sweep i(vout_3)\n 1 2e-9\n 2 abc\n",
    " v-sweep i(vout_3)\n 1 nan\n 2 1e-9\n",
    " v-sweep i(vout_3)\n",
    " v-sweep i(vout_4)\n 1 2e-9\n 2 1e-9\n",
])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        offset.read_table(write(tmp_path, text), ["i(vout_3)"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        offset.read_table(tmp_path / "absent.txt", ["i(vout_3)"])


def test_dc_copy_replaces_the_latch():
    lines = offset.dc_copy(CELLS, "detector", "detector_dc")
    assert lines[0] == ".subckt detector_dc vdd vss a b clk q"
    assert "Rlatch_tie q vss 1e9" in lines
    assert not any(line.startswith("xlatch") for line in lines)
    with pytest.raises(ValueError):
        offset.dc_copy(CELLS, "pair", "pair_dc")


def test_path_knobs_of_a_full_and_a_short_run():
    knobs, stop = offset.path_knobs(250e-12, (0.3, 0.25), 0.55, True)
    values = dict(line.split()[1].split("=") for line in knobs)
    assert float(values["ref_edge"]) == pytest.approx(250e-12)
    assert float(values["vout"]) == pytest.approx(0.55)
    assert float(values["hold_p"]) == pytest.approx(0.3)
    assert float(values["hold_n"]) == pytest.approx(0.25)
    assert stop == pytest.approx(250e-12 + offset.FULL_STOP)
    _, stop = offset.path_knobs(250e-12, (0.3, 0.25), 0.15, False, 0.27e-9)
    assert stop == pytest.approx(250e-12 + 0.27e-9)
    _, stop = offset.path_knobs(250e-12, (0.3, 0.25), 0.15, False)
    assert stop == pytest.approx(250e-12 + offset.SHORT_STOP)


def test_start_lines_leave_the_hold_nodes_and_lockdet():
    state = {"hp": 0.3, "hn": 0.31, "front_p1": 0.1, "xlockdet.high": 0.5, "inwin": 0.0, "smp": 0.0}
    lines = offset.start_lines(state, leave=offset.LOCKDET_NODES)
    assert lines == [".ic v(front_p1)=0.10000 v(smp)=0.00000"]
    assert "v(xlockdet.high)=0.50000" in " ".join(offset.start_lines(state))
    with pytest.raises(ValueError):
        offset.start_lines({"hp": 0.3, "hn": 0.3})


def test_seed_block_feeds_the_pump_and_lockdet_from_a_bias_cell():
    lines = offset.seed_block(4, (1e-3, -2e-3), "gmpump_s4", "lockdet_dc4")
    assert "xbias_4 vdd 0 en ib_gm_4 ib_fll_4 ib_alone_4 ib_det_4 vmid_4 bias" in lines
    assert any(line.startswith("xgmpump_4 vdd 0 hp_4 hn_4 ") and " ib_gm_4 " in line
               and line.endswith(" csrc_4 csnk_4 gmpump_s4") for line in lines)
    assert "xlockdet_4 vdd 0 csrc_4 csnk_4 late en ib_det_4 inwin_4 lockdet_dc4" in lines
    assert "Vhp_4 hp_4 hp_base 1.000000e-03" in lines
    assert "Vhn_4 hn_4 hn_base -2.000000e-03" in lines
    assert not any(line.split()[0].startswith("I") for line in lines[1:])


def test_sweep_range_keeps_held_inputs_inside_the_rails():
    line = {"error_ps": 20.0, "held": np.array([0.40, 0.30]), "slope": np.array([0.01, -0.01])}
    low, high = offset.sweep_range(line, 0.7)
    assert low == pytest.approx(-10.0)
    assert high == pytest.approx(45.0)
    steep = {"error_ps": 20.0, "held": np.array([0.40, 0.30]), "slope": np.array([0.02, -0.005])}
    assert offset.sweep_range(steep, 0.7) == pytest.approx((2.5, 32.5))


def test_sweep_plan_covers_both_ends_once_from_the_centre():
    plan = offset.sweep_plan((-6.0, 14.0), 5.2, ramp=2)
    assert plan[0] == (6, "low", 0.0)
    for end in ("low", "high"):
        assert sorted(k for k, at, _ in plan if at == end) == list(range(11))
    assert [k for k, at, _ in plan if at == "high"] == list(range(11))
    ramps = [(k, fraction) for k, at, fraction in plan if at is None]
    assert ramps == [(0, pytest.approx(1 / 3)), (0, pytest.approx(2 / 3)),
                     (10, pytest.approx(2 / 3)), (10, pytest.approx(1 / 3))]
    steps = [abs(a[0] - b[0]) for a, b in zip(plan, plan[1:])]
    assert max(steps) == 1


def test_sweep_plan_from_either_edge():
    low_start = offset.sweep_plan((0.0, 8.0), -3.0, ramp=1)
    assert low_start[0] == (0, "low", 0.0)
    assert [k for k, at, _ in low_start if at == "low"] == [0, 4, 3, 2, 1]
    high_start = offset.sweep_plan((0.0, 8.0), 30.0, ramp=1)
    assert high_start[0] == (4, "low", 0.0)
    assert [at for _, at, _ in high_start].count(None) == 1
    assert [k for k, at, _ in high_start if at == "low"] == [4, 3, 2, 1, 0]


def test_sweep_plan_grid_ends_inside_the_range():
    plan = offset.sweep_plan((0.0, 9.9), 0.0, ramp=1)
    assert max(k for k, _, _ in plan) == 4
    with pytest.raises(ValueError):
        offset.sweep_plan((0.0, 3.0), 0.0)


def test_pwl_source_lists_every_index():
    lines = offset.pwl_source("Bx x 0", [0.15, 0.25, 0.55], per_line=2)
    assert lines[0] == "Bx x 0 v=pwl(v(sweep),"
    assert lines[1] == "+ 0, 0.15, 1, 0.25,"
    assert lines[2] == "+ 2, 0.55)"
    with pytest.raises(ValueError):
        offset.pwl_source("Bx x 0", [0.1])


def test_refined_adds_unrecorded_midpoints():
    plan = [(3, "low", 0.0), (2, "low", 0.0), (2, None, 0.5), (2, "high", 1.0)]
    out = offset.refined(plan, 2)
    assert out[:3] == [(3, "low", 0.0), (2.5, None, 0.0), (2, "low", 0.0)]
    assert out[3:] == [(2, None, 0.25), (2, None, 0.5), (2, None, 0.75), (2, "high", 1.0)]
    assert [point for point in out if point[1] is not None] == [point for point in plan if point[1]]
    assert offset.refined(plan, 1) == plan
    with pytest.raises(ValueError):
        offset.refined(plan, 0)


# seedless solution as the start of the seeds' sweeps

def test_read_raw_point_takes_the_voltages_of_one_point():
    first = offset.read_raw_point(CASES / "offset_nodes.txt")
    second = offset.read_raw_point(CASES / "offset_nodes.txt", 1)
    assert first["hp_0"] == pytest.approx(0.285) and second["hp_0"] == pytest.approx(0.287)
    assert first["xgmpump_0.tail_p"] == pytest.approx(0.12)
    assert "vout_0" not in first and "i(vout_0)" not in first
    with pytest.raises(ValueError, match="no point 2"):
        offset.read_raw_point(CASES / "offset_nodes.txt", 2)


def test_read_raw_point_fails_on_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="not written"):
        offset.read_raw_point(tmp_path / "none.raw")
    text = (CASES / "offset_nodes.txt").read_text()
    (tmp_path / "short.raw").write_text(text[:text.rindex(" 1\t")])
    with pytest.raises(ValueError, match="ends inside"):
        offset.read_raw_point(tmp_path / "short.raw", 1)
    (tmp_path / "garbled.raw").write_text(text.replace("1.200000000000000e-01", "1.2x0e-01"))
    with pytest.raises(ValueError, match="not numeric"):
        offset.read_raw_point(tmp_path / "garbled.raw")
    (tmp_path / "plain.raw").write_text("0 0.1\n1 0.2\n")
    with pytest.raises(ValueError, match="not an ascii raw"):
        offset.read_raw_point(tmp_path / "plain.raw")


def test_nodeset_lines_rename_the_seed_block_only():
    voltages = offset.read_raw_point(CASES / "offset_nodes.txt")
    voltages["hp_base"] = 0.28
    voltages["out_level"] = 0.15
    voltages.update({"xbias_0.vbp": 0.4, "csrc_alone_0": 0.6, "csrc_0": 0.61, "out_alone_0": 0.15})
    lines = offset.nodeset_lines(voltages, 12)
    assert ".nodeset v(hp_12)=0.285" in lines
    assert ".nodeset v(xbias_12.vbp)=0.4" in lines
    assert ".nodeset v(csrc_alone_12)=0.6" in lines and ".nodeset v(csrc_12)=0.61" in lines
    assert ".nodeset v(out_alone_12)=0.15" in lines
    assert ".nodeset v(xgmpump_12.tail_p)=0.12" in lines
    assert ".nodeset v(bias_gate)=0.384029071" in lines
    assert ".nodeset v(hp_base)=0.28" in lines and ".nodeset v(out_level)=0.15" in lines
    assert not any("#" in line or "_int" in line or "v-sweep" in line or "_0" in line for line in lines)
    assert len(lines) == 9
    with pytest.raises(ValueError):
        offset.nodeset_lines({"v-sweep": 0.0}, 3)


# window node as latched

def clocked_window(level, clock_at=0.6e-9, vdd=0.7):
    t = np.linspace(0.0, 1e-9, 1001)
    clock = np.where(t < clock_at, 0.0, vdd)
    # a rising edge before the window opens must not be taken
    clock = np.where((t > 0.1e-9) & (t < 0.2e-9), vdd, clock)
    window = np.where(t < 0.55e-9, vdd - level, level)
    return t, clock, window


@pytest.mark.parametrize("level, state", [(0.7, 1), (0.0, 0)])
def test_latched_window_known_answer(level, state):
    t, clock, window = clocked_window(level)
    assert offset.latched_window(t, clock, window, 0.3e-9, 0.7) == state


def test_latched_window_reads_at_the_clock_edge():
    t, clock, window = clocked_window(0.7, clock_at=0.5e-9)
    assert offset.latched_window(t, clock, window, 0.3e-9, 0.7) == 0
    t, clock, window = clocked_window(0.0, clock_at=0.5e-9)
    assert offset.latched_window(t, clock, window, 0.3e-9, 0.7) == 1


def test_latched_window_rejects_unresolved_and_garbled_records():
    t, clock, window = clocked_window(0.36)
    with pytest.raises(ValueError):
        offset.latched_window(t, clock, window, 0.3e-9, 0.7)
    t, clock, window = clocked_window(0.7)
    with pytest.raises(ValueError):
        offset.latched_window(t, clock, window, 0.7e-9, 0.7)
    garbled = window.copy()
    garbled[600] = np.nan
    with pytest.raises(ValueError):
        offset.latched_window(t, clock, garbled, 0.3e-9, 0.7)
    with pytest.raises(ValueError):
        offset.latched_window(t, clock, window[:-1], 0.3e-9, 0.7)
    with pytest.raises(ValueError):
        offset.latched_window(t[::-1], clock, window, 0.3e-9, 0.7)


def test_freed_nodes_leave_the_path_held():
    state = {"xgmpump.load_p": 0.5, "csrc": 0.4, "xlockdet.win": 0.7, "inwin": 0.7, "hp": 0.3, "vp": 0.2,
             "xsampler.mid": 0.1}
    assert set(offset.freed(state)) == {"xgmpump.load_p", "csrc", "xlockdet.win", "inwin"}
    with pytest.raises(ValueError):
        offset.freed({"hp": 0.3})


def test_latched_states_at_each_clock_edge():
    vdd = 0.7
    t = np.linspace(0.0, 3e-9, 3001)
    # clock rises at 0.5, 1.5 and 2.5 ns; the window node is low only around the second edge
    clock = np.where(np.mod(t, 1e-9) > 0.5e-9, vdd, 0.0)
    window = np.where((t > 1.2e-9) & (t < 1.8e-9), 0.0, vdd)
    assert offset.latched_states(t, clock, window, 0.2e-9, vdd, 3) == [1, 0, 1]
    assert offset.latched_states(t, clock, window, 1.0e-9, vdd, 2) == [0, 1]
    undecided = np.where((t > 2.2e-9) & (t < 2.8e-9), vdd / 2, window)
    assert offset.latched_states(t, clock, undecided, 0.2e-9, vdd, 3) == [1, 0, -1]
    with pytest.raises(ValueError):
        offset.latched_states(t, clock, window, 0.2e-9, vdd, 4)
    with pytest.raises(ValueError):
        offset.latched_states(t, clock, window, 0.2e-9, vdd, 0)


def test_path_knobs_of_a_latched_run():
    knobs, stop = offset.path_knobs(250e-12, (0.3, 0.25), 0.55, True, tref=4e-9, cycles=3)
    values = dict(line.split()[1].split("=") for line in knobs)
    assert float(values["tref"]) == pytest.approx(4e-9)
    assert stop == pytest.approx(250e-12 + 2 * 4e-9 + 2e-9 + offset.LATE_AFTER)
    _, stop = offset.path_knobs(250e-12, (0.3, 0.25), 0.55, False, tref=4e-9, cycles=3)
    assert stop == pytest.approx(250e-12 + offset.SHORT_STOP)
