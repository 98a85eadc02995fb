from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _signal(t, v):
    t = _vector(t, "time", minimum=2)
    v = _vector(v, "signal", minimum=2)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but the signal has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The file holds one header line of vector names, the first of which must be
    ``time``, then one row per time point. A requested name matches a header
    name exactly (case-insensitive), and a bare node name such as ``out`` also
    matches ``v(out)``. Returns ``{"time": t, name: v, ...}`` keyed by the
    names as given.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")
    try:
        text = path.read_text()
    except OSError as exc:
        raise ValueError(f"cannot read {path}: {exc}") from None

    lines = text.rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: empty file or empty header")
    header = [word.lower() for word in lines[0].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, expected 'time'")

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, needs at least 2")
    for number, line in enumerate(rows, start=2):
        if len(line.split()) != len(header):
            raise ValueError(
                f"{path} line {number}: {len(line.split())} fields, "
                f"header has {len(header)}"
            )
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path}: non-numeric data: {exc}") from None
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise ValueError(f"{path} line {bad}: NaN or infinity")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0)) + 3
        raise ValueError(f"{path} line {bad}: time is not strictly increasing")

    result = {"time": time}
    for name in names:
        key = str(name).lower()
        columns = [i for i, word in enumerate(header) if word == key]
        if not columns:
            columns = [i for i, word in enumerate(header) if word == f"v({key})"]
        if len(columns) != 1:
            found = "not found" if not columns else "found more than once"
            raise ValueError(f"{path}: vector {name!r} {found} in {lines[0].split()}")
        result[name] = data[:, columns[0]]
    return result


def crossings(t, v, level, edge):
    """Times at which v crosses level, by linear interpolation.

    A sample exactly at level counts as above it. With edge "rise" the
    crossings from below to above are returned, with "fall" the opposite.
    A signal that never crosses gives an empty array.
    """
    t, v = _signal(t, v)
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_frequency(edges, tolerance=0.01):
    """Frequency in Hz from the mean period of a run of edges.

    Every period must lie within tolerance (a fraction) of the median period.
    A glitch or a missed edge then fails instead of reading as a faster or a
    slower clock.
    """
    edges = _vector(edges, "edges", minimum=3)
    tolerance = _number(tolerance, "tolerance")
    if not 0 < tolerance < 0.5:
        raise ValueError(f"tolerance must lie between 0 and 0.5, got {tolerance}")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edges are not strictly increasing")
    median = np.median(periods)
    spread = np.abs(periods / median - 1)
    if spread.max() > tolerance:
        bad = int(np.argmax(spread))
        raise ValueError(
            f"unsteady periods: {periods[bad]:.6g} s after the edge at {edges[bad]:.6g} s "
            f"against a median of {median:.6g} s"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency(t, v, level, skip=2, tolerance=0.01):
    """Frequency in Hz from the rising crossings of level, by edge_frequency.

    The first ``skip`` rising crossings are dropped so that start-up does not
    count, and at least 3 must be left.
    """
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    rising = crossings(t, v, level, "rise")[skip:]
    if rising.size < 3:
        raise ValueError(
            f"{rising.size} rising crossings of {level} left after skipping {skip}, needs 3"
        )
    return edge_frequency(rising, tolerance)


def duty_cycle(t, v, level):
    """Lowest and highest duty cycle in percent over the full periods.

    A period runs from one rising crossing of level to the next, and its duty
    cycle is the time above level over the period.
    """
    rising = crossings(t, v, level, "rise")
    falling = crossings(t, v, level, "fall")
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising crossings of {level}, needs 2 for a full period")

    # one fall lies inside each full period because crossings alternate
    fall_index = np.searchsorted(falling, rising[:-1], side="right")
    high = falling[fall_index] - rising[:-1]
    duty = 100.0 * high / np.diff(rising)
    return float(duty.min()), float(duty.max())


def count_per_window(window_edges, edges):
    """Number of edges in each window [w_i, w_i+1).

    The window edges must be strictly increasing. An empty list of edges is a
    valid observation (a dead clock) and gives a count of zero in every window.
    """
    windows = _vector(window_edges, "window edges", minimum=2)
    if np.any(np.diff(windows) <= 0):
        raise ValueError("window edges are not strictly increasing")
    if edges is None:
        raise ValueError("edges missing")
    edges = np.sort(_vector(edges, "edges", minimum=0))
    position = np.searchsorted(edges, windows, side="left")
    return np.diff(position)


def count_errors(window_edges, edges, n):
    """Number of windows whose edge count is not n."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"n must be a non-negative integer, got {n!r}")
    counts = count_per_window(window_edges, edges)
    return int(np.count_nonzero(counts != n))


def full_swing_edges(t, v, low, high):
    """Rising-edge times of the cycles that go below low and then above high.

    Each time is the interpolated crossing of high. A runt that turns back
    before high gives no edge, and a cycle that does not first fall below low
    is not counted again.
    """
    t, v = _signal(t, v)
    low = _number(low, "low")
    high = _number(high, "high")
    if low >= high:
        raise ValueError(f"low ({low}) must be below high ({high})")

    rise_index = np.flatnonzero((v[:-1] < high) & (v[1:] >= high))
    below_index = np.flatnonzero(v < low)
    times = []
    last = -1
    for i in rise_index:
        # armed only by a sample below low since the last counted edge
        first_below = np.searchsorted(below_index, last + 1)
        if first_below < below_index.size and below_index[first_below] <= i:
            times.append(t[i] + (high - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            last = i
    return np.array(times)


def pulse_count(t, v, level, min_width):
    """Number of pulses above level that last at least min_width seconds.

    A pulse cut off by the start or the end of the record is judged by the part
    that is seen. Its true width can only be longer, so a long pulse is never
    missed at the ends of the record.
    """
    t, v = _signal(t, v)
    level = _number(level, "level")
    min_width = _number(min_width, "min_width")
    if min_width <= 0:
        raise ValueError(f"min_width must be positive, got {min_width}")

    starts = crossings(t, v, level, "rise")
    ends = crossings(t, v, level, "fall")
    if v[0] >= level:
        starts = np.concatenate(([t[0]], starts))
    if v[-1] >= level:
        ends = np.concatenate((ends, [t[-1]]))
    widths = ends - starts
    return int(np.count_nonzero(widths >= min_width))


def phase_errors(sample_times, t, vdiff):
    """Phase error of each sampling instant against the ring, in seconds.

    For every sampling instant s (the falling edge of smp) the error is
    s minus the nearest RISING zero crossing of vdiff = v(vp) - v(vn).

    error > 0: the ring crossed zero before the sample, so the ring is EARLY
    relative to the reference (hp - hn > 0 and gmpump sinks).
    error < 0: the ring crosses after the sample, so the ring is LATE
    (hp - hn < 0 and gmpump sources).

    Every sampling instant must lie between two rising crossings of the
    record, because a crossing outside the record could be the nearer one.
    """
    samples = _vector(sample_times, "sample times", minimum=1)
    rising = crossings(t, vdiff, 0.0, "rise")
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising zero crossings of vdiff, needs 2")
    outside = (samples < rising[0]) | (samples > rising[-1])
    if np.any(outside):
        raise ValueError(
            f"sample time {samples[outside][0]:.6g} s is not between two rising "
            f"crossings ({rising[0]:.6g} to {rising[-1]:.6g} s)"
        )

    after = np.clip(np.searchsorted(rising, samples), 1, rising.size - 1)
    before = after - 1
    nearest = np.where(
        samples - rising[before] <= rising[after] - samples, rising[before], rising[after]
    )
    return samples - nearest


def settled_error(errors):
    """Worst absolute value of the given errors, in the unit they are given in."""
    errors = _vector(errors, "errors", minimum=1)
    return float(np.max(np.abs(errors)))


def mean_over(t, v, t0, t1):
    """Time average of a signal over [t0, t1], trapezoidal, with both ends interpolated."""
    t, v = _signal(t, v)
    t0 = _number(t0, "t0")
    t1 = _number(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.6g} to {t1:.6g} s is not inside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0))


def average_power(t, i_supply, vdd, t0, t1):
    """Average power in W delivered by a supply source over [t0, t1].

    ngspice reports a source current as positive when it flows into the +
    terminal, so a supply that delivers power shows a negative current. The
    power returned is -vdd times the mean current and is positive for a supply
    that delivers. A result that is not positive means the current has the
    wrong sign or comes from the wrong source, and raises.
    """
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    power = -vdd * mean_over(t, i_supply, t0, t1)
    if power <= 0:
        raise ValueError(f"supply delivers {power:.6g} W, check the current sign and source")
    return float(power)


def worst(values, kind="max"):
    """Largest (kind "max") or smallest (kind "min") of the values."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be 'max' or 'min', got {kind!r}")
    values = _vector(values, "values", minimum=1)
    return float(values.max() if kind == "max" else values.min())
