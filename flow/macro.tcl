# SRAM at the top edge of the core, pins facing down into the logic
set block [ord::get_db_block]
set core [$block getCoreArea]
set macros {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isBlock]} { lappend macros $inst }
}
if {[llength $macros] != 1} {
  error "expected one SRAM macro, found [llength $macros]"
}
set sram [lindex $macros 0]
set master [$sram getMaster]
set site [expr {[ord::microns_to_dbu 0.48]}]
set x [expr {[$core xMin] + ([$core dx] - [$master getWidth]) / 2}]
set x [expr {$x / $site * $site}]
set y [expr {[$core yMax] - [$master getHeight]}]
$sram setOrient R0
$sram setOrigin $x $y
$sram setPlacementStatus FIRM
puts "SRAM [$sram getName] at [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]"
