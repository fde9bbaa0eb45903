source [file join [file dirname [info script]] block.tcl]

# Placed right to left, 36.5 um apart
add_row ROW_0 0 81
add_tap 37.92 0
add_tap 36.5 0
add_tap 0 0

check_tap_policy axrail_tap 36.0
