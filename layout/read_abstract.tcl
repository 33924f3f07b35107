# OpenROAD reads the tsense abstract with the kit's technology LEF, links a top level that holds one
# macro instance, and prints the master and each of its pins: openroad -exit layout/read_abstract.tcl
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/layout/tsense.lef
read_verilog layout/abstract_top.v
link_design abstract_top

set block [ord::get_db_block]
set instance [$block findInst sensor]
if {$instance eq "NULL"} {
  puts "abstract: no instance sensor"
  exit 1
}
set master [$instance getMaster]
puts [format "master %s %.3f %.3f" [$master getName] [expr {[$master getWidth] / 1000.0}] \
  [expr {[$master getHeight] / 1000.0}]]
foreach term [$master getMTerms] {
  set net [[$instance findITerm [$term getName]] getNet]
  set boxes 0
  foreach pin [$term getMPins] {
    incr boxes [llength [$pin getGeometry]]
  }
  puts [format "pin %s %s %s net %s shapes %d" [$term getName] [$term getSigType] [$term getIoType] \
    [expr {$net eq "NULL" ? "none" : [$net getName]}] $boxes]
}
