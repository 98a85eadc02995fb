from dataclasses import dataclass

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
INTEGRATION_BAND = (10e3, 100e6)
REFERENCE_FLOOR_DBC = -150.0
ESTIMATE_NOTE = ("estimate from simulated sensitivities and device noise "
                 "(ngspice has no periodic noise analysis and its devices are silent in transient)")


def kelvin(celsius):
    return celsius + 273.15


def frequency_grid(low=INTEGRATION_BAND[0], high=INTEGRATION_BAND[1], points=400):
    return np.geomspace(low, high, points)


def dbc(phase_psd):
    """L(f) in dBc/Hz from the one-sided phase PSD in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)


def phase_psd(l_dbc):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def integrate_jitter(frequency, l_dbc, f_carrier, band=INTEGRATION_BAND):
    """rms jitter (s) of L(f) over band, straight lines between points on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != l_dbc.shape or frequency.size < 2:
        raise ValueError("jitter needs two or more (frequency, L) points of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(l_dbc))):
        raise ValueError("phase noise has a non-finite point")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not the band {low:.3g} to {high:.3g} Hz")

    # exact integral of a power law on each segment
    grid = np.unique(np.clip(np.concatenate(([low, high], frequency)), low, high))
    level = 10 ** (np.interp(np.log(grid), np.log(frequency), l_dbc) / 10)
    f0, f1 = grid[:-1], grid[1:]
    y0, y1 = level[:-1], level[1:]
    slope = np.log(y1 / y0) / np.log(f1 / f0)
    flat = np.abs(slope + 1) < 1e-9
    power = np.where(flat, y0 * f0 * np.log(f1 / f0),
                     y0 * f0 / np.where(flat, 1.0, slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    variance = 2 * np.sum(power)
    return float(np.sqrt(variance) / (2 * np.pi * f_carrier))


# sources, each as a one-sided phase PSD at the ring output (rad^2/Hz) before the loop

def reference_psd(frequency, n, floor_dbc=REFERENCE_FLOOR_DBC):
    """Reference floor multiplied up by N."""
    return phase_psd(floor_dbc) * n ** 2 * np.ones_like(np.asarray(frequency, dtype=float))


def resistor_vctrl_psd(params, frequency, temperature_c):
    """Noise voltage PSD at vctrl (V^2/Hz) of R1 and of R3."""
    r1, c1, c2, r3, c3 = params.filter_values()
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    four_kt = 4 * BOLTZMANN * kelvin(temperature_c)
    z_out, _ = loop.impedance(params, frequency)
    third = 1 / (1 + s * r3 * c3)

    # R1 as a Norton current into out through its own branch
    branch = r1 + 1 / (s * c1)
    from_r1 = four_kt * r1 * np.abs(z_out * third / branch) ** 2

    # R3 in series between out and C3
    left = 1 / (1 / branch + s * c2)
    from_r3 = four_kt * r3 * np.abs((1 / (s * c3)) / (r3 + 1 / (s * c3) + left)) ** 2
    return from_r1, from_r3


def vctrl_to_phase(params, frequency, vctrl_psd):
    """Free-running ring phase PSD from a vctrl noise PSD."""
    frequency = np.asarray(frequency, dtype=float)
    return vctrl_psd * (params.kvco / frequency) ** 2


def detector_psd(params, frequency, timing_psd):
    """Ring phase PSD of a detector-input timing noise PSD (s^2/Hz)."""
    return np.asarray(timing_psd, dtype=float) * (2 * np.pi * params.f_vco) ** 2 * np.ones_like(
        np.asarray(frequency, dtype=float))


def sampler_timing_psd(params, hold_capacitance, slope_v_per_s, temperature_c):
    """kT/C of both hold capacitors, taken once a reference cycle, as timing noise (s^2/Hz)."""
    variance = 2 * BOLTZMANN * kelvin(temperature_c) / hold_capacitance
    timing = variance / slope_v_per_s ** 2
    return 2 * timing / params.f_ref


def pump_timing_psd(params, white_psd, flicker_psd=0.0, kd=None):
    """Pump output noise current while the window is open, as detector timing noise (s^2/Hz).

    White noise averaged over a window of duty D adds D times its PSD per
    cycle, while flicker, correlated from cycle to cycle, is gated as a
    signal and adds D^2 times its PSD. kd is the gain of the code at which
    the noise was taken (params.gain when None).
    """
    kd = params.gain if kd is None else kd
    duty = params.duty
    return (duty * np.asarray(white_psd, dtype=float)
            + duty ** 2 * np.asarray(flicker_psd, dtype=float)) / kd ** 2


def ring_psd_from_isf(frequency, nodes):
    """Free-running ring phase PSD from each node's sensitivity and noise over a cycle.

    nodes holds, for each independent noise source, three arrays over evenly
    spaced points of the ring cycle: the phase sensitivity (rad/C, from
    charge kicks), the white noise current PSD (A^2/Hz, one-sided) and the
    flicker coefficient k (A^2, PSD k / f), from .noise at those points.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega2 = (2 * np.pi * frequency) ** 2
    white = 0.0
    flicker = 0.0
    for sensitivity, white_psd, flicker_k in nodes:
        sensitivity = np.asarray(sensitivity, dtype=float)
        white += np.mean(sensitivity ** 2 * np.asarray(white_psd, dtype=float))
        flicker += np.mean(sensitivity * np.sqrt(np.asarray(flicker_k, dtype=float))) ** 2
    return white / omega2 + flicker / frequency / omega2


@dataclass
class Budget:
    frequency: np.ndarray
    sources: dict
    shaped: dict
    jitter: dict
    total_jitter: float
    note: str = ESTIMATE_NOTE


def budget(params, frequency, sources_ring, sources_detector):
    """Closed-loop phase noise by source and integrated jitter.

    sources_ring holds free-running phase PSDs that enter at the ring
    (ring, R1, R3) and are high-passed by the loop; sources_detector holds
    phase PSDs referred to the detector input (reference, sampler, pumps),
    which are low-passed.
    """
    frequency = np.asarray(frequency, dtype=float)
    closed = np.abs(loop.closed_loop(params, frequency)) ** 2
    error = np.abs(loop.error_transfer(params, frequency)) ** 2
    shaped = {name: psd * error for name, psd in sources_ring.items()}
    shaped.update({name: psd * closed for name, psd in sources_detector.items()})
    jitter = {name: integrate_jitter(frequency, dbc(psd), params.f_vco)
              for name, psd in shaped.items()}
    total = sum(shaped.values())
    sources = dict(sources_ring)
    sources.update(sources_detector)
    return Budget(frequency, sources, shaped, jitter,
                  integrate_jitter(frequency, dbc(total), params.f_vco))
