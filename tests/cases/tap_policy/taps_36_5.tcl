source [file join [file dirname [info script]] block.tcl]

# 0.5 um past the limit, then an end tap
add_row ROW_0 0 81
add_tap 0 0
add_tap 36.5 0
add_tap 37.92 0

check_tap_policy axrail_tap 36.0
