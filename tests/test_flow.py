"""Report parsers of the routed conversion logic, on short reports kept in tests/cases."""

from pathlib import Path

import pytest

from tsense import flow_report
from tsense.flow_report import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# timing

def test_known_slacks_of_the_slow_corner():
    assert flow_report.worst_slacks(case("flow_timing_slow.rpt")) == {"setup": -0.573, "hold": 0.278}


@pytest.mark.parametrize("name", ["flow_timing_worst_first.rpt", "flow_timing_worst_last.rpt"])
def test_worst_group_wins_in_either_order(name):
    assert flow_report.worst_slacks(case(name)) == {"setup": -0.250, "hold": 0.100}


def test_a_group_name_with_a_space_counts():
    # OpenSTA names the clock-gating checks' group "gated clock"
    assert flow_report.worst_slacks(case("flow_timing_gated_group.rpt")) == {"setup": 1.211, "hold": 0.271}


def test_missing_hold_section_fails():
    text = case("flow_timing_worst_first.rpt")
    cut = text[:text.index("min_delay/hold")] + text[text.index("worst slack max"):]
    with pytest.raises(FlowError, match="min_delay/hold"):
        flow_report.worst_slacks(cut)


def test_missing_worst_slack_line_fails():
    text = case("flow_timing_slow.rpt").replace("worst slack min 0.278\n", "")
    with pytest.raises(FlowError, match="worst slack min"):
        flow_report.worst_slacks(text)


def test_garbled_slack_fails():
    text = case("flow_timing_slow.rpt").replace("8.189   -0.573", "8.189   -0.5x3")
    with pytest.raises(FlowError, match="unparsed path end"):
        flow_report.worst_slacks(text)


def test_group_against_worst_line_mismatch_fails():
    text = case("flow_timing_slow.rpt").replace("worst slack max -0.573", "worst slack max -0.900")
    with pytest.raises(FlowError, match="worst setup slack"):
        flow_report.worst_slacks(text)


def test_parasitic_coverage_is_read():
    assert flow_report.parasitic_coverage(case("flow_timing_slow.rpt")) == (0, 0)


def test_missing_parasitic_coverage_fails():
    text = case("flow_timing_slow.rpt").replace("Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(FlowError, match="no parasitic annotation"):
        flow_report.parasitic_coverage(text)


def test_clock_periods_are_read():
    assert flow_report.clock_periods(case("flow_timing_slow.rpt")) == {"clk_ptat": 7.5, "clk_flat": 7.5, "clk": 100.0}


def test_missing_clock_period_fails():
    text = case("flow_timing_slow.rpt").replace("period clk 100.0\n", "")
    with pytest.raises(FlowError, match="no period for clk"):
        flow_report.clock_periods(text)


# routing

def test_route_markers_are_counted():
    assert flow_report.route_violations(case("flow_route_drc_three.rpt")) == 3


def test_empty_route_report_has_no_marker():
    assert flow_report.route_violations("") == 0


def test_garbled_route_box_fails():
    text = case("flow_route_drc_three.rpt").replace("(87.2600, 35.8450)", "(87.26OO, 35.8450)")
    with pytest.raises(FlowError, match="unparsed box"):
        flow_report.route_violations(text)


def test_route_report_cut_inside_a_marker_fails():
    text = case("flow_route_drc_three.rpt").rsplit("\tbbox", 1)[0]
    with pytest.raises(FlowError, match="inside a marker"):
        flow_report.route_violations(text)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow_report.read_report(tmp_path / "5_route_drc.rpt")


# power

def test_known_total_power():
    assert flow_report.total_power_uw(case("flow_power_typical.rpt")) == pytest.approx(89.82928)


def test_annotation_counts():
    assert flow_report.activity_annotation(case("flow_power_typical.rpt")) == (1552, 0)


def test_missing_total_row_fails():
    text = "\n".join(line for line in case("flow_power_typical.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowError, match="no Total row"):
        flow_report.total_power_uw(text)


def test_garbled_total_power_fails():
    text = case("flow_power_typical.rpt").replace("8.982928e-05", "8.98292Be-05")
    with pytest.raises(FlowError, match="not a number"):
        flow_report.total_power_uw(text)


def test_missing_annotation_fails():
    text = case("flow_power_typical.rpt").replace("vcd          1552\n", "").replace("unannotated     0\n", "")
    with pytest.raises(FlowError, match="no activity annotation"):
        flow_report.activity_annotation(text)


def test_vcd_without_annotated_pins_fails():
    text = case("flow_power_typical.rpt").replace("vcd          1552\n", "")
    with pytest.raises(FlowError, match="from the VCD"):
        flow_report.activity_annotation(text)


# the head of the activity run's VCD, typed out here rather than kept as a waveform file
VCD_HEADER = """\
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module tsense_ctrl_check $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " rst_n $end
$var wire 1 # start $end
$var wire 16 $ window [15:0] $end
$var wire 1 % \\window_count[9] $end
$var wire 1 & \\window_count[8] $end
$var wire 1 ' \\window_count[7] $end
$var wire 1 ( \\window_count[6] $end
$var wire 1 ) \\window_count[5] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
$end
"""


def test_scope_of_the_dut():
    assert flow_report.vcd_scope(VCD_HEADER) == "tsense_ctrl_check/dut"


def test_vcd_without_the_dut_fails():
    text = VCD_HEADER.replace("module dut", "module ring")
    with pytest.raises(FlowError, match="no scope named dut"):
        flow_report.vcd_scope(text)
