import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "offset_cells.sp").read_text()
DECK = (CASES / "offset_deck.sp").read_text()
PATH = {"xdet": "detector", "xother": "detector"}


def device_lines(text):
    return [line for line in text.splitlines() if mismatch.is_device(line)]


def drawn(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def by_device(draws):
    return {device: value for device, _, value in draws}


# one device's draw

def test_same_seed_and_name_give_the_same_value():
    assert mismatch.delvtrand(7, "xdet.xfirst.nup", 1) == mismatch.delvtrand(7, "xdet.xfirst.nup", 1)
    assert mismatch.delvtrand(7, "XDET.xfirst.Nup", 1) == mismatch.delvtrand(7, "xdet.xfirst.nup", 1)


def test_other_name_or_seed_gives_another_value():
    value = mismatch.delvtrand(7, "xdet.xfirst.nup", 1)
    assert mismatch.delvtrand(7, "xdet.xsecond.nup", 1) != value
    assert mismatch.delvtrand(8, "xdet.xfirst.nup", 1) != value
    assert mismatch.delvtrand(17, "xdet.xfirst.nup", 1) != mismatch.delvtrand(1, "7xdet.xfirst.nup", 1)


def test_sigma_scales_as_one_over_root_of_fins():
    for seed in (1, 2, 3):
        one = mismatch.delvtrand(seed, "xdet.ntail", 1)
        assert mismatch.delvtrand(seed, "xdet.ntail", 4) == pytest.approx(one / 2, rel=1e-12)
        assert mismatch.delvtrand(seed, "xdet.ntail", 16) == pytest.approx(one / 4, rel=1e-12)
    values = np.array([mismatch.delvtrand(seed, f"xcell.n{k}", 1) for seed in range(1, 5) for k in range(1000)])
    assert np.std(values) == pytest.approx(15e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3
    four = np.array([mismatch.delvtrand(5, f"xcell.n{k}", 4) for k in range(4000)])
    assert np.std(four) == pytest.approx(7.5e-3, rel=0.05)


def test_draw_needs_fins():
    with pytest.raises(ValueError):
        mismatch.delvtrand(1, "xdet.ntail", 0)


# drawn netlist

def test_sigma_follows_root_of_fins_in_a_netlist():
    one, four = [], []
    for seed in range(1, 201):
        _, _, draws = mismatch.mismatch_netlist(CELLS, {"xwide": "wide"}, seed)
        one += [value for _, fins, value in draws if fins == 1]
        four += [value for _, fins, value in draws if fins == 4]
    assert len(one) == len(four) == 1600
    assert np.std(one) == pytest.approx(15e-3, rel=0.06)
    assert np.std(four) == pytest.approx(7.5e-3, rel=0.06)


def test_netlist_draws_come_from_the_device_names():
    _, _, draws = mismatch.mismatch_netlist(CELLS, PATH, 4)
    values = by_device(draws)
    assert values["xdet.xlatch.nm0"] == mismatch.delvtrand(4, "xdet.xlatch.nm0", 2)
    assert values["xother.xfirst.ndown"] == mismatch.delvtrand(4, "xother.xfirst.ndown", 4)
    assert values["xdet.ntail"] == mismatch.delvtrand(4, "xdet.ntail", 16)


def test_adding_a_device_redraws_no_other():
    before = by_device(mismatch.mismatch_netlist(CELLS, PATH, 9)[2])
    grown = CELLS.replace("Ntail out a vss vss nmos_slvt l=21n nfin=16",
                          "Nextra out b vss vss nmos_lvt l=21n nfin=2\nNtail out a vss vss nmos_slvt l=21n nfin=16")
    after = by_device(mismatch.mismatch_netlist(grown, PATH, 9)[2])
    assert set(after) - set(before) == {"xdet.nextra", "xother.nextra"}
    assert all(after[device] == value for device, value in before.items())


def test_removing_an_instance_redraws_no_other():
    both = by_device(mismatch.mismatch_netlist(CELLS, PATH, 6)[2])
    alone = by_device(mismatch.mismatch_netlist(CELLS, {"xother": "detector"}, 6)[2])
    assert alone and all(both[device] == value for device, value in alone.items())


def test_same_seed_same_netlist_and_other_seed_differs():
    first = mismatch.mismatch_netlist(CELLS, PATH, 7)[0]
    again = mismatch.mismatch_netlist(CELLS, PATH, 7)[0]
    other = mismatch.mismatch_netlist(CELLS, PATH, 8)[0]
    assert first == again
    assert drawn(first) != drawn(other)


def test_every_path_device_drawn_once_and_no_other():
    copies, names, draws = mismatch.mismatch_netlist(CELLS, PATH, 3, "_s3")
    # a detector holds 2 pairs of 2 devices, a flop of 2 and its own tail: 7, twice
    assert len(draws) == 14
    assert len(drawn(copies)) == 14
    assert len(device_lines(copies)) == 14
    assert all("delvtrand=" in line for line in device_lines(copies))
    assert names == {"xdet": "detector_xdet_s3", "xother": "detector_xother_s3"}
    assert "standin" not in copies.lower()
    assert "subckt pm_flop%d" not in copies.lower()
    assert "delvtrand" not in CELLS


def test_each_instance_has_its_own_copies_and_draws():
    copies, _, draws = mismatch.mismatch_netlist(CELLS, PATH, 5)
    cells = mismatch.subcircuits(copies)
    for name in ("detector_xdet", "detector_xother", "pair_xdet_xfirst", "pair_xdet_xsecond",
                 "pair_xother_xfirst", "flop_xdet_xlatch", "flop_xother_xlatch"):
        assert name in cells
    assert len({path for path, _, _ in draws}) == len(draws)
    assert len(set(value for _, _, value in draws)) == len(draws)
    assert "xlatch vss vdd clk out q flop_xdet_xlatch" in cells["detector_xdet"]
    assert "x_PM_flop%D vss D N_D_1 PM_flop%D" in cells["flop_xdet_xlatch"]


def test_delvtrand_goes_before_the_comment():
    line = "NM0 QN CLK VSS VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027"
    assert mismatch.with_delvtrand(line, 1e-3) == (
        "NM0 QN CLK VSS VSS nmos_rvt l=2e-08 nfin=2 delvtrand=1.000000e-03 $x=0.071 $y=0.027")
    with pytest.raises(ValueError):
        mismatch.with_delvtrand(line + " delvtrand=0", 1e-3)


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        mismatch.fins("N1 d g s b nmos_lvt l=21n")


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        mismatch.mismatch_netlist(CELLS, {"xdet": "nokit_cell"}, 1)


def test_deck_instances_renamed():
    _, names, _ = mismatch.mismatch_netlist(CELLS, PATH, 2, "_s2")
    deck = mismatch.renamed_instances(DECK, PATH, names)
    assert "xdet vdd 0 a b clk q detector_xdet_s2" in deck
    assert "xother vdd 0 a b clk q2 detector_xother_s2" in deck
    assert "xdrive 0 vdd in a standin" in deck


def test_deck_without_an_instance_fails():
    _, names, _ = mismatch.mismatch_netlist(CELLS, PATH, 2)
    with pytest.raises(ValueError):
        mismatch.renamed_instances(DECK.replace("xother", "xspare"), PATH, names)
    with pytest.raises(ValueError):
        mismatch.renamed_instances(DECK.replace("q2 detector", "q2 standin"), PATH, names)


def test_unterminated_subckt_fails():
    with pytest.raises(ValueError):
        mismatch.subcircuits(".subckt a x\nN1 x x 0 0 nmos_lvt nfin=1\n")
