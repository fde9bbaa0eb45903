# The tiled part's cells sit on one axis, each row centred on it and the top level highest, so
# that a child's two rails and a select buffer's pair reach mirrored pins of their reader at
# mirrored distances. They are fixed after the taps and the stripe keep-out, where none of those
# stand, and global placement puts the rest of the block round them.

proc place_tiled { rows_of_cells top_row } {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  set rows [lsort -command { apply { { a b } { expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] } } } } \
    [$block getRows]]
  if { $top_row >= [llength $rows] || $top_row - [llength $rows_of_cells] + 1 < 0 } {
    error "tiled placement: rows $top_row down to [expr { $top_row - [llength $rows_of_cells] + 1 }] are not all in the core"
  }

  # CELLS
  set placing {}
  set widths {}
  foreach names $rows_of_cells {
    set found {}
    set width 0
    foreach name $names {
      set inst [$block findInst $name]
      if { $inst eq "NULL" } {
        error "tiled placement: no instance $name"
      }
      lappend found $inst
      incr width [[$inst getMaster] getWidth]
    }
    lappend placing $found
    lappend widths $width
  }

  # COLUMN
  # From the core's middle outwards, the first site from which every row's span is clear. Each row
  # starts half the difference to the widest row in, on a whole site.
  set site [[[lindex $rows 0] getSite] getWidth]
  set widest [tcl::mathfunc::max {*}$widths]
  set offsets {}
  foreach width $widths {
    lappend offsets [expr { (($widest - $width) / 2 / $site) * $site }]
  }
  set x0 [$core xMin]
  set x1 [$core xMax]
  set middle [expr { $x0 + (($x1 - $x0) / 2 / $site) * $site }]
  set chosen ""
  for { set step 0 } { $step * $site <= $x1 - $x0 && $chosen eq "" } { incr step } {
    foreach x [list [expr { $middle - $step * $site }] [expr { $middle + $step * $site }]] {
      if { [tiled_span_clear $block $rows $top_row $widths $offsets $x $x0 $x1] } {
        set chosen $x
        break
      }
    }
  }
  if { $chosen eq "" } {
    error "tiled placement: no column is clear in rows $top_row down"
  }

  # PLACE
  set count 0
  foreach found $placing index [tiled_indices $top_row [llength $placing]] offset $offsets {
    set row [lindex $rows $index]
    set x [expr { $chosen + $offset }]
    foreach inst $found {
      $inst setOrient [$row getOrient]
      $inst setLocation $x [[$row getBBox] yMin]
      $inst setPlacementStatus FIRM
      incr x [[$inst getMaster] getWidth]
      incr count
    }
  }
  puts "tiled placement: $count cells in [llength $placing] rows from x = [expr { $chosen / double($dbu) }] um"
}

# Row indices from top_row down, one a level
proc tiled_indices { top_row count } {
  set found {}
  for { set index 0 } { $index < $count } { incr index } {
    lappend found [expr { $top_row - $index }]
  }
  return $found
}

proc tiled_span_clear { block rows top_row widths offsets column x0 x1 } {
  foreach width $widths index [tiled_indices $top_row [llength $widths]] offset $offsets {
    set x [expr { $column + $offset }]
    if { $x < $x0 || $x + $width > $x1 } {
      return 0
    }
    set y [[[lindex $rows $index] getBBox] yMin]
    foreach inst [$block getInsts] {
      if { ![$inst isPlaced] } {
        continue
      }
      set box [$inst getBBox]
      if { [$box yMin] == $y && [$box xMax] > $x && [$box xMin] < $x + $width } {
        return 0
      }
    }
  }
  return 1
}
