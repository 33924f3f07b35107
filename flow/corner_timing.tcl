# Timing of the routed block at one library, with the flow's own parasitics

read_liberty $::env(TSENSE_LIB)
read_db $::env(TSENSE_ODB)
read_spef $::env(TSENSE_SPEF)

set ::clock_tree_built 1
source $::env(TSENSE_SDC)
set_propagated_clock [all_clocks]

# An unclocked register drops its paths from every report below, so it stops the run.
foreach cell [get_cells * -filter "ref_name=~sg13g2_*df*"] {
  set pin [get_pins -of_objects $cell -filter "name==CLK"]
  if {![llength [get_property $pin clocks]]} {
    error "register [get_full_name $cell] has no clock"
  }
}

foreach clock {clk_ptat clk_flat clk} {
  puts "period $clock [get_property [get_clocks $clock] period]"
}
report_parasitic_annotation
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
