import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mmd  # noqa: E402

PERIOD = 100e-12


def clock(cycles):
    return np.arange(cycles) * PERIOD


def divided(n, cycles, offset=30e-12):
    return np.arange(0, cycles, n) * PERIOD + offset


def node(plateaus, vdd=0.7, period=1e-9, edge=20e-12, step=1e-12):
    """Square wave whose high and low halves move linearly by the given amounts."""
    t = np.arange(0.0, len(plateaus) * period, step)
    v = np.empty_like(t)
    half = period / 2
    for index, (high_drop, low_rise) in enumerate(plateaus):
        for part, (level, change) in enumerate(((vdd, -high_drop), (0.0, low_rise))):
            begin = index * period + part * half
            inside = (t >= begin) & (t < begin + half)
            fraction = (t[inside] - begin) / half
            v[inside] = level + change * fraction
    # finite edges
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return t, np.convolve(v, kernel, mode="same")


def test_code_gives_every_ratio():
    assert mmd.code(10) == ([0, 1, 0, 0], 1)
    assert mmd.code(16) == ([0, 0, 0, 0], 0)
    assert mmd.code(20) == ([0, 0, 1, 0], 0)
    for n in range(8, 32):
        bits, ext = mmd.code(n)
        cells = 3 if ext else 4
        assert 2 ** cells + sum(bit << index for index, bit in enumerate(bits)) == n


@pytest.mark.parametrize("n", [7, 32])
def test_code_refuses_out_of_range(n):
    with pytest.raises(ValueError):
        mmd.code(n)


def test_sequence_ratio_exact():
    assert mmd.sequence_errors(clock(200), divided(10, 200), [10] * 6, 0.0) == 0


def test_sequence_ratio_factor_of_two():
    assert mmd.sequence_errors(clock(200), divided(10, 200), [20] * 6, 0.0) == 6
    assert mmd.sequence_errors(clock(300), divided(20, 300), [10] * 6, 0.0) == 6


def test_sequence_ratio_one_slipped_edge():
    edges = divided(10, 200)
    edges[3] += PERIOD
    assert mmd.sequence_errors(clock(200), edges, [10] * 6, 0.0) == 2


def test_sequence_ratio_ignores_start_up():
    edges = np.concatenate(([5e-12, 300e-12], divided(10, 200)[1:]))
    assert mmd.sequence_errors(clock(200), edges, [10] * 6, 0.9e-9) == 0
    assert mmd.sequence_errors(clock(200), edges, [10] * 6, 0.0) > 0


def test_sequence_ratio_dead_or_short_output():
    assert mmd.sequence_errors(clock(200), [], [10] * 6, 0.0) == 6
    assert mmd.sequence_errors(clock(200), divided(10, 30), [10] * 6, 0.0) == 4


def test_sequence_ratio_garbled_input():
    with pytest.raises(ValueError):
        mmd.sequence_errors([0.0, np.nan, 2e-10], divided(10, 200), [10] * 6, 0.0)
    with pytest.raises(ValueError):
        mmd.sequence_errors(clock(200), divided(10, 200), [], 0.0)
    with pytest.raises(ValueError):
        mmd.sequence_errors(clock(200), ["x", 1e-9], [10] * 6, 0.0)


def half_periods(cycles, period=1e-9):
    return np.arange(1, 2 * cycles) * period / 2


def test_droop_known_answer():
    t, v = node([(0.05, 0.0)] * 5)
    droop = mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12)
    assert droop == pytest.approx(0.05, abs=0.004)


def test_droop_clean_edges_are_not_droop():
    t, v = node([(0.0, 0.0)] * 5)
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12) < 1e-3


@pytest.mark.parametrize("plateaus, expected", [
    ([(0.03, 0.08)] * 5, 0.08),
    ([(0.08, 0.03)] * 5, 0.08),
    ([(0.02, 0.0), (0.02, 0.0), (0.06, 0.0), (0.02, 0.0), (0.02, 0.0)], 0.06),
])
def test_droop_picks_the_worst_either_way(plateaus, expected):
    t, v = node(plateaus)
    droop = mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12)
    assert droop == pytest.approx(expected, abs=0.004)


def test_droop_ignores_a_spike_that_decays():
    t, v = node([(0.0, 0.0)] * 5)
    spike = (t > 2.2e-9) & (t < 2.23e-9)
    v[spike] -= 0.2
    clock = np.arange(1, 50) * 100e-12
    assert mmd.held_droop(t, v, 0.7, clock, 1e-9, t[-1], 12e-12) < 1e-3


def test_droop_counts_a_level_that_stays_shared_off():
    t, v = node([(0.0, 0.0)] * 5)
    v[(t > 2.6e-9) & (t < 2.995e-9)] += 0.23
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12) == pytest.approx(0.23, abs=0.004)


def test_droop_reads_a_dip_at_the_cell_clock():
    t, v = node([(0.0, 0.0)] * 5)
    v[(t > 2.1e-9) & (t < 2.3e-9)] -= 0.05
    with_edge = np.sort(np.concatenate((half_periods(5), [2.25e-9])))
    assert mmd.held_droop(t, v, 0.7, with_edge, 1e-9, t[-1], 12e-12) == pytest.approx(0.05, abs=0.004)
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12) < 1e-3


def test_droop_skips_the_settling_of_its_own_edge():
    t, v = node([(0.0, 0.0)] * 5)
    v[(t > 2.012e-9) & (t < 2.02e-9)] -= 0.1
    clock = np.sort(np.concatenate((half_periods(5), [2.025e-9])))
    assert mmd.held_droop(t, v, 0.7, clock, 1e-9, t[-1], 25e-12) < 1e-3


def test_droop_skips_a_reading_on_its_own_coming_edge():
    t, v = node([(0.0, 0.0)] * 5, edge=40e-12)
    assert np.interp(2.49e-9, t, v) == pytest.approx(0.7 * 0.75, abs=0.01)
    clock = np.sort(np.concatenate((half_periods(5), half_periods(5) + 15e-12)))
    assert mmd.held_droop(t, v, 0.7, clock, 1e-9, t[-1], 25e-12) < 1e-3


def test_droop_only_between_start_and_stop():
    t, v = node([(0.0, 0.0), (0.0, 0.0), (0.06, 0.0), (0.0, 0.0), (0.0, 0.0)])
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 3e-9, t[-1], 12e-12) < 1e-3
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 0.0, 2e-9, 12e-12) < 1e-3
    assert mmd.held_droop(t, v, 0.7, half_periods(5), 0.0, t[-1], 12e-12) == pytest.approx(0.06, abs=0.004)


def test_droop_fails_on_stuck_or_garbled_node():
    t = np.linspace(0.0, 5e-9, 1000)
    with pytest.raises(ValueError):
        mmd.held_droop(t, np.full_like(t, 0.7), 0.7, half_periods(5), 0.0, t[-1], 25e-12)
    t, v = node([(0.05, 0.0)] * 5)
    with pytest.raises(ValueError):
        mmd.held_droop(t, v, 0.7, [], 1e-9, t[-1], 12e-12)
    v[100] = np.nan
    with pytest.raises(ValueError):
        mmd.held_droop(t, v, 0.7, half_periods(5), 1e-9, t[-1], 12e-12)
    with pytest.raises(ValueError):
        mmd.held_droop(t, v[:-5], 0.7, half_periods(5), 1e-9, t[-1], 12e-12)


def test_sequence_exact_and_swapped():
    edges = np.concatenate(([0.0], np.cumsum([10, 12, 11]))) * PERIOD + 30e-12
    assert mmd.sequence_errors(clock(60), edges, [10, 12, 11], 0.0) == 0
    assert mmd.sequence_errors(clock(60), edges, [12, 10, 11], 0.0) == 2
    assert mmd.sequence_errors(clock(60), edges, [10, 11, 12], 0.0) == 2


def test_sequence_missing_periods_are_errors():
    edges = np.array([0, 10, 22]) * PERIOD + 30e-12
    assert mmd.sequence_errors(clock(60), edges, [10, 12, 11], 0.0) == 1
    assert mmd.sequence_errors(clock(60), edges[:1], [10, 12, 11], 0.0) == 3
    with pytest.raises(ValueError):
        mmd.sequence_errors(clock(60), edges, [], 0.0)


def test_tap_errors_count_a_missing_or_extra_cnt_edge():
    fb = [30e-12, 1630e-12]
    tap = np.arange(0, 16, 4) * PERIOD + 40e-12
    assert mmd.tap_errors(clock(40), tap, *fb, 16) == 0
    assert mmd.tap_errors(clock(40), np.delete(tap, 0), *fb, 16) == 1
    assert mmd.tap_errors(clock(40), np.delete(tap, 2), *fb, 16) == 2
    assert mmd.tap_errors(clock(40), np.arange(0, 16, 2) * PERIOD + 40e-12, *fb, 16) == 11


# figures from canned records

CASES = Path(__file__).resolve().parent / "cases"


def canned(folder, name):
    """Copy a canned record into folder without its first line, which names its generator."""
    lines = (CASES / f"mmd_{name}.txt").read_text().splitlines()
    assert lines[0].startswith("* generated by")
    (folder / f"{name}.txt").write_text("\n".join(lines[1:]) + "\n")
    return f"{name}.txt"


def item(folder, name, n, frequency, windows):
    return {"name": name, "n": n, "sequence": [n] * windows, "frequency": frequency,
            "file": canned(folder, name)}


@pytest.fixture
def runs(tmp_path):
    return {
        "exact": item(tmp_path, "exact_n12", 12, 9e9, 3),
        "double": item(tmp_path, "double_n13", 13, 3.25e9, 2),
        "gap": item(tmp_path, "cnt_gap_n16", 16, 4e9, 2),
    }


def test_counts_exact_record(tmp_path, runs):
    assert mmd.count_figures(tmp_path, [runs["exact"]], 0.7) == (0, 0)


def test_counts_a_factor_of_two(tmp_path, runs):
    assert mmd.count_figures(tmp_path, [runs["double"]], 0.7) == (2, 0)


def test_counts_a_missing_cnt_pulse(tmp_path, runs):
    assert mmd.count_figures(tmp_path, [runs["gap"]], 0.7) == (0, 1)


def test_counts_add_up_in_either_order(tmp_path, runs):
    ordered = [runs["exact"], runs["double"], runs["gap"]]
    assert mmd.count_figures(tmp_path, ordered, 0.7) == (2, 1)
    assert mmd.count_figures(tmp_path, ordered[::-1], 0.7) == (2, 1)


def test_counts_wrong_ratio_is_an_error(tmp_path, runs):
    wrong = dict(runs["exact"], sequence=[11] * 3)
    count, _ = mmd.count_figures(tmp_path, [wrong], 0.7)
    assert count == 3


@pytest.mark.parametrize("sequence, expected", [
    ([12, 13], (0, 0)),
    ([13, 12], (2, 1)),
    ([12, 13, 12], (1, 3)),
])
def test_counts_follow_the_sequence_of_a_chain(tmp_path, sequence, expected):
    chain = dict(item(tmp_path, "chain_n12_n13", 12, 9e9, 1), sequence=sequence)
    assert mmd.count_figures(tmp_path, [chain], 0.7) == expected


def test_counts_fail_on_missing_or_garbled_record(tmp_path, runs):
    with pytest.raises(ValueError):
        mmd.count_figures(tmp_path, [dict(runs["exact"], file="none.txt")], 0.7)
    path = tmp_path / runs["exact"]["file"]
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        mmd.count_figures(tmp_path, [runs["exact"]], 0.7)


def test_counts_fail_without_the_cnt_column(tmp_path, runs):
    path = tmp_path / runs["gap"]["file"]
    rows = [line.split()[:3] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(ValueError):
        mmd.count_figures(tmp_path, [runs["gap"]], 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_droop_worst_over_runs_and_nodes(tmp_path, monkeypatch, order):
    monkeypatch.setattr(mmd, "DROOP_VECTORS", ["v(xdut.xcell0.q_pre)", "v(xdut.xcell3.m)"])
    droop = [item(tmp_path, "droop_small_n10", 10, 10e9, 2),
             item(tmp_path, "droop_large_n10", 10, 10e9, 2)][::order]
    assert mmd.droop_figure(tmp_path, droop, 0.7) == pytest.approx(100 * 0.045 / 0.7, abs=0.05)


def test_droop_fails_without_a_cell_clock(tmp_path, monkeypatch):
    monkeypatch.setattr(mmd, "DROOP_VECTORS", ["v(xdut.xcell0.q_pre)", "v(xdut.xcell3.m)"])
    droop = [item(tmp_path, "droop_small_n10", 10, 10e9, 2)]
    path = tmp_path / droop[0]["file"]
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index("v(xdut.co2)")
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(ValueError):
        mmd.droop_figure(tmp_path, droop, 0.7)


def test_droop_fails_on_a_missing_node(tmp_path, monkeypatch):
    monkeypatch.setattr(mmd, "DROOP_VECTORS", ["v(xdut.xcell0.q_pre)", "v(xdut.xcell2.q)"])
    droop = [item(tmp_path, "droop_small_n10", 10, 10e9, 2)]
    with pytest.raises(ValueError):
        mmd.droop_figure(tmp_path, droop, 0.7)


def test_plan_counts_every_ratio_at_both_rates():
    top, reference = mmd.plan(9e9)
    assert sorted(top["sequence"]) == list(range(10, 21))
    assert top["frequency"] == 9e9
    assert [run["sequence"] for run in reference] == [[n] for n in range(10, 21)]
    assert [run["frequency"] for run in reference] == [n * 250e6 for n in range(10, 21)]
    assert len({run["file"] for run in [top] + reference}) == 12
    assert all(run["step"] == pytest.approx(3e-12) for run in reference)
    assert top["step"] == pytest.approx(1 / 9e9 / 50)


def test_records_hold_the_first_whole_period():
    for n in range(10, 21):
        cycles = mmd.record_cycles(n, True)
        assert cycles >= mmd.first_trigger(n) + n + 2
        assert cycles >= (3.5 * n if n == 15 else 2 * n)
        assert mmd.record_cycles(n, False) == 2 * n + 2
    assert mmd.first_trigger(16) == 14
    assert mmd.first_trigger(17) == 14


def test_chain_leaves_the_fourth_cell_out_only_once():
    ext = [mmd.code(n)[1] for n in mmd.CHAIN]
    assert ext == sorted(ext)


def test_chain_moves_the_program_at_each_period_end():
    top, _ = mmd.plan(10e9)
    period = 1e-10
    times = [time for time, _ in top["program"][1:]]
    expected = mmd.DELAY + (14 + np.cumsum(mmd.CHAIN[:-1])) * period
    assert times == pytest.approx(expected)
    assert [n for _, n in top["program"]] == list(mmd.CHAIN)
    assert top["stop"] == pytest.approx(mmd.DELAY + (14 + sum(mmd.CHAIN) + 2) * period)


def pwl_levels(line):
    values = line[line.index("pwl(") + 4:-1].split()
    return [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]


def test_program_sources_step_every_bit():
    program = [(0.0, 16), (1e-9, 17), (2e-9, 10)]
    lines = mmd.program_sources(program)
    assert [line.split()[0] for line in lines] == ["Vp0", "Vp1", "Vp2", "Vp3", "Vext"]
    p0 = pwl_levels(lines[0])
    assert [level for _, level in p0] == ["{vdd*0}", "{vdd*0}", "{vdd*1}", "{vdd*1}", "{vdd*0}"]
    assert [time for time, _ in p0] == pytest.approx([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9])
    assert [level for _, level in pwl_levels(lines[1])][-1] == "{vdd*1}"
    assert [level for _, level in pwl_levels(lines[4])] == ["{vdd*0}"] * 4 + ["{vdd*1}"]
    assert mmd.program_sources(None)[0] == "Vp0 p0_source 0 {vdd*p0v}"


def test_deck_refuses_mixed_program_sources(tmp_path):
    top, reference = mmd.plan(9e9)
    with pytest.raises(ValueError):
        mmd.write_deck(tmp_path / "deck.sp", "header", "cells", [top, reference[0]])


def test_split_keeps_every_run_once():
    _, reference = mmd.plan(9e9)
    decks = mmd.split(reference)
    names = sorted(run["name"] for deck in decks for run in deck)
    assert names == sorted(run["name"] for run in reference)
    steps = [mmd.steps(deck) for deck in decks]
    assert max(steps) < 1.2 * min(steps)


def test_ring_top_follows_the_crossing():
    assert mmd.ring_top_ghz("ss_hot", 125.0, 0.665)[0] == pytest.approx(6.286)
    assert mmd.ring_top_ghz("ss_hot", -40.0, 0.665)[0] == pytest.approx(7.426)
    assert mmd.ring_top_ghz("ff_cold", 125.0, 0.665)[0] == pytest.approx(7.982)
    assert mmd.ring_top_ghz("ff_cold", -40.0, 0.735)[0] == pytest.approx(10.222)


def test_ring_top_unknown_fails():
    with pytest.raises(SystemExit):
        mmd.ring_top_ghz("ss_hot", 25.0, 0.665)
    with pytest.raises(SystemExit):
        mmd.ring_top_ghz("nokit", 25.0, 0.7)
