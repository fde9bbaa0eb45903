source [file join [file dirname [info script]] block.tcl]
source [file join $root block platform tiled_place.tcl]

# Three rows of the block's core, flipped in turn, and cells not yet placed: c0 two fill_2 wide,
# c1 one fill_1. A tap stands at the core's middle, 70.56 um, in the middle row.
$block setDieArea [odb::new_Rect 0 0 [microns 141.12] [microns 56.7]]
$block setCoreArea [odb::new_Rect [microns 20.16] [microns 22.68] [microns 120.96] [microns 34.02]]
foreach index {0 1 2} orient {R0 MX R0} {
  set y [microns [expr { 22.68 + 3.78 * $index }]]
  odb::dbRow_create $block ROW_$index $site [microns 20.16] $y $orient HORIZONTAL 210 [$site getWidth]
}
add_tap 70.56 26.46
foreach name {c0 c0b} {
  odb::dbInst_create $block [$db findMaster axrail_fill_2] $name
}
odb::dbInst_create $block [$db findMaster axrail_fill_1] c1

# Each case sets what it places and from which row; a full row fills row 0 with fill_2 cells
if { [info exists ::env(FULL_ROW)] } {
  for { set x 20.16 } { $x < 120.96 } { set x [expr { $x + 0.96 }] } {
    set inst [odb::dbInst_create $block [$db findMaster axrail_fill_2] full_[llength [$block getInsts]]]
    $inst setLocation [microns $x] [microns 22.68]
    $inst setPlacementStatus FIRM
  }
}
place_tiled $::env(TILED_ROWS) $::env(TILED_TOP_ROW)
foreach inst [$block getInsts] {
  if { [string match c* [$inst getName]] } {
    set box [$inst getBBox]
    puts "placed [$inst getName] [expr { [$box xMin] / 1000.0 }] [expr { [$box yMin] / 1000.0 }] [$inst getOrient]"
  }
}
