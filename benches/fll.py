import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

TREF = 4e-9
EDGE = 20e-12
SETTLE = 2e-9
CODES = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}
# one silent cycle in phase, then two offsets past the widest zone expected at any corner
ACQ_OFFSETS = (0.0, 250e-12, 320e-12)
HOLD_OFFSETS = (0.0, 1400e-12, 1800e-12)
ZONE_DECKS = {"acq": {"00": ACQ_OFFSETS, "01": ACQ_OFFSETS, "dn00": ACQ_OFFSETS},
              "hold": {"10": HOLD_OFFSETS, "11": HOLD_OFFSETS}}
POWER_OFFSET = 300e-12
POWER_CYCLES = 6
START_TIME = 200e-9
ENABLE_TIME = 20e-9
# a 5 ps limit ends in "timestep too small" inside the kit clock drivers at ff_cold
DZ_STEP = 2e-12
PRINT_LINE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def pair_offsets(ref_edges, fb_edges, period):
    """Pair each ref edge with the fb edge within half a period of it.

    Returns the ref edge times and the offsets fb - ref (positive when fb is late).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("no ref or fb edges")
    offsets = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise ValueError(f"no fb edge within half a period of the ref edge at {edge:.4g} s")
        offsets.append(nearest - edge)
    return ref_edges, np.array(offsets)


def cycle_widths(starts, rises, falls, period):
    """Width of the pulse that rises within 3/4 period of each cycle start, NaN where none does."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    widths = []
    for start in np.asarray(starts, dtype=float):
        inside = rises[(rises >= start) & (rises < start + 0.75 * period)]
        if inside.size == 0:
            widths.append(np.nan)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise ValueError(f"pulse rising at {inside[0]:.4g} s never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def zero_width_offset(offsets, widths):
    """Offset at which the gated pulse width extrapolates to zero.

    The first cycle must be silent and the last two must pulse. Above the threshold the
    width grows one for one with the offset, and a slope outside 0.8 to 1.25 means the
    gate is not behaving as a threshold.
    """
    offsets = np.asarray(offsets, dtype=float)
    widths = np.asarray(widths, dtype=float)
    if offsets.size != 3 or widths.size != 3:
        raise ValueError("need exactly a silent offset and two pulsing offsets")
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must be finite and rising")
    if np.isfinite(widths[0]):
        raise ValueError(f"already pulsing at the lowest offset {offsets[0]:.4g} s")
    if not np.all(np.isfinite(widths[1:])) or np.any(widths[1:] <= 0):
        raise ValueError("no pulse at one of the two upper offsets")
    slope = (widths[2] - widths[1]) / (offsets[2] - offsets[1])
    if not 0.8 <= slope <= 1.25:
        raise ValueError(f"pulse width grows {slope:.3g} times the offset, expected 1")
    return float(offsets[1] - widths[1] / slope)


def read_prints(text, names):
    """Values of `name = number` lines printed by ngspice, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = PRINT_LINE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled value in {line.strip()!r}") from None
            if not np.isfinite(value):
                raise ValueError(f"non-finite value in {line.strip()!r}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def settle_time(t, v, final, tolerance):
    """First time after which v stays within tolerance of final."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise ValueError("need a finite record of at least 2 points")
    outside = np.flatnonzero(np.abs(v - final) > tolerance)
    if outside.size == 0:
        return float(t[0])
    if outside[-1] == t.size - 1:
        raise ValueError(f"not within {tolerance:.3g} of {final:.4g} at the end of the record")
    return float(t[outside[-1] + 1])


def environment():
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"fll: missing {', '.join(missing)}, run through signoff sim")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"])}


def head(env, title, ramp=False):
    # transient decks ramp every supply from zero, because the operating point of several
    # kit flip-flops at full supply does not converge
    supply = "pwl(0 0 0.2n 0 1.2n {vdd})" if ramp else "{vdd}"
    return [title, f".include {env['header']}", f".include {env['netlist']}",
            ".option method=trap", f"vdrv drv 0 {supply}"]


def static_bit(node, high):
    rail = "drv" if high else "0"
    return [f"R{node} {node} {rail} 10k", f"Cl_{node} {node} 0 {{3f*wscale}}"]


def clock(name, node, delay, period):
    # the source idles high so the kit inverter gives a rising pin edge at each source fall
    return [f"v{name} s{name} 0 pulse({{vdd}} 0 {delay:.6g} {EDGE:.3g} {EDGE:.3g} "
            f"{TREF / 2:.6g} {period:.6g})",
            f"xi{name} 0 drv s{name} {node} INVx2_ASAP7_75t_R"]


def run(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    return ngspice_run.run(deck, env["dir"] / f"{name}.log")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def offset_clock(name, node, offsets, vdd):
    # source idles high and falls once a cycle, so the inverter gives rising pin edges
    points = [f"0 {vdd:.6g}"]
    for index, offset in enumerate(offsets):
        fall = SETTLE + index * TREF + offset
        rise = fall + TREF / 2
        points += [f"{fall:.6g} {vdd:.6g}", f"{fall + EDGE:.6g} 0", f"{rise:.6g} 0",
                   f"{rise + EDGE:.6g} {vdd:.6g}"]
    return [f"v{name} s{name} 0 pwl({' '.join(points)})",
            f"xi{name} 0 drv s{name} {node} INVx2_ASAP7_75t_R"]


def deadzone_deck(env, zones, tag):
    lines = head(env, "pfd dead zone", ramp=True)
    lines += ["vdut dut 0 pwl(0 0 0.2n 0 1.2n {vdd})"]
    saves = []
    for key, offsets in zones.items():
        code = CODES[key[-2:]]
        early, late = (f"ref_{key}", f"fb_{key}") if key in CODES else (f"fb_{key}", f"ref_{key}")
        lines += offset_clock(f"e{key}", early, [0.0] * len(offsets), env["vdd"])
        lines += offset_clock(f"l{key}", late, offsets, env["vdd"])
        lines += [f"Cref_{key} ref_{key} 0 {{5f*wscale}}"]
        lines += static_bit(f"en_{key}", True)
        lines += static_bit(f"dzb1_{key}", code[0]) + static_bit(f"dzb0_{key}", code[1])
        lines += [f"xpfd_{key} dut 0 ref_{key} fb_{key} en_{key} dzb0_{key} dzb1_{key} "
                  f"up_{key} dn_{key} upd_{key} dnd_{key} pfd",
                  f"xload_{key} dut 0 up_{key} dn_{key} 0 0 pout_{key} fllpump",
                  f"vpout_{key} pout_{key} 0 {{vdd/2}}",
                  f"xsu_{key} 0 drv upd_{key} upds_{key} INVx2_ASAP7_75t_R",
                  f"xsd_{key} 0 drv dnd_{key} dnds_{key} INVx2_ASAP7_75t_R",
                  f"Clu_{key} upd_{key} 0 {{3f*wscale}}", f"Cld_{key} dnd_{key} 0 {{3f*wscale}}"]
        saves += [f"v(ref_{key})", f"v(fb_{key})", f"v(upd_{key})", f"v(dnd_{key})"]
    longest = max(max(offsets) for offsets in zones.values())
    stop = SETTLE + (len(ACQ_OFFSETS) - 1) * TREF + longest + 0.8e-9
    lines += [f".tran 1p {stop:.6g} 0 {DZ_STEP:.3g}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata deadzone_{tag}.dat {' '.join(saves)}", ".endc"]
    return lines


def measure_deadzone(env, zones, tag):
    run(env, f"deadzone_{tag}", deadzone_deck(env, zones, tag))
    names = [f"{kind}_{key}" for key in zones for kind in ("ref", "fb", "upd", "dnd")]
    data = wf.read_wrdata(env["dir"] / f"deadzone_{tag}.dat", names)
    half = env["vdd"] / 2
    results = {}
    for key in zones:
        rises = {kind: wf.crossings(data["time"], data[f"{kind}_{key}"], half, "rise")
                 for kind in ("ref", "fb", "upd", "dnd")}
        pulse = "upd" if key in CODES else "dnd"
        falls = wf.crossings(data["time"], data[f"{pulse}_{key}"], half, "fall")
        if key in CODES:
            starts, offsets = pair_offsets(rises["ref"], rises["fb"], TREF)
        else:
            starts, offsets = pair_offsets(rises["fb"], rises["ref"], TREF)
        widths = cycle_widths(starts, rises[pulse], falls, TREF)
        results[key] = zero_width_offset(offsets, widths)
    return results


def pump_deck(env):
    vdd = env["vdd"]
    lines = head(env, "fll pump and bias dc")
    lines += ["vbias vb 0 {vdd}", "vpump vp 0 {vdd}", "vout ov 0 {vdd/2}"]
    lines += static_bit("enb", True) + static_bit("enp", True)
    lines += ["xbias vb 0 enb ib_gm ib_fll ib_buf ib_det vmid bias"]
    cases = {"up": ("ib_fll", 1, 0), "dn": ("ib_gm", 0, 1), "off": ("ib_buf", 0, 0),
             "both": ("ib_det", 1, 1)}
    for case, (source, up, dn) in cases.items():
        lines += static_bit(f"up_{case}", up) + static_bit(f"dn_{case}", dn)
        lines += [f"va_{source} {source} ibin_{case} 0",
                  f"xpump_{case} vp 0 up_{case} dn_{case} enp ibin_{case} pout_{case} fllpump",
                  f"vo_{case} ov pout_{case} 0"]
    lines += static_bit("prehi", True) + static_bit("prelo", False)
    lines += ["xhold 0 hout hvctrl prehi vmid lpf",
              "xleak 0 lout lvctrl prelo vmid lpf", "vo_lpf ov lout 0"]
    probes = ["v(vmid)", "i(vbias)"] + [f"i(vo_{case})" for case in list(cases) + ["lpf"]]
    probes += [f"i(va_{source})" for source, _, _ in cases.values()]
    levels = [0.15, vdd / 2, vdd - 0.15]
    step = (levels[2] - levels[0]) / 2
    # one sweep rather than three operating points: a fresh op at ss_hot passes through a
    # singular gmin step that the run check rightly refuses
    lines += [".control", f"dc vout {levels[0]:.6g} {levels[2] + 0.01 * step:.6g} {step:.6g}"]
    for index in range(len(levels)):
        for probe in probes:
            name = f"p{index}_{re.sub(r'[()]', '_', probe).strip('_')}"
            lines += [f"let {name} = {probe}[{index}]", f"print {name}"]
    lines += [".endc"]
    return lines, probes, levels


def measure_pump(env):
    lines, probes, levels = pump_deck(env)
    text = run(env, "pump", lines)
    keys = [f"p{index}_{re.sub(r'[()]', '_', probe).strip('_')}"
            for index in range(len(levels)) for probe in probes]
    values = read_prints(text, keys)

    def value(index, probe):
        return values[f"p{index}_{re.sub(r'[()]', '_', probe).strip('_')}"]

    # ammeter vo_X runs from the forced node into the pump output: sourcing reads negative
    figures = {"pump_up_ua": -value(1, "i(vo_up)") * 1e6, "pump_dn_ua": value(1, "i(vo_dn)") * 1e6,
               "pump_both_ua": -value(1, "i(vo_both)") * 1e6}
    figures["pump_leak_na"] = wf.worst([abs(value(i, "i(vo_off)")) for i in range(3)]) * 1e9
    figures["lpf_leak_na"] = wf.worst([abs(value(i, "i(vo_lpf)")) for i in range(3)]) * 1e9
    for index, level in enumerate(levels):
        figures[f"pump_leak_{level * 1000:.0f}mv_na"] = -value(index, "i(vo_off)") * 1e9
        figures[f"pump_up_{level * 1000:.0f}mv_ua"] = -value(index, "i(vo_up)") * 1e6
        figures[f"pump_dn_{level * 1000:.0f}mv_ua"] = value(index, "i(vo_dn)") * 1e6
    currents = [value(1, f"i(va_{source})") * 1e6 for source in ("ib_fll", "ib_gm", "ib_buf", "ib_det")]
    figures["ib_min_ua"] = wf.worst(currents, "min")
    figures["ib_max_ua"] = wf.worst(currents, "max")
    figures["vmid_v"] = value(1, "v(vmid)")
    figures["vmid_error_mv"] = (value(1, "v(vmid)") - env["vdd"] / 2) * 1e3
    figures["power_bias_mw"] = -value(1, "i(vbias)") * env["vdd"] * 1e3
    return figures


def power_deck(env):
    lines = head(env, "pfd and pump power at 250 MHz", ramp=True)
    lines += ["vbias vb 0 pwl(0 0 0.2n 0 1.2n {vdd})", "vdut dut 0 pwl(0 0 0.2n 0 1.2n {vdd})"]
    lines += clock("ref", "ref", SETTLE, TREF) + clock("fb", "fb", SETTLE + POWER_OFFSET, TREF)
    lines += ["Cref ref 0 {5f*wscale}"]
    lines += static_bit("en", True) + static_bit("dz0", False) + static_bit("dz1", False)
    lines += static_bit("pre", False)
    lines += ["xbias vb 0 en ibg ibf ibb ibd vmid bias",
              "xpfd dut 0 ref fb en dz0 dz1 up dn upd dnd pfd",
              "xpump dut 0 up dn en ibf out fllpump",
              "xlpf 0 out vctrl pre vmid lpf",
              "Cvctrl vctrl 0 {5f*wscale}",
              "xsu 0 drv upd upds INVx2_ASAP7_75t_R", "xsd 0 drv dnd dnds INVx2_ASAP7_75t_R",
              "Clu upd 0 {3f*wscale}", "Cld dnd 0 {3f*wscale}",
              "Nbg ibg ibg 0 0 nmos_lvt l=21n nfin=8", "Nbb ibb ibb 0 0 nmos_lvt l=21n nfin=8",
              "Nbd ibd ibd 0 0 nmos_lvt l=21n nfin=8",
              ".ic v(out)={vdd/2} v(xlpf.zero)={vdd/2} v(vctrl)={vdd/2}"]
    stop = SETTLE + (POWER_CYCLES + 0.5) * TREF
    lines += [f".tran 1p {stop:.6g} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata power.dat i(vdut) v(out) v(upd) v(dnd)", ".endc"]
    return lines


def measure_power(env):
    run(env, "power", power_deck(env))
    data = wf.read_wrdata(env["dir"] / "power.dat", ["i(vdut)", "out", "upd", "dnd"])
    t0 = SETTLE + 2 * TREF
    t1 = SETTLE + POWER_CYCLES * TREF
    power = wf.average_power(data["time"], data["i(vdut)"], env["vdd"], t0, t1)
    ups = wf.crossings(data["time"], data["upd"], env["vdd"] / 2, "rise")
    dns = wf.crossings(data["time"], data["dnd"], env["vdd"] / 2, "rise")
    rise = np.interp(t1, data["time"], data["out"]) - np.interp(t0, data["time"], data["out"])
    return {"power_pfd_pump_mw": power * 1e3,
            "up_pulses": float(np.count_nonzero((ups > t0) & (ups < t1))),
            "dn_pulses": float(np.count_nonzero((dns > t0) & (dns < t1))),
            "out_rise_mv": rise * 1e3}


def start_deck(env, ramp_supply):
    lines = head(env, "bias start-up")
    if ramp_supply:
        lines += ["vbias vb 0 pwl(0 0 1n 0 6n {vdd})", "Ren en vb 10k"]
    else:
        # supply first with en low, so the run starts from the shut-down state; a 1 ns en edge
        # avoids a timestep failure at ff_cold, where vmid and the filter float while en is low
        lines += ["vbias vb 0 pwl(0 0 1n 0 6n {vdd})",
                  f"ven sen 0 pwl(0 0 {ENABLE_TIME:.6g} 0 {ENABLE_TIME + 1e-9:.6g} {{vdd}})",
                  "Ren en sen 10k"]
    lines += ["Cl_en en 0 {3f*wscale}", "xbias vb 0 en ib1 ib2 ib3 ib4 vmid bias"]
    for index in range(1, 5):
        lines += [f"va{index} ib{index} load{index} 0",
                  f"Nla{index} load{index} load{index} mid{index} 0 nmos_lvt l=21n nfin=8",
                  f"Nlb{index} mid{index} load{index} 0 0 nmos_lvt l=21n nfin=8"]
    lines += ["Rpre pre vb 10k", "Cl_pre pre 0 {3f*wscale}", "xlpf 0 out vctrl pre vmid lpf",
              "Cvctrl vctrl 0 {5f*wscale}"]
    lines += [f".tran 10p {START_TIME:.6g} 0 10p", ".control", "set wr_singlescale",
              "set wr_vecnames", "run",
              "wrdata start.dat i(va1) i(va2) i(va3) i(va4) v(vmid) v(xlpf.zero) v(vctrl)", ".endc"]
    return lines


def measure_start(env, nominal):
    figures = {}
    ok = True
    for tag, ramp, origin in (("supply", True, 0.0), ("enable", False, ENABLE_TIME)):
        run(env, f"start_{tag}", start_deck(env, ramp))
        data = wf.read_wrdata(env["dir"] / "start.dat",
                              ["i(va1)", "i(va2)", "i(va3)", "i(va4)", "vmid", "xlpf.zero", "vctrl"])
        t = data["time"]
        times = []
        for index in range(1, 5):
            current = data[f"i(va{index})"] * 1e6
            try:
                times.append(settle_time(t, current, nominal, 0.1 * nominal))
            except ValueError:
                ok = False
        half = env["vdd"] / 2
        try:
            preset = settle_time(t, data["xlpf.zero"], half, 0.005)
        except ValueError:
            ok = False
            preset = float("nan")
        if times:
            figures[f"bias_start_{tag}_ns"] = (wf.worst(times) - origin) * 1e9
        figures[f"preset_{tag}_ns"] = (preset - origin) * 1e9
    figures["bias_start_ok"] = 1.0 if ok else 0.0
    return figures


def main():
    env = environment()
    figures = {}

    started = cpu_seconds()
    pump = measure_pump(env)
    figures.update(pump)
    figures["cpu_pump_s"] = cpu_seconds() - started

    # two decks at once, within the limit of two ngspice runs a bench
    started = cpu_seconds()
    zones = {}
    with ThreadPoolExecutor(2) as pool:
        for part in pool.map(lambda tag: measure_deadzone(env, ZONE_DECKS[tag], tag), ZONE_DECKS):
            zones.update(part)
    figures["cpu_deadzone_s"] = cpu_seconds() - started
    figures["dz_acq_00_ps"] = zones["00"] * 1e12
    figures["dz_acq_01_ps"] = zones["01"] * 1e12
    figures["dz_hold_10_ps"] = zones["10"] * 1e12
    figures["dz_hold_11_ps"] = zones["11"] * 1e12
    figures["dz_hold_min_ps"] = wf.worst([zones["10"], zones["11"]], "min") * 1e12
    figures["dz_hold_max_ps"] = wf.worst([zones["10"], zones["11"]], "max") * 1e12
    figures["dz_dn_00_ps"] = zones["dn00"] * 1e12

    started = cpu_seconds()
    figures.update(measure_power(env))
    figures["power_mw"] = figures["power_pfd_pump_mw"] + figures["power_bias_mw"]
    figures["cpu_power_s"] = cpu_seconds() - started

    started = cpu_seconds()
    figures.update(measure_start(env, pump["ib_min_ua"]))
    figures["cpu_start_s"] = cpu_seconds() - started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.SimulationError, ValueError) as exc:
        print(f"fll: {exc}", file=sys.stderr)
        sys.exit(1)
