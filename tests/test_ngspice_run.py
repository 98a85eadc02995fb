import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ngspice_run  # noqa: E402
import waveforms as wf  # noqa: E402

RC_DECK = """rc step
v1 in 0 pulse(0 1 0.1n 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 1p
.option method=trap
.tran 1p 4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.dat v(in) v(out)
.endc
.end
"""


def write_deck(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_rc_deck_runs_and_gives_time_constant(tmp_path):
    deck = write_deck(tmp_path, "rc.sp", RC_DECK)
    text = ngspice_run.run(deck, tmp_path / "rc.log")
    assert "rc step" in text

    data = wf.read_wrdata(tmp_path / "rc.dat", ["v(in)", "v(out)"])
    rise = wf.crossings(data["time"], data["v(out)"], 1 - np.exp(-1), "rise")
    assert rise[0] - 0.1e-9 == pytest.approx(1e-9, rel=0.01, abs=0)


def test_syntax_error_raises(tmp_path):
    deck = write_deck(tmp_path, "bad.sp", RC_DECK.replace("r1 in out 1k", "r1 in out"))
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.run(deck, tmp_path / "bad.log")


def test_error_with_exit_code_zero_raises(tmp_path):
    # ngspice exits 0 when a .control command fails after the run
    deck = write_deck(tmp_path, "ctl.sp", RC_DECK.replace("run\n", "run\nlet y = v(nosuch)\n"))
    with pytest.raises(ngspice_run.SimulationError, match="nosuch"):
        ngspice_run.run(deck, tmp_path / "ctl.log")


def test_failed_measure_raises(tmp_path):
    deck = write_deck(tmp_path, "meas.sp", RC_DECK.replace(
        ".control", ".meas tran never when v(out)=5\n.control"))
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.run(deck, tmp_path / "meas.log")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.run(tmp_path / "none.sp", tmp_path / "none.log")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "tran simulation(s) aborted",
    "Warning: singular matrix:  check node out",
    "ERROR: no such vector",
    "  Error: measure  tx  when(WHEN) : out of interval",
])
def test_log_problems_found(line):
    assert ngspice_run.log_problems("No. of Data Rows : 10\n" + line + "\n") == [line.strip()]


def test_log_problems_clean_log():
    clean = "Circuit: rc step\nNo. of Data Rows : 4029\nmeasured errors = 0\n"
    assert ngspice_run.log_problems(clean) == []
