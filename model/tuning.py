import csv
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

COLUMNS = ("band", "vctrl_v", "frequency_hz")


class Tuning:
    """Ring frequency against band and vctrl, from measured points.

    Between points the curve is a monotone cubic (PCHIP), so its slope
    follows the measurement rather than the chords.  Beyond the measured
    vctrl range the end tangent is extended in a straight line.
    """

    def __init__(self, rows):
        points = {}
        for row in rows:
            if len(row) != 3:
                raise ValueError(f"tuning row needs band, vctrl, frequency: {row!r}")
            band, vctrl, frequency = int(row[0]), float(row[1]), float(row[2])
            if band != row[0]:
                raise ValueError(f"band is not an integer: {row[0]!r}")
            if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency <= 0:
                raise ValueError(f"bad tuning point: {row!r}")
            points.setdefault(band, []).append((vctrl, frequency))
        if not points:
            raise ValueError("empty tuning table")

        self._curves = {}
        for band, values in points.items():
            values.sort()
            vctrl = np.array([v for v, _ in values])
            frequency = np.array([f for _, f in values])
            if len(vctrl) < 2:
                raise ValueError(f"band {band} has fewer than two points")
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError(f"band {band} has a repeated vctrl point")
            self._curves[band] = (vctrl, frequency, PchipInterpolator(vctrl, frequency))

    @classmethod
    def from_csv(cls, path):
        lines = [line for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.lstrip().startswith("#")]
        reader = csv.reader(lines)
        header = tuple(cell.strip() for cell in next(reader, ()))
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header!r}, expected {COLUMNS!r}")
        rows = []
        for number, cells in enumerate(reader, start=2):
            if len(cells) != 3:
                raise ValueError(f"{path}: row {number} has {len(cells)} fields")
            try:
                rows.append((int(cells[0]), float(cells[1]), float(cells[2])))
            except ValueError as error:
                raise ValueError(f"{path}: row {number}: {error}") from None
        return cls(rows)

    @property
    def bands(self):
        return sorted(self._curves)

    def points(self, band):
        vctrl, frequency, _ = self._curve(band)
        return vctrl.copy(), frequency.copy()

    def window(self, band):
        vctrl, _, _ = self._curve(band)
        return float(vctrl[0]), float(vctrl[-1])

    def frequency(self, band, vctrl):
        vctrl_points, _, curve = self._curve(band)
        low, high = vctrl_points[0], vctrl_points[-1]
        v = np.asarray(vctrl, dtype=float)
        inside = curve(np.clip(v, low, high))
        below = curve(low) + curve.derivative()(low) * (v - low)
        above = curve(high) + curve.derivative()(high) * (v - high)
        result = np.where(v < low, below, np.where(v > high, above, inside))
        return float(result) if result.ndim == 0 else result

    def slope(self, band, vctrl):
        vctrl_points, _, curve = self._curve(band)
        v = np.clip(np.asarray(vctrl, dtype=float), vctrl_points[0], vctrl_points[-1])
        result = curve.derivative()(v)
        return float(result) if result.ndim == 0 else result

    def vctrl_for(self, band, frequency):
        """vctrl that puts the band on frequency, or None when out of reach."""
        vctrl, values, curve = self._curve(band)
        if frequency < values.min() or frequency > values.max():
            return None

        # first crossing, in case the curve is not monotone at an end
        offset = values - frequency
        for index in range(len(vctrl) - 1):
            if offset[index] == 0:
                return float(vctrl[index])
            if offset[index] * offset[index + 1] < 0:
                return float(brentq(lambda v: curve(v) - frequency,
                                    vctrl[index], vctrl[index + 1], xtol=1e-9))
        return float(vctrl[-1])

    def _curve(self, band):
        try:
            return self._curves[band]
        except KeyError:
            raise KeyError(f"band {band} is not in the tuning table") from None
