source [file join [file dirname [info script]] block.tcl]

add_row ROW_0 0 77

add_row ROW_1 3.78 77
add_tap 0 3.78
add_tap 36.0 3.78

check_tap_policy axrail_tap 36.0
