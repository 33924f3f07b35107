current_design tsense_ctrl

# system clock
create_clock -name clk -period 100 [get_ports clk]
set clk_clocks {clk}

# register lookup
proc register {pattern} {
  set cells [get_cells -quiet $pattern -filter "ref_name=~sg13g2_*df*"]
  if {[llength $cells] != 1} {
    error "$pattern matches [llength $cells] registers"
  }
  return $cells
}

proc register_pin {pattern pin} {
  return [get_pins -of_objects [register $pattern] -filter "name==$pin"]
}

# register clock pins that a register output reaches through buffers and inverters
proc clock_sinks {pattern} {
  set sinks {}
  set outputs [list [register_pin $pattern Q]]
  while {[llength $outputs]} {
    set outputs [lassign $outputs output]
    foreach load [get_pins -quiet -of_objects [get_nets -of_objects $output] -filter "direction==input"] {
      set cell [get_cells -of_objects $load]
      set type [get_property $cell ref_name]
      if {[string match sg13g2_*df* $type] && [get_property $load name] eq "CLK"} {
        lappend sinks $load
      } elseif {[string match sg13g2_inv_* $type] || [string match sg13g2_buf_* $type]} {
        lappend outputs [get_pins -of_objects $cell -filter "direction==output"]
      }
    }
  }
  if {![llength $sinks]} {
    error "$pattern clocks no register"
  }
  return $sinks
}

# OpenSTA hangs on a generated clock whose source is a register pin unless the master is named.
proc ripple_clocks {counter name master width} {
  set clocks {}
  for {set stage 1} {$stage < $width} {incr stage} {
    set source [register_pin "${counter}.count\[[expr {$stage - 1}]\]*" CLK]
    set sink [register_pin "${counter}.count\[$stage\]*" CLK]
    create_generated_clock -name ${name}_$stage -source $source -master_clock $master \
      -divide_by 2 $sink
    set master ${name}_$stage
    lappend clocks $master
  }
  return $clocks
}

# Clocks from register outputs
# Every later stage of a ripple counter is clocked by the inverted output of the stage before, and
# a few registers are clocked by a data edge. Each such clock is declared on the clock pins that it
# reaches, with the driving register's clock pin as source, so the inverter in between stays a data
# cell (it also feeds the driving stage's toggle input). The tree builder would buffer these
# one-sink nets and stops with CTS-0114 where two of them share a net, so they are declared only
# once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # Ring clocks. They are declared only after the tree is built as well, because each reaches a
  # handful of registers that the port can drive directly, and a tree's buffers at the ring rate
  # took about 9 uW.
  create_clock -name clk_ptat -period 7.5 [get_ports clk_ptat]
  create_clock -name clk_flat -period 7.5 [get_ports clk_flat]
  set ptat_clocks {clk_ptat}
  set flat_clocks {clk_flat}

  lappend ptat_clocks {*}[ripple_clocks ptat_counter ptat_stage clk_ptat 17]
  lappend flat_clocks {*}[ripple_clocks window_counter window_stage clk_flat 16]

  # The window-end registers sample the upper count bits on the falling edge of window_count[0],
  # like the second window stage.
  set stage_sink [register_pin {window_counter.count[1]*} CLK]
  set end_sinks [lsearch -all -inline -not [clock_sinks {window_counter.count[0]*}] $stage_sink]
  create_generated_clock -name window_end -master_clock clk_flat -divide_by 2 \
    -source [register_pin {window_counter.count[0]*} CLK] $end_sinks
  lappend flat_clocks window_end
  lappend clk_clocks {*}[ripple_clocks timer_counter timer_stage clk 17]

  # ack_late samples on the falling edge of window_count[3], like the fifth window stage.
  set stage_sink [register_pin {window_counter.count[4]*} CLK]
  set ack_sinks [lsearch -all -inline -not [clock_sinks {window_counter.count[3]*}] $stage_sink]
  create_generated_clock -name window_ack -master_clock window_stage_3 -divide_by 2 \
    -source [register_pin {window_counter.count[3]*} CLK] $ack_sinks
  lappend flat_clocks window_ack

  # The registers clocked by request or by ptat_enable change at most once a conversion, on a
  # ring edge, so a divide-by-1 clock times their outputs from that edge.
  create_generated_clock -name request_edge -master_clock clk_flat -divide_by 1 \
    -source [register_pin {request$*} CLK] [clock_sinks {request$*}]
  lappend flat_clocks request_edge
  create_generated_clock -name ptat_stop -master_clock clk_ptat -divide_by 1 \
    -source [register_pin {ptat_enable*} CLK] [clock_sinks {ptat_enable*}]
  lappend ptat_clocks ptat_stop

  # ack_late takes ack_flat on the window_ack edge that the same flat edge started, about four
  # ripple stages after ack_flat moved, so the setup check is against that flat edge.
  set_multicycle_path 0 -setup -start -from [register {ack_flat*}] \
    -to [register_pin {ack_late*} D]
}

# The three domains meet only at synchronisers and at counts that are read once their domain has
# stopped.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_clock_groups -name ring_domains -asynchronous \
    -group $ptat_clocks -group $flat_clocks -group $clk_clocks
}


# The timer's ripple stages hold still while ring_clear is released, because arm is low from the
# cycle before the release to the cycle after it. Their removal checks race no clock edge.
set timer_resets {}
for {set stage 1} {$stage < 17} {incr stage} {
  lappend timer_resets [register_pin "timer_counter.count\[$stage\]*" RESET_B]
}
set_false_path -hold -from [register {ring_clear*}] -to $timer_resets

# margins
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set clock_ports [get_ports {clk clk_ptat clk_flat}]
set data_inputs [get_ports {rst_n start window*}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $clock_ports $data_inputs]
set_input_delay 20 -clock clk $data_inputs
set_output_delay 20 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
