source [file join [file dirname [file normalize [info script]]] routed route.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

read_abstracts
read_verilog $cases/placement.v
link_design razor_stage

# seven rows of 240 sites, about a third full
initialize_floorplan -site unithd -die_area {0 0 121.44 29.92} -core_area {5.52 5.44 115.92 24.48}
switch $::env(PLACEMENT_TAPS) {
  platform {
    source $platform/tapcell.tcl
  }
  openlane {
    tapcell \
      -distance $::env(FP_TAPCELL_DIST) \
      -tapcell_master $::env(FP_WELLTAP_CELL) \
      -endcap_master $::env(FP_ENDCAP_CELL)
  }
  default {
    error "no tap grid $::env(PLACEMENT_TAPS)"
  }
}

# The ports are not placed, and global_placement stops on unplaced ports unless it skips them.
global_placement -skip_io

# A placement that fails is reported, not raised. Any other error stops the run.
set detailed [expr {[catch detailed_placement message] ? "fail $message" : "pass"}]
set check [expr {[catch check_placement message] ? "fail $message" : "pass"}]

# REPORT
set block [ord::get_db_block]
set report [open $::env(PLACEMENT_REPORT) w]
set site [[lindex [$block getRows] 0] getSite]
puts $report "site [$site getWidth] [$site getHeight]"
foreach row [$block getRows] {
  set box [$row getBBox]
  puts $report "row [$row getName] [$box xMin] [$box yMin] [$box xMax]"
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  puts $report "inst [$inst getName] [$master getName] [$master getWidth] [$inst getPlacementStatus] [join [$inst getLocation]]"
}
puts $report "detailed_placement $detailed"
puts $report "check_placement $check"
puts $report "end"
close $report
