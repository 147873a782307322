# Size of the routed colbus block from the flow's final database (OpenROAD): die and
# core, and the instances of each master. Environment: RW_ODB.
read_db $::env(RW_ODB)
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
proc um {v} { return [format %.2f [expr {double($v) / $::dbu}]] }
puts "die [um [$die dx]] [um [$die dy]]"
puts "core [um [$core dx]] [um [$core dy]]"
set count [dict create]
set area [dict create]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  dict incr count $name
  dict set area $name [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
}
foreach name [lsort [dict keys $count]] {
  puts "master $name [dict get $count $name] [format %.4f [dict get $area $name]]"
}
