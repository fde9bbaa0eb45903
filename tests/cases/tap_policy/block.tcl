set root [file normalize [file join [file dirname [info script]] .. .. ..]]

# LIBRARY
read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root views lef axrail_slice.lef]
read_lef [file join $root views lef axrail_tap.lef]
read_lef [file join $root views lef axrail_fill_1.lef]
read_lef [file join $root views lef axrail_fill_2.lef]
source [file join $root block platform tap_policy.tcl]

# BLOCK
set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] tap_case]
foreach lib [$db getLibs] {
  if { [$lib findSite axrail_slice] != "NULL" } {
    set site [$lib findSite axrail_slice]
  }
}

proc microns { value } {
  return [expr { round($value * [$::block getDbUnitsPerMicron]) }]
}

# A row from x = 0, sites long, with its bottom edge at y um
proc add_row { name y sites } {
  odb::dbRow_create $::block $name $::site 0 [microns $y] R0 HORIZONTAL $sites [$::site getWidth]
}

# A tap with its lower left corner at x, y um
proc add_tap { x y } {
  set inst [odb::dbInst_create $::block [$::db findMaster axrail_tap] tap_[llength [$::block getInsts]]]
  $inst setLocation [microns $x] [microns $y]
  $inst setPlacementStatus PLACED
}
