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

# Ring clock ports: the pins that each one drives, and its net's capacitance from the parasitics
foreach port {clk_ptat clk_flat} {
  foreach pin [get_pins -of_objects [get_nets $port] -filter "direction==input"] {
    puts "ring port $port load [get_full_name $pin] [get_property [get_cells -of_objects $pin] ref_name]"
  }
  report_net -digits 4 $port
}

# Power by group, from the timer's own queries
# Port buffers are the buffers on a data port's net. Registers and latches go by the clock that
# reaches their clock pin, and the clock gates by name. An inverter or buffer chain goes with the
# register at its head. Every other cell goes with the group whose data pins its output reaches, or to
# other when it reaches none (clock tree buffers) or more than one. Each group prints the power table
# of its cells.
proc names {objects} {
  set result {}
  foreach object $objects {
    lappend result [get_full_name $object]
  }
  return $result
}

proc put {cells key} {
  global group_of
  foreach name [names $cells] {
    if {[dict exists $group_of $name] && [dict get $group_of $name] ne $key} {
      error "$name is in groups [dict get $group_of $name] and $key"
    }
    dict set group_of $name $key
  }
}

proc is_chain {cell} {
  return [regexp {^sg13g2_(inv|buf|dly)} [get_property $cell ref_name]]
}

# the cell that drives a pin's net, or nothing for a port or an undriven net
proc driver {pin} {
  set drivers [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction==output"]
  return [expr {[llength $drivers] == 1 ? [get_cells -of_objects $drivers] : {}}]
}

set power_groups {ptat flat ripple ring_slow clk ports other}
set register_clocks [dict create \
  ptat {clk_ptat} \
  flat {clk_flat} \
  ripple [get_clocks {ptat_stage_* window_stage_* timer_stage_*}] \
  ring_slow {window_high ptat_tick request_fall} \
  clk {clk stall_tick}]
set gate_cells [dict create ptat {ptat_gate.*} flat {flat_gate.*} clk {control_gate.* window_register.gate.* hold_register.gate.*}]
set group_of [dict create]

# A port's net carries the port's name.
set port_nets {}
foreach port [concat [get_ports {rst_n start window*}] [all_outputs]] {
  lappend port_nets [get_nets [get_name $port]]
}
put [get_cells -of_objects [get_pins -of_objects $port_nets] -filter "ref_name=~sg13g2_buf*"] ports

dict for {key clocks} $register_clocks {
  put [all_registers -cells -clock $clocks] $key
}
dict for {key pattern} $gate_cells {
  put [get_cells $pattern -filter "ref_name=~sg13g2_lgcp*"] $key
}
foreach name [names [all_registers -cells]] {
  if {![dict exists $group_of $name]} {
    error "register or latch $name is in no power group"
  }
}

foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if {[dict exists $group_of $name]} {
    continue
  }
  set reached {}
  if {[is_chain $cell]} {
    set head [driver [get_pins -of_objects $cell -filter "direction==input"]]
    set passed [list $name]
    while {[llength $head] && [is_chain $head] && [get_full_name $head] ni $passed} {
      lappend passed [get_full_name $head]
      set head [driver [get_pins -of_objects $head -filter "direction==input"]]
    }
    if {[llength $head] && [dict exists $group_of [get_full_name $head]]} {
      lappend reached [dict get $group_of [get_full_name $head]]
    }
  }
  set outputs [get_pins -of_objects $cell -filter "direction==output"]
  if {![llength $reached] && [llength $outputs]} {
    foreach load [get_fanout -from $outputs -endpoints_only -flat] {
      set load_name [get_full_name [get_cells -of_objects $load]]
      if {[get_property $load direction] eq "input" && [dict exists $group_of $load_name]} {
        lappend reached [dict get $group_of $load_name]
      }
    }
  }
  set reached [lsort -unique $reached]
  dict set group_of $name [expr {[llength $reached] == 1 ? [lindex $reached 0] : "other"}]
}

set members [dict create]
foreach cell [get_cells *] {
  dict lappend members [dict get $group_of [get_full_name $cell]] $cell
}
foreach key $power_groups {
  set cells [expr {[dict exists $members $key] ? [dict get $members $key] : {}}]
  puts "power group $key [llength $cells] cells"
  if {[llength $cells]} {
    report_power -instances $cells -digits 6
  }
}

# every instance, which the groups must cover once each
puts "power instances all [llength [get_cells *]] cells"
report_power -instances [get_cells *] -digits 6
