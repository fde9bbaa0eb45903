source [file join [file dirname [info script]] block.tcl]

# 72.96 um long, with taps 36.0 um apart from its left end
add_row ROW_0 0 152
add_tap 0 0
add_tap 36.0 0

check_tap_policy axrail_tap 36.0
