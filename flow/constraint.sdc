current_design tsense_ctrl

# register and clock gate lookup
# the flip-flops that a pattern names, which must number width
proc registers {pattern width} {
  set cells [get_cells -quiet $pattern -filter "ref_name=~sg13g2_*df*"]
  if {[llength $cells] != $width} {
    error "$pattern matches [llength $cells] registers, not $width"
  }
  return $cells
}

proc register {pattern} {
  return [registers $pattern 1]
}

proc register_pin {pattern pin} {
  return [get_pins -of_objects [register $pattern] -filter "name==$pin"]
}

proc gate_pin {pattern pin} {
  set cells [get_cells -quiet $pattern -filter "ref_name=~sg13g2_lgcp*"]
  if {[llength $cells] != 1} {
    error "$pattern matches [llength $cells] clock gates"
  }
  return [get_pins -of_objects $cells -filter "name==$pin"]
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

# Registers that share a ripple stage's clock. They are clocked by the falling edge of one count bit
# like the next stage, so they get a divide-by-2 clock of their own on the pins that the bit reaches.
proc stage_clock {name counter stage master} {
  set next [register_pin "${counter}.count\[[expr {$stage + 1}]\]*" CLK]
  set sinks [lsearch -all -inline -not [clock_sinks "${counter}.count\[$stage\]*"] $next]
  if {![llength $sinks]} {
    error "${counter}.count\[$stage\] clocks only the next stage"
  }
  create_generated_clock -name $name -master_clock $master -divide_by 2 \
    -source [register_pin "${counter}.count\[$stage\]*" CLK] $sinks
  return $name
}

# Clocks from register outputs
# Every later stage of a ripple counter is clocked by the inverted output of the stage before, and
# a few registers are clocked by a count bit or by the request's fall. Each such clock is declared on
# the clock pins that it reaches, with the driving register's clock pin as source, so the inverter in
# between stays a data cell (it also feeds the driving stage's toggle input). The tree builder would
# buffer these one-sink nets and stops with CTS-0114 where two of them share a net, so they are
# declared only once the tree is built.
set late_clocks [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

if {$late_clocks} {
  # System clock. It is declared late too, because clk drives only the control gate, the synchroniser
  # and the timer's first stage, and the control gate the sequencer's registers and the gates of the
  # window and hold registers, which need no tree at 10 MHz.
  create_clock -name clk -period 100 [get_ports clk]
  set clk_clocks {clk}

  # Ring clocks. Each port drives just its gate cell, and a tree's buffers would run at the ring rate.
  create_clock -name clk_ptat -period 7.5 [get_ports clk_ptat]
  create_clock -name clk_flat -period 7.5 [get_ports clk_flat]
  set ptat_clocks {clk_ptat}
  set flat_clocks {clk_flat}

  lappend ptat_clocks {*}[ripple_clocks ptat_counter ptat_stage clk_ptat 17]
  lappend flat_clocks {*}[ripple_clocks window_counter window_stage clk_flat 17]
  lappend clk_clocks {*}[ripple_clocks timer_counter timer_stage clk 17]

  # rolled, high_reached and flat_mark on the fall of window_count[3]
  lappend flat_clocks [stage_clock window_high window_counter 3 window_stage_3]

  # ptat_mark on the fall of ptat_count[3]
  lappend ptat_clocks [stage_clock ptat_tick ptat_counter 3 ptat_stage_3]

  # phase and stalled on the fall of timer[2]
  lappend clk_clocks [stage_clock stall_tick timer_counter 2 timer_stage_2]

  # finished changes at most once a conversion, on the flat edge that ends the request, so a
  # divide-by-1 clock times its output from that edge.
  create_generated_clock -name request_fall -master_clock clk_flat -divide_by 1 \
    -source [register_pin {request$*} CLK] [clock_sinks {request$*}]
  lappend flat_clocks request_fall
}

# Domain crossings
# Each crossing between the clk, PTAT and flat domains is declared on its own nets, and the timing
# script counts the paths left between the domains, which must be none.
if {$late_clocks} {
  # arm reaches the flat gate cell's latch at any ring phase. The latch passes it only while clk_flat
  # is low, so the gated clock keeps whole pulses. Only an arm edge that meets the latch's closing edge
  # can clip or split a pulse, which we accept as for any asynchronous gate enable.
  set_false_path -from [register {arm$*}] -to [gate_pin {flat_gate.*} GATE]

  # request and probe reach the PTAT gate's latch the same way. Whichever PTAT edge the latch lets
  # through first or last, the count stays within one edge of the request's length.
  set_false_path -from [list [register {request$*}] [register {probe$*}]] -to [gate_pin {ptat_gate.*} GATE]

  # finished rises once a conversion and holds until the next clear, and finished_meta and
  # finished_sync synchronise it.
  set_false_path -from [register {finished$*}] -to [register_pin {finished_meta$*} D]

  # hold_register takes the PTAT count once a conversion, on the edge at which arm falls. The PTAT
  # gate closed with the request at least two clk cycles before, since its fall had to pass the
  # synchroniser, so the count stands still.
  set_false_path -from [get_clocks $ptat_clocks] -to [get_pins -of_objects [registers {hold_register.q*} 17] -filter "name==D"]

  # alive samples the probe count one clk cycle after the PTAT gate closed, at the start's probe and
  # at the end probe, when it stands still.
  set probe_bits {}
  for {set bit 0} {$bit < 5} {incr bit} {
    lappend probe_bits [register "ptat_counter.count\[$bit\]*"]
  }
  set_false_path -from $probe_bits -to [register_pin {alive$*} D]

  # Stall-watch mailbox. phase holds for 8 clk cycles, and each ring copies it within 16 of its edges,
  # so a copy taken during a flip is repeated with the new value long before the next tick. A mark
  # of a running ring has settled by then, and a ring that has stopped leaves its mark still.
  set_false_path -from [register {phase$*}] \
    -to [list [register_pin {ptat_mark$*} D] [register_pin {flat_mark$*} D]]
  set_false_path -from [list [register {ptat_mark$*}] [register {flat_mark$*}]] \
    -to [register_pin {stalled$*} D]

  # The clears are asserted at any ring phase and released while the gates are closed, so no ring
  # edge follows a release closely. The one exception is ptat_clear's release together with probe,
  # where the first probe edge may race the release and be lost, and alive needs only one of about
  # six probe edges.
  set_false_path -from [register {flat_clear$*}] -to [get_clocks $flat_clocks]
  set_false_path -from [register {ptat_clear$*}] -to [get_clocks $ptat_clocks]

  # window_register changes only at the accepted start, while arm is low and the flat gate is
  # closed, and holds until the next one, so the flat compare sees a constant.
  set_false_path -from [registers {window_register.q*} 16] -to [get_clocks $flat_clocks]
}

# The timer's later stages, phase and stalled are held clear while idle, and their first clock edge
# comes two or more clk cycles after busy rises, so their removal checks against busy race no edge.
set idle_resets [list [register_pin {phase$*} RESET_B] [register_pin {stalled$*} RESET_B]]
for {set stage 1} {$stage < 17} {incr stage} {
  lappend idle_resets [register_pin "timer_counter.count\[$stage\]*" RESET_B]
}
set_false_path -hold -from [register {busy$*}] -to $idle_resets

# margins
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set clock_ports [get_ports {clk clk_ptat clk_flat}]
set data_inputs [get_ports {rst_n start window*}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $clock_ports $data_inputs]
if {$late_clocks} {
  set_input_delay 20 -clock clk $data_inputs
  set_output_delay 20 -clock clk [all_outputs]
}
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]
