from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

F_REF = 250e6
MIDDLE_CODE = 8
HOLD_BAND = 16

# vmid of the bias divider (6.84k over 5.16k), a little below the peak of the fine-tuning
# slope at every corner, so that a lock point within half a band step of vmid keeps its slope
VMID_FRACTION = 0.43

# loop filter as drawn, before rspread and cspread
R1 = 20e3
C1 = 3.7e-12
C2 = 70e-15
R3 = 10e3
C3 = 7.5e-15
VCTRL_WIRE = 5e-15

# band-indexed trim defaults, from make trim-fit on the three corners' model runs
TRIM_BASE = 15
TRIM_SLOPE = 0


@dataclass
class LoopParameters:
    """One operating point of the SSPD loop.

    kd is the detector's average current into the filter per second of
    timing error at the middle trim code (A/s, positive), kvco the ring's
    slope at the lock point (Hz/V). Timing error follows the benches: positive
    is a ring that is early, and a late ring sources current.
    """

    kd: float
    kvco: float
    n: int = 20
    f_ref: float = F_REF
    trim: float = 1.0
    duty: float = 0.05
    pump_delay: float = 30e-12
    leakage: float = 0.0
    r1: float = R1
    c1: float = C1
    c2: float = C2
    r3: float = R3
    c3: float = C3
    c_ring: float = 0.0
    c_wire: float = VCTRL_WIRE
    rspread: float = 1.0
    cspread: float = 1.0
    wscale: float = 1.0
    characteristic: tuple = field(default=None, repr=False)

    @property
    def f_vco(self):
        return self.n * self.f_ref

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def gain(self):
        return self.kd * self.trim

    def filter_values(self):
        """R1, C1, C2, R3 and the whole third-section capacitance at the corner."""
        c3 = self.c3 * self.cspread + self.c_ring + self.c_wire * self.wscale
        return (self.r1 * self.rspread, self.c1 * self.cspread, self.c2 * self.cspread,
                self.r3 * self.rspread, c3)


def with_trim(params, ratio):
    return replace(params, trim=ratio)


def trim_code(band, base=TRIM_BASE, slope=TRIM_SLOPE):
    """CP_TRIM of the logic for a band, slope a signed 4-bit value."""
    if not -8 <= slope <= 7 or not 0 <= base <= 15:
        raise ValueError(f"trim base {base} or slope {slope} out of its field")
    return int(min(max(base + ((slope * (band - HOLD_BAND)) >> 3), 0), 15))


# filter network

def state_space(params):
    """States (v_zero, v_out, vctrl, ring advance in s), input pump current into out."""
    r1, c1, c2, r3, c3 = params.filter_values()
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0, 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2), 0.0],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3), 0.0],
        [0.0, 0.0, params.kvco / params.f_vco, 0.0],
    ])
    b = np.array([0.0, 1 / c2, 0.0, 0.0])
    return a, b


def impedance(params, frequency):
    """Impedance into out and transimpedance from out's current to vctrl (ohm)."""
    r1, c1, c2, r3, c3 = params.filter_values()
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    third = r3 + 1 / (s * c3)
    z_out = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / third)
    return z_out, z_out / (s * c3 * third)


# open and closed loop

def open_loop_continuous(params, frequency):
    """Kd Z(s) Kvco / (f_vco s) with the pulse held at its mean delay after the sample."""
    _, z_vctrl = impedance(params, frequency)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    delay = params.pump_delay + params.duty * params.t_ref / 2
    return params.gain * z_vctrl * params.kvco / (params.f_vco * s) * np.exp(-s * delay)


def discrete(params):
    """Per-reference-cycle maps of the state: free run, and one unit of average current.

    The pump current flows for duty * T_ref starting pump_delay after the
    sampling instant, and the state is read at the next sampling instant.
    """
    a, b = state_space(params)
    period = params.t_ref
    width = params.duty * period
    if not (0 < width and params.pump_delay + width < period):
        raise ValueError("the pump window must lie inside one reference period")

    # integral of expm over the window, from the augmented matrix
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a
    augmented[:4, 4] = b
    held = expm(augmented * width)
    during = held[:4, 4] / params.duty
    gamma = expm(a * (period - params.pump_delay - width)) @ during
    phi = expm(a * period)

    # a constant current over the whole period, for the leakage
    steady = expm(augmented * period)[:4, 4]
    return phi, gamma, steady


def open_loop(params, frequency):
    """Open-loop gain of the sampled loop at frequencies below f_ref / 2."""
    phi, gamma, _ = discrete(params)
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) * params.t_ref)

    # phi holds a double eigenvalue at 1 (ring and C1 charge), so solve rather than diagonalise
    matrices = z[:, None, None] * np.eye(4) - phi
    response = np.linalg.solve(matrices, np.broadcast_to(gamma, (z.size, 4))[..., None])
    gain = params.gain * response[:, 3, 0]
    return gain if np.ndim(frequency) else gain[0]


def closed_loop(params, frequency):
    gain = open_loop(params, frequency)
    return gain / (1 + gain)


def error_transfer(params, frequency):
    return 1 / (1 + open_loop(params, frequency))


def crossover(gain_function, low, high, points=400):
    """Lowest frequency where |gain| falls through 1 between low and high, or None."""
    grid = np.geomspace(low, high, points)
    magnitude = np.log(np.abs(gain_function(grid)))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        return None
    index = falls[0]
    return float(brentq(lambda f: np.log(np.abs(gain_function(np.array([f]))[0])),
                        grid[index], grid[index + 1], xtol=1.0, rtol=1e-9))


@dataclass
class Margins:
    bandwidth: float
    phase_margin: float


def margins(params, sampled=True):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop.

    A loop whose gain does not fall through 1 below f_ref / 2 has no margin
    to give and reads as bandwidth nan, margin nan.
    """
    gain = (lambda f: open_loop(params, f)) if sampled else (
        lambda f: open_loop_continuous(params, f))
    low, high = params.f_ref * 1e-5, params.f_ref * 0.4999
    found = crossover(gain, low, high)
    if found is None:
        return Margins(float("nan"), float("nan"))

    # unwrap from low frequency so the margin is that of the true phase
    grid = np.geomspace(low, found, 200)
    phase = np.unwrap(np.angle(gain(grid)))
    return Margins(found, float(np.degrees(np.pi + phase[-1])))


def trim_ratio_for(params, target, ratios):
    """Trim code whose bandwidth is nearest target (log), with its margins."""
    best = None
    for code, ratio in enumerate(ratios):
        result = margins(with_trim(params, ratio))
        if not np.isfinite(result.bandwidth):
            continue
        distance = abs(np.log(result.bandwidth / target))
        if best is None or distance < best[0]:
            best = (distance, code, result)
    if best is None:
        raise ValueError("no trim code gives a stable loop")
    return best[1], best[2]
