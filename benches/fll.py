import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402
from model.loop import VMID_FRACTION  # noqa: E402

TREF = 4e-9
EDGE = 20e-12
SETTLE = 2e-9
CODES = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}
# two offsets past the widest zone expected at any corner, each taken with fb late and then ref
# late. Each cycle starts a gap after the later edge of the one before. The hold ramp needs
# 1.75 ns at ss_hot to discharge from the reset pulse of the cycle before, and after 1.5 ns it
# still holds enough to widen the next pulse by 0.3 ps.
ZONE_DECKS = {"acquisition": {"codes": ("00", "01"), "offsets": (250e-12, 320e-12), "gap": 0.8e-9},
              "hold": {"codes": ("10", "11"), "offsets": (1400e-12, 1800e-12), "gap": 1.75e-9}}
# record kept after the later edge of the last cycle
TAIL = 0.5e-9
# report run: the codes the logic starts with, and the steps past each path's extrapolated zone
# at which its late edge is driven. Near the zone the gated pulse is a runt that does not reach
# vdd/2, and the first that does comes 10 to 21 ps past the zone, so the steps are dense there.
REPORT_CODES = ("00", "10")
BEYOND_ZONE = tuple(step * 1e-12 for step in (8, 10, 11, 12, 14, 16, 18, 20, 22, 24, 27, 30, 45))
# a gated pulse whose peak stays under this share of vdd is a runt that switches the pump only
# part-way, and the report threshold must lie past the narrowest pulse that reaches it
FULL_SWING = 0.9
# edge sweep: fine steps through the first pulse of each path at the acquisition code
EDGE_STEP = 0.25e-12
EDGE_CODE = "00"
# driven offset against the one seen at the pins, which differ by the inverters' unequal loads
EDGE_TOLERANCE = 50e-12
PATHS = ("up", "dn")
# pump case: (bias output feeding it, up, dn)
PUMP_CASES = {"up": ("ib_fll", 1, 0), "dn": ("ib_gm", 0, 1), "off": ("ib_buf", 0, 0),
              "both": ("ib_det", 1, 1)}
PUMP_PROBES = (["v(vmid)", "i(vbias)"] + [f"i(vo_{case})" for case in list(PUMP_CASES) + ["lpf"]]
               + [f"i(va_{source})" for source, _, _ in PUMP_CASES.values()])
DESIGN_CURRENT_UA = 10.0
# the constant-gm reference reads 9.9 to 11.0 uA over the corners, and a core that is off or
# stuck part-way reads far outside this band
START_TOLERANCE = 0.2
POWER_OFFSET = 300e-12
POWER_CYCLES = 6
START_TIME = 200e-9
ENABLE_TIME = 20e-9
# a 4 ps limit ends in "timestep too small" inside the kit clock inverters at ff_cold
STEP = 3e-12
PRINT_LINE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def pair_offsets(ref_edges, fb_edges, expected, tolerance=EDGE_TOLERANCE):
    """Offsets fb - ref of each cycle, the n-th ref edge paired with the n-th fb edge.

    Each clock must give exactly one rising edge a cycle, and each offset seen
    must lie within tolerance of the one driven (expected).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if ref_edges.size != expected.size or fb_edges.size != expected.size:
        raise ValueError(f"{ref_edges.size} ref and {fb_edges.size} fb edges for "
                         f"{expected.size} cycles")
    offsets = fb_edges - ref_edges
    wrong = np.flatnonzero(np.abs(offsets - expected) > tolerance)
    if wrong.size:
        index = wrong[0]
        raise ValueError(f"cycle {index}: fb - ref is {offsets[index]:.4g} s, "
                         f"driven {expected[index]:.4g} s")
    return ref_edges, offsets


def cycle_widths(starts, ends, rises, falls):
    """Width of the pulse that rises between each cycle's start and end, NaN where none does."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    widths = []
    for start, end in zip(np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)):
        inside = rises[(rises >= start) & (rises < end)]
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


def run(env, name, lines, data=()):
    """Write and run one deck, after deleting the data files that it is to write."""
    for item in data:
        (env["dir"] / item).unlink(missing_ok=True)
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    return ngspice_run.run(deck, env["dir"] / f"{name}.log")


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def cycle_offsets(offsets):
    """Offsets of ref and of fb in each cycle: in phase, then fb late and ref late at each offset.

    The paths take turns, so the ramp that a long pulse has charged gets a
    whole cycle of the other path in which to discharge.
    """
    ref, fb = [0.0], [0.0]
    for offset in offsets:
        ref += [0.0, offset]
        fb += [offset, 0.0]
    return ref, fb


def cycle_times(ref_offsets, fb_offsets, gap):
    """Start and end of each cycle.

    The first cycle starts after SETTLE, and each later one a gap after the
    later edge of the cycle before. The last ends TAIL after its later edge.
    """
    if len(ref_offsets) != len(fb_offsets) or not ref_offsets:
        raise ValueError("need one ref and one fb offset for each cycle")
    if min(*ref_offsets, *fb_offsets) < 0:
        raise ValueError("offsets are delays from the cycle start and cannot be negative")
    if not gap > 0:
        raise ValueError(f"gap must be positive, got {gap}")
    late = np.maximum(ref_offsets, fb_offsets)
    starts = SETTLE + np.concatenate(([0.0], np.cumsum(late[:-1] + gap)))
    ends = np.append(starts[1:], starts[-1] + late[-1] + TAIL)
    return starts, ends


def offset_clock(name, node, rises, falls, vdd):
    # the source idles high, so the kit inverter gives a rising pin edge at each source fall
    points = [f"0 {vdd:.6g}"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.6g} {vdd:.6g}", f"{rise + EDGE:.6g} 0", f"{fall:.6g} 0",
                   f"{fall + EDGE:.6g} {vdd:.6g}"]
    return [f"v{name} s{name} 0 pwl({' '.join(points)})",
            f"xi{name} 0 drv s{name} {node} INVx2_ASAP7_75t_R"]


def deadzone_deck(env, codes, offsets, gap, data):
    schedule = cycle_offsets(offsets)
    return pfd_deck(env, "pfd dead zone", {key: schedule for key in codes}, gap, data)


def report_offsets(zones, skews, steps=BEYOND_ZONE, dn_steps=None):
    """Driven offsets of ref and fb for each code: in phase, then fb late and ref late at each step.

    Each late edge lands its step past that path's zone as seen at the pins,
    the pin skew (fb - ref with the clocks driven in phase) taken out. The
    dn path takes dn_steps where given, as many as steps.
    """
    dn_steps = steps if dn_steps is None else dn_steps
    if len(dn_steps) != len(steps):
        raise ValueError(f"{len(steps)} up steps against {len(dn_steps)} dn steps")
    schedule = {}
    for key, skew in skews.items():
        ref, fb = [0.0], [0.0]
        for step, dn_step in zip(steps, dn_steps):
            up = zones[f"up_{key}"] + step - skew
            dn = zones[f"dn_{key}"] + dn_step + skew
            if min(up, dn) <= 0:
                raise ValueError(f"code {key}: no positive offset {step:.3g} s beyond zones "
                                 f"{zones[f'up_{key}']:.4g} and {zones[f'dn_{key}']:.4g} s "
                                 f"with skew {skew:.4g} s")
            ref += [0.0, dn]
            fb += [up, 0.0]
        schedule[key] = (ref, fb)
    return schedule


def path_reports(gated, reports, late, silent):
    """Gated pulses and reports of one path over its late cycles, in rising offset.

    late are the cycles in which this path's clock edge comes first, and
    silent every other cycle. The path must stay silent there, must pulse
    and report at the widest offset, and once it pulses or reports must keep
    doing so. Returns the gated widths and the report widths of the late
    cycles, NaN where there was none.
    """
    gated = np.asarray(gated, dtype=float)
    reports = np.asarray(reports, dtype=float)
    if np.any(np.isfinite(gated[silent])):
        raise ValueError("a gated pulse in phase or while the other clock is late")
    for name, values in (("gated pulse", gated[late]), ("report", reports[late])):
        seen = np.isfinite(values)
        if not seen[-1]:
            raise ValueError(f"no {name} at the widest offset beyond the zone")
        if not np.all(seen[int(np.argmax(seen)):]):
            raise ValueError(f"the {name} comes and goes as the offset grows")
    return gated[late], reports[late]


def pfd_deck(env, title, schedule, gap, data):
    """Deck of one PFD for each code, each driven by its own (ref offsets, fb offsets)."""
    lines = head(env, title, ramp=True)
    lines += ["vdut dut 0 pwl(0 0 0.2n 0 1.2n {vdd})"]
    codes = list(schedule)
    ref_late = np.max([schedule[key][0] for key in codes], axis=0)
    fb_late = np.max([schedule[key][1] for key in codes], axis=0)
    starts, ends = cycle_times(list(ref_late), list(fb_late), gap)

    # both clocks fall halfway through the gap, clear of the reset, because a clock falling
    # during the reset shortens the pulse (by 1.8 ps on dn at ss_hot)
    falls = starts + np.maximum(ref_late, fb_late) + gap / 2
    saves = []
    for key in codes:
        bits = CODES[key]
        ref_offsets, fb_offsets = (np.asarray(item, dtype=float) for item in schedule[key])
        lines += offset_clock(f"r{key}", f"ref_{key}", starts + ref_offsets, falls, env["vdd"])
        lines += offset_clock(f"f{key}", f"fb_{key}", starts + fb_offsets, falls, env["vdd"])
        lines += [f"Cref_{key} ref_{key} 0 {{5f*wscale}}"]
        lines += static_bit(f"en_{key}", True)
        lines += static_bit(f"dzb1_{key}", bits[0]) + static_bit(f"dzb0_{key}", bits[1])
        lines += [f"xpfd_{key} dut 0 ref_{key} fb_{key} en_{key} dzb0_{key} dzb1_{key} "
                  f"up_{key} dn_{key} upd_{key} dnd_{key} pfd",
                  f"xload_{key} dut 0 up_{key} dn_{key} 0 0 pout_{key} fllpump",
                  f"vpout_{key} pout_{key} 0 {{vdd/2}}",
                  f"xsu_{key} 0 drv upd_{key} upds_{key} INVx2_ASAP7_75t_R",
                  f"xsd_{key} 0 drv dnd_{key} dnds_{key} INVx2_ASAP7_75t_R",
                  f"Clu_{key} upd_{key} 0 {{3f*wscale}}", f"Cld_{key} dnd_{key} 0 {{3f*wscale}}"]
        saves += [f"v(ref_{key})", f"v(fb_{key})", f"v(up_{key})", f"v(dn_{key})",
                  f"v(upd_{key})", f"v(dnd_{key})", f"v(xpfd_{key}.qnr)"]
    lines += [f".tran 1p {ends[-1]:.6g} 0 {STEP:.3g}", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}", "run",
              f"wrdata {data} {' '.join(saves)}", ".endc"]
    return lines


def path_zones(offsets, up_widths, dn_widths):
    """Dead zones of the up and dn paths from the five cycles of one code.

    offsets are fb - ref of each cycle (in phase, then fb late and ref late
    at each of two offsets), and the widths are the gated pulse widths of each
    path in each cycle, NaN where it gave none. A pulse on the path that
    should stay silent fails, so a swapped ref and fb cannot pass.
    """
    offsets = np.asarray(offsets, dtype=float)
    up_widths = np.asarray(up_widths, dtype=float)
    dn_widths = np.asarray(dn_widths, dtype=float)
    if not offsets.size == up_widths.size == dn_widths.size == 5:
        raise ValueError("need five cycles: in phase, then fb late and ref late twice")
    fb_late, ref_late = [0, 1, 3], [0, 2, 4]
    if np.any(offsets[[1, 3]] <= 0) or np.any(offsets[[2, 4]] >= 0):
        raise ValueError("cycles 1 and 3 must have fb late and cycles 2 and 4 ref late")
    if np.any(np.isfinite(up_widths[[2, 4]])):
        raise ValueError("up pulses while ref is late")
    if np.any(np.isfinite(dn_widths[[1, 3]])):
        raise ValueError("dn pulses while fb is late")
    up = zero_width_offset(offsets[fb_late], up_widths[fb_late])
    dn = zero_width_offset(-offsets[ref_late], dn_widths[ref_late])
    return up, dn


def report_widths(starts, ends, gated, rises, falls, runts_report=False):
    """Width of the report pulse in each cycle, NaN where there is none.

    A cycle holds at most one report rising between its start and end, and
    only a cycle with a gated pulse may hold one, unless runts_report lets a
    runt that never reaches vdd/2 hold one too. Whether a narrow gated pulse
    is reported is left to the caller.
    """
    gated = np.asarray(gated, dtype=float)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if not starts.size == ends.size == gated.size:
        raise ValueError(f"{starts.size} starts, {ends.size} ends and {gated.size} gated widths")
    widths = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = rises[(rises >= start) & (rises < end)]
        allowed = int(runts_report or np.isfinite(gated[index]))
        if inside.size > allowed:
            raise ValueError(f"cycle {index}: {inside.size} report pulses for {allowed} gated pulse")
        if not inside.size:
            widths.append(np.nan)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise ValueError(f"report rising at {inside[0]:.4g} s never falls")
        widths.append(after[0] - inside[0])
    return np.array(widths)


def low_pulse_width(t, v, level, start, end):
    """Width of the first low pulse of v that begins between start and end."""
    falls = wf.crossings(t, v, level, "fall")
    falls = falls[(falls >= start) & (falls < end)]
    if falls.size == 0:
        raise ValueError(f"no low pulse between {start:.4g} and {end:.4g} s")
    rises = wf.crossings(t, v, level, "rise")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise ValueError(f"the low pulse at {falls[0]:.4g} s never ends")
    return float(rises[0] - falls[0])


def pulse_cycles(env, data, schedule, gap, runts_report=False):
    """Offsets seen at the pins and the gated and report widths of each code and cycle.

    The gated pulses are up and dn, which drive the pump, and the reports upd
    and dnd, which go to the logic; each cycle must hold as many reports as
    gated pulses.
    """
    kinds = ("ref", "fb", "up", "dn", "upd", "dnd")
    names = [f"{kind}_{key}" for key in schedule for kind in kinds]
    names += [f"xpfd_{key}.qnr" for key in schedule]
    trace = wf.read_wrdata(env["dir"] / data, names)
    t = trace["time"]
    half = env["vdd"] / 2
    ref_late = np.max([schedule[key][0] for key in schedule], axis=0)
    fb_late = np.max([schedule[key][1] for key in schedule], axis=0)
    _, ends = cycle_times(list(ref_late), list(fb_late), gap)
    cycles = {}
    for key, (ref_offsets, fb_offsets) in schedule.items():
        rises = {kind: wf.crossings(t, trace[f"{kind}_{key}"], half, "rise") for kind in kinds}
        driven = np.asarray(fb_offsets, dtype=float) - np.asarray(ref_offsets, dtype=float)
        ref, offsets_seen = pair_offsets(rises["ref"], rises["fb"], driven)
        starts = np.minimum(ref, ref + offsets_seen)
        widths, peaks = {}, {}
        for pulse in ("up", "dn"):
            wave = trace[f"{pulse}_{key}"]
            falls = wf.crossings(t, wave, half, "fall")
            widths[pulse] = cycle_widths(starts, ends, rises[pulse], falls)
            peaks[pulse] = np.array([np.max(wave[(t >= start) & (t < end)])
                                     for start, end in zip(starts, ends)]) / env["vdd"]
            falls = wf.crossings(t, trace[f"{pulse}d_{key}"], half, "fall")
            widths[f"{pulse}d"] = report_widths(starts, ends, widths[pulse], rises[f"{pulse}d"], falls,
                                                runts_report)
        reset = low_pulse_width(t, trace[f"xpfd_{key}.qnr"], half, starts[0], ends[0])
        cycles[key] = {"offsets": offsets_seen, "widths": widths, "peaks": peaks, "reset": reset}
    return cycles


def check_reported(widths):
    """Fails when a gated up or dn pulse of pulse_cycles' widths has no report."""
    for pulse in PATHS:
        gated = np.asarray(widths[pulse], dtype=float)
        reports = np.asarray(widths[f"{pulse}d"], dtype=float)
        if np.any(np.isfinite(gated) & ~np.isfinite(reports)):
            raise ValueError(f"a gated {pulse} pulse went unreported")


def measure_deadzone(env, codes, offsets, gap, tag):
    data = f"deadzone_{tag}.dat"
    schedule = cycle_offsets(offsets)
    run(env, f"deadzone_{tag}", deadzone_deck(env, codes, offsets, gap, data), [data])
    cycles = pulse_cycles(env, data, {key: schedule for key in codes}, gap)
    zones, resets, skews = {}, {}, {}
    for key, cycle in cycles.items():
        widths = cycle["widths"]
        try:
            # every pulse here is far past the report threshold
            check_reported(widths)
        except ValueError as exc:
            raise ValueError(f"code {key} in the zone deck: {exc}") from None
        up, dn = path_zones(cycle["offsets"], widths["up"], widths["dn"])
        zones[f"up_{key}"], zones[f"dn_{key}"] = up, dn
        resets[key] = cycle["reset"]
        skews[key] = cycle["offsets"][0]
    return zones, resets, skews


def measure_reports(env, zones, skews, gap, tag):
    """Gated and report widths of both paths for edges just beyond each code's zones.

    Returns {"up_00": {"beyond", "gated", "reports", "peaks"}, ...}: the
    offsets past the path's zone seen at the pins, the gated and report
    widths there (s, NaN where there was none) and the gated pulse's peak
    over vdd, one entry a late cycle in rising offset.
    """
    data = f"report_{tag}.dat"
    schedule = report_offsets(zones, skews)
    run(env, f"report_{tag}", pfd_deck(env, "pfd reports beyond the dead zone", schedule, gap, data),
        [data])
    count = len(BEYOND_ZONE)
    fb_late = 1 + 2 * np.arange(count)
    ref_late = fb_late + 1
    result = {}
    for key, cycle in pulse_cycles(env, data, schedule, gap).items():
        widths = cycle["widths"]
        for path, late, silent, sign in (("up", fb_late, np.append(0, ref_late), 1),
                                         ("dn", ref_late, np.append(0, fb_late), -1)):
            name = f"{path}_{key}"
            try:
                gated, reports = path_reports(widths[path], widths[f"{path}d"], late, silent)
            except ValueError as exc:
                raise ValueError(f"{path} path of code {key}: {exc}") from None
            beyond = sign * cycle["offsets"][late] - zones[name]
            result[name] = {"beyond": beyond, "gated": gated, "reports": reports,
                            "peaks": cycle["peaks"][path][late]}
    return result


def edge_steps(beyond, gated, step=EDGE_STEP):
    """Fine steps past the zone through a path's first gated pulse: from the last coarse step
    without one to 1 ps past the first with one."""
    beyond = np.asarray(beyond, dtype=float)
    pulsing = np.isfinite(np.asarray(gated, dtype=float))
    if beyond.size != pulsing.size or not pulsing.any():
        raise ValueError("no gated pulse among the coarse steps")
    first = int(np.argmax(pulsing))
    start = beyond[first - 1] if first > 0 else beyond[0] - 4e-12
    return np.arange(start, beyond[first] + 1e-12 + step / 2, step)


def edge_runts(gated, reports, peaks, full=FULL_SWING):
    """Reported runts of a path's edge sweep, and the narrowest full-swing and reported pulses.

    A runt is a cycle whose gated pulse never reaches full of vdd, whether or
    not it crosses vdd/2.
    """
    gated = np.asarray(gated, dtype=float)
    reported = np.isfinite(np.asarray(reports, dtype=float))
    peaks = np.asarray(peaks, dtype=float)
    if not gated.shape == reported.shape == peaks.shape or not np.all(np.isfinite(peaks)):
        raise ValueError("the edge sweep's cycles do not match")
    runts = peaks < full
    swung = np.isfinite(gated) & ~runts
    narrowest = float(np.min(gated[swung])) if swung.any() else np.nan
    first_report = float(np.min(gated[reported & ~runts])) if np.any(reported & ~runts) else np.nan
    return int(np.count_nonzero(reported & runts)), narrowest, first_report


def measure_edge(env, zones, skews, reports, key=EDGE_CODE):
    """Edge sweep of both paths at one code, from the coarse report run's result."""
    gap = ZONE_DECKS["acquisition"]["gap"]
    up = edge_steps(reports[f"up_{key}"]["beyond"], reports[f"up_{key}"]["gated"])
    dn = edge_steps(reports[f"dn_{key}"]["beyond"], reports[f"dn_{key}"]["gated"])
    count = max(up.size, dn.size)
    up = np.append(up, up[-1] + EDGE_STEP * np.arange(1, count - up.size + 1))
    dn = np.append(dn, dn[-1] + EDGE_STEP * np.arange(1, count - dn.size + 1))
    data = "edge.dat"
    schedule = report_offsets({name: zones[name] for name in (f"up_{key}", f"dn_{key}")},
                              {key: skews[key]}, tuple(up), tuple(dn))
    run(env, "edge", pfd_deck(env, "pfd reports through the zone edge", schedule, gap, data), [data])
    cycle = pulse_cycles(env, data, schedule, gap, runts_report=True)[key]
    fb_late = 1 + 2 * np.arange(count)
    widths = cycle["widths"]
    result = {}
    for path, late in (("up", fb_late), ("dn", fb_late + 1)):
        silent = np.setdiff1d(np.arange(widths[path].size), late)
        if np.any(np.isfinite(widths[f"{path}d"][silent])):
            raise ValueError(f"{path} path: a report in phase or while the other clock is late")
        result[f"{path}_{key}"] = edge_runts(widths[path][late], widths[f"{path}d"][late],
                                             cycle["peaks"][path][late])
    return result


def edge_figures(edges):
    """Bench figures from measure_edge: the reported runts of each path and their sum. The
    narrowest full-swing and reported pulses of the sweep go to the log, since the sweep may
    end before the first report."""
    figures = {}
    for name, (runts, full, first) in sorted(edges.items()):
        figures[f"edge_runts_{name}"] = runts
        print(f"edge sweep {name}: {runts} runts reported, narrowest full-swing pulse "
              f"{full * 1e12:.2f} ps, narrowest reported {first * 1e12:.2f} ps", file=sys.stderr)
    figures["edge_runts"] = sum(runts for runts, _, _ in edges.values())
    return figures


def dead_zones(folder, header, netlist, vdd, codes=tuple(CODES)):
    """Dead zones in s of both paths at each of the codes, and the PFD reset pulse.

    Returns {"acquisition": {"up_00": ..., "dn_00": ..., "up_01": ..., "dn_01": ...},
    "hold": {"up_10": ..., "dn_10": ..., "up_11": ..., "dn_11": ...},
    "reset_pulse": s} for every code, the reset pulse being the longest low
    pulse of the ref flip-flop's QN with ref and fb in phase. codes narrows
    the codes taken, and a group with none of them is left out. The two decks
    run side by side.
    """
    unknown = set(codes) - set(CODES)
    if unknown or not codes:
        raise ValueError(f"dead-zone codes {sorted(codes)} are not among {sorted(CODES)}")
    env = {"header": header, "netlist": netlist, "dir": Path(folder), "vdd": float(vdd)}
    decks = {tag: [key for key in deck["codes"] if key in codes]
             for tag, deck in ZONE_DECKS.items()}
    result = {"skews": {}}
    resets = []
    with ThreadPoolExecutor(2) as pool:
        jobs = {tag: pool.submit(measure_deadzone, env, keys, ZONE_DECKS[tag]["offsets"],
                                 ZONE_DECKS[tag]["gap"], tag)
                for tag, keys in decks.items() if keys}
        for tag, job in jobs.items():
            zones, reset, skews = job.result()
            result[tag] = zones
            result["skews"].update(skews)
            resets += list(reset.values())
    result["reset_pulse"] = wf.worst(resets)
    return result


def reports_beyond(folder, header, netlist, vdd, zones, codes=REPORT_CODES):
    """Gated and report widths (s) of both paths just beyond the zones, from dead_zones' result.

    Returns measure_reports' entries for each path of each of codes.
    """
    env = {"header": header, "netlist": netlist, "dir": Path(folder), "vdd": float(vdd)}
    jobs = {}
    with ThreadPoolExecutor(2) as pool:
        for tag, deck in ZONE_DECKS.items():
            keys = [key for key in deck["codes"] if key in codes]
            if not keys:
                continue
            found = {name: value for name, value in zones[tag].items() if name[-2:] in keys}
            skews = {key: zones["skews"][key] for key in keys}
            jobs[tag] = pool.submit(measure_reports, env, found, skews, deck["gap"], tag)
        result = {}
        for job in jobs.values():
            result.update(job.result())
    return result


def report_threshold(gated, reports):
    """Gated width from which a pulse is reported: halfway between the widest one left
    unreported and the narrowest one reported."""
    gated = np.asarray(gated, dtype=float)
    reported = np.isfinite(np.asarray(reports, dtype=float))
    if not np.any(reported) or np.any(reported & ~np.isfinite(gated)):
        raise ValueError("reports need gated pulses, and at least one is needed")
    unreported = gated[np.isfinite(gated) & ~reported]
    narrowest = float(np.min(gated[reported]))
    widest = float(np.max(unreported, initial=0.0))
    if widest >= narrowest:
        raise ValueError(f"a {widest:.3g} s pulse went unreported while a {narrowest:.3g} s one "
                         "was reported")
    return 0.5 * (widest + narrowest)


def report_figures(reports, codes=REPORT_CODES):
    """Bench figures in ps from the result of reports_beyond.

    For each path of each code: the narrowest gated pulse reported, the
    narrowest report and the report threshold; over all of them the narrowest
    report and the highest threshold.
    """
    expected = {f"{path}_{key}" for path in PATHS for key in codes}
    if set(reports) != expected:
        raise ValueError(f"reports {sorted(reports)} are not {sorted(expected)}")
    figures = {}
    narrowest, thresholds = [], []
    for name in sorted(reports):
        gated = np.asarray(reports[name]["gated"], dtype=float)
        widths = np.asarray(reports[name]["reports"], dtype=float)
        reported = np.isfinite(widths)
        if not np.any(reported) or np.any(widths[reported] <= 0):
            raise ValueError(f"{name}: no report, or one of no width")
        threshold = report_threshold(gated, widths)
        figures[f"report_gated_{name}_ps"] = float(np.min(gated[reported])) * 1e12
        figures[f"report_width_{name}_ps"] = float(np.min(widths[reported])) * 1e12
        figures[f"report_threshold_{name}_ps"] = threshold * 1e12
        narrowest.append(float(np.min(widths[reported])))
        thresholds.append(threshold)
    figures["report_width_min_ps"] = wf.worst(narrowest, "min") * 1e12
    figures["report_threshold_max_ps"] = wf.worst(thresholds, "max") * 1e12
    return figures


def zone_figures(zones):
    """Bench figures in ps from the result of dead_zones."""
    figures = {}
    for tag, short in (("acquisition", "acq"), ("hold", "hold")):
        values = zones[tag]
        expected = {f"{path}_{key}" for path in PATHS for key in ZONE_DECKS[tag]["codes"]}
        if set(values) != expected:
            raise ValueError(f"{tag} zones {sorted(values)} are not {sorted(expected)}")
        for name, value in values.items():
            figures[f"dz_{short}_{name}_ps"] = value * 1e12
        figures[f"dz_{short}_min_ps"] = wf.worst(list(values.values()), "min") * 1e12
        figures[f"dz_{short}_max_ps"] = wf.worst(list(values.values()), "max") * 1e12
    figures["reset_pulse_ps"] = zones["reset_pulse"] * 1e12
    return figures


def probe_key(index, probe):
    return f"p{index}_{re.sub(r'[()]', '_', probe).strip('_')}"


def pump_deck(env):
    vdd = env["vdd"]
    lines = head(env, "fll pump and bias dc")
    lines += ["vbias vb 0 {vdd}", "vpump vp 0 {vdd}", "vout ov 0 {vdd/2}"]
    lines += static_bit("enb", True) + static_bit("enp", True)
    lines += ["xbias vb 0 enb ib_gm ib_fll ib_buf ib_det vmid bias"]
    for case, (source, up, dn) in PUMP_CASES.items():
        lines += static_bit(f"up_{case}", up) + static_bit(f"dn_{case}", dn)
        lines += [f"va_{source} {source} ibin_{case} 0",
                  f"xpump_{case} vp 0 up_{case} dn_{case} enp ibin_{case} pout_{case} fllpump",
                  f"vo_{case} ov pout_{case} 0"]
    lines += static_bit("prehi", True) + static_bit("prelo", False)
    lines += ["xhold 0 hout hvctrl prehi vmid lpf",
              "xleak 0 lout lvctrl prelo vmid lpf", "vo_lpf ov lout 0"]
    levels = [0.15, vdd / 2, vdd - 0.15]
    step = (levels[2] - levels[0]) / 2
    # one sweep rather than three operating points: a fresh op at ss_hot passes through a
    # singular gmin step that the run check rightly refuses
    lines += [".control", f"dc vout {levels[0]:.6g} {levels[2] + 0.01 * step:.6g} {step:.6g}"]
    for index in range(len(levels)):
        for probe in PUMP_PROBES:
            name = probe_key(index, probe)
            lines += [f"let {name} = {probe}[{index}]", f"print {name}"]
    lines += [".endc"]
    return lines, levels


def pump_keys(count=3):
    return [probe_key(index, probe) for index in range(count) for probe in PUMP_PROBES]


def pump_values(env):
    """Run the DC deck and return the printed values and the three levels of out."""
    lines, levels = pump_deck(env)
    text = run(env, "pump", lines)
    return read_prints(text, pump_keys(len(levels))), levels


def pump_figures(values, levels, vdd):
    """Pump, preset switch and bias figures from the printed DC values.

    The ammeter vo_X runs from the forced node into the pump output, so a
    sourcing pump reads negative and a sinking pump positive. The leakage is
    the largest magnitude over the three levels of out, either sign.
    """
    if len(levels) != 3:
        raise ValueError(f"need three levels of out, got {len(levels)}")

    def value(index, probe):
        key = probe_key(index, probe)
        if key not in values:
            raise ValueError(f"no printed value {key}")
        return values[key]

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
    figures["vmid_error_mv"] = (value(1, "v(vmid)") - VMID_FRACTION * vdd) * 1e3
    figures["power_bias_mw"] = -value(1, "i(vbias)") * vdd * 1e3
    return figures


def pump_current(folder, header, netlist, vdd):
    """Up and dn currents of the helper pump in A with out at vdd/2, each fed by its own bias output."""
    env = {"header": header, "netlist": netlist, "dir": Path(folder), "vdd": float(vdd)}
    values, levels = pump_values(env)
    figures = pump_figures(values, levels, env["vdd"])
    return figures["pump_up_ua"] * 1e-6, figures["pump_dn_ua"] * 1e-6


def power_deck(env, data):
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
    t0, t1 = power_window()
    stop = t1 + 50e-12
    lines += [f".tran 1p {stop:.6g} 0 {STEP:.3g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "save i(vdut) v(upd) v(dnd) v(out)", "run",
              f"meas tran out_start find v(out) at={t0:.6g}",
              f"meas tran out_end find v(out) at={t1:.6g}",
              f"wrdata {data} i(vdut) v(upd) v(dnd)", ".endc"]
    return lines


def power_window():
    return SETTLE + 2 * TREF, SETTLE + POWER_CYCLES * TREF


def out_rise(values):
    """Change of out in V over the power window, from the printed out_start and out_end."""
    for name in ("out_start", "out_end"):
        if name not in values:
            raise ValueError(f"no printed value {name}")
    return values["out_end"] - values["out_start"]


def measure_power(env):
    data = "power.dat"
    text = run(env, "power", power_deck(env, data), [data])
    trace = wf.read_wrdata(env["dir"] / data, ["i(vdut)", "upd", "dnd"])
    t0, t1 = power_window()
    power = wf.average_power(trace["time"], trace["i(vdut)"], env["vdd"], t0, t1)
    ups = wf.crossings(trace["time"], trace["upd"], env["vdd"] / 2, "rise")
    dns = wf.crossings(trace["time"], trace["dnd"], env["vdd"] / 2, "rise")
    rise = out_rise(read_prints(text, ["out_start", "out_end"]))
    return {"power_pfd_pump_mw": power * 1e3,
            "up_pulses": float(np.count_nonzero((ups > t0) & (ups < t1))),
            "dn_pulses": float(np.count_nonzero((dns > t0) & (dns < t1))),
            "out_rise_mv": rise * 1e3}


def start_deck(env, ramp_supply, data):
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
    # a 20 ps limit delays the bias start after en by 0.07 ns at tt and 0.15 ns at ff_cold
    lines += [f".tran 10p {START_TIME:.6g} 0 10p", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data} i(va1) i(va2) i(va3) i(va4) v(vmid) v(xlpf.zero) v(vctrl)", ".endc"]
    return lines


def start_figures(t, currents, zero_node, vdd, origin, tag):
    """Start-up times in ns and whether every output reached its design value.

    Each bias output (in A) must settle within START_TOLERANCE of the design
    current of 10 uA, so a core that stays off or starts at the wrong current
    fails, and the C1 node within 5 mV of vmid.
    """
    ok = True
    times = []
    for current in currents:
        try:
            times.append(settle_time(t, np.asarray(current) * 1e6, DESIGN_CURRENT_UA,
                                     START_TOLERANCE * DESIGN_CURRENT_UA))
        except ValueError:
            ok = False
    try:
        preset = settle_time(t, zero_node, VMID_FRACTION * vdd, 0.005)
    except ValueError:
        ok = False
        preset = float("nan")
    figures = {f"preset_{tag}_ns": (preset - origin) * 1e9}
    if times:
        figures[f"bias_start_{tag}_ns"] = (wf.worst(times) - origin) * 1e9
    return figures, ok


def measure_start(env):
    figures = {}
    ok = True
    for tag, ramp, origin in (("supply", True, 0.0), ("enable", False, ENABLE_TIME)):
        data = f"start_{tag}.dat"
        run(env, f"start_{tag}", start_deck(env, ramp, data), [data])
        trace = wf.read_wrdata(env["dir"] / data,
                               ["i(va1)", "i(va2)", "i(va3)", "i(va4)", "vmid", "xlpf.zero", "vctrl"])
        currents = [trace[f"i(va{index})"] for index in range(1, 5)]
        part, started = start_figures(trace["time"], currents, trace["xlpf.zero"], env["vdd"],
                                      origin, tag)
        figures.update(part)
        ok = ok and started
    figures["bias_start_ok"] = 1.0 if ok else 0.0
    return figures


def main():
    env = environment()
    figures = {}

    started = cpu_seconds()
    values, levels = pump_values(env)
    figures.update(pump_figures(values, levels, env["vdd"]))
    figures["cpu_pump_s"] = cpu_seconds() - started

    started = cpu_seconds()
    zones = dead_zones(env["dir"], env["header"], env["netlist"], env["vdd"])
    figures.update(zone_figures(zones))
    figures["cpu_deadzone_s"] = cpu_seconds() - started

    started = cpu_seconds()
    reports = reports_beyond(env["dir"], env["header"], env["netlist"], env["vdd"], zones)
    figures.update(report_figures(reports))
    figures.update(edge_figures(measure_edge(env, zones["acquisition"], zones["skews"], reports)))
    figures["cpu_report_s"] = cpu_seconds() - started

    started = cpu_seconds()
    figures.update(measure_power(env))
    figures["power_mw"] = figures["power_pfd_pump_mw"] + figures["power_bias_mw"]
    figures["cpu_power_s"] = cpu_seconds() - started

    started = cpu_seconds()
    figures.update(measure_start(env))
    figures["cpu_start_s"] = cpu_seconds() - started
    figures["cpu_s"] = cpu_seconds()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.SimulationError, ValueError) as exc:
        print(f"fll: {exc}", file=sys.stderr)
        sys.exit(1)
