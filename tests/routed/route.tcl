set platform $::env(FLOW_HOME)/platforms/sky130hd

proc read_abstracts {} {
  global platform
  read_lef $platform/lef/sky130_fd_sc_hd.tlef
  read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
  foreach lef $::env(FURL_LEF) {
    read_lef $lef
  }
}

# PIN ACCESS
# OpenROAD's pin access stops at the first pin of each instance class that has no access point (DRT-0073),
# and a stopped run routes nothing. Each such pin is reported, disconnected on every instance of its cell
# and pin access runs again, so that the other cells are still judged in the same block. A cell with a
# stopped pin fails. Each round disconnects at least one pin, so the rounds are bounded by the pin count.
proc access_or_disconnect {report} {
  set block [ord::get_db_block]
  set rounds 0
  foreach inst [$block getInsts] {
    incr rounds [llength [$inst getITerms]]
  }
  for {set round 0} {$round <= $rounds} {incr round} {
    utl::teeStringBegin
    set failed [catch {pin_access} message]
    set log [utl::teeStringEnd]
    if {!$failed} {
      return
    }
    set stopped [regexp -all -inline {No access point for (\S+)/(\S+) \((\S+)\)} $log]
    if {$message ne "DRT-0073" || $stopped eq {}} {
      error "pin access failed: $message"
    }
    foreach {- inst pin master} $stopped {
      puts $report "stopped $master $inst $pin DRT-0073"
      foreach other [$block getInsts] {
        if {[[$other getMaster] getName] eq $master} {
          [$other findITerm $pin] disconnect
        }
      }
    }
  }
  error "pin access still stops after $rounds rounds"
}

# the nets of the SDC's clock sources; no tree is built, so these reach every clock pin
proc clock_nets {} {
  set names {}
  foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
      set name [get_full_name $source]
      if {[get_ports -quiet $name] ne {}} {
        lappend names $name
      } else {
        lappend names [get_full_name [get_nets -of_objects $source]]
      }
    }
  }
  return [lsort -unique $names]
}

# ROUTING
proc route_and_report {report furl_masters} {
  global platform
  set block [ord::get_db_block]
  source $platform/fastroute.tcl

  access_or_disconnect $report
  global_route
  set failed [catch {detailed_route -output_drc drc.rpt -verbose 0} message]
  write_db routed.odb

  # REPORT
  puts $report "dbu [[ord::get_db_tech] getDbUnitsPerMicron]"
  foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {$master in $furl_masters} {
      set box [$inst getBBox]
      puts $report "cell $master [$inst getName] [$inst getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }
  }
  foreach name [clock_nets] {
    set layers {}
    foreach guide [[$block findNet $name] getGuides] {
      if {![$guide isConnectedToTerm]} {
        lappend layers [[$guide getLayer] getName]
      }
    }
    puts $report [join [concat clock $name [lsort -unique $layers]]]
  }
  set drvs [expr {$failed ? -1 : [detailed_route_num_drvs]}]
  puts $report "detailed_route [expr {$failed ? "fail $message" : "pass $drvs"}]"
  puts $report "end"
}
