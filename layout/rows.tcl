# Row placement and routing for the block scripts, sourced after lib.tcl.
# The procedures read the block's tables (device_table, resistor_table, capacitor_table, ports,
# trunk_order, wide_trunks, wide_nets) and its wiring in um (track_width, track_space, wide_width,
# stub_width, stub_space, stub_step, jog_reach, ring_half, channel_margin, row_clearance, trunk_space,
# tab_half) as globals. read_tables sets devices and resistors, and place_trunks sets trunk_x and
# trunk_width, which place_links extends with the links. A block overrides the wiring below after
# sourcing this file.

# wiring (um)
set track_width 0.3
set track_space 0.5
set wide_width 1.2
set stub_width 0.2
set stub_space 0.22
set stub_step 0.01
set jog_reach 0.6
set ring_half 0.08
set channel_margin 0.5
set row_clearance 3.5
set trunk_space 0.5

proc track_half {net} {
    global wide_nets wide_width track_width
    return [expr {($net in $wide_nets ? $wide_width : $track_width) / 2.0}]
}

# records
proc read_tables {} {
    global device_table resistor_table devices resistors placed_devices placed_resistors
    set devices {}
    foreach {name kind width length fingers drain gate source body} $device_table {
        dict set devices $name [dict create kind $kind width $width length $length fingers $fingers \
            drain $drain gate $gate source $source body $body]
    }
    set resistors {}
    foreach {name width length left right body} $resistor_table {
        dict set resistors $name [dict create width $width length $length left $left right $right body $body]
    }
    set placed_devices {}
    set placed_resistors {}
}

# terminals on a net: device sources, drains and gates, and resistor ends
proc net_uses {net} {
    global devices resistors
    set count 0
    dict for {name record} $devices {
        foreach key {drain gate source} {
            if {[dict get $record $key] eq $net} {incr count}
        }
    }
    dict for {name record} $resistors {
        foreach key {left right} {
            if {[dict get $record $key] eq $net} {incr count}
        }
    }
    return $count
}

# Draw a resistor island from its resistors' records, and return its geometry.
proc resistor_island {names} {
    global placed_resistors
    set first [resistor [lindex $names 0]]
    foreach name $names {
        foreach key {width length body} {
            if {[dict get [resistor $name] $key] ne [dict get $first $key]} {
                error "$name differs from [lindex $names 0] in $key"
            }
        }
        if {$name in $placed_resistors} {
            error "$name is placed twice"
        }
        lappend placed_resistors $name
    }

    # series bars: a net shared by two neighbouring bars on one side and by nothing else is strapped
    set straps {}
    set joined {}
    for {set index 0} {$index < [llength $names] - 1} {incr index} {
        set lower [resistor [lindex $names $index]]
        set upper [resistor [lindex $names [expr {$index + 1}]]]
        foreach side {left right} {
            set net [dict get $lower $side]
            if {$net ne [dict get $upper $side] || [net_uses $net] != 2} continue
            lappend straps [list $index $side]
            lappend joined [list [lindex $names $index] $side] [list [lindex $names [expr {$index + 1}]] $side]
        }
    }

    set cell resistors_[string map {. _} [lindex $names 0]]
    set geometry [draw_resistors $cell [dict get $first width] [dict get $first length] [llength $names] $straps]
    dict set geometry joined $joined
    dict set geometry kind resistor
    dict set geometry names $names
    dict set geometry body [dict get $first body]
    return $geometry
}

# Draw a device island, a device name or a matched group (finger pattern and devices), and return its
# geometry.
proc device_island {member} {
    global placed_devices
    if {[llength $member] == 1} {
        set names [list $member]
        set pattern [string repeat A [dict get [device $member] fingers]]
    } else {
        set pattern [lindex $member 0]
        set names [lrange $member 1 end]
    }
    set first [device [lindex $names 0]]
    foreach name $names {
        set record [device $name]
        foreach key {kind width length body} {
            if {[dict get $record $key] ne [dict get $first $key]} {
                error "$name differs from [lindex $names 0] in $key"
            }
        }
        if {$name in $placed_devices} {
            error "$name is placed twice"
        }
        lappend placed_devices $name
    }

    set pieces [assign_columns $pattern $names]
    set kind [dict get $first kind]
    set cell island_[string map {. _} [lindex $names 0]]
    set counts [lmap piece $pieces {llength [lindex $piece 0]}]
    set geometry [draw_island $cell $kind [dict get $first width] [dict get $first length] $counts]
    set finger_count [::tcl::mathop::+ {*}$counts]
    if {[llength [dict get $geometry gates]] != $finger_count} {
        error "$cell: [llength [dict get $geometry gates]] gates drawn for $finger_count fingers"
    }
    dict set geometry cell $cell
    dict set geometry kind $kind
    dict set geometry names $names
    dict set geometry pieces $pieces
    dict set geometry body [dict get $first body]
    dict set geometry length [dict get $first length]
    return $geometry
}

proc draw_islands {members} {
    global resistors
    set islands {}
    foreach member $members {
        if {[dict exists $resistors [lindex $member 0]]} {
            lappend islands [resistor_island $member]
        } else {
            lappend islands [device_island $member]
        }
    }
    return $islands
}

proc check_placed {} {
    global devices resistors placed_devices placed_resistors
    foreach name [dict keys $devices] {
        if {$name ni $placed_devices} {
            error "$name is not placed in any row"
        }
    }
    foreach name [dict keys $resistors] {
        if {$name ni $placed_resistors} {
            error "$name is not placed in any row"
        }
    }
}

proc draw_capacitors {} {
    global capacitor_table
    set capacitors {}
    foreach {name width length top bottom} $capacitor_table {
        dict set capacitors $name [dict create top $top bottom $bottom \
            geometry [draw_capacitor capacitor_[string map {. _} $name] $width $length]]
    }
    return $capacitors
}

# Next to a PMOS island the rings stand 3.2 um apart. Neighbouring wells may carry different nets and
# must keep 1.8 um, and an NMOS tap must stand 0.62 um off the well inside ThickGateOx (NW.f1).
proc island_gap {island {next ""}} {
    set kinds [list [dict get $island kind]]
    if {$next ne "" && [dict get $island kind] ne "resistor"} {
        lappend kinds [dict get $next kind]
    }
    return [expr {"pmos" in $kinds ? 3.2 : 1.2}]
}

# a row's span from its first ring to its last, and the middle of its centre island on that span
proc row_extent {row_islands {centre ""}} {
    set left 0.0
    set middle ""
    foreach island $row_islands next [lrange $row_islands 1 end] {
        lassign [dict get $island ring] rx1 -> rx2
        if {$centre in [dict get $island names]} {
            set middle [expr {$left + ($rx2 - $rx1) / 2.0}]
        }
        set span [expr {$left + $rx2 - $rx1}]
        set left [expr {$span + [island_gap $island $next]}]
    }
    if {$centre ne "" && $middle eq ""} {
        error "centre device $centre is not in its row"
    }
    if {$centre eq ""} {
        set middle [expr {$span / 2.0}]
    }
    return [list $span $middle]
}

# Islands from left to right on a common centre line, the first ring at x_cursor. Returns the islands
# with their x, the lowest and highest ring edge, the last ring's right edge and the x after its gap.
proc place_row {row_islands x_cursor} {
    set placed {}
    set ring_bottom 0.0
    set ring_top 0.0
    set right_edge 0.0
    foreach island $row_islands next [lrange $row_islands 1 end] {
        lassign [dict get $island ring] rx1 ry1 rx2 ry2
        set x_origin [snap [expr {$x_cursor - $rx1}]]
        set x_cursor [expr {$x_origin + $rx2 + [island_gap $island $next]}]
        set right_edge [expr {$x_origin + $rx2}]
        set ring_bottom [expr {min($ring_bottom, $ry1)}]
        set ring_top [expr {max($ring_top, $ry2)}]
        dict set island x $x_origin
        lappend placed $island
    }
    return [list $placed $ring_bottom $ring_top $right_edge $x_cursor]
}

# The first x from start, in steps, where a Metal2 stub keeps its spacing to everything taken: a list of
# x and half widths.
proc free_x {start step taken} {
    global stub_width stub_space
    set x [snap $start]
    for {set tries 0} {$tries < 1000} {incr tries} {
        set clear 1
        foreach item $taken {
            lassign $item other half
            if {abs($x - $other) < $half + $stub_width / 2.0 + $stub_space} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
        set x [snap [expr {$x + $step}]]
    }
    error "no room for a stub near $start"
}

# Each terminal of a resistor island leaves on a short Metal3 jog along its bar and turns onto a Metal2
# stub, at the first x past jog_reach that keeps clear of the pads, of what is taken (x and half
# widths) and of what extra lists for the terminal's net. Returns the pins, with y on the island, the
# jogs and what is taken then.
proc resistor_stubs {group x_origin taken {extra {}}} {
    global jog_reach stub_step stub_width stub_space track_width
    set left_x [expr {$x_origin - [dict get $group terminal_x]}]
    set right_x [expr {$x_origin + [dict get $group terminal_x]}]
    lappend taken [list $left_x [dict get $group pad_half]] [list $right_x [dict get $group pad_half]]
    set pins {}
    set jogs {}
    foreach name [dict get $group names] bar_y [dict get $group bars] {
        set xs {}
        foreach side {left right} terminal_x [list $left_x $right_x] direction {1 -1} {
            if {[list $name $side] in [dict get $group joined]} continue
            set net [dict get [resistor $name] $side]
            set avoid $taken
            if {[dict exists $extra $net]} {
                lappend avoid {*}[dict get $extra $net]
            }
            set x [free_x [expr {$terminal_x + $direction * $jog_reach}] [expr {$direction * $stub_step}] $avoid]
            lappend taken [list $x [expr {$stub_width / 2.0}]]
            lappend jogs [list $terminal_x $x $bar_y]
            lappend pins [list $net $x $bar_y terminal]
            lappend xs $x
        }
        if {[llength $xs] == 2 && [lindex $xs 1] - [lindex $xs 0] < $track_width + $stub_space} {
            error "the jogs of $name meet"
        }
    }
    return [list $pins $jogs $taken]
}

# Pins of one transistor island placed at x0: its diffusion columns and its gates (a dummy's gate takes
# the net of its column, so that netgen drops it as shorted).
proc finger_pins {island x0} {
    set gate_to_diffcont [dict get $sg13g2::ruleset gate_to_diffcont]
    set sd_pins {}
    set gate_pins {}
    set gates [dict get $island gates]
    set gate_length [dict get $island length]
    set index 0
    foreach piece [dict get $island pieces] {
        lassign $piece fingers columns
        set last [expr {$index + [llength $fingers] - 1}]
        set piece_gates [lrange $gates $index $last]
        set index [expr {$last + 1}]
        foreach finger $fingers gate $piece_gates column [lrange $columns 0 end-1] {
            set net [expr {$finger eq "dummy" ? $column : [dict get [device $finger] gate]}]
            lappend gate_pins [list $net [expr {$x0 + $gate}] [dict get $island contact_y] gate]
        }
        for {set k 0} {$k < [llength $columns]} {incr k} {
            if {$k < [llength $piece_gates]} {
                set x [expr {[lindex $piece_gates $k] - $gate_length / 2.0 - $gate_to_diffcont}]
            } else {
                set x [expr {[lindex $piece_gates end] + $gate_length / 2.0 + $gate_to_diffcont}]
            }
            lappend sd_pins [list [lindex $columns $k] [expr {$x0 + $x}] [dict get $island diffusion_y] column]
        }
    }
    return [list $sd_pins $gate_pins]
}

# Pins of a placed row, each a net, an x, a y above the centre line and a kind. Returns the source and
# drain pins, the gate pins and the resistor jogs.
proc island_pins {placed} {
    global ring_half stub_width
    set sd_pins {}
    set gate_pins {}
    set row_jogs {}
    foreach island $placed {
        set x0 [dict get $island x]
        lassign [dict get $island ring] rx1 ry1
        set ring_pin [list [dict get $island body] [expr {$x0 + $rx1 + $ring_half}] [expr {$ry1 + $ring_half}] ring]
        if {[dict get $island kind] eq "resistor"} {
            lassign [resistor_stubs $island $x0 [list [list [lindex $ring_pin 1] [expr {$stub_width / 2.0}]]]] \
                pins jogs
            lappend sd_pins {*}$pins $ring_pin
            lappend row_jogs {*}$jogs
            continue
        }
        lassign [finger_pins $island $x0] columns gates
        lappend sd_pins {*}$columns
        lappend gate_pins {*}$gates
        lappend sd_pins $ring_pin
    }
    return [list $sd_pins $gate_pins $row_jogs]
}

# nets of a channel in the order of their first pin, after those already listed
proc pin_nets {pins {nets {}}} {
    foreach pin $pins {
        if {[lindex $pin 0] ni $nets} {lappend nets [lindex $pin 0]}
    }
    return $nets
}

# track of each net from base up, and the top of the channel
proc channel_tracks {base nets} {
    global track_space
    set tracks {}
    set y $base
    foreach net $nets {
        set half [track_half $net]
        set y [expr {$y + $track_space / 2.0 + $half}]
        dict set tracks $net [snap $y]
        set y [expr {$y + $half + $track_space / 2.0}]
    }
    return [list $tracks $y]
}

# Stack the source channel from base, the row and its gate channel. The row keeps row_clearance from
# the rings of the row below, whose top is below_top. Returns the row's centre line, its tracks, the
# top of its rings and the top of its gate channel.
proc stack_row {base sd_nets gate_nets ring_bottom ring_top below_top} {
    global channel_margin row_clearance
    lassign [channel_tracks 0.0 $sd_nets] -> sd_height
    set sd_base $base
    set y_origin [expr {$sd_base + $sd_height + $channel_margin - $ring_bottom}]
    if {$below_top ne "" && $y_origin + $ring_bottom < $below_top + $row_clearance} {
        set shift [expr {$below_top + $row_clearance - ($y_origin + $ring_bottom)}]
        set sd_base [expr {$sd_base + $shift}]
        set y_origin [expr {$y_origin + $shift}]
    }
    set y_origin [snap $y_origin]
    lassign [channel_tracks $sd_base $sd_nets] sd_tracks
    lassign [channel_tracks [expr {$y_origin + $ring_top + $channel_margin}] $gate_nets] gate_tracks top
    return [dict create y $y_origin sd_tracks $sd_tracks gate_tracks $gate_tracks \
        ring_top [expr {$y_origin + $ring_top}] top $top]
}

proc shift_pins {pins y} {
    set moved {}
    foreach pin $pins {
        lset pin 2 [expr {$y + [lindex $pin 2]}]
        lappend moved $pin
    }
    return $moved
}

# Resistor islands are turned a quarter so that their bars lie along x.
proc place_cells {placed y} {
    foreach island $placed {
        box values [um [dict get $island x]] [um $y] [um [dict get $island x]] [um $y]
        if {[dict get $island kind] eq "resistor"} {
            getcell [dict get $island cell] 90 child 0 0
        } else {
            getcell [dict get $island cell] child 0 0
        }
    }
}

proc paint_jogs {jogs base} {
    global track_width
    set half [expr {$track_width / 2.0}]
    foreach jog $jogs {
        lassign $jog terminal_x x bar_y
        set y [expr {$base + $bar_y}]
        paint_rect metal3 [expr {min($terminal_x, $x) - $half}] [expr {$y - $half}] \
            [expr {max($terminal_x, $x) + $half}] [expr {$y + $half}]
        paint_via via2 $terminal_x $y
        paint_via via2 $x $y
    }
}

# Place rows of islands bottom to top, each on its own centre line and centred on the widest row. The
# gate tracks of outer_nets are taken last, furthest from the row. Returns the rows, the top of the last
# gate channel, and the right edge of the rings and of the gap after them.
proc lay_rows {islands {outer_nets {}}} {
    set widest [tcl::mathfunc::max {*}[lmap row $islands {lindex [row_extent $row] 0}]]
    set rows {}
    set y_cursor 0.0
    set previous_ring_top ""
    set ring_right 0.0
    set gap_right 0.0
    foreach row_islands $islands {
        lassign [row_extent $row_islands] span middle
        lassign [place_row $row_islands [snap [expr {$widest / 2.0 - $middle}]]] \
            placed ring_bottom ring_top right_edge x_cursor
        set ring_right [expr {max($ring_right, $right_edge)}]
        set gap_right [expr {max($gap_right, $x_cursor)}]

        lassign [island_pins $placed] sd_pins gate_pins row_jogs
        set gate_nets [pin_nets $gate_pins]
        set gate_nets [concat [lmap net $gate_nets {expr {$net in $outer_nets ? [continue] : $net}}] \
            [lmap net $gate_nets {expr {$net in $outer_nets ? $net : [continue]}}]]
        set stack [stack_row $y_cursor [pin_nets $sd_pins] $gate_nets $ring_bottom $ring_top $previous_ring_top]
        set y_origin [dict get $stack y]
        set y_cursor [dict get $stack top]
        set previous_ring_top [dict get $stack ring_top]

        place_cells $placed $y_origin
        paint_jogs $row_jogs $y_origin
        lappend rows [dict create y $y_origin sd_pins [shift_pins $sd_pins $y_origin] \
            gate_pins [shift_pins $gate_pins $y_origin] \
            sd_tracks [dict get $stack sd_tracks] gate_tracks [dict get $stack gate_tracks]]
    }
    return [list $rows $y_cursor $ring_right $gap_right]
}

# x of every pin and y of every track of each net, over all rows
proc net_spans {rows} {
    set net_pins {}
    set net_tracks {}
    foreach row $rows {
        foreach {pins_key tracks_key} {sd_pins sd_tracks gate_pins gate_tracks} {
            dict for {net track_y} [dict get $row $tracks_key] {
                dict lappend net_tracks $net $track_y
            }
            foreach pin [dict get $row $pins_key] {
                dict lappend net_pins [lindex $pin 0] [lindex $pin 1]
            }
        }
    }
    return [list $net_pins $net_tracks]
}

# Port trunks on Metal4 from start to the right, in trunk_order, those in wide_trunks wide_width across.
# Fills trunk_x and trunk_width, and returns the right edge.
proc place_trunks {start} {
    global trunk_order wide_trunks wide_width track_width trunk_space ports trunk_x trunk_width
    set trunk_x {}
    set trunk_width {}
    set x $start
    foreach net $trunk_order {
        set width [expr {$net in $wide_trunks ? $wide_width : $track_width}]
        dict set trunk_x $net [snap [expr {$x + $width / 2.0}]]
        dict set trunk_width $net $width
        set x [expr {$x + $width + $trunk_space}]
    }
    foreach net $ports {
        if {![dict exists $trunk_x $net]} {
            error "port $net has no trunk"
        }
    }
    return $x
}

# Each link runs at the x of one of its own pins, the one nearest the pins' mean that keeps clear of
# the links already placed. A link of a quiet net keeps apart_space from those of the noisy nets.
# Links go into trunk_x and trunk_width like trunks, and the links are returned.
proc place_links {net_tracks net_pins {quiet_nets {}} {noisy_nets {}} {apart_space 0.0}} {
    global track_width track_space trunk_x trunk_width
    set links {}
    dict for {net ys} $net_tracks {
        if {[llength $ys] < 2 || [dict exists $trunk_x $net]} continue
        set xs [dict get $net_pins $net]
        set mean [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $track_width}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $track_width}]
        set candidates {}
        foreach x [lsort -real -unique $xs] {
            lappend candidates [list [expr {abs($x - $mean)}] $x]
        }
        set chosen ""
        foreach candidate [lsort -real -index 0 $candidates] {
            set x [lindex $candidate 1]
            set clear 1
            foreach {other placed} $links {
                lassign $placed other_x other_low other_high
                set space [expr {$track_width + $track_space}]
                if {($net in $quiet_nets && $other in $noisy_nets) || ($net in $noisy_nets && $other in $quiet_nets)} {
                    set space $apart_space
                }
                if {abs($other_x - $x) < $space && $low < $other_high && $other_low < $high} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            error "no room for the link of $net"
        }
        lappend links $net [list $chosen $low $high]
        dict set trunk_x $net $chosen
        dict set trunk_width $net $track_width
    }
    return $links
}

# A stub runs from its pin to the far edge of its track. Ring pins take a via from the ring's Metal1
# first. Stubs from a via (ring pins and resistor jogs) start behind it, so that the via has its
# Metal2 end cap (V2.c1). Returns the track heights of each net with a trunk or link, and the first
# 0.6 um of each net's first track.
proc paint_routes {rows} {
    global stub_width wide_nets trunk_x trunk_width
    set half_stub [expr {$stub_width / 2.0}]
    set trunk_spans {}
    set track_boxes {}
    foreach row $rows {
        foreach {pins_key tracks_key} {sd_pins sd_tracks gate_pins gate_tracks} {
            set tracks [dict get $row $tracks_key]
            set spans {}
            foreach pin [dict get $row $pins_key] {
                lassign $pin net x y kind
                set track_y [dict get $tracks $net]
                set toward [expr {$track_y > $y ? 1.0 : -1.0}]
                set start $y
                if {$kind eq "ring"} {
                    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                    paint_via via1 $x $y
                }
                if {$kind in {ring terminal}} {
                    set start [expr {$y - $toward * 0.15}]
                }
                set end [expr {$track_y + $toward * [track_half $net]}]
                paint_rect metal2 [expr {$x - $half_stub}] $start [expr {$x + $half_stub}] $end
                paint_via via2 $x $track_y
                dict lappend spans $net $x
            }
            dict for {net xs} $spans {
                set track_y [dict get $tracks $net]
                set half [track_half $net]
                if {[dict exists $trunk_x $net]} {
                    set tx [dict get $trunk_x $net]
                    set trunk_half [expr {[dict get $trunk_width $net] / 2.0}]
                    lappend xs [expr {$tx - $trunk_half + $half_stub}] [expr {$tx + $trunk_half - $half_stub}]
                    # four cuts where a wide track meets its trunk
                    if {$net in $wide_nets} {
                        foreach dx {-0.25 0.25} {
                            foreach dy {-0.25 0.25} {
                                paint_via via3 [expr {$tx + $dx}] [expr {$track_y + $dy}]
                            }
                        }
                    } else {
                        paint_via via3 $tx $track_y
                    }
                    dict lappend trunk_spans $net $track_y
                }
                set low [expr {[tcl::mathfunc::min {*}$xs] - $half_stub}]
                set high [expr {[tcl::mathfunc::max {*}$xs] + $half_stub}]
                # Metal3 minimum area
                set short [expr {0.6 - ($high - $low)}]
                if {$short > 0} {
                    set low [expr {$low - $short / 2.0}]
                    set high [expr {$high + $short / 2.0}]
                }
                paint_rect metal3 $low [expr {$track_y - $half}] $high [expr {$track_y + $half}]
                if {![dict exists $track_boxes $net]} {
                    dict set track_boxes $net [list $low [expr {$track_y - $half}] \
                        [expr {$low + 0.6}] [expr {$track_y + $half}]]
                }
            }
        }
    }
    return [list $trunk_spans $track_boxes]
}

# Trunks and links over their tracks, the ports running on to the top edge and a net in reach also over
# the low and high y given there. Returns the extent of each.
proc paint_trunks {trunk_spans layout_top {reach {}}} {
    global ports trunk_x trunk_width
    set trunk_reach {}
    dict for {net ys} $trunk_spans {
        set tx [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - [track_half $net]}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + [track_half $net]}]
        if {$net in $ports} {
            set high $layout_top
        }
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] reach_low reach_high
            set low [expr {min($low, $reach_low)}]
            set high [expr {max($high, $reach_high)}]
        }
        paint_rect metal4 [expr {$tx - $half}] $low [expr {$tx + $half}] $high
        dict set trunk_reach $net [list $low $high]
    }
    return $trunk_reach
}

# A TopMetal1 tab leaves the top plate at x upward to pad_y2, and drops through TopVia1 and Via4 onto the
# Metal4 below, over a Metal5 pad from pad_y1.
proc plate_tab {x tab_y pad_y1 pad_y2} {
    global tab_half
    paint_rect metal6 [expr {$x - $tab_half}] [expr {$tab_y - 2.0 * $tab_half}] [expr {$x + $tab_half}] $pad_y2
    paint_rect metal5 [expr {$x - 0.5}] $pad_y1 [expr {$x + 0.5}] $pad_y2
    paint_via via4 $x [expr {$pad_y1 + 0.5}]
    paint_rect via5 [expr {$x - 0.31}] [expr {$pad_y2 - 1.0}] [expr {$x + 0.31}] [expr {$pad_y2 - 0.38}]
}

# port labels at the top of their trunks, in the schematic's order
proc label_ports {layout_top} {
    global ports trunk_x trunk_width
    set index 1
    foreach net $ports {
        set tx [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        box values [um [expr {$tx - $half}]] [um [expr {$layout_top - 1.0}]] [um [expr {$tx + $half}]] [um $layout_top]
        label $net c metal4
        port make $index
        incr index
    }
}

# Label each probed net on its first Metal3 track, so that extraction keeps its name.
proc label_probes {probe_nets track_boxes} {
    foreach net $probe_nets {
        if {![dict exists $track_boxes $net]} {
            error "probed net $net has no track"
        }
        lassign [dict get $track_boxes $net] x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c metal3
    }
}

# Draw the block's islands from row_table and lay them out in rows in the placed cell; returns the
# islands, the rows, the layout's top and the rows' right edge.
proc place_islands {cell} {
    global row_table
    read_tables
    set islands [lmap members $row_table {draw_islands $members}]
    check_placed
    load ${cell}_placed -force
    box values 0 0 0 0
    lassign [lay_rows $islands] rows layout_top -> row_right
    return [list $islands $rows $layout_top $row_right]
}

# Route the rows: sources and drains drop on Metal2 to Metal3 tracks below their row, gates rise to tracks
# above it, ports reach Metal4 trunks right of the rows, and any other net that spans channels is joined
# by a Metal4 link over the rows. Returns the layout's right edge, the trunks' spans and the tracks' boxes.
proc route_rows {rows row_right} {
    lassign [net_spans $rows] net_pins net_tracks
    set layout_right [place_trunks [expr {$row_right + 1.0}]]
    place_links $net_tracks $net_pins
    lassign [paint_routes $rows] trunk_spans track_boxes
    return [list $layout_right $trunk_spans $track_boxes]
}
