# OpenSTA timing of the routed colbus block at one corner: setup and hold from the final
# netlist, the flow's SDC and the extracted SPEF, with the kit's and the project's Liberty
# of that corner. Environment: RW_CORNER (name), RW_LIBS (Liberty files), RW_NETLIST,
# RW_SDC, RW_SPEF, RW_ROW_CELLS. Prints "corner NAME", "period CLOCK NS" of each clock,
# the worst setup and hold paths with
# each stage's slew, load and delay, the worst setup path through the output of the first
# instance of each row cell, then one line "slack NAME setup S hold H" (ns).
foreach lib $::env(RW_LIBS) {
  read_liberty $lib
}
read_verilog $::env(RW_NETLIST)
link_design colbus
read_sdc $::env(RW_SDC)
read_spef $::env(RW_SPEF)

puts "corner $::env(RW_CORNER)"
foreach clock [all_clocks] {
  puts "period [get_name $clock] [get_property $clock period]"
}
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
foreach cell $::env(RW_ROW_CELLS) {
  set insts {}
  foreach c [get_cells -filter "ref_name == $cell" *] {
    lappend insts [get_full_name $c]
  }
  set insts [lsort $insts]
  if {[llength $insts] == 0} {
    error "no instance of row cell $cell in the block"
  }
  set inst [lindex $insts 0]
  puts "through $cell $inst"
  report_checks -path_delay max -through [get_pins -filter "direction != input" $inst/*] \
    -fields {slew cap input_pins} -digits 4
}
puts "violators:"
report_check_types -max_slew -max_capacitance -violators
set setup [sta::format_time [sta::worst_slack_cmd max] 4]
set hold [sta::format_time [sta::worst_slack_cmd min] 4]
puts "slack $::env(RW_CORNER) setup $setup hold $hold"
