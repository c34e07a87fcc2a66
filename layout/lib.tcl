# Layout helpers shared by the block scripts: painting, reading back saved cells, and drawing the kit
# devices as islands.

# drawing grid, via cut and the gap between the diffusion pieces of one island (um)
set grid 0.005
set via_size 0.2
set piece_gap 0.3

# A block builds in its own Magic folder, which is emptied first, and writes its GDS to build/gds.
proc start_block {cell} {
    global root magdir gdsdir
    set magdir [file join $root build mag $cell]
    set gdsdir [file join $root build gds]
    file delete -force $magdir
    file mkdir $magdir $gdsdir
    cd $magdir
    drc off
}

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_via {layer x y} {
    global via_size
    set half [expr {$via_size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "no device $name in the table"
    }
    return [dict get $devices $name]
}

proc resistor {name} {
    global resistors
    if {![dict exists $resistors $name]} {
        error "no resistor $name in the table"
    }
    return [dict get $resistors $name]
}

# intervals that touch or overlap become one
proc merge_spans {spans} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# rectangles of a saved .mag by layer, in um
# Magic saves a cell in units of 10 nm, or of 5 nm with "magscale 1 2" when anything needs them.
proc read_rects {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {\nmagscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set layer ""
    set rects {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    return $rects
}

proc bounds {rects} {
    if {![llength $rects]} {
        error "no rectangles to bound"
    }
    return [list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
        [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]]
}

proc layer_rects {rects layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} {
            lappend found {*}[dict get $rects $layer]
        }
    }
    return $found
}

# Read back a transistor cell: its gates, gate contacts, diffusion and poly extents and, if it has
# one, its guard ring.
proc read_device {cell kind} {
    set rects [read_rects $cell]
    set gate_type [expr {$kind eq "pmos" ? "hvpmos" : "hvnmos"}]
    set diffusion_types [expr {$kind eq "pmos" ? {hvpdiff hvpdiffc} : {hvndiff hvndiffc}}]
    set ring_type [expr {$kind eq "pmos" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]

    set gate_rects [layer_rects $rects $gate_type]
    set gates {}
    foreach span [merge_spans [lmap r $gate_rects {list [lindex $r 0] [lindex $r 2]}]] {
        lappend gates [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    lassign [bounds $gate_rects] -> gate_y1 -> gate_y2
    lassign [bounds [layer_rects $rects polycont]] -> contact_y1 -> contact_y2
    lassign [bounds [layer_rects $rects $diffusion_types]] diffusion_x1 -> diffusion_x2
    lassign [bounds [layer_rects $rects [list poly polycont $gate_type]]] -> poly_y1 -> poly_y2

    set geometry [dict create gates $gates \
        diffusion_y [expr {($gate_y1 + $gate_y2) / 2.0}] \
        contact_y [expr {($contact_y1 + $contact_y2) / 2.0}] \
        diffusion_x [list $diffusion_x1 $diffusion_x2] \
        poly_y [list $poly_y1 $poly_y2]]
    set ring [layer_rects $rects $ring_type]
    if {[llength $ring]} {
        dict set geometry ring [bounds $ring]
    }
    return $geometry
}

# Spread an island's fingers over its devices. Returns one record for each piece of diffusion: its
# fingers (device or dummy) and the net of each of its columns, where column k lies left of finger k.
# Neighbouring fingers in a piece share a column, and the columns alternate between sources and drains.
proc assign_columns {pattern names} {
    set all_fingers {}
    set pieces {}
    foreach text [split $pattern |] {
        set fingers {}
        foreach letter [split $text ""] {
            if {$letter eq "d"} {
                lappend fingers dummy
            } else {
                set index [expr {[scan $letter %c] - 65}]
                if {$index < 0 || $index >= [llength $names]} {
                    error "pattern $pattern has no device for $letter"
                }
                lappend fingers [lindex $names $index]
            }
        }
        if {![llength $fingers]} {
            error "pattern $pattern has an empty piece"
        }
        lappend all_fingers {*}$fingers
        lappend pieces $fingers
    }

    foreach name $names {
        set wanted [dict get [device $name] fingers]
        set drawn [llength [lsearch -all -exact $all_fingers $name]]
        if {$wanted != $drawn} {
            error "$name has $wanted fingers in the table and $drawn in $pattern"
        }
    }

    set records {}
    foreach fingers $pieces {
        set count [llength $fingers]
        set found ""

        # Column k is a source column when k + offset is odd.
        foreach offset {0 1} {
            set columns {}
            set fits 1
            for {set k 0} {$k <= $count} {incr k} {
                set side [expr {($k + $offset) % 2 ? "source" : "drain"}]
                set nets {}
                foreach finger [list [expr {$k - 1}] $k] {
                    if {$finger < 0 || $finger >= $count} continue
                    set name [lindex $fingers $finger]
                    if {$name eq "dummy"} continue
                    lappend nets [dict get [device $name] $side]
                }
                set nets [lsort -unique $nets]
                if {[llength $nets] > 1} {
                    set fits 0
                    break
                }
                lappend columns [lindex $nets 0]
            }
            if {$fits} {
                set found $columns
                break
            }
        }
        if {$found eq ""} {
            error "pattern $pattern puts two nets on one column"
        }

        # A dummy's outer column takes the net of its inner one, and its gate goes on the same net, so
        # that netgen drops it as a shorted device.
        if {[lindex $found 0] eq ""} {
            lset found 0 [lindex $found 1]
        }
        if {[lindex $found end] eq ""} {
            lset found end [lindex $found end-1]
        }
        if {[lsearch -exact $found ""] >= 0} {
            error "pattern $pattern leaves a column without a net"
        }
        lappend records [list $fingers $found]
    }
    return $records
}

# Draw one island in its own cell and return its geometry.
# Gate contacts are drawn on top only. The ring is then held 1 um off the cell's core, because at the
# generator's own distance its implant cuts into the gates' pSD enclosure (pSD.i, pSD.j of the maximal
# deck) at the bare poly ends.
# An island of several pieces of diffusion is drawn piece by piece without a ring, and the kit's guard
# ring routine then draws one ring at the distances that the generator keeps around a single piece.
proc draw_island {cell kind width length pieces} {
    global piece_gap
    set parameters [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        [list w $width l $length topc 1 botc 0 doports 0]]

    if {[llength $pieces] == 1} {
        load $cell -force
        box values 0 0 0 0
        sg13g2::sg13_hv_${kind}_draw [dict merge $parameters \
            [list nf [lindex $pieces 0] guard 1 set_y_to_guard 1.0]]
        save $cell
        return [read_device $cell $kind]
    }

    # one cell for each length of piece
    set drawn {}
    foreach count [lsort -unique -integer $pieces] {
        set piece_cell ${cell}_$count
        load $piece_cell -force
        box values 0 0 0 0
        sg13g2::sg13_hv_${kind}_draw [dict merge $parameters [list nf $count guard 0]]
        save $piece_cell
        dict set drawn $count [read_device $piece_cell $kind]
    }

    # pieces side by side
    set offsets {}
    set x 0.0
    foreach count $pieces {
        lassign [dict get $drawn $count diffusion_x] x1 x2
        set offset [snap [expr {$x - $x1}]]
        lappend offsets $offset
        set x [expr {$offset + $x2 + $piece_gap}]
    }
    set span [expr {$x - $piece_gap}]
    set shift [snap [expr {-$span / 2.0}]]

    load $cell -force
    set gates {}
    foreach count $pieces offset $offsets {
        set offset [expr {$offset + $shift}]
        box values [um $offset] 0 [um $offset] 0
        getcell ${cell}_$count child 0 0
        foreach gate [dict get $drawn $count gates] {
            lappend gates [expr {$gate + $offset}]
        }
    }

    # ring
    set rules $sg13g2::ruleset
    set first [dict get $drawn [lindex $pieces 0]]
    lassign [dict get $first poly_y] poly_y1 poly_y2
    set center_y [snap [expr {($poly_y1 + $poly_y2) / 2.0}]]
    set half_x [expr {max(-$shift, $span + $shift) + [dict get $rules diff_spacing] \
        + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set half_y [expr {max($poly_y2 - $center_y, $center_y - $poly_y1) + 1.0}]
    set ring_types [dict get {
        pmos {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_surround 0.62}
        nmos {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    } $kind]
    box values 0 [um $center_y] 0 [um $center_y]
    sg13g2::guard_ring [expr {2.0 * $half_x}] [expr {2.0 * $half_y}] \
        [dict merge $rules $parameters $ring_types]
    save $cell

    set ring [layer_rects [read_rects $cell] [expr {$kind eq "pmos" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]]
    return [dict create gates $gates \
        diffusion_y [dict get $first diffusion_y] \
        contact_y [dict get $first contact_y] \
        ring [bounds $ring]]
}

# Draw a resistor island in its own cell and return its geometry as placed, turned a quarter clockwise:
# the bars from the lowest up, each bar's terminals at -terminal_x (left) and +terminal_x (right), the
# half width of the Metal2 pad on each terminal, and the ring. Each strap (a bar's index and a side)
# joins that terminal to the same one of the next bar up on Metal2. The bars are rppd, or rhigh where the
# island's first device is named in the global list rhigh_resistors.
proc draw_resistors {cell width length count {straps {}}} {
    global rhigh_resistors
    set kind rppd
    set bar_layer ppolyres
    if {[info exists rhigh_resistors] && [string range $cell [string length resistors_] end] in $rhigh_resistors} {
        set kind rhigh
        set bar_layer xpolyres
    }
    set parameters [dict merge [sg13g2::${kind}_defaults] [list w $width l $length nx $count bar 0 doports 0]]

    # The straps are drawn on a second copy because Magic warns when a saved cell is saved again.
    set bare [expr {[llength $straps] ? "${cell}_bare" : $cell}]
    load $bare -force
    box values 0 0 0 0
    sg13g2::${kind}_draw $parameters
    save $bare
    set rects [read_rects $bare]

    set bar_x [lsort -real -decreasing [lmap r [layer_rects $rects $bar_layer] \
        {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}]]
    if {[llength $straps]} {
        load $cell -force
        box values 0 0 0 0
        sg13g2::${kind}_draw $parameters
        set pads [layer_rects $rects metal2]
        foreach strap $straps {
            lassign $strap index side
            set here [lmap r $pads {if {([lindex $r 1] > 0) == ($side eq "right")} {set r} continue}]
            lassign [bounds $here] -> pad_y1 -> pad_y2
            paint_rect metal2 [lindex $bar_x $index] $pad_y1 [lindex $bar_x [expr {$index + 1}]] $pad_y2
        }
        save $cell
    }

    if {[llength $bar_x] != $count} {
        error "$cell: [llength $bar_x] bars drawn for $count resistors"
    }
    set top_contacts [lmap r [layer_rects $rects polycont] {if {[lindex $r 1] > 0} {set r} continue}]
    lassign [bounds $top_contacts] -> contact_y1 -> contact_y2
    set terminal [expr {($contact_y1 + $contact_y2) / 2.0}]
    set pads [lmap r [layer_rects $rects metal2] {if {[lindex $r 1] > 0} {set r} continue}]
    lassign [bounds $pads] -> pad_y1 -> pad_y2
    lassign [bounds [layer_rects $rects psubdiffcont]] rx1 ry1 rx2 ry2

    # (x, y) goes to (y, -x)
    return [dict create cell $cell \
        bars [lmap x $bar_x {expr {-$x}}] \
        terminal_x $terminal \
        pad_half [expr {max($pad_y2 - $terminal, $terminal - $pad_y1)}] \
        ring [list $ry1 [expr {-$rx2}] $ry2 [expr {-$rx1}]]]
}

# Draw a MIM capacitor in its own cell and return its top plate (TopMetal1) and bottom plate (Metal5).
proc draw_capacitor {cell width length} {
    load $cell -force
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $width l $length guard 0 doports 0]]
    save $cell

    set rects [read_rects $cell]
    set geometry [dict create cell $cell]
    # The contact layer stands for the top plate's TopMetal1 too.
    foreach {key layers} {top {mimcapcontact metal6} bottom metal5} {
        dict set geometry $key [bounds [layer_rects $rects $layers]]
    }
    return $geometry
}

# Magic writes rppd without its EXTBlock layer, which the kit's DRC and any reader of the GDS need to
# see the resistors, so a KLayout step adds it on the way to the final file.
proc write_gds {cell gdsdir root {resistors 1}} {
    # A block without rppd gets no EXTBlock, and add_extblock.py refuses it, so Magic writes it directly.
    if {!$resistors} {
        gds write [file join $gdsdir $cell.gds]
        return
    }
    set magic_gds [file join $gdsdir ${cell}_magic.gds]
    gds write $magic_gds
    exec python3 [file join $root layout/add_extblock.py] $magic_gds [file join $gdsdir $cell.gds] 2>@ stderr
    file delete $magic_gds
}
