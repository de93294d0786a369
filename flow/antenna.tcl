# ANTENNA DIODES AT THE SRAM
# The router's antenna repair does not see the gates inside the macro, so nets across its edge
# get a diode each: one beside every driven macro input and one beside every gate that the macro
# drives. Nets from tie cells are left out, because the tie output's diffusion already drains them.
proc tie_driven {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal] && [string match "sg13g2_tie*" [[[$iterm getInst] getMaster] getName]]} {
      return 1
    }
  }
  return 0
}

proc add_sram_diodes {} {
  set block [ord::get_db_block]
  set diode [[ord::get_db] findMaster sg13g2_antennanp]
  set places {}
  foreach sram [$block getInsts] {
    if {![[$sram getMaster] isBlock]} continue
    set edge [[$sram getBBox] yMin]
    foreach iterm [$sram getITerms] {
      set net [$iterm getNet]
      if {$net eq "NULL" || [$net getSigType] ni {SIGNAL CLOCK}} continue
      set type [[$iterm getMTerm] getIoType]
      if {$type eq "INPUT" && ![tie_driven $net]} {
        lassign [$iterm getAvgXY] found x y
        lappend places [list $net $x $edge]
      } elseif {$type eq "OUTPUT"} {
        foreach sink [$net getITerms] {
          if {![$sink isInputSignal] || [$sink getInst] eq $sram} continue
          set box [[$sink getInst] getBBox]
          lappend places [list $net [$box xMax] [$box yMax]]
        }
      }
    }
  }

  set count 0
  foreach place $places {
    lassign $place net x y
    set inst [odb::dbInst_create $block $diode "sram_diode_$count"]
    $inst setLocation [expr {$x - [$diode getWidth] / 2}] [expr {$y - [$diode getHeight]}]
    $inst setPlacementStatus PLACED
    [$inst findITerm A] connect $net
    incr count
  }
  puts "SRAM antenna diodes: $count"
}

add_sram_diodes
global_connect
detailed_placement
check_placement -verbose
