set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root block platform tap_policy.tcl]

check_tap_policy axrail_tap 36.0
