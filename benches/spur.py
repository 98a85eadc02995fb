"""Reference spur bench: detector path and loop filter in lock, with the ring's own gain."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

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
STEPS_PER_PERIOD = 50
# An 8 ps step at 2.5 GHz stopped with a time step too small at a kit inverter of the stand-in,
# so the detector runs fall back to finer ceilings then.
STEP_CEILINGS = (4e-12, 3e-12, 2e-12)
# At ff_cold the 2.5 GHz runs stopped at 4 ps, and once at 3 ps with nominal wire loads, so that
# corner starts at the ceiling that converged instead of paying for the aborted runs.
FIRST_CEILING = {("ff_cold", 1.0): 2e-12, ("ff_cold", 2.0): 3e-12}
REF_DELAY = 1.0e-9
HELD_STOP = REF_DELAY + 1.1e-9
HELD_MARGIN = 0.1e-9
RELEASE = 0.7e-9
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
LEAD = 0.3e-9
GRID = 1e-12
BALANCE_STEPS = (6e-12, 16e-12)
# Slope of the window current against the ring offset between 6 and 16 ps early, read from
# earlier runs of this bench (A/s, by corner and target). It only places the second balance run,
# and a corner missing here measures it with both bracket runs.
DETECTOR_SLOPE = {"tt": {2.5e9: 2.25e3, 5.0e9: 2.35e3}, "ss_hot": {2.5e9: 1.05e3, 5.0e9: 1.3e3},
                  "ff_cold": {2.5e9: 3.9e3, 5.0e9: 3.8e3}}
REFINE_SHARE = 0.1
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


def step_for(tvco, ceiling):
    return min(tvco / STEPS_PER_PERIOD, ceiling)


def control(name, runs, ceiling):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, run in enumerate(runs):
        for knob in ("tvco", "toff", "vstart", "release", "ring_gates"):
            lines.append(f"alterparam {knob}={run[knob]:.8g}")
        step = step_for(run["tvco"], ceiling)
        lines += ["reset", f"tran {step:.4g} {run['stop']:.6g} 0 {step:.4g} uic",
                  f"wrdata {name}_{index}.txt " + " ".join(WAVES)]
    return lines + [".endc", ".end"]


def simulate(setup, decks):
    """Run lock.sp decks two at a time; decks maps a name to its list of runs."""
    folder = setup["folder"]

    def one(name, runs):
        for stale in folder.glob(f"{name}_*.txt"):
            stale.unlink()
        lines = [f"spur {name}", f".include {setup['header']}", f".include {setup['netlist']}",
                 f".include {DECK}", ".option method=trap"] + control(name, runs, setup["ceiling"])
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        ngspice_run.run(deck, folder / f"{name}.log")
        return [wf.read_wrdata(folder / f"{name}_{index}.txt", WAVES) for index in range(len(runs))]

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(one, name, runs) for name, runs in decks.items() if runs}
        return {name: job.result() for name, job in jobs.items()}


def held_run(tvco, toff, vstart, stop=HELD_STOP):
    return {"tvco": tvco, "toff": toff, "vstart": vstart, "release": 2 * HELD_STOP,
            "ring_gates": 0.0, "stop": stop}


def sample_error(data, vdd):
    _, _, sample, _, _ = sspd.first_cycle(data, vdd)
    return float(wf.phase_errors([sample], data["time"], data["v(vp)"] - data["v(vn)"])[0])


def held_stop(data, vdd):
    """Stop of a balance run, a margin past the end of the window current's integral."""
    *_, pump_fall = sspd.first_cycle(data, vdd)
    return min(pump_fall + sspd.SETTLE_AFTER_WINDOW + HELD_MARGIN, HELD_STOP)


def predicted_zero(offset, current, slope):
    """Offset at which a current of the given slope against the offset would cross zero."""
    offset, current, slope = (wf._number(value, name) for value, name in
                              ((offset, "offset"), (current, "current"), (slope, "slope")))
    if slope <= 0:
        raise ValueError("the detector slope must be positive")
    return offset - current / slope


def closed_in(first, second, share=REFINE_SHARE):
    """True when the second balance current is within share of the first in magnitude."""
    first, second = wf._number(first, "first current"), wf._number(second, "second current")
    if first == 0:
        return True
    return abs(second) <= share * abs(first)


# balance

def balance(setup, ends):
    """Ring offset at the balance point for every target and window end.

    The first run of a target puts the tap crossing on the sampling instant.
    A held run 16 ps earlier than that and a second at the zero that the
    detector's known slope predicts give a secant. A third run at its zero
    follows when the second current is over a tenth of the first, and the
    balance is the zero of the secant through the two points nearest zero
    current.
    """
    vdd = setup["vdd"]
    first = simulate(setup, {f"locate{index}": [held_run(1 / target, 0.0, ends[0])]
                             for index, target in enumerate(TARGETS)})
    bases, stops = {}, {}
    for index, target in enumerate(TARGETS):
        data = first[f"locate{index}"][0]
        bases[target] = float(np.mod(sample_error(data, vdd), 1 / target))
        stops[target] = held_stop(data, vdd)
    keys = [(target, end) for target in TARGETS for end in ends]
    points = {key: [] for key in keys}

    def measure(offsets, name):
        decks = {}
        for index, target in enumerate(TARGETS):
            decks[f"{name}{index}"] = [dict(held_run(1 / target, toff, end, stops[target]),
                                            key=(target, end))
                                       for end in ends for toff in offsets.get((target, end), [])]
        results = simulate(setup, decks)
        for deck, runs in decks.items():
            for run, data in zip(runs, results.get(deck, [])):
                points[run["key"]].append((run["toff"], sspd.window_current(data, vdd),
                                           sample_error(data, vdd)))

    def secant(key):
        return zero_offset([point[0] for point in points[key]], [point[1] for point in points[key]])

    slopes = DETECTOR_SLOPE.get(setup["corner"])
    if slopes:
        measure({key: [bases[key[0]] - BALANCE_STEPS[1]] for key in keys}, "early")
        measure({key: [predicted_zero(*points[key][0][:2], slopes[key[0]])] for key in keys},
                "predicted")
        refine = [key for key in keys if not closed_in(points[key][0][1], points[key][1][1])]
    else:
        measure({key: [bases[key[0]] - step for step in BALANCE_STEPS] for key in keys}, "bracket")
        refine = keys
    measure({key: [secant(key)] for key in refine}, "refine")

    offsets = {}
    for target, end in keys:
        found = points[(target, end)]
        offsets[(target, end)] = secant((target, end))
        print(f"balance {target / 1e9:.1f} GHz at {end:.3f} V: "
              + ", ".join(f"{(toff - bases[target]) * 1e12:+.2f} ps {current * 1e9:.2f} nA "
                          f"(error {error * 1e12:.2f} ps)" for toff, current, error in found)
              + f", zero at {(offsets[(target, end)] - bases[target]) * 1e12:+.2f} ps",
              file=sys.stderr)
    return offsets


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


# lock

def lock_run(tvco, toff, vstart, ring_gates):
    if not ring_gates >= 0:
        raise ValueError(f"the ring's vctrl load reads {ring_gates * 1e15:.2f} fF")
    stop = REF_DELAY + (SETTLE_CYCLES + MEASURE_CYCLES) * TREF - LEAD + 0.1e-9
    return {"tvco": tvco, "toff": toff, "vstart": vstart, "release": RELEASE,
            "ring_gates": ring_gates, "stop": stop}


def ripple(data, vdd):
    """Harmonic amplitudes of vctrl and its drift over the settled window of whole cycles."""
    edges = wf.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    if edges.size < SETTLE_CYCLES + 1:
        raise ValueError(f"{edges.size} reference edges, needs {SETTLE_CYCLES + 1}")
    start = edges[SETTLE_CYCLES] - LEAD
    amplitudes = harmonic_amplitudes(data["time"], data["v(vctrl)"], start, TREF, MEASURE_CYCLES)
    end = start + MEASURE_CYCLES * TREF
    drift = (np.interp(end, data["time"], data["v(vctrl)"])
             - np.interp(start, data["time"], data["v(vctrl)"])) / (end - start)
    return amplitudes, float(drift)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def lock_cases(setup, ends, gains):
    """Balance and lock runs of every case, as (case key, lock data) pairs."""
    spent = cpu_seconds()
    offsets = balance(setup, ends)
    print(f"cpu of the balance runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)
    spent = cpu_seconds()
    decks = {f"lock{index}": [dict(lock_run(1 / target, offsets[(target, end)], end,
                                            gains[(target, end)]["ring_gates"]), key=(target, end))
                              for end in ends]
             for index, target in enumerate(TARGETS)}
    results = simulate(setup, decks)
    print(f"cpu of the lock runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)
    return [(run["key"], data) for name, runs in decks.items() for run, data in zip(runs, results[name])]


def main():
    setup = environment()
    vdd = setup["vdd"]
    ends = (VCTRL_MARGIN, vdd - VCTRL_MARGIN)

    spent = cpu_seconds()
    gains = ring_gains(setup, ends)
    print(f"cpu of the ring runs {cpu_seconds() - spent:.0f} s", file=sys.stderr)
    first = FIRST_CEILING.get((setup["corner"], setup["wscale"]), STEP_CEILINGS[0])
    for ceiling in [value for value in STEP_CEILINGS if value <= first]:
        setup["ceiling"] = ceiling
        try:
            locked = lock_cases(setup, ends, gains)
            break
        except ngspice_run.SimulationError as exc:
            if "timestep too small" not in str(exc).lower() or ceiling == STEP_CEILINGS[-1]:
                raise
            print(f"time step too small with a {ceiling * 1e12:g} ps ceiling, detector runs "
                  "again with the next", file=sys.stderr)

    cases = []
    for key, item in locked:
        target, end = key
        amplitudes, drift = ripple(item, vdd)
        gain = gains[key]
        spurs, (worst, harmonic) = case_spurs(gain["kvco"], amplitudes)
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
