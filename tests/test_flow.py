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


def test_no_timed_crossing():
    text = case("flow_timing_crossings.rpt")
    assert set(flow_report.timed_crossings(text).values()) == {0}
    flow_report.require_no_crossings(text, "slow")


def test_timed_crossing_fails_with_its_domains():
    with pytest.raises(FlowError, match=r"clk -> flat \(2\)"):
        flow_report.require_no_crossings(case("flow_timing_crossing_arm.rpt"), "slow")


@pytest.mark.parametrize("source, target", [("clk", "ptat"), ("flat", "ptat")])
def test_timed_crossing_is_found_first_or_last(source, target):
    text = case("flow_timing_crossings.rpt").replace(f"crossing {source} {target} 0", f"crossing {source} {target} 7")
    with pytest.raises(FlowError, match=rf"{source} -> {target} \(7\)"):
        flow_report.require_no_crossings(text, "slow")


def test_missing_crossing_count_fails():
    text = case("flow_timing_crossings.rpt").replace("crossing ptat flat 0\n", "")
    with pytest.raises(FlowError, match="ptat -> flat"):
        flow_report.timed_crossings(text)


def test_garbled_crossing_count_fails():
    text = case("flow_timing_crossings.rpt").replace("crossing flat clk 0", "crossing flat clk O")
    with pytest.raises(FlowError, match="not a count"):
        flow_report.timed_crossings(text)


def test_crossing_of_an_unknown_domain_fails():
    text = case("flow_timing_crossings.rpt").replace("crossing flat clk 0", "crossing flat clk_ptat 0")
    with pytest.raises(FlowError, match="unknown crossing"):
        flow_report.timed_crossings(text)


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


# power by group and the ring ports' loads, on a power pass cut down to one cell or two of each kind

GROUPS_CASE = "flow_power_groups.rpt"


def test_known_power_by_group():
    sums, cells = flow_report.group_power_uw(case(GROUPS_CASE))
    assert sums == pytest.approx({"ptat": 10.0, "flat": 15.0, "ripple": 7.0, "ring_slow": 0.25,
                                  "clk": 0.75, "ports": 1.3, "other": 0.51}, abs=1e-6)
    assert cells == {"ptat": 3, "flat": 6, "ripple": 4, "ring_slow": 2, "clk": 3, "ports": 5, "other": 4}


def test_instance_names_lose_their_escapes():
    text = case(GROUPS_CASE)
    powers = flow_report.instance_power(text[text.index("power instances all"):])
    assert powers["ptat_counter.count[0]$_DFF_PP0_"] == pytest.approx(6.8e-6)
    assert len(powers) == 27


def test_groups_short_of_the_total_fail():
    text = case(GROUPS_CASE).replace("3.481000e-05 100.0%", "3.581000e-05 100.0%")
    with pytest.raises(FlowError, match="add up to"):
        flow_report.group_power_uw(text)


def test_cell_in_no_group_fails():
    text = case(GROUPS_CASE)
    group = text[text.index("power group other"):text.index("power instances all")]
    cut = group.replace("power group other 4 cells", "power group other 3 cells")
    cut = "\n".join(line for line in cut.splitlines() if not line.endswith(" _316_")) + "\n"
    with pytest.raises(FlowError, match="no power group has _316_"):
        flow_report.group_power_uw(text.replace(group, cut))


def test_cell_in_two_groups_fails():
    text = case(GROUPS_CASE)
    row = next(line for line in text.splitlines() if line.endswith(" _316_"))
    text = text.replace("power group clk 3 cells", "power group clk 4 cells")
    text = text.replace(" 2.245500e-08 2.744500e-08 1.000000e-10 5.000000e-08 _315_\n",
                        f" 2.245500e-08 2.744500e-08 1.000000e-10 5.000000e-08 _315_\n{row}\n", 1)
    with pytest.raises(FlowError, match="_316_ is in power groups clk and other"):
        flow_report.group_power_uw(text)


def test_group_with_fewer_rows_than_cells_fails():
    text = case(GROUPS_CASE).replace("power group ports 5 cells", "power group ports 6 cells")
    with pytest.raises(FlowError, match="power group ports: 5 rows for 6 cells"):
        flow_report.group_power_uw(text)


def test_missing_group_fails():
    text = case(GROUPS_CASE).replace("power group ring_slow 2 cells", "power group ringslow 2 cells")
    with pytest.raises(FlowError, match="not \\['ptat'"):
        flow_report.group_power_uw(text)


@pytest.mark.parametrize("first, second", [("ptat", "flat"), ("ports", "other")])
def test_groups_out_of_order_fail(first, second):
    text = case(GROUPS_CASE)
    text = text.replace(f"power group {first} ", "power group SWAP ").replace(f"power group {second} ", f"power group {first} ")
    text = text.replace("power group SWAP ", f"power group {second} ")
    with pytest.raises(FlowError, match="gives the groups"):
        flow_report.group_power_uw(text)


def test_missing_table_of_all_instances_fails():
    text = case(GROUPS_CASE)
    with pytest.raises(FlowError, match="no single table of all instances"):
        flow_report.group_power_uw(text[:text.index("power instances all")])


def test_garbled_group_cell_count_fails():
    text = case(GROUPS_CASE).replace("power group clk 3 cells", "power group clk three cells")
    with pytest.raises(FlowError, match="not a cell count"):
        flow_report.group_power_uw(text)


def test_garbled_instance_power_fails():
    text = case(GROUPS_CASE).replace("6.800000e-06 ptat", "6.8OOOOOe-06 ptat")
    with pytest.raises(FlowError, match="not a number"):
        flow_report.group_power_uw(text)


def test_missing_instance_table_fails():
    text = case(GROUPS_CASE)
    with pytest.raises(FlowError, match="no instance table"):
        flow_report.instance_power(text[:text.index("     Internal")])


def test_ring_ports_drive_only_their_gates():
    assert flow_report.ring_port_loads(case(GROUPS_CASE)) == {
        "clk_ptat": "ptat_gate.kit_gate/CLK",
        "clk_flat": "flat_gate.kit_gate/CLK",
    }


def test_buffered_ring_port_fails():
    text = case(GROUPS_CASE).replace("ring port clk_ptat load ptat_gate.kit_gate/CLK sg13g2_lgcp_1",
                                     "ring port clk_ptat load input9/A sg13g2_buf_1")
    with pytest.raises(FlowError, match=r"clk_ptat drives input9/A \(sg13g2_buf_1\), not just"):
        flow_report.ring_port_loads(text)


def test_ring_port_into_other_logic_fails():
    text = case(GROUPS_CASE).replace("ring port clk_flat load flat_gate.kit_gate/CLK sg13g2_lgcp_1",
                                     "ring port clk_flat load flat_gate.kit_gate/CLK sg13g2_lgcp_1\n"
                                     "ring port clk_flat load _316_/A sg13g2_nor2_1")
    with pytest.raises(FlowError, match="clk_flat drives .*_316_/A"):
        flow_report.ring_port_loads(text)


def test_ring_port_without_load_line_fails():
    text = case(GROUPS_CASE).replace("ring port clk_flat load", "ring port of clk_flat load")
    with pytest.raises(FlowError, match="clk_flat drives nothing"):
        flow_report.ring_port_loads(text)


def test_ring_port_capacitance_takes_the_larger_figure():
    assert flow_report.net_capacitance_pf(case(GROUPS_CASE), "clk_flat") == pytest.approx({"wire": 0.0049, "total": 0.0107})
    assert flow_report.net_capacitance_pf(case(GROUPS_CASE), "clk_ptat") == pytest.approx({"wire": 0.0101, "total": 0.0159})


def test_missing_net_report_fails():
    text = case(GROUPS_CASE).replace("Net clk_ptat", "Net clk_p")
    with pytest.raises(FlowError, match="no report_net of clk_ptat"):
        flow_report.net_capacitance_pf(text, "clk_ptat")


def test_garbled_net_capacitance_fails():
    text = case(GROUPS_CASE).replace(" Wire capacitance: 0.0101", " Wire capacitance: O.0101")
    with pytest.raises(FlowError, match="not a number"):
        flow_report.net_capacitance_pf(text, "clk_ptat")


def test_net_report_without_total_fails():
    text = case(GROUPS_CASE).replace(" Total capacitance: 0.0085-0.0107", "")
    with pytest.raises(FlowError, match="no total capacitance"):
        flow_report.net_capacitance_pf(text, "clk_flat")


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
