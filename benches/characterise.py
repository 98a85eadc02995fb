"""Block characterisation at one corner for the phase-domain model.

The ring's tuning, the detector's characteristic and trim, and the helper's
currents and dead zones come from the functions of the ring, sspd and fll
benches. The pulser timing, the leakage into vctrl and the ring's vctrl gate
capacitance are measured here in small decks of their own.
"""

import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))

import ngspice_run  # noqa: E402
import waveforms  # noqa: E402
from model import loop, search  # noqa: E402
from model.startup import N_RANGE, Corner  # noqa: E402

VCTRL_MARGIN = 0.15
FINE_POINTS = 7
COARSE_POINTS = 3
DETECTOR_FREQUENCIES = (2.5e9, 5.0e9)
DETECTOR_POINTS = 21
DETECTOR_SPAN = 0.45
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

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        if data.exists():
            data.unlink()
        deck.write_text("\n".join(lines) + "\n")
        return ngspice_run.run(deck, self.folder / f"{name}.log")


def needed(module, name):
    function = getattr(module, name, None)
    if function is None:
        raise RuntimeError(f"benches/{module.__name__}.py has no {name}()")
    return function


# ring

def tuning_rows(env):
    """vmid and the window ends for every band, seven points where N = 10 to 20 can land."""
    import ring
    table = needed(ring, "tuning_table")
    rows = table(env.folder, env.header, env.netlist, env.vdd, points=COARSE_POINTS,
                 bands=range(32), processes=2)
    landing = landing_bands(rows)
    fine = table(env.folder, env.header, env.netlist, env.vdd, points=FINE_POINTS,
                 bands=sorted(landing), processes=2)
    kept = [row for row in rows if row[0] not in landing]
    return sorted(kept + list(fine))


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
    vmid = env.vdd / 2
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

def detector_tables(env, vmid):
    import sspd
    characteristic = needed(sspd, "characteristic")
    tables = {}
    for frequency in DETECTOR_FREQUENCIES:
        errors = np.linspace(-DETECTOR_SPAN, DETECTOR_SPAN, DETECTOR_POINTS) / frequency
        currents = np.asarray(characteristic(env.folder, env.header, env.netlist, env.vdd,
                                             frequency, vmid, loop.MIDDLE_CODE, errors),
                              dtype=float)
        if currents.shape != errors.shape or not np.all(np.isfinite(currents)):
            raise ValueError(f"detector characteristic at {frequency / 1e9} GHz is unusable")
        tables[frequency] = (errors, currents)
    return tables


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
             "xpulser vdd 0 ref en smp smpb pump pumpb pulser",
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

def helper_loop(env):
    import fll
    up, dn = needed(fll, "pump_current")(env.folder, env.header, env.netlist, env.vdd)
    zones = needed(fll, "dead_zones")(env.folder, env.header, env.netlist, env.vdd)
    try:
        acquisition = (zones[f"up_{DZ_ACQ}"], zones[f"dn_{DZ_ACQ}"])
        hold = (zones[f"up_{DZ_HOLD}"], zones[f"dn_{DZ_HOLD}"])
    except KeyError as missing:
        raise ValueError(f"dead zones lack {missing}: {sorted(zones)}") from None
    if not (up > 0 and dn > 0):
        raise ValueError(f"helper pump currents unusable: {up}, {dn}")
    return float(up), float(dn), tuple(map(float, acquisition)), tuple(map(float, hold))


def leakage(env):
    """Current into vctrl's filter node with the pump window shut, the helper idle and no preset.

    Taken at both window ends and vmid; the value of largest magnitude is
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
    lines += ["xgm vdd 0 hp hn pump pumpb en ib_gm t0 t1 t2 t3 node gmpump",
              "xfll vdd 0 up dn en ib_fll node fllpump",
              "xlpf 0 node vctrl pre vmid lpf"]
    low, high = env.window
    lines += [".control", f"dc vnode {low:.4f} {high + 1e-4:.4f} {(high - low) / 2:.4f}",
              "print i(vnode)", ".endc", ".end"]
    text = env.run("leakage", lines)
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            values.append(float(words[2]))
    if len(values) != 3:
        raise ValueError(f"leakage needs three points, found {len(values)}")
    # the source sinks what the blocks put into the node
    into_node = -np.array(values)
    return float(into_node[np.argmax(np.abs(into_node))])


def corner(env):
    vmid = env.vdd / 2
    rows = tuning_rows(env)
    detector = detector_tables(env, vmid)
    ratios = trim_ratios(env, vmid)
    delay, duty = pulser_timing(env)
    up, dn, acquisition, hold = helper_loop(env)
    result = Corner(name=env.corner, vdd=env.vdd, temperature=env.temperature,
                    tuning_rows=rows, detector=detector, trim_ratios=ratios,
                    helper_up=up, helper_dn=dn, acquisition_zone=acquisition, hold_zone=hold,
                    leakage=leakage(env), duty=duty, pump_delay=delay,
                    rspread=env.rspread, cspread=env.cspread, wscale=env.wscale,
                    c_ring=vctrl_capacitance(env), vmid=vmid)
    return result
