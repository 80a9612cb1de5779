"""Tests of the flow figure parser on report excerpts"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def run(capsys, timing, route_log="route_clean.log", drc_report="drc_clean.rpt", antennas="antennas_clean.log"):
    status = figures.main([
        "--timing", *[case(name) for name in timing],
        "--route-log", case(route_log),
        "--drc-report", case(drc_report),
        "--antennas", case(antennas),
    ])
    output = capsys.readouterr()
    lines = output.out.splitlines()
    return status, [line for line in lines if "=" in line], output.err


# Timing logs
def test_slow_corner():
    assert figures.corner_slacks(text("timing_slow.log")) == ("slow", 1.151, 0.595)


def test_negative_slack_is_kept():
    assert figures.corner_slacks(text("timing_violated.log")) == ("slow", -0.412, 0.087)


def test_unconstrained_endpoints_refused():
    with pytest.raises(figures.ReportError, match="constraints incomplete"):
        figures.corner_slacks(text("timing_unconstrained.log"))


def test_missing_hold_slack_refused():
    with pytest.raises(figures.ReportError, match="hold slack"):
        figures.corner_slacks(text("timing_truncated.log"))


def test_infinite_slack_refused():
    with pytest.raises(figures.ReportError, match="not finite"):
        figures.corner_slacks(text("timing_no_clock.log"))


# Routing and antennas
def test_clean_route():
    assert figures.route_violations(text("route_clean.log"), text("drc_clean.rpt")) == 0


def test_last_iteration_counts():
    assert figures.route_violations(text("route_dirty.log"), text("drc_dirty.rpt")) == 3


def test_report_must_agree_with_log():
    with pytest.raises(figures.ReportError, match="lists 3"):
        figures.route_violations(text("route_clean.log"), text("drc_dirty.rpt"))


def test_garbled_drc_report_refused():
    with pytest.raises(figures.ReportError, match="can be read"):
        figures.route_violations(text("route_clean.log"), text("drc_garbled.rpt"))


def test_route_log_without_count_refused():
    with pytest.raises(figures.ReportError, match="final violation count"):
        figures.route_violations(text("route_no_count.log"), text("drc_clean.rpt"))


def test_antenna_nets_counted():
    assert figures.antenna_violations(text("antennas_clean.log")) == 0
    assert figures.antenna_violations(text("antennas_dirty.log")) == 2


def test_cut_antenna_report_refused():
    with pytest.raises(figures.ReportError, match="antenna net count"):
        figures.antenna_violations(text("antennas_cut.log"))


# Printed figures
def test_figures_take_the_worst_corner(capsys):
    status, figure_lines, _ = run(capsys, ["timing_slow.log", "timing_fast.log"])
    assert status == 0
    assert figure_lines == ["setup_slack_ns = 1.151", "hold_slack_ns = 0.159", "violations = 0"]


def test_violations_add_up(capsys):
    status, figure_lines, _ = run(
        capsys, ["timing_slow.log"], route_log="route_dirty.log", drc_report="drc_dirty.rpt",
        antennas="antennas_dirty.log")
    assert status == 0
    assert figure_lines[-1] == "violations = 5"


def test_refused_report_prints_no_figure(capsys):
    status, figure_lines, error = run(capsys, ["timing_slow.log", "timing_truncated.log"])
    assert status == 1
    assert figure_lines == []
    assert "hold slack" in error


def test_missing_file_prints_no_figure(capsys):
    status, figure_lines, error = run(capsys, ["timing_slow.log"], antennas="antennas_absent.log")
    assert status == 1
    assert figure_lines == []
    assert "can't read" in error
