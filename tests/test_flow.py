"""Tests of the flow script's reading of its timing, route and antenna reports."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return run_flow.read_report(CASES / name)


# Timing, one corner
def test_slacks_of_one_corner():
    assert run_flow.parse_slacks(case("flow_timing_slow.rpt")) == (pytest.approx(48.56, abs=1e-9),
                                                                   pytest.approx(0.4414, abs=1e-9))
    assert run_flow.parse_slacks(case("flow_timing_fast.rpt")) == (pytest.approx(49.4025, abs=1e-9),
                                                                   pytest.approx(0.1856, abs=1e-9))


def test_violated_slacks_keep_their_sign():
    setup, hold = run_flow.parse_slacks(case("flow_timing_violated.rpt"))
    assert setup == pytest.approx(-50.5975, abs=1e-9)
    assert hold == pytest.approx(-0.5228, abs=1e-9)


# Worst over corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    files = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_fast.rpt"}
    setup, hold = run_flow.worst_slacks({corner: case(files[corner]) for corner in order})
    assert setup == pytest.approx(48.56, abs=1e-9)
    assert hold == pytest.approx(0.1856, abs=1e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_takes_the_violated_corner(order):
    files = {"slow": "flow_timing_slow.rpt", "fast": "flow_timing_violated.rpt"}
    setup, hold = run_flow.worst_slacks({corner: case(files[corner]) for corner in order})
    assert setup == pytest.approx(-50.5975, abs=1e-9)
    assert hold == pytest.approx(-0.5228, abs=1e-9)


# Timing reports that must fail
def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="missing report"):
        run_flow.read_report(tmp_path / "timing_slow.rpt")


def test_cut_report_fails():
    with pytest.raises(run_flow.FlowError, match="worst slack min"):
        run_flow.parse_slacks(case("flow_timing_cut.rpt"))


@pytest.mark.parametrize("line", ["worst slack min 0.4x14", "worst slack min nan",
                                  "worst slack min INF", "worst slack min 1e+30"])
def test_garbled_slack_fails(line):
    text = case("flow_timing_cut.rpt") + line + "\n"
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slacks(text)


def test_repeated_slack_fails():
    text = case("flow_timing_slow.rpt") + "worst slack max 12.0\n"
    with pytest.raises(run_flow.FlowError, match="more than one"):
        run_flow.parse_slacks(text)


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks({})


# Route violations
def test_route_violations_counted():
    assert run_flow.parse_route_drc(case("flow_route_drc.rpt"), case("flow_route.log")) == 17


def test_clean_route():
    assert run_flow.parse_route_drc(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_route_report_short_of_log_fails():
    report = "".join(case("flow_route_drc.rpt").splitlines(True)[:30])
    with pytest.raises(run_flow.FlowError, match="lists 10"):
        run_flow.parse_route_drc(report, case("flow_route.log"))


def test_route_log_without_count_fails():
    log = case("flow_route.log").replace("Number of violations", "Number of violation")
    with pytest.raises(run_flow.FlowError, match="final violation count"):
        run_flow.parse_route_drc(case("flow_route_drc.rpt"), log)


# Antennas
def test_antennas_counted():
    assert run_flow.parse_antennas(case("flow_antenna_clean.rpt")) == (0, 0)
    assert run_flow.parse_antennas(case("flow_antenna_violations.rpt")) == (2, 5)


def test_antenna_report_without_counts_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_antennas(case("flow_antenna_violations.rpt").splitlines()[0])
