# Every instance is fixed before floorplan, so neither remove_buffers nor any repair or
# dead-logic removal can resize or delete one, and the routed counts match the netlist.

# SUPPLIES
# global_connect skips a dont_touch instance (ODB-0383), so the supplies are joined first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# DONT TOUCH
set fixed 0
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
  incr fixed
}
puts "dont_touch set on $fixed instances"
