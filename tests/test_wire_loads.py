import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wire_loads as wl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_hot"]


def config(sampler=False):
    cells = ["ringstage", "sampler"] if sampler else ["ringstage"]
    spec = [
        {"name": "ring_f_low", "figure": "ring.f_low_ghz", "max": 2.5, "unit": "GHz", "corners": CORNERS},
        {"name": "ring_f_high", "figure": "ring.f_high_ghz", "min": 5.0, "unit": "GHz", "corners": CORNERS},
        {"name": "ring_f_low_wire2x", "figure": "ring.f_low_ghz", "max": 2.5, "unit": "GHz",
         "at": {"wscale": 2.0}, "corners": CORNERS},
        {"name": "ring_f_high_wire2x", "figure": "ring.f_high_ghz", "min": 5.0, "unit": "GHz",
         "at": {"wscale": 2.0}, "corners": CORNERS},
        {"name": "logic_failures", "figure": "logic.failures", "min": 0, "max": 0, "corners": ["tt"]},
        {"name": "ref_spur", "figure": "spur.ref_spur_dbc", "max": -35, "unit": "dBc"},
    ]
    benches = [{"name": "ring", "command": "build/venv/bin/python benches/ring.py", "cell": cells},
               {"name": "logic", "command": "build/venv/bin/python benches/logic/run.py", "no_corners": "RTL alone"}]
    return {"bench": benches, "spec": spec, "corner": [], "library": {"schematic": "circuits/{cell}.sp"}}


@pytest.fixture
def root(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "ringstage.sp").write_text(".subckt ringstage a y vdd vss\nC1 y vss {0.15f*wscale}\n.ends\n")
    (tmp_path / "circuits" / "sampler.sp").write_text(".subckt sampler hp vss\nC1 hp vss {0.15f*wscale*wsample}\n.ends\n")
    return tmp_path


def place(out, way, corner, case, state="a1b2c3", commit="1234567"):
    folder = out / way / "ring" / corner / "spec"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "values.csv")
    record = {"way": way, "bench": "ring", "corner": corner, "commit": commit, "state": state, "uncommitted": [],
              "command": f"signoff sim signoff/jasfab.toml ring --corner {corner}", "cpu_s": 100.0}
    wl.record_path(out, way, "ring", corner).write_text(json.dumps(record))


def place_all(out, states=("a1b2c3",) * 4):
    cases = [("wscale1", "tt", "wire_loads_drawn_tt.csv"), ("wscale1", "ss_hot", "wire_loads_drawn_ss_hot.csv"),
             ("wscale2", "tt", "wire_loads_wscale2_tt.csv"), ("wscale2", "ss_hot", "wire_loads_wscale2_ss_hot.csv")]
    for (way, corner, case), state in zip(cases, states):
        place(out, way, corner, case, state)


def test_margin_sign_min_and_max_rows():
    high = wl.Row("ring_f_high", "ring", "f_high_ghz", min=5.0)
    low = wl.Row("ring_f_low", "ring", "f_low_ghz", max=2.5)
    assert high.margin(6.0) == pytest.approx(1.0)
    assert high.margin(4.5) == pytest.approx(-0.5)
    assert low.margin(2.0) == pytest.approx(0.5)
    assert low.margin(3.0) == pytest.approx(-0.5)
    both = wl.Row("mmd_count", "mmd", "count_errors", min=0, max=0)
    assert both.margin(0) == 0 and both.margin(2) == -2


def test_worst_corner_in_both_orders():
    low = wl.Row("ring_f_low", "ring", "f_low_ghz", max=2.5)
    high = wl.Row("ring_f_high", "ring", "f_high_ghz", min=5.0)
    found = [(1.8, "tt"), (2.2, "ss_hot")]
    for order in (found, found[::-1]):
        assert wl.worst(low, order).corner == "ss_hot"
        assert wl.worst(high, order).corner == "tt"
        assert wl.worst(low, order).margin == pytest.approx(0.3)


def test_wire2x_row_placed_in_its_way(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    assert ("ring_f_low_wire2x", "wscale1") not in cells
    assert ("ring_f_low_wire2x", "wsample2") not in cells
    wire = cells["ring_f_high_wire2x", "wscale2"]
    assert (wire.value, wire.corner) == (4.8, "ss_hot")
    assert wire.margin == pytest.approx(-0.2)
    drawn = cells["ring_f_high", "wscale1"]
    assert (drawn.value, drawn.corner) == (6.0, "ss_hot")
    assert cells["ring_f_low", "wscale2"].value == 1.4
    text = wl.table_text(rows, cells, runs, missing, config(), netlists)
    assert "* wscale 2: ring_f_high, ring_f_high_wire2x." in text
    assert "* As drawn: no row missed." in text


def test_wsample_stand_in_and_benches_without_corners(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    assert cells["ring_f_high", "wsample2"].value == 6.0
    assert cells["ring_f_high", "wsample2"].note == "as drawn"
    assert cells["logic_failures", "wscale2"].note == "no wire loads"
    assert cells["ref_spur", "wscale1"].note == "no bench"
    text = wl.table_text(rows, cells, runs, missing, config(), netlists)
    assert "6 (ss_hot) =" in text
    assert "no spur bench yet, so these rows have no figure: ref_spur." in text
    assert "no wire loads (RTL alone). Its rows are logic_failures." in text
    assert "schematic netlists" in text


def test_missing_run_fails_unless_partial(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    with pytest.raises(wl.TableError, match="no run of ring at tt under wsample2"):
        wl.collect(config(sampler=True), out=out, root=root)
    rows, cells, runs, missing, netlists = wl.collect(config(sampler=True), out=out, root=root, partial=True)
    assert ("wsample2", "ring", "tt") in missing
    assert cells["ring_f_high", "wsample2"].note == "not run"
    text = wl.table_text(rows, cells, runs, missing, config(sampler=True), netlists)
    assert "This table is partial: ring was not run at wsample 2 at tt and ss_hot." in text
    assert "* wsample 2: no row missed of those run." in text


def test_missing_value_fails(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    shutil.copy(CASES / "wire_loads_missing_row.csv", out / "wscale1" / "ring" / "tt" / "spec" / "values.csv")
    with pytest.raises(wl.TableError, match="ring_f_high has no value at tt"):
        wl.collect(config(), out=out, root=root)


def test_missing_values_file_fails(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    (out / "wscale2" / "ring" / "tt" / "spec" / "values.csv").unlink()
    with pytest.raises(wl.TableError, match="wscale2 run of ring at tt left no values.csv"):
        wl.collect(config(), out=out, root=root)


@pytest.mark.parametrize("case", ["wire_loads_garbled.csv", "wire_loads_bad_value.csv"])
def test_garbled_line_fails(root, case):
    out = root / "build" / "wire_loads"
    place_all(out)
    shutil.copy(CASES / case, out / "wscale1" / "ring" / "tt" / "spec" / "values.csv")
    with pytest.raises(wl.TableError, match="line 3"):
        wl.collect(config(), out=out, root=root)


def test_mixed_states_flagged(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    assert "same state of circuits/ and benches/ (a1b2c3)" in wl.table_text(rows, cells, runs, missing, config(), netlists)
    shutil.rmtree(out)
    place_all(out, states=("a1b2c3", "a1b2c3", "d4e5f6", "a1b2c3"))
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    text = wl.table_text(rows, cells, runs, missing, config(), netlists)
    assert "more than one state" in text and "a1b2c3, d4e5f6" in text


def test_base_run_stands_for_wscale1(root):
    out = root / "build" / "wire_loads"
    for corner, case in (("tt", "wire_loads_wscale2_tt.csv"), ("ss_hot", "wire_loads_wscale2_ss_hot.csv")):
        place(out, "wscale2", corner, case)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root, base=CASES / "wire_loads_whole_run.csv")
    assert (cells["ring_f_low", "wscale1"].value, cells["ring_f_low", "wscale1"].corner) == (1.7, "tt")
    assert cells["ring_f_high", "wscale1"].value == 6.1
    assert runs[0]["state"] == "not recorded"
    assert "more than one state" in wl.table_text(rows, cells, runs, missing, config(), netlists)


def test_moved_is_change_of_margin(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    text = wl.table_text(rows, cells, runs, missing, config(), netlists).splitlines()
    start = text.index("   * - ring_f_high_wire2x")
    # as drawn 6.0 at ss_hot (margin +1), doubled 4.8 (margin -0.2)
    assert text[start + 9] == "     - -0.2" and text[start + 10] == "     - -1.2"


def test_wsample_run_kept_where_made(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    place(out, "wsample2", "tt", "wire_loads_drawn_tt.csv")
    (out / "wsample2" / "ring" / "tt" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nring_f_low,tt wsample=2.0,1.9,GHz,schematic\n"
        "ring_f_high,tt wsample=2.0,5.9,GHz,schematic\n")
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root)
    assert (cells["ring_f_high", "wsample2"].value, cells["ring_f_high", "wsample2"].corner) == (5.9, "tt")
    assert cells["ring_f_high", "wsample2"].note == "as drawn"
    assert cells["ring_f_low", "wsample2"].value == 1.9


def test_row_conditions_outside_the_ways_fail():
    entry = {"name": "ring_f_low_hot", "figure": "ring.f_low_ghz", "max": 2.5, "at": {"temp": 150}}
    with pytest.raises(wl.TableError, match="match no way"):
        wl.rows_of({"spec": [entry]})


def test_where_with_samples_and_statistics(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "ring_f_low,tt wscale=2.0 sample 7,1.4,GHz,schematic\n"
                    "ring_f_low,tt wscale=2.0 sample 8,1.5,GHz,schematic\n"
                    "ring_f_high,\"ss_hot, mean of 30 samples\",5.5,GHz,schematic\n")
    rows = {row.name: row for row in wl.rows_of(config())}
    values, netlists = wl.read_values(path, rows)
    assert values["ring_f_low", "tt", (("wscale", 2.0),)] == [1.4, 1.5]
    assert values["ring_f_high", "ss_hot", ()] == [5.5]
    assert netlists == {"schematic"}


def test_row_outside_the_configuration_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nring_f_mid,tt,3.1,GHz,schematic\n")
    with pytest.raises(wl.TableError, match="ring_f_mid, which the configuration does not hold"):
        wl.read_values(path, {row.name: row for row in wl.rows_of(config())})


def test_stopped_bench_shown_as_failed_under_partial(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    shutil.copy(CASES / "wire_loads_missing_row.csv", out / "wscale2" / "ring" / "tt" / "spec" / "values.csv")
    with pytest.raises(wl.TableError, match="has no value at tt"):
        wl.collect(config(), out=out, root=root, partial=True)
    record_file = wl.record_path(out, "wscale2", "ring", "tt")
    record = json.loads(record_file.read_text())
    record_file.write_text(json.dumps(record | {"exit": 1}))
    with pytest.raises(wl.TableError, match="has no value at tt"):
        wl.collect(config(), out=out, root=root)
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root, partial=True)
    assert cells["ring_f_high", "wscale2"].note == "failed at tt"
    assert cells["ring_f_high", "wscale1"].value is not None
    text = wl.table_text(rows, cells, runs, missing, config(), netlists)
    stopped = [line for line in text.splitlines() if "Rows whose bench stopped without a figure" in line]
    assert len(stopped) == 1 and stopped[0].startswith("* wscale 2") and "ring_f_high" in stopped[0]


def test_stopped_run_without_values_shown_as_failed(root):
    out = root / "build" / "wire_loads"
    place_all(out)
    (out / "wscale2" / "ring" / "ss_hot" / "spec" / "values.csv").unlink()
    record_file = wl.record_path(out, "wscale2", "ring", "ss_hot")
    record_file.write_text(json.dumps(json.loads(record_file.read_text()) | {"exit": 1}))
    rows, cells, runs, missing, netlists = wl.collect(config(), out=out, root=root, partial=True)
    assert cells["ring_f_low", "wscale2"].note == "failed at ss_hot"
    assert cells["ring_f_low_wire2x", "wscale2"].note == "failed at ss_hot"
