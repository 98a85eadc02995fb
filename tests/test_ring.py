import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import plot_ring  # noqa: E402
import ring  # noqa: E402
import ringtable  # noqa: E402
import tables  # noqa: E402
import waveforms  # noqa: E402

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


def sine_record(frequencies, holds, tau=50e-12, levels=None, step=0.5e-12, amplitude=0.6):
    """A tap difference whose frequency follows a first-order vctrl staircase."""
    levels = levels if levels is not None else [0.15 + 0.1 * index for index in range(len(holds))]
    edges = np.concatenate(([0.0], np.cumsum(holds)))
    time = np.arange(0.0, edges[-1], step)
    vctrl = np.full_like(time, levels[0])
    frequency = np.full_like(time, frequencies[0])
    for index in range(1, len(holds)):
        after = time >= edges[index]
        settle = 1 - np.exp(-(time[after] - edges[index]) / tau)
        vctrl[after] = levels[index - 1] + (levels[index] - levels[index - 1]) * settle
        frequency[after] = (frequencies[index - 1]
                            + (frequencies[index] - frequencies[index - 1]) * settle)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1]) * step))
    return time, amplitude * np.sin(phase + 0.3), vctrl, edges, levels


def test_step_frequency_known_answer():
    frequencies = [2.0e9, 3.0e9, 2.5e9]
    time, vdiff, vctrl, edges, levels = sine_record(frequencies, [2e-9, 2e-9, 2e-9])
    for index, expected in enumerate(frequencies):
        measured = ringtable.step_frequency(time, vdiff, vctrl, edges[index], edges[index + 1],
                                            levels[index], 1e-3)
        assert measured == pytest.approx(expected, rel=1e-4)
    two = ringtable.step_frequency(time, vdiff, vctrl, edges[1], edges[2], levels[1], 1e-3, 2)
    assert two == pytest.approx(3.0e9, rel=1e-4)


def test_step_frequency_rejects_an_unsettled_step():
    # vctrl settles with 1 ns against a hold of 1 ns
    time, vdiff, vctrl, edges, levels = sine_record([2e9, 3e9], [1e-9, 1e-9], tau=1e-9)
    with pytest.raises(ValueError, match="off"):
        ringtable.step_frequency(time, vdiff, vctrl, edges[1], edges[2], levels[1], 1e-3)


@pytest.mark.parametrize("case", ["short", "nan", "length", "empty"])
def test_step_frequency_garbled_input_fails(case):
    time, vdiff, vctrl, edges, levels = sine_record([2e9], [2e-9])
    end = edges[1]
    if case == "short":
        end = 0.4e-9
    elif case == "nan":
        vdiff = vdiff.copy()
        vdiff[100] = np.nan
    elif case == "length":
        vctrl = vctrl[:-1]
    else:
        end = 0.0
    with pytest.raises(ValueError):
        ringtable.step_frequency(time, vdiff, vctrl, 0.0, end, levels[0], 1e-3)


def test_settle_times_known_answer():
    slow, fast = 80e-12, 40e-12
    time = np.arange(0.0, 3e-9, 0.5e-12)
    edges = [0.0, 1e-9, 2e-9, 3e-9]
    levels = [0.15, 0.25, 0.35]
    vctrl = np.full_like(time, levels[0])
    for index, tau in zip((1, 2), (slow, fast)):
        after = time >= edges[index]
        vctrl[after] = levels[index] - 0.1 * np.exp(-(time[after] - edges[index]) / tau)
    settle = ringtable.settle_times(time, vctrl, edges, levels, 1e-3)
    assert settle == pytest.approx([0.0, slow * np.log(100), fast * np.log(100)], abs=1e-12)


def test_settle_times_fail_when_vctrl_never_settles():
    time = np.arange(0.0, 2e-9, 1e-12)
    vctrl = np.where(time < 1e-9, 0.15, 0.20)
    with pytest.raises(ValueError, match="does not settle"):
        ringtable.settle_times(time, vctrl, [0.0, 1e-9, 2e-9], [0.15, 0.25], 1e-3)


@pytest.mark.parametrize("previous, level", [(0.15, 0.25), (0.45, 0.35)])
def test_time_constant_known_answer(previous, level):
    tau = 80e-12
    time = np.arange(0.0, 1e-9, 0.5e-12)
    vctrl = level + (previous - level) * np.exp(-time / tau)
    measured = ringtable.time_constant(time, vctrl, 0.0, 1e-9, level, previous)
    assert measured == pytest.approx(tau, rel=1e-3, abs=0)


def test_time_constant_fails_without_a_step():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        ringtable.time_constant(time, np.full_like(time, 0.25), 0.0, 1e-9, 0.25, 0.15)
    with pytest.raises(ValueError):
        ringtable.time_constant(time, np.full_like(time, 0.25), 0.0, 1e-9, 0.25, 0.25)


def kick_record(runt=False):
    """A ring that sits near zero for 1 ns, then runs at 2 GHz at full swing."""
    time = np.arange(0.0, 4e-9, 0.5e-12)
    quiet = 0.01 * np.sin(2 * np.pi * 9e9 * time)
    running = 0.6 * np.sin(2 * np.pi * 2e9 * (time - 1e-9))
    vdiff = np.where(time < 1e-9, quiet, running)
    if runt:
        # the third cycle turns back at 0.2 V
        cycle = (time > 2.0e-9) & (time < 2.5e-9)
        vdiff[cycle] = np.minimum(vdiff[cycle], 0.2)
    return time, vdiff


def test_start_frequency_counts_from_the_first_full_swing_cycle():
    time, vdiff = kick_record()
    assert ringtable.start_frequency(time, vdiff, 0.7) == pytest.approx(2e9, rel=1e-4)
    # counting from the start of the record takes in unsteady periods
    with pytest.raises(ValueError, match="unsteady"):
        waveforms.frequency(time, vdiff, 0.0, skip=1)


def test_start_frequency_garbled_input_fails():
    time, vdiff = kick_record()
    with pytest.raises(ValueError, match="full-swing"):
        ringtable.start_frequency(time, 0.2 * vdiff, 0.7)
    with pytest.raises(ValueError, match="full-swing"):
        ringtable.start_frequency(*kick_record(runt=True), 0.7)
    with pytest.raises(ValueError):
        ringtable.start_frequency(time[:2000], vdiff[:2000], 0.7)
    broken = vdiff.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        ringtable.start_frequency(time, broken, 0.7)
    with pytest.raises(ValueError):
        ringtable.start_frequency(time, vdiff, -0.7)


def test_slopes_known_answer():
    slope = ringtable.slopes([0.15, 0.25, 0.45], [4.0e9, 4.1e9, 4.7e9])
    assert slope == pytest.approx([1.0e9, 3.0e9])
    with pytest.raises(ValueError):
        ringtable.slopes([0.25, 0.15], [4.0e9, 4.1e9])


def test_staircase_edges_and_levels():
    points, edges = ring.staircase([0.15, 0.25, 0.35], [1e-9, 2e-9, 3e-9])
    assert edges == pytest.approx([0.0, 1e-9, 3e-9, 6e-9], abs=1e-15)
    assert points[0] == (0.0, 0.15)
    assert np.array(points[1:5]) == pytest.approx(np.array(
        [(1e-9, 0.15), (1e-9 + ring.EDGE, 0.25), (3e-9, 0.25), (3e-9 + ring.EDGE, 0.35)]), abs=1e-15)
    # the source holds its last level past the end of the run
    assert np.array(points[-1]) == pytest.approx(np.array((9e-9, 0.35)), abs=1e-15)


def test_deck_takes_the_run_includes_and_controls():
    run = ring.band_run(5, [0.15, 0.55], [1e-9, 1e-9], 3e-12, 0.7)
    text = ring.deck_text("/run/header.spice", "/run/cells.spice", [run], "ring test")
    lines = text.splitlines()
    assert lines[0] == "ring test"
    assert ".include /run/header.spice" in lines and ".include /run/cells.spice" in lines
    assert f".include {ring.RING}" in lines
    assert text.count(".control") == 1 and "ring_tuning.txt" not in text
    assert "alterparam bit0 = 1" in lines and "alterparam bit2 = 1" in lines
    assert "alterparam bit1 = 0" in lines
    assert "wrdata band05.txt v(s_p) v(s_n) v(vctrl)" in lines
    assert lines[-1] == ".end"


def write_table(path, rows, header="band,vctrl_v,frequency_hz"):
    path.write_text("# generated by benches/ring.py at tt (schematic)\n" + header + "\n"
                    + "".join(f"{band},{vctrl},{frequency}\n" for band, vctrl, frequency in rows))


def test_plot_reads_the_bench_table(tmp_path):
    rows = [(band, 0.15 + 0.1 * point, 5e9 - 1e8 * band + 1e8 * point)
            for band in range(32) for point in range(7)]
    write_table(tmp_path / "table.csv", rows)
    curves = plot_ring.read_table(tmp_path / "table.csv")
    assert len(curves) == 32 and len(curves[3]) == 7
    assert curves[3][0] == pytest.approx((0.15, 4.7e9))


@pytest.mark.parametrize("case", ["header", "band", "points", "text"])
def test_plot_rejects_a_garbled_table(tmp_path, case):
    rows = [(band, 0.15 + 0.1 * point, 5e9) for band in range(32) for point in range(7)]
    header = "band,vctrl_v,frequency_hz"
    if case == "header":
        header = "band,vctrl_v,f_ghz"
    elif case == "band":
        rows = [row for row in rows if row[0] != 17]
    elif case == "points":
        rows = [row for row in rows if not (row[0] == 4 and row[1] > 0.2)]
    else:
        rows[9] = (1, 0.25, "fast")
    write_table(tmp_path / "table.csv", rows, header)
    with pytest.raises(ValueError):
        plot_ring.read_table(tmp_path / "table.csv")


# measuring only what the rows need

def ladder_ends(count=32, fast=8.0e9, slow=1.4e9, width=1.25):
    """Window ends of bands whose lower end is linear in period from fast to slow."""
    share = np.arange(count) / (count - 1)
    low = 1 / ((1 - share) / fast + share / slow)
    return {band: (low[band], width * low[band]) for band in range(count)}


def test_counted_bands_known_answer():
    ends = {0: (6.0e9, 7.0e9), 1: (5.2e9, 6.1e9), 2: (4.4e9, 5.3e9), 3: (3.0e9, 3.6e9),
            4: (2.1e9, 2.4e9), 5: (1.6e9, 2.0e9)}
    # bands 2 and 3 reach into 2.5 to 5.0 GHz, so the pairs 1-2, 2-3 and 3-4 count
    assert ringtable.counted_bands(ends) == [1, 2, 3, 4]
    assert ringtable.counted_bands(dict(reversed(list(ends.items())))) == [1, 2, 3, 4]
    assert ringtable.counted_bands({0: (2.6e9, 3.0e9)}) == [0, 1]
    assert ringtable.counted_bands({31: (2.0e9, 2.6e9)}) == [30, 31]
    assert ringtable.counted_bands({5: (5.1e9, 6e9)}) == []


def test_overlap_of_a_subset_matches_the_whole_table():
    ends = ladder_ends()
    low = np.array([ends[band][0] for band in range(32)])
    high = np.array([ends[band][1] for band in range(32)])
    high[9] *= 0.97
    whole = ringtable.overlap_min(low, high)
    counted = ringtable.counted_bands({band: (low[band], high[band]) for band in range(32)})
    assert 0 < counted[0] and counted[-1] < 31
    subset = {band: (low[band], high[band]) for band in [0, *counted, 31]}
    assert ringtable.overlap_of(subset) == pytest.approx(whole)


@pytest.mark.parametrize("case", ["neighbour", "inside", "nan", "flat", "none"])
def test_overlap_of_fails_without_every_counted_band(case):
    ends = ladder_ends()
    counted = ringtable.counted_bands(ends)
    subset = {band: ends[band] for band in counted}
    if case == "neighbour":
        del subset[counted[-1]]
    elif case == "inside":
        del subset[counted[len(counted) // 2]]
    elif case == "nan":
        subset[counted[2]] = (np.nan, 3e9)
    elif case == "flat":
        subset[counted[2]] = (3e9, 3e9)
    else:
        subset = {0: (6e9, 7e9), 1: (5.5e9, 6.5e9)}
    with pytest.raises(ValueError):
        ringtable.overlap_of(subset)


def test_spans_of_bands():
    assert ring.spans([8, 1, 2, 3, 6, 9, 10]) == "1 to 3, 6, 8 to 10"
    assert ring.spans([31]) == "31"


def test_predicted_ends_interpolate_in_period():
    ends = {0: [8.0e9, 10.0e9], ring.BANDS - 1: [2.0e9, 2.5e9]}
    low, high = ring.predicted_ends(ends)
    assert low[0] == pytest.approx(8.0e9) and high[-1] == pytest.approx(2.5e9)
    middle = 1 / (0.5 / 8.0e9 + 0.5 / 2.0e9)
    share = 15 / 31
    assert low[15] == pytest.approx(1 / ((1 - share) / 8.0e9 + share / 2.0e9))
    assert low[15] < middle * 1.1


def test_near_target_takes_the_neighbours():
    ends = ladder_ends()
    low, high = ring.predicted_ends({0: ends[0], 31: ends[31]})
    band = ringtable.band_for(low, high, 5.0e9)
    assert ring.near_target({0: ends[0], 31: ends[31]}) == {band - 1, band, band + 1}
    # a target above every band leaves nothing to run
    assert ring.near_target({0: ends[0], 31: ends[31]}, target=20e9) == set()


class FakeBench(ring.Bench):
    """A bench whose runs give a known tuning curve instead of running ngspice."""

    def __init__(self, folder, frequency):
        super().__init__(folder, "header.spice", "cells.spice", 0.7)
        self.frequency = frequency
        self.ran = []

    def simulate(self, decks):
        for runs in decks.values():
            self.ran += [run for run in runs if "band" in run]

    def curve(self, run):
        return [self.frequency(run["band"], level) for level in run["levels"]]

    def settle(self, run):
        return np.array([0.0] + [0.3e-9] * (len(run["levels"]) - 1))

    def time_constants(self, run):
        return [0.1e-9] * (len(run["levels"]) - 1)


def bowed(band, level):
    # the middle bands run faster than a period linear in the band code
    period = 1 / 8e9 + band / 31 * (1 / 1.4e9 - 1 / 8e9) - 25e-12 * np.sin(np.pi * band / 31)
    return (1 + 0.6 * (level - 0.15)) / period


def test_measure_runs_the_counted_bands_and_their_missed_neighbours(tmp_path):
    bench = FakeBench(tmp_path, bowed)
    levels = ring.levels_for(0.7, 2)
    curves, runs = ring.measure(bench, levels, list(range(32)), reach=True)
    truth = {band: (bowed(band, levels[0]), bowed(band, levels[-1])) for band in range(32)}
    counted = ringtable.counted_bands(truth)
    assert set(counted) | {0, 31} <= set(curves) and len(curves) < 32
    assert ringtable.overlap_of({band: (min(curve), max(curve)) for band, curve in curves.items()}) \
        == pytest.approx(ringtable.overlap_min(*map(np.array, zip(*truth.values()))))
    # the prediction from the end bands alone misses some of them
    low, high = ring.predicted_ends({0: truth[0], 31: truth[31]})
    predicted = ringtable.counted_bands({band: (low[band], high[band]) for band in range(32)})
    assert set(counted) - set(predicted)
    assert len({run["band"] for run in bench.ran}) == len(bench.ran) - 2


def test_measure_runs_every_level_in_the_fine_bands_alone(tmp_path):
    bench = FakeBench(tmp_path, bowed)
    levels = ring.levels_for(0.7, 7)
    curves, runs = ring.measure(bench, levels, list(range(32)), fine=lambda ends: {4, 5, 6})
    assert sorted(curves) == list(range(32))
    every = sorted(band for band, run in runs.items() if len(run["levels"]) == 7)
    assert every == [0, 4, 5, 6, 31]
    assert all(run["levels"] == [levels[0], levels[-1]] for band, run in runs.items()
               if band not in every)
    # the wide step waits for the longest time constant down to 1 mV
    wide = runs[10]
    share = 10 / 31
    period = ring.SWEEP_MARGIN * ((1 - share) / bowed(0, levels[-1]) + share / bowed(31, levels[-1]))
    wait = wide["edges"][2] - wide["edges"][1] - 2 * period
    assert wait == pytest.approx(ring.SETTLE_MARGIN * 0.1e-9 * np.log(0.4 / 1e-3), rel=1e-6)


def test_tuning_table_keeps_every_level_of_the_bands_asked(tmp_path, monkeypatch):
    bench = FakeBench(tmp_path, bowed)
    monkeypatch.setattr(ring, "Bench", lambda *arguments: bench)
    rows = ring.tuning_table(tmp_path, "header.spice", "cells.spice", 0.7, points=3, bands=[3, 9])
    assert [row[0] for row in rows] == [3, 3, 3, 9, 9, 9]
    assert rows[4][1] == pytest.approx(0.35) and rows[4][2] == pytest.approx(bowed(9, 0.35))


def test_staged_table_runs_the_bands_planned_on_one_set_of_end_runs(tmp_path, monkeypatch):
    bench = FakeBench(tmp_path, bowed)
    monkeypatch.setattr(ring, "Bench", lambda *arguments: bench)
    asked = []

    def plan(rows):
        asked.append(sorted({row[0] for row in rows}))
        # coarse bands first, then every level in two of them, and then in two more, one of
        # which is new
        return [({3, 4, 5}, ()), ({3, 4, 5, 6}, {4, 5}), ({3, 4, 5, 6, 7}, {4, 5, 6, 7}),
                ({3, 4, 5, 6, 7}, {4, 5, 6, 7})][len(asked) - 1]

    rows = ring.staged_table(tmp_path, "header.spice", "cells.spice", 0.7, plan)
    levels = ring.levels_for(0.7, 7)
    assert asked == [[0, 31], [0, 3, 4, 5, 31], [0, 3, 4, 5, 6, 31], [0, 3, 4, 5, 6, 7, 31]]
    assert [row[1] for row in rows if row[0] == 4] == levels
    assert [row[1] for row in rows if row[0] == 3] == [levels[0], levels[3], levels[6]]
    assert [row[1] for row in rows if row[0] == 6] == levels
    assert all(frequency == pytest.approx(bowed(band, level)) for band, level, frequency in rows)

    # the end bands run once, and a band wanted at every level runs through all of them at once
    bands = [(run["band"], len(run["levels"])) for run in bench.ran]
    assert bands.count((31, 7)) == 1 and bands.count((0, 7)) == 1
    assert bands.count((4, 3)) == 1 and bands.count((4, 7)) == 1
    assert bands.count((6, 3)) == 1 and bands.count((6, 7)) == 1
    assert (7, 3) not in bands and bands.count((7, 7)) == 1


def test_staged_table_refuses_bad_plans(tmp_path, monkeypatch):
    bench = FakeBench(tmp_path, bowed)
    monkeypatch.setattr(ring, "Bench", lambda *arguments: bench)
    with pytest.raises(ValueError, match="not among"):
        ring.staged_table(tmp_path, "header.spice", "cells.spice", 0.7, lambda rows: ((), ()),
                          coarse=4, points=8)
    with pytest.raises(ValueError, match=r"bands \[32\]"):
        ring.staged_table(tmp_path, "header.spice", "cells.spice", 0.7, lambda rows: ({5, 32}, ()))
    # a plan that always wants another band runs out of passes
    with pytest.raises(ValueError, match="after 6 passes"):
        ring.staged_table(tmp_path, "header.spice", "cells.spice", 0.7,
                          lambda rows: ({len(rows)}, ()))


def test_sparse_table_reads_in_the_logic_tables_and_the_plot(tmp_path):
    levels = ring.levels_for(0.7, 7)
    rows = [(band, level, bowed(band, level)) for band in range(32)
            for level in (levels if band in (0, 4, 31) else [levels[0], levels[-1]])]
    path = tmp_path / "ring_tuning.csv"
    ring.write_table(path, rows, "tt", "bands 1 to 3 and 5 to 30 at the window ends alone")
    assert path.read_text().startswith("# generated by benches/ring.py at tt (schematic), bands")
    assert len(tables.read_source(path, "tt")) == 3 * 7 + 29 * 2
    with pytest.raises(ValueError, match="not at ss_hot"):
        tables.read_source(path, "ss_hot")
    curves = plot_ring.read_table(path)
    assert len(curves[4]) == 7 and len(curves[5]) == 2


@pytest.mark.parametrize("environ, full", [({}, False), ({"RING_FULL_TABLE": "0"}, False),
                                           ({"RING_FULL_TABLE": "1"}, True)])
def test_full_table_from_the_environment(environ, full):
    assert ring.full_table(environ) is full


@pytest.mark.parametrize("value", ["yes", "", "2"])
def test_full_table_rejects_other_values(value):
    with pytest.raises(ValueError):
        ring.full_table({"RING_FULL_TABLE": value})


def test_off_bank_nodes_start_at_their_stage_output():
    text = ring.deck_text("header.spice", "cells.spice", [], "ring test")
    logical = text.replace("\n+", " ")
    starts = {"p1": "{vdd}", "n1": "{vdd*latched}", "p3": "{vdd}", "n3": "{vdd*latched}",
              "n2": "{vdd*(1-latched)}", "n4": "{vdd*(1-latched)}"}
    for output, start in starts.items():
        assert f"v({output})={start}" in logical
        for bit in range(5):
            node = f"v(xring.xstage{output[1]}.bank_{output[0]}{bit})"
            assert f"{node}={start[:-1]}*(1-bit{bit})}}" in logical
    # outputs that start low leave their bank nodes at 0 V, as uic does
    assert "xstage2.bank_p" not in logical and "xstage4.bank_p" not in logical
