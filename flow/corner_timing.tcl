# Timing of the routed block at one library, with the flow's own parasitics

read_liberty $::env(TSENSE_LIB)
read_db $::env(TSENSE_ODB)
read_spef $::env(TSENSE_SPEF)

set ::clock_tree_built 1
source $::env(TSENSE_SDC)
set_propagated_clock [all_clocks]

# An unclocked register or clock gate drops its paths from every report below, so it stops the run.
foreach {type pin_name} {sg13g2_*df* CLK sg13g2_lgcp* CLK sg13g2_dll* GATE_N sg13g2_dlh* GATE} {
  foreach cell [get_cells * -filter "ref_name=~$type"] {
    set pin [get_pins -of_objects $cell -filter "name==$pin_name"]
    if {![llength [get_property $pin clocks]]} {
      error "[get_full_name $cell] has no clock"
    }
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

# Timed path ends between the domains, after the declared crossings. Each count must be 0, and
# any path end that is left is listed.
set domains [list clk $clk_clocks ptat $ptat_clocks flat $flat_clocks]
foreach {from from_clocks} $domains {
  foreach {to to_clocks} $domains {
    if {$from eq $to} {
      continue
    }
    set ends [find_timing_paths -from [get_clocks $from_clocks] -to [get_clocks $to_clocks] \
      -path_delay min_max -group_path_count 1000 -endpoint_path_count 1]
    puts "crossing $from $to [llength $ends]"
    if {[llength $ends]} {
      report_checks -from [get_clocks $from_clocks] -to [get_clocks $to_clocks] -path_delay min_max \
        -group_path_count 20 -format end -digits 3
    }
  }
}
