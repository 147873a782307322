# Pin access probe: OpenROAD's detailed-router pin access on the row cells, each alone in the
# four orientations and in abutting pairs, on the routing tracks of block/make_tracks.tcl.
# Environment: PA_TECH_LEF, PA_LEFS (the kit's cells and ours), PA_VERILOG (module probe),
# PA_TRACKS, PA_PLACE (lines "instance x_um y_um orient"). Prints one line an instance pin:
# "ap INST MASTER ORIENT PIN N" with N its preferred access points.
read_lef $::env(PA_TECH_LEF)
foreach lef $::env(PA_LEFS) {
  read_lef $lef
}
read_verilog $::env(PA_VERILOG)
link_design probe
initialize_floorplan -die_area $::env(PA_DIE) -core_area $::env(PA_CORE) -site CoreSite
source $::env(PA_TRACKS)
set block [ord::get_db_block]
set f [open $::env(PA_PLACE)]
while {[gets $f line] >= 0} {
  lassign $line name x y orient
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation [expr {round($x * 1000)}] [expr {round($y * 1000)}]
  $inst setPlacementStatus FIRM
}
close $f
place_pins -hor_layers Metal3 -ver_layers Metal2
set_routing_layers -signal Metal2-Metal5
if {[catch {pin_access} err]} {
  puts "pin_access failed: $err"
}
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    if {[$it isSpecial] || [[$it getMTerm] getSigType] in {POWER GROUND}} continue
    puts "ap [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [[$it getMTerm] getName] [llength [$it getPrefAccessPoints]]"
  }
}
