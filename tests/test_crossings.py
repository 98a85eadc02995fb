import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

ROWS = {
    "fll_dz_hold_min": {"name": "fll_dz_hold_min", "figure": "fll.dz_hold_min_ps", "min": 350, "unit": "ps"},
    "fll_dz_hold_max": {"name": "fll_dz_hold_max", "figure": "fll.dz_hold_max_ps", "max": 1000, "unit": "ps"},
    "power": {"name": "power", "figure": "loop.power_mw", "max": 16, "corners": ["tt"]},
    "typical_only": {"name": "typical_only", "figure": "fll.bias_start_ok", "min": 1, "corners": ["tt"]},
}

VALUES = "row,where,value,unit,netlist\n{lines}"


def write_run(folder, bench, log, values, status=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.json").write_text(json.dumps(
        {"command": f"signoff sim signoff/jasfab.toml {bench}", "commit": "abc1234",
         "status": status, "wall_s": 1.0}))
    (folder / f"{bench}.log").write_text(log)
    if values is not None:
        spec = folder / bench / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        (spec / "values.csv").write_text(VALUES.format(lines=values))


def fll_log(low_word="met", high_word="met", low=365.0, high=946.0):
    return (f"fll ff_cold temp=125.0 vdd=0.665: dz_hold_min_ps={low}, dz_hold_max_ps={high}, cpu_s=200.5\n"
            f"row fll_dz_hold_min, {low_word} on the schematic: {low} ps (at least 350) at ff_cold temp=125.0 vdd=0.665\n"
            f"row fll_dz_hold_max, {high_word} on the schematic: {high} ps (at most 1000) at ff_cold temp=125.0 vdd=0.665\n"
            "Not a sign-off.\n")


def fll_values(low=365.0, high=946.0):
    where = "ff_cold temp=125.0 vdd=0.665"
    return f"fll_dz_hold_min,{where},{low},ps,schematic\nfll_dz_hold_max,{where},{high},ps,schematic\n"


def test_the_four_crossings():
    assert crossings.CROSSINGS == {
        "ss_cold": ("ss_hot", {"temp": -40}),
        "ff_hot_low": ("ff_cold", {"temp": 125, "vdd": 0.665}),
        "tt_passives_high": ("tt", {"rspread": 1.2, "cspread": 1.2}),
        "tt_passives_low": ("tt", {"rspread": 0.8, "cspread": 0.8}),
    }


def test_every_block_bench_is_run_and_no_loop():
    assert set(crossings.BENCHES) == {"ring", "taps", "sspd", "fll", "mmd", "outbuf"}


def test_command_sets_each_value_with_its_own_at():
    argv = crossings.command("ff_hot_low", "fll")
    assert argv[:4] == ["signoff", "sim", "signoff/jasfab.toml", "fll"]
    assert argv[argv.index("--corner") + 1] == "ff_cold"
    at = [argv[index + 1] for index, word in enumerate(argv) if word == "--at"]
    assert at == ["temp=125", "vdd=0.665"]
    assert argv[argv.index("--out") + 1] == "build/crossings/ff_hot_low/fll"


def test_rows_follow_their_corners():
    assert crossings.expected_rows(ROWS, "fll", "ff_cold") == ["fll_dz_hold_min", "fll_dz_hold_max"]
    assert "typical_only" in crossings.expected_rows(ROWS, "fll", "tt")
    assert crossings.expected_rows(ROWS, "ring", "tt") == []


def test_met_run_has_no_failure(tmp_path):
    write_run(tmp_path, "fll", fll_log(), fll_values())
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["failures"] == []
    assert [entry["values"] for entry in result["rows"]] == [[365.0], [946.0]]
    assert result["cpu_s"] == pytest.approx(200.5)
    assert crossings.failed_runs([result]) == []


@pytest.mark.parametrize("low_word, high_word, low, high", [
    ("missed", "met", 340.0, 946.0),
    ("met", "missed", 365.0, 1010.0),
])
def test_a_miss_on_either_side_fails(tmp_path, low_word, high_word, low, high):
    write_run(tmp_path, "fll", fll_log(low_word, high_word, low, high), fll_values(low, high))
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert crossings.failed_runs([result]) == [result]
    missed = [entry["row"] for entry in result["rows"] if entry["status"] == "missed"]
    assert missed == (["fll_dz_hold_min"] if low_word == "missed" else ["fll_dz_hold_max"])
    text = crossings.report([result], "a test")
    assert "Rows missed" in text
    assert missed[0] in text.split("Rows missed")[1]


def test_missing_verdict_fails(tmp_path):
    log = "\n".join(line for line in fll_log().splitlines() if "fll_dz_hold_max" not in line)
    write_run(tmp_path, "fll", log, fll_values())
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert any("fll_dz_hold_max: no verdict" in failure for failure in result["failures"])


def test_missing_value_fails(tmp_path):
    write_run(tmp_path, "fll", fll_log(), fll_values().splitlines()[0] + "\n")
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert any("fll_dz_hold_max" in failure and "no value" in failure for failure in result["failures"])


def test_garbled_values_line_fails(tmp_path):
    write_run(tmp_path, "fll", fll_log(), fll_values().replace("946.0", "9x46"))
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert any(failure.startswith("values:") for failure in result["failures"])
    with pytest.raises(ValueError):
        crossings.read_values(tmp_path / "fll" / "spec" / "values.csv")


def test_missing_values_file_fails(tmp_path):
    write_run(tmp_path, "fll", fll_log(), None)
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert any(failure.startswith("values:") for failure in result["failures"])


def test_no_figure_printed_fails(tmp_path):
    write_run(tmp_path, "fll", "Not a sign-off.\n", "", status=1)
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert "no figure printed" in result["failures"]
    assert "signoff sim ended with 1" in result["failures"]
    assert "cpu_s" not in result


def test_garbled_summary_fails():
    with pytest.raises(ValueError):
        crossings.summary_figures("fll tt: dz_hold_min_ps=365, dz_hold_max_ps=nan\n", "fll")
    with pytest.raises(ValueError):
        crossings.summary_figures("fll tt: dz_hold_min_ps=365, garbage\n", "fll")


def test_summary_figures_by_where():
    text = "ring tt: f_low_ghz=1.41, cpu_s=400\nring tt wscale=2.0: f_low_ghz=1.40, cpu_s=120\n"
    figures = crossings.summary_figures(text, "ring")
    assert figures == {"tt": {"f_low_ghz": 1.41, "cpu_s": 400.0},
                       "tt wscale=2.0": {"f_low_ghz": 1.40, "cpu_s": 120.0}}


def test_time_out_and_abort_fail(tmp_path):
    write_run(tmp_path, "fll", fll_log() + "doAnalyses: TRAN:  Timestep too small\n", fll_values(),
              status="timeout")
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert "signoff sim ended with timeout" in result["failures"]
    assert any("Timestep too small" in failure for failure in result["failures"])


def test_run_never_made_fails(tmp_path):
    result = crossings.read_run("ss_cold", "fll", ROWS, tmp_path)
    assert result["failures"] == ["not run"]
    assert "ss_cold\n     - fll\n     - not run" in crossings.report([result], "a test")
    assert crossings.failed_runs([result]) == [result]


def test_long_summary_is_read_from_the_run_folder(tmp_path):
    log = fll_log().replace(", cpu_s=200.5", " and 3 more")
    write_run(tmp_path, "fll", log, fll_values())
    run_folder = tmp_path / "fll" / "spec" / "fll" / "ff_cold_temp_125.0_vdd_0.665"
    run_folder.mkdir(parents=True)
    (run_folder / "command.log").write_text("bias_start_ok = 0\ncpu_s = 181.68\n")
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["failures"] == []
    assert result["cpu_s"] == pytest.approx(181.68)
    assert result["figures"]["ff_cold temp=125.0 vdd=0.665"]["dz_hold_max_ps"] == pytest.approx(946.0)


def test_exit_one_is_explained_only_by_a_miss(tmp_path):
    write_run(tmp_path, "fll", fll_log("missed", "met", 340.0), fll_values(340.0), status=1)
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["failures"] == []
    assert crossings.failed_runs([result]) == [result]
    assert "ran, row missed" in crossings.report([result], "a test")

    write_run(tmp_path, "fll", fll_log(), fll_values(), status=1)
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["failures"] == ["signoff sim ended with 1"]

    write_run(tmp_path, "fll", fll_log("missed", "met", 340.0), fll_values(340.0), status=2)
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["failures"] == ["signoff sim ended with 2"]


def test_cpu_from_the_bench_line_when_no_figure_has_it(tmp_path):
    log = fll_log().replace(", cpu_s=200.5", "")
    write_run(tmp_path, "fll", log, fll_values())
    run_folder = tmp_path / "fll" / "spec" / "fll" / "ff_cold_temp_125.0_vdd_0.665"
    run_folder.mkdir(parents=True)
    (run_folder / "command.log").write_text("cpu seconds of the bench and its ngspice runs: 236\n")
    result = crossings.read_run("ff_hot_low", "fll", ROWS, tmp_path)
    assert result["cpu_s"] == pytest.approx(236)
