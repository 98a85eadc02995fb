import os
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import ngspice_run  # noqa: E402
import waveforms  # noqa: E402
from model import loop, search  # noqa: E402
from model.startup import COUNT_PHASES, N_RANGE, TARGET_SHIFTS, Corner  # noqa: E402
from model.tuning import Tuning  # noqa: E402

VCTRL_MARGIN = 0.15
FINE_POINTS = 7
COARSE_POINTS = 3
DETECTOR_FREQUENCIES = (2.5e9, 5.0e9)
CHECK_FREQUENCY = 3.75e9
LOCK_N = {2.5e9: 10, 3.75e9: 15, 5.0e9: 20}
# requested errors of the probes near zero error, which bracket the balance point that the
# sampler moves by up to 15 ps from the unloaded crossing, and of the tails in ring periods
BALANCE_PROBES = (4e-12, 12e-12, 20e-12)
TAIL_FRACTIONS = (-0.38, 0.38)
# measured errors about the balance: Kd is the chord over +-2 ps, and the knee points give the
# current where the detector leaves its linear range and where it saturates
SLOPE_OFFSETS = (-2e-12, -1e-12, 1e-12, 2e-12)
KNEE_OFFSETS = (-9e-12, -5e-12, 5e-12, 9e-12)
PLACEMENT_PASSES = 3
LOCATE_STEPS = 6
LOCATE_STEP_PS = 3.0
LOCATE_WIDTH_PS = 4.0
PLACEMENT_TOLERANCE_PS = 0.5
SLOPE_TOLERANCE_PS = 0.75
KNEE_TOLERANCE_PS = 2.0
TREF = 1 / search.F_REF
EDGE = 20e-12
DZ_ACQ = "00"
DZ_HOLD = "10"


class Environment:
    def __init__(self):
        keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                "SIGNOFF_CORNER", "SIGNOFF_TEMP")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise RuntimeError("not run by signoff, missing " + " ".join(missing))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.rspread = float(os.environ.get("SIGNOFF_RSPREAD", "nan"))
        self.cspread = float(os.environ.get("SIGNOFF_CSPREAD", "nan"))
        self.wscale = float(os.environ.get("SIGNOFF_WSCALE", "nan"))
        if not all(np.isfinite([self.rspread, self.cspread, self.wscale])):
            raise RuntimeError("rspread, cspread or wscale missing from the corner")

    @property
    def window(self):
        return VCTRL_MARGIN, self.vdd - VCTRL_MARGIN

    @property
    def vmid(self):
        return loop.VMID_FRACTION * self.vdd

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        if data.exists():
            data.unlink()
        deck.write_text("\n".join(lines) + "\n")
        return ngspice_run.run(deck, self.folder / f"{name}.log")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


class Ledger:
    """CPU seconds spent in each step, ngspice runs included."""

    def __init__(self):
        self.spent = {}

    def call(self, name, function, *args, **kwargs):
        start = cpu_seconds()
        try:
            return function(*args, **kwargs)
        finally:
            self.spent[name] = self.spent.get(name, 0.0) + cpu_seconds() - start

    def summary(self):
        return ", ".join(f"{name} {value:.0f}" for name, value in self.spent.items())


def needed(module, name):
    function = getattr(module, name, None)
    if function is None:
        raise RuntimeError(f"benches/{module.__name__}.py has no {name}()")
    return function


# ring

def tuning_rows(env, ledger=None):
    """vmid and the window ends of the bands the model reads, seven points in the bands kept.

    The bands kept are found on the three-point table and then again on the
    merged one, whose seven-point bands can move a count across its target, so
    every band that the model locks in has its seven points.
    """
    import ring
    ledger = ledger or Ledger()
    table = needed(ring, "staged_table")
    rows = ledger.call("ring.staged_table", table, env.folder, env.header, env.netlist, env.vdd,
                       table_plan(env.vmid), coarse=COARSE_POINTS, points=FINE_POINTS,
                       processes=2)
    rows = sorted(tuple(row) for row in rows)
    points = Counter(row[0] for row in rows)
    read, kept = model_bands(rows, env.vmid)
    if read - set(points) or any(points[band] < FINE_POINTS for band in kept):
        raise ValueError("the tuning table lacks bands that the model reads or keeps")
    return rows


def table_plan(vmid):
    """The plan of ring.staged_table for the model's table.

    With the end bands alone, the bands read on a table interpolated in period
    between them are asked for. After that the bands read on the measured
    table are asked for, and once none is missing the bands kept are asked
    for at every level.
    """
    def plan(rows):
        measured = {row[0] for row in rows}
        if measured <= {0, 31}:
            return model_bands(rows + interpolated_rows(rows), vmid)[0], set()
        read, kept = model_bands(rows, vmid)
        return read, (set() if read - measured else kept)
    return plan


def interpolated_rows(rows):
    """Rows of the bands between 0 and 31, interpolated in period at each level of both."""
    curves = {band: {vctrl: frequency for b, vctrl, frequency in rows if b == band}
              for band in (0, 31)}
    levels = sorted(set(curves[0]) & set(curves[31]))
    if len(levels) < 2:
        raise ValueError("the end bands share fewer than two levels")
    return [(band, vctrl, 1 / ((1 - band / 31) / curves[0][vctrl] + band / 31 / curves[31][vctrl]))
            for band in range(1, 31) for vctrl in levels]


def model_bands(rows, vmid):
    """Bands that the model reads on a table of some of the bands, and the bands kept.

    read holds every band that a search visits at any N, target shift and
    count phase, and every band that may reach a target in the window. A
    search stops at a band missing from the table, which is read. A missing
    band may reach a target unless a faster band on the table lies wholly
    below every target or a slower one wholly above, because at every vctrl a
    higher band is slower. kept holds the bands that the searches at the
    table's own frequencies keep for N = 10 to 20, and is complete only when
    every band in read is on the table.
    """
    tuning = Tuning(rows)
    measured = set(tuning.bands)
    read, kept = set(), set()

    def visit(n, scale, phase):
        def count(band, cycles):
            read.add(band)
            if band not in measured:
                raise LookupError(band)
            return int(np.floor(tuning.frequency(band, vmid) * scale / 4 * cycles / search.F_REF
                                + phase))
        try:
            return search.search(count, n)
        except LookupError:
            return None

    targets = []
    for n in N_RANGE:
        for shift in TARGET_SHIFTS:
            targets.append(n * search.F_REF / (1 + shift))
            for phase in COUNT_PHASES:
                visit(n, 1 + shift, phase)
        for phase in COUNT_PHASES:
            result = visit(n, 1.0, phase)
            if result is not None:
                kept.add(result.band)

    # reach
    targets = np.array(targets)
    ends = {band: (float(np.min(tuning.points(band)[1])), float(np.max(tuning.points(band)[1])))
            for band in measured}
    for band in range(32):
        if band in ends:
            low, high = ends[band]
            if np.any((targets >= low) & (targets <= high)):
                read.add(band)
        elif not (any(ends[other][1] < targets.min() for other in ends if other < band)
                  or any(ends[other][0] > targets.max() for other in ends if other > band)):
            read.add(band)
    return read, kept


def landing_bands(rows):

    """Bands whose window holds some N times f_ref, and their neighbours."""
    ends = {}
    for band, _, frequency in rows:
        low, high = ends.get(band, (np.inf, 0.0))
        ends[band] = (min(low, frequency), max(high, frequency))
    found = set()
    for n in N_RANGE:
        target = n * search.F_REF
        for band, (low, high) in ends.items():
            if low <= target <= high:
                found.update(b for b in (band - 1, band, band + 1) if b in ends)
    return found


def vctrl_capacitance(env, band=16):
    """Capacitance of the ring's vctrl pins while it runs, by lock-in on a small sine.

    The DC point of the ring does not solve (the gate-only load devices
    leave floating thermal nodes), so the ring runs from .ic and vctrl
    carries 10 mV at 1 GHz on vmid through a source that also reads the
    current.
    """
    vmid = env.vmid
    amplitude, frequency, start, stop = 0.01, 1e9, 1e-9, 6e-9
    lines = ["ring vctrl capacitance", f".include {env.header}", f".include {env.netlist}",
             f".include {ROOT / 'circuits' / 'ring.sp'}", ".option method=trap",
             "Vdd vdd 0 {vdd}", f"Vtune vctrl 0 sin({vmid:.4f} {amplitude} {frequency:.4g})",
             "Rkick kick 0 10k"]
    lines += [f"Rb{bit} b{bit} {'vdd' if (band >> bit) & 1 else '0'} 10k" for bit in range(5)]
    lines += ["xring vdd 0 vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4 ring",
              ".ic " + " ".join(f"v({node})={level * env.vdd:.3f}" for node, level in
                                zip(("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4"),
                                    (1, 0, 0, 1, 1, 0, 0, 1))),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 2p uic", "wrdata vctrl_cap.txt i(vtune)", ".endc", ".end"]
    env.run("vctrl_cap", lines)
    data = waveforms.read_wrdata(env.folder / "vctrl_cap.txt", ["i(vtune)"])
    t = data["time"]
    inside = t >= start
    t, current = t[inside], -data["i(vtune)"][inside]
    omega = 2 * np.pi * frequency
    in_phase = np.trapezoid(current * np.cos(omega * t), t)
    weight = np.trapezoid(np.cos(omega * t) ** 2, t)
    capacitance = in_phase / weight / (amplitude * omega)
    if not 0 < capacitance < 1e-12:
        raise ValueError(f"ring vctrl capacitance implausible: {capacitance:.3g} F")
    return float(capacitance)


# detector

def detector_tables(env, rows):
    """Measured characteristics at the ends of the range, at the middle code, and the shift
    from requested to measured error near balance at each."""
    from model import transient
    tables, shifts = {}, {}
    guess = None
    for frequency in DETECTOR_FREQUENCIES:
        band, vctrl = lock_point(rows, env.vmid, frequency, env.window)
        runs = measure_detector(env, frequency, vctrl, band=band, guess=guess)
        errors, currents = runs.table()
        tables[frequency] = (errors, currents)
        shifts[frequency] = runs.shift()
        characteristic = transient.Characteristic(errors, currents, 1 / frequency)
        guess = (characteristic.balance(), shifts[frequency])
        print(f"detector at {frequency / 1e9:g} GHz: band {band}, code {loop.MIDDLE_CODE}, "
              f"balance {characteristic.balance() * 1e12:.2f} ps, Kd "
              f"{characteristic.slope() * 1e-3:.3f} nA/ps", file=sys.stderr)
    return tables, shifts


def detector_check(env, rows, corner, shifts):
    """A characteristic measured near balance at CHECK_FREQUENCY against the interpolated one.

    Only the points about the balance are measured, placed from the
    interpolated balance and the requested-to-measured map of the two
    measured frequencies, so the check costs a few runs.
    """
    from model import startup, transient
    band, vctrl = lock_point(rows, env.vmid, CHECK_FREQUENCY, env.window)
    modelled = startup.detector_at(corner, CHECK_FREQUENCY)
    shift = float(np.interp(CHECK_FREQUENCY, sorted(shifts), [shifts[f] for f in sorted(shifts)]))
    guess = (modelled.balance(), shift)
    try:
        errors, currents = measure_detector(env, CHECK_FREQUENCY, vctrl, band=band, guess=guess,
                                            tails=False).table()
    except ValueError as exc:
        # at ss_hot the ring of the detector's deck ran faster than the table in the band kept
        # for N = 15 and left the window, so the deck's own nearest band is tried
        print(f"detector check in band {band}: {exc}; the band nearest the target at vmid is "
              "used", file=sys.stderr)
        band, vctrl = None, env.vmid
        errors, currents = measure_detector(env, CHECK_FREQUENCY, vctrl, prefix="model_near",
                                            guess=guess, tails=False).table()
    result = startup.detector_check(corner, CHECK_FREQUENCY, errors, currents)
    result.update(band=-1 if band is None else int(band), vctrl=float(vctrl),
                  points=int(errors.size),
                  errors=[float(value) for value in errors],
                  currents=[float(value) for value in currents])
    measured = transient.Characteristic(errors, currents, 1 / CHECK_FREQUENCY)
    print(f"detector check at {CHECK_FREQUENCY / 1e9:g} GHz (N = {LOCK_N[CHECK_FREQUENCY]}, "
          f"band {'nearest' if band is None else band}, code {loop.MIDDLE_CODE}): balance "
          f"{result['balance_measured'] * 1e12:.2f} ps measured, {result['balance_model'] * 1e12:.2f} ps interpolated (within "
          f"{startup.CHECK_BALANCE_TOLERANCE * 1e12:g} ps); Kd {measured.slope() * 1e-3:.3f} "
          f"nA/ps measured, {result['kd_model'] * 1e-3:.3f} interpolated, ratio "
          f"{result['kd_ratio']:.3f} (within 1 +- {startup.CHECK_KD_TOLERANCE:g}): "
          f"{'agrees' if result['ok'] else 'DISAGREES'}", file=sys.stderr)
    return result


def lock_point(rows, vmid, frequency, window):
    """Band that the search keeps for the target on the tuning table, and its vctrl there."""
    from types import SimpleNamespace

    from model import startup
    corner = SimpleNamespace(tuning=Tuning(rows), vmid=vmid)
    for band in startup.chosen_bands(corner, LOCK_N[frequency]):
        vctrl = corner.tuning.vctrl_for(band, frequency)
        if vctrl is not None and window[0] <= vctrl <= window[1]:
            return band, float(vctrl)
    raise ValueError(f"no band that the search keeps reaches {frequency / 1e9:g} GHz in the window")


class DetectorRuns:
    """The ring-driven detector deck at one lock point, and the points measured on it."""

    def __init__(self, sspd, setup, prefix, drive, memory, offsets, period):
        self.sspd = sspd
        self.period = period
        self.span = True
        self.setup = setup
        self.prefix = prefix
        self.drive = drive
        self.memory = memory
        self.offsets = offsets
        self.rows = []
        self.runs = 0
        self.decks = 0

    def measure(self, requested, kinds, near_balance):
        """Points at requested errors (s); near balance the held voltage starts at the tap
        plus the steady held offset, elsewhere a short first run gives it."""
        if not requested:
            return
        kinds = [kinds] * len(requested) if isinstance(kinds, str) else list(kinds)
        sspd, drive = self.sspd, self.drive
        starts = None
        if near_balance:
            taps = sspd.point_runs(self.setup, drive, requested, drive.stops[0])
            starts = [(run["hold_p"] + self.offsets[0], run["hold_n"] + self.offsets[1])
                      for run in taps]
        else:
            self.runs += len(requested)
        name = f"{self.prefix}_char{self.decks}"
        self.decks += 1
        runs, records = sspd.steady_points(self.setup, name, drive, requested, drive.stops[0],
                                           self.memory, starts)
        self.runs += len(runs)
        for error, kind, data in zip(requested, kinds, records):
            row = sspd.charge_point(data, self.setup["vdd"], drive.tref)
            row.update(requested_s=error, kind=kind)
            self.rows.append(row)

    def errors_ps(self):
        return np.array([row["error_ps"] for row in self.rows])

    def balance_ps(self):
        """Falling zero crossing nearest zero error, or a line through the two smallest currents."""
        errors = self.errors_ps()
        currents = np.array([row["current_na"] for row in self.rows])
        try:
            return self.sspd.balance_point(errors, currents)
        except ValueError:
            if errors.size < 2:
                raise
            first, second = np.argsort(np.abs(currents))[:2]
            if currents[first] == currents[second]:
                raise
            return float(errors[first] - currents[first] * (errors[second] - errors[first])
                         / (currents[second] - currents[first]))

    def locate(self):
        """Error (ps) of the next point that narrows the bracket of the balance, or None.

        The characteristic saturates a few ps from balance, so a line through
        a wide bracket says little: the point steps LOCATE_STEP_PS in from the
        end nearer zero error until the bracket is LOCATE_WIDTH_PS wide.
        """
        rows = sorted(self.rows, key=lambda row: row["error_ps"])
        errors = np.array([row["error_ps"] for row in rows])
        currents = np.array([row["current_na"] for row in rows])
        if np.all(currents > 0):
            return float(errors[-1] + LOCATE_STEP_PS)
        if np.all(currents <= 0):
            return float(errors[0] - LOCATE_STEP_PS)
        centre = self.balance_ps()
        index = int(np.searchsorted(errors, centre))
        low, high = errors[max(index - 1, 0)], errors[min(index, errors.size - 1)]
        if high - low <= LOCATE_WIDTH_PS:
            return None
        if abs(low) <= abs(high):
            return float(min(low + LOCATE_STEP_PS, 0.5 * (low + high)))
        return float(max(high - LOCATE_STEP_PS, 0.5 * (low + high)))

    def missing(self, targets_ps, tolerance_ps):
        errors = self.errors_ps()
        return [target for target in targets_ps
                if errors.size == 0 or np.min(np.abs(errors - target)) > tolerance_ps]

    def table(self):
        return detector_table([row["error_ps"] * 1e-12 for row in self.rows],
                              [row["current_na"] * 1e-9 for row in self.rows], self.period,
                              span=self.span)

    def shift(self):
        """Median of requested minus measured error (s) of the points near balance."""
        return float(np.median([row["requested_s"] - row["error_ps"] * 1e-12 for row in self.rows
                                if row["kind"] != "tail"]))

    def place(self, targets_ps):
        """Requested errors (s) expected to land on targets (ps), from the measured map.

        The shift from measured to requested error is interpolated, and held
        at its end values outside the points, because the sampler moves the
        crossing by about the same time at every error near balance.
        """
        rows = sorted(self.rows, key=lambda row: row["error_ps"])
        errors = [row["error_ps"] for row in rows]
        shifts = [row["requested_s"] * 1e12 - row["error_ps"] for row in rows]
        return [float((target + np.interp(target, errors, shifts)) * 1e-12)
                for target in targets_ps]


def detector_points(env, frequency, vctrl, code=loop.MIDDLE_CODE, prefix="model", band=None):
    """Measured (error, current) points of the detector at a lock point and trim code."""
    return measure_detector(env, frequency, vctrl, code, prefix, band).table()


def measure_detector(env, frequency, vctrl, code=loop.MIDDLE_CODE, prefix="model", band=None,
                     guess=None, tails=True):
    """The detector's points at a lock point and trim code, as DetectorRuns.

    The ring runs in band (or the band nearest the target at vctrl) at the
    vctrl where it reaches the target in the detector's deck, and out is held
    there. Three probes and a few locating points find the balance, and SLOPE_OFFSETS about it give Kd
    (placed from the measured map of requested to measured error, because
    the sampler moves the tap crossing). The knee and two tails give the
    saturated current, unless tails is false. With guess, (balance,
    requested minus measured error) in seconds, the points about the balance
    are placed from it without probes. Every point starts from the steady
    held voltage and its run ends once its charge is read.
    """
    import front
    import sspd
    for name in ("drive", "hold_offsets", "point_runs", "steady_points", "balance_point",
                 "charge_point", "read_run", "held_at_sample"):
        needed(sspd, name)
    setup = {"folder": env.folder, "header": env.header, "netlist": env.netlist, "vdd": env.vdd}
    prefix = f"{prefix}_{frequency / 1e8:.0f}"
    period = 1 / frequency
    point = front.lock_point(setup, frequency, f"{prefix}_ring", band=band, vctrl=vctrl)
    drive = sspd.drive(setup, f"{prefix}_drive", frequency, point.vctrl, code, point)
    memory, offsets = sspd.hold_offsets(setup, f"{prefix}_memory", drive)
    runs = DetectorRuns(sspd, setup, prefix, drive, memory, offsets, period)

    if guess is None:
        runs.measure(list(BALANCE_PROBES), "probe", True)
    else:
        balance, shift = guess
        runs.measure([balance + offset + shift for offset in SLOPE_OFFSETS], "slope", True)
    if tails:
        runs.measure([fraction * period for fraction in TAIL_FRACTIONS], "tail", False)
    for _ in range(LOCATE_STEPS):
        target = runs.locate()
        if target is None:
            break
        runs.measure(runs.place([target]), "locate", True)

    slope = [offset * 1e12 for offset in SLOPE_OFFSETS]
    knee = [offset * 1e12 for offset in KNEE_OFFSETS] if tails else []
    for _ in range(PLACEMENT_PASSES):
        centre = runs.balance_ps()
        targets = runs.missing([centre + offset for offset in slope], PLACEMENT_TOLERANCE_PS)
        knees = runs.missing([centre + offset for offset in knee], KNEE_TOLERANCE_PS)
        knee = []
        if not targets and not knees:
            break
        runs.measure(runs.place(targets + knees), ["slope"] * len(targets) + ["knee"] * len(knees),
                     True)
    centre = runs.balance_ps()
    missing = runs.missing([centre + offset for offset in slope], SLOPE_TOLERANCE_PS)
    if missing:
        raise ValueError(f"no detector point within {SLOPE_TOLERANCE_PS:g} ps of "
                         f"{np.round(missing, 2)} ps after {PLACEMENT_PASSES} placements")

    runs.span = tails
    listed = ", ".join(f"{row['kind']} {row['error_ps']:.2f} ps {row['current_na']:.2f} nA"
                       for row in sorted(runs.rows, key=lambda row: row["error_ps"]))
    print(f"detector at {frequency / 1e9:g} GHz: band {point.band}, vctrl {point.vctrl:.4f} V, "
          f"code {code}, sampler memory {memory:.3f}, {len(runs.rows)} points in {runs.runs} "
          f"runs, balance {centre:.2f} ps: {listed}", file=sys.stderr)
    return runs


def detector_table(errors, currents, period, span=True):
    """Sorted points inside half a period, with errors closer than 0.1 ps merged.

    With span the points must reach 10 ps on both sides of zero error.
    """
    errors = np.asarray(errors, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if errors.shape != currents.shape or not (np.all(np.isfinite(errors))
                                              and np.all(np.isfinite(currents))):
        raise ValueError("the detector points are not finite pairs")
    keep = np.abs(errors) < period / 2
    errors, currents = errors[keep], currents[keep]
    order = np.argsort(errors)
    errors, currents = errors[order], currents[order]
    distinct = np.concatenate(([True], np.diff(errors) > 0.1e-12))
    errors, currents = errors[distinct], currents[distinct]
    if errors.size < 4 or (span and (errors.size < 5 or errors[0] > -10e-12
                                     or errors[-1] < 10e-12)):
        raise ValueError(f"the detector points do not span zero error: {errors * 1e12} ps")
    return errors, currents


def trim_ratios(env, vmid):
    import sspd
    ratios = np.asarray(needed(sspd, "trim_ratios")(env.folder, env.header, env.netlist,
                                                    env.vdd, vmid), dtype=float)
    if ratios.shape != (16,) or not np.all(ratios > 0):
        raise ValueError(f"trim ratios unusable: {ratios}")
    return [float(ratio) for ratio in ratios]


def pulser_timing(env):
    """Delay from the sampling instant to the pump window, and the window's duty."""
    vdd = env.vdd
    lines = ["pulser timing", f".include {env.header}", f".include {env.netlist}",
             ".option method=trap", "Vdd vdd 0 {vdd}", "Vdd_drive vdd_drive 0 {vdd}",
             f"Vref_src ref_src 0 pulse({{vdd}} 0 1n {EDGE} {EDGE} {TREF / 2 - EDGE} {TREF})",
             "xref_drive 0 vdd_drive ref_src ref INVx2_ASAP7_75t_R", "Cref ref 0 {5f*wscale}",
             "Ren en vdd 10k",
             "xpulser vdd 0 ref en smp smpb pump pumpb late pulser",
             "Csmp smp 0 {4f*wscale}", "Csmpb smpb 0 {4f*wscale}",
             "Cpump pump 0 {3f*wscale}", "Cpumpb pumpb 0 {3f*wscale}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {1e-9 + 1.5 * TREF:.4e} 0 2p uic",
             "wrdata pulser_timing.txt v(ref) v(smp) v(pump)", ".endc", ".end"]
    env.run("pulser_timing", lines)
    data = waveforms.read_wrdata(env.folder / "pulser_timing.txt", ["v(ref)", "v(smp)", "v(pump)"])
    t = data["time"]
    half = vdd / 2
    ref = waveforms.crossings(t, data["v(ref)"], half, "rise")
    if ref.size < 1:
        raise ValueError("no reference edge in the pulser run")
    smp_fall = waveforms.crossings(t, data["v(smp)"], half, "fall")
    pump_rise = waveforms.crossings(t, data["v(pump)"], half, "rise")
    pump_fall = waveforms.crossings(t, data["v(pump)"], half, "fall")
    sample = smp_fall[smp_fall > ref[0]][:1]
    rise = pump_rise[pump_rise > ref[0]][:1]
    if sample.size < 1 or rise.size < 1:
        raise ValueError("no sampling instant or pump window after the reference edge")
    fall = pump_fall[pump_fall > rise[0]][:1]
    if fall.size < 1:
        raise ValueError("the pump window does not close")
    delay = float(rise[0] - sample[0])
    duty = float((fall[0] - rise[0]) / TREF)
    if not 0 <= delay < TREF / 4 or not 0 < duty < 0.5:
        raise ValueError(f"pulser timing implausible: delay {delay:.3g} s, duty {duty:.3g}")
    return delay, duty


# helper and leakage

def helper_loop(env, ledger):
    import fll
    up, dn = ledger.call("fll.pump_current", needed(fll, "pump_current"), env.folder,
                         env.header, env.netlist, env.vdd)
    zones = ledger.call("fll.dead_zones", needed(fll, "dead_zones"), env.folder, env.header,
                        env.netlist, env.vdd, codes=(DZ_ACQ, DZ_HOLD))
    try:
        acquisition = (zones["acquisition"][f"up_{DZ_ACQ}"], zones["acquisition"][f"dn_{DZ_ACQ}"])
        hold = (zones["hold"][f"up_{DZ_HOLD}"], zones["hold"][f"dn_{DZ_HOLD}"])
    except (KeyError, TypeError) as missing:
        raise ValueError(f"dead zones lack {missing}: {zones}") from None
    if not (up > 0 and dn > 0):
        raise ValueError(f"helper pump currents unusable: {up}, {dn}")
    reports = ledger.call("fll.reports_beyond", needed(fll, "reports_beyond"), env.folder,
                          env.header, env.netlist, env.vdd, zones, codes=(DZ_ACQ,))
    return (float(up), float(dn), tuple(map(float, acquisition)), tuple(map(float, hold)),
            helper_gates(reports))


def helper_gates(reports):
    """The model's gate from the report run at the acquisition code: offsets past the zone,
    gated widths (zero where none crossed vdd/2) and whether each was reported, by path."""
    gate = {}
    for path in ("up", "dn"):
        try:
            entry = reports[f"{path}_{DZ_ACQ}"]
            beyond = np.asarray(entry["beyond"], dtype=float)
            gated = np.asarray(entry["gated"], dtype=float)
            reported = np.isfinite(np.asarray(entry["reports"], dtype=float))
        except (KeyError, TypeError) as missing:
            raise ValueError(f"report run lacks {path} of code {DZ_ACQ}: {missing}") from None
        gate[path] = [beyond.tolist(), np.nan_to_num(gated, nan=0.0).tolist(), reported.tolist()]
    return {"acquisition": gate}


def leakage(env):
    """Current into vctrl's filter node with the pump window shut, the helper idle and no preset.

    Taken at both window ends and the middle; the value of largest magnitude is
    kept with its sign, positive when it raises vctrl.
    """
    lines = ["filter node leakage", f".include {env.header}", f".include {env.netlist}",
             "Vdd vdd 0 {vdd}", "Vnode node 0 {vdd/2}",
             "Ibias_ref bias_gate 0 10u", "Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             ".nodeset v(bias_gate)={vdd-0.3}",
             "Nbias_gm ib_gm bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             "Nbias_fll ib_fll bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             "Ren en vdd 10k", "Rpump pump 0 10k", "Rpumpb pumpb vdd 10k",
             "Rup up 0 10k", "Rdn dn 0 10k", "Rpre pre 0 10k", "Vvmid vmid 0 {vdd/2}",
             "Rhp hp hpsrc 10k", "Rhn hn hpsrc 10k", "Vhp hpsrc 0 {vdd/2}"]
    lines += [f"Rt{bit} t{bit} {'vdd' if (loop.MIDDLE_CODE >> bit) & 1 else '0'} 10k"
              for bit in range(4)]
    lines += ["xgm vdd 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 node csrc csnk gmpump",
              "xfll vdd 0 up dn en ib_fll node fllpump",
              "xlpf 0 node vctrl pre vmid lpf"]
    low, high = env.window
    lines += [".control", f"dc vnode {low:.4f} {high + 1e-4:.4f} {(high - low) / 2:.4f}",
              "print i(vnode)", ".endc", ".end"]
    values = sweep_column(env.run("leakage", lines), 3)

    # the source sinks what the blocks put into the node
    into_node = -values
    return float(into_node[np.argmax(np.abs(into_node))])


def sweep_column(text, count):
    """Last column of the rows of an ngspice print of a dc sweep, which must have count rows."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            values.append(float(words[2]))
    if len(values) != count:
        raise ValueError(f"the sweep printed {len(values)} points, expected {count}")
    return np.array(values)


# noise

RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
RING_START = (1, 0, 0, 1, 1, 0, 0, 1)
KICKS = 16
KICK_SPACING = 3
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
WARM_CYCLES = 4
BIAS_POINTS = 16
NOISE_LOW = 1e3
NOISE_HIGH = 1e9


def ring_deck(env, band, vctrl, title):
    lines = [title, f".include {env.header}", f".include {env.netlist}",
             f".include {ROOT / 'circuits' / 'ring.sp'}", ".option method=trap",
             "Vdd vdd 0 {vdd}", "Vdd_tap vdd_tap 0 {vdd}", f"Vtune tune 0 {vctrl:.5f}",
             "Rtune tune vctrl {10k*rspread}", "Cvctrl vctrl 0 {5f*wscale}", "Rkick kick 0 10k"]
    lines += [f"Rb{bit} b{bit} {'vdd' if (band >> bit) & 1 else '0'} 10k" for bit in range(5)]
    lines.append("xring vdd 0 vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4 ring")
    for stage in range(1, 5):
        lines.append(f"xtap{stage} vdd_tap 0 p{stage} n{stage} t{stage}p t{stage}n tapbuf")
        lines += [f"Ct{stage}{side} t{stage}{side} 0 {{2f*wscale}}" for side in "pn"]
    lines.append(f".ic v(vctrl)={vctrl:.5f} " + " ".join(
        f"v({node})={level * env.vdd:.3f}" for node, level in zip(RING_NODES, RING_START)))
    return lines


def kick_times(period):
    first = WARM_CYCLES * period
    return [first + k * KICK_SPACING * period + (k / KICKS) * period for k in range(KICKS)]


def phase_kicks(env, band, vctrl, frequency):
    """Phase sensitivity of node p1 (rad/C) at KICKS points of the cycle, and the waveforms.

    One run carries every kick, spaced KICK_SPACING cycles apart so the
    amplitude recovers, and a second run without kicks gives the crossings
    to compare with. Both use the same fixed step so that their numerical
    phase drift cancels.
    """
    period = 1 / frequency
    times = kick_times(period)
    stop = times[-1] + KICK_SPACING * period
    step = period / 150
    pwl = ["0 0"]
    for time in times:
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        pwl += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {{{peak:.6e}*kickon}}",
                f"{time + KICK_WIDTH:.6e} 0"]
    lines = ring_deck(env, band, vctrl, "ring impulse sensitivity")
    lines += [".param kickon=0", f"Ikick 0 p1 pwl({' '.join(pwl)})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, on in (("isf_free", 0), ("isf_kicked", 1)):
        lines += [f"alterparam kickon={on}", "reset",
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
                  f"wrdata {name}.txt " + " ".join(f"v({node})" for node in RING_NODES),
                  "destroy all"]
    lines += [".endc", ".end"]
    env.run("isf", lines)

    names = [f"v({node})" for node in RING_NODES]
    free = waveforms.read_wrdata(env.folder / "isf_free.txt", names)
    kicked = waveforms.read_wrdata(env.folder / "isf_kicked.txt", names)
    phases, sensitivity = isf_from_runs(free, kicked, times, KICK_CHARGE)
    return phases, sensitivity, free


def isf_from_runs(free, kicked, times, charge):
    """Phase of each kick in the cycle and the phase step it caused per coulomb."""
    rise_free = waveforms.crossings(free["time"], free["v(p1)"] - free["v(n1)"], 0.0, "rise")
    rise_kicked = waveforms.crossings(kicked["time"], kicked["v(p1)"] - kicked["v(n1)"], 0.0,
                                      "rise")
    count = min(rise_free.size, rise_kicked.size)
    if count < len(times) * 2:
        raise ValueError(f"{count} ring crossings in the impulse-sensitivity runs")
    rise_free, rise_kicked = rise_free[:count], rise_kicked[:count]
    period = float(np.median(np.diff(rise_free)))
    shift = rise_kicked - rise_free
    if abs(shift[0]) > 1e-15:
        raise ValueError("the runs differ before the first kick")

    phases, steps = [], []
    edges = list(times) + [rise_free[-1] + period]
    for index, time in enumerate(times):
        before = shift[(rise_free > edges[index] - 2 * period) & (rise_free < edges[index])]
        after = shift[(rise_free > time + 2 * period) & (rise_free < edges[index + 1])]
        if before.size < 1 or after.size < 1:
            raise ValueError(f"kick {index} has no settled crossings on both sides")
        last = rise_free[rise_free <= time]
        if last.size < 1:
            raise ValueError(f"kick {index} comes before the first crossing")
        phases.append(((time - last[-1]) / period) % 1.0)
        steps.append(-2 * np.pi * (np.median(after) - np.median(before)) / period / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(steps)[order]


def stage_noise(env, band, vctrl, free, frequency):
    """White PSD and flicker coefficient of the noise current into p1 at points of a cycle.

    Each point holds stage 1's inputs and outputs at the voltages of the free
    run at that instant, and .noise reads the current into p1 through a
    current-controlled source, which adds no noise of its own.
    """
    period = 1 / frequency
    t = free["time"]
    rises = waveforms.crossings(t, free["v(p1)"] - free["v(n1)"], 0.0, "rise")
    rises = rises[rises > WARM_CYCLES * period / 2]
    if rises.size < 2:
        raise ValueError("no settled cycle in the free run")
    instants = rises[0] + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    voltages = {node: np.interp(instants, t, free[f"v({node})"]) for node in ("n4", "p4", "p1", "n1")}

    # noopiter goes straight to gmin stepping, because at ff_cold the plain Newton start
    # meets a singular matrix at the kick inverter's thermal node before converging
    lines = ["ring stage noise", f".include {env.header}", f".include {env.netlist}",
             ".option noopiter", ".param vip=0 vin=0 vop=0 von=0", "Vdd vdd 0 {vdd}",
             "Vip ip 0 dc {vip} ac 1", "Vin in 0 {vin}", "Vop opx 0 {vop}", "Von on 0 {von}",
             "Vam opx op 0", "Hsense sense 0 Vam 1", f"Vctl vctrl 0 {vctrl:.5f}", "Rkick kick 0 10k"]
    lines += [f"Rb{bit} b{bit} {'vdd' if (band >> bit) & 1 else '0'} 10k" for bit in range(5)]
    lines += ["xstage vdd 0 ip in op on vctrl b0 b1 b2 b3 b4 kick ringstage", ".control"]
    for index in range(BIAS_POINTS):
        lines += [f"alterparam vip={voltages['n4'][index]:.5f}",
                  f"alterparam vin={voltages['p4'][index]:.5f}",
                  f"alterparam vop={voltages['p1'][index]:.5f}",
                  f"alterparam von={voltages['n1'][index]:.5f}", "reset",
                  f"noise v(sense) Vip dec 1 {NOISE_LOW:g} {NOISE_HIGH:g}",
                  f"let low{index} = noise1.onoise_spectrum[0]",
                  f"let high{index} = noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1]",
                  f"print low{index} high{index}", "destroy all"]
    lines += [".endc", ".end"]
    text = env.run("stage_noise", lines)
    low = printed(text, "low", BIAS_POINTS)
    high = printed(text, "high", BIAS_POINTS)
    white = high ** 2
    flicker = np.clip(low ** 2 - white, 0.0, None) * NOISE_LOW
    return white, flicker


def printed(text, prefix, count):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].lower().startswith(prefix):
            suffix = words[0][len(prefix):]
            if suffix.isdigit():
                values[int(suffix)] = float(words[2])
    if sorted(values) != list(range(count)):
        raise ValueError(f"{prefix}: found {sorted(values)}, expected 0 to {count - 1}")
    return np.array([values[index] for index in range(count)])


def ring_noise(env, band, vctrl, frequency):
    phases, sensitivity, free = phase_kicks(env, band, vctrl, frequency)
    white, flicker = stage_noise(env, band, vctrl, free, frequency)
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    return {"band": band, "vctrl": vctrl, "frequency": frequency,
            "isf_phase": phases.tolist(), "isf_rad_per_c": sensitivity.tolist(),
            "noise_phase": points.tolist(), "white_a2_hz": white.tolist(),
            "flicker_a2": flicker.tolist(), "nodes": len(RING_NODES)}


FILTER_ELEMENTS = {"R1": "r1", "C1": "c1", "C2": "c2", "R3": "r3", "C3": "c3"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3, "meg": 1e6}


def filter_values(env):
    """R1, C1, C2, R3 and C3 of the lpf as drawn, before rspread and cspread."""
    text = Path(env.netlist).read_text()
    body = re.search(r"^\.subckt lpf .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no lpf subcircuit in the netlist")
    values = {}
    for name, key in FILTER_ELEMENTS.items():
        found = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)(meg|[fpnk])\*[rc]spread\}}",
                          body.group(0), re.MULTILINE | re.IGNORECASE)
        if not found:
            raise ValueError(f"no {name} of the form {{value*spread}} in the lpf")
        values[key] = float(found.group(1)) * SUFFIXES[found.group(2).lower()]
    return values


def hold_capacitance(env):
    """Hold capacitor of the sampler, read from the netlist at the corner's cspread."""
    text = Path(env.netlist).read_text()
    found = re.search(r"^Chold_p\s+\S+\s+\S+\s+\{([0-9.]+)f\*cspread\}", text, re.MULTILINE)
    if not found:
        raise ValueError("no Chold_p of the form {Nf*cspread} in the sampler")
    return float(found.group(1)) * 1e-15 * env.cspread


def pump_noise(env, vmid):
    """Output noise current of gmpump with the window open at balance, and its gm."""
    lines = ["gmpump noise", f".include {env.header}", f".include {env.netlist}",
             ".option noopiter", "Vdd vdd 0 {vdd}", "Vcm cm 0 {vdd/2}", "Vdiff hp cm dc 0 ac 1", "Ehn hn cm hp cm -1",
             "Ibias_ref bias_gate 0 10u", "Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             ".nodeset v(bias_gate)={vdd-0.3}", "Nbias_gm ib bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             "Ren en vdd 10k", "Rpump pump vdd 10k", "Rpumpb pumpb 0 10k",
             f"Vout outx 0 {vmid:.4f}", "Vam outx out 0", "Hsense sense 0 Vam 1"]
    lines += [f"Rt{bit} t{bit} {'vdd' if (loop.MIDDLE_CODE >> bit) & 1 else '0'} 10k"
              for bit in range(4)]
    lines += ["xgm vdd 0 hp hn pump pumpb en ib t0 t1 t2 t3 out csrc csnk gmpump", ".control",
              f"noise v(sense) Vdiff dec 1 {NOISE_LOW:g} {NOISE_HIGH:g}",
              "let last = length(noise1.onoise_spectrum) - 1",
              "let pump_low = noise1.onoise_spectrum[0]",
              "let pump_high = noise1.onoise_spectrum[last]",
              "let pump_gain = noise1.onoise_spectrum[last] / noise1.inoise_spectrum[last]",
              "print pump_low pump_high pump_gain", ".endc", ".end"]
    text = env.run("pump_noise", lines)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("pump_"):
            values[words[0]] = float(words[2])
    if set(values) != {"pump_low", "pump_high", "pump_gain"}:
        raise ValueError(f"pump noise output incomplete: {sorted(values)}")
    return {"white_a2_hz": values["pump_high"] ** 2,
            "flicker_a2": max(values["pump_low"] ** 2 - values["pump_high"] ** 2, 0.0) * NOISE_LOW,
            "gm_s": values["pump_gain"]}


def noise_point(corner):
    """Band and vctrl of the 5.0 GHz lock point that the search keeps at the corner."""
    from model import startup
    f_vco = 20 * search.F_REF
    for band in startup.chosen_bands(corner, 20):
        vctrl = corner.tuning.vctrl_for(band, f_vco)
        if vctrl is not None and corner.window[0] <= vctrl <= corner.window[1]:
            return band, vctrl, float(corner.tuning.frequency(band, vctrl))
    raise ValueError("no band reaches 5.0 GHz, so the ring noise has no lock point")


def corner(env, ledger=None):
    ledger = ledger or Ledger()
    vmid = env.vmid
    rows = tuning_rows(env, ledger)
    detector, shifts = ledger.call("sspd detector points", detector_tables, env, rows)
    ratios = ledger.call("sspd.trim_ratios", trim_ratios, env, vmid)
    delay, duty = ledger.call("pulser timing", pulser_timing, env)
    up, dn, acquisition, hold, gates = helper_loop(env, ledger)
    result = Corner(name=env.corner, vdd=env.vdd, temperature=env.temperature,
                    tuning_rows=rows, detector=detector, trim_ratios=ratios,
                    helper_up=up, helper_dn=dn, acquisition_zone=acquisition, hold_zone=hold,
                    helper_gates=gates,
                    leakage=ledger.call("leakage", leakage, env), duty=duty, pump_delay=delay,
                    rspread=env.rspread, cspread=env.cspread, wscale=env.wscale,
                    c_ring=ledger.call("vctrl capacitance", vctrl_capacitance, env), vmid=vmid,
                    detector_code=loop.MIDDLE_CODE, network=filter_values(env))
    check = ledger.call("detector check", detector_check, env, rows, result, shifts)
    band, vctrl, frequency = noise_point(result)
    result.extra = {"detector_check": check,
                    "ring_noise": ledger.call("ring noise", ring_noise, env, band, vctrl,
                                              frequency),
                    "pump_noise": ledger.call("pump noise", pump_noise, env, vctrl),
                    "hold_capacitance": hold_capacitance(env)}
    return result
