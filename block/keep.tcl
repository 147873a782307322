# Before floorplan (PRE_FLOORPLAN_TCL): keep every instance of a three-state cell. OpenROAD's
# eliminate_dead_logic sees one driver of a net with two, and removes the other driver and
# the logic that feeds it (seen on the column bus of colbus). A dont_touch instance is also
# skipped by global_connect, so the supplies are connected here first, as block/pdn.tcl does.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach inst [get_cells *] {
  foreach pin [get_pins -of_objects $inst] {
    if {[get_property $pin direction] eq "tristate"} {
      set_dont_touch $inst
      break
    }
  }
}
