# Taps at both ends of every row and at most tap_pitch apart, centre to centre, inside it
proc check_tap_policy { tap_master tap_pitch } {
  set block [ord::get_db_block]
  set limit [expr { round($tap_pitch * [$block getDbUnitsPerMicron]) }]

  # TAPS BY ROW
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == $tap_master } {
      set box [$inst getBBox]
      lappend taps([$box yMin]) [list [$box xMin] [$box xMax]]
    }
  }

  # ENDS AND GAPS
  if { [llength [$block getRows]] == 0 } {
    utl::error FLW 903 "the block has no rows to check"
  }
  foreach row [$block getRows] {
    set box [$row getBBox]
    set row_taps {}
    if { [info exists taps([$box yMin])] } {
      set row_taps [lsort -integer -index 0 $taps([$box yMin])]
    }
    if { [lindex $row_taps 0 0] != [$box xMin] || [lindex $row_taps end 1] != [$box xMax] } {
      utl::error FLW 901 "[$row getName] has no tap at one of its ends"
    }
    foreach left [lrange $row_taps 0 end-1] right [lrange $row_taps 1 end] {
      set gap [expr { ([lindex $right 0] + [lindex $right 1] - [lindex $left 0] - [lindex $left 1]) / 2 }]
      if { $gap > $limit } {
        utl::error FLW 902 "[$row getName] has taps [expr { double($gap) / [$block getDbUnitsPerMicron] }] um apart"
      }
    }
  }
  puts "Tap policy holds in [llength [$block getRows]] rows"
}
