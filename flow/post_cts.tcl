# Timing repair after the clock tree, with the register-output clocks declared

set ::clock_tree_built 1
source $::env(TSENSE_SDC)

# The flow holds both corners in one session, where a divided clock carries the slow latency up to
# its divider at the fast corner too. Hold repair then buffers the ripple chains against misses that
# neither corner has alone, which delays every later stage, so the nets that carry a generated clock
# from its source register are left untouched.
foreach clock [all_clocks] {
  if {![get_property $clock is_generated]} {
    continue
  }
  foreach pin [get_property $clock sources] {
    set net [get_nets -of_objects $pin]
    set_dont_touch $net
    set driver [get_cells -of_objects [get_pins -of_objects $net -filter "direction==output"]]
    if {![string match "*df*" [get_property $driver ref_name]]} {
      set_dont_touch [get_nets -of_objects [get_pins -of_objects $driver -filter "direction==input"]]
    }
  }
}

repair_timing_helper
detailed_placement
