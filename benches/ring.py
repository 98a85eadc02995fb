"""Ring oscillator tuning bench.

The ring drives four tap buffers, and each buffer output carries the 2 fF
tap net. Band bits and vctrl come from sources through resistors, and kick
comes through 10 kohm to vss or, in the start-up runs, from a kit INVx2 fed
with 20 ps edges. Each band is run at both ends of the vctrl window (0.15 V
and vdd - 0.15 V). Every run starts from .ic with the ring already running,
and the frequency is the mean of three periods of the buffered sampler tap
(v(s_p) - v(s_n)) after the first.

The end bands are run first with long runs, and the other bands get their run
length and step from the end bands' periods, so that every corner costs about
the same number of time points.

Overlap of adjacent bands b and b + 1 is the span of frequency that both
reach inside the vctrl window, divided by the step between their centre
frequencies (benches/ringtable.py gives the exact rule). Pairs are counted
when either band reaches into 2.5 to 5.0 GHz.

kick_start_ok is 1 when the ring, started from the common-mode latch with
kick high for 0.3 ns, runs within 2 % of the frequency that the sweep gave
for the same band and vctrl. A second run from the same state with kick low
throughout shows whether the latch holds, and is logged on stderr.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import ringtable  # noqa: E402
import waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RING = ROOT / "circuits" / "ring.sp"

BANDS = 32
VCTRL_MARGIN = 0.15
SKIP_CYCLES = 1
MEASURE_CYCLES = 3
STEPS_PER_PERIOD = 55
STEP_CEILING = 4e-12
KICK_WIDTH = 0.3e-9
KICK_TOLERANCE = 0.02
LATCH_SWING = 0.1

# shortest and longest plausible periods of the end bands, over every corner
END_PERIODS = {0: (90e-12, 320e-12), BANDS - 1: (280e-12, 1300e-12)}
END_RUN_CYCLES = 6
SWEEP_MARGIN = 1.1

TAPS = {"s": ("p1", "n1"), "d": ("p2", "n2"), "o": ("p3", "n3"), "x": ("p4", "n4")}


def run_length(period, cycles):
    """Stop time and step for a run whose period is expected near period.

    The step is at most a 55th of a period, and never over 4 ps because the
    kit's devices fail to converge at ff_cold with trap steps of 8 ps.
    """
    return cycles * period, min(period / STEPS_PER_PERIOD, STEP_CEILING)


def circuit(header, netlist, kick_driven):
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".include {RING}",
        ".option method=trap",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 vtune=0.35 kicklevel=0",
        "",
        "Vdd_ring vdd_ring 0 {vdd}",
        "Vdd_tap vdd_tap 0 {vdd}",
        "Vdd_logic vdd_logic 0 {vdd}",
        "",
        "Vtune tune 0 {vtune}",
        "Rtune tune vctrl {10k*rspread}",
        "Cstated_vctrl vctrl 0 {5f*wscale}",
    ]
    for bit in range(5):
        lines += [
            f"Vbit{bit} bit{bit} 0 {{vdd*bit{bit}}}",
            f"Rbit{bit} bit{bit} b{bit} 10k",
            f"Cstated_b{bit} b{bit} 0 {{3f*wscale}}",
        ]
    if kick_driven:
        lines += [
            "Vkick kick_in 0 pulse({kicklevel} {vdd} "
            f"{KICK_WIDTH:g} 20p 20p 1 2)",
            "xkick_driver 0 vdd_logic kick_in kick INVx2_ASAP7_75t_R",
        ]
    else:
        lines += ["Rkick kick 0 10k"]
    lines += [
        "Cstated_kick kick 0 {3f*wscale}",
        "",
        "xring vdd_ring 0 vctrl b0 b1 b2 b3 b4 kick p1 n1 p2 n2 p3 n3 p4 n4 ring",
    ]
    for prefix, (plus, minus) in TAPS.items():
        lines.append(f"xtap_{prefix} vdd_tap 0 {plus} {minus} {prefix}_p {prefix}_n tapbuf")
        for side in ("p", "n"):
            lines.append(f"Cstated_{prefix}_{side} {prefix}_{side} 0 {{2f*wscale}}")
    return lines


def bits(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(5)}


def initial_state(vdd, latched):
    """.ic line, controls at their final values and the ring running or latched.

    The running state has stage 1 in transition, so the ring needs no start-up
    time. The latched state is the common-mode latch (p1 = n1 = vdd). Runs use
    uic because the operating point with these values does not converge at
    ff_cold.
    """
    if latched:
        ring = (vdd, vdd, 0, 0, vdd, vdd, 0, 0)
    else:
        ring = (vdd, 0, 0, vdd, vdd, 0, 0, vdd)
    nodes = ("p1", "n1", "p2", "n2", "p3", "n3", "p4", "n4")
    values = ["v(vctrl)={vtune}"] + [f"v(b{bit})={{vdd*bit{bit}}}" for bit in range(5)]
    values += [f"v({node})={value:g}" for node, value in zip(nodes, ring)]
    return ".ic " + " ".join(values)


def control(runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for run in runs:
        for name, value in run["params"].items():
            lines.append(f"alterparam {name} = {value:.6g}")
        lines += [
            "reset",
            f"tran {run['step']:.4g} {run['stop']:.4g} 0 {run['step']:.4g} uic",
            f"wrdata {run['file']} {' '.join(run['vectors'])}",
            "destroy all",
        ]
    lines += ["quit", ".endc"]
    return lines


def write_deck(path, title, body, initial, runs):
    text = [title, *body, "", initial, "", *control(runs), ".end", ""]
    path.write_text("\n".join(text))


def simulate(deck):
    return ngspice_run.run(deck, deck.with_suffix(".log"))


def run_decks(folder, decks):
    """Write and simulate decks, two ngspice processes at a time."""
    paths = []
    for name, (body, initial, runs) in decks.items():
        path = folder / f"{name}.sp"
        write_deck(path, f"ring {name}", body, initial, runs)
        paths.append(path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(simulate, paths))


def tap_frequency(path, step):
    data = waveforms.read_wrdata(path, ["s_p", "s_n"])
    difference = data["s_p"] - data["s_n"]
    frequency = waveforms.frequency(data["time"], difference, 0.0, skip=SKIP_CYCLES)
    rising = waveforms.crossings(data["time"], difference, 0.0, "rise")
    if rising.size < SKIP_CYCLES + MEASURE_CYCLES + 1:
        raise ValueError(f"{path.name}: {rising.size} rising crossings, run too short")
    if step * 50 > 1 / frequency:
        raise ValueError(f"{path.name}: step {step:.3g} s is over Tvco/50")
    return frequency, data, difference, rising


def band_runs(band, vdd, period_low, period_high, cycles, shortest):
    runs = []
    for end, vtune, period in (("low", VCTRL_MARGIN, period_low),
                               ("high", vdd - VCTRL_MARGIN, period_high)):
        stop = run_length(period, cycles)[0]
        step = run_length(shortest, cycles)[1]
        runs.append({
            "band": band, "end": end, "vtune": vtune, "stop": stop, "step": step,
            "params": {**bits(band), "vtune": vtune},
            "file": f"band{band:02d}_{end}.txt", "vectors": ["v(s_p)", "v(s_n)"],
        })
    return runs


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        sys.exit(f"ring bench needs the signoff environment: {exc}")
    sweep = circuit(header, netlist, kick_driven=False)
    kicked = circuit(header, netlist, kick_driven=True)
    running = initial_state(vdd, latched=False)
    latched = initial_state(vdd, latched=True)
    cycles = SKIP_CYCLES + MEASURE_CYCLES + 1
    table = {}

    # end bands, long runs
    last = BANDS - 1
    end_runs = {band: band_runs(band, vdd, longest, longest, END_RUN_CYCLES, shortest)
                for band, (shortest, longest) in END_PERIODS.items()}
    power_stop = run_length(END_PERIODS[0][1], END_RUN_CYCLES)[0]
    power_step = run_length(END_PERIODS[0][0], END_RUN_CYCLES)[1]
    power_run = {
        "stop": power_stop, "step": power_step,
        "params": {**bits(0), "vtune": vdd / 2},
        "file": "power.txt", "vectors": ["v(s_p)", "v(s_n)", "i(vdd_ring)", "i(vdd_tap)"],
    }
    run_decks(folder, {"ends_fast": (sweep, running, end_runs[0] + [power_run]),
                       "ends_slow": (sweep, running, end_runs[last])})
    for run in end_runs[0] + end_runs[last]:
        table[(run["band"], run["end"])] = tap_frequency(folder / run["file"], run["step"])[0]

    # remaining bands, period interpolated in 1/f between the end bands
    def period(band, end):
        share = band / last
        return (1 - share) / table[(0, end)] + share / table[(last, end)]

    sweep_runs = {band: band_runs(band, vdd, SWEEP_MARGIN * period(band, "low"),
                                  SWEEP_MARGIN * period(band, "high"), cycles,
                                  period(band, "high") / SWEEP_MARGIN)
                  for band in range(1, last)}
    kick_period = 1 / table[(last, "low")]
    kick_stop, kick_step = run_length(SWEEP_MARGIN * kick_period, cycles)
    kick_step = run_length(kick_period / SWEEP_MARGIN, cycles)[1]
    kick_runs = [
        {"stop": stop, "step": kick_step, "file": name,
         "params": {**bits(last), "vtune": VCTRL_MARGIN, "kicklevel": level},
         "vectors": ["v(s_p)", "v(s_n)", "v(p1)", "v(n1)"]}
        for name, level, stop in (("latch.txt", vdd, 3 * kick_period),
                                  ("kick.txt", 0.0, kick_stop + KICK_WIDTH))]
    fast = [run for band in range(1, 16) for run in sweep_runs[band]]
    slow = [run for band in range(16, last) for run in sweep_runs[band]]
    run_decks(folder, {"sweep_slow": (sweep, running, slow),
                       "sweep_fast": (sweep, running, fast),
                       "kick": (kicked, latched, kick_runs)})
    for run in fast + slow:
        table[(run["band"], run["end"])] = tap_frequency(folder / run["file"], run["step"])[0]
    f_low = np.array([table[(band, "low")] for band in range(BANDS)])
    f_high = np.array([table[(band, "high")] for band in range(BANDS)])

    # power at band 0, mid vctrl
    power = waveforms.read_wrdata(folder / "power.txt", ["s_p", "s_n", "i(vdd_ring)", "i(vdd_tap)"])
    rising = waveforms.crossings(power["time"], power["s_p"] - power["s_n"], 0.0, "rise")
    if rising.size < SKIP_CYCLES + MEASURE_CYCLES + 1:
        raise ValueError(f"power run: {rising.size} rising crossings, run too short")
    start, end = rising[SKIP_CYCLES], rising[-1]
    ring_power = waveforms.average_power(power["time"], power["i(vdd_ring)"], vdd, start, end)
    tap_power = waveforms.average_power(power["time"], power["i(vdd_tap)"], vdd, start, end)

    # start-up from the common-mode latch
    latch = waveforms.read_wrdata(folder / "latch.txt", ["p1", "n1"])
    late = latch["time"] > latch["time"][-1] / 2
    swing = float(np.ptp((latch["p1"] - latch["n1"])[late]))
    try:
        kick_frequency = tap_frequency(folder / "kick.txt", kick_step)[0]
    except ValueError as exc:
        print(f"kick run: {exc}", file=sys.stderr)
        kick_frequency = 0.0
    kick_ok = abs(kick_frequency / f_low[last] - 1) < KICK_TOLERANCE

    overlap, overlap_band = ringtable.overlap_min(f_low, f_high)
    print(f"latch with kick low: p1 - n1 swings {swing:.4f} V in the second half, "
          f"{'latched' if swing < LATCH_SWING else 'running'}", file=sys.stderr)
    print(f"kick start: {kick_frequency / 1e9:.4f} GHz against {f_low[last] / 1e9:.4f} GHz "
          f"from the sweep", file=sys.stderr)
    print(f"least overlap between bands {overlap_band} and {overlap_band + 1}", file=sys.stderr)
    print(f"band 0 at vdd/2: ring {ring_power * 1e3:.4f} mW, tap buffers {tap_power * 1e3:.4f} mW",
          file=sys.stderr)
    print(f"f_low_ghz = {f_low.min() / 1e9:.4f}")
    print(f"f_high_ghz = {f_high.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"kick_start_ok = {int(kick_ok)}")
    print(f"power_mw = {(ring_power + tap_power) * 1e3:.4f}", flush=True)

    # fine tuning in the band that holds 5 GHz
    write_table(folder, vdd, f_low, f_high, {})
    try:
        band_5g = ringtable.band_for(f_low, f_high, 5.0e9)
    except ValueError as exc:
        sys.exit(f"ring bench: {exc}, so the 5 GHz figures are missing")
    points = np.linspace(VCTRL_MARGIN, vdd - VCTRL_MARGIN, 6)[1:-1]
    stop = run_length(SWEEP_MARGIN / f_low[band_5g], cycles)[0]
    step = run_length(1 / (SWEEP_MARGIN * f_high[band_5g]), cycles)[1]
    fine_runs = [{"stop": stop, "step": step, "params": {**bits(band_5g), "vtune": vtune},
                  "file": f"fine{index}.txt", "vectors": ["v(s_p)", "v(s_n)"]}
                 for index, vtune in enumerate(points)]
    run_decks(folder, {"fine_low": (sweep, running, fine_runs[:2]),
                       "fine_high": (sweep, running, fine_runs[2:])})
    curve_f = [tap_frequency(folder / run["file"], run["step"])[0] for run in fine_runs]
    curve_v = [VCTRL_MARGIN, *points, vdd - VCTRL_MARGIN]
    curve_f = [f_low[band_5g], *curve_f, f_high[band_5g]]
    vctrl_5g, kvco_5g = ringtable.tuning_point(curve_v, curve_f, 5.0e9)
    write_table(folder, vdd, f_low, f_high, {band_5g: list(zip(curve_v, curve_f))})

    # sampler tap slope near 5 GHz
    nearest = fine_runs[int(np.argmin(np.abs(np.array(curve_f[1:-1]) - 5.0e9)))]
    tap_hz, data, difference, rising = tap_frequency(folder / nearest["file"], nearest["step"])
    slope = np.gradient(difference, data["time"])
    slopes = [np.interp(instant, data["time"], slope) for instant in rising[SKIP_CYCLES:]]
    dv_dphi = float(np.mean(slopes)) / (2 * np.pi * tap_hz)
    print(f"sampler tap dv/dphi {dv_dphi:.4f} V/rad at {tap_hz / 1e9:.3f} GHz", file=sys.stderr)

    print(f"kvco_5g_ghz_per_v = {kvco_5g / 1e9:.4f}")
    print(f"band_5g = {band_5g}")
    print(f"vctrl_5g = {vctrl_5g:.4f}")


def write_table(folder, vdd, f_low, f_high, curves):
    with open(folder / "ring_tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,f_ghz\n")
        for band in range(BANDS):
            curve = curves.get(band, [(VCTRL_MARGIN, f_low[band]),
                                      (vdd - VCTRL_MARGIN, f_high[band])])
            for vtune, frequency in curve:
                handle.write(f"{band},{vtune:.4f},{frequency / 1e9:.5f}\n")


if __name__ == "__main__":
    main()
