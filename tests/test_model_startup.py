import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, search, startup  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


def canned(width=0.11, kd5=3.75e3, kd25=2.5e3, hold=500e-12, acquisition=70e-12):
    # 32 bands from 7.4 GHz down by 0.9512 a band, S-shaped fine tuning like the measured band 4
    rows = []
    for band in range(32):
        centre = 7.4e9 * 0.9512 ** band
        for vctrl in np.linspace(0.15, 0.55, 7):
            rows.append((band, float(vctrl),
                         float(centre * (1 + width * np.tanh((vctrl - 0.36) / 0.11)))))
    detector = {}
    for frequency, kd in ((2.5e9, kd25), (5e9, kd5)):
        errors = np.linspace(-0.45 / frequency, 0.45 / frequency, 31)
        detector[frequency] = (errors, -kd * 20e-12 * np.tanh(errors / 20e-12))
    return startup.Corner(name="canned", vdd=0.7, temperature=25.0, tuning_rows=rows,
                          detector=detector, trim_ratios=list(np.linspace(0.4, 1.6, 16)),
                          helper_up=20e-6, helper_dn=20e-6,
                          acquisition_zone=(acquisition, acquisition), hold_zone=(hold, hold))


def test_corner_round_trip(tmp_path):
    corner = canned()
    corner.save(tmp_path / "corner.json")
    again = startup.Corner.load(tmp_path / "corner.json")
    assert again.tuning.frequency(5, 0.3) == approx(corner.tuning.frequency(5, 0.3))
    assert again.hold_zone == corner.hold_zone
    assert startup.detector_at(again, 5e9).slope() == approx(
        startup.detector_at(corner, 5e9).slope())


def test_corner_needs_sixteen_trim_ratios():
    corner = canned()
    with pytest.raises(ValueError):
        startup.with_corner(corner, trim_ratios=[1.0] * 15)


def test_detector_blend_between_frequencies():
    corner = canned()
    five = startup.detector_at(corner, 5e9).slope()
    two = startup.detector_at(corner, 2.5e9).slope()
    middle = startup.detector_at(corner, 3.75e9).slope()
    assert five > two
    assert two < middle < five
    # blending at equal fractions of the period keeps the current, not the slope, in the middle
    assert middle == approx(0.5 * (five * 4 / 3 + two * 2 / 3), rel=0.05)


def test_bandwidth_at_5g0_matches_hand_estimate():
    corner = canned()
    rows = [row for row in startup.bandwidth_rows(corner) if row["n"] == 20]
    assert rows
    for row in rows:
        estimate = row["kd"] * loop.R1 * row["kvco"] / 5e9 / (2 * np.pi)
        assert row["bandwidth"] == approx(estimate, rel=0.15)
        assert row["phase_margin"] > 60


def test_trim_code_moves_bandwidth():
    corner = canned()
    low = startup.bandwidth_rows(corner, base=4, slope=0)
    high = startup.bandwidth_rows(corner, base=12, slope=0)
    for a, b in zip(low, high):
        assert b["bandwidth"] > 1.5 * a["bandwidth"]


def test_search_on_canned_corner_has_no_miss():
    rows = startup.search_cases(canned(), shifts=[-0.03, 0.0, 0.03])
    assert not any(row["miss"] for row in rows)
    assert not any(row["cal_err"] for row in rows)


def test_search_misses_when_fine_range_is_short():
    # +-2 % of fine range against 5 % band steps: the default reach keeps bands that cannot reach
    rows = startup.search_cases(canned(width=0.02), shifts=[0.0, 0.02])
    assert any(row["miss"] for row in rows)
    # a reach inside the fine range turns them into honest CAL_ERR
    strict = startup.search_cases(canned(width=0.02), reach_q8=2, shifts=[0.0, 0.02])
    assert not any(row["miss"] and not row["cal_err"] for row in strict)


def test_best_trim_known_answer():
    # bandwidth 11.3 MHz * 2^((code - wanted) / 4), wanted = 8 + (band - 16) / 2
    cases = []
    for band in (0, 8, 16, 24, 31):
        wanted = 8 + (band - 16) / 2
        cases.append((band, [startup.BANDWIDTH_TARGET * 2 ** ((code - wanted) / 4)
                             for code in range(16)]))
    base, slope, worst = startup.best_trim(cases)
    assert (base, slope) == (8, 4)
    assert worst < startup.BANDWIDTH_TARGET * 2 ** (0.5 / 4) * 1.001


def test_start_up_locks_and_hands_over():
    outcomes = startup.start_up(canned(), 20, paths=4, phases=2, cycles=700)
    assert outcomes
    for outcome in outcomes:
        assert outcome["lock_time"] < 3e-6
        assert outcome["lock_time"] > (search.PRESET_CYCLES + 300) / search.F_REF
        assert outcome["handover_failures"] == 0
        assert outcome["wrong_harmonic"] == 0


def test_start_up_sees_narrow_hold_zone():
    # hold zone barely above the acquisition zone: the detector's pull leaves it
    outcomes = startup.start_up(canned(hold=120e-12), 10, paths=6, phases=2, cycles=700)
    assert sum(outcome["handover_failures"] for outcome in outcomes) > 0


def test_harmonic_starts_pulled_back():
    held, total = startup.harmonic_starts(canned(), 20, paths=2, cycles=500)
    assert total > 0
    assert held == 0
