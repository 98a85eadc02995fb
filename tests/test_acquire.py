import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import acquire  # noqa: E402

T = acquire.T_REF
REF = 10e-9 + np.arange(80) * T
Q = acquire.QUIET_CYCLES


def test_reports_fall_in_the_cycle_centred_on_their_ref_edge():
    # a report 0.3 ns before cycle 2's edge and one 1.9 ns after cycle 5's
    reported = acquire.reported_cycles(REF[:8], [REF[2] - 0.3e-9, REF[5] + 1.9e-9])
    assert np.flatnonzero(reported).tolist() == [2, 5]
    assert not acquire.reported_cycles(REF[:8], []).any()


def test_reports_need_a_reference_edge():
    with pytest.raises(ValueError):
        acquire.reported_cycles([], [REF[0]])
    with pytest.raises(ValueError):
        acquire.reported_cycles(REF[:4], [np.nan])


def test_longest_and_first_quiet_runs():
    flags = [True] * 3 + [False] * 5 + [True] + [False] * 17 + [True]
    assert acquire.longest_quiet(flags) == 17
    assert acquire.first_quiet(flags, 16) == 3 + 5 + 1 + 16 - 1
    # the longer run first, then a shorter one
    assert acquire.longest_quiet(flags[::-1]) == 17
    assert acquire.first_quiet([False] * 15 + [True] + [False] * 15, 16) == -1
    assert acquire.longest_quiet([True] * 4) == 0
    # the logic's own count by default
    assert acquire.first_quiet([False] * Q) == Q - 1
    assert acquire.first_quiet([False] * (Q - 1)) == -1


def test_offsets_take_the_nearest_divider_edge_with_its_sign():
    fb = np.concatenate((REF[:6] - 70e-12, [REF[5] + T + 30e-12]))
    found = acquire.offsets(REF[:7], fb)
    assert found[:6] * 1e12 == pytest.approx([-70] * 6)
    assert found[6] * 1e12 == pytest.approx(30)
    with pytest.raises(ValueError):
        acquire.offsets(REF[:3], [REF[0]])


def square(t, edges, vdd, width):
    high = np.zeros_like(t)
    for edge in edges:
        high[(t >= edge) & (t < edge + width)] = vdd
    return high


def wave(report_cycles, lead=70e-12, vdd=0.7):
    t = np.arange(0, REF[-1] + T, 5e-12)
    reports = REF[report_cycles] + 100e-12
    return {"time": t, "ref": square(t, REF, vdd, T / 2), "fb": square(t, REF - lead, vdd, T / 2),
            "upd": np.zeros_like(t), "dnd": square(t, reports, vdd, 110e-12),
            "vctrl": np.full_like(t, 0.277), "zero": np.full_like(t, 0.2772)}


def test_judge_reads_the_settled_window():
    stop = REF[-1] + T
    window = Q + 8
    # reports in every cycle but two quiet stretches, the last Q + 4 cycles long
    quiet_from = REF.size - Q - 4
    cycles = [index for index in range(REF.size) if not (5 <= index < 12 or index >= quiet_from)]
    result = acquire.judge(wave(cycles), 0.7, REF[0] - T / 2, stop, window)
    assert result["quiet"] == Q + 4
    assert result["reports"] == 4
    assert result["cycles"] == window
    handover = quiet_from + Q - 1
    assert result["handover_us"] == pytest.approx((REF[handover] + T / 2 - REF[0] + T / 2) * 1e6,
                                                  abs=1e-5)
    assert result["offset_ps"] == pytest.approx(-70, abs=2.5)
    assert result["c1_mv"] == pytest.approx(0.2)


def test_judge_sees_a_report_in_every_cycle():
    stop = REF[-1] + T
    result = acquire.judge(wave(list(range(REF.size))), 0.7, REF[0] - T / 2, stop, Q)
    assert result["quiet"] == 0
    assert result["handover_us"] == np.inf


def test_judge_needs_a_window_as_long_as_the_hand_over():
    with pytest.raises(ValueError):
        acquire.judge(wave([]), 0.7, REF[0] - T / 2, REF[-1] + T, Q - 1)
    with pytest.raises(ValueError):
        acquire.judge(wave([]), 0.7, REF[0] - T / 2, REF[-1] + T, REF.size + 1)


def test_levels_hold_the_logic_s_acquire_bits():
    bits = acquire.levels(15, helper=True, preset=False)
    assert [bits[f"b{i}"] for i in range(5)] == [1, 1, 1, 1, 0]
    assert [bits[f"t{i}"] for i in range(4)] == [1, 1, 1, 1]
    assert (bits["dz0"], bits["dz1"], bits["en_sspd"], bits["en_fll"], bits["pre"]) == (0, 0, 0, 1, 0)
    # N = 10 through the range extension: 8 + 2
    assert [bits[f"p{i}"] for i in range(4)] + [bits["ext"]] == [0, 1, 0, 0, 1]


def band_reader(top):
    """Bands 5 % apart from top at band 0, read without a simulation, and the bands read."""
    calls = []

    def measure(band):
        calls.append(band)
        return top * 0.9512 ** band
    return measure, calls


@pytest.mark.parametrize("top, pair", [(7.4e9, (21, 22)), (9e9, (25, 26)), (3.3e9, (5, 6))])
def test_band_search_brackets_the_target_in_a_few_runs(top, pair):
    measure, calls = band_reader(top)
    fast, slow, found = acquire.bands(measure)
    assert (fast, slow) == pair
    assert found[fast] >= acquire.F_TARGET > found[slow]
    assert len(calls) <= 4


@pytest.mark.parametrize("top", [2.4e9, 40e9])
def test_band_search_fails_when_no_pair_brackets_the_target(top):
    with pytest.raises(ValueError):
        acquire.bands(band_reader(top)[0])


def test_figures_print_the_worst_side_in_either_order(capsys):
    dn = {"quiet": 50, "handover_us": 0.31}
    up = {"quiet": 0, "handover_us": np.inf}
    for results in ({"dn": dn, "up": up}, {"up": up, "dn": dn}):
        acquire.print_figures(results)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert printed["quiet_cycles"] == "0"
        assert float(printed["handover_us"]) == pytest.approx(acquire.ACQUIRE_TIME * 1e6)
        assert float(printed["handover_dn_us"]) == pytest.approx(0.31)
