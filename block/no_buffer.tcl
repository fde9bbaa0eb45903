# The library has no buffer, so the resizer and CTS stop with RSZ-0022 and RSZ-0110 having
# nothing to insert. Every instance is dont_touch, and the only clock is virtual.
proc repair_design_helper {} {
  puts "repair_design skipped: no buffer in the library"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: no clock net and no buffer in the library"
}
