import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ngspice_run import SimulationError, run  # noqa: E402

FLAVOURS = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt", "nmos_rvt", "pmos_rvt"]
DEVICE_FINS = [1, 2, 4, 8]
SWITCH_FINS = [1, 4]
INVERTER_FLAVOURS = ["lvt", "slvt"]
INVERTER_FINS = [1, 2, 3, 4, 5, 6, 7, 8]
LOADS_FF = [0.5, 1, 2, 3, 5, 7, 10]

VGS_STEP = 0.005
VDS_DELTA = 0.01
SWITCH_VDS = 0.01
TABLE_STEP = 0.01



def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set: run this through signoff sim")
    return value


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    return run(deck, deck.with_suffix(".log"))


def device_name(flavour, nfin, offset):
    return f"n{flavour}_{nfin}_{offset}"


def device_deck(header, vdd):
    lines = ["sizing device sweep", f".include {header}", "vg g 0 0", "vtop top 0 {vdd}"]
    saves = []

    # three drains per device give gds by central difference
    for flavour in FLAVOURS:
        for nfin in DEVICE_FINS:
            for offset, vds in (("lo", vdd / 2 - VDS_DELTA), ("mid", vdd / 2), ("hi", vdd / 2 + VDS_DELTA)):
                name = device_name(flavour, nfin, offset)
                drain = f"d_{name}"
                if flavour.startswith("nmos"):
                    lines.append(f"N{name} {drain} g 0 0 {flavour} l=21n nfin={nfin}")
                    lines.append(f"v_{name} {drain} 0 {vds:.6f}")
                else:
                    # pmos source sits at vdd, so vsg = vdd - v(g)
                    lines.append(f"N{name} {drain} g top top {flavour} l=21n nfin={nfin}")
                    lines.append(f"v_{name} {drain} 0 {vdd - vds:.6f}")
                saves.append(f"i(v_{name})")
                if offset == "mid":
                    saves.append(f"@n{name}[cgg]")

    # op variables such as cgg are only swept when saved by name
    lines += [
        ".save " + " ".join(saves),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {vdd:.6f} {VGS_STEP}",
        "wrdata devices.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def read_sweep(path, names):
    """A dc wrdata file: the sweep, then one column for each saved name in order."""
    lines = path.read_text().splitlines()
    header = [word.lower() for word in lines[0].split()] if lines else []
    if header != ["v-sweep"] + [name.lower() for name in names]:
        sys.exit(f"{path}: header does not list the saved vectors in order")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        sys.exit(f"{path}: {data.shape[1]} columns or a non-finite value")
    return data[:, 0], data[:, 1:]


def device_tables(folder, header, vdd):
    text, saves = device_deck(header, vdd)
    run_ngspice(folder, "devices.sp", text)
    sweep, columns = read_sweep(folder / "devices.dat", saves)
    column = {name: columns[:, index] for index, name in enumerate(saves)}

    points = int(round(vdd / VGS_STEP)) + 1
    if len(sweep) != points:
        sys.exit(f"device sweep has {len(sweep)} points, expected {points}")
    keep = np.arange(0, points, int(round(TABLE_STEP / VGS_STEP)))
    figures = {}

    for flavour in FLAVOURS:
        rows = []
        for nfin in DEVICE_FINS:
            current = {o: np.abs(column[f"i(v_{device_name(flavour, nfin, o)})"]) for o in ("lo", "mid", "hi")}
            cgg = np.abs(column[f"@n{device_name(flavour, nfin, 'mid')}[cgg]"])
            vgs = sweep if flavour.startswith("nmos") else vdd - sweep
            order = np.argsort(vgs)
            vgs = vgs[order]
            idrain = current["mid"][order]
            gm = np.gradient(idrain, vgs, edge_order=2)
            gds = (current["hi"][order] - current["lo"][order]) / (2 * VDS_DELTA)
            cgg = cgg[order]
            if np.any(idrain <= 0) or np.any(gds <= 0):
                sys.exit(f"{flavour} nfin={nfin}: non-positive current or gds in the sweep")
            for index in keep:
                rows.append((
                    nfin, vgs[index], idrain[index] * 1e6, gm[index] * 1e6, gds[index] * 1e6,
                    gm[index] / idrain[index], idrain[index] / nfin * 1e6, gm[index] / gds[index],
                    cgg[index] * 1e15,
                ))
            if nfin == 1:
                figures[f"{flavour}_id_per_fin_ua"] = idrain[-1] * 1e6
        write_csv(
            folder / f"{flavour}.csv",
            "nfin,vgs_v,id_ua,gm_us,gds_us,gm_id_per_v,id_per_fin_ua,gm_gds,cgg_ff",
            rows,
            ["{:d}", "{:.3f}", "{:.6g}", "{:.6g}", "{:.6g}", "{:.5g}", "{:.6g}", "{:.5g}", "{:.5g}"],
        )
    return figures


def switch_deck(header, vdd):
    lines = ["sizing switch sweep", f".include {header}", "vs s 0 0", "vtop top 0 {vdd}"]
    saves = []

    # gate fully on, source swept over the rails, 10 mV across the channel
    for flavour in FLAVOURS:
        for nfin in SWITCH_FINS:
            name = f"{flavour}_{nfin}"
            if flavour.startswith("nmos"):
                lines.append(f"N{name} d_{name} top s 0 {flavour} l=21n nfin={nfin}")
                lines.append(f"v_{name} d_{name} s {SWITCH_VDS}")
            else:
                lines.append(f"N{name} d_{name} 0 s top {flavour} l=21n nfin={nfin}")
                lines.append(f"v_{name} s d_{name} {SWITCH_VDS}")
            saves.append(f"i(v_{name})")

    lines += [
        ".save " + " ".join(saves),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vs 0 {vdd:.6f} {TABLE_STEP}",
        "wrdata switches.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def switch_table(folder, header, vdd):
    text, saves = switch_deck(header, vdd)
    run_ngspice(folder, "switches.sp", text)
    sweep, columns = read_sweep(folder / "switches.dat", saves)
    rows = []
    figures = {}

    for flavour in FLAVOURS:
        for nfin in SWITCH_FINS:
            current = np.abs(columns[:, saves.index(f"i(v_{flavour}_{nfin})")])
            if np.any(current <= 0):
                sys.exit(f"{flavour} nfin={nfin}: switch carries no current somewhere in the sweep")
            resistance = SWITCH_VDS / current
            for vsource, ron in zip(sweep, resistance):
                rows.append((flavour, nfin, vsource, ron / 1e3))
            rail = 0 if flavour.startswith("nmos") else -1
            figures[f"{flavour}_ron_fin_{nfin}_kohm"] = resistance[rail] / 1e3
    write_csv(folder / "switch.csv", "flavour,nfin,vsource_v,ron_kohm", rows, ["{}", "{:d}", "{:.3f}", "{:.6g}"])
    return figures


def inverter_name(flavour, nfin, load):
    return f"{flavour}_{nfin}_{str(load).replace('.', 'p')}"


def inverter_deck(header, netlist, vdd):
    period = 1.0e-9
    lines = [
        "sizing inverter delay",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "vsupply vdd 0 {vdd}",
        f"vclock clock 0 pulse(0 {vdd:.6f} 50p 20p 20p {period / 2 - 20e-12:.4g} {period:.4g})",
    ]
    names = []

    # kit inverter, then a shaping inverter of the same size, then the inverter under test
    for flavour in INVERTER_FLAVOURS:
        for nfin in INVERTER_FINS:
            for load in LOADS_FF:
                name = inverter_name(flavour, nfin, load)
                names.append(name)
                lines += [
                    f"xkit_{name} 0 vdd clock k_{name} INVx2_ASAP7_75t_R",
                    f"Nshapen_{name} a_{name} k_{name} 0 0 nmos_{flavour} l=21n nfin={nfin}",
                    f"Nshapep_{name} a_{name} k_{name} vdd vdd pmos_{flavour} l=21n nfin={nfin}",
                    f"vsense_{name} a_{name} in_{name} 0",
                    f"Ndutn_{name} y_{name} in_{name} 0 0 nmos_{flavour} l=21n nfin={nfin}",
                    f"Ndutp_{name} y_{name} in_{name} vdd vdd pmos_{flavour} l=21n nfin={nfin}",
                    f"cload_{name} y_{name} 0 {load}f",
                ]

    half = vdd / 2
    for name in names:
        lines += [
            f".meas tran fall_{name} trig v(in_{name}) val={half:.6f} rise=1 targ v(y_{name}) val={half:.6f} fall=1",
            f".meas tran rise_{name} trig v(in_{name}) val={half:.6f} fall=1 targ v(y_{name}) val={half:.6f} rise=1",
            f".meas tran slew_{name} trig v(y_{name}) val={0.8 * vdd:.6f} fall=1 targ v(y_{name}) val={0.2 * vdd:.6f} fall=1",
            f".meas tran charge_{name} integ i(vsense_{name}) from=10p to=540p",
        ]
    lines += [f".tran 1p {period:.4g} 0 1p", ".end"]
    return "\n".join(lines) + "\n", names


def measured(output, key):
    match = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
    if not match:
        sys.exit(f"measurement {key} missing from the inverter log")
    return float(match.group(1))


def inverter_table(folder, header, netlist, vdd):
    text, names = inverter_deck(header, netlist, vdd)
    output = run_ngspice(folder, "inverters.sp", text)
    rows = []
    figures = {}

    for flavour in INVERTER_FLAVOURS:
        for nfin in INVERTER_FINS:
            for load in LOADS_FF:
                name = inverter_name(flavour, nfin, load)
                fall = measured(output, f"fall_{name}")
                rise = measured(output, f"rise_{name}")
                slew = measured(output, f"slew_{name}")
                cin = abs(measured(output, f"charge_{name}")) / vdd
                values = (fall, rise, slew, cin)
                if not all(np.isfinite(values)) or min(fall, rise, slew) <= 0 or cin <= 0:
                    sys.exit(f"{name}: implausible inverter figures {values}")
                rows.append((flavour, nfin, load, fall * 1e12, rise * 1e12, (fall + rise) * 0.5e12, slew * 1e12, cin * 1e15))
                if nfin in (1, 2, 4) and load in (1, 2, 5):
                    figures[f"inv_{name}_tp_ps"] = (fall + rise) * 0.5e12
    write_csv(
        folder / "inverter.csv",
        "flavour,nfin,cload_ff,tphl_ps,tplh_ps,tp_ps,tfall_ps,cin_ff",
        rows,
        ["{}", "{:d}", "{:g}", "{:.4g}", "{:.4g}", "{:.4g}", "{:.4g}", "{:.4g}"],
    )
    return figures


def write_csv(path, columns, rows, formats):
    with open(path, "w") as handle:
        handle.write(columns + "\n")
        for row in rows:
            handle.write(",".join(f.format(v) for f, v in zip(formats, row)) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    try:
        figures = device_tables(folder, header, vdd)
        figures.update(switch_table(folder, header, vdd))
        figures.update(inverter_table(folder, header, netlist, vdd))
    except SimulationError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
