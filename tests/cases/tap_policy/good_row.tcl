source [file join [file dirname [info script]] block.tcl]

# Taps 36.0 um apart, the most the policy allows
add_row ROW_0 0 77
add_tap 0 0
add_tap 36.0 0

check_tap_policy axrail_tap 36.0
