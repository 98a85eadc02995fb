import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def corners(name):
    return flow.read_corner_slacks((CASES / name).read_text())


# corner report

def test_corner_report_in_ns_with_sign():
    slacks, unit = corners("flow_corners.rpt")
    assert unit == pytest.approx(1e-12)
    assert slacks["slow"]["setup"] == pytest.approx(-0.0125, rel=1e-6)
    assert slacks["slow"]["hold"] == pytest.approx(0.03125, rel=1e-6)
    assert slacks["fast"]["setup"] == pytest.approx(0.140, rel=1e-6)
    assert slacks["fast"]["hold"] == pytest.approx(0.00875, rel=1e-6)


@pytest.mark.parametrize("name, setup_corner, hold_corner", [
    ("flow_corners.rpt", "slow", "fast"),
    ("flow_corners_swapped.rpt", "fast", "slow"),
])
def test_worst_of_both_corners_in_either_order(name, setup_corner, hold_corner):
    slacks, _ = corners(name)
    (setup, setup_at), (hold, hold_at) = flow.worst_slacks(slacks)
    assert setup == pytest.approx(-0.0125, rel=1e-6)
    assert hold == pytest.approx(0.00875, rel=1e-6)
    assert (setup_at, hold_at) == (setup_corner, hold_corner)


def test_corner_report_in_ns_unit():
    slacks, _ = flow.read_corner_slacks("time_unit 1e-09\ncorner slow setup_ws 0.5\ncorner slow hold_ws 0.02\n"
                                        "corner fast setup_ws 1.5\ncorner fast hold_ws 0.01\n")
    assert slacks["slow"]["setup"] == pytest.approx(0.5)
    assert slacks["fast"]["hold"] == pytest.approx(0.01)


@pytest.mark.parametrize("name, message", [
    ("flow_corners_no_fast.rpt", "corners"),
    ("flow_corners_no_hold.rpt", "lacks setup or hold"),
    ("flow_corners_garbled.rpt", "not a number"),
])
def test_corner_report_faults_fail(name, message):
    with pytest.raises(flow.BenchError, match=message):
        corners(name)


def test_corner_report_untimed_corner_fails():
    text = (CASES / "flow_corners.rpt").read_text().replace("corner fast hold_ws 8.7500", "corner fast hold_ws 1e+30")
    with pytest.raises(flow.BenchError, match="no path was timed"):
        flow.read_corner_slacks(text)


def test_corner_report_without_unit_fails():
    text = (CASES / "flow_corners.rpt").read_text().split("\n", 1)[1]
    with pytest.raises(flow.BenchError, match="time unit"):
        flow.read_corner_slacks(text)


def test_corner_report_repeated_line_fails():
    text = (CASES / "flow_corners.rpt").read_text() + "corner fast hold_ws 9.0\n"
    with pytest.raises(flow.BenchError, match="twice"):
        flow.read_corner_slacks(text)


def test_corner_report_stray_line_fails():
    text = (CASES / "flow_corners.rpt").read_text() + "corner fast setup_tns -3.0\n"
    with pytest.raises(flow.BenchError, match="not understood"):
        flow.read_corner_slacks(text)


# final report against the corners

FINISH = {"finish__timing__setup__ws": -12.5, "finish__timing__hold__ws": 8.75}


def test_final_slacks_agree():
    flow.check_against_finish({"setup": -0.0125, "hold": 0.00875}, FINISH, 1e-12)


@pytest.mark.parametrize("change", [
    {"finish__timing__setup__ws": 12.5},
    {"finish__timing__setup__ws": -25.0},
    {"finish__timing__hold__ws": 17.5},
    {"finish__timing__hold__ws": None},
])
def test_final_slack_disagreeing_or_missing_fails(change):
    metrics = {key: value for key, value in {**FINISH, **change}.items() if value is not None}
    with pytest.raises(flow.BenchError):
        flow.check_against_finish({"setup": -0.0125, "hold": 0.00875}, metrics, 1e-12)


# routing

def test_route_violations_read():
    metrics = flow.read_json(CASES / "flow_route.json")
    assert flow.read_route_violations(metrics) == 7


@pytest.mark.parametrize("value", [None, "0", -1, 2.5, True])
def test_route_violations_unreadable_fail(value):
    metrics = {} if value is None else {"detailedroute__route__drc_errors": value}
    with pytest.raises(flow.BenchError):
        flow.read_route_violations(metrics)


# derate

def test_derate_from_written_sdc():
    assert flow.read_derate((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late", [(0.97, 1.05), (0.95, 1.03)])
def test_derate_is_the_smaller_side(early, late):
    text = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert flow.read_derate(text) == pytest.approx(3.0)


def test_derate_typed_short():
    text = "set_timing_derate -early 0.9950\nset_timing_derate -late 1.0050\n"
    assert flow.read_derate(text) == pytest.approx(0.5)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.O500\n",
    "set_timing_derate 1.0500\nset_timing_derate -early 0.9500\n",
])
def test_derate_missing_or_garbled_fails(text):
    with pytest.raises(flow.BenchError):
        flow.read_derate(text)
