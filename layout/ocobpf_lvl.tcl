# ocobpf_lvl layout: run by Magic in batch from the project root (make layout-ocobpf_lvl)

set root [pwd]
source [file join $root layout lib.tcl]
start_block ocobpf_lvl

# up-shifters
# Every up-shifter is the same row of islands, written once here for its prefix, its nets and its sizes.
# prefix, input, output, inner net stem, gate of the output's second input, and finger count of the
# input pair and the output pull-up
set up_shifters {
    XTU TUNE_D  TUNE  TUNE ACTB 1
    XRF REF_D   REF   REF  ACTB 2
    XPE PRE_D   PRE   PRE  ACTB 1
    XC0 CODE_D0 CODE0 C0   HOLD 1
    XC1 CODE_D1 CODE1 C1   HOLD 1
    XC2 CODE_D2 CODE2 C2   HOLD 1
    XC3 CODE_D3 CODE3 C3   HOLD 1
    XC4 CODE_D4 CODE4 C4   HOLD 1
    XC5 CODE_D5 CODE5 C5   HOLD 1
}

proc up_shifter_devices {prefix input output stem gate fingers} {
    set out_width [expr {$fingers == 2 ? 2.0 : 1.0}]
    return [list \
        ${prefix}IN  lvnmos 0.5  0.13 1        ${stem}_N $input    VSS        VSS \
        ${prefix}IP  lvpmos 1.0  0.13 1        ${stem}_N $input    VDDD       VDDD \
        ${prefix}NA  nmos   2.0  0.45 $fingers ${stem}_A $input    VSS        VSS \
        ${prefix}NB  nmos   2.0  0.45 $fingers ${stem}_B ${stem}_N VSS        VSS \
        ${prefix}PA  pmos   0.5  1.0  1        ${stem}_A ${stem}_B VDD        VDD \
        ${prefix}PB  pmos   0.5  1.0  1        ${stem}_B ${stem}_A VDD        VDD \
        ${prefix}ON1 nmos   $out_width 0.45 1  $output   ${stem}_A VSS        VSS \
        ${prefix}ON2 nmos   $out_width 0.45 1  $output   $gate     VSS        VSS \
        ${prefix}OP1 pmos   4.0  0.4  $fingers ${stem}_S ${stem}_A VDD        VDD \
        ${prefix}OP2 pmos   4.0  0.4  $fingers $output   $gate     ${stem}_S  VDD]
}

proc up_shifter_row {prefix fingers} {
    set pair [expr {$fingers == 2 ? "ABBA" : "AB"}]
    return [list ${prefix}IP ${prefix}IN [list $pair ${prefix}NA ${prefix}NB] [list AB ${prefix}ON1 ${prefix}ON2] \
        ${prefix}OP2 ${prefix}OP1 [list AB ${prefix}PA ${prefix}PB]]
}

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
# Thin-oxide devices are lvnmos and lvpmos.
set device_table {
    XPRP   pmos   5.0  2.0  1 ABSENT  VBP     VDD    VDD
    XPRN   nmos   1.0  1.0  1 ABSENT  VDDD    PRS    VSS
    XPRE   nmos   1.0  0.45 1 PRS     EN      VSS    VSS
    XPRC   pmos   0.5  0.4  1 ABSENT  EN      VDD    VDD
    XPRIN  nmos   0.5  0.45 1 PRESENT ABSENT  VSS    VSS
    XPRIP  pmos   1.0  0.4  1 PRESENT ABSENT  VDD    VDD
    XPRBN  nmos   1.0  0.45 1 HOLD    PRESENT VSS    VSS
    XPRBP  pmos   2.0  0.4  1 HOLD    PRESENT VDD    VDD

    XGTOP  pmos   5.0  2.0  4 GS      VBP     VDD    VDD
    XGDD   pmos   8.0  3.0  4 GD      GD      GS     GS
    XGSK   nmos   5.0  2.0  1 Q       VBN     VSS    VSS
    XGBL   nmos   0.15 40.0 1 Q       VDD     VSS    VSS
    XGN2   nmos   5.0  1.0  2 GOODB   Q       VSS    VSS
    XGPB   pmos   5.0  2.0  1 GOODB   VBP     VDD    VDD
    XGWK   pmos   0.15 40.0 1 GOODB   VSS     VDD    VDD
    XGIN   nmos   0.5  0.45 1 VGOOD   GOODB   VSS    VSS
    XGLO   nmos   0.15 10.0 1 VGOOD   VDDD    VSS    VSS
    XGIP   pmos   1.0  0.4  1 VGOOD   GOODB   VDD    VDD

    XACN1  nmos   2.0  0.45 1 ACTB    EN      ACS1   VSS
    XACN2  nmos   2.0  0.45 1 ACS1    AUTO    ACS2   VSS
    XACN3  nmos   2.0  0.45 1 ACS2    PRESENT VSS    VSS
    XACP1  pmos   1.0  0.4  1 ACTB    EN      VDD    VDD
    XACP2  pmos   1.0  0.4  1 ACTB    AUTO    VDD    VDD
    XACP3  pmos   1.0  0.4  1 ACTB    PRESENT VDD    VDD
    XACON  nmos   2.0  0.45 1 ACT     ACTB    VSS    VSS
    XACOP  pmos   4.0  0.4  1 ACT     ACTB    VDD    VDD

    XSGN1  nmos   1.0  0.45 1 SIGN_M  SIGN    VSS    VSS
    XSGP1  pmos   2.0  0.4  1 SIGN_M  SIGN    VDDD   VDDD
    XSGN2  lvnmos 0.5  0.13 1 SIGN_D  SIGN_M  VSS    VSS
    XSGP2  lvpmos 1.0  0.13 1 SIGN_D  SIGN_M  VDDD   VDDD
    XRGN1  nmos   1.0  0.45 1 RANGE_M RANGE   VSS    VSS
    XRGP1  pmos   2.0  0.4  1 RANGE_M RANGE   VDDD   VDDD
    XRGN2  lvnmos 0.5  0.13 1 RANGE_D RANGE_M VSS    VSS
    XRGP2  lvpmos 1.0  0.13 1 RANGE_D RANGE_M VDDD   VDDD

    XENN1  nmos   1.0  0.45 1 ENB     EN      ENS1   VSS
    XENN2  nmos   1.0  0.45 1 ENS1    AUTO    ENS2   VSS
    XENN3  nmos   1.0  0.45 1 ENS2    VGOOD   VSS    VSS
    XENP1  pmos   0.5  0.4  1 ENB     EN      VDD    VDD
    XENP2  pmos   0.5  0.4  1 ENB     AUTO    VDD    VDD
    XENP3  pmos   0.5  0.4  1 ENB     VGOOD   VDD    VDD
    XENIN  nmos   0.5  0.45 1 ENH     ENB     VSS    VSS
    XENIP  pmos   1.0  0.4  1 ENH     ENB     VDD    VDD
    XENN4  nmos   1.0  0.45 1 EN_M    ENH     VSS    VSS
    XENP4  pmos   2.0  0.4  1 EN_M    ENH     VDDD   VDDD
    XENN5  lvnmos 0.5  0.13 1 EN_D    EN_M    VSS    VSS
    XENP5  lvpmos 1.0  0.13 1 EN_D    EN_M    VDDD   VDDD
}
foreach {prefix input output stem gate fingers} $up_shifters {
    lappend device_table {*}[up_shifter_devices $prefix $input $output $stem $gate $fingers]
}

# resistors, turned so that their bars lie along x
# name, width, length, left net, right net, body
# XGDR (0.5u x 360u) is drawn as eight 45 um bars in series, which netgen merges back into one.
set resistor_table {
    XGDR1  0.5 45.0 GD     GR1    VSS
    XGDR2  0.5 45.0 GR2    GR1    VSS
    XGDR3  0.5 45.0 GR2    GR3    VSS
    XGDR4  0.5 45.0 GR4    GR3    VSS
    XGDR5  0.5 45.0 GR4    GR5    VSS
    XGDR6  0.5 45.0 GR6    GR5    VSS
    XGDR7  0.5 45.0 GR6    GR7    VSS
    XGDR8  0.5 45.0 Q      GR7    VSS
}

# rows, bottom to top
# An island is a device, a resistor island (its resistors from the lowest bar up) or a matched group: a
# finger pattern (A for the first device) and its devices.
# The VDDD side of the down-shifters and of EN_D shares one row, with every thin device at its left end.
# The up-shifters stand two to a row, above the rest. The VDD-good detector's inverter and XGLO stand
# beside XGN2, which keeps GOODB and VGOOD short.
set row_table {
    {XGSK XGN2 XGIN XGLO XGBL}
    {{XGDR1 XGDR2 XGDR3 XGDR4 XGDR5 XGDR6 XGDR7 XGDR8}}
    {XGTOP XGDD XGIP XGPB XGWK}
    {XPRN XPRE XPRIN XPRBN XACN1 XACN2 XACN3 XACON XENN1 XENN2 XENN3 XENIN}
    {XPRP XPRC XPRIP XPRBP {ABC XACP1 XACP2 XACP3} XACOP {ABC XENP1 XENP2 XENP3} XENIP}
    {XSGP2 XSGN2 XRGP2 XRGN2 XENP5 XENN5 XSGN1 XRGN1 XENN4 XSGP1 XRGP1 XENP4}
}
set shifter_row {}
foreach {prefix input output stem gate fingers} $up_shifters {
    lappend shifter_row {*}[up_shifter_row $prefix $fingers]
    if {[llength $shifter_row] == 14} {
        lappend row_table $shifter_row
        set shifter_row {}
    }
}
if {[llength $shifter_row]} {
    lappend row_table $shifter_row
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
# EN_D must not run beside EN or AUTO. There its edge couples back into the VDD-good detector, which has no
# hysteresis, and EN_D rose twice at ss_cold as VGOOD crossed its threshold.
set ports {VDD VSS VDDD EN AUTO VBN VBP RANGE SIGN TUNE_D REF_D PRE_D CODE_D0 CODE_D1 CODE_D2
    CODE_D3 CODE_D4 CODE_D5 EN_D RANGE_D SIGN_D TUNE REF PRE ACT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5}
set trunk_order {VBN VBP EN AUTO SIGN RANGE EN_D SIGN_D RANGE_D ACT
    TUNE_D TUNE REF_D REF PRE_D PRE CODE_D0 CODE0 CODE_D1 CODE1 CODE_D2 CODE2
    CODE_D3 CODE3 CODE_D4 CODE4 CODE_D5 CODE5 VSS VDDD VDD}
set wide_trunks {VDD VSS VDDD}
set wide_nets {}

# inner nets that benches probe
set probe_nets {VGOOD}

source [file join $root layout rows.tcl]

# thin-oxide islands
# lib.tcl draws thick-oxide devices only, so thin ones (kinds lvnmos and lvpmos) take the kit's 1.5 V
# generators here, single-piece and with the same top-only gate contacts and ring distance.
rename draw_island draw_thick_island
proc draw_island {cell kind width length pieces} {
    if {$kind ni {lvnmos lvpmos}} {
        return [draw_thick_island $cell $kind $width $length $pieces]
    }
    if {[llength $pieces] != 1} {
        error "$cell: thin islands are drawn in one piece"
    }
    set base [string range $kind 2 end]
    load $cell -force
    box values 0 0 0 0
    sg13g2::sg13_lv_${base}_draw [dict merge [sg13g2::sg13_lv_${base}_defaults] \
        [list w $width l $length nf [lindex $pieces 0] topc 1 botc 0 doports 0 guard 1 set_y_to_guard 1.0]]
    save $cell

    set rects [read_rects $cell]
    set letter [string index $base 0]
    set gate_rects [layer_rects $rects $base]
    set gates {}
    foreach span [merge_spans [lmap r $gate_rects {list [lindex $r 0] [lindex $r 2]}]] {
        lappend gates [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    }
    lassign [bounds $gate_rects] -> gate_y1 -> gate_y2
    lassign [bounds [layer_rects $rects polycont]] -> contact_y1 -> contact_y2
    set ring_type [expr {$base eq "pmos" ? "nsubdiffcont" : "psubdiffcont"}]
    return [dict create gates $gates \
        diffusion_y [expr {($gate_y1 + $gate_y2) / 2.0}] \
        contact_y [expr {($contact_y1 + $contact_y2) / 2.0}] \
        ring [bounds [layer_rects $rects $ring_type]]]
}

# narrow fingers
# On a finger of 0.5 um or less the generator puts the gate contact so close to the source and drain pads
# that Metal1 and Metal2 lose their spacing (M1.b, M2.b), so such islands are drawn with the gate contact
# 0.18 um further out.
rename draw_island draw_any_island
proc draw_island {cell kind width length pieces} {
    if {$width > 0.5} {
        return [draw_any_island $cell $kind $width $length $pieces]
    }
    set standard [dict get $sg13g2::ruleset gate_to_polycont]
    dict set sg13g2::ruleset gate_to_polycont [expr {$standard + 0.18}]
    try {
        return [draw_any_island $cell $kind $width $length $pieces]
    } finally {
        dict set sg13g2::ruleset gate_to_polycont $standard
    }
}

# A thin PMOS sits in its own VDDD well, so it keeps the same distance as a thick one.
rename island_gap thick_island_gap
proc island_gap {island {next ""}} {
    foreach record [list $island $next] {
        if {$record ne "" && [dict get $record kind] eq "lvpmos"} {
            return 3.2
        }
    }
    return [thick_island_gap $island $next]
}

# draw and place the islands
lassign [place_islands ocobpf_lvl] islands rows layout_top row_right

# small pads
# A 0.15 um finger gets source and drain pads under the Metal1 minimum area (M1.d), and the ends of a
# 0.5 um rppd bar get Metal2 pads under the Metal2 minimum area (M2.d), so both are enlarged here.
set widest [tcl::mathfunc::max {*}[lmap row $islands {lindex [row_extent $row] 0}]]
foreach row_islands $islands row $rows {
    lassign [row_extent $row_islands] -> middle
    lassign [place_row $row_islands [snap [expr {$widest / 2.0 - $middle}]]] placed
    foreach island $placed {
        set x0 [dict get $island x]
        set y0 [dict get $row y]
        if {[dict get $island kind] eq "resistor"} {
            foreach name [dict get $island names] bar_y [dict get $island bars] {
                foreach side {left right} sign {-1 1} {
                    if {[list $name $side] in [dict get $island joined]} continue
                    set x [expr {$x0 + $sign * [dict get $island terminal_x]}]
                    set y [expr {$y0 + $bar_y}]
                    paint_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.18}] [expr {$x + 0.25}] [expr {$y + 0.18}]
                }
            }
            continue
        }
        if {[dict get [device [lindex [dict get $island names] 0]] width] >= 0.3} continue
        lassign [finger_pins $island $x0] columns
        foreach pin $columns {
            lassign $pin -> x y
            set y [expr {$y0 + $y}]
            paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
        }
    }
}

# routing
lassign [route_rows $rows $row_right] layout_right trunk_spans track_boxes
paint_trunks $trunk_spans $layout_top
save ocobpf_lvl_placed

# flatten and label the ports, then the probed nets on their first track
flatten ocobpf_lvl
load ocobpf_lvl
label_ports $layout_top
label_probes $probe_nets $track_boxes
save ocobpf_lvl

write_gds ocobpf_lvl $gdsdir $root
puts "ocobpf_lvl: [format %.1f $layout_right] x [format %.1f $layout_top] um"
quit -noprompt
