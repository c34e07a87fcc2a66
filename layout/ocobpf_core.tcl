# ocobpf_core layout: run by Magic in batch from the project root (make layout)

set root [pwd]
set magdir [file join $root build mag]
set gdsdir [file join $root build gds]
file delete -force $magdir
file mkdir $magdir $gdsdir
cd $magdir
drc off

# grid and wiring pitch (um)
set grid 0.005
set track_pitch 0.8
set track_width 0.3
set stub_width 0.2
set via_size 0.2
set channel_margin 0.5
set row_clearance 3.5
set trunk_space 0.5
set ring_half 0.08

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
# The finger width is per finger, as the generators take it. XMS2 is drawn as two fingers of half the
# schematic width, and XMS4 as eight of twice the width, to keep the level shifters in one short row. XMO4 is drawn as four fingers of a quarter, so that the X pair can share a centroid,
# and XMS1 is split the same way: it sets the X-stage current against XMO4, and narrow fingers alone
# lowered the inductance by about a fifth. Netgen merges the fingers back into one device.
set device_table {
    cf.XMI1   nmos 1.0  0.45  1 cf.ENB EN       VSS     VSS
    cf.XMI2   pmos 2.0  0.4   1 cf.ENB EN       VDD     VDD
    cf.XMB1   pmos 5.0  2.0   8 cf.VCN VC       VDD     VDD
    cf.XMB2   nmos 8.0  2.0   4 cf.VCN cf.VCN   VSS     VSS
    cf.XMB3   nmos 1.0  0.45  1 cf.VCN cf.ENB   VSS     VSS
    cf.XMS2   pmos 6.0  1.0   2 VSS    VREF     cf.B    cf.B
    cf.XMS4   pmos 10.0 2.0   8 cf.B   VC       VDD     VDD
    cf.XMS1   nmos 1.2  1.0   4 VDD    cf.B     cf.S1   VSS
    cf.XMS5   pmos 6.0  1.0   4 cf.A   cf.A     cf.S1   cf.S1
    cf.XMS3   nmos 8.0  2.0   8 cf.A   cf.VCN   VSS     VSS
    cf.XMO3   pmos 7.5  1.0   4 cf.DN  cf.A     P       P
    cf.XMO4   nmos 1.5  1.0   4 cf.DP  cf.B     P       VSS
    cf.XMP1   pmos 5.0  0.5   8 cf.DP1 cf.DP    VDD     VDD
    cf.XMP1C  pmos 5.0  1.0  24 cf.DP  VCASP    cf.DP1  VDD
    cf.XMP2   pmos 5.0  0.5   8 cf.DP2 cf.DP    VDD     VDD
    cf.XMP2C  pmos 5.0  1.0  24 T      VCASP    cf.DP2  VDD
    cf.XMP3   pmos 5.0  0.5   8 cf.DP3 cf.DP    VDD     VDD
    cf.XMP3C  pmos 5.0  1.0  24 cf.NI  VCASP    cf.DP3  VDD
    cf.XMN1   nmos 3.75 0.5   4 cf.DN1 cf.DN    VSS     VSS
    cf.XMN1C  nmos 5.0  1.0   12 cf.DN  VCASN    cf.DN1  VSS
    cf.XMN2   nmos 3.75 0.5   4 cf.DN2 cf.DN    VSS     VSS
    cf.XMN2C  nmos 5.0  1.0   12 T      VCASN    cf.DN2  VSS
    cf.XMN3   nmos 3.75 0.5   4 cf.DN3 cf.DN    VSS     VSS
    cf.XMN3C  nmos 5.0  1.0   12 cf.PI  VCASN    cf.DN3  VSS
    cf.XMQ1   nmos 5.0  1.0   6 cf.NI1 cf.NI    VSS     VSS
    cf.XMQ1C  nmos 5.0  1.0   12 cf.NI  VCASN    cf.NI1  VSS
    cf.XMQ2   nmos 5.0  1.0   6 cf.NQ2 cf.NI    VSS     VSS
    cf.XMQ2C  nmos 5.0  1.0   12 P      VCASN    cf.NQ2  VSS
    cf.XMQ3   nmos 5.0  1.0   6 cf.NQ3 cf.NI    VSS     VSS
    cf.XMQ3C  nmos 5.0  1.0   12 P      VCASN    cf.NQ3  VSS
    cf.XMR1   pmos 5.0  1.0  16 cf.PI1 cf.PI    VDD     VDD
    cf.XMR1C  pmos 5.0  1.0  32 cf.PI  VCASP    cf.PI1  VDD
    cf.XMR2   pmos 5.0  1.0  16 cf.PR2 cf.PI    VDD     VDD
    cf.XMR2C  pmos 5.0  1.0  32 P      VCASP    cf.PR2  VDD
    cf.XMR3   pmos 5.0  1.0  16 cf.PR3 cf.PI    VDD     VDD
    cf.XMR3C  pmos 5.0  1.0  32 P      VCASP    cf.PR3  VDD
    vf.XMI1   nmos 1.0  0.45  1 vf.ENB EN       VSS     VSS
    vf.XMI2   pmos 2.0  0.4   1 vf.ENB EN       VDD     VDD
    vf.XMB1   pmos 5.0  2.0   8 vf.VCN VC       VDD     VDD
    vf.XMB2   nmos 8.0  2.0   4 vf.VCN vf.VCN   VSS     VSS
    vf.XMB3   nmos 1.0  0.45  1 vf.VCN vf.ENB   VSS     VSS
    vf.XMS2   pmos 6.0  1.0   2 VSS    T        vf.B    vf.B
    vf.XMS4   pmos 10.0 2.0   8 vf.B   VC       VDD     VDD
    vf.XMS1   nmos 1.2  1.0   4 VDD    vf.B     vf.S1   VSS
    vf.XMS5   pmos 6.0  1.0   4 vf.A   vf.A     vf.S1   vf.S1
    vf.XMS3   nmos 8.0  2.0   8 vf.A   vf.VCN   VSS     VSS
    vf.XMO3   pmos 7.5  1.0   4 vf.DN  vf.A     P       P
    vf.XMO4   nmos 1.5  1.0   4 vf.DP  vf.B     P       VSS
    vf.XMP1   pmos 5.0  0.5   8 vf.DP  vf.DP    VDD     VDD
    vf.XMN1   nmos 3.75 0.5   4 vf.DN  vf.DN    VSS     VSS
    XMI1      nmos 1.0  0.45  1 ENB    EN       VSS     VSS
    XMI2      pmos 2.0  0.4   1 ENB    EN       VDD     VDD
    XMHT1     nmos 2.0  0.45  1 T      ENB      VREF    VSS
    XMHT2     pmos 4.0  0.4   1 T      EN       VREF    VDD
    XMHP1     nmos 2.0  0.45  1 P      ENB      VREF    VSS
    XMHP2     pmos 4.0  0.4   1 P      EN       VREF    VDD
}

# rows, bottom to top
# Each row gives its extra room (um, left below its source channel for series resistors) and its
# islands. An island is a device name, or a matched group: a finger pattern (d for a dummy, A for
# the first device) and the devices. A letter stands for one finger, and the fingers that share a
# drain must belong to one device.
set row_table {
    {3 {
        {dAABBCCCCAABBBBCCAAd cf.XMQ1 cf.XMQ2 cf.XMQ3}
        cf.XMQ1C cf.XMQ2C cf.XMQ3C
    }}
    {3 {
        {dAABBCCCCBBAAd cf.XMN1 cf.XMN2 cf.XMN3}
        cf.XMN1C cf.XMN2C cf.XMN3C vf.XMN1
    }}
    {0 {cf.XMB2 cf.XMB3 cf.XMI1 XMI1 XMHT1 XMHP1 vf.XMI1 vf.XMB3 vf.XMB2}}
    {0 {cf.XMS3 cf.XMS1 {dAABBBBAAd cf.XMO4 vf.XMO4} vf.XMS1 vf.XMS3}}
    {0 {cf.XMS5 cf.XMS2 cf.XMS4 {dAABBBBAAd cf.XMO3 vf.XMO3} vf.XMS4 vf.XMS2 vf.XMS5}}
    {3 {
        {dAABBCCCCBBAAAABBCCCCBBAAd cf.XMP1 cf.XMP2 cf.XMP3}
        cf.XMP1C cf.XMP2C cf.XMP3C vf.XMP1
    }}
    {0 {cf.XMB1 cf.XMI2 XMI2 XMHT2 XMHP2 vf.XMI2 vf.XMB1}}
    {3 {
        {dAABBCCCCBBAAAABBCCCCBBAAAABBCCCCBBAAAABBCCCCBBAAd cf.XMR1 cf.XMR2 cf.XMR3}
    }}
    {0 {cf.XMR1C cf.XMR2C cf.XMR3C}}
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
set ports {VDD VSS EN VC VREF VCASP VCASN T P}
set trunk_order {VSS VDD EN VC VREF VCASP VCASN T P}
set wide_trunks {VDD VSS}

# helpers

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

# Read back an island's geometry from its saved .mag (units of 5 nm): the gates, the gate contacts and
# the guard ring contacts.
proc read_island {cell kind} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    if {![regexp {magscale 1 2} $text]} {
        error "$cell.mag is not at magscale 1 2"
    }
    set gate_type [expr {$kind eq "pmos" ? "hvpmos" : "hvnmos"}]
    set ring_type [expr {$kind eq "pmos" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]
    set layer ""
    set gate_spans {}
    set gate_y {}
    set contact_y {}
    set ring {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        lassign [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]] x1 y1 x2 y2
        if {$layer eq $gate_type} {
            lappend gate_spans [list $x1 $x2]
            lappend gate_y $y1 $y2
        } elseif {$layer eq "polycont"} {
            lappend contact_y $y1 $y2
        } elseif {$layer eq $ring_type} {
            lappend ring [list $x1 $y1 $x2 $y2]
        }
    }
    set gates {}
    foreach span [merge_spans $gate_spans] {
        lappend gates [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    set ring_x1 [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 0}]]
    set ring_y1 [tcl::mathfunc::min {*}[lmap r $ring {lindex $r 1}]]
    set ring_x2 [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 2}]]
    set ring_y2 [tcl::mathfunc::max {*}[lmap r $ring {lindex $r 3}]]
    set gate_y1 [tcl::mathfunc::min {*}$gate_y]
    set gate_y2 [tcl::mathfunc::max {*}$gate_y]
    return [dict create gates $gates \
        diffusion_y [expr {($gate_y1 + $gate_y2) / 2.0}] \
        contact_y [expr {([tcl::mathfunc::min {*}$contact_y] + [tcl::mathfunc::max {*}$contact_y]) / 2.0}] \
        ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]]
}

# Spread an island's fingers over its devices. Returns the finger list (device or dummy) and the net of
# every diffusion column, where column k lies left of finger k. Neighbouring fingers share a column, and
# the columns alternate between sources and drains.
proc assign_columns {pattern names} {
    set fingers {}
    foreach letter [split $pattern ""] {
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
    set count [llength $fingers]

    foreach name $names {
        set wanted [dict get [device $name] fingers]
        set drawn [llength [lsearch -all -exact $fingers $name]]
        if {$wanted != $drawn} {
            error "$name has $wanted fingers in the table and $drawn in $pattern"
        }
    }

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
        if {!$fits} continue

        # A dummy's outer column takes the net of its inner one, and its gate goes on the same net, so
        # that netgen drops it as a shorted device.
        if {[lindex $columns 0] eq ""} {
            lset columns 0 [lindex $columns 1]
        }
        if {[lindex $columns end] eq ""} {
            lset columns end [lindex $columns end-1]
        }
        if {[lsearch -exact $columns ""] >= 0} {
            error "pattern $pattern leaves a column without a net"
        }
        return [list $fingers $columns]
    }
    error "pattern $pattern puts two devices on one drain"
}

# Draw one island in its own cell, centred on the origin, and return its terminals.
# Gate contacts are drawn on top only. The ring is then held 1 um off the cell's core, because at the
# generator's own distance its implant cuts into the gates' pSD enclosure (pSD.i, pSD.j of the maximal
# deck) at the bare poly ends.
proc draw_island {cell kind width length fingers} {
    load $cell -force
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
        [list w $width l $length nf $fingers guard 1 topc 1 botc 0 set_y_to_guard 1.0 doports 0]]
    sg13g2::sg13_hv_${kind}_draw $parameters
    save $cell
    return [read_island $cell $kind]
}

# device records
set devices {}
foreach {name kind width length fingers drain gate source body} $device_table {
    dict set devices $name [dict create kind $kind width $width length $length fingers $fingers \
        drain $drain gate $gate source $source body $body]
}

# draw the islands
set islands {}
set placed_devices {}
foreach row $row_table {
    lassign $row room members
    set row_islands {}
    foreach member $members {
        if {[llength $member] == 1} {
            set name $member
            set pattern [string repeat A [dict get [device $name] fingers]]
            set names [list $name]
        } else {
            set pattern [lindex $member 0]
            set names [lrange $member 1 end]
        }
        set first [device [lindex $names 0]]
        foreach name $names {
            set record [device $name]
            foreach key {kind width length source body} {
                if {[dict get $record $key] ne [dict get $first $key]} {
                    error "$name differs from [lindex $names 0] in $key"
                }
            }
            if {$name in $placed_devices} {
                error "$name is placed twice"
            }
            lappend placed_devices $name
        }
        lassign [assign_columns $pattern $names] fingers columns
        set kind [dict get $first kind]
        set cell island_[string map {. _} [lindex $names 0]]
        set geometry [draw_island $cell $kind [dict get $first width] [dict get $first length] \
            [llength $fingers]]
        if {[llength [dict get $geometry gates]] != [llength $fingers]} {
            error "$cell: [llength [dict get $geometry gates]] gates drawn for [llength $fingers] fingers"
        }
        dict set geometry cell $cell
        dict set geometry kind $kind
        dict set geometry fingers $fingers
        dict set geometry columns $columns
        dict set geometry body [dict get $first body]
        dict set geometry length [dict get $first length]
        lappend row_islands $geometry
    }
    lappend islands [list $room $row_islands]
}
foreach name [dict keys $devices] {
    if {$name ni $placed_devices} {
        error "$name is not placed in any row"
    }
}

# place the islands
# Islands in one row sit on a common centre line. PMOS islands keep their wells 1.8 um apart, since
# neighbouring wells may carry different nets.
set gate_to_diffcont [dict get $sg13g2::ruleset gate_to_diffcont]
load ocobpf_core_placed -force
box values 0 0 0 0

set rows {}
set y_cursor 0.0
set previous_ring_top ""
set row_right 0.0
foreach row $islands {
    lassign $row room row_islands

    # terminals of the row, at island coordinates
    set x_cursor 0.0
    set placed {}
    set sd_pins {}
    set gate_pins {}
    set ring_bottom 0.0
    set ring_top 0.0
    foreach island $row_islands {
        lassign [dict get $island ring] rx1 ry1 rx2 ry2
        set gap [expr {[dict get $island kind] eq "pmos" ? 3.2 : 1.2}]
        set x_origin [snap [expr {$x_cursor - $rx1}]]
        set x_cursor [expr {$x_origin + $rx2 + $gap}]
        set ring_bottom [expr {min($ring_bottom, $ry1)}]
        set ring_top [expr {max($ring_top, $ry2)}]
        dict set island x $x_origin
        lappend placed $island
    }
    set row_right [expr {max($row_right, $x_cursor)}]

    # nets in the two channels
    set sd_nets {}
    set gate_nets {}
    foreach island $placed {
        set gates [dict get $island gates]
        set x0 [dict get $island x]
        set gate_length [dict get $island length]
        set columns [dict get $island columns]
        foreach finger [dict get $island fingers] gate $gates column [lrange $columns 0 end-1] {
            set net [expr {$finger eq "dummy" ? $column : [dict get [device $finger] gate]}]
            lappend gate_pins [list $net [expr {$x0 + $gate}] $island]
            if {$net ni $gate_nets} {lappend gate_nets $net}
        }
        for {set k 0} {$k < [llength $columns]} {incr k} {
            if {$k < [llength $gates]} {
                set x [expr {[lindex $gates $k] - $gate_length / 2.0 - $gate_to_diffcont}]
            } else {
                set x [expr {[lindex $gates end] + $gate_length / 2.0 + $gate_to_diffcont}]
            }
            set net [lindex $columns $k]
            lappend sd_pins [list $net [expr {$x0 + $x}] $island column]
            if {$net ni $sd_nets} {lappend sd_nets $net}
        }
        set body [dict get $island body]
        lassign [dict get $island ring] rx1 ry1
        lappend sd_pins [list $body [expr {$x0 + $rx1 + $ring_half}] $island ring]
        if {$body ni $sd_nets} {lappend sd_nets $body}
    }

    # vertical stack: resistor room, source channel, devices, gate channel
    set y_cursor [expr {$y_cursor + $room}]
    set sd_base $y_cursor
    set y_origin [expr {$sd_base + [llength $sd_nets] * $track_pitch + $channel_margin - $ring_bottom}]
    if {$previous_ring_top ne "" && $y_origin + $ring_bottom < $previous_ring_top + $row_clearance} {
        set shift [expr {$previous_ring_top + $row_clearance - ($y_origin + $ring_bottom)}]
        set sd_base [expr {$sd_base + $shift}]
        set y_origin [expr {$y_origin + $shift}]
    }
    set y_origin [snap $y_origin]
    set gate_base [expr {$y_origin + $ring_top + $channel_margin}]
    set y_cursor [expr {$gate_base + [llength $gate_nets] * $track_pitch}]
    set previous_ring_top [expr {$y_origin + $ring_top}]

    set sd_tracks {}
    set i 0
    foreach net $sd_nets {
        dict set sd_tracks $net [snap [expr {$sd_base + ($i + 0.5) * $track_pitch}]]
        incr i
    }
    set gate_tracks {}
    set i 0
    foreach net $gate_nets {
        dict set gate_tracks $net [snap [expr {$gate_base + ($i + 0.5) * $track_pitch}]]
        incr i
    }

    foreach island $placed {
        box values [um [dict get $island x]] [um $y_origin] [um [dict get $island x]] [um $y_origin]
        getcell [dict get $island cell] child 0 0
    }
    lappend rows [dict create y $y_origin sd_pins $sd_pins gate_pins $gate_pins \
        sd_tracks $sd_tracks gate_tracks $gate_tracks]
}
set layout_top $y_cursor

# routing
# Sources and drains drop on Metal2 to Metal3 tracks below their row, gates rise to tracks above it.
# Ports reach Metal4 trunks right of the rows. Any other net that spans channels is joined by a short
# Metal4 link over the rows. We keep these nets off the side trunks because the level-shifter and
# mirror nodes are high-impedance: with every net taken to the side, the 68 fF on the VF's B node
# alone moved Re(Zin) at 2.5 MHz by about -250 ohm at tt.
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

set trunk_x {}
set trunk_width {}
set x [expr {$row_right + 1.0}]
foreach net $trunk_order {
    set width [expr {$net in $wide_trunks ? 1.2 : $track_width}]
    dict set trunk_x $net [snap [expr {$x + $width / 2.0}]]
    dict set trunk_width $net $width
    set x [expr {$x + $width + $trunk_space}]
}
set layout_right $x
foreach net $ports {
    if {![dict exists $trunk_x $net]} {
        error "port $net has no trunk"
    }
}

# Each link runs at the x of one of its own pins, the one nearest the pins' mean that keeps clear of
# the links already placed.
set links {}
dict for {net ys} $net_tracks {
    if {[llength $ys] < 2 || [dict exists $trunk_x $net]} continue
    set xs [dict get $net_pins $net]
    set mean [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - $track_width}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $track_width}]
    set chosen ""
    set candidates {}
    foreach x [lsort -real -unique $xs] {
        lappend candidates [list [expr {abs($x - $mean)}] $x]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        set clear 1
        foreach {other placed} $links {
            lassign $placed other_x other_low other_high
            if {abs($other_x - $x) < $track_pitch && $low < $other_high && $other_low < $high} {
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

set half_stub [expr {$stub_width / 2.0}]
set half_track [expr {$track_width / 2.0}]
set trunk_spans {}
foreach row $rows {
    set y_origin [dict get $row y]

    foreach {pins_key tracks_key} {sd_pins sd_tracks gate_pins gate_tracks} {
        set tracks [dict get $row $tracks_key]
        set spans {}
        foreach pin [dict get $row $pins_key] {
            lassign $pin net x island where
            set track_y [dict get $tracks $net]
            if {$pins_key eq "gate_pins"} {
                set start [expr {$y_origin + [dict get $island contact_y]}]
                set end [expr {$track_y + $half_track}]
            } elseif {$where eq "ring"} {
                lassign [dict get $island ring] rx1 ry1
                set corner_y [expr {$y_origin + $ry1 + $ring_half}]
                set start [expr {$corner_y + 0.15}]
                set end [expr {$track_y - $half_track}]
                paint_rect metal1 [expr {$x - 0.15}] [expr {$corner_y - 0.15}] [expr {$x + 0.15}] $start
                paint_via via1 $x $corner_y
            } else {
                set start [expr {$y_origin + [dict get $island diffusion_y]}]
                set end [expr {$track_y - $half_track}]
            }
            paint_rect metal2 [expr {$x - $half_stub}] $start [expr {$x + $half_stub}] $end
            paint_via via2 $x $track_y
            dict lappend spans $net $x
        }
        dict for {net xs} $spans {
            set track_y [dict get $tracks $net]
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                lappend xs [expr {$tx - [dict get $trunk_width $net] / 2.0 + $half_stub}] \
                    [expr {$tx + [dict get $trunk_width $net] / 2.0 - $half_stub}]
                paint_via via3 $tx $track_y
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
            paint_rect metal3 $low [expr {$track_y - $half_track}] $high [expr {$track_y + $half_track}]
        }
    }
}

# trunks and links, with the ports running to the top edge
dict for {net ys} $trunk_spans {
    set tx [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $half_track}]
    if {$net in $ports} {
        set high $layout_top
    }
    paint_rect metal4 [expr {$tx - $half}] $low [expr {$tx + $half}] $high
}
save ocobpf_core_placed

# flatten and label the ports
flatten ocobpf_core
load ocobpf_core
set index 1
foreach net $ports {
    set tx [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2.0}]
    box values [um [expr {$tx - $half}]] [um [expr {$layout_top - 1.0}]] [um [expr {$tx + $half}]] [um $layout_top]
    label $net c metal4
    port make $index
    incr index
}
save ocobpf_core
gds write [file join $gdsdir ocobpf_core.gds]
puts "ocobpf_core: [format %.1f $layout_right] x [format %.1f $layout_top] um"
quit -noprompt
