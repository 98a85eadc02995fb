import numpy as np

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
