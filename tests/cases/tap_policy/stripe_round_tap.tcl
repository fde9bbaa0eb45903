source [file join [file dirname [info script]] block.tcl]
source [file join $root block platform stripe_keepout.tcl]

# One row of the block's core with a tap under the first stripe, from 33.12 to 34.08 um
$block setDieArea [odb::new_Rect 0 0 [microns 141.12] [microns 30.24]]
$block setCoreArea [odb::new_Rect [microns 20.16] [microns 22.68] [microns 120.96] [microns 26.46]]
odb::dbRow_create $block ROW_0 $site [microns 20.16] [microns 22.68] R0 HORIZONTAL 210 [$site getWidth]
add_tap 33.12 22.68

stripe_keepout 2.2 75.6 13.6 0.21
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  puts "placed [[$inst getMaster] getName] [expr { [$box xMin] / 1000.0 }] [expr { [$box xMax] / 1000.0 }]"
}
