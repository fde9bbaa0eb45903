source [file join [file dirname [info script]] block.tcl]

add_row ROW_0 0 77
add_tap 0 0
add_tap 36.0 0

add_row ROW_1 3.78 77

check_tap_policy axrail_tap 36.0
