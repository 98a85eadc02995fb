import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, transient  # noqa: E402
from model.tuning import Tuning  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


T_VCO = 200e-12
KD = 3.75e3
VMID = 0.35


def params(**changes):
    base = loop.LoopParameters(kd=KD, kvco=4.8e9, n=20, duty=0.05, pump_delay=30e-12)
    return replace(base, **changes)


def linear_ring():
    rows = [(5, v, 5e9 + 4.8e9 * (v - VMID)) for v in np.linspace(0.15, 0.55, 7)]
    return transient.Ring(Tuning(rows), 5)


# gated width against the offset past the zone, shaped like the measured one at tt: runts up to
# 14 ps past it, then a full pulse of 11.8 ps, reported from 16 ps on
BEYOND = np.array([5, 9, 12, 14, 16, 18, 20]) * 1e-12
GATED = np.array([0, 0, 0, 0, 11.8, 16, 18.7]) * 1e-12
REPORTED = [False, False, False, False, False, True, True]


def gate():
    return transient.Gate(BEYOND, GATED, REPORTED)


def helper(up=20e-6, dn=20e-6, gated=True):
    gates = {mode: (gate(), gate()) for mode in ("acquisition", "hold")} if gated else {}
    return transient.Helper(up, dn, (70e-12, 70e-12), (500e-12, 500e-12), gates=gates)


# detector characteristic

def test_characteristic_wraps_and_tapers():
    detector = transient.Characteristic.linear(KD, 20e-12, T_VCO)
    assert detector(10e-12) == approx(-KD * 10e-12)
    assert detector(10e-12 + T_VCO) == approx(-KD * 10e-12)
    assert detector(-10e-12) == approx(KD * 10e-12)
    # flat to the table's end, then down to zero at the falling crossing
    assert detector(20e-12) == approx(-KD * 20e-12)
    assert detector(60e-12) == approx(-KD * 20e-12 * 0.5)
    assert detector(99.999e-12) == approx(0.0, abs=1e-9)
    assert detector.slope() == approx(KD)


def test_characteristic_sorts_points():
    forward = transient.Characteristic([-1e-12, 0.0, 2e-12], [1e-9, 0.0, -3e-9], T_VCO)
    backward = transient.Characteristic([2e-12, 0.0, -1e-12], [-3e-9, 0.0, 1e-9], T_VCO)
    assert forward(1e-12) == approx(backward(1e-12)) == approx(-1.5e-9)


@pytest.mark.parametrize("errors, currents", [
    ([0.0, 1e-12], [0.0, 1e-9]),
    ([0.0, 1e-12, 1e-12], [0.0, 1e-9, 2e-9]),
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 2e-9]),
    ([0.0, 1e-12, 150e-12], [0.0, 1e-9, 2e-9]),
    ([0.0, 1e-12], [0.0, 1e-9, 2e-9]),
])
def test_characteristic_garbled_fails(errors, currents):
    with pytest.raises(ValueError):
        transient.Characteristic(errors, currents, T_VCO)


# phase step

def direct_step(p, initial, cycles, dt=0.25e-12):
    # the same loop integrated by plain Euler steps, pulse by pulse
    r1, c1, c2, r3, c3 = p.filter_values()
    v1 = vout = v3 = 0.0
    ring = initial
    errors = []
    period = p.t_ref
    steps = int(round(period / dt))
    start = int(round(p.pump_delay / dt))
    stop = start + int(round(p.duty * period / dt))
    for _ in range(cycles):
        errors.append(ring)
        current = -p.kd * ring / p.duty
        for step in range(steps):
            i = current if start <= step < stop else 0.0
            i1 = (vout - v1) / r1
            i3 = (vout - v3) / r3
            v1 += dt * i1 / c1
            vout += dt * (i - i1 - i3) / c2
            v3 += dt * i3 / c3
            ring += dt * p.kvco / p.f_vco * v3
    return np.array(errors)


def test_phase_step_matches_direct_integration():
    p = params(characteristic=transient.Characteristic.linear(KD, 40e-12, T_VCO))
    model = transient.phase_step(p, 10e-12, 4)
    direct = direct_step(p, 10e-12, 4)
    assert model[0] == approx(10e-12)
    assert np.allclose(model, direct, atol=0.02e-12)


def test_phase_step_settles():
    errors = transient.phase_step(params(), 20e-12, 200)
    assert abs(errors[-1]) < 0.1e-12
    assert errors[1] < errors[0]


def test_phase_step_sign_flips_with_detector():
    right = transient.Characteristic.linear(KD, 40e-12, T_VCO)
    wrong = transient.Characteristic(right.errors, -right.currents, T_VCO)
    good = transient.phase_step(params(characteristic=right), 10e-12, 30)
    bad = transient.phase_step(params(characteristic=wrong), 10e-12, 30)
    assert good[1] < 10e-12 and abs(good[-1]) < 5e-12
    assert bad[1] > 10e-12 and abs(bad[-1]) > 20e-12


def test_phase_step_follows_trim():
    weak = transient.phase_step(params(trim=0.5), 10e-12, 2)
    strong = transient.phase_step(params(trim=1.0), 10e-12, 2)
    assert (10e-12 - strong[1]) == approx(2 * (10e-12 - weak[1]), rel=1e-6)


def test_leakage_sets_static_error():
    # 1 nA sourced by leakage must be sunk by the detector: error +1 nA / Kd
    errors = transient.phase_step(params(leakage=1e-9), 0.0, 3000)
    assert errors[-1] == approx(1e-9 / KD, rel=0.02)


# start-up

def simulator(**changes):
    p = params(**changes)
    detector = transient.Characteristic.linear(KD, 20e-12, T_VCO)
    return transient.Simulator(p, linear_ring(), detector, helper(), VMID)


def test_start_up_acquires_and_hands_over():
    # ring starts 30 MHz low from vctrl, PFD 1 ns late
    sim = simulator()
    result = sim.run(500, np.array([1e-9, -1e-9]), 40e-12, vctrl0=VMID - 30e6 / 4.8e9)
    assert np.all(result.handover_cycle > 0)
    assert np.all(result.settled_cycle > result.handover_cycle)
    assert not result.helper_after_handover.any()
    assert np.allclose(result.frequency[-1], 5e9, rtol=1e-6)
    # balanced at fb - ref = 40 ps modulo a ring period
    assert np.all(np.abs(result.errors[-1]) < 1e-12)


def test_start_up_helper_sign_matters():
    sim = simulator()
    sim.helper = helper(-20e-6, -20e-6)
    result = sim.run(300, np.array([1e-9]), 0.0, vctrl0=VMID - 30e6 / 4.8e9)
    assert result.handover_cycle[0] < 0


def test_wrong_harmonic_is_pulled_back():
    # detector on at 5.25 GHz: blind to it, the helper must win
    sim = simulator()
    result = sim.run(600, np.array([0.0]), 0.0, vctrl0=VMID + 250e6 / 4.8e9,
                     sspd_at_start=True)
    assert result.helper_pulses[0] > 0
    assert np.mean(result.frequency[-100:, 0]) == approx(5e9, rel=1e-3)


def test_without_helper_wrong_harmonic_holds():
    sim = simulator()
    sim.helper = replace(helper(), enabled=False)
    result = sim.run(300, np.array([0.0]), 0.0, vctrl0=VMID + 250e6 / 4.8e9,
                     sspd_at_start=True)
    assert result.frequency[-1, 0] == approx(5.25e9, rel=1e-3)


def test_late_pump_window_matches_early_one():
    # the window may end past the first eighth of the cycle; the outcome barely moves
    early = simulator().run(400, np.array([1e-9]), 40e-12, vctrl0=VMID - 30e6 / 4.8e9)
    late = simulator(pump_delay=600e-12, duty=0.03).run(400, np.array([1e-9]), 40e-12,
                                                        vctrl0=VMID - 30e6 / 4.8e9)
    assert late.handover_cycle[0] > 0 and late.settled_cycle[0] > 0
    assert abs(late.settled_cycle[0] - early.settled_cycle[0]) < 20


def test_slope_taken_at_the_balance_point():
    # balance at +4 ps, steep around it and shallow at zero error
    errors = np.array([-40, -10, 0, 2, 6, 10, 40]) * 1e-12
    currents = np.array([40, 30, 20, 8, -8, -20, -40]) * 1e-9
    detector = transient.Characteristic(errors, currents, T_VCO)
    assert detector.balance() == approx(4e-12)
    assert detector.slope() == approx(4e3)
    with pytest.raises(ValueError):
        transient.Characteristic(errors, np.abs(currents) + 1e-9, T_VCO).balance()


# helper gate

def test_gate_width_between_and_beyond_the_measured_points():
    measured = gate()
    assert measured.width(3e-12) == 0.0
    assert measured.width(13e-12) == 0.0
    assert measured.width(15e-12) == approx(5.9e-12)
    assert measured.width(17e-12) == approx(13.9e-12)
    # one for one past the widest step
    assert measured.width(30e-12) == approx(28.7e-12)


def test_gate_reports_from_halfway_between_the_widest_unreported_and_narrowest_reported():
    assert gate().report_width == approx(13.9e-12)
    # the widest unreported pulse counts wherever it lies
    for widths in ([0, 0, 12.5, 11.8, 11.0, 16, 18.7], [0, 0, 11.0, 11.8, 12.5, 16, 18.7]):
        measured = transient.Gate(BEYOND, np.array(widths) * 1e-12, REPORTED)
        assert measured.report_width == approx(14.25e-12)
    every = transient.Gate(BEYOND, GATED, [False] * 4 + [True] * 3)
    assert every.report_width == approx(5.9e-12)


@pytest.mark.parametrize("beyond, widths, reported", [
    (BEYOND, GATED, [False] * 5 + [True, False]),
    (BEYOND, GATED, [False] * 4 + [True, False, True]),
    (BEYOND, GATED, [False] * 7),
    (BEYOND, GATED, [True] + [False] * 4 + [True] * 2),
    (BEYOND[::-1], GATED, REPORTED),
    (BEYOND, np.where(GATED > 0, GATED, np.nan), REPORTED),
    (BEYOND, -GATED, REPORTED),
    (BEYOND[:3], GATED, REPORTED),
    (BEYOND[:1], GATED[:1], REPORTED[:1]),
])
def test_a_garbled_gate_fails(beyond, widths, reported):
    with pytest.raises(ValueError):
        transient.Gate(beyond, widths, reported)


def test_helper_charges_narrow_pulses_but_reports_only_wide_ones():
    measured = helper(up=20e-6, dn=10e-6)
    period = 4e-9
    offsets = np.array([0.0, 70e-12 + 15e-12, 70e-12 + 20e-12, -70e-12 - 20e-12])
    charge, pulsed, reported = measured.charge(offsets, False, period)
    assert charge[0] == 0.0 and not pulsed[0] and not reported[0]
    # fb late sources, ref late sinks
    assert charge[1] == approx(20e-6 * 5.9e-12)
    assert pulsed[1] and not reported[1]
    assert charge[2] == approx(20e-6 * 18.7e-12)
    assert charge[3] == approx(-10e-6 * 18.7e-12)
    assert reported[2] and reported[3]


def test_helper_takes_the_hold_zone_case_by_case():
    offsets = np.full(2, 90e-12)
    charge, pulsed, reported = helper().charge(offsets, np.array([False, True]), 4e-9)
    assert pulsed.tolist() == [True, False] and reported.tolist() == [True, False]
    assert charge[1] == 0.0


def test_a_helper_parked_at_the_zone_edge_hands_over_only_past_its_runts():
    # leakage pulls vctrl back the way the helper came, so it parks at the zone edge with a
    # pulse every cycle; reporting every pulse never leaves 16 quiet cycles
    starts = dict(start_offset=np.array([-1e-9]), path_offset=40e-12,
                  vctrl0=VMID + 30e6 / 4.8e9)
    every = simulator(leakage=-2e-9)
    every.helper = helper(gated=False)
    parked = every.run(800, **starts)
    assert parked.handover_cycle[0] < 0
    assert parked.extra["reports"][0] > 700
    gated = simulator(leakage=-2e-9).run(800, **starts)
    assert 0 < gated.handover_cycle[0] < 300
    assert gated.settled_cycle[0] > gated.handover_cycle[0]
    assert not gated.helper_after_handover[0]
