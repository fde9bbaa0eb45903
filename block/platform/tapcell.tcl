# Taps at every row end and at most 36 um apart inside each row. tapcell spaces a row's taps
# twice -distance apart, offset by -distance in alternate rows.
set tap_master axrail_tap
set tap_pitch 36.0
tapcell -tapcell_master $tap_master -endcap_master $tap_master -distance [expr { $tap_pitch / 2 }]

# TAP POLICY
set block [ord::get_db_block]
set limit [expr { round($tap_pitch * [$block getDbUnitsPerMicron]) }]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == $tap_master } {
    set box [$inst getBBox]
    lappend taps([$box yMin]) [list [$box xMin] [$box xMax]]
  }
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
