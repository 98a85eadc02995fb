import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402


def approx(expected, rel=1e-6, abs=0.0):
    # no absolute floor by default, because the quantities here are pico and femto
    return pytest.approx(expected, rel=rel, abs=abs)


TINY = 1e-21


def second_order(k_over_c1=None):
    # R1 C1 alone: C2 and C3 far above every frequency of interest, pulse at the sample
    return loop.LoopParameters(kd=3.75e3, kvco=4.8e9, n=20, duty=1e-6, pump_delay=0.0,
                               c2=TINY, c3=TINY, c_wire=0.0)


def test_second_order_textbook_margin():
    params = second_order()
    k = params.kd * params.kvco / params.f_vco
    tau = params.r1 * params.c1
    ratio = params.c1 / k
    # |L| = 1: ratio^2 w^4 - tau^2 w^2 - 1 = 0
    w2 = (tau ** 2 + math.sqrt(tau ** 4 + 4 * ratio ** 2)) / (2 * ratio ** 2)
    expected = math.sqrt(w2) / (2 * math.pi)
    result = loop.margins(params, sampled=False)
    assert result.bandwidth == approx(expected, rel=1e-4)
    assert result.phase_margin == approx(math.degrees(math.atan(math.sqrt(w2) * tau)),
                                                abs=0.05)


def test_third_order_peak_margin():
    # crossover placed at 1 / sqrt(tau1 tau2): margin atan((b - 1) / (2 sqrt b)), b = 1 + C1/C2
    params = loop.LoopParameters(kd=1.0, kvco=4.8e9, duty=1e-6, pump_delay=0.0, c3=TINY,
                                 c_wire=0.0)
    c1, c2, r1 = params.c1, params.c2, params.r1
    tau1, tau2 = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    w0 = 1 / math.sqrt(tau1 * tau2)
    z = abs(1 + 1j * w0 * tau1) / (w0 * (c1 + c2) * abs(1 + 1j * w0 * tau2))
    kd = 1 / (z * params.kvco / params.f_vco / w0)
    params = loop.LoopParameters(kd=kd, kvco=4.8e9, duty=1e-6, pump_delay=0.0, c3=TINY,
                                 c_wire=0.0)
    b = 1 + c1 / c2
    result = loop.margins(params, sampled=False)
    assert result.bandwidth == approx(w0 / (2 * math.pi), rel=1e-4)
    assert result.phase_margin == approx(
        math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=0.05)


def test_impedance_of_network():
    params = loop.LoopParameters(kd=1.0, kvco=1.0, rspread=1.2, cspread=0.8)
    r1, c1, c2, r3, c3 = params.filter_values()
    assert r1 == approx(24e3) and c1 == approx(2.96e-12)
    assert c3 == approx(7.5e-15 * 0.8 + 5e-15)
    # far below every pole, out and vctrl both look like the whole capacitance
    z_out, z_vctrl = loop.impedance(params, 1e3)
    whole = c1 + c2 + c3
    assert abs(z_out) == approx(1 / (2 * math.pi * 1e3 * whole), rel=1e-3)
    assert abs(z_vctrl) == approx(abs(z_out), rel=1e-3)
    # between the zero and C2's pole R1 dominates, less a few % of C2 shunt
    z_out, _ = loop.impedance(params, 30e6)
    assert abs(z_out) == approx(r1, rel=0.1)


def test_sampled_matches_continuous_for_slow_loop():
    params = loop.LoopParameters(kd=3.75e3 / 10, kvco=4.8e9)
    sampled = loop.margins(params)
    continuous = loop.margins(params, sampled=False)
    assert sampled.bandwidth == approx(continuous.bandwidth, rel=0.01)
    assert sampled.phase_margin == approx(continuous.phase_margin, abs=0.5)


def test_sampling_costs_margin_at_speed():
    params = loop.LoopParameters(kd=3.75e3 * 4, kvco=4.8e9)
    sampled = loop.margins(params)
    continuous = loop.margins(params, sampled=False)
    assert sampled.phase_margin < continuous.phase_margin - 1


def test_bandwidth_follows_gain():
    # above the zero and below C2's pole |L| ~ K R1 / w, so the crossover scales with Kd
    params = loop.LoopParameters(kd=3.75e3, kvco=4.8e9)
    low = loop.margins(params).bandwidth
    high = loop.margins(loop.with_trim(params, 2.0)).bandwidth
    assert 1.7 < high / low < 2.1
    expected = params.kd * params.r1 * params.kvco / params.f_vco / (2 * math.pi)
    assert low == approx(expected, rel=0.15)


def test_closed_loop_unity_in_band():
    params = loop.LoopParameters(kd=3.75e3, kvco=4.8e9)
    assert abs(loop.closed_loop(params, 1e4)) == approx(1.0, abs=1e-3)
    assert abs(loop.error_transfer(params, 1e4)) < 1e-2
    assert abs(loop.closed_loop(params, 100e6)) < 0.3


def test_unstable_loop_has_no_margin():
    params = loop.LoopParameters(kd=3.75e3 * 200, kvco=4.8e9)
    result = loop.margins(params)
    assert math.isnan(result.bandwidth) or result.phase_margin < 0


@pytest.mark.parametrize("band, base, slope, code", [
    (16, 8, 0, 8), (0, 8, 4, 0), (31, 8, 4, 15), (17, 8, -1, 7), (15, 8, -1, 8),
    (31, 15, 7, 15), (0, 2, 7, 0), (24, 8, 2, 10), (8, 8, 2, 6),
])
def test_trim_code(band, base, slope, code):
    assert loop.trim_code(band, base, slope) == code


def test_trim_fields_checked():
    with pytest.raises(ValueError):
        loop.trim_code(16, 8, 8)
    with pytest.raises(ValueError):
        loop.trim_code(16, 16, 0)


def test_trim_for_target():
    params = loop.LoopParameters(kd=3.75e3, kvco=4.8e9)
    ratios = np.linspace(0.4, 1.6, 16)
    code, result = loop.trim_ratio_for(params, 11e6, ratios)
    assert 0 < code < 15
    assert result.bandwidth == approx(11e6, rel=0.06)


def test_vmid_fraction_is_the_bias_divider():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "bias.sp").read_text()
    values = dict(re.findall(r"^(Rtop|Rbot) \S+ \S+ \{([0-9.]+)k\*rspread\}", text, re.MULTILINE))
    top, bottom = float(values["Rtop"]), float(values["Rbot"])
    assert bottom / (top + bottom) == pytest.approx(loop.VMID_FRACTION, abs=1e-3)
