source [file join [file dirname [info script]] route.tcl]

read_abstracts

# NETLIST
# One instance of each cell, each signal pin on a net of its own: pin access skips a pin with no net.
set db [ord::get_db]
set verilog [open access.v w]
puts $verilog "module pin_access ();"
foreach cell $::env(ACCESS_CELLS) {
  set ports {}
  foreach mterm [[$db findMaster $cell] getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK}} {
      puts $verilog "  wire ${cell}_[$mterm getName];"
      lappend ports ".[$mterm getName]\(${cell}_[$mterm getName]\)"
    }
  }
  puts $verilog "  $cell $cell ([join $ports {, }]);"
}
puts $verilog "endmodule"
close $verilog
read_verilog access.v
link_design pin_access

# FLOORPLAN
# Two rows, R0 and MX, on the platform's tracks; each cell is placed in the orientation asked for, its left
# edge the offset asked for, in sites, from a multiple of 17 sites.
set site_width 460
set width 0
foreach cell $::env(ACCESS_CELLS) {
  incr width [expr {[[$db findMaster $cell] getWidth] + 34 * $site_width}]
}
set um [expr {1.0 / [$db getDbuPerMicron]}]
set margin [expr {17 * $site_width}]
initialize_floorplan -site $::env(PLACE_SITE) \
    -die_area [list 0 0 [expr {($width + 2 * $margin) * $um}] [expr {(4 * 2720) * $um}]] \
    -core_area [list [expr {$margin * $um}] [expr {2720 * $um}] \
                     [expr {($width + $margin) * $um}] [expr {3 * 2720 * $um}]]
source $platform/make_tracks.tcl

set block [ord::get_db_block]
set orient $::env(ACCESS_ORIENT)
set row [lindex [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
    [$block getRows]] [expr {$orient in {R0 MY} ? 0 : 1}]]
if {[$row getOrient] ne [expr {$orient in {R0 MY} ? "R0" : "MX"}]} {
  error "the row for $orient is [$row getOrient]"
}
set x [expr {[[$row getBBox] xMin] + $::env(ACCESS_OFFSET) * $site_width}]
foreach cell $::env(ACCESS_CELLS) {
  set inst [$block findInst $cell]
  $inst setOrient $orient
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
  set x [expr {$x + 17 * $site_width * int(ceil(([[$db findMaster $cell] getWidth] / $site_width + 17) / 17.0))}]
}
check_placement

# ACCESS POINTS
set report [open access.rpt w]
puts $report "dbu [[ord::get_db_tech] getDbUnitsPerMicron]"
foreach cell $::env(ACCESS_CELLS) {
  foreach mterm [[$db findMaster $cell] getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK}} {
      puts $report "pin $cell [$mterm getName]"
    }
  }
}
source $platform/fastroute.tcl
access_or_disconnect $report
foreach access [$block getAccessPoints] {
  set mpin [$access getMPin]
  if {$mpin eq "NULL"} {
    continue
  }
  set mterm [$mpin getMTerm]
  lassign [$access getPoint] x y
  puts $report "access [[$mterm getMaster] getName] [$mterm getName] $x $y [[$access getLayer] getName]"
}
puts $report "end"
close $report
