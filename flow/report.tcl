# SIGN-OFF TIMING OF THE ROUTED BLOCK AT ONE CORNER
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(KREVAN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# A master without Liberty would drop its paths without a word
set missing {}
foreach master [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {[$inst getMaster] getName}]] {
  if {[llength [get_lib_cells -quiet */$master]] == 0} {
    lappend missing $master
  }
}
if {[llength $missing] > 0} {
  error "no Liberty at $::env(CORNER) for: $missing"
}

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e3} {
    error "no constrained path for $name at $::env(CORNER)"
  }
  puts [format "%s = %.3f" $name $slack]
}
