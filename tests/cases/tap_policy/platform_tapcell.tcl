source [file join [file dirname [info script]] block.tcl]

# Three rows of the block's core, 210 sites long and flipped in turn as the floorplan makes them.
# tapcell places no end tap without a core area.
$block setDieArea [odb::new_Rect 0 0 [microns 141.12] [microns 56.7]]
$block setCoreArea [odb::new_Rect [microns 20.16] [microns 22.68] [microns 120.96] [microns 34.02]]
foreach index {0 1 2} orient {R0 MX R0} {
  set y [microns [expr { 22.68 + 3.78 * $index }]]
  odb::dbRow_create $block ROW_$index $site [microns 20.16] $y $orient HORIZONTAL 210 [$site getWidth]
}

# The platform's script from the folder it was copied to
source $::env(TAPCELL_TCL)
