source [file join [file dirname [info script]] block.tcl]

# A block without rows, with taps
add_tap 0 0
add_tap 36.0 0

check_tap_policy axrail_tap 36.0
