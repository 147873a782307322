# Power grid of the colbus block: the platform's structure (pdn.tcl of ihp-sg13g2) scaled
# to a core of about 45 um: Metal1 followpins on the row rails, TopMetal1 and TopMetal2
# straps two to a core side, and a TopMetal ring 11 um wide around the core.
# The supplies' global connections are block/keep.tcl's, made before the floorplan and kept
# in the database; this connects the cells that came since.
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {3.0} -spacings {2.0} \
  -core_offsets {3.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {22.56} -offset {11.28} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.2} -pitch {22.68} -offset {11.34} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
