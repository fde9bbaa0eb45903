source [file join [file dirname [info script]] block.tcl]

# The last tap ends 1 nm before the row does
add_row ROW_0 0 77
add_tap 0 0
add_tap 35.999 0

check_tap_policy axrail_tap 36.0
