source $::env(PLATFORM_DIR)/pdn.tcl

# SRAM SUPPLIES
add_global_connection -net {VDD} -pin_pattern {^VDD!$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDARRAY!$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS!$} -ground
global_connect

# SRAM GRID
# The stock grid has nothing below TopMetal1 over the macro, whose supply pins run upright on
# Metal4: Metal5 stripes cross them and meet the TopMetal1 stripes above.
define_pdn_grid -macro -name sram -cells {RM_IHPSG13_.*} -voltage_domains {CORE} \
  -halo {2 2 2 2} -grid_over_boundary
add_pdn_stripe -grid sram -layer Metal5 -width 2.4 -spacing 2.0 -pitch 12.0 -offset 11.0 -starts_with POWER
add_pdn_connect -grid sram -layers {Metal4 Metal5}
add_pdn_connect -grid sram -layers {Metal5 TopMetal1}
