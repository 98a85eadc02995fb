"""Check decks of the detector's front end, driven from the transistor ring.

Run by make front-check. Each corner gets its own folder under build/front-check with the
decks, logs and a figures file. The kit cells come from the netlists of an earlier signoff
run, and the check fails when there is none.
"""
import argparse
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
import ngspice_run  # noqa: E402

PDK = Path("/opt/pdk/asap7")
KIT_CELLS = ("INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")
CIRCUITS = ("ringstage", "ring", "tapbuf", "tapfull", "pulser", "sampler", "gmpump", "lockdet", "bias")

# band and vctrl where the ring runs at 5.0 GHz, from the ring tuning tables
RING = {"tt": (3, 0.261), "ss_hot": (0, 0.233), "ff_cold": (9, 0.320)}
TREF = 4e-9
MIDDLE_CODE = 8
SEEDS = range(1, 31)
OUT_MARGIN = 0.15
PLACE_TOLERANCE = 0.003


class CheckError(RuntimeError):
    pass


# setup

def corners():
    with open(ROOT / "signoff" / "jasfab.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header_text(corner):
    lines = [f"* {corner['name']}", f".include {PDK / 'models' / 'ngspice' / ('7nm_' + corner['process'].upper() + '.pm')}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def kit_netlist():
    found = sorted((ROOT / "build" / "signoff").glob(f"*/netlists/{KIT_CELLS[0]}.schematic.spice"))
    for first in found:
        folder = first.parent
        if all((folder / f"{cell}.schematic.spice").is_file() for cell in KIT_CELLS):
            return "".join((folder / f"{cell}.schematic.spice").read_text() for cell in KIT_CELLS)
    raise CheckError("no signoff netlists of the kit cells under build/signoff: run "
                     "signoff sim -j 1 --out build/signoff/front signoff/jasfab.toml sspd --corner tt first")


class Run:
    def __init__(self, name, folder):
        self.corner = corners()[name]
        self.name = name
        self.vdd = float(self.corner["vdd"])
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
            f"osdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
        (folder / "header.spice").write_text(header_text(self.corner))
        cells = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CIRCUITS)
        (folder / "cells.spice").write_text(cells + kit_netlist())
        self.cpu = 0.0

    def simulate(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([f"front check {name}", ".include header.spice", ".include cells.spice"] + lines
                                  + [".end"]) + "\n")
        start = time.process_time()
        before = _children_cpu()
        try:
            ngspice_run.run(deck, self.folder / f"{name}.log")
        except ngspice_run.SimulationError as exc:
            raise CheckError(str(exc)) from None
        finally:
            self.cpu += time.process_time() - start + _children_cpu() - before
        return self.folder / f"{name}.txt"


def _children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_columns(path, count):
    """wrdata output: time or sweep, then value pairs; returns the sweep and count value columns."""
    if not path.is_file():
        raise CheckError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise CheckError(f"{path.name} holds {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def crossing(t, y, level, rising=True, after=0.0):
    """Times where y crosses level in one direction, linearly interpolated."""
    if rising:
        index = np.where((y[:-1] < level) & (y[1:] >= level) & (t[:-1] >= after))[0]
    else:
        index = np.where((y[:-1] > level) & (y[1:] <= level) & (t[:-1] >= after))[0]
    return t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])


# path transient from the ring

def path_lines(run, delay, held_ic=None, code=MIDDLE_CODE, out=None, stop=2.2e-9, probes=()):
    band, vctrl = RING[run.name]
    vdd = run.vdd
    out = vdd / 2 if out is None else out
    lines = [".option method=trap",
             "Vdd vdd 0 {vdd}", "Vdd_tap vdd_tap 0 {vdd}", "Vdd_full vdd_full 0 {vdd}", "Vdd_back vdd_back 0 {vdd}",
             f"Vtune tune 0 {vctrl}", "Rtune tune vctrl {10k*rspread}", "Cvctrl vctrl 0 {5f*wscale}", "Rkick kick 0 10k"]
    lines += [f"Rb{bit} b{bit} {'vdd' if (band >> bit) & 1 else '0'} 10k" for bit in range(5)]
    lines += ["xring vdd 0 vctrl b0 b1 b2 b3 b4 kick ring_p1 ring_n1 ring_p2 ring_n2 ring_p3 ring_n3 ring_p4 ring_n4 ring",
              "xtap_sample vdd_tap 0 ring_p1 ring_n1 vp vn tapbuf",
              "xtap_divider vdd_full 0 ring_p2 ring_n2 tap2_p tap2_n tapfull",
              "xtap_output vdd_full 0 ring_p3 ring_n3 tap3_p tap3_n tapfull",
              "xtap_dummy vdd_tap 0 ring_p4 ring_n4 tap4_p tap4_n tapbuf"]
    lines += [f"C{node} {node} 0 {{2f*wscale}}" for node in ("vp", "vn", "tap2_p", "tap2_n", "tap3_p", "tap3_n", "tap4_p", "tap4_n")]
    lines += [f"Vref_source ref_source 0 pulse({{vdd}} 0 {delay * 1e12:.4f}p 20p 20p {TREF / 2 * 1e12 - 20:.1f}p {TREF * 1e12:.1f}p)",
              "xref_drive 0 vdd ref_source ref INVx2_ASAP7_75t_R", "Cref ref 0 {5f*wscale}",
              "Ren en vdd 10k", "Ren_bias en_bias vdd 10k",
              "xpulser vdd 0 ref en smp smpb pump pumpb pulser",
              "xsampler vdd 0 vp vn smp smpb hp hn sampler",
              f"xgmpump vdd_back 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 out csrc csnk gmpump",
              "xlockdet vdd_back 0 csrc csnk pumpb en ib_det inwin lockdet",
              "xinwin_load 0 vdd inwin inwin_load INVx2_ASAP7_75t_R", "Cinwin inwin 0 {3f*wscale}",
              "xbias vdd 0 en_bias ib_gm ib_fll ib_buf ib_det vmid bias",
              "Rib_fll ib_fll 0 30k", "Rib_buf ib_buf 0 30k",
              f"Vout out 0 {out:.4f}"]
    lines += [f"Rt{bit} t{bit} {'vdd' if (code >> bit) & 1 else '0'} 10k" for bit in range(4)]
    lines += ["Cw_smp smp 0 {0.15f*wscale*wsample}", "Cw_smpb smpb 0 {0.15f*wscale*wsample}",
              "Cw_hp hp 0 {0.15f*wscale*wsample}", "Cw_hn hn 0 {0.15f*wscale*wsample}",
              "Cw_pump pump 0 {0.15f*wscale}", "Cw_pumpb pumpb 0 {0.15f*wscale}"]
    held = f" v(hp)={held_ic[0]:.5f} v(hn)={held_ic[1]:.5f}" if held_ic else ""
    # the ring starts with stage 1 in transition, the bias at its operating point
    lines += [f".ic v(vctrl)={vctrl} v(ring_p1)={{vdd}} v(ring_n1)=0 v(ring_p2)=0 v(ring_n2)={{vdd}} v(ring_p3)={{vdd}} "
              f"v(ring_n3)=0 v(ring_p4)=0 v(ring_n4)={{vdd}}{held}",
              f".tran 1p {stop * 1e12:.0f}p 0 1p uic", ".control", "run",
              "wrdata {file} " + " ".join(("v(vp)", "v(vn)", "v(hp)", "v(hn)", "v(smp)", "v(pump)", "i(vout)",
                                            "i(vdd_tap)", "i(vdd_back)") + tuple(probes)),
              ".endc"]
    return lines


def path_run(run, name, delay, **options):
    lines = path_lines(run, delay, **options)
    lines = [line.replace("{file}", f"{name}.txt") for line in lines]
    t, values = read_columns(run.simulate(name, lines), 9 + len(options.get("probes", ())))
    keys = ("vp", "vn", "hp", "hn", "smp", "pump", "iout", "itap", "iback")
    wave = dict(zip(keys, values))
    wave["t"] = t
    return wave


def sample(run, wave):
    """Sampling instant, held difference and common mode 20 ps after it."""
    falls = crossing(wave["t"], wave["smp"], run.vdd / 2, rising=False)
    if len(falls) != 1:
        raise CheckError(f"{len(falls)} sampling instants in a run of one reference edge")
    index = np.searchsorted(wave["t"], falls[0] + 20e-12)
    return falls[0], wave["hp"][index] - wave["hn"][index], 0.5 * (wave["hp"][index] + wave["hn"][index])


def charge(wave, vdd):
    """Charge into out from the reference edge to 0.15 ns after the window, positive when the pump sources."""
    t = wave["t"]
    close = crossing(t, wave["pump"], vdd / 2, rising=False)
    if len(close) != 1:
        raise CheckError(f"{len(close)} pump windows in a run of one reference edge")
    keep = t <= close[0] + 0.15e-9
    return np.trapezoid(wave["iout"][keep], t[keep])


def place(run, code=MIDDLE_CODE, out=None):
    """Reference delay that samples the tap's rising crossing, by secant on the held difference."""
    mid = run.vdd / 2
    first = path_run(run, "place_0", 1.0e-9, held_ic=(mid, mid), stop=1.3e-9)
    instant, _, _ = sample(run, first)
    rising = crossing(first["t"], first["vp"] - first["vn"], 0.0)
    if not len(rising):
        raise CheckError("the tap never crossed in the placing run")
    ring_ps = rising[np.argmin(abs(rising - instant))] - instant
    delays = [1.0e-9 + ring_ps, 1.0e-9 + ring_ps + 4e-12]
    helds = [sample(run, path_run(run, f"place_{k + 1}", d, held_ic=(mid, mid), stop=1.3e-9))[1]
             for k, d in enumerate(delays)]
    for step in range(3, 9):
        if abs(helds[-1]) < PLACE_TOLERANCE:
            break
        delay = delays[-1] - helds[-1] * (delays[-1] - delays[-2]) / (helds[-1] - helds[-2])
        delays.append(delay)
        helds.append(sample(run, path_run(run, f"place_{step}", delay, held_ic=(mid, mid), stop=1.3e-9))[1])
    if abs(helds[-1]) >= PLACE_TOLERANCE:
        raise CheckError(f"placing stopped {helds[-1] * 1e3:.1f} mV from the crossing")
    return delays[-1]


def front_figures(run):
    """Slope, memory, crossing, Kd in ring timing and power, from runs placed on the tap crossing."""
    vdd = run.vdd
    delay = place(run)
    figures = {"delay_ps": delay * 1e12}
    mid = (vdd / 2, vdd / 2)
    early = path_run(run, "early", delay - 1e-12, held_ic=mid)
    late = path_run(run, "late", delay + 1e-12, held_ic=mid)
    _, held_early, _ = sample(run, early)
    instant, held_late, common = sample(run, late)
    figures["slope_mv_per_ps"] = (held_late - held_early) / 2.0 * 1e3
    figures["crossing_cm_v"] = common
    figures["crossing_cm_from_mid_mv"] = (common - vdd / 2) * 1e3

    # a later ring samples a higher tap, and the pump then sinks, so Kd is the charge's fall
    figures["kd_na_per_ps"] = -(charge(late, vdd) - charge(early, vdd)) / TREF / 2.0 * 1e9

    # memory: the same sample after hold capacitors started at either rail
    high = path_run(run, "memory_high", delay, held_ic=(vdd, 0.0), stop=1.3e-9)
    low = path_run(run, "memory_low", delay, held_ic=(0.0, vdd), stop=1.3e-9)
    index_high = np.searchsorted(high["t"], sample(run, high)[0] + 20e-12)
    index_low = np.searchsorted(low["t"], sample(run, low)[0] + 20e-12)
    figures["memory_p"] = (high["hp"][index_high] - low["hp"][index_low]) / vdd
    figures["memory_n"] = (low["hn"][index_low] - high["hn"][index_high]) / vdd

    # power over the last ring-timed reference period of the longer runs, both at vdd
    t = late["t"]
    keep = t >= t[-1] - 0.5e-9
    span = t[keep][-1] - t[keep][0]
    figures["tap_power_uw"] = -np.trapezoid(late["itap"][keep], t[keep]) / span * vdd * 1e6
    figures["pump_lockdet_power_uw"] = -np.trapezoid(late["iback"][keep], t[keep]) / span * vdd * 1e6
    window = crossing(t, late["pump"], vdd / 2), crossing(t, late["pump"], vdd / 2, rising=False)
    figures["pump_window_ps"] = (window[1][0] - window[0][0]) * 1e12
    figures["pump_duty"] = (window[1][0] - window[0][0]) / TREF
    return figures


# pump and lockdet .dc

def dc_lines(run, text_name, cm, code=MIDDLE_CODE, outs=None, lockdet=None, sweep=(0.0, 0.2, 0.002), file="dc",
             window=1, enable=1):
    """Pump copies at the window ends and mid-rail, inputs swept about cm, window held open.

    Each sweep starts at zero input: ff_cold finds no operating point from a sweep end.
    """
    vdd = run.vdd
    outs = outs or (OUT_MARGIN, vdd / 2, vdd - OUT_MARGIN)
    lines = [f".include {text_name}", "Vdd vdd 0 {vdd}", f"Vcm cm 0 {cm:.4f}", "Vdiff diff 0 0", "Ehp hp cm diff 0 0.5", "Ehn hn cm diff 0 -0.5",
             f"Ren en {'vdd' if enable else '0'} 10k", f"Rpump pump {'vdd' if window else '0'} 10k",
             f"Rpumpb pumpb {'0' if window else 'vdd'} 10k",
             "Ibias_ref bias_gate 0 10u", "Nbias_ref bias_gate bias_gate vdd vdd pmos_lvt l=21n nfin=4",
             ".nodeset v(bias_gate)={vdd-0.3}"]
    lines += [f"Rt{bit} t{bit} {'vdd' if (code >> bit) & 1 else '0'} 10k" for bit in range(4)]
    for k, out in enumerate(outs):
        lines += [f"Nbias_{k} ib_{k} bias_gate vdd vdd pmos_lvt l=21n nfin=4",
                  f"Rhp_{k} hp_{k} hp 10k", f"Rhn_{k} hn_{k} hn 10k",
                  f"xgmpump_{k} vdd 0 hp_{k} hn_{k} pump pumpb en ib_{k} t0 t1 t2 t3 out_{k} csrc_{k} csnk_{k} gmpump",
                  f"Vout_{k} out_{k} 0 {out:.4f}"]
    if not enable:
        # the disabled pump's references float near the rails, and ff_cold needs them placed
        lines += [f".nodeset v(csrc_{k})={{vdd}} v(csnk_{k})=0 v(xgmpump_{k}.load_p)={{vdd}} v(xgmpump_{k}.tail)=0"
                  for k in range(len(outs))]
    probes = [f"i(vout_{k})" for k in range(len(outs))]
    if lockdet:
        lines += ["Nbias_det ib_det bias_gate vdd vdd pmos_lvt l=21n nfin=4",
                  f"xlockdet vdd 0 csrc_0 csnk_0 pumpb en ib_det inwin {lockdet}"]
        probes += ["v(xlockdet.win)"]
    lines += [".control"]
    for part, (start, stop) in enumerate(((sweep[0], sweep[1]), (sweep[0], -sweep[1]))):
        step = sweep[2] if stop > start else -sweep[2]
        lines += [f"dc vdiff {start:.4f} {stop:.4f} {step:.4f}", f"wrdata {file}_{part}.txt {' '.join(probes)}"]
    lines += [".endc"]
    return lines, len(probes)


def dc_sweep(run, name, cells_name="cells.spice", **options):
    lines, count = dc_lines(run, cells_name, file=name, **options)
    deck = run.folder / f"{name}.sp"
    deck.write_text("\n".join([f"front check {name}", ".include header.spice"] + lines + [".end"]) + "\n")
    start = time.process_time()
    before = _children_cpu()
    try:
        ngspice_run.run(deck, run.folder / f"{name}.log")
    except ngspice_run.SimulationError as exc:
        raise CheckError(str(exc)) from None
    finally:
        run.cpu += time.process_time() - start + _children_cpu() - before
    up, up_values = read_columns(run.folder / f"{name}_0.txt", count)
    down, down_values = read_columns(run.folder / f"{name}_1.txt", count)
    order = np.argsort(np.concatenate([down[1:], up]))
    sweep = np.concatenate([down[1:], up])[order]
    values = [np.concatenate([d[1:], u])[order] for d, u in zip(down_values, up_values)]
    return sweep, values


def dc_ends(run, name, **options):
    """The pump at out = 0.15 V, vdd/2 and vdd - 0.15 V, one deck each.

    Three pumps in one deck find no operating point at ff_cold, one alone does.
    """
    vdd = run.vdd
    sweeps, columns = [], []
    for k, out in enumerate((OUT_MARGIN, vdd / 2, vdd - OUT_MARGIN)):
        sweep, values = dc_sweep(run, f"{name}_out{k}", outs=(out,), **options)
        sweeps.append(sweep)
        columns.append(values[0])
    if any(len(sweep) != len(sweeps[0]) or np.any(sweep != sweeps[0]) for sweep in sweeps):
        raise CheckError(f"{name}: the three decks swept different inputs")
    return sweeps[0], columns


def zero_of(sweep, current):
    """Input where the pump's current crosses zero (i(vout) is positive when the pump sources)."""
    index = np.where(np.sign(current[:-1]) != np.sign(current[1:]))[0]
    if len(index) != 1:
        raise CheckError(f"the pump current crosses zero {len(index)} times over the sweep")
    k = index[0]
    return sweep[k] - current[k] * (sweep[k + 1] - sweep[k]) / (current[k + 1] - current[k])


def gm_at_zero(sweep, current):
    k = np.argmin(abs(sweep))
    return -(current[k + 1] - current[k - 1]) / (sweep[k + 1] - sweep[k - 1])


def pump_figures(run, cm, slope, figures):
    """Pump figures into figures as they are measured, so a later failure keeps the earlier ones."""
    sweep, values = dc_ends(run, "pump_code8", cm=cm)
    gm = gm_at_zero(sweep, values[1])
    figures["gm_code8_us"] = gm * 1e6
    for code in (0, 15):
        code_sweep, code_values = dc_sweep(run, f"pump_code{code}", cm=cm, code=code, sweep=(0.0, 0.02, 0.002),
                                           outs=(run.vdd / 2,))
        figures[f"trim_code{code}_ratio"] = gm_at_zero(code_sweep, code_values[0]) / gm
    k = np.argmin(abs(sweep))
    for end, index in (("low", 0), ("high", 2)):
        figures[f"zero_input_{end}_na"] = values[index][k] * 1e9
        figures[f"seedless_error_{end}_ps"] = values[index][k] / gm / (slope * 1e-3)

    # 30 seeds of the pump alone
    text = (run.folder / "cells.spice").read_text()
    base = [zero_of(sweep, values[index]) for index in range(3)]
    offsets = []
    for seed in SEEDS:
        copies, names, _ = mismatch.mismatch_netlist(text, {"xgmpump": "gmpump"}, seed, f"_s{seed}")
        (run.folder / f"pump_seed{seed}.spice").write_text(
            copies.replace(names["xgmpump"], "gmpump") + "".join(
                (ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("lockdet",)) + kit_netlist())
        seed_sweep, seed_values = dc_ends(run, f"pump_seed{seed}", cells_name=f"pump_seed{seed}.spice", cm=cm,
                                          sweep=(0.0, 0.1, 0.002))
        offsets.append([zero_of(seed_sweep, seed_values[index]) - base[index] for index in range(3)])
    offsets = np.array(offsets) * 1e3
    figures["pump_offset_sigma_mv"] = float(offsets.std(axis=0).max())
    figures["pump_offset_max_mv"] = float(abs(offsets).max())

    # window closed, then pump disabled
    for label, switches in (("leak", {"window": 0}), ("idle", {"window": 0, "enable": 0})):
        closed_sweep, closed = dc_ends(run, f"pump_{label}", cm=cm, sweep=(0.0, 0.004, 0.002), **switches)
        middle = int(np.argmin(abs(closed_sweep)))
        figures[f"{label}_max_na"] = max(abs(closed[index][middle]) for index in (0, 2)) * 1e9
    return figures


def without_latch(text, cell, name):
    """A copy of the lockdet cell named name, its flip-flop replaced by a tie of its output.

    A .dc finds no operating point through the kit flip-flop, and win is read before it anyway.
    """
    lines = mismatch.subcircuits(text)[cell.lower()]
    out = [" ".join([".subckt", name] + lines[0].split()[2:])]
    latches = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].lower() == "xlatch":
            out.append(f"Rlatch_tie {words[5]} {words[1]} 1e9")
            latches += 1
        else:
            out.append(line)
    if latches != 1:
        raise CheckError(f"{cell} has {latches} flip-flops, expected 1")
    return "\n".join(out + [f".ends {name}"]) + "\n"


def window_edges(sweep, win, vdd):
    inside = sweep[win > vdd / 2]
    if not len(inside):
        raise CheckError("inwin's window node never rose over the sweep")
    if inside[0] <= sweep[0] or inside[-1] >= sweep[-1]:
        raise CheckError("the lockdet window is open at an end of the sweep")
    return inside[0], inside[-1]


def lockdet_figures(run, cm, slope):
    figures = {}
    text = (run.folder / "cells.spice").read_text()
    (run.folder / "lockdet_dc.spice").write_text(text + "\n" + without_latch(text, "lockdet", "lockdet_dc"))
    sweep, values = dc_sweep(run, "lockdet", cells_name="lockdet_dc.spice", cm=cm, lockdet="lockdet_dc",
                             sweep=(0.0, 0.4, 0.002), outs=(run.vdd / 2,))
    low, high = window_edges(sweep, values[1], run.vdd)
    centre = zero_of(sweep, values[0])
    figures["window_low_mv"], figures["window_high_mv"] = (low - centre) * 1e3, (high - centre) * 1e3
    figures["window_low_ps"], figures["window_high_ps"] = (low - centre) * 1e3 / slope, (high - centre) * 1e3 / slope

    # lockdet's own devices drawn, pump seedless
    moves = []
    for seed in SEEDS:
        copies, names, _ = mismatch.mismatch_netlist(text, {"xlockdet": "lockdet"}, seed, f"_s{seed}")
        (run.folder / f"lockdet_seed{seed}.spice").write_text(
            text + "\n" + copies + without_latch(copies, names["xlockdet"], f"lockdet_dc{seed}"))
        seed_sweep, seed_values = dc_sweep(run, f"lockdet_seed{seed}", cells_name=f"lockdet_seed{seed}.spice", cm=cm,
                                           lockdet=f"lockdet_dc{seed}", sweep=(0.0, 0.4, 0.002), outs=(run.vdd / 2,))
        seed_low, seed_high = window_edges(seed_sweep, seed_values[1], run.vdd)
        moves.append([seed_low - low, seed_high - high])
    moves = np.array(moves) * 1e3
    sigma = float(moves.std(axis=0).max())
    figures["edge_sigma_mv"] = sigma
    figures["margin_sigma"] = min(-figures["window_low_mv"], figures["window_high_mv"]) / sigma
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="corners, with commas between them")
    parser.add_argument("--out", default=str(ROOT / "build" / "front-check"))
    args = parser.parse_args()
    failed = False
    for name in args.corner.split(","):
        run = Run(name, Path(args.out) / name)
        figures = {}
        try:
            figures.update(front_figures(run))
        except CheckError as exc:
            print(f"{name}: {exc}", file=sys.stderr)
            failed = True
            continue
        report(run, figures)
        cm, slope = figures["crossing_cm_v"], figures["slope_mv_per_ps"]
        for stage in (lambda: pump_figures(run, cm, slope, figures),
                      lambda: figures.update(lockdet_figures(run, cm, slope))):
            try:
                stage()
            except CheckError as exc:
                print(f"{name}: {exc}", file=sys.stderr)
                failed = True
            report(run, figures)
        figures["cpu_s"] = run.cpu
        print(f"[{name}]\n" + report(run, figures))
    return 1 if failed else 0


def report(run, figures):
    text = "\n".join(f"{key} = {value:.4g}" for key, value in figures.items())
    (run.folder / "figures.txt").write_text(text + "\n")
    return text


if __name__ == "__main__":
    sys.exit(main())
