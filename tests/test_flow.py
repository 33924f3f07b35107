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


# power by group, on a routed netlist cut down to one cell or two of each kind

NETLIST = """\
module tsense_ctrl (busy,
    clk,
    clk_flat,
    clk_ptat,
    code,
    window);
 output busy;
 input clk;
 input clk_flat;
 input clk_ptat;
 output [1:0] code;
 input [1:0] window;

 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _020_;
 wire clknet_0_clk;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire request;
 wire \\flat_gate.gated ;
 wire \\ptat_counter.clock ;
 wire \\window_count[0] ;
 wire \\window_count[1] ;

 sg13g2_tiehi \\busy$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_lgcp_1 \\flat_gate.kit_gate  (.GATE(net6),
    .CLK(clk_flat),
    .GCLK(\\flat_gate.gated ));
 sg13g2_dfrbpq_1 \\window_counter.count[0]$_DFF_PP0_  (.D(_010_),
    .RESET_B(_020_),
    .Q(\\window_count[0] ),
    .CLK(\\flat_gate.gated ));
 sg13g2_inv_1 _310_ (.Y(_010_),
    .A(\\window_count[0] ));
 sg13g2_dfrbpq_1 \\window_counter.count[1]$_DFF_NP0_  (.D(_011_),
    .RESET_B(_020_),
    .Q(\\window_count[1] ),
    .CLK(_010_));
 sg13g2_inv_1 _311_ (.Y(_011_),
    .A(\\window_count[1] ));
 sg13g2_dfrbpq_1 \\request$_DFF_PP0_  (.D(_012_),
    .RESET_B(_020_),
    .Q(request),
    .CLK(\\flat_gate.gated ));
 sg13g2_nor2_1 _312_ (.Y(_012_),
    .A(\\window_count[1] ),
    .B(_016_));
 sg13g2_inv_1 _318_ (.Y(_018_),
    .A(request));
 sg13g2_tiehi \\finished$_DFF_NP0__2  (.L_HI(net8));
 sg13g2_dfrbpq_1 \\finished$_DFF_NP0_  (.D(net8),
    .RESET_B(_020_),
    .Q(net7),
    .CLK(_018_));
 sg13g2_lgcp_1 \\ptat_gate.kit_gate  (.GATE(request),
    .CLK(clk_ptat),
    .GCLK(\\ptat_counter.clock ));
 sg13g2_dfrbpq_1 \\ptat_counter.count[0]$_DFF_PP0_  (.D(_013_),
    .RESET_B(_020_),
    .Q(net5),
    .CLK(\\ptat_counter.clock ));
 sg13g2_inv_1 _313_ (.Y(_013_),
    .A(net5));
 sg13g2_dfrbpq_1 \\ptat_counter.count[1]$_DFF_NP0_  (.D(_017_),
    .RESET_B(_020_),
    .Q(net4),
    .CLK(_013_));
 sg13g2_inv_1 _317_ (.Y(_017_),
    .A(net4));
 sg13g2_buf_1 output3 (.A(net5),
    .X(code[0]));
 sg13g2_buf_1 output4 (.A(net4),
    .X(code[1]));
 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \\busy$_DFF_PN0_  (.D(_014_),
    .RESET_B(net1),
    .Q(net6),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output5 (.A(net6),
    .X(busy));
 sg13g2_inv_1 _314_ (.Y(_020_),
    .A(net6));
 sg13g2_buf_1 input1 (.A(window[0]),
    .X(net2));
 sg13g2_buf_1 input2 (.A(window[1]),
    .X(net3));
 sg13g2_nor2_1 _316_ (.Y(_016_),
    .A(net2),
    .B(net3));
 sg13g2_nand2_1 _315_ (.Y(_014_),
    .A(_016_),
    .B(net6));
endmodule
"""

REGISTERS = {
    "ptat_gate.kit_gate": "ptat",
    "ptat_counter.count[0]": "ptat",
    "flat_gate.kit_gate": "flat",
    "window_counter.count[0]": "flat",
    "request": "flat",
    "window_counter.count[1]": "ripple",
    "ptat_counter.count[1]": "ripple",
    "finished": "ring_slow",
    "busy": "clk",
}


def groups_of(netlist=NETLIST, registers=REGISTERS):
    ports, instances = flow_report.netlist_instances(netlist)
    return flow_report.power_groups(ports, instances, registers)


def test_netlist_is_read():
    ports, instances = flow_report.netlist_instances(NETLIST)
    assert ports == {"busy": "output", "clk": "input", "clk_flat": "input", "clk_ptat": "input",
                     "code": "output", "window": "input"}
    assert len(instances) == 26
    assert instances["flat_gate.kit_gate"] == ("sg13g2_lgcp_1", {"GATE": "net6", "CLK": "clk_flat",
                                                                 "GCLK": "flat_gate.gated"})
    assert instances["window_counter.count[1]$_DFF_NP0_"][1]["Q"] == "window_count[1]"


def test_gate_cell_drives_its_gated_clock():
    loads = flow_report.net_loads(flow_report.netlist_instances(NETLIST)[1])
    assert loads["flat_gate.gated"] == [("window_counter.count[0]$_DFF_PP0_", "sg13g2_dfrbpq_1", "CLK"),
                                        ("request$_DFF_PP0_", "sg13g2_dfrbpq_1", "CLK")]
    assert ("flat_gate.kit_gate", "sg13g2_lgcp_1", "CLK") in loads["clk_flat"]


def test_open_pin_is_left_out():
    text = NETLIST.replace(".X(code[1])", ".X()")
    assert flow_report.netlist_instances(text)[1]["output4"] == ("sg13g2_buf_1", {"A": "net4"})


def test_cut_netlist_fails():
    with pytest.raises(FlowError, match="ends inside its module"):
        flow_report.netlist_instances(NETLIST[:NETLIST.index("sg13g2_nand2_1")] + "sg13g2_nand2_1 _315_ (.Y(_014_),")


def test_garbled_netlist_fails():
    with pytest.raises(FlowError, match="'\\(' expected"):
        flow_report.netlist_instances(NETLIST.replace("_316_ (.Y(_016_)", "_316_ .Y(_016_)"))


def test_netlist_without_module_fails():
    with pytest.raises(FlowError, match="no module"):
        flow_report.netlist_instances("")


def test_ring_ports_drive_only_their_gates():
    assert flow_report.ring_port_loads(flow_report.netlist_instances(NETLIST)[1]) == {
        "clk_ptat": ["ptat_gate.kit_gate/CLK"],
        "clk_flat": ["flat_gate.kit_gate/CLK"],
    }


def test_buffered_ring_port_fails():
    text = NETLIST.replace(".CLK(clk_ptat)", ".CLK(net9)")
    text = text.replace("endmodule", " sg13g2_buf_1 input9 (.A(clk_ptat),\n    .X(net9));\nendmodule")
    with pytest.raises(FlowError, match=r"clk_ptat drives input9/A \(sg13g2_buf_1\), not just"):
        flow_report.ring_port_loads(flow_report.netlist_instances(text)[1])


def test_ring_port_into_other_logic_fails():
    text = NETLIST.replace("_316_ (.Y(_016_),\n    .A(net2)", "_316_ (.Y(_016_),\n    .A(clk_flat)")
    with pytest.raises(FlowError, match="clk_flat drives .*_316_/A"):
        flow_report.ring_port_loads(flow_report.netlist_instances(text)[1])


def test_group_of_each_kind_of_cell():
    groups = groups_of()
    assert {name: groups[name] for name in ("_310_", "_311_", "_312_", "_313_", "_314_", "_315_", "_316_",
                                            "_318_", "output3", "input1", "clkbuf_0_clk",
                                            "finished$_DFF_NP0__2")} == {
        "_310_": "flat", "_311_": "ripple", "_312_": "flat", "_313_": "ptat", "_314_": "clk", "_315_": "clk",
        "_316_": "other", "_318_": "flat", "output3": "ports",
        "input1": "ports", "clkbuf_0_clk": "other", "finished$_DFF_NP0__2": "other",
    }


def test_known_power_by_group():
    text = case("flow_power_groups.rpt")
    total = flow_report.total_power_uw(text)
    assert total == pytest.approx(34.81)
    by_group = flow_report.group_power_uw(groups_of(), flow_report.instance_power(text), total)
    assert by_group == pytest.approx({"ptat": 10.0, "flat": 15.0, "ripple": 7.0, "ring_slow": 0.25,
                                      "clk": 0.75, "ports": 1.3, "other": 0.51}, abs=1e-6)


def test_instance_names_lose_their_escapes():
    powers = flow_report.instance_power(case("flow_power_groups.rpt"))
    assert powers["ptat_counter.count[0]$_DFF_PP0_"] == pytest.approx(6.8e-6)
    assert len(powers) == 27


def test_groups_short_of_the_total_fail():
    text = case("flow_power_groups.rpt").replace("3.481000e-05 100.0%", "3.581000e-05 100.0%")
    with pytest.raises(FlowError, match="add up to"):
        flow_report.group_power_uw(groups_of(), flow_report.instance_power(text), flow_report.total_power_uw(text))


def test_missing_instance_row_fails():
    text = "\n".join(line for line in case("flow_power_groups.rpt").splitlines() if not line.endswith(" _316_"))
    with pytest.raises(FlowError, match="no row for _316_"):
        flow_report.group_power_uw(groups_of(), flow_report.instance_power(text), 34.81)


def test_power_of_a_cell_outside_the_netlist_fails():
    text = case("flow_power_groups.rpt").replace("0.000000e+00 FILLER_0_0", "1.000000e-07 FILLER_0_0")
    with pytest.raises(FlowError, match="FILLER_0_0"):
        flow_report.group_power_uw(groups_of(), flow_report.instance_power(text), 34.81)


def test_garbled_instance_power_fails():
    text = case("flow_power_groups.rpt").replace("6.800000e-06 ptat", "6.8OOOOOe-06 ptat")
    with pytest.raises(FlowError, match="not a number"):
        flow_report.instance_power(text)


def test_missing_instance_table_fails():
    text = case("flow_power_groups.rpt")
    with pytest.raises(FlowError, match="no instance table"):
        flow_report.instance_power(text[:text.index("     Internal")])


def test_register_in_no_group_fails():
    with pytest.raises(FlowError, match="busy.* is in no power group"):
        groups_of(registers={name: group for name, group in REGISTERS.items() if name != "busy"})


def test_missing_register_fails():
    with pytest.raises(FlowError, match="no register alive"):
        groups_of(registers={**REGISTERS, "alive": "clk"})


def test_design_register_table():
    counts = {}
    for group in flow_report.REGISTER_GROUPS.values():
        counts[group] = counts.get(group, 0) + 1
    assert counts == {"ptat": 2, "flat": 3, "ripple": 48, "ring_slow": 5, "clk": 16}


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
