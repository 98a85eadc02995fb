from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from model import loop

QUIET_CYCLES = 32
LOCK_CYCLES = 64
SUBSTEPS = 8


class Characteristic:
    """Average detector current against timing error, periodic in the ring period.

    errors (s) and currents (A) are measured points. Between the measured
    range and half a ring period on either side the current falls linearly
    to zero, because the falling zero crossing there is the detector's other,
    unstable, balance point. A table that already spans the period is used
    as it is.
    """

    def __init__(self, errors, currents, period):
        errors = np.asarray(errors, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if errors.ndim != 1 or errors.shape != currents.shape or errors.size < 3:
            raise ValueError("the characteristic needs three or more (error, current) points")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(currents))):
            raise ValueError("the characteristic has a non-finite point")
        if not period > 0:
            raise ValueError(f"period must be positive, got {period}")
        order = np.argsort(errors)
        errors, currents = errors[order], currents[order]
        if np.any(np.diff(errors) <= 0):
            raise ValueError("the characteristic repeats an error")
        half = period / 2
        if errors[0] < -half - 1e-15 or errors[-1] > half + 1e-15:
            raise ValueError("the characteristic runs past half a ring period")
        if errors[0] > -half:
            errors, currents = np.concatenate(([-half], errors)), np.concatenate(([0.0], currents))
        if errors[-1] < half:
            errors, currents = np.concatenate((errors, [half])), np.concatenate((currents, [0.0]))
        self.errors = errors
        self.currents = currents
        self.period = period

    @classmethod
    def linear(cls, kd, span, period):
        """A late ring sources kd per second of error, flat beyond +-span."""
        errors = np.array([-span, 0.0, span])
        return cls(errors, -kd * errors, period)

    def wrap(self, error):
        return (np.asarray(error, dtype=float) + self.period / 2) % self.period - self.period / 2

    def __call__(self, error):
        return np.interp(self.wrap(error), self.errors, self.currents)

    def balance(self):
        """Error at which the current falls through zero nearest to zero error."""
        # the zero added at half a period is the other balance point, not this one
        inside = self.errors[1:] < self.period / 2 * (1 - 1e-9)
        falls = np.nonzero((self.currents[:-1] > 0) & (self.currents[1:] <= 0) & inside)[0]
        if falls.size == 0:
            raise ValueError("the characteristic never falls through zero")
        e0, e1 = self.errors[falls], self.errors[falls + 1]
        i0, i1 = self.currents[falls], self.currents[falls + 1]
        crossings = e0 + (e1 - e0) * i0 / (i0 - i1)
        return float(crossings[np.argmin(np.abs(crossings))])

    def slope(self, half_width=2e-12):
        """Kd (A/s, positive for the right sign) around the balance point, where the loop holds."""
        centre = self.balance()
        return -float((self(centre + half_width) - self(centre - half_width)) / (2 * half_width))

    def scaled(self, ratio):
        return Characteristic(self.errors, self.currents * ratio, self.period)


def phase_step(params, initial_error_s, cycles):
    """Timing error at each sampling instant after a step, started from rest in lock.

    Uses the linear filter and ring of params (Kvco at the lock point) and
    the detector characteristic of params, or a linear one of gain kd when
    params has none. The first value is the initial error.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    detector = params.characteristic
    if detector is None:
        detector = Characteristic.linear(params.kd, 1.0 / params.f_vco / 4, 1.0 / params.f_vco)
    phi, gamma, steady = loop.discrete(params)

    state = np.array([0.0, 0.0, 0.0, float(initial_error_s)])
    errors = np.empty(cycles)
    for cycle in range(cycles):
        error = float(detector.wrap(state[3]))
        errors[cycle] = error
        current = float(detector(error)) * params.trim
        state = phi @ state + gamma * current + steady * params.leakage
    return errors


@dataclass
class Gate:
    """Gated pulse of one helper path against the offset past its dead zone, as measured.

    beyond (s) are offsets past the zone's extrapolated edge, widths (s) the
    gated pulse at vdd/2 there (zero where none crossed), and reported
    whether the logic got a report. Between points the width is interpolated,
    below the first point there is no pulse, and past the last one it grows
    one for one with the offset. A pulse is reported from report_width on,
    halfway between the widest pulse left unreported and the narrowest one
    reported.
    """

    beyond: tuple
    widths: tuple
    reported: tuple

    def __post_init__(self):
        beyond = np.asarray(self.beyond, dtype=float)
        widths = np.asarray(self.widths, dtype=float)
        reported = np.asarray(self.reported, dtype=bool)
        if beyond.ndim != 1 or beyond.size < 2 or not beyond.shape == widths.shape == reported.shape:
            raise ValueError("the gate needs two or more points of offset, width and report")
        if not (np.all(np.isfinite(beyond)) and np.all(np.isfinite(widths))):
            raise ValueError("the gate has a non-finite point")
        if np.any(np.diff(beyond) <= 0):
            raise ValueError("the gate's offsets do not rise")
        if np.any(widths < 0) or widths[-1] <= 0 or not reported[-1]:
            raise ValueError("the gate needs a reported pulse at its widest offset")
        if np.any(reported & (widths <= 0)):
            raise ValueError("the gate reports a cycle without a gated pulse")
        first = int(np.argmax(reported))
        if not np.all(reported[first:]):
            raise ValueError("the gate's reports stop as the offset grows")
        self.beyond, self.widths, self.reported = beyond, widths, reported
        unreported = widths[~reported]
        self.report_width = 0.5 * (float(unreported.max(initial=0.0)) + float(widths[reported].min()))

    def width(self, excess):
        excess = np.asarray(excess, dtype=float)
        inside = np.interp(excess, self.beyond, self.widths, left=0.0)
        past = self.widths[-1] + excess - self.beyond[-1]
        return np.where(excess > self.beyond[-1], past, inside)


@dataclass
class Helper:
    """Helper PFD and pump: currents (A), effective dead zones (s) and gates of each path.

    gates maps "acquisition" and "hold" to the (up, dn) Gate of that zone. A
    zone without gates passes offset less zone as its pulse and reports every
    pulse.
    """

    up_current: float
    dn_current: float
    acquisition: tuple
    hold: tuple
    enabled: bool = True
    gates: dict = field(default_factory=dict)

    def _path(self, excess, mode, side):
        excess = np.asarray(excess, dtype=float)
        gate = self.gates.get(mode)
        if gate is None:
            width = np.clip(excess, 0.0, None)
            return width, width > 0
        width = gate[side].width(excess)
        return width, (width > 0) & (width >= gate[side].report_width)

    def charge(self, offset, hold, period):
        """Charge into the filter per cycle for fb later than ref by offset (s).

        hold selects, case by case, the hold zone in place of the acquisition
        zone. Returns the charge, whether a gated pulse came, and whether it
        was reported.
        """
        offset = np.clip(np.asarray(offset, dtype=float), -period, period)
        hold = np.broadcast_to(np.asarray(hold, dtype=bool), offset.shape)
        charge = np.zeros(offset.shape)
        pulsed = np.zeros(offset.shape, dtype=bool)
        reported = np.zeros(offset.shape, dtype=bool)
        for mode, zone, chosen in (("acquisition", self.acquisition, ~hold), ("hold", self.hold, hold)):
            up, up_reported = self._path(offset - zone[0], mode, 0)
            dn, dn_reported = self._path(-offset - zone[1], mode, 1)
            charge = np.where(chosen, self.up_current * up - self.dn_current * dn, charge)
            pulsed = np.where(chosen, (up > 0) | (dn > 0), pulsed)
            reported = np.where(chosen, up_reported | dn_reported, reported)
        return charge, pulsed, reported


class Ring:
    """Ring tuning of one band, frequency(vctrl) in Hz for arrays of vctrl.

    The curve is tabulated once on a fine grid, 0.3 V beyond the measured
    range on both sides, because the per-cycle runs call it millions of times.
    """

    def __init__(self, tuning, band, points=4001):
        low, high = tuning.window(band)
        self.grid = np.linspace(low - 0.3, high + 0.3, points)
        self.values = np.asarray(tuning.frequency(band, self.grid), dtype=float)

    def frequency(self, vctrl):
        slope_low = (self.values[1] - self.values[0]) / (self.grid[1] - self.grid[0])
        slope_high = (self.values[-1] - self.values[-2]) / (self.grid[-1] - self.grid[-2])
        v = np.asarray(vctrl, dtype=float)
        inside = np.interp(v, self.grid, self.values)
        below = self.values[0] + slope_low * (v - self.grid[0])
        above = self.values[-1] + slope_high * (v - self.grid[-1])
        return np.where(v < self.grid[0], below, np.where(v > self.grid[-1], above, inside))


@dataclass
class StartUp:
    """What a start-up simulation gives back, one entry a case."""

    errors: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray
    helper_pulses: np.ndarray
    handover_cycle: np.ndarray
    settled_cycle: np.ndarray
    helper_after_handover: np.ndarray
    extra: dict = field(default_factory=dict)


class Simulator:
    """Per-reference-cycle start-up of the whole loop from helper acquisition on.

    The filter is propagated exactly in sub-steps, and the ring's phase is
    the integral of its measured tuning curve over them, so the large swing
    of vctrl during acquisition sees the curvature of the band. The helper's
    charge is placed in the pump window of the same cycle, an approximation
    that holds because the filter's fastest pole is far below f_ref.
    """

    def __init__(self, params, ring, detector, helper, vmid, substeps=SUBSTEPS):
        self.params = params
        self.ring = ring
        self.detector = detector.scaled(params.trim)
        self.helper = helper
        self.vmid = vmid
        self.substeps = substeps
        self.period = params.t_ref
        self.t_vco = 1.0 / params.f_vco
        self._maps()

    def _maps(self):
        params = self.params
        r1, c1, c2, r3, c3 = params.filter_values()
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        b = np.array([0.0, 1 / c2, 0.0])
        width = params.duty * self.period
        window_end = params.pump_delay + width
        if not (0 < width and window_end < self.period):
            raise ValueError("the pump window must lie inside one reference period")

        # the first sub-step holds the whole pump window, the rest share what is left
        first = max(self.period / self.substeps, window_end)
        rest = (self.period - first) / (self.substeps - 1)
        self.steps = [first] + [rest] * (self.substeps - 1)

        augmented = np.zeros((4, 4))
        augmented[:3, :3] = a
        augmented[:3, 3] = b
        self.step_maps = [expm(a * step) for step in self.steps]
        self.leak_maps = [expm(augmented * step)[:3, 3] for step in self.steps]
        during = expm(augmented * width)[:3, 3] / params.duty
        self.charge_map = expm(a * (first - window_end)) @ during

    def run(self, cycles, start_offset, path_offset, vctrl0=None, sspd_at_start=False):
        """Start-ups for arrays of start offset and path offset (s), one case each.

        start_offset is fb minus ref at the first cycle. path_offset is where
        the detector's balance points sit against the PFD's centre: the ring
        is balanced when fb - ref = path_offset modulo a ring period.
        """
        start_offset = np.atleast_1d(np.asarray(start_offset, dtype=float))
        path_offset = np.broadcast_to(np.asarray(path_offset, dtype=float), start_offset.shape)
        cases = start_offset.size
        start = np.broadcast_to(np.asarray(self.vmid if vctrl0 is None else vctrl0, dtype=float),
                                (cases,))
        state = np.column_stack([start] * 3)

        # ring lead in target periods: fb - ref = -lead * t_vco
        lead = -start_offset / self.t_vco
        balance = -path_offset / self.t_vco
        f_target = self.params.f_vco

        sspd = np.full(cases, bool(sspd_at_start))
        quiet = np.zeros(cases, dtype=int)
        handover = np.where(sspd, 0, -1)
        errors = np.empty((cycles, cases))
        vctrl = np.empty((cycles, cases))
        frequency = np.empty((cycles, cases))
        pulses = np.zeros((cycles, cases), dtype=bool)
        reports = np.zeros((cycles, cases), dtype=bool)

        for cycle in range(cycles):
            offset = -lead * self.t_vco
            error = self.detector.wrap((lead - balance) * self.t_vco)
            charge, pulsed, reported = self.helper.charge(offset, sspd, self.period)
            if not self.helper.enabled:
                charge = np.zeros(cases)
                pulsed = reported = np.zeros(cases, dtype=bool)
            current = charge / self.period + np.where(sspd, self.detector(error), 0.0)

            errors[cycle] = error
            pulses[cycle] = pulsed
            reports[cycle] = reported

            # filter and ring over the cycle
            advance = np.zeros(cases)
            before = self.ring.frequency(state[:, 2])
            for sub, step in enumerate(self.steps):
                new = state @ self.step_maps[sub].T + self.leak_maps[sub] * self.params.leakage
                if sub == 0:
                    new = new + np.outer(current, self.charge_map)
                after = self.ring.frequency(new[:, 2])
                advance += 0.5 * (before + after) * step
                state, before = new, after
            lead = lead + advance - f_target * self.period
            vctrl[cycle] = state[:, 2]
            frequency[cycle] = advance / self.period

            # hand-over after QUIET_CYCLES quiet cycles, the zone widened in the same cycle
            quiet = np.where(reported, 0, quiet + 1)
            ready = (~sspd) & (quiet >= QUIET_CYCLES)
            handover = np.where(ready, cycle + 1, handover)
            sspd = sspd | ready

        settled = settled_cycle(errors, handover)
        after = np.array([pulses[max(h, 0):, k].any() if h >= 0 else True
                          for k, h in enumerate(handover)])
        return StartUp(errors, vctrl, frequency, pulses.sum(axis=0), handover, settled, after,
                       extra={"reports": reports.sum(axis=0)})


def settled_cycle(errors, handover, tolerance=10e-12):
    """First cycle after the hand-over from which |error| stays within tolerance, or -1."""
    cycles, cases = errors.shape
    result = np.full(cases, -1)
    for case in range(cases):
        if handover[case] < 0:
            continue
        outside = np.nonzero(np.abs(errors[handover[case]:, case]) > tolerance)[0]
        if outside.size == 0:
            result[case] = handover[case]
        elif outside[-1] + 1 + handover[case] < cycles:
            result[case] = handover[case] + outside[-1] + 1
    return result
