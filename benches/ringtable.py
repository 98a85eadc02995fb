import numpy as np

import waveforms

TARGET_LOW = 2.5e9
TARGET_HIGH = 5.0e9


def _table(f_low, f_high):
    try:
        f_low = np.asarray(f_low, dtype=float)
        f_high = np.asarray(f_high, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"tuning table is not numeric: {exc}") from None
    if f_low.ndim != 1 or f_low.shape != f_high.shape:
        raise ValueError(f"tuning table columns have shapes {f_low.shape} and {f_high.shape}")
    if f_low.size < 2:
        raise ValueError(f"tuning table has {f_low.size} bands, needs at least 2")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise ValueError("tuning table contains NaN or infinity")
    if np.any(f_low <= 0) or np.any(f_high <= f_low):
        raise ValueError("every band needs 0 < f at the low vctrl end < f at the high end")
    return f_low, f_high


def band_overlaps(f_low, f_high, target_low=TARGET_LOW, target_high=TARGET_HIGH):
    """Overlap of each adjacent band pair, in % of the band step.

    f_low[b] and f_high[b] are the frequencies of band b at the two ends of
    the vctrl window, and band b + 1 is the slower of a pair. For bands b and
    b + 1 the shared span is min(f_high[b], f_high[b+1]) - max(f_low[b],
    f_low[b+1]) and the step is centre[b] - centre[b+1], with centre the mean
    of f_low and f_high. The overlap is 100 * shared / step, so a gap gives a
    negative overlap and 100 % means the pair shares one full step.

    Only pairs with at least one band whose range reaches into
    [target_low, target_high] are returned, as {b: overlap}. A pair whose
    slower band is not slower (step <= 0) breaks the band search and is
    given -100 %, so that it fails any floor.
    """
    f_low, f_high = _table(f_low, f_high)
    reaches = (f_high >= target_low) & (f_low <= target_high)
    centre = 0.5 * (f_low + f_high)
    result = {}
    for band in range(f_low.size - 1):
        if not (reaches[band] or reaches[band + 1]):
            continue
        step = centre[band] - centre[band + 1]
        if step <= 0:
            result[band] = -100.0
            continue
        shared = min(f_high[band], f_high[band + 1]) - max(f_low[band], f_low[band + 1])
        result[band] = 100.0 * shared / step
    if not result:
        raise ValueError("no band reaches into the target range")
    return result


def overlap_min(f_low, f_high, target_low=TARGET_LOW, target_high=TARGET_HIGH):
    """Least overlap of the pairs counted by band_overlaps, with its band."""
    overlaps = band_overlaps(f_low, f_high, target_low, target_high)
    band = min(overlaps, key=overlaps.get)
    return overlaps[band], band


def counted_bands(ends, target_low=TARGET_LOW, target_high=TARGET_HIGH, bands=32):
    """Bands of the pairs that band_overlaps counts, from the window ends known.

    ends maps a band to its (f_low, f_high). A pair is counted when either
    band reaches into [target_low, target_high], so every band that reaches
    brings both its neighbours. Returns the bands lowest first.
    """
    reaching = [band for band, (low, high) in ends.items()
                if high >= target_low and low <= target_high]
    return sorted({other for band in reaching for other in (band - 1, band, band + 1)
                   if 0 <= other < bands})


def overlap_of(ends, target_low=TARGET_LOW, target_high=TARGET_HIGH, bands=32):
    """overlap_min over the bands in ends, which must hold every counted pair.

    ends maps a band to its (f_low, f_high). Every band from the neighbour
    below the first reaching band to the neighbour above the last must be
    there. Returns the least overlap and the faster band of its pair.
    """
    for band, (low, high) in ends.items():
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise ValueError(f"band {band} has window ends {low!r} and {high!r}")
    reaching = [band for band, (low, high) in ends.items()
                if high >= target_low and low <= target_high]
    if not reaching:
        raise ValueError("no band reaches into the target range")
    block = range(max(min(reaching) - 1, 0), min(max(reaching) + 1, bands - 1) + 1)
    missing = [band for band in block if band not in ends]
    if missing:
        raise ValueError(f"bands {missing} are needed and were not measured")
    overlap, band = overlap_min([ends[band][0] for band in block],
                                [ends[band][1] for band in block], target_low, target_high)
    return overlap, band + block[0]


def band_for(f_low, f_high, target):
    """The band whose range brackets target nearest its middle.

    Nearness is measured as the distance from the centre of the range in
    units of the range width, so a band is preferred where target leaves the
    most room at both ends.
    """
    f_low, f_high = _table(f_low, f_high)
    inside = np.flatnonzero((f_low <= target) & (target <= f_high))
    if inside.size == 0:
        raise ValueError(f"no band brackets {target:.4g} Hz")
    centre = 0.5 * (f_low + f_high)
    distance = np.abs(target - centre[inside]) / (f_high[inside] - f_low[inside])
    return int(inside[np.argmin(distance)])


def tuning_point(vctrl, frequency, target):
    """vctrl that gives target, and the gain in Hz/V there, from a measured curve.

    The curve is interpolated linearly between measured points and must rise
    with vctrl. The gain is the slope of the segment holding target.
    """
    try:
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"tuning curve is not numeric: {exc}") from None
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise ValueError("tuning curve needs two equal columns of at least 2 points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("tuning curve contains NaN or infinity")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("tuning curve must rise strictly with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:.4g} Hz is outside the curve")
    segment = min(int(np.searchsorted(frequency, target, side="right")) - 1, vctrl.size - 2)
    gain = (frequency[segment + 1] - frequency[segment]) / (vctrl[segment + 1] - vctrl[segment])
    return vctrl[segment] + (target - frequency[segment]) / gain, gain


def _record(time, vdiff, vctrl=None):
    time, vdiff = waveforms._signal(time, vdiff)
    if vctrl is None:
        return time, vdiff
    vctrl = waveforms._vector(vctrl, "vctrl", minimum=2)
    if vctrl.size != time.size:
        raise ValueError(f"time has {time.size} points but vctrl has {vctrl.size}")
    return time, vdiff, vctrl


def _slice(time, first, last):
    """Index range of the samples from just before first to just after last."""
    start = max(int(np.searchsorted(time, first)) - 1, 0)
    stop = min(int(np.searchsorted(time, last)) + 1, time.size - 1)
    return slice(start, stop + 1)


def step_frequency(time, vdiff, vctrl, start, end, level, tolerance, periods=1):
    """Frequency of one step of a vctrl staircase, in Hz.

    The frequency is the inverse of the mean of the last `periods` full
    periods (rising zero crossings of vdiff) between start and end. vctrl
    must stay within tolerance of level over them, so a step that has not
    settled fails.
    """
    time, vdiff, vctrl = _record(time, vdiff, vctrl)
    if not start < end:
        raise ValueError(f"step window {start:.6g} to {end:.6g} s is empty")
    rising = waveforms.crossings(time, vdiff, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= end)]
    if rising.size < periods + 1:
        raise ValueError(f"{rising.size} rising crossings between {start:.6g} and {end:.6g} s, "
                         f"needs {periods + 1}")
    first, last = rising[-periods - 1], rising[-1]
    window = _slice(time, first, last)
    offset = np.abs(vctrl[window] - level).max()
    if offset > tolerance:
        raise ValueError(f"vctrl is {offset * 1e3:.2f} mV off {level:.4f} V "
                         f"between {first:.6g} and {last:.6g} s")
    return periods / (last - first)


def settle_times(time, vctrl, edges, levels, tolerance):
    """Time after each staircase edge until vctrl stays within tolerance.

    Step i runs from edges[i] to edges[i + 1] at levels[i]. The first step
    starts at its level and gives 0. A step that ends outside the tolerance
    fails.
    """
    time = waveforms._vector(time, "time", minimum=2)
    vctrl = waveforms._vector(vctrl, "vctrl", minimum=2)
    edges = waveforms._vector(edges, "edges", minimum=3)
    levels = waveforms._vector(levels, "levels", minimum=2)
    if vctrl.size != time.size or edges.size != levels.size + 1:
        raise ValueError("staircase needs one level a step and equal time and vctrl")
    settle = np.zeros(levels.size)
    for index in range(1, levels.size):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        outside = inside & (np.abs(vctrl - levels[index]) > tolerance)
        if not inside.any() or outside[np.flatnonzero(inside)[-1]]:
            raise ValueError(f"vctrl does not settle to {levels[index]:.4f} V in step {index}")
        if outside.any():
            last = int(np.flatnonzero(outside)[-1])
            settle[index] = time[last + 1] - edges[index]
    return settle


def time_constant(time, vctrl, edge, end, level, previous, high=0.5, low=0.1):
    """Time constant in s of vctrl settling after a staircase edge.

    A straight line is fitted to log |vctrl - level| while the distance to
    level falls from high to low of the step (previous to level), so ripple
    near the level and the edge itself are left out.
    """
    time = waveforms._vector(time, "time", minimum=2)
    vctrl = waveforms._vector(vctrl, "vctrl", minimum=2)
    step = abs(level - previous)
    if step <= 0:
        raise ValueError("a step of zero has no time constant")
    inside = (time >= edge) & (time < end)
    distance = np.abs(vctrl - level) / step
    inside &= (distance <= high) & (distance >= low)
    if inside.sum() < 5:
        raise ValueError(f"{int(inside.sum())} points between {high} and {low} of the step, needs 5")
    slope = np.polyfit(time[inside], np.log(distance[inside]), 1)[0]
    if slope >= 0:
        raise ValueError("vctrl does not approach its level")
    return -1.0 / slope


def start_frequency(time, vdiff, swing, periods=3):
    """Frequency in Hz of a ring from its first full-swing cycle on.

    A full-swing cycle goes below -swing / 2 and then above +swing / 2, so the
    small crossings of a ring that sits near zero before it starts are not
    counted. The frequency is taken over the following `periods` rising zero
    crossings, and every one of them must close a full-swing cycle.
    """
    time, vdiff = _record(time, vdiff)
    swing = waveforms._number(swing, "swing")
    if swing <= 0:
        raise ValueError(f"swing must be positive, got {swing}")
    full = waveforms.full_swing_edges(time, vdiff, -swing / 2, swing / 2)
    if full.size == 0:
        raise ValueError("no full-swing cycle")
    rising = waveforms.crossings(time, vdiff, 0.0, "rise")
    rising = rising[rising >= rising[rising < full[0]][-1]]
    if rising.size < periods + 1:
        raise ValueError(f"{rising.size} rising crossings from the first full-swing cycle, "
                         f"needs {periods + 1}")
    rising = rising[:periods + 1]
    for first, last in zip(rising[:-1], rising[1:]):
        if np.count_nonzero((full > first) & (full < last)) != 1:
            raise ValueError(f"the cycle from {first:.6g} s is not one full-swing cycle")
    window = _slice(time, rising[0], rising[-1])
    return waveforms.frequency(time[window], vdiff[window], 0.0, skip=0)


def slopes(vctrl, frequency):
    """Slope of each segment of a measured tuning curve, in Hz/V."""
    vctrl = waveforms._vector(vctrl, "vctrl", minimum=2)
    frequency = waveforms._vector(frequency, "frequency", minimum=2)
    if vctrl.size != frequency.size or np.any(np.diff(vctrl) <= 0):
        raise ValueError("tuning curve needs equal columns and rising vctrl")
    return np.diff(frequency) / np.diff(vctrl)
