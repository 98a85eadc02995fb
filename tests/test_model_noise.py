import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, noise  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


def test_flat_spectrum_known_jitter():
    # -100 dBc/Hz over 10 kHz to 100 MHz: sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 pi 5 GHz)
    f = np.array([1e3, 1e9])
    sigma = noise.integrate_jitter(f, np.array([-100.0, -100.0]), 5e9)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert sigma == approx(expected, rel=1e-9)
    assert sigma == approx(4.50e-12, abs=0.01e-12)


def test_power_law_known_jitter():
    # -80 dBc/Hz at 10 kHz falling 20 dB a decade: integral 1e-8 * 1e8 * (1/1e4 - 1/1e8)
    f = np.array([1e4, 1e6, 1e8])
    l_dbc = np.array([-80.0, -120.0, -160.0])
    expected = math.sqrt(2 * 1.0 * (1e-4 - 1e-8)) / (2 * math.pi * 2.5e9)
    assert noise.integrate_jitter(f, l_dbc, 2.5e9) == approx(expected, rel=1e-9)


def test_one_over_f_segment():
    # L = 1e-9 * 1e4 / f: integral 1e-5 ln(1e4)
    f = np.array([1e4, 1e8])
    sigma = noise.integrate_jitter(f, np.array([-90.0, -130.0]), 5e9)
    assert sigma == approx(math.sqrt(2e-5 * math.log(1e4)) / (2 * math.pi * 5e9), rel=1e-9)


@pytest.mark.parametrize("f, l_dbc", [
    ([1e5, 1e9], [-100, -100]),
    ([1e3, 1e7], [-100, -100]),
    ([1e3, 1e9], [-100, np.nan]),
    ([1e9, 1e3], [-100, -100]),
    ([1e3], [-100]),
    ([1e3, 1e9], [-100]),
])
def test_jitter_garbled_fails(f, l_dbc):
    with pytest.raises(ValueError):
        noise.integrate_jitter(np.array(f, dtype=float), np.array(l_dbc, dtype=float), 5e9)


def test_resistor_noise_is_kt_over_c3():
    # every capacitor of a passive RC network holds kT/C of noise
    params = loop.LoopParameters(kd=1.0, kvco=1.0)
    f = np.geomspace(1e-2, 1e15, 20000)
    from_r1, from_r3 = noise.resistor_vctrl_psd(params, f, 25.0)
    total = np.trapezoid(from_r1 + from_r3, f)
    c3 = params.filter_values()[4]
    assert total == approx(noise.BOLTZMANN * 298.15 / c3, rel=0.01)


def test_reference_multiplied_by_n():
    f = np.array([1e5, 1e6])
    assert noise.dbc(noise.reference_psd(f, 20)) == approx(
        [-150 + 20 * math.log10(20)] * 2)


def test_pump_timing_scales_with_duty_and_gain():
    params = loop.LoopParameters(kd=4e3, kvco=4.8e9, duty=0.05)
    assert noise.pump_timing_psd(params, 1e-24) == approx(0.05 * 1e-24 / 4e3 ** 2)
    doubled = loop.with_trim(params, 2.0)
    assert noise.pump_timing_psd(doubled, 1e-24) == approx(0.05 * 1e-24 / 8e3 ** 2)
    assert noise.pump_timing_psd(doubled, 1e-24, kd=4e3) == approx(0.05 * 1e-24 / 4e3 ** 2)
    # flicker is gated as a signal, so it takes the duty squared
    assert noise.pump_timing_psd(params, 0.0, 1e-24) == approx(0.05 ** 2 * 1e-24 / 4e3 ** 2)


def test_sampler_timing():
    params = loop.LoopParameters(kd=4e3, kvco=4.8e9)
    # 2 kT/C over a 1e9 V/s slope, sampled at 250 MHz
    psd = noise.sampler_timing_psd(params, 10e-15, 1e9, 25.0)
    variance = 2 * noise.BOLTZMANN * 298.15 / 10e-15 / 1e18
    assert psd == approx(2 * variance / 250e6)


def test_ring_from_isf_white_and_flicker():
    f = np.array([1e4, 1e6])
    phase = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    sensitivity = 1e15 * np.cos(phase)
    white = np.full(64, 1e-24)
    # pure white: mean(h^2) w / w^2, and cos has no dc, so no flicker
    psd = noise.ring_psd_from_isf(f, [(sensitivity, white, np.full(64, 1e-18))])
    assert psd == approx(0.5e30 * 1e-24 / (2 * np.pi * f) ** 2)
    # a constant sensitivity upconverts flicker: h^2 k / f / w^2
    flat = np.full(64, 1e15)
    psd = noise.ring_psd_from_isf(f, [(flat, np.zeros(64), np.full(64, 1e-18))])
    assert psd == approx(1e30 * 1e-18 / f / (2 * np.pi * f) ** 2)


def test_budget_shapes_sources():
    params = loop.LoopParameters(kd=3.75e3, kvco=4.8e9)
    f = noise.frequency_grid()
    ring = noise.phase_psd(-100.0) * (1e6 / f) ** 2
    reference = noise.reference_psd(f, params.n)
    result = noise.budget(params, f, {"ring": ring}, {"reference": reference})
    free = noise.integrate_jitter(f, noise.dbc(ring), params.f_vco)
    assert result.jitter["ring"] < 0.5 * free
    # the reference passes in band and is cut beyond the bandwidth
    assert result.shaped["reference"][0] == approx(reference[0], rel=0.01)
    assert result.shaped["reference"][-1] < 0.1 * reference[-1]
    assert result.total_jitter == approx(
        math.hypot(result.jitter["ring"], result.jitter["reference"]), rel=1e-6)
    assert "estimate" in result.note
