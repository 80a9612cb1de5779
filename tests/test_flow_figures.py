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


def run(capsys, timing, route_log="route_clean.log", drc_report="drc_clean.rpt", antennas="antennas_clean.log",
        deck="deck.spice", delay_corner="ss_n40C_1v60", registers="registers_two_bits.log",
        copy_ports="copy_two_bits.json"):
    status = figures.main([
        "--timing", *[case(name) for name in timing],
        "--delay-corner", delay_corner,
        "--sdc", case("constraints.sdc"),
        "--deck", case(deck),
        "--route-log", case(route_log),
        "--drc-report", case(drc_report),
        "--antennas", case(antennas),
        "--registers", case(registers),
        "--copy-ports", case(copy_ports),
    ])
    output = capsys.readouterr()
    lines = output.out.splitlines()
    return status, [line for line in lines if "=" in line], output.err


# Timing logs
def test_slow_corner():
    assert figures.corner_slacks(text("timing_slow.log")) == ("ss_n40C_1v60", 0.900, 0.646)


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


# Worst paths and output delays
def test_worst_setup_path_named():
    path = figures.worst_path(text("timing_slow.log"), "setup path", "hold path", 0.900, "setup report")
    assert path == ("cmp_en$_DFFE_PP0P_", "cmp_en")


def test_worst_hold_path_named():
    assert figures.worst_path(text("timing_fast.log"), "hold path", "analog outputs", 0.159, "hold report") == \
        ("sync[0]$_DFF_PP0_", "sync[1]$_DFF_PP0_")


def test_path_must_give_the_worst_slack():
    with pytest.raises(figures.ReportError, match="not the worst slack"):
        figures.worst_path(text("timing_path_disagrees.log"), "setup path", "hold path", 0.850, "setup report")


def test_analog_delays_read():
    delays = figures.analog_delays(text("timing_slow.log"))
    assert len(delays) == 18
    assert delays["cmp_en"] == 2.748
    assert delays["dac_n[7]"] == 2.134
    assert max(delays, key=delays.get) == "cmp_en"


def test_missing_analog_output_refused():
    with pytest.raises(figures.ReportError, match="17 outputs"):
        figures.analog_delays(text("timing_short_analog.log"))


def test_missing_analog_report_refused():
    with pytest.raises(figures.ReportError, match="analog output report"):
        figures.analog_delays(text("timing_no_analog.log"))


def test_deck_delay_in_ns():
    assert figures.deck_delay(text("deck.spice")) == pytest.approx(3.5)
    assert figures.deck_delay(text("deck_short_delay.spice")) == pytest.approx(0.1)


def test_deck_without_delay_refused():
    with pytest.raises(figures.ReportError, match="controller delay"):
        figures.deck_delay(text("deck_no_delay.spice"))


def test_sdc_budget_read():
    assert figures.output_budget(text("constraints.sdc")) == 3.0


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


# Registers and area
def test_area_read():
    assert figures.design_area(text("registers_two_bits.log")) == 412


def test_missing_area_refused():
    with pytest.raises(figures.ReportError, match="design area"):
        figures.design_area(text("registers_no_area.log"))


def test_copies_grouped_by_bit():
    groups = figures.copy_groups(figures.registers(text("registers_two_bits.log")))
    assert sorted(groups) == ["next[1]$_DFF_PP1_", "now[0]$_DFF_PP0_"]
    assert groups["now[0]$_DFF_PP0_"][1] == (3.0, 4.0)


def test_closest_copies_in_both_orders():
    for name in ("registers_two_bits.log", "registers_reordered.log"):
        bit, distance = figures.closest_copies(figures.copy_groups(figures.registers(text(name))))
        assert bit == "next[1]$_DFF_PP1_"
        assert distance == pytest.approx(1.0)


def test_merged_copy_refused():
    with pytest.raises(figures.ReportError, match="not one in each of 3"):
        figures.copy_groups(figures.registers(text("registers_merged.log")))


def test_cut_register_list_refused():
    with pytest.raises(figures.ReportError, match="cut short"):
        figures.registers(text("registers_cut.log"))


def test_garbled_register_line_refused():
    with pytest.raises(figures.ReportError, match="unreadable register line"):
        figures.registers(text("registers_garbled.log"))


def test_plain_registers_from_the_copy_port():
    assert figures.plain_registers(text("copy_two_bits.json")) == 2
    assert figures.plain_registers(text("copy_three_bits.json")) == 3


def test_copy_module_missing_refused():
    with pytest.raises(figures.ReportError, match="expected one copy module"):
        figures.plain_registers(text("copy_missing.json"))


def test_garbled_copy_ports_refused():
    with pytest.raises(figures.ReportError, match="can't be read"):
        figures.plain_registers(text("registers_two_bits.log"))


def test_register_count_must_match_the_rtl(capsys):
    status, figure_lines, error = run(capsys, ["timing_slow.log"], copy_ports="copy_three_bits.json")
    assert status == 1
    assert figure_lines == []
    assert "each copy holds 2 registers, but the RTL's copy has 3 bits" in error


# Printed figures
def test_figures_take_the_worst_corner(capsys):
    expected = ["setup_slack_ns = 0.900", "hold_slack_ns = 0.159", "violations = 0", "analog_delay_ns = 2.748",
                "cosim_delay_ns = 3.500", "cosim_delay_margin_ns = 0.500", "registers = 6", "plain_registers = 2",
                "area_um2 = 412", "copy_distance_um = 1.00"]
    for order in (["timing_slow.log", "timing_fast.log"], ["timing_fast.log", "timing_slow.log"]):
        status, figure_lines, _ = run(capsys, order)
        assert status == 0
        assert figure_lines == expected


def test_delays_from_the_named_corner(capsys):
    status, figure_lines, _ = run(capsys, ["timing_slow.log", "timing_fast.log"], delay_corner="ff_n40C_1v95")
    assert status == 0
    assert "analog_delay_ns = 1.748" in figure_lines
    assert "cosim_delay_margin_ns = 0.500" in figure_lines


def test_short_deck_delay_gives_negative_margin(capsys):
    status, figure_lines, _ = run(capsys, ["timing_slow.log"], deck="deck_short_delay.spice")
    assert status == 0
    assert "cosim_delay_margin_ns = -2.900" in figure_lines


def test_delay_corner_missing_prints_no_figure(capsys):
    status, figure_lines, error = run(capsys, ["timing_fast.log"])
    assert status == 1
    assert figure_lines == []
    assert "no timing log of ss_n40C_1v60" in error


def test_violations_add_up(capsys):
    status, figure_lines, _ = run(
        capsys, ["timing_slow.log"], route_log="route_dirty.log", drc_report="drc_dirty.rpt",
        antennas="antennas_dirty.log")
    assert status == 0
    assert "violations = 5" in figure_lines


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
