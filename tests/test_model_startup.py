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
                          acquisition_zone=(acquisition, acquisition), hold_zone=(hold, hold),
                          helper_gates={"acquisition": {path: GATE for path in ("up", "dn")}})


# offsets past the zone, gated widths and reports, shaped like the measured gate at tt
GATE = [[5e-12, 9e-12, 12e-12, 14e-12, 16e-12, 18e-12, 20e-12],
        [0.0, 0.0, 0.0, 0.0, 11.8e-12, 16e-12, 18.7e-12],
        [False, False, False, False, False, True, True]]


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


def knee(balance, kd, linear):
    """Errors and currents of a detector with its own balance, Kd and linear range."""
    def build(frequency):
        errors = np.unique(np.concatenate((np.linspace(-0.4, 0.4, 9) / frequency,
                                           balance + np.arange(-10, 11) * 1e-12)))
        return errors, -kd * linear * np.tanh((errors - balance) / linear)
    return build


def two_detectors(low=(4.4e-12, 5.87e3), high=(5.8e-12, 8.13e3), linear=1.5e-12):
    corner = canned()
    corner.detector = {2.5e9: knee(*low, linear)(2.5e9), 5e9: knee(*high, linear)(5e9)}
    return corner


def chord(balance, kd, linear, half_width=2e-12):
    return kd * linear * np.tanh(half_width / linear) / half_width


def test_detector_interpolated_in_seconds_about_the_balance_points():
    corner = two_detectors()
    middle = startup.detector_at(corner, 3.75e9)
    kd_low, kd_high = chord(4.4e-12, 5.87e3, 1.5e-12), chord(5.8e-12, 8.13e3, 1.5e-12)
    # halfway in frequency: balance and Kd halfway, not the half slope of a blend in period
    assert middle.balance() == approx(5.1e-12, rel=1e-6)
    assert middle.slope() == approx(0.5 * (kd_low + kd_high), rel=1e-6)
    assert middle.period == approx(1 / 3.75e9)
    quarter = startup.detector_at(corner, 3.125e9)
    assert quarter.balance() == approx(4.75e-12, rel=1e-6)
    assert quarter.slope() == approx(0.75 * kd_low + 0.25 * kd_high, rel=1e-6)


def test_detector_interpolation_in_both_orders_of_slope():
    # the steeper characteristic at the lower frequency, and the balance points swapped
    corner = two_detectors(low=(6.0e-12, 9e3), high=(3.0e-12, 4e3))
    middle = startup.detector_at(corner, 3.75e9)
    assert middle.balance() == approx(4.5e-12, rel=1e-6)
    assert middle.slope() == approx(0.5 * (chord(0, 9e3, 1.5e-12) + chord(0, 4e3, 1.5e-12)),
                                    rel=1e-6)


def test_detector_at_measured_and_outside_frequencies_keeps_the_measured_one():
    corner = two_detectors()
    for frequency, balance, kd in ((5e9, 5.8e-12, 8.13e3), (2.5e9, 4.4e-12, 5.87e3),
                                   (6e9, 5.8e-12, 8.13e3), (2e9, 4.4e-12, 5.87e3)):
        found = startup.detector_at(corner, frequency)
        assert found.balance() == approx(balance, rel=1e-6)
        assert found.slope() == approx(chord(0, kd, 1.5e-12), rel=1e-6)
        assert found.period == approx(1 / frequency)
    # tails stretched to the period asked for: saturated current kept, zero at half a period
    tail = startup.detector_at(corner, 6e9)
    assert tail(-0.2 / 6e9) == approx(8.13e3 * 1.5e-12, rel=0.01)
    assert abs(tail(0.5 / 6e9)) < 1e-12


def test_detector_check_reports_measured_against_interpolated():
    corner = two_detectors()
    errors, currents = knee(5.1e-12, 0.5 * (5.87e3 + 8.13e3), 1.5e-12)(3.75e9)
    near = np.abs(errors - 5.1e-12) <= 3e-12
    check = startup.detector_check(corner, 3.75e9, errors[near], currents[near])
    assert check["ok"]
    assert check["kd_ratio"] == approx(1.0, rel=1e-3)
    assert check["balance_difference"] == approx(0.0, abs=1e-15)
    # a characteristic of twice the slope, or 2 ps further on, fails the check
    assert not startup.detector_check(corner, 3.75e9, errors[near], 2 * currents[near])["ok"]
    assert not startup.detector_check(corner, 3.75e9, errors[near] + 2e-12, currents[near])["ok"]


def test_trim_ratio_counted_once_at_the_measured_code(tmp_path):
    corner = canned()
    rows = [row for row in startup.bandwidth_rows(corner, base=8, slope=0) if row["n"] == 20]
    band = rows[0]["band"]
    for measured in (8, 13):
        measured_at = startup.with_corner(corner, detector_code=measured)
        params, _ = startup.parameters(measured_at, 20, band, measured)
        assert params.trim == 1.0
        other, _ = startup.parameters(measured_at, 20, band, 4)
        assert other.trim == approx(corner.trim_ratios[4] / corner.trim_ratios[measured])
    startup.with_corner(corner, detector_code=13).save(tmp_path / "corner.json")
    assert startup.Corner.load(tmp_path / "corner.json").detector_code == 13


def test_bandwidth_at_5g0_matches_hand_estimate():
    corner = canned()
    rows = [row for row in startup.bandwidth_rows(corner, base=8, slope=0) if row["n"] == 20]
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


def law_cases(wanted_base, wanted_slope, margin=60.0, poor_margin=None):
    """Cases whose bandwidth is on target at the code of one law, 2^(1/4) a code away."""
    cases = []
    for band in (0, 8, 16, 24, 31):
        wanted = loop.trim_code(band, wanted_base, wanted_slope)
        bandwidth = [startup.BANDWIDTH_TARGET * 2 ** ((code - wanted) / 4) for code in range(16)]
        margins = [margin] * 16
        if poor_margin is not None:
            margins[wanted] = poor_margin
        cases.append({"band": band, "bandwidth": bandwidth, "phase_margin": margins})
    return cases


def test_best_trim_known_answer():
    fit = startup.best_trim(law_cases(8, 4))
    assert (fit.base, fit.slope) == (8, 4)
    assert fit.meets
    assert fit.bw_min == approx(startup.BANDWIDTH_TARGET)
    assert fit.bw_max == approx(startup.BANDWIDTH_TARGET)


def two_law_cases(near, far):
    """Bandwidth 1.05 of target at near's codes, 1.3 at far's, 100 MHz at every other code."""
    cases = []
    for band in (0, 8, 16, 24, 31):
        bandwidth = [100e6] * 16
        bandwidth[loop.trim_code(band, *far)] = 1.3 * startup.BANDWIDTH_TARGET
        bandwidth[loop.trim_code(band, *near)] = 1.05 * startup.BANDWIDTH_TARGET
        cases.append({"band": band, "bandwidth": bandwidth, "phase_margin": [60.0] * 16})
    return cases


@pytest.mark.parametrize("near, far", [((5, 2), (10, -3)), ((10, -3), (5, 2))])
def test_best_trim_picks_the_nearer_of_unequal_candidates_in_both_orders(near, far):
    for cases in (two_law_cases(near, far), two_law_cases(near, far)[::-1]):
        fit = startup.best_trim(cases)
        codes = [loop.trim_code(case["band"], fit.base, fit.slope) for case in cases]
        assert codes == [loop.trim_code(case["band"], *near) for case in cases]
        assert fit.bw_max == approx(1.05 * startup.BANDWIDTH_TARGET)
        assert startup.trim_fit(cases, *far).bw_max == approx(1.3 * startup.BANDWIDTH_TARGET)


@pytest.mark.parametrize("good, poor", [((5, 2), (10, -3)), ((10, -3), (5, 2))])
def test_best_trim_passes_over_a_law_under_the_margin(good, poor):
    # the poor law is exactly on target but leaves 45 deg; the good one is a code off
    cases = law_cases(*poor, poor_margin=45.0)
    fit = startup.best_trim(cases)
    assert (fit.base, fit.slope) != poor
    assert fit.meets and fit.pm_min >= 50
    assert startup.trim_fit(cases, *poor).worst_log == approx(0.0, abs=1e-9)
    assert not startup.trim_fit(cases, *poor).meets


def test_best_trim_reports_when_nothing_meets():
    cases = law_cases(8, 0, margin=40.0)
    fit = startup.best_trim(cases)
    assert not fit.meets
    assert (fit.base, fit.slope) == (8, 0)


@pytest.mark.parametrize("garbled", [
    [],
    [{"band": 3, "bandwidth": [1e7] * 15, "phase_margin": [60.0] * 16}],
    [{"band": 3, "bandwidth": [1e7] * 16}],
    [{"band": "x", "bandwidth": [1e7] * 16, "phase_margin": [60.0] * 16}],
    [{"band": 3, "bandwidth": ["fast"] * 16, "phase_margin": [60.0] * 16}],
    [(3, [1e7] * 16)],
])
def test_best_trim_fails_on_garbled_cases(garbled):
    with pytest.raises(ValueError):
        startup.best_trim(garbled)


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


def test_helper_gates_survive_a_round_trip(tmp_path):
    corner = canned()
    corner.save(tmp_path / "corner.json")
    again = startup.helper(startup.Corner.load(tmp_path / "corner.json"))
    assert again.gates["acquisition"][0].report_width == approx(13.9e-12)
    assert again.gates["acquisition"][1].width(15e-12) == approx(5.9e-12)
    # the hold zone passes every pulse past its edge
    assert "hold" not in again.gates


@pytest.mark.parametrize("gates", [{}, {"hold": {"up": GATE, "dn": GATE}},
                                   {"acquisition": {"up": GATE}}])
def test_a_corner_without_measured_gates_has_no_helper(gates):
    with pytest.raises(ValueError):
        startup.helper(startup.with_corner(canned(), helper_gates=gates))
