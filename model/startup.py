import json
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from model import loop, noise, search, transient
from model.tuning import Tuning

N_RANGE = range(10, 21)
LOCK_TOLERANCE = 10e-12
ACQUISITION_CYCLES = 1000
FINAL_CYCLES = 64
PATH_OFFSETS = 12
START_PHASES = 8
TARGET_SHIFTS = np.linspace(-0.05, 0.05, 21)
COUNT_PHASES = (0.0, 0.5, 0.999)
BANDWIDTH_WINDOW = (8e6, 16e6)
BANDWIDTH_TARGET = (BANDWIDTH_WINDOW[0] * BANDWIDTH_WINDOW[1]) ** 0.5
MIN_PHASE_MARGIN = 50.0
DETECTOR_GRID = 1001
# characteristics are blended in seconds within a fifth of the shorter period of balance, which
# holds the linear range and the knee at every corner
ALIGNED_SPAN = 0.2
CHECK_KD_TOLERANCE = 0.15
CHECK_BALANCE_TOLERANCE = 1e-12


@dataclass
class Corner:
    """Block characterisation at one corner, as the model reads it."""

    name: str
    vdd: float
    temperature: float
    tuning_rows: list
    detector: dict
    trim_ratios: list
    helper_up: float
    helper_dn: float
    acquisition_zone: tuple
    hold_zone: tuple
    helper_gates: dict = field(default_factory=dict)
    leakage: float = 0.0
    duty: float = 0.05
    pump_delay: float = 30e-12
    rspread: float = 1.0
    cspread: float = 1.0
    wscale: float = 1.0
    c_ring: float = 0.0
    vmid: float = None
    detector_code: int = loop.MIDDLE_CODE
    source: str = "schematic"
    network: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.vmid is None:
            self.vmid = self.vdd / 2
        self.tuning = Tuning(self.tuning_rows)
        if len(self.trim_ratios) != 16:
            raise ValueError(f"{len(self.trim_ratios)} trim ratios, expected 16")
        if len(self.detector) < 1:
            raise ValueError("no detector characteristic")

    @property
    def window(self):
        return 0.15, self.vdd - 0.15

    def save(self, path):
        data = asdict(self)
        data["tuning_rows"] = [[int(b), float(v), float(f)] for b, v, f in self.tuning_rows]
        data["trim_ratios"] = [float(r) for r in self.trim_ratios]
        data["detector"] = {str(f): [list(map(float, e)), list(map(float, i))]
                            for f, (e, i) in self.detector.items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["detector"] = {float(f): (np.array(e), np.array(i))
                            for f, (e, i) in data["detector"].items()}
        data["tuning_rows"] = [tuple(row) for row in data["tuning_rows"]]
        data["acquisition_zone"] = tuple(data["acquisition_zone"])
        data["hold_zone"] = tuple(data["hold_zone"])
        return cls(**data)


def detector_at(corner, frequency):
    """Detector characteristic at a ring frequency, from the two measured about it.

    The sampler's lag is a time, so the measured characteristics are aligned
    on their balance points and blended in seconds of error, weighted
    linearly in frequency. Balance and Kd then follow the same weights. Only
    beyond ALIGNED_SPAN of the balance are the errors stretched, so that
    each characteristic's tails reach its own half period at the half period
    asked for. Outside the measured frequencies the nearer one is used.
    """
    measured = sorted(corner.detector)
    if len(measured) == 1 or frequency <= measured[0]:
        low = high = measured[0]
    elif frequency >= measured[-1]:
        low = high = measured[-1]
    else:
        index = int(np.searchsorted(measured, frequency))
        low, high = measured[index - 1], measured[index]
    weight = 0.0 if low == high else (frequency - low) / (high - low)
    parts = [(1.0 - weight, low), (weight, high)] if low != high else [(1.0, low)]
    characteristics = [(share, transient.Characteristic(*corner.detector[f], 1.0 / f))
                       for share, f in parts]
    return blended(characteristics, 1.0 / frequency)


def stretch(offset, from_ends, to_ends, span):
    """Offset from balance moved from one period's reach to another's beyond span.

    The ends are the distances from the balance point to the half period
    below and above it, so the half periods map onto each other.
    """
    offset = np.asarray(offset, dtype=float)
    side = (offset > 0).astype(int)
    start = np.array(from_ends)[side]
    end = np.array(to_ends)[side]
    scaled = np.sign(offset) * (span + (np.abs(offset) - span) * (end - span) / (start - span))
    return np.where(np.abs(offset) > span, scaled, offset)


def blended(characteristics, period):
    """Characteristic of a period from (weight, Characteristic) pairs aligned on their balance."""
    half = period / 2
    balances = [item.balance() for _, item in characteristics]
    balance = sum(share * value for (share, _), value in zip(characteristics, balances))
    span = ALIGNED_SPAN * min([period] + [item.period for _, item in characteristics])
    ends = (half + balance, half - balance)

    # every measured breakpoint lands on the grid, so the blend is exact near balance
    offsets = [np.linspace(-half, half, DETECTOR_GRID) - balance]
    for (_, item), own in zip(characteristics, balances):
        own_ends = (item.period / 2 + own, item.period / 2 - own)
        offsets.append(stretch(item.errors - own, own_ends, ends, span))
    errors = np.unique(np.clip(np.concatenate(offsets) + balance, -half, half))
    errors = errors[np.concatenate(([True], np.diff(errors) > 1e-16))]

    currents = np.zeros_like(errors)
    for (share, item), own in zip(characteristics, balances):
        own_ends = (item.period / 2 + own, item.period / 2 - own)
        currents += share * item(own + stretch(errors - balance, ends, own_ends, span))
    return transient.Characteristic(errors, currents, period)


def detector_check(corner, frequency, errors, currents):
    """Measured characteristic at a middle frequency against the interpolated one."""
    measured = transient.Characteristic(errors, currents, 1.0 / frequency)
    modelled = detector_at(corner, frequency)
    result = {"frequency": frequency,
              "balance_measured": measured.balance(), "balance_model": modelled.balance(),
              "kd_measured": measured.slope(), "kd_model": modelled.slope()}
    result["kd_ratio"] = result["kd_model"] / result["kd_measured"]
    result["balance_difference"] = result["balance_model"] - result["balance_measured"]
    result["ok"] = bool(abs(result["kd_ratio"] - 1) <= CHECK_KD_TOLERANCE
                        and abs(result["balance_difference"]) <= CHECK_BALANCE_TOLERANCE)
    return result


def helper(corner):
    """The helper of the corner with the gate measured at its acquisition code.

    The hold zone has no measured gate, so there every pulse past its
    extrapolated edge counts, which errs towards a hand-over failure.
    """
    try:
        paths = corner.helper_gates["acquisition"]
        gate = tuple(transient.Gate(*paths[side]) for side in ("up", "dn"))
    except (KeyError, TypeError) as missing:
        raise ValueError(f"no measured acquisition gate: {missing}") from None
    return transient.Helper(corner.helper_up, corner.helper_dn, tuple(corner.acquisition_zone),
                            tuple(corner.hold_zone), gates={"acquisition": gate})


def parameters(corner, n, band, code):
    """LoopParameters at the lock point of band for N, or None when out of reach."""
    f_vco = n * search.F_REF
    vctrl = corner.tuning.vctrl_for(band, f_vco)
    if vctrl is None or not corner.window[0] <= vctrl <= corner.window[1]:
        return None, None
    detector = detector_at(corner, f_vco)
    params = loop.LoopParameters(
        kd=detector.slope(), kvco=corner.tuning.slope(band, vctrl), n=n,
        trim=corner.trim_ratios[code] / corner.trim_ratios[corner.detector_code],
        duty=corner.duty, pump_delay=corner.pump_delay, leakage=corner.leakage,
        rspread=corner.rspread, cspread=corner.cspread, wscale=corner.wscale,
        c_ring=corner.c_ring, characteristic=detector, **corner.network)
    return params, vctrl


# band search

def counter(corner, scale=1.0, phase=0.0):
    def count(band, cycles):
        edges = corner.tuning.frequency(band, corner.vmid) * scale / 4 * cycles / search.F_REF
        return int(np.floor(edges + phase))
    return count


def reachable(corner, band, frequency, scale=1.0):
    vctrl = corner.tuning.vctrl_for(band, frequency / scale)
    return vctrl is not None and corner.window[0] <= vctrl <= corner.window[1]


def search_cases(corner, reach_q8=search.REACH_Q8, shifts=TARGET_SHIFTS, phases=COUNT_PHASES):
    """Every search over N, target position and count phase, and whether it missed.

    A target position scales the whole tuning table, so the target falls at
    every point across a band step. A miss is a band kept that cannot
    reach the target inside the vctrl window, or CAL_ERR while some band could.
    """
    rows = []
    for n in N_RANGE:
        target = n * search.F_REF
        for shift in shifts:
            scale = 1.0 + shift
            possible = any(reachable(corner, band, target, scale) for band in corner.tuning.bands)
            for phase in phases:
                result = search.search(counter(corner, scale, phase), n, reach_q8)
                if result.cal_err:
                    miss = possible
                else:
                    miss = not reachable(corner, result.band, target, scale)
                rows.append({"n": n, "shift": shift, "phase": phase, "band": result.band,
                             "cal_err": result.cal_err, "possible": possible, "miss": miss,
                             "cycles": result.cycles})
    return rows


def chosen_bands(corner, n, reach_q8=search.REACH_Q8):
    """Bands the search keeps for N at the corner's own table, over count phases."""
    found = {}
    for phase in COUNT_PHASES:
        result = search.search(counter(corner, 1.0, phase), n, reach_q8)
        found.setdefault(result.band, result)
    return found


# bandwidth and margin after trim

def bandwidth_rows(corner, base=loop.TRIM_BASE, slope=loop.TRIM_SLOPE,
                   reach_q8=search.REACH_Q8):
    rows = []
    for n in N_RANGE:
        for band, result in chosen_bands(corner, n, reach_q8).items():
            code = loop.trim_code(band, base, slope)
            params, vctrl = parameters(corner, n, band, code)
            row = {"n": n, "band": band, "cal_err": result.cal_err, "code": code}
            if params is None:
                row.update(vctrl=float("nan"), kvco=float("nan"), kd=float("nan"),
                           bandwidth=float("nan"), phase_margin=float("nan"))
            else:
                margins = loop.margins(params)
                row.update(vctrl=vctrl, kvco=params.kvco, kd=params.kd,
                           bandwidth=margins.bandwidth, phase_margin=margins.phase_margin)
            rows.append(row)
    return rows


@dataclass
class TrimFit:
    """Figures of one trim law over a set of cases."""

    base: int
    slope: int
    bw_min: float
    bw_max: float
    pm_min: float
    worst_log: float
    meets: bool


def trim_fit(cases, base, slope, window=BANDWIDTH_WINDOW, min_margin=MIN_PHASE_MARGIN,
             target=BANDWIDTH_TARGET):
    """Bandwidths and margins of every case at the code a trim law gives its band."""
    bandwidths, margins = [], []
    for case in cases:
        code = loop.trim_code(case["band"], base, slope)
        bandwidths.append(case["bandwidth"][code])
        margins.append(case["phase_margin"][code])
    bandwidths, margins = np.array(bandwidths), np.array(margins)
    finite = bool(np.all(np.isfinite(bandwidths)) and np.all(np.isfinite(margins)))
    if finite:
        worst = float(np.max(np.abs(np.log(bandwidths / target))))
        low, high, margin = float(bandwidths.min()), float(bandwidths.max()), float(margins.min())
    else:
        worst, low, high, margin = np.inf, float("nan"), float("nan"), float("nan")
    meets = finite and window[0] <= low and high <= window[1] and margin >= min_margin
    return TrimFit(base, slope, low, high, margin, worst, meets)


def checked_cases(cases):
    cases = list(cases)
    if not cases:
        raise ValueError("no trim cases")
    for case in cases:
        try:
            band = int(case["band"])
            rows = [np.asarray(case[key], dtype=float) for key in ("bandwidth", "phase_margin")]
        except (KeyError, TypeError, ValueError) as exc:
            raise ValueError(f"trim case unreadable: {exc}") from None
        if not 0 <= band <= 31 or any(row.shape != (16,) for row in rows):
            raise ValueError(f"trim case of band {band} lacks a value at each of the 16 codes")
    return cases


def best_trim(cases, window=BANDWIDTH_WINDOW, min_margin=MIN_PHASE_MARGIN,
              target=BANDWIDTH_TARGET):
    """The trim law whose bandwidths lie nearest target in log, among those that meet.

    cases are dicts of band, bandwidth and phase_margin at the 16 codes,
    from any N and corners. A law meets when every case lies in window with
    at least min_margin. When none meets, the nearest of all is returned
    with meets false.
    """
    cases = checked_cases(cases)
    fits = [trim_fit(cases, base, slope, window, min_margin, target)
            for base in range(16) for slope in range(-8, 8)]
    return min(fits, key=lambda fit: (not fit.meets, fit.worst_log, abs(fit.slope), fit.base))


def trim_cases(corner, reach_q8=search.REACH_Q8):
    """Bandwidth and margin at each code for every band the search keeps over N."""
    cases = []
    for n in N_RANGE:
        for band in chosen_bands(corner, n, reach_q8):
            bandwidths, margins = [], []
            for code in range(16):
                params, _ = parameters(corner, n, band, code)
                result = loop.margins(params) if params is not None else None
                bandwidths.append(float("nan") if result is None else result.bandwidth)
                margins.append(float("nan") if result is None else result.phase_margin)
            cases.append({"corner": corner.name, "n": n, "band": band, "bandwidth": bandwidths,
                          "phase_margin": margins})
    return cases


# start-up

def start_up(corner, n, base=loop.TRIM_BASE, slope=loop.TRIM_SLOPE, reach_q8=search.REACH_Q8,
             paths=PATH_OFFSETS, phases=START_PHASES, cycles=ACQUISITION_CYCLES):
    """Cold start-ups at N over path offset and start phase, at the corner's own table.

    Each band the search can keep is started from vmid with every path offset
    over one ring period and every PFD start offset over one reference
    period. Returns a list of dicts, one per band.
    """
    t_vco = 1.0 / (n * search.F_REF)
    outcomes = []
    for band, result in chosen_bands(corner, n, reach_q8).items():
        preset_and_search = search.PRESET_CYCLES + result.cycles
        code = loop.trim_code(band, base, slope)
        params, _ = parameters(corner, n, band, code)
        if result.cal_err or params is None:
            outcomes.append({"band": band, "reached": False, "cal_err": result.cal_err,
                             "lock_time": float("inf"), "handover_failures": paths * phases,
                             "wrong_harmonic": 0, "cases": paths * phases})
            continue
        simulator = transient.Simulator(params, transient.Ring(corner.tuning, band),
                                        params.characteristic.scaled(1.0), helper(corner),
                                        corner.vmid)
        path = np.repeat(np.arange(paths) / paths * t_vco, phases)
        start = np.tile((np.arange(phases) / phases - 0.5) * search.F_REF ** -1, paths)
        run = simulator.run(cycles, start, path)
        final = run.frequency[-FINAL_CYCLES:].mean(axis=0)
        wrong = np.abs(final - params.f_vco) > search.F_REF / 2
        settled = run.settled_cycle
        times = np.where(settled >= 0, (preset_and_search + settled) / search.F_REF, np.inf)
        outcomes.append({"band": band, "reached": True, "cal_err": False,
                         "lock_time": float(np.max(times)),
                         "handover_failures": int(np.count_nonzero(run.helper_after_handover)),
                         "wrong_harmonic": int(np.count_nonzero(wrong)),
                         "cases": int(start.size), "run": run})
    return outcomes


def harmonic_starts(corner, n, base=loop.TRIM_BASE, slope=loop.TRIM_SLOPE,
                    reach_q8=search.REACH_Q8, paths=PATH_OFFSETS, cycles=ACQUISITION_CYCLES):
    """Detector enabled with the ring on N - 1 or N + 1 and the hold zone in place.

    Counts the runs whose ring is still on a wrong harmonic at the end.
    The ring is placed on the harmonic inside the chosen band where it can
    be, and at the nearer end of the window otherwise.
    """
    t_vco = 1.0 / (n * search.F_REF)
    held = 0
    total = 0
    for band, result in chosen_bands(corner, n, reach_q8).items():
        code = loop.trim_code(band, base, slope)
        params, _ = parameters(corner, n, band, code)
        if result.cal_err or params is None:
            continue
        simulator = transient.Simulator(params, transient.Ring(corner.tuning, band),
                                        params.characteristic, helper(corner), corner.vmid)
        for harmonic in (n - 1, n + 1):
            vctrl = corner.tuning.vctrl_for(band, harmonic * search.F_REF)
            if vctrl is None:
                vctrl = corner.window[1] if harmonic > n else corner.window[0]
            path = np.arange(paths) / paths * t_vco
            run = simulator.run(cycles, np.zeros(paths), path, vctrl0=vctrl, sspd_at_start=True)
            final = run.frequency[-FINAL_CYCLES:].mean(axis=0)
            held += int(np.count_nonzero(np.abs(final - params.f_vco) > search.F_REF / 2))
            total += paths
    return held, total


def figures(corner, base=loop.TRIM_BASE, slope=loop.TRIM_SLOPE, reach_q8=search.REACH_Q8):
    """The model's figures of the locked rows at the corner, with the tables behind them."""
    rows = bandwidth_rows(corner, base, slope, reach_q8)
    usable = [row for row in rows if not row["cal_err"]]
    bandwidths = np.array([row["bandwidth"] for row in usable])
    margins = np.array([row["phase_margin"] for row in usable])
    searches = search_cases(corner, reach_q8)

    lock = {}
    handover = 0
    wrong = 0
    starts = {}
    for n in N_RANGE:
        outcomes = start_up(corner, n, base, slope, reach_q8)
        starts[n] = outcomes
        handover += sum(outcome["handover_failures"] for outcome in outcomes)
        wrong += sum(outcome["wrong_harmonic"] for outcome in outcomes)
        lock[n] = max(outcome["lock_time"] for outcome in outcomes)
        held, _ = harmonic_starts(corner, n, base, slope, reach_q8)
        wrong += held

    def worst(values, pick):
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            return float("nan")
        return float(pick(values))

    result = {
        "lock_time_2g5_us": lock[10] * 1e6,
        "lock_time_5g0_us": lock[20] * 1e6,
        "bw_min_mhz": worst(bandwidths, np.min) / 1e6,
        "bw_max_mhz": worst(bandwidths, np.max) / 1e6,
        "pm_min_deg": worst(margins, np.min),
        "wrong_harmonic_locks": wrong,
        "handover_failures": handover,
        "search_misses": sum(int(row["miss"]) for row in searches),
    }
    return result, {"bandwidth": rows, "search": searches, "lock": lock, "starts": starts}


def with_corner(corner, **changes):
    return replace(corner, **changes)


# jitter

def jitter_budget(corner, n=20, base=loop.TRIM_BASE, slope=loop.TRIM_SLOPE,
                  reach_q8=search.REACH_Q8, frequency=None):
    """Closed-loop phase noise by source at N, worst of the bands the search keeps."""
    data = corner.extra
    missing = [key for key in ("ring_noise", "pump_noise", "hold_capacitance") if key not in data]
    if missing:
        raise ValueError(f"no noise characterisation: {', '.join(missing)}")
    frequency = noise.frequency_grid() if frequency is None else frequency
    ring = data["ring_noise"]
    points = np.asarray(ring["noise_phase"])
    sensitivity = np.interp(points, ring["isf_phase"], ring["isf_rad_per_c"], period=1.0)
    ring_psd = ring["nodes"] * noise.ring_psd_from_isf(
        frequency, [(sensitivity, ring["white_a2_hz"], ring["flicker_a2"])])

    worst = None
    for band in chosen_bands(corner, n, reach_q8):
        params, _ = parameters(corner, n, band, loop.trim_code(band, base, slope))
        if params is None:
            continue
        from_r1, from_r3 = noise.resistor_vctrl_psd(params, frequency, corner.temperature)
        pump = data["pump_noise"]
        slope_v = params.kd / (pump["gm_s"] * params.duty)
        sampler = noise.sampler_timing_psd(params, data["hold_capacitance"], slope_v,
                                           corner.temperature)
        ring_sources = {"ring": ring_psd,
                        "R1": noise.vctrl_to_phase(params, frequency, from_r1),
                        "R3": noise.vctrl_to_phase(params, frequency, from_r3)}
        detector_sources = {
            "sampler": noise.detector_psd(params, frequency, sampler),
            "pumps": noise.detector_psd(params, frequency,
                                        noise.pump_timing_psd(params, pump["white_a2_hz"],
                                                               pump["flicker_a2"] / frequency,
                                                               params.kd)),
            "reference": noise.reference_psd(frequency, n)}
        result = noise.budget(params, frequency, ring_sources, detector_sources)
        if worst is None or result.total_jitter > worst.total_jitter:
            worst = result
    if worst is None:
        raise ValueError(f"no band reaches N = {n}, so there is no jitter estimate")
    return worst
