import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import datasheet as ds  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "datasheet_limits.toml"
VALUES = CASES / "datasheet_values.csv"
PENDING = CASES / "datasheet_pending"


def judged(values=VALUES, pending=PENDING):
    rows, _ = ds.read_limits(LIMITS)
    found = ds.entries(rows, ds.read_values(values), ds.read_pending(pending))
    return {entry.row.name: entry for entry in found}


def swapped(tmp_path, names):
    """Copy of the values with tt and ss_hot exchanged for the rows named, lines in reverse."""
    lines = VALUES.read_text().splitlines()
    header, records = lines[0], [line.split(",") for line in lines[1:]]
    original = {(record[0], record[1].split()[0]): record[2] for record in records}
    for record in records:
        name, where = record[0], record[1].split()
        if name in names:
            other = "ss_hot" if where[0] == "tt" else "tt"
            record[2] = original[(name, other)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header] + [",".join(record) for record in reversed(records)]) + "\n")
    return path


def test_worst_of_min_row_in_both_orders(tmp_path):
    entry = judged()["ring_f_high"]
    assert (entry.worst, entry.values[entry.worst]) == ("ss_hot", 6.25)
    entry = judged(swapped(tmp_path, {"ring_f_high"}))["ring_f_high"]
    assert entry.values == {"tt": 6.25, "ss_hot": 8.2}
    assert (entry.worst, entry.values[entry.worst]) == ("tt", 6.25)
    assert entry.state == "met"


def test_worst_of_max_row_in_both_orders(tmp_path):
    entry = judged()["ring_f_low"]
    assert (entry.worst, entry.values[entry.worst]) == ("ss_hot", 2.31)
    entry = judged(swapped(tmp_path, {"ring_f_low"}))["ring_f_low"]
    assert (entry.worst, entry.values[entry.worst]) == ("tt", 2.31)


def test_two_sided_row_takes_the_nearer_limit(tmp_path):
    # 1.9 is 0.1 inside the max, 0.7 is 0.2 inside the min
    entry = judged()["loop_correction"]
    assert (entry.worst, entry.values[entry.worst]) == ("tt", 1.9)
    entry = judged(swapped(tmp_path, {"loop_correction"}))["loop_correction"]
    assert (entry.worst, entry.values[entry.worst]) == ("ss_hot", 1.9)
    assert entry.row.margin(2.1) == pytest.approx(-0.1)
    assert entry.row.margin(0.4) == pytest.approx(-0.1)


def test_missed_stretch_and_single_corner_rows():
    found = judged()
    assert found["ring_f_high_wire2x"].worst == "tt"
    assert found["ring_f_high_wire2x"].state == "missed"
    assert found["ref_spur_stretch"].state == "met (stretch)"
    assert found["ref_spur_stretch"].worst == "ss_hot"
    assert found["power"].values == {"tt": 1.095}


def test_row_not_built_comes_from_pending():
    entry = judged()["flow_setup"]
    assert entry.worst is None
    assert entry.state == "not built"


def test_row_with_other_pending_reason_has_no_figure(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("jasfab:spec:flow_setup  tool: the flow report has no slack line\n")
    assert judged(pending=pending)["flow_setup"].state == "no figure"


def test_row_missing_from_values_and_pending_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith("power,")))
    with pytest.raises(ds.DatasheetError, match="power"):
        judged(values)


def test_corner_missing_from_values_is_named(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith("ring_f_high_wire2x,ss_hot")))
    assert judged(values)["ring_f_high_wire2x"].state == "missed, no figure at ss_hot"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith("ring_f_high,ss_hot")))
    with pytest.raises(ds.DatasheetError, match="ring_f_high: no figure at ss_hot"):
        judged(values)


def test_garbled_value_fails():
    with pytest.raises(ds.DatasheetError, match="unreadable value"):
        ds.read_values(CASES / "datasheet_garbled.csv")


def test_missing_column_fails():
    with pytest.raises(ds.DatasheetError, match="no column unit"):
        ds.read_values(CASES / "datasheet_no_unit.csv")


def test_wrong_unit_or_condition_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text().replace("power,tt,1.095,mW", "power,tt,1.095,W"))
    with pytest.raises(ds.DatasheetError, match="unit"):
        judged(values)
    values.write_text(VALUES.read_text().replace("tt wscale=2.0", "tt"))
    with pytest.raises(ds.DatasheetError, match="run with"):
        judged(values)


def test_command_exits_non_zero_on_bad_input(tmp_path):
    output = tmp_path / "rows.rst"
    arguments = ["--run", "test run", "--limits", str(LIMITS), "--pending", str(PENDING), "--output", str(output)]
    assert ds.main([str(CASES / "datasheet_garbled.csv")] + arguments) == 1
    assert ds.main([str(CASES / "datasheet_no_unit.csv")] + arguments) == 1
    assert ds.main([str(tmp_path / "absent.csv")] + arguments) == 1
    assert not output.exists()


def test_table_names_its_command_and_worst(tmp_path):
    output = tmp_path / "rows.rst"
    assert ds.main([str(VALUES), "--run", "test run", "--limits", str(LIMITS), "--pending", str(PENDING),
                    "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. generated by benches/datasheet.py ")
    assert '--run "test run"' in text.splitlines()[0]
    block = text[text.index("* - ring_f_high_wire2x"):].split("* - ", 2)[1]
    assert "- 4.9\n" in block and "- tt, wscale 2\n" in block and "- ring bench, schematic\n" in block
