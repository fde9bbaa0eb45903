source [file join [file dirname [info script]] block.tcl]

# The first tap starts 1 nm after the row does
add_row ROW_0 0 77
add_tap 0.001 0
add_tap 36.0 0

check_tap_policy axrail_tap 36.0
