# DRC, antenna and routing checks on the final layout, run by ctrl_flow.sh
read_db $::env(FINAL_ODB)
set block [ord::get_db_block]
set folder $::env(CHECK_DIR)

# route DRC
drt::check_drc -output_file $folder/final_drc.rpt
set category [$block findMarkerCategory DRC]
if { $category == "NULL" } {
  error "check_drc left no DRC markers category"
}
set drc [$category getMarkerCount]

# antennas
set antenna [check_antennas -report_file $folder/final_antennas.rpt]

# Segments of a routed net as {layer x1 y1 x2 y2}, a via landing as a point on both its layers.
proc net_segments { wire } {
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  set segments {}
  set layer ""
  set last {}
  while { 1 } {
    set op [$decoder next]
    if { $op == $odb::dbWireDecoder_END_DECODE } {
      break
    }
    if { $op in [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION $odb::dbWireDecoder_SHORT \
                   $odb::dbWireDecoder_VWIRE] } {
      set layer [[$decoder getLayer] getName]
      set last {}
    } elseif { $op == $odb::dbWireDecoder_POINT || $op == $odb::dbWireDecoder_POINT_EXT } {
      set point [lrange [expr { $op == $odb::dbWireDecoder_POINT ? [$decoder getPoint] : [$decoder getPoint_ext] }] 0 1]
      set start [expr { [llength $last] ? $last : $point }]
      lappend segments [list $layer {*}$start {*}$point]
      set last $point
    } elseif { $op == $odb::dbWireDecoder_TECH_VIA || $op == $odb::dbWireDecoder_VIA } {
      set layer [[$decoder getLayer] getName]
      if { [llength $last] } {
        lappend segments [list $layer {*}$last {*}$last]
      }
    }
  }
  return $segments
}

# whether a segment on one of the layers reaches the box
proc reaches { segments layers box } {
  lassign $box x1 y1 x2 y2
  foreach segment $segments {
    lassign $segment layer ax ay bx by
    if { $layer ni $layers } {
      continue
    }
    if { min($ax, $bx) <= $x2 && max($ax, $bx) >= $x1 && min($ay, $by) <= $y2 && max($ay, $by) >= $y1 } {
      return 1
    }
  }
  return 0
}

# unrouted nets, and open nets that have a pin no wire reaches
set unrouted 0
set open 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [$net getBTermCount] + [llength [$net getITerms]] }]
  if { $pins < 2 || [$net isConnectedByAbutment] } {
    continue
  }
  set wire [$net getWire]
  if { $wire == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
    continue
  }

  set segments [net_segments $wire]
  set missed {}
  foreach iterm [$net getITerms] {
    set layers {}
    foreach mpin [[$iterm getMTerm] getMPins] {
      foreach shape [$mpin getGeometry] {
        lappend layers [[$shape getTechLayer] getName]
      }
    }
    set bbox [$iterm getBBox]
    if { ![reaches $segments $layers [list [$bbox xMin] [$bbox yMin] [$bbox xMax] [$bbox yMax]]] } {
      lappend missed "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    }
  }
  foreach bterm [$net getBTerms] {
    set reached 0
    foreach bpin [$bterm getBPins] {
      foreach shape [$bpin getBoxes] {
        set box [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
        set reached [expr { $reached || [reaches $segments [[$shape getTechLayer] getName] $box] }]
      }
    }
    if { !$reached } {
      lappend missed [$bterm getName]
    }
  }
  if { [llength $missed] } {
    puts "open net [$net getName]: [join $missed]"
    incr open
  }
}
# The count above and OpenROAD's own test for unrouted nets must agree.
if { ![$block designIsRouted 1] && $unrouted == 0 } {
  error "designIsRouted finds an unrouted net that the count missed"
}

set report [open $folder/route_checks.rpt w]
puts $report "# route checks of [$block getName], written by flow/route_checks.tcl"
puts $report "route_drc_violations = $drc"
puts $report "antenna_violations = $antenna"
puts $report "unrouted_nets = $unrouted"
puts $report "open_nets = $open"
close $report
