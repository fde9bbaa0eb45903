# The block keeps exactly the cells of its netlist: every instance is dont_touch and the only
# clock is virtual, so the resizer's repair and clock tree synthesis are skipped. Before the
# library had a buffer they stopped with RSZ-0022 and RSZ-0110.
proc repair_design_helper {} {
  puts "repair_design skipped: the block's instances are dont_touch"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: the block has no clock net"
}
