source [file join [file dirname [info script]] tap_policy.tcl]
source [file join [file dirname [info script]] stripe_keepout.tcl]
source [file join [file dirname [info script]] tiled_place.tcl]

# tapcell spaces a row's taps twice -distance apart, offset by -distance in alternate rows
set tap_master axrail_tap
set tap_pitch 36.0
tapcell -tapcell_master $tap_master -endcap_master $tap_master -distance [expr { $tap_pitch / 2 }]

check_tap_policy $tap_master $tap_pitch

# The stripes as pdn.tcl draws them: 2.2 um wide, 75.6 um apart, the first centred 13.6 um into the core
stripe_keepout 2.2 75.6 13.6 0.21

# The tiled part's levels, written by the tiler, from the row that the block's configuration names
if { [info exists ::env(TILED_ROWS_TCL)] } {
  source $::env(TILED_ROWS_TCL)
  place_tiled $tiled_rows $::env(TILED_TOP_ROW)
}
