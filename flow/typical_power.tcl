# Power of the routed block at the typical library, with switching activity from the RTL testbench

read_liberty $::env(TSENSE_LIB)
read_db $::env(TSENSE_ODB)
read_spef $::env(TSENSE_SPEF)

set ::clock_tree_built 1
source $::env(TSENSE_SDC)

# clocks at their typical rates
foreach {clock variable} {clk_ptat TSENSE_PTAT_MHZ clk_flat TSENSE_FLAT_MHZ clk TSENSE_CLK_MHZ} {
  create_clock -name $clock -period [expr {1000.0 / $::env($variable)}] [get_ports $clock]
}
set_propagated_clock [all_clocks]
foreach clock {clk_ptat clk_flat clk} {
  puts "period $clock [get_property [get_clocks $clock] period]"
}

report_parasitic_annotation
read_vcd -scope $::env(TSENSE_SCOPE) $::env(TSENSE_VCD)
report_activity_annotation
report_power -digits 6

# every instance, for the power by group
report_power -instances [get_cells *] -digits 6
