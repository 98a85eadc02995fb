import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spur  # noqa: E402
import sspd  # noqa: E402
import waveforms as wf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TREF = 4e-9


def uneven_time(start, stop, seed=3):
    """Time points of uneven spacing, as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 3.5e-12, int((stop - start) / 1.5e-12))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ripple_wave(time, amplitudes, drift=0.0, offset=0.35, phase=0.7):
    value = offset + drift * time
    for index, amplitude in enumerate(amplitudes):
        value = value + amplitude * np.cos(2 * np.pi * (index + 1) * time / TREF + phase * index)
    return value


# ripple

def test_harmonics_of_known_ripple_on_drift():
    time = uneven_time(0, 3 * TREF)
    value = ripple_wave(time, [1e-3, 0.0, 0.25e-3], drift=2e4)
    amplitudes = spur.harmonic_amplitudes(time, value, 0.6e-9, TREF, 2, count=4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=2e-3)
    assert amplitudes[1] == pytest.approx(0.0, abs=2e-6)
    assert amplitudes[2] == pytest.approx(0.25e-3, rel=5e-3)
    assert amplitudes[3] == pytest.approx(0.0, abs=2e-6)


def test_drift_alone_leaves_no_ripple():
    time = uneven_time(0, 2 * TREF)
    amplitudes = spur.harmonic_amplitudes(time, 0.2 - 3e4 * time, 0.1e-9, TREF, 1)
    assert np.max(amplitudes) < 1e-9


def test_one_cycle_window_removes_drift():
    time = uneven_time(0, 2 * TREF)
    value = ripple_wave(time, [0.5e-3], drift=-5e4)
    assert spur.harmonic_amplitudes(time, value, 1.3e-9, TREF, 1)[0] == pytest.approx(0.5e-3, rel=2e-3)


@pytest.mark.parametrize("start", [-0.1e-9, 1.5e-9])
def test_window_outside_record_fails(start):
    time = uneven_time(0, 2 * TREF)
    with pytest.raises(ValueError):
        spur.harmonic_amplitudes(time, ripple_wave(time, [1e-3]), start, TREF, 2)


def test_garbled_ripple_fails():
    time = uneven_time(0, 2 * TREF)
    value = ripple_wave(time, [1e-3])
    value[100] = np.nan
    with pytest.raises(ValueError):
        spur.harmonic_amplitudes(time, value, 0.0, TREF, 1)


REF_DELAY = 0.1e-9


def test_ripple_starts_after_the_settling_cycle():
    time = uneven_time(0, REF_DELAY + 2.2 * TREF)
    ref = np.where(np.mod(time - REF_DELAY, TREF) < TREF / 2, 0.7, 0.0)
    ref[time < REF_DELAY] = 0.0
    first = time < REF_DELAY + TREF - spur.LEAD - 0.05e-9
    vctrl = ripple_wave(time, [0.4e-3, 0.1e-3], drift=1e4)
    vctrl[first] += 5e-3
    amplitudes, drift = spur.ripple({"time": time, "v(ref)": ref, "v(vctrl)": vctrl}, 0.7)
    assert amplitudes[0] == pytest.approx(0.4e-3, rel=5e-3)
    assert amplitudes[1] == pytest.approx(0.1e-3, rel=2e-2)
    assert drift == pytest.approx(1e4, rel=1e-3)


def test_ripple_needs_reference_edges():
    time = uneven_time(0, 2 * TREF)
    with pytest.raises(ValueError):
        spur.ripple({"time": time, "v(ref)": np.zeros_like(time),
                     "v(vctrl)": ripple_wave(time, [1e-3])}, 0.7)


# spur arithmetic

def test_spur_of_known_ripple():
    # 1 GHz/V and 1 mV at 250 MHz deviate the ring by 1 MHz, beta / 2 = 2e-3
    assert spur.spur_dbc(1e9, 1e-3, 1) == pytest.approx(20 * np.log10(2e-3), abs=1e-9)
    assert spur.spur_dbc(1e9, 1e-3, 2) == pytest.approx(20 * np.log10(1e-3), abs=1e-9)


def test_spur_from_sinusoid_and_drift():
    time = uneven_time(0, 3 * TREF)
    value = ripple_wave(time, [2e-3, 0.0, 1.5e-3], drift=-1e4)
    amplitudes = spur.harmonic_amplitudes(time, value, 0.5e-9, TREF, 2, count=5)
    spurs, (worst, harmonic) = spur.case_spurs(2e9, amplitudes)
    assert harmonic == 1
    assert worst == pytest.approx(20 * np.log10(2e9 * 2e-3 / (2 * 250e6)), abs=0.02)
    assert spurs[2] == pytest.approx(20 * np.log10(2e9 * 1.5e-3 / (2 * 3 * 250e6)), abs=0.05)


@pytest.mark.parametrize("amplitudes, harmonic", [([1e-3, 2.5e-3, 1e-4], 2), ([2.5e-3, 1e-3, 1e-4], 1)])
def test_worst_harmonic_either_order(amplitudes, harmonic):
    assert spur.case_spurs(1e9, amplitudes)[1][1] == harmonic


@pytest.mark.parametrize("bad", [(0.0, 1e-3, 1), (1e9, 0.0, 1), (1e9, 1e-3, 0), (np.nan, 1e-3, 1)])
def test_spur_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        spur.spur_dbc(*bad)


def test_worst_case_either_order():
    low = {"name": "2.5 GHz at 0.150 V", "spur_dbc": -70.0}
    high = {"name": "5.0 GHz at 0.550 V", "spur_dbc": -60.0}
    assert spur.worst_case([low, high]) is high
    assert spur.worst_case([high, low]) is high


@pytest.mark.parametrize("cases", [[], [{"name": "x", "spur_dbc": np.nan}], [{"name": "y"}]])
def test_worst_case_fails_without_figures(cases):
    with pytest.raises(ValueError):
        spur.worst_case(cases)


# balance and ring gain

@pytest.mark.parametrize("offsets", [[0.0, -6e-12, 10e-12], [10e-12, 0.0, -6e-12]])
def test_zero_offset_of_linear_current(offsets):
    offsets = np.array(offsets)
    currents = 3e-9 / 1e-12 * (offsets - (-2e-12))
    assert spur.zero_offset(offsets, currents) == pytest.approx(-2e-12, abs=1e-16)


def test_zero_offset_rejects_wrong_sign():
    with pytest.raises(ValueError):
        spur.zero_offset([0.0, -6e-12], [-10e-9, 10e-9])


def test_gain_between_two_levels():
    frequency, gain = spur.gain_at([0.12, 0.18], [4.9e9, 4.99e9])
    assert frequency == pytest.approx(4.945e9)
    assert gain == pytest.approx(1.5e9)


@pytest.mark.parametrize("levels, frequencies", [
    ([0.12, 0.18], [4.99e9, 4.9e9]),
    ([0.18, 0.12], [4.99e9, 4.9e9]),
    ([0.12, 0.15, 0.18], [4.9e9, 4.93e9, 4.99e9]),
    ([0.12, np.nan], [4.9e9, 4.93e9]),
])
def test_gain_rejects_bad_curve(levels, frequencies):
    with pytest.raises(ValueError):
        spur.gain_at(levels, frequencies)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_error_of_a_falling_current(order):
    # 1.5 nA/ps through zero at 9 ps of requested error
    requested = np.array([0.0, 14e-12])[::order]
    currents = -1.5e3 * (requested - 9e-12)
    assert spur.balance_error(requested, currents) == pytest.approx(9e-12, abs=1e-17)


def test_balance_error_rejects_a_rising_current_and_garbled_input():
    with pytest.raises(ValueError, match="wrong sign"):
        spur.balance_error([0.0, 14e-12], [-5e-9, 5e-9])
    with pytest.raises(ValueError):
        spur.balance_error([0.0, 14e-12], [5e-9, np.nan])
    with pytest.raises(ValueError):
        spur.balance_error([0.0], [5e-9])


def test_held_base_keeps_out_clamped():
    base = spur.held_base(0.7, 0.55)
    assert base["vstart"] == 0.55 and base["release"] > 1e-6 and base["ring_gates"] == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_band_step_of_linear_period(order):
    fast, step = 1 / 8e9, 20e-12
    points = [(3, 1 / (fast + 3 * step)), (19, 1 / (fast + 19 * step))]
    if order:
        points.reverse()
    assert spur.band_step(*points[0], *points[1]) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("bad", [(3, 5e9, 3, 4e9), (3, 4e9, 19, 5e9), (3, 5e9, 19, 0.0),
                                 (3, np.nan, 19, 2.5e9)])
def test_band_step_rejects_bad_bands(bad):
    with pytest.raises(ValueError):
        spur.band_step(*bad)


@pytest.mark.parametrize("band, distance, expected", [
    (10, 0.7, 9), (10, -0.7, 11), (10, 3.4, 7), (10, -2.6, 13), (1, 4.0, 0), (30, -3.0, 31)])
def test_next_band_moves_toward_target(band, distance, expected):
    assert spur.next_band(band, distance) == expected


def test_predicted_band_from_linear_period():
    fast, step = 1 / 8e9, 20e-12
    for band in (0, 7, 19, 31):
        target = 1 / (fast + band * step)
        assert spur.predicted_band(8e9, 1 / (fast + 31 * step), target) == band


def test_band_distance_sign():
    assert spur.band_distance(4.9e9, 5e9, 20e-12) > 0
    assert spur.band_distance(5.1e9, 5e9, 20e-12) < 0


# inputs

def test_garbled_data_file_fails():
    with pytest.raises(ValueError):
        wf.read_wrdata(CASES / "spur_lock_garbled.txt", spur.WAVES)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ValueError):
        wf.read_wrdata(tmp_path / "lock0_0.txt", spur.WAVES)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        spur.environment()


def test_lock_runs_take_the_step_of_the_detector_runs():
    control = spur.lock_control("lock0", {"ref_delay": 1e-9, "code": 8}, 9e-9)
    tran = [line.split() for line in control if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][1]) == pytest.approx(sspd.STEP)
    assert float(tran[0][4]) == pytest.approx(sspd.STEP)
    assert float(tran[0][2]) == pytest.approx(9e-9)
    assert tran[0][-1] != "uic"
    assert "set numdgt=15" in control


# lock placement

RING = 200e-12


def lock_record(offsets, edges=(1.0e-9, 5.0e-9), pulser=0.4e-9, vdd=0.7):
    """Ring tap rising through zero every RING from 0, and a sample offset after each reference edge."""
    time = np.arange(0, edges[-1] + 1e-9, 0.25e-12)
    tap = 0.1 * np.sin(2 * np.pi * time / RING)
    ref = np.zeros_like(time)
    smp = np.zeros_like(time)
    for edge, offset in zip(edges, offsets):
        ref[(time >= edge) & (time < edge + 2e-9)] = vdd
        fall = edge + pulser + offset
        smp[(time >= fall - 30e-12) & (time < fall)] = vdd
    return {"time": time, "v(vp)": 0.35 + tap / 2, "v(vn)": 0.35 - tap / 2, "v(ref)": ref,
            "v(smp)": smp}


@pytest.mark.parametrize("offsets", [(2e-12, -3e-12), (-3e-12, 2e-12)])
def test_sample_errors_of_known_placement(offsets):
    # reference edges on whole ring periods, so each error is the sample's own offset
    errors = spur.sample_errors(lock_record(offsets), 0.7, 4e-9)
    assert errors == pytest.approx(list(offsets), abs=0.2e-12)


def test_sample_errors_need_a_sample_after_every_edge():
    data = lock_record((1e-12, 1e-12))
    data["v(smp)"][data["time"] > 4.5e-9] = 0.0
    with pytest.raises(ValueError):
        spur.sample_errors(data, 0.7, 4e-9)
    data["v(ref)"][:] = 0.0
    with pytest.raises(ValueError):
        spur.sample_errors(data, 0.7, 4e-9)


@pytest.mark.parametrize("errors", [(5.09e-12, 5.26e-12), (5.26e-12, 5.09e-12)])
def test_sample_drift_within_limit(errors):
    assert spur.sample_drift(errors) == pytest.approx(0.17e-12, abs=1e-16)


@pytest.mark.parametrize("errors", [(2.86e-12, -2.73e-12), (-2.73e-12, 2.86e-12)])
def test_sample_drift_of_a_ring_off_its_period_fails(errors):
    with pytest.raises(ValueError, match="5.59 ps"):
        spur.sample_drift(errors)


@pytest.mark.parametrize("errors", [(1e-12,), (1e-12, np.nan), ()])
def test_sample_drift_rejects_garbled_input(errors):
    with pytest.raises(ValueError):
        spur.sample_drift(errors)


def test_balance_pair_about_a_known_balance():
    assert spur.balance_pair(8.3e-12) == pytest.approx([6.8e-12, 9.8e-12], abs=1e-18)
    assert spur.balance_pair(-2e-12, 1e-12) == pytest.approx([-3e-12, -1e-12], abs=1e-18)


@pytest.mark.parametrize("bad", [(np.nan, 1.5e-12), (8e-12, 0.0), (None, 1.5e-12)])
def test_balance_pair_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        spur.balance_pair(*bad)


def test_balance_request_centres_on_the_balance_found():
    assert spur.balance_request([4e-12, 9e-12]) == pytest.approx([2.5e-12, 5.5e-12], abs=1e-18)
    assert spur.balance_request([]) == list(spur.BALANCE_ERRORS)


def test_path_runs_start_from_an_operating_point():
    control = spur.path_control("balance0", [{"ref_delay": 1e-10, "hold_p": 0.3, "stop": 1.2e-9},
                                             {"ref_delay": 3e-10, "hold_p": 0.4, "stop": 1.4e-9}])
    tran = [line.split() for line in control if line.startswith("tran ")]
    assert [float(words[2]) for words in tran] == pytest.approx([1.2e-9, 1.4e-9])
    assert all(words[-1] != "uic" and float(words[1]) == pytest.approx(sspd.STEP) for words in tran)
    assert "alterparam hold_p=0.4" in control and "wrdata balance0_1.txt" in " ".join(control)
    assert "set numdgt=15" in control


def test_path_lines_hold_every_node_but_the_hold_capacitors():
    class Drive:
        point = spur.front.LockPoint(6, 0.55, 4.944e9)
        state = {"xlockdet.nout_n1": 0.7, "xgmpump.snk_base_mid": 0.02, "hp": 0.3, "hn": 0.4,
                 "front_p1": 0.1}

    text = "\n".join(spur.path_lines(Drive()))
    for node in ("xlockdet.nout_n1", "xgmpump.snk_base_mid", "front_p1"):
        assert f"v({node})=" in text
    assert "v(hp)=" not in text and "v(hn)=" not in text
