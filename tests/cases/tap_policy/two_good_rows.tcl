source [file join [file dirname [info script]] block.tcl]

# Alternate rows with taps offset, as tapcell places them
add_row ROW_0 0 77
add_tap 0 0
add_tap 36.0 0
add_row ROW_1 3.78 152
add_tap 0 3.78
add_tap 36.0 3.78
add_tap 72.0 3.78

check_tap_policy axrail_tap 36.0
