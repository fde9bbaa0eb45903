# The platform's pdn.tcl drops a Via1 stack onto every rail under each TopMetal1 stripe. Its
# Metal2 pad reaches 0.145 um from the rail's centre line, 0.175 um from our cells' Metal2 on the
# tracks beside the rails, under M2.b (0.21 um). So the rows under each stripe are filled with
# fixed fill cells, which carry no Metal2, before placement, and no logic cell can go there. Taps
# carry no Metal2 either, so those that tapcell put there stay, and the fill goes round them. A
# placement blockage would leave the gap unfilled, and the NWell broken beside it (NW.c).

proc stripe_keepout { stripe_width stripe_pitch stripe_offset margin } {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  set site [expr { round(0.48 * $dbu) }]
  set core_x0 [$core xMin]
  set core_x1 [$core xMax]

  # STRIPES
  # pdn.tcl's offset is the stripe's centre from the core's edge
  set ranges {}
  for { set centre [expr { $core_x0 + round($stripe_offset * $dbu) }] } { $centre < $core_x1 } \
      { incr centre [expr { round($stripe_pitch * $dbu) }] } {
    set half [expr { round(($stripe_width / 2 + $margin) * $dbu) }]
    set x0 [expr { max($core_x0, $core_x0 + (($centre - $half - $core_x0) / $site) * $site) }]
    set x1 [expr { min($core_x1, $core_x0 + (($centre + $half - $core_x0 + $site - 1) / $site) * $site) }]
    lappend ranges [list $x0 $x1]
  }
  if { [llength $ranges] == 0 } {
    error "stripe keep-out: no stripe falls in the core"
  }

  # FILL
  # One run a row and a stripe, split round the taps in it, in the widest fill cells first
  set masters {}
  foreach name {axrail_fill_2 axrail_fill_1} {
    set master [[ord::get_db] findMaster $name]
    if { $master eq "NULL" } {
      error "stripe keep-out: no master $name"
    }
    lappend masters $master
  }
  set count 0
  foreach row [$block getRows] {
    set box [$row getBBox]
    set y0 [$box yMin]
    foreach range $ranges {
      lassign $range x0 x1
      set runs {}
      set start $x0
      set taps {}
      foreach inst [$block getInsts] {
        set placed [$inst getBBox]
        if { [[$inst getMaster] getName] eq "axrail_tap" && [$placed yMin] == $y0
             && [$placed xMax] > $x0 && [$placed xMin] < $x1 } {
          lappend taps [list [$placed xMin] [$placed xMax]]
        }
      }
      foreach tap [lsort -integer -index 0 $taps] {
        lassign $tap tap_x0 tap_x1
        if { $tap_x0 > $start } {
          lappend runs [list $start $tap_x0]
        }
        set start [expr { max($start, $tap_x1) }]
      }
      if { $start < $x1 } {
        lappend runs [list $start $x1]
      }
      foreach run $runs {
        lassign $run x y
        while { $x < $y } {
          set placed 0
          foreach master $masters {
            if { $x + [$master getWidth] <= $y } {
              set inst [odb::dbInst_create $block $master "STRIPE_FILL_$count"]
              $inst setOrient [$row getOrient]
              $inst setLocation $x $y0
              $inst setPlacementStatus FIRM
              incr x [$master getWidth]
              incr count
              set placed 1
              break
            }
          }
          if { !$placed } {
            error "stripe keep-out: [expr { double($y - $x) / $dbu }] um left at [expr { double($x) / $dbu }] um"
          }
        }
      }
    }
  }
  foreach range $ranges {
    lassign $range x0 x1
    puts "stripe keep-out [expr { double($x0) / $dbu }] to [expr { double($x1) / $dbu }] um"
  }
  puts "stripe keep-out: $count fill cells"
}
