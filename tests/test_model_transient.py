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


def helper(up=20e-6, dn=20e-6):
    return transient.Helper(up, dn, (70e-12, 70e-12), (500e-12, 500e-12))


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
    sim.helper = transient.Helper(-20e-6, -20e-6, (70e-12, 70e-12), (500e-12, 500e-12))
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
    sim.helper = transient.Helper(20e-6, 20e-6, (70e-12,) * 2, (500e-12,) * 2, enabled=False)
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
