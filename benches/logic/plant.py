import math
from dataclasses import dataclass

from model.loop import VMID_FRACTION

F_REF = 250e6
FLL_CURRENT = 20e-6
R1 = 20e3
C1 = 3.7e-12


def divider_ratio(p, ext):
    """Division ratio of the mmd for program bits p (p0 as bit 0) and ext."""
    return (8 if ext else 16) + p


@dataclass
class Zones:
    """Dead zones of the helper's detector by code dz1 dz0, in seconds."""
    widths: dict

    def width(self, code):
        return self.widths[code]


@dataclass
class Controls:
    b: int = 16
    t: int = 8
    dz: int = 0
    p: int = 0
    ext: int = 0
    en_bias: int = 0
    en_sspd: int = 0
    en_fll: int = 0
    pre: int = 0
    kick: int = 0


@dataclass
class Step:
    upd: bool
    dnd: bool
    inwin: bool
    frequency: float
    error: float


@dataclass
class LoopPlant:
    """Ring, helper and detector reduced to one update a reference cycle.

    error is the divider edge against the reference edge (s, positive when
    the ring is slow). The helper's pulses are the part of |error| beyond the
    dead zone; the detector sees error modulo the ring period through a sine.
    """
    tuning: object
    vdd: float
    zones: Zones
    scale: float = 1.0
    f_ref: float = F_REF
    detector_gain: float = 0.25
    detector_integral: float = 0.02
    linear_range: float = 20e-12
    running: bool = False
    dead: bool = False
    vctrl: float = 0.0
    error: float = 0.0
    drift: float = 0.0

    @property
    def vmid(self):
        return VMID_FRACTION * self.vdd

    def frequency(self, band, vctrl=None):
        if not self.running:
            return 0.0
        vctrl = self.vctrl if vctrl is None else vctrl
        return self.scale * self.tuning.frequency(band, vctrl)

    def jump(self, seconds):
        """Step the ring's phase, as a hit from the supply or substrate does."""
        self.error += seconds

    def step(self, controls):
        period = 1 / self.f_ref
        if controls.kick and controls.en_bias and not self.dead:
            self.running = True
        if controls.pre:
            self.vctrl = self.vmid
        self.scale *= 1 + self.drift
        frequency = self.frequency(controls.b)
        loop_closed = (controls.en_fll or controls.en_sspd) and not controls.pre and frequency > 0
        if not loop_closed:
            self.error = 0.0
            return Step(False, False, False, frequency, 0.0)

        # divider edge against the reference, the helper's detector saturates at a period
        ratio = divider_ratio(controls.p, controls.ext)
        self.error = max(-period, min(period, self.error + ratio / frequency - period))

        upd = dnd = False
        if controls.en_fll:
            width = abs(self.error) - self.zones.width(controls.dz)
            if width > 0:
                sign = 1 if self.error > 0 else -1
                upd, dnd = sign > 0, sign < 0
                boosted = self.clamp(controls.b, self.vctrl + sign * FLL_CURRENT * R1)
                jump = self.frequency(controls.b, boosted) - frequency
                self.error -= jump * width / frequency
                self.vctrl = self.clamp(controls.b, self.vctrl + sign * FLL_CURRENT * width / C1)

        inwin = False
        if controls.en_sspd:
            ring_period = 1 / frequency
            phase = (self.error + ring_period / 2) % ring_period - ring_period / 2
            detected = ring_period / (2 * math.pi) * math.sin(2 * math.pi * phase / ring_period)
            inwin = abs(phase) < self.linear_range
            self.error -= self.detector_gain * detected
            slope = max(self.scale * self.tuning.slope(controls.b, self.vctrl), 1e6)
            self.vctrl = self.clamp(controls.b, self.vctrl + self.detector_integral * detected * frequency
                                    / (period * slope))
        return Step(upd, dnd, inwin, frequency, self.error)

    def clamp(self, band, vctrl):
        # the table says nothing beyond its own vctrl points, so the plant stops there
        low, high = self.tuning.window(band)
        return max(low, min(high, vctrl))
