source [file join [file dirname [info script]] block.tcl]
source [file join $root block platform stripe_keepout.tcl]

# A core 10.08 um wide, which the first stripe, centred 13.6 um in, misses
$block setDieArea [odb::new_Rect 0 0 [microns 50.4] [microns 30.24]]
$block setCoreArea [odb::new_Rect [microns 20.16] [microns 22.68] [microns 30.24] [microns 26.46]]
odb::dbRow_create $block ROW_0 $site [microns 20.16] [microns 22.68] R0 HORIZONTAL 21 [$site getWidth]

stripe_keepout 2.2 75.6 13.6 0.21
