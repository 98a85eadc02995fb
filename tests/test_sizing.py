import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing.tables import (  # noqa: E402
    DEVICE_COLUMNS, INVERTER_COLUMNS, SWITCH_COLUMNS, Device, Inverter, Switch, TableError,
)

ORIGIN = "# made by tests/test_sizing.py"
SLOPE_V = 0.03
SCALE_UA = 20.0


def ekv(vgs):
    # id per fin = SCALE * ln(1 + exp(vgs / 2 SLOPE))^2, with gm/ID = sigmoid / (SLOPE * ln(..))
    x = vgs / (2 * SLOPE_V)
    log_term = np.log1p(np.exp(x))
    sigmoid = 1 / (1 + np.exp(-x))
    density = SCALE_UA * log_term ** 2
    return density, sigmoid / (SLOPE_V * log_term)


def write_device(folder, flavour="nmos_lvt", fins=(1, 2, 4, 8), corrupt=None):
    vgs = np.round(np.arange(-0.2, 0.7001, 0.01), 3)
    density, gm_id = ekv(vgs)
    lines = [ORIGIN, ",".join(DEVICE_COLUMNS)]
    for nfin in fins:
        for v, d, g in zip(vgs, density, gm_id):
            current = d * nfin
            gm = g * current
            gds = gm / 20
            lines.append(f"{nfin},{v:.3f},{current:.8g},{gm:.8g},{gds:.8g},{g:.8g},{d:.8g},20,{0.05 * nfin:.4g}")
    if corrupt:
        lines = corrupt(lines)
    path = Path(folder) / f"{flavour}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def synthetic_delay(fins, load):
    return 2.0 + 10.0 * load / fins


def write_inverter(folder, corrupt=None):
    lines = [ORIGIN, ",".join(INVERTER_COLUMNS)]
    for flavour in ("lvt", "slvt"):
        speed = 1.0 if flavour == "lvt" else 0.5
        for nfin in range(1, 9):
            for load in (0.5, 1, 2, 5, 10):
                tp = synthetic_delay(nfin, load) * speed
                lines.append(f"{flavour},{nfin},{load},{0.8 * tp:.6g},{1.2 * tp:.6g},{tp:.6g},{1.5 * tp:.6g},{0.12 * nfin:.4g}")
    if corrupt:
        lines = corrupt(lines)
    path = Path(folder) / "inverter.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_switch(folder, corrupt=None):
    lines = [ORIGIN, ",".join(SWITCH_COLUMNS)]
    for flavour, scale in (("nmos_lvt", 1.0), ("pmos_lvt", 3.0)):
        for nfin in (1, 4):
            for vsource in np.arange(0, 0.7001, 0.05):
                lines.append(f"{flavour},{nfin},{vsource:.3f},{scale * (1 + 2 * vsource) / nfin:.6g}")
    if corrupt:
        lines = corrupt(lines)
    path = Path(folder) / "switch.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(row, column, text):
    def corrupt(lines):
        fields = lines[row].split(",")
        fields[column] = text
        lines[row] = ",".join(fields)
        return lines
    return corrupt


def exact_point(vgs):
    density, gm_id = ekv(np.array([vgs]))
    return float(density[0]), float(gm_id[0])


# device interpolation

@pytest.mark.parametrize("vgs", [0.0, 0.123, 0.257, 0.41])
def test_density_known_answer(tmp_path, vgs):
    write_device(tmp_path)
    device = Device("nmos_lvt", tmp_path)
    density, gm_id = exact_point(vgs)
    assert device.density(gm_id) == pytest.approx(density, rel=0.02)
    assert device.gm_id(density) == pytest.approx(gm_id, rel=0.02)
    assert device.vgs(gm_id) == pytest.approx(vgs, abs=0.003)


def test_fins_known_answer(tmp_path):
    write_device(tmp_path)
    device = Device("nmos_lvt", tmp_path)
    density, gm_id = exact_point(0.2)
    assert device.fins(3 * density, gm_id) == pytest.approx(3.0, rel=0.02)
    assert device.fins(0.5 * density, gm_id) == pytest.approx(0.5, rel=0.02)


def test_higher_gm_id_needs_more_fins(tmp_path):
    write_device(tmp_path)
    device = Device("nmos_lvt", tmp_path)
    assert device.fins(10, 20) > device.fins(10, 10)
    assert device.density(20) < device.density(10)


def test_gm_id_outside_table_is_refused(tmp_path):
    write_device(tmp_path)
    device = Device("nmos_lvt", tmp_path)
    with pytest.raises(ValueError):
        device.density(1 / SLOPE_V * 1.01)
    with pytest.raises(ValueError):
        device.density(0.1)


# inverter interpolation

def test_delay_known_answer_between_points(tmp_path):
    write_inverter(tmp_path)
    inverter = Inverter(tmp_path)
    assert inverter.delay("lvt", 3.5, 4.0) == pytest.approx(synthetic_delay(3.5, 4.0), rel=0.01)
    assert inverter.delay("slvt", 6.0, 0.75) == pytest.approx(0.5 * synthetic_delay(6.0, 0.75), rel=0.01)


def test_delay_edges_are_not_swapped(tmp_path):
    write_inverter(tmp_path)
    inverter = Inverter(tmp_path)
    tp = synthetic_delay(2, 5)
    assert inverter.delay("lvt", 2, 5, edge="tphl") == pytest.approx(0.8 * tp, rel=0.01)
    assert inverter.delay("lvt", 2, 5, edge="tplh") == pytest.approx(1.2 * tp, rel=0.01)


def test_fins_for_delay_known_answer(tmp_path):
    write_inverter(tmp_path)
    inverter = Inverter(tmp_path)
    assert inverter.fins_for_delay("lvt", 5.0, 12.0) == pytest.approx(5.0, rel=0.01)
    assert inverter.cin("lvt", 4) == pytest.approx(0.48, rel=0.01)
    with pytest.raises(ValueError):
        inverter.fins_for_delay("lvt", 10.0, 5.0)


def test_delay_outside_table_is_refused(tmp_path):
    write_inverter(tmp_path)
    inverter = Inverter(tmp_path)
    with pytest.raises(ValueError):
        inverter.delay("lvt", 12, 1)
    with pytest.raises(ValueError):
        inverter.delay("lvt", 2, 20)
    with pytest.raises(ValueError):
        inverter.delay("rvt", 2, 1)


# switch interpolation

def test_switch_known_answer(tmp_path):
    write_switch(tmp_path)
    switch = Switch(tmp_path)
    assert switch.ron("nmos_lvt", 3, 0.25) == pytest.approx(1.5 / 3, rel=0.01)
    assert switch.ron("pmos_lvt", 2, 0.625) == pytest.approx(3 * 2.25 / 2, rel=0.01)
    assert switch.ron("nmos_lvt", 16, 0.0) == pytest.approx(1 / 16, rel=0.01)
    with pytest.raises(ValueError):
        switch.ron("nmos_lvt", 1, 0.8)
    with pytest.raises(ValueError):
        switch.ron("nmos_slvt", 1, 0.2)


# missing and garbled tables

def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Device("nmos_lvt", tmp_path)
    with pytest.raises(TableError, match="missing"):
        Inverter(tmp_path)
    with pytest.raises(TableError, match="missing"):
        Switch(tmp_path)


@pytest.mark.parametrize("corrupt", [
    replace_field(4, 3, "-0.5"),
    replace_field(4, 0, "nmos_hvt"),
    lambda lines: lines[:5] + [lines[3]] + lines[5:],
])
def test_garbled_switch_table_fails(tmp_path, corrupt):
    write_switch(tmp_path, corrupt=corrupt)
    with pytest.raises(TableError):
        Switch(tmp_path)


@pytest.mark.parametrize("corrupt", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], lines[1].replace("gm_us", "gm")] + lines[2:],
    lambda lines: lines[:40] + [lines[40].rsplit(",", 1)[0]] + lines[41:],
    replace_field(30, 2, "1.2.3"),
    replace_field(30, 3, "nan"),
    replace_field(30, 6, "-1"),
    lambda lines: lines[:2],
])
def test_garbled_device_table_fails(tmp_path, corrupt):
    write_device(tmp_path, corrupt=corrupt)
    with pytest.raises(TableError):
        Device("nmos_lvt", tmp_path)


@pytest.mark.parametrize("corrupt", [
    lambda lines: lines[:20] + lines[21:],
    replace_field(5, 5, "fast"),
    replace_field(5, 3, "0"),
    lambda lines: lines[:12] + ["lvt,3,1"] + lines[12:],
])
def test_garbled_inverter_table_fails(tmp_path, corrupt):
    write_inverter(tmp_path, corrupt=corrupt)
    with pytest.raises(TableError):
        Inverter(tmp_path)


def test_unknown_flavour_is_refused(tmp_path):
    write_device(tmp_path, flavour="nmos_lvt")
    with pytest.raises(TableError):
        Device("nmos_hvt", tmp_path)


# generated tables

def test_project_tables_read_and_hold_plausible_values():
    for flavour in ("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"):
        device = Device(flavour)
        assert 20 < device.saturation_current(1) < 60
        assert device.density(10) < device.density(5)
        assert 1 < device.gain(15) < 100
    nmos, pmos = Device("nmos_lvt"), Device("pmos_lvt")
    assert nmos.saturation_current(1) > pmos.saturation_current(1)
    switch = Switch()
    assert 1 < switch.ron("nmos_lvt", 1, 0.0) < 30
    assert switch.ron("nmos_lvt", 1, 0.35) > switch.ron("nmos_lvt", 1, 0.0)
    assert switch.ron("pmos_lvt", 1, 0.35) > switch.ron("pmos_lvt", 1, 0.7)
    inverter = Inverter()
    assert 5 < inverter.delay("lvt", 1, 1) < 25
    assert inverter.delay("slvt", 2, 2) < inverter.delay("lvt", 2, 2)
    assert math.isclose(inverter.delay("lvt", 2, 2) / inverter.delay("lvt", 4, 2), 11.35 / 6.65, rel_tol=0.1)


# circuit reading in sizes.py

BLOCK = """.subckt demo vdd vss a y
Ntop y a mid vss nmos_lvt l=21n nfin=4 $ 4 fins: upper device
Nbottom mid a vss vss nmos_lvt l=21n nfin=4 $ 2 fins: reason left behind by a resize
Nup y a vdd vdd pmos_lvt l=21n nfin=3 $ 3 fins: 2 uA a fin
Nswitch y a vss vss nmos_lvt l=21n nfin=8 $ 8 fins: Ron near 700 ohm
Cload y vss {2.5f*cspread}
.ends demo
"""


def test_sizes_reads_stacks_claims_and_passives(tmp_path, capsys):
    from sizing import sizes

    (tmp_path / "demo.sp").write_text(BLOCK)
    devices = sizes.read_block("demo", tmp_path)
    stacks = {device.name: device.stack for device in devices}
    assert stacks == {"Ntop": 2, "Nbottom": 2, "Nup": 1, "Nswitch": 1}
    passives = sizes.read_passives("demo", tmp_path)
    assert passives[0].name == "Cload" and passives[0].value == pytest.approx(2.5e-15)

    write_device(tmp_path, "nmos_lvt")
    write_device(tmp_path, "pmos_lvt")
    write_switch(tmp_path)
    tables = {"nmos_lvt": Device("nmos_lvt", tmp_path), "pmos_lvt": Device("pmos_lvt", tmp_path),
              "switch": Switch(tmp_path)}
    report = sizes.Report()
    sizes.drawn_claims(report, tables, devices)
    assert any("Nbottom: reason says 2 fins, drawn nfin=4" in text for text in report.disagreements)
    assert not any("Ntop" in text for text in report.disagreements)

    # 8 fins of 1 kohm a fin at the rail is 125 ohm, so the 700 ohm claim must disagree
    assert any("Nswitch Ron" in text for text in report.disagreements)
    assert "Nup: 2 uA a fin" in capsys.readouterr().out


def test_sizes_reports_rules_it_cannot_apply(tmp_path):
    from sizing import sizes

    (tmp_path / "sampler.sp").write_text(BLOCK.replace("demo", "sampler"))
    write_device(tmp_path, "nmos_lvt")
    write_inverter(tmp_path)
    write_switch(tmp_path)
    tables = {"nmos_lvt": Device("nmos_lvt", tmp_path), "inverter": Inverter(tmp_path), "switch": Switch(tmp_path)}
    blocks = {"sampler": sizes.read_block("sampler", tmp_path)}
    report = sizes.Report()
    sizes.drawn_rules(report, tables, blocks, tmp_path)
    assert any("Nswitch_p_n not found in circuits/sampler.sp" in text for text in report.skipped)
    assert any("circuits/gmpump.sp has no transistors" in text for text in report.skipped)
    assert not report.disagreements


def test_sizes_refuses_a_device_without_nfin(tmp_path):
    from sizing import sizes

    (tmp_path / "demo.sp").write_text(".subckt demo a y\nNbad y a vss vss nmos_lvt l=21n $ no size\n.ends\n")
    with pytest.raises(SystemExit):
        sizes.read_block("demo", tmp_path)
    (tmp_path / "demo.sp").write_text(".subckt demo a y\nNbad y a vss nmos_lvt l=21n nfin=2\n.ends\n")
    with pytest.raises(SystemExit):
        sizes.read_block("demo", tmp_path)


def test_constant_gm_current_known_answer(tmp_path):
    from scipy.optimize import brentq

    from sizing import sizes

    write_device(tmp_path)
    device = Device("nmos_lvt", tmp_path)
    resistance = 60e3

    def vgs(density):
        return 2 * SLOPE_V * math.log(math.expm1(math.sqrt(density / SCALE_UA)))

    exact = brentq(lambda i: vgs(i / 4) - vgs(i / 16) - i * 1e-6 * resistance, 0.01, 50)
    assert sizes.constant_gm_current(device, 4, 16, resistance) == pytest.approx(exact, rel=0.03)


def test_sizes_prints_the_project_circuits(capsys):
    from sizing import sizes

    sizes.main()
    out = capsys.readouterr().out
    assert "Sizes from the tables" in out
    assert "Disagreements with the tables:" in out
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        if sizes.read_block(path.stem):
            assert f" {path.stem}: " in out
