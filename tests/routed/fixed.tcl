source [file join [file dirname [info script]] route.tcl]

read_abstracts
read_liberty $::env(KIT_LIB)

set db [ord::get_db]
set cell $::env(FURL_CELL)
set master [$db findMaster $cell]
set site_width 460
set row_sites 300
set row_count 40
set spacing 2                                ;# empty sites between groups
set offsets 17                               ;# 0.46 um sites against met1's 0.34 um pitch
set driver sky130_fd_sc_hd__buf_1
set clock_driver sky130_fd_sc_hd__clkbuf_1
set load sky130_fd_sc_hd__inv_1

# GROUPS
# Each instance of the cell has a kit driver abutting for every data input, in a run to its left, and a kit
# load for every output, in a run to its right, each pin on a net of its own. A kit inverter takes the left
# place where the cell has no data input. The clock inputs are driven from the right end of the row, so that
# their nets leave the group and are routed across the row, as a clock net to a flop is.
set data_inputs {}
set clock_inputs {}
set outputs {}
foreach mterm [$master getMTerms] {
  if {[$mterm getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set pin [$mterm getName]
  if {[$mterm getIoType] ne "INPUT"} {
    lappend outputs $pin
  } elseif {$pin in {CLK CLK_DEL}} {
    lappend clock_inputs $pin
  } else {
    lappend data_inputs $pin
  }
}
proc sites {name} {
  return [expr {[[[ord::get_db] findMaster $name] getWidth] / $::site_width}]
}
set left [expr {$data_inputs eq {} ? [list $load] : [lrepeat [llength $data_inputs] $driver]}]
set left_sites [expr {[llength $left] * [sites [lindex $left 0]]}]
set group_sites [expr {$left_sites + [sites $cell] + [llength $outputs] * [sites $load]}]
set clock_sites [expr {[llength $clock_inputs] * [sites $clock_driver]}]

# the instances of a group, as {name master x_in_sites} from its left edge, with its clock drivers' apart,
# and its connections as {instance pin net}
proc group {name} {
  global data_inputs clock_inputs outputs driver clock_driver load cell
  set members {}
  set clock_members {}
  set connections {}
  set x 0
  if {$data_inputs eq {}} {
    lappend members [list ${name}_left $load $x]
    incr x [sites $load]
  }
  foreach pin [lreverse $data_inputs] {
    lappend members [list ${name}_drive_$pin $driver $x]
    lappend connections ${name}_drive_$pin X ${name}_$pin
    incr x [sites $driver]
  }
  lappend members [list $name $cell $x]
  foreach pin [concat $data_inputs $clock_inputs $outputs] {
    lappend connections $name $pin ${name}_$pin
  }
  incr x [sites $cell]
  foreach pin $outputs {
    lappend members [list ${name}_load_$pin $load $x]
    lappend connections ${name}_load_$pin A ${name}_$pin
    incr x [sites $load]
  }
  set x 0
  foreach pin $clock_inputs {
    lappend clock_members [list ${name}_drive_$pin $clock_driver $x]
    lappend connections ${name}_drive_$pin X ${name}_$pin
    incr x [sites $clock_driver]
  }
  return [list $members $clock_members $connections]
}

# ARRANGEMENT
# Rows alternate R0 and MX. N and FN instances go in R0 rows and FS and S in MX rows, 17 of each orientation,
# with the cell's left edge at every site offset modulo 17. Each group's clock drivers fill its row from the
# right end. The last R0 rows hold one N instance for each pin, with a met4 strap of the PDN over that pin; their
# x is found once the grid is drawn.
set placements {}
set free [dict create 0 {0 0 0} 1 {1 0 0}]    ;# row parity: row, left cursor, sites taken from the right
foreach orient {R0 MY MX R180} {
  set parity [expr {$orient in {R0 MY} ? 0 : 1}]
  for {set k 0} {$k < $offsets} {incr k} {
    lassign [dict get $free $parity] row x right
    while 1 {
      set pad [expr {($k - ($x + $left_sites)) % $offsets}]
      if {$x + $pad + $group_sites + $spacing + $right + $clock_sites <= $row_sites} {
        break
      }
      incr row 2
      set x 0
      set right 0
    }
    incr right $clock_sites
    lappend placements [list group_${orient}_$k $row [expr {$x + $pad}] $orient [expr {$row_sites - $right}]]
    dict set free $parity [list $row [expr {$x + $pad + $group_sites + $spacing}] $right]
  }
}
set first_strap_row [expr {max([lindex [dict get $free 0] 0], [lindex [dict get $free 1] 0]) + 1}]
set first_strap_row [expr {$first_strap_row + $first_strap_row % 2}]
set strap_pins [concat $data_inputs $clock_inputs $outputs]
if {$first_strap_row + 2 * [llength $strap_pins] > $row_count} {
  error "the arrangement needs more than $row_count rows"
}

# NETLIST
set groups [concat [lmap p $placements {lindex $p 0}] [lmap pin $strap_pins {string cat strap_ $pin}]]
set nets [dict create]
foreach name $groups {
  foreach {- - net} [lindex [group $name] 2] {
    dict set nets $net 1
  }
}
set verilog [open fixed.v w]
puts $verilog "module fixed_placement ();"
foreach net [lsort [dict keys $nets]] {
  puts $verilog "  wire $net;"
}
foreach name $groups {
  lassign [group $name] members clock_members connections
  foreach member [concat $members $clock_members] {
    lassign $member inst kit
    set ports {}
    foreach {owner pin net} $connections {
      if {$owner eq $inst} {
        lappend ports ".$pin\($net\)"
      }
    }
    puts $verilog "  $kit $inst ([join $ports {, }]);"
  }
}
puts $verilog "endmodule"
close $verilog
read_verilog fixed.v
link_design fixed_placement

foreach pin $clock_inputs {
  set sources [lmap name $groups {string cat ${name}_drive_$pin/X}]
  set waveform [expr {$pin eq "CLK" ? {0 5.0} : {5.0 10.0}}]
  create_clock -name $pin -period 10.0 -waveform $waveform [get_pins $sources]
}

# FLOORPLAN
set row_height 2720
set margin_x [expr {12 * $site_width}]
set margin_y [expr {2 * $row_height}]
set core_x1 [expr {$margin_x + $row_sites * $site_width}]
set core_y1 [expr {$margin_y + $row_count * $row_height}]
set um [expr {1.0 / [$db getDbuPerMicron]}]
initialize_floorplan -site $::env(PLACE_SITE) \
    -die_area [list 0 0 [expr {($core_x1 + $margin_x) * $um}] [expr {($core_y1 + $margin_y) * $um}]] \
    -core_area [list [expr {$margin_x * $um}] [expr {$margin_y * $um}] [expr {$core_x1 * $um}] [expr {$core_y1 * $um}]]
source $platform/make_tracks.tcl
source $::env(PDN_TCL)
pdngen

# PLACEMENT
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if {[llength $rows] != $row_count || [[lindex $rows 0] getOrient] ne "R0"} {
  error "the floorplan has [llength $rows] rows, the first [[lindex $rows 0] getOrient]; $row_count from R0 expected"
}
proc place_members {members row_index site orient} {
  global rows site_width cell
  set row [lindex $rows $row_index]
  set x0 [expr {[[$row getBBox] xMin] + $site * $site_width}]
  set kit_orient [$row getOrient]
  foreach member $members {
    lassign $member inst kit x
    set db_inst [[ord::get_db_block] findInst $inst]
    $db_inst setOrient [expr {$kit eq $cell ? $orient : $kit_orient}]
    $db_inst setLocation [expr {$x0 + $x * $site_width}] [[$row getBBox] yMin]
    $db_inst setPlacementStatus FIRM
  }
}
proc place_group {name row_index site orient clock_site} {
  lassign [group $name] members clock_members
  place_members $members $row_index $site $orient
  place_members $clock_members $row_index $clock_site $orient
}
foreach placement $placements {
  place_group {*}$placement
}

# met4 straps of the PDN, as {x_min x_max}
set straps {}
foreach swire [concat [[$block findNet VDD] getSWires] [[$block findNet VSS] getSWires]] {
  foreach sbox [$swire getWires] {
    if {![$sbox isVia] && [[$sbox getTechLayer] getName] eq "met4"} {
      lappend straps [list [$sbox xMin] [$sbox xMax]]
    }
  }
}
set straps [lsort -integer -index 0 -unique $straps]
set row_x0 [[[lindex $rows 0] getBBox] xMin]
# a pin may be several pieces of li1; the strap goes over the largest
proc pin_boxes {master pin} {
  set boxes {}
  foreach mpin [[$master findMTerm $pin] getMPins] {
    foreach box [$mpin getGeometry] {
      lappend boxes [list [$box xMin] [$box xMax] [expr {([$box xMax] - [$box xMin]) * ([$box yMax] - [$box yMin])}]]
    }
  }
  return [lsort -integer -decreasing -index 2 $boxes]
}
set row_index $first_strap_row
foreach pin $strap_pins {
  lassign [lindex [pin_boxes $master $pin] 0] box_x0 box_x1
  set pin_x [expr {($box_x0 + $box_x1) / 2}]
  set placed 0
  foreach strap $straps {
    set strap_x [expr {([lindex $strap 0] + [lindex $strap 1]) / 2}]
    set site [expr {round(double($strap_x - $pin_x - $row_x0) / $site_width) - $left_sites}]
    if {$site >= 0 && $site + $group_sites + $spacing + $clock_sites <= $row_sites} {
      place_group strap_$pin $row_index $site R0 [expr {$row_sites - $clock_sites}]
      set placed 1
      break
    }
  }
  if {!$placed} {
    error "no met4 strap crosses a place for pin $pin"
  }
  incr row_index 2
}
check_placement

# ROUTING
set report [open routed.rpt w]
foreach pin $strap_pins {
  set x0 [lindex [[$block findInst strap_$pin] getLocation] 0]
  set covered 0
  foreach box [pin_boxes $master $pin] {
    lassign $box box_x0 box_x1
    foreach strap $straps {
      if {[lindex $strap 0] <= $x0 + $box_x0 && $x0 + $box_x1 <= [lindex $strap 1]} {
        set covered 1
      }
    }
  }
  puts $report "strap $pin [expr {$covered ? "over" : "beside"}]"
}
route_and_report $report [list $cell]
close $report
