source [file join [file dirname [info script]] block.tcl]

# Placed right to left
add_row ROW_0 0 152
add_tap 72.0 0
add_tap 36.0 0
add_tap 0 0

check_tap_policy axrail_tap 36.0
