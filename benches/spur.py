"""Reference spur bench: detector path and loop filter in lock, driven from the ring, with its own gain."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import front  # noqa: E402
import ngspice_run  # noqa: E402
import ring  # noqa: E402
import sspd  # noqa: E402
import waveforms as wf  # noqa: E402

DECK = Path(__file__).resolve().parent / "spur" / "lock.sp"
REFERENCE = 250e6
TREF = 1 / REFERENCE
TARGETS = (2.5e9, 5.0e9)
VCTRL_MARGIN = 0.15
HARMONICS = 10
# The memory, balance and lock runs take the step of the settling run. With a 4 ps step in the
# lock runs against 2 ps the ring ran 0.2 % slower at 5.0 GHz, so the second sample of a lock
# run landed up to 6 ps from the first, off the balance.
STEP = sspd.STEP
# two samples of a lock run further apart than this fail the run
SAMPLE_DRIFT = 1e-12
# A lock run at tt once took steps of 1e-19 s, which wrdata wrote as repeated times at the
# 10 digits of the runs' .spiceinit, so the path runs write 15.
DATA_LINES = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
RELEASE = 20e-12
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
LEAD = 0.3e-9
GRID = 1e-12
# requested errors of the first target's two balance points; the steep tap leaves the detector
# linear over a few picoseconds, so the points lie inside that span
BALANCE_ERRORS = (6e-12, 10e-12)
# the second target's points lie this far either side of the balance found at the same end
BALANCE_SPAN = 1.5e-12
WAVES = ["v(vp)", "v(vn)", "v(smp)", "v(pump)", "v(ref)", "i(vout)", "v(out)", "v(vctrl)"]

KVCO_SPAN = 0.03
KVCO_PERIODS = 2
NEAR_SHARE = 0.5
PROBE_BANDS = (0, ring.BANDS - 1)
# Bands found nearest each target in earlier runs of this bench, by corner and wscale, as
# (2.5 GHz at 0.15 V, at vdd - 0.15 V, 5.0 GHz at 0.15 V, at vdd - 0.15 V). They only start the
# search, which still moves to the band within half a band step, and a run missing here probes.
KNOWN_BANDS = {("tt", 1.0): (14, 19, 3, 6), ("tt", 2.0): (14, 19, 2, 5),
               ("ss_hot", 1.0): (7, 10, 0, 2), ("ss_hot", 2.0): (7, 9, 0, 1),
               ("ff_cold", 1.0): (28, 31, 8, 13), ("ff_cold", 2.0): (27, 31, 7, 13)}
# The probes only place the bands, so they skip the bank settling hold of the ring bench.
PROBE_PERIODS = 3


# ripple and spur arithmetic

def remove_drift(time, value, start, period, cycles):
    """Samples on a uniform grid over whole cycles from start, with the slow drift removed.

    The drift is the straight line fitted through the values at the cycle
    boundaries, which is exact for a periodic ripple on a linear drift. The
    grid holds no end point, so it spans the cycles exactly once.
    """
    time, value = wf._signal(time, value)
    if cycles < 1 or period <= 0:
        raise ValueError("needs one or more cycles of a positive period")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.4g} to {end:.4g} s is outside the record")
    points = int(round(period / GRID)) * cycles
    grid = start + np.arange(points) * (end - start) / points
    boundaries = start + period * np.arange(cycles + 1)
    slope, offset = np.polyfit(boundaries - start, np.interp(boundaries, time, value), 1)
    return grid, np.interp(grid, time, value) - (offset + slope * (grid - start))


def harmonic_amplitudes(time, value, start, period, cycles, count=HARMONICS):
    """Peak amplitude of the ripple at each harmonic 1 .. count of 1/period, drift removed."""
    _, ripple = remove_drift(time, value, start, period, cycles)
    if count < 1 or count * cycles >= ripple.size // 2:
        raise ValueError(f"{count} harmonics do not fit a grid of {ripple.size} points")
    spectrum = np.fft.rfft(ripple)
    return 2 * np.abs(spectrum[cycles * np.arange(1, count + 1)]) / ripple.size


def spur_dbc(kvco, amplitude, harmonic, reference=REFERENCE):
    """Sideband of narrow-band FM by a ripple of the given peak amplitude, in dBc."""
    kvco = wf._number(kvco, "kvco")
    amplitude = wf._number(amplitude, "amplitude")
    if kvco <= 0 or amplitude <= 0 or harmonic < 1 or reference <= 0:
        raise ValueError("gain, ripple, harmonic and reference must be positive")
    return float(20 * np.log10(kvco * amplitude / (2 * harmonic * reference)))


def case_spurs(kvco, amplitudes, reference=REFERENCE):
    """Spur of every harmonic, and the worst as (dBc, harmonic)."""
    amplitudes = wf._vector(amplitudes, "amplitudes")
    spurs = [spur_dbc(kvco, value, index + 1, reference) for index, value in enumerate(amplitudes)]
    worst = int(np.argmax(spurs))
    return spurs, (spurs[worst], worst + 1)


def worst_case(cases):
    """The case with the highest spur; each case is a dict with spur_dbc."""
    cases = list(cases)
    if not cases:
        raise ValueError("no spur cases")
    for case in cases:
        if not np.isfinite(case.get("spur_dbc", np.nan)):
            raise ValueError(f"case {case.get('name', '?')} has no finite spur")
    return max(cases, key=lambda case: case["spur_dbc"])


def zero_offset(offsets, currents):
    """Ring offset where the current changes sign, by the secant of the two nearest points."""
    offsets = wf._vector(offsets, "offsets", minimum=2)
    currents = wf._vector(currents, "currents", minimum=2)
    if offsets.size != currents.size:
        raise ValueError("offsets and currents differ in length")
    nearest = np.argsort(np.abs(currents))[:2]
    (x0, x1), (y0, y1) = offsets[nearest], currents[nearest]
    if y0 == y1 or x0 == x1:
        raise ValueError("the balance points give no slope")
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise ValueError("the current falls as the ring moves later: wrong sign")
    return float(x0 - y0 / slope)


def gain_at(levels, frequencies):
    """Frequency midway between two levels and the slope (Hz/V) between them."""
    levels = wf._vector(levels, "levels", minimum=2)
    frequencies = wf._vector(frequencies, "frequencies", minimum=2)
    if levels.size != 2 or frequencies.size != 2:
        raise ValueError("the gain needs exactly two levels")
    if not levels[1] > levels[0]:
        raise ValueError("levels must rise")
    slope = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    if slope <= 0:
        raise ValueError(f"the ring does not speed up with vctrl near {np.mean(levels):.3f} V")
    return float(np.mean(frequencies)), float(slope)


def predicted_band(frequency_fast, frequency_slow, target, bands=ring.BANDS):
    """Band expected nearest target, the ring period taken as linear in the band code."""
    fast, slow = 1 / frequency_fast, 1 / frequency_slow
    if not slow > fast:
        raise ValueError("the last band is not slower than band 0")
    share = (1 / target - fast) / (slow - fast)
    return int(np.clip(round(share * (bands - 1)), 0, bands - 1))


def band_step(band_a, frequency_a, band_b, frequency_b):
    """Mean band step of the ring period between two bands measured at one window end."""
    frequency_a, frequency_b = wf._number(frequency_a, "frequency"), wf._number(frequency_b, "frequency")
    if band_a == band_b or frequency_a <= 0 or frequency_b <= 0:
        raise ValueError("the band step needs two bands of positive frequency")
    step = (1 / frequency_a - 1 / frequency_b) / (band_a - band_b)
    if step <= 0:
        raise ValueError(f"band {max(band_a, band_b)} is not slower than band {min(band_a, band_b)}")
    return float(step)


def next_band(band, distance, bands=ring.BANDS):
    """Band to try next, a whole number of band steps toward the target, at least one."""
    jump = max(1, int(round(abs(distance))))
    return int(np.clip(band - np.sign(distance) * jump, 0, bands - 1))


def band_distance(frequency, target, step):
    """Distance from frequency to target in band steps of the ring period, positive when slow."""
    return (1 / frequency - 1 / target) / step


# decks

def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_RSPREAD",
            "SIGNOFF_WSCALE", "SIGNOFF_CORNER")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise RuntimeError("not run by signoff, missing " + " ".join(missing))
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "rspread": float(os.environ["SIGNOFF_RSPREAD"]),
            "wscale": float(os.environ["SIGNOFF_WSCALE"]), "corner": os.environ["SIGNOFF_CORNER"]}


def held_base(vdd, end):
    """Knobs of lock.sp with out clamped at end for the whole run."""
    return {"vstart": end, "release": 1.0, "ring_gates": 0.0, "tref": TREF, "ref_delay": 1e-9,
            "hold_p": vdd / 2, "hold_n": vdd / 2}


def case_drive(setup, name, target, end, gain):
    """The ring in the case's band at the window end, and the settled lock deck it drives."""
    point = front.LockPoint(gain["band"], end, gain["frequency"])
    return sspd.drive(setup, name, target, end, None, point, DECK,
                      held_base(setup["vdd"], end))


def sample_errors(data, vdd, period):
    """Timing error of the sample after each reference edge of a run."""
    time = data["time"]
    edges = wf.crossings(time, data["v(ref)"], vdd / 2, "rise")
    falls = wf.crossings(time, data["v(smp)"], vdd / 2, "fall")
    if edges.size < 1:
        raise ValueError("no reference edge in the run")
    samples = []
    for edge in edges:
        found = falls[(falls > edge) & (falls < edge + period / 2)]
        if found.size != 1:
            raise ValueError(f"{found.size} falling smp edges after the reference edge at "
                             f"{edge * 1e9:.3f} ns")
        samples.append(found[0])
    return wf.phase_errors(samples, time, data["v(vp)"] - data["v(vn)"])


def sample_drift(errors, limit=SAMPLE_DRIFT):
    """Spread of the sample errors of a lock run, which must stay within limit."""
    errors = wf._vector(errors, "sample errors", minimum=2)
    drift = float(np.max(errors) - np.min(errors))
    if drift > limit:
        raise ValueError(f"the samples of a lock run move by {drift * 1e12:.2f} ps: the ring "
                         "does not run at the period of its settling run")
    return drift


def balance_error(requested, currents):
    """Requested error at which the window current crosses zero, by the secant of two points."""
    requested = wf._vector(requested, "requested errors", minimum=2)
    currents = wf._vector(currents, "currents", minimum=2)
    if requested.size != currents.size:
        raise ValueError("errors and currents differ in length")
    return -zero_offset(-requested, currents)


# balance and lock

def path_control(name, runs):
    """Control lines of transient runs of the path deck from the snapshot, one data file each.

    Each run starts from an operating point with every node of the snapshot
    held at its .ic, so that the devices' internal nodes start settled too.
    From uic they start at 0 V: the pump's references then took over 2 ns
    to recover (a point read 10.5 nA at 0.86 ns and 4.3 nA at 2.85 ns, at the
    same error) and the ring came 1.8 ps late.
    """
    lines = list(DATA_LINES)
    for index, values in enumerate(runs):
        values = dict(values)
        stop = values.pop("stop")
        lines += sspd.knobs(**values) + ["reset", f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
                                         f"wrdata {name}_{index}.txt " + " ".join(sspd.WAVES)]
    return lines


def path_lines(drive):
    """Deck lines of the ring and the whole snapshot but the hold capacitors.

    Every node of the path stays in the .ic, lockdet's included, because its
    flip-flop has no operating point of its own with the clock static.
    """
    return (front.param_lines(drive.point) + front.ring_lines(supply="vdd_ring")
            + front.ic_lines(drive.state, skip=("hp", "hn")))


def path_runs(setup, name, drive, runs):
    """Records of transient runs of a case's path deck, one deck for all of them."""
    sspd.run(setup, name, drive.body, path_control(name, runs), path_lines(drive))
    return [sspd.read_run(setup, name, index) for index in range(len(runs))]


def memory(setup, name, drive):
    """Sampler memory from two runs at the lock point whose hold capacitors start apart."""
    base = sspd.point_runs(setup, drive, [0.0], drive.pulser_delay + sspd.HELD_AFTER + sspd.STOP_MARGIN)[0]
    runs = [dict(base, hold_p=base["hold_p"] + sense * sspd.HOLD_PROBE,
                 hold_n=base["hold_n"] - sense * sspd.HOLD_PROBE) for sense in (1, -1)]
    held = [sspd.held_at_sample(data, setup["vdd"]) for data in path_runs(setup, name, drive, runs)]
    return sspd.sampler_memory(held[0], held[1], *[(run["hold_p"], run["hold_n"]) for run in runs])


def balance_points(setup, name, drive, requested, memory_):
    """Settings and records of balance points, their hold capacitors at the steady held voltage.

    A short first run of each point, started at the tap, gives the held
    voltage after one sample, and the memory takes it to the voltage that a
    sample leaves on itself, at which the second run starts. The start
    matters beyond the sampler, because the pump's input stage remembers it.
    """
    vdd = setup["vdd"]
    first = sspd.point_runs(setup, drive, requested,
                            drive.pulser_delay + sspd.HELD_AFTER + sspd.STOP_MARGIN)
    runs = []
    for values, data in zip(first, path_runs(setup, f"{name}_first", drive, first)):
        start = sspd.steady_held(sspd.held_at_sample(data, vdd), (values["hold_p"], values["hold_n"]),
                                 memory_)
        runs.append(dict(values, hold_p=float(start[0]), hold_n=float(start[1]),
                         stop=values["ref_delay"] + drive.stops[0]))
    return runs, path_runs(setup, name, drive, runs)


def lock_cases(setup, ends, gains):
    """Balance and lock runs of every case, as (case key, lock data, reference period) triples.

    Each case settles its own deck. Two steady held points bracket the
    balance, with a third at their secant's zero when it falls outside them,
    and the lock run starts at the zero of the secant through the two points
    nearest zero current, with the hold capacitors at the steady held voltage
    interpolated between those points.
    """
    vdd = setup["vdd"]
    keys = [(target, end) for target in TARGETS for end in ends]
    spent = cpu_seconds()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(case_drive, setup, f"case{index}", key[0], key[1], gains[key])
                for index, key in enumerate(keys)}
        drives = {key: job.result() for key, job in jobs.items()}
        jobs = {target: pool.submit(memory, setup, f"memory{index}", drives[(target, ends[0])])
                for index, target in enumerate(TARGETS)}
        memories = {target: job.result() for target, job in jobs.items()}
    print(f"cpu of the settling and memory runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)

    spent = cpu_seconds()
    plans = {}
    for index, key in enumerate(keys):
        drive = drives[key]
        requested = balance_request([plan[0] for (_, end), plan in plans.items() if end == key[1]])
        runs, records = balance_points(setup, f"balance{index}", drive, requested,
                                       memories[key[0]])
        currents = [sspd.window_current(data, vdd, drive.tref) for data in records]
        zero = balance_error(requested, currents)
        if not min(requested) <= zero <= max(requested):
            # the characteristic is lopsided, so a zero outside the bracket is run and the
            # secant is taken again through the two points nearest zero current
            more, extra = balance_points(setup, f"balance{index}_refine", drive, [zero],
                                         memories[key[0]])
            requested, runs, records = requested + [zero], runs + more, records + extra
            currents.append(sspd.window_current(extra[0], vdd, drive.tref))
            zero = balance_error(requested, currents)
        nearest = sorted(np.argsort(np.abs(currents))[:2], key=lambda k: requested[k])
        low, high = (requested[k] for k in nearest)
        share = float(np.clip((zero - low) / (high - low), 0, 1)) if high > low else 0.0
        hold = [(1 - share) * runs[nearest[0]][side] + share * runs[nearest[1]][side]
                for side in ("hold_p", "hold_n")]
        errors = [sspd.sample_error(records[k], vdd) for k in nearest]
        plans[key] = (zero, hold, (1 - share) * errors[0] + share * errors[1])
        print(f"balance {key[0] / 1e9:.1f} GHz at {key[1]:.3f} V: "
              + ", ".join(f"{error * 1e12:+.1f} ps requested {current * 1e9:.2f} nA (error "
                          f"{sspd.sample_error(data, vdd) * 1e12:.2f} ps)"
                          for error, current, data in zip(requested, currents, records))
              + f", zero at {zero * 1e12:+.2f} ps requested", file=sys.stderr)
    print(f"cpu of the balance runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)

    spent = cpu_seconds()
    decks = {}
    for index, key in enumerate(keys):
        drive = drives[key]
        zero, hold, _ = plans[key]
        delay = drive.delay(zero, RELEASE + sspd.EARLIEST)
        stop = delay + (SETTLE_CYCLES + MEASURE_CYCLES) * drive.tref - LEAD + 0.1e-9
        run = dict(drive.base, release=RELEASE, ring_gates=gains[key]["ring_gates"],
                   ref_delay=delay, tref=drive.tref, hold_p=hold[0], hold_n=hold[1])
        if not run["ring_gates"] >= 0:
            raise ValueError(f"the ring's vctrl load reads {run['ring_gates'] * 1e15:.2f} fF")
        decks[f"lock{index}"] = (key, run, stop, drive)
    results = simulate(setup, decks)
    print(f"cpu of the lock runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)
    for name, data in results.items():
        key, drive = decks[name][0], decks[name][3]
        errors = sample_errors(data, vdd, drive.tref)
        print(f"lock {key[0] / 1e9:.1f} GHz at {key[1]:.3f} V: samples at "
              + ", ".join(f"{error * 1e12:+.2f}" for error in errors)
              + f" ps, balance at {plans[key][2] * 1e12:+.2f} ps", file=sys.stderr)
        sample_drift(errors)
    return [(decks[name][0], data, decks[name][3].tref) for name, data in results.items()]


def balance_pair(balance, span=BALANCE_SPAN):
    """Requested errors of the two balance points about a known balance."""
    balance = wf._number(balance, "balance")
    if not span > 0:
        raise ValueError("the balance points need a positive span")
    return [balance - span, balance + span]


def balance_request(found):
    """Requested errors of a case's balance points, about the first balance found at its window
    end, else at BALANCE_ERRORS."""
    if found:
        return balance_pair(found[0])
    return list(BALANCE_ERRORS)


def simulate(setup, decks):
    """Lock runs two at a time, each in its own deck; decks maps a name to (key, knobs, stop, drive)."""
    folder = setup["folder"]

    def one(name, run, stop, drive):
        sspd.run(setup, name, DECK, lock_control(name, run, stop), path_lines(drive))
        return wf.read_wrdata(folder / f"{name}_0.txt", WAVES)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(one, name, run, stop, drive)
                for name, (_, run, stop, drive) in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def lock_control(name, run, stop):
    """Control lines of a lock run, started as the runs that placed it."""
    return (DATA_LINES + sspd.knobs(**run)
            + ["reset", f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
               f"wrdata {name}_0.txt " + " ".join(WAVES)])


# ring gain

def ring_step(frequency):
    return 1 / frequency / ring.STEPS_PER_PERIOD


def gain_run(bench, band, vctrl, frequency, file):
    levels = [vctrl - KVCO_SPAN, vctrl + KVCO_SPAN]
    period = ring.SWEEP_MARGIN / frequency
    settle = ring.END_TIME_CONSTANT * np.log(2 * KVCO_SPAN / ring.VCTRL_TOLERANCE)
    holds = [ring.start_hold(period) + (KVCO_PERIODS - 1) * period,
             settle + (KVCO_PERIODS + 1) * period]
    run = ring.band_run(band, levels, holds, ring_step(ring.END_RANGE * frequency), bench.vdd)
    run["file"] = file
    return run


def measure_gain(bench, run):
    data = bench.read(run)
    difference = data["s_p"] - data["s_n"]
    frequencies = [ring.ringtable.step_frequency(
        data["time"], difference, data["vctrl"], run["edges"][index], run["edges"][index + 1],
        level, ring.VCTRL_TOLERANCE, KVCO_PERIODS) for index, level in enumerate(run["levels"])]
    if run["step"] * 50 > 1 / max(frequencies):
        raise ValueError(f"{run['file']}: step {run['step']:.3g} s is over Tvco/50")
    frequency, gain = gain_at(run["levels"], frequencies)
    return {"frequency": frequency, "kvco": gain, "tau": bench.time_constants(run)[0]}


def probe_bands(bench, setup, ends):
    """Frequencies of bands 0 and 31 at each window end, from short ring runs."""
    probes = {}
    for band in PROBE_BANDS:
        shortest, longest = ring.END_PERIODS[band]
        step = min(shortest / ring.STEPS_PER_PERIOD, ring.END_STEP_CEILING)
        for position, end in enumerate(ends):
            run = ring.band_run(band, [end], [PROBE_PERIODS * longest], step, setup["vdd"])
            run["file"] = f"ring_probe{band:02d}_{position}.txt"
            probes[(band, position)] = run
    bench.simulate(bench.decks(list(probes.values()), "ring_probe"))
    return {(band, end): bench.curve(probes[(band, position)])[0]
            for band in PROBE_BANDS for position, end in enumerate(ends)}


def ring_gains(setup, ends):
    """Gain and vctrl load of the band nearest each target at each window end."""
    bench = ring.Bench(setup["folder"], setup["header"], setup["netlist"], setup["vdd"])
    cases = [(target, position, end) for target in TARGETS for position, end in enumerate(ends)]
    frequencies = {}
    known = KNOWN_BANDS.get((setup["corner"], setup["wscale"]))
    if known:
        chosen = {(target, end): band for (target, _, end), band in zip(cases, known)}
    else:
        frequencies = probe_bands(bench, setup, ends)
        fast, slow = PROBE_BANDS
        chosen = {(target, end): predicted_band(frequencies[(fast, end)], frequencies[(slow, end)],
                                                target)
                  for target, _, end in cases}

    def step_at(end):
        found = sorted((band, frequency) for (band, at), frequency in frequencies.items() if at == end)
        return band_step(*found[0], *found[-1])

    def guess(band, end, target):
        found = [(abs(band - other), other, frequency)
                 for (other, at), frequency in frequencies.items() if at == end]
        if len(found) < 2:
            return target
        _, nearest, frequency = min(found)
        return 1 / (1 / frequency + (band - nearest) * step_at(end))

    measured = {}
    for _ in range(4):
        runs = {}
        for target, position, end in cases:
            band = chosen[(target, end)]
            if (band, end) not in measured and (band, end) not in runs:
                runs[(band, end)] = gain_run(bench, band, end, guess(band, end, target),
                                             f"ring_b{band:02d}_{position}.txt")
        if not runs:
            break
        bench.simulate(bench.decks(list(runs.values()), "ring_gain"))
        for key, run in runs.items():
            measured[key] = measure_gain(bench, run)
            frequencies.setdefault(key, measured[key]["frequency"])
        settled = True
        for target, position, end in cases:
            band = chosen[(target, end)]
            distance = band_distance(measured[(band, end)]["frequency"], target, step_at(end))
            if abs(distance) <= NEAR_SHARE:
                continue
            neighbour = next_band(band, distance)
            if (neighbour, end) in measured:
                other = measured[(neighbour, end)]["frequency"]
                if abs(other - target) < abs(measured[(band, end)]["frequency"] - target):
                    chosen[(target, end)] = neighbour
                continue
            chosen[(target, end)] = neighbour
            settled = False
        if settled:
            break
    else:
        raise ValueError("the band nearest a target was not found in four rounds")

    gains = {}
    for target, _, end in cases:
        band = chosen[(target, end)]
        if (band, end) not in measured:
            raise ValueError(f"band {band} at {end:.3f} V was chosen but not run")
        result = dict(measured[(band, end)], band=band)
        result["ring_gates"] = (result["tau"] / (ring.TUNE_RESISTOR * setup["rspread"])
                                - ring.STATED_VCTRL * setup["wscale"])
        gains[(target, end)] = result
    return gains


def ripple(data, vdd, period=TREF, cycle=SETTLE_CYCLES):
    """Harmonic amplitudes of vctrl and its drift over the window of whole cycles from a cycle."""
    edges = wf.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if edges.size < cycle + 1:
        raise ValueError(f"{edges.size} reference edges, needs {cycle + 1}")
    start = edges[cycle] - LEAD
    amplitudes = harmonic_amplitudes(data["time"], data["v(vctrl)"], start, period, MEASURE_CYCLES)
    end = start + MEASURE_CYCLES * period
    drift = (np.interp(end, data["time"], data["v(vctrl)"])
             - np.interp(start, data["time"], data["v(vctrl)"])) / (end - start)
    return amplitudes, float(drift)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    setup = environment()
    vdd = setup["vdd"]
    ends = (VCTRL_MARGIN, vdd - VCTRL_MARGIN)

    spent = cpu_seconds()
    gains = ring_gains(setup, ends)
    print(f"cpu of the ring runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)
    locked = lock_cases(setup, ends, gains)

    cases = []
    for key, item, period in locked:
        target, end = key
        amplitudes, drift = ripple(item, vdd, period)
        gain = gains[key]
        spurs, (worst, harmonic) = case_spurs(gain["kvco"], amplitudes, 1 / period)
        cases.append({"name": f"{target / 1e9:.1f} GHz at {end:.3f} V", "spur_dbc": worst,
                      "harmonic": harmonic, "ripple_mv": amplitudes[harmonic - 1] * 1e3,
                      "kvco_ghz_per_v": gain["kvco"] / 1e9, "band": gain["band"],
                      "target": target, "end": end})
        print(f"{cases[-1]['name']}: band {gain['band']} at {gain['frequency'] / 1e9:.4f} GHz, "
              f"Kvco {gain['kvco'] / 1e9:.3f} GHz/V, ring vctrl load {gain['ring_gates'] * 1e15:.2f} fF, "
              f"drift {drift * 1e-3:.3f} mV/us, ripple (uV) "
              + " ".join(f"{value * 1e6:.1f}" for value in amplitudes)
              + ", spurs (dBc) " + " ".join(f"{value:.1f}" for value in spurs), file=sys.stderr)

    worst = worst_case(cases)
    print(f"worst case {worst['name']}, harmonic {worst['harmonic']}", file=sys.stderr)
    print(f"ref_spur_dbc = {worst['spur_dbc']:.3f}")
    print(f"ripple_mv = {worst['ripple_mv']:.5f}")
    print(f"kvco_ghz_per_v = {worst['kvco_ghz_per_v']:.4f}")
    print(f"harmonic = {worst['harmonic']}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationError, ValueError, RuntimeError, OSError) as exc:
        print(f"spur bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
