# ocobpf_input layout: run by Magic in batch from the project root (make layout-ocobpf_input)

set root [pwd]
source [file join $root layout lib.tcl]
start_block ocobpf_input

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
set device_table {
    XMIN   nmos 5.0  0.45  4 A      TUNEB  VIN   VSS
    XMIP   pmos 5.0  0.4   8 A      TUNE   VIN   VDD
    XMHN   nmos 4.0  0.45  2 A      SH     HI    VSS
    XMHP   pmos 4.0  0.4   4 A      SHB    HI    VDD
    XMLN   nmos 4.0  0.45  2 A      SL     LO    VSS
    XMLP   pmos 4.0  0.4   4 A      SLB    LO    VDD
    XMDP   pmos 4.0  0.4   1 DT     TUNEB  VDD   VDD
    XMDN   nmos 2.0  0.45  1 DB     TUNE   VSS   VSS
    XMT1N  nmos 2.0  0.45  1 TUNEB  TUNE   VSS   VSS
    XMT1P  pmos 4.0  0.4   1 TUNEB  TUNE   VDD   VDD
    XMR1N  nmos 1.0  0.45  1 REFB   REF    VSS   VSS
    XMR1P  pmos 2.0  0.4   1 REFB   REF    VDD   VDD
    XMH1N  nmos 2.0  0.45  1 SHB    TUNE   HN    VSS
    XMH2N  nmos 2.0  0.45  1 HN     REF    VSS   VSS
    XMH1P  pmos 2.0  0.4   1 SHB    TUNE   VDD   VDD
    XMH2P  pmos 2.0  0.4   1 SHB    REF    VDD   VDD
    XMH3N  nmos 1.0  0.45  1 SH     SHB    VSS   VSS
    XMH3P  pmos 2.0  0.4   1 SH     SHB    VDD   VDD
    XML1N  nmos 2.0  0.45  1 SLB    TUNE   LN    VSS
    XML2N  nmos 2.0  0.45  1 LN     REFB   VSS   VSS
    XML1P  pmos 2.0  0.4   1 SLB    TUNE   VDD   VDD
    XML2P  pmos 2.0  0.4   1 SLB    REFB   VDD   VDD
    XML3N  nmos 1.0  0.45  1 SL     SLB    VSS   VSS
    XML3P  pmos 2.0  0.4   1 SL     SLB    VDD   VDD
}

# resistors, turned so that their bars lie along x
# name, width, length, left net, right net, body
# Rf's bars are turned end for end against the schematic (netgen permutes a resistor's ends), so that A
# and T leave on the right, towards the switches and the trunks. The dummies have both ends on VSS.
set resistor_table {
    XRFD1  2.0 51.0 VSS    VSS    VSS
    XRF1   2.0 51.0 R1     A      VSS
    XRF2   2.0 51.0 R1     R2     VSS
    XRF3   2.0 51.0 R3     R2     VSS
    XRF4   2.0 51.0 R3     R4     VSS
    XRF5   2.0 51.0 R5     R4     VSS
    XRF6   2.0 51.0 R5     T      VSS
    XRFD2  2.0 51.0 VSS    VSS    VSS
    XRDD1  2.0 51.0 VSS    VSS    VSS
    XRT1   2.0 51.0 DT     D1     VSS
    XRB1   2.0 51.0 D8     DB     VSS
    XRB2   2.0 51.0 D8     D7     VSS
    XRT2   2.0 51.0 D2     D1     VSS
    XRT3   2.0 51.0 D2     D3     VSS
    XRB3   2.0 51.0 D6     D7     VSS
    XRB4   2.0 51.0 D6     D5     VSS
    XRT4   2.0 51.0 D4     D3     VSS
    XRT5   2.0 51.0 D4     HI     VSS
    XRB5   2.0 51.0 LO     D5     VSS
    XRDD2  2.0 51.0 VSS    VSS    VSS
    XRMD1  2.0 9.0  VSS    VSS    VSS
    XRMH   2.0 9.0  HI     VREF   VSS
    XRML   2.0 9.0  VREF   LO     VSS
    XRMD2  2.0 9.0  VSS    VSS    VSS
}

# rows, bottom to top
# An island is a device, a resistor island (its resistors from the lowest bar up) or a matched group: a
# finger pattern (d for a dummy, A for the first device, | for a break in the diffusion) and its devices.
# The divider's halves take the bars in the order TBBTTBBTTB, so that a gradient across the island moves
# both halves alike and the taps stay centred on VREF. The reference switches of the two taps share
# their islands, and they and the input switch stand at the right end of the transistor rows, under
# A's end of Rf and next to the VIN trunk.
set row_table {
    {XMDN XMT1N XMR1N XMH1N XMH2N XMH3N XML1N XML2N XML3N {ABBA XMHN XMLN} XMIN}
    {XMDP XMT1P XMR1P XMH1P XMH2P XMH3P XML1P XML2P XML3P {AABBBBAA XMHP XMLP} XMIP}
    {{XRFD1 XRF1 XRF2 XRF3 XRF4 XRF5 XRF6 XRFD2}}
    {{XRDD1 XRT1 XRB1 XRB2 XRT2 XRT3 XRB3 XRB4 XRT4 XRT5 XRB5 XRDD2} {XRMD1 XRMH XRML XRMD2}}
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
set ports {VDD VSS TUNE REF VIN VREF T}
set trunk_order {VIN T VREF TUNE REF VSS VDD}
set wide_trunks {VDD VSS}
set wide_nets {}

# inner nets that benches probe or that are named for debugging
set probe_nets {A HI LO TUNEB}

source [file join $root layout rows.tcl]

# draw and place the islands
lassign [place_islands ocobpf_input] islands rows layout_top row_right

# routing
lassign [route_rows $rows $row_right] layout_right trunk_spans track_boxes
paint_trunks $trunk_spans $layout_top
save ocobpf_input_placed

# Rf's inner nets are straps between bars, found again from the row's placement
set widest [tcl::mathfunc::max {*}[lmap row $islands {lindex [row_extent $row] 0}]]
set strap_labels {}
foreach row_islands $islands row $rows {
    lassign [row_extent $row_islands] -> middle
    lassign [place_row $row_islands [snap [expr {$widest / 2.0 - $middle}]]] placed
    foreach island $placed {
        if {[dict get $island kind] ne "resistor" || [dict get $island joined] eq ""} continue
        set x0 [dict get $island x]
        set names [dict get $island names]
        set bar_y [dict get $island bars]
        foreach {first second} [dict get $island joined] {
            lassign $first name side
            set index [lsearch -exact $names $name]
            set net [dict get [resistor $name] $side]
            if {![regexp {^R[1-5]$} $net]} continue
            set x [expr {$x0 + ($side eq "right" ? 1 : -1) * [dict get $island terminal_x]}]
            set y [expr {[dict get $row y] + ([lindex $bar_y $index] + [lindex $bar_y [expr {$index + 1}]]) / 2.0}]
            lappend strap_labels $net [list $x $y]
        }
    }
}
if {[llength $strap_labels] != 10} {
    error "Rf has [expr {[llength $strap_labels] / 2}] straps to label, not 5"
}

# flatten and label the ports, then the probed nets on their first track and Rf's straps
flatten ocobpf_input
load ocobpf_input
label_ports $layout_top
label_probes $probe_nets $track_boxes
foreach {net point} $strap_labels {
    lassign $point x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
}
save ocobpf_input

write_gds ocobpf_input $gdsdir $root
puts "ocobpf_input: [format %.1f $layout_right] x [format %.1f $layout_top] um"
quit -noprompt
