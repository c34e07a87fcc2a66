# ocobpf_cmp layout: run by Magic in batch from the project root (make layout-ocobpf_cmp)

set root [pwd]
source [file join $root layout lib.tcl]
start_block ocobpf_cmp

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
# In the series stacks (XMGN, XMSA, XMSB, and XML1 with XML3 and XML2 with XML4) drain and source are
# swapped where that lets neighbours share a column. The cascodes and the latch's PMOS are drawn as two
# single-finger halves each (XMC1A and XMC1B and so on), which netgen merges back.
set device_table {
    XMPN   nmos 1.0  0.45  1 PREB  PRE   VSS   VSS
    XMQN   nmos 1.0  0.45  1 IN    PRE   MEAN  VSS
    XMAN   nmos 1.0  0.45  1 ACTB  ACT   VSS   VSS
    XMZS   nmos 1.0  0.45  1 S     ACTB  VSS   VSS
    XMZA   nmos 1.0  0.45  1 PA    ACTB  VSS   VSS
    XMZB   nmos 1.0  0.45  1 PB    ACTB  VSS   VSS
    XMB1   nmos 2.5  2.0   1 NB    VBN   VSS   VSS
    XMB2   nmos 2.0  0.45  1 BP    ACT   NB    VSS
    XMGN1  nmos 2.0  0.45  1 G1    REF   STBN  VSS
    XMGN2  nmos 2.0  0.45  1 G1    ACT   VSS   VSS
    XMDN1  nmos 1.0  2.0   1 STBD  STBN  VSS   VSS
    XMCD   nmos 3.0  3.0   3 VSS   STBD  VSS   VSS
    XMDN2  nmos 2.0  0.45  1 STBB  STBD  VSS   VSS
    XML5   nmos 4.0  2.0   2 OA    OB    VSS   VSS
    XML6   nmos 4.0  2.0   2 OB    OA    VSS   VSS
    XML7   nmos 1.0  0.45  1 OA    STBB  VSS   VSS
    XML8   nmos 1.0  0.45  1 OB    STBB  VSS   VSS
    XML9   nmos 1.0  0.45  1 LP    STBB  VSS   VSS
    XML10  nmos 1.0  0.45  1 LQ    STBB  VSS   VSS
    XMIA1  nmos 1.0  0.45  1 OAN   OA    VSS   VSS
    XMIB1  nmos 1.0  0.45  1 OBN   OB    VSS   VSS
    XMSA1  nmos 2.0  0.45  1 SA1   OBN   SIGN  VSS
    XMSA2  nmos 2.0  0.45  1 SA1   SB    VSS   VSS
    XMSB1  nmos 3.0  0.45  1 SB1   OAN   SB    VSS
    XMSB2  nmos 3.0  0.45  1 SB1   ACT   SB2   VSS
    XMSB3  nmos 3.0  0.45  1 VSS   SIGN  SB2   VSS
    XMPP   pmos 2.0  0.4   1 PREB  PRE   VDD   VDD
    XMQP   pmos 1.0  0.4   1 IN    PREB  MEAN  VDD
    XMAP   pmos 2.0  0.4   1 ACTB  ACT   VDD   VDD
    XMB3   pmos 5.0  2.0   1 BP    BP    VDD   VDD
    XMB4   pmos 1.0  0.4   1 BP    ACT   VDD   VDD
    XMT    pmos 5.0  2.0   7 S     BP    VDD   VDD
    XM1    pmos 10.0 2.0  16 PA    IN    S     S
    XM2    pmos 10.0 2.0  16 PB    MEAN  S     S
    XMC1A  pmos 5.0  0.5   1 DA    VSS   PA    PA
    XMC1B  pmos 5.0  0.5   1 DA    VSS   PA    PA
    XMC2A  pmos 5.0  0.5   1 DB    VSS   PB    PB
    XMC2B  pmos 5.0  0.5   1 DB    VSS   PB    PB
    XMGP1  pmos 2.0  0.4   1 STBN  REF   VDD   VDD
    XMGP2  pmos 2.0  0.4   1 STBN  ACT   VDD   VDD
    XMDP1  pmos 2.0  2.0   1 STBD  STBN  VDD   VDD
    XMDP2  pmos 4.0  0.4   1 STBB  STBD  VDD   VDD
    XML0   pmos 2.0  2.0   1 LT    STBB  VDD   VDD
    XML1A  pmos 8.0  1.0   1 LP    DB    LT    VDD
    XML1B  pmos 8.0  1.0   1 LP    DB    LT    VDD
    XML2A  pmos 8.0  1.0   1 LQ    DA    LT    VDD
    XML2B  pmos 8.0  1.0   1 LQ    DA    LT    VDD
    XML3A  pmos 8.0  1.0   1 LP    OB    OA    VDD
    XML3B  pmos 8.0  1.0   1 LP    OB    OA    VDD
    XML4A  pmos 8.0  1.0   1 LQ    OA    OB    VDD
    XML4B  pmos 8.0  1.0   1 LQ    OA    OB    VDD
    XMIA2  pmos 2.0  0.4   1 OAN   OA    VDD   VDD
    XMIB2  pmos 2.0  0.4   1 OBN   OB    VDD   VDD
    XMSA3  pmos 2.0  0.4   1 SIGN  OBN   VDD   VDD
    XMSA4  pmos 2.0  0.4   1 SIGN  SB    VDD   VDD
    XMSB4  pmos 2.0  0.4   1 SB    OAN   VDD   VDD
    XMSB5  pmos 2.0  0.4   1 SB    ACT   VDD   VDD
    XMSB6  pmos 2.0  0.4   1 SB    SIGN  VDD   VDD
}

# resistors, turned so that their bars lie along x
# name, width, length, left net, right net, body
# The mean filter's eight rhigh bars are in series, so their ends alternate sides. Each 220 um load is
# drawn as two 110 um rppd bars in series, which netgen merges back into one, and the four bars stand
# ABBA between two dummies with both ends on VSS.
set resistor_table {
    XRM1   0.5 84.0  IN     M1     VSS
    XRM2   0.5 84.0  M2     M1     VSS
    XRM3   0.5 84.0  M2     M3     VSS
    XRM4   0.5 84.0  M4     M3     VSS
    XRM5   0.5 84.0  M4     M5     VSS
    XRM6   0.5 84.0  M6     M5     VSS
    XRM7   0.5 84.0  M6     M7     VSS
    XRM8   0.5 84.0  MEAN   M7     VSS
    XRD1   1.0 110.0 VSS    VSS    VSS
    XRA1   1.0 110.0 RA     DA     VSS
    XRB1   1.0 110.0 RB     DB     VSS
    XRB2   1.0 110.0 RB     VSS    VSS
    XRA2   1.0 110.0 RA     VSS    VSS
    XRD2   1.0 110.0 VSS    VSS    VSS
}
set rhigh_resistors {XRM1 XRM2 XRM3 XRM4 XRM5 XRM6 XRM7 XRM8}

# MIM capacitor, drawn by the kit's cap_cmim generator over the first rows
# name, width, length, top plate net, bottom plate net
set capacitor_table {
    XCM    58.0 58.0 MEAN VSS
}

# rows, bottom to top
# An island is a device, a resistor island (its resistors from the lowest bar up) or a matched group: a
# finger pattern (d for a dummy, A for the first device, | for a break in the diffusion) and its devices.
# The preamplifier stands in the top rows: the pair in common centroid in one well on S, the cascodes'
# halves ABBA in four wells under it with the PA and PB clamps at the ends, and the loads under them, so
# that DA and DB stay short down to the latch's inputs. The latch's PMOS inputs and cross-coupled pair
# stand in common centroid over two mirrored islands, and its NMOS pair stands ABBA. Each input has one
# finger beside a dummy in each island, so that the dummies' gates (on LT) couple to DA and DB alike.
# A dummy takes the net of the column beside it and loads that net with its diffusion. Every pattern
# here puts the dummies on a source that both sides share (S, LT, VSS), since dummies on one side's
# drain made PA, LP and OA up to 22 fF heavier than their twins, and the latch then decided against a
# 190 mV input.
set row_table {
    {{XRM1 XRM2 XRM3 XRM4 XRM5 XRM6 XRM7 XRM8}}
    {
        {AB XMGN1 XMGN2} XMDN1 XMCD XMDN2 {AB XML9 XML10} {AB XML7 XML8} {dA|BB|Ad XML5 XML6}
        {AB XMIA1 XMIB1} {AB XMSA1 XMSA2} {ABC XMSB1 XMSB2 XMSB3}
    }
    {
        {AB XMGP1 XMGP2} XMDP1 XMDP2 XML0 {dAC|DBd XML1A XML2A XML3A XML4A} {dBD|CAd XML1B XML2B XML3B XML4B}
        {AB XMIA2 XMIB2} {AB XMSA3 XMSA4} {ABC XMSB4 XMSB5 XMSB6}
    }
    {{XRD1 XRA1 XRB1 XRB2 XRA2 XRD2}}
    {XMZA XMC1A XMC2A XMC2B XMC1B XMZB}
    {{dAABBAABBAABBAABBBBAABBAABBAABBAAd XM1 XM2}}
    {XMB1 XMB2 XMZS {AB XMPN XMAN} XMQN XMQP {AB XMPP XMAP} XMB4 XMB3 XMT}
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
set ports {VDD VSS ACT VBN PRE REF IN SIGN}
set trunk_order {IN VBN ACT PRE REF SIGN VSS VDD}
set wide_trunks {VDD VSS}
set wide_nets {}

# inner nets that benches probe or that are named for debugging
set probe_nets {MEAN S PA PB DA DB OA OB LT STBB STBD}

source [file join $root layout rows.tcl]

# latch tracks
# In every channel the latch's nets take their tracks in mirror order (OA LP LT LQ OB, those present)
# after all others, so that LT, which rises at the strobe, has the same neighbours on both sides of the
# latch, and the strobe's tracks stand further off. In the order of their pins LT lay beside LP alone
# and loaded it 1.5 fF more than LQ.
set mirror_nets {OA LP LT LQ OB}
rename pin_nets plain_pin_nets
proc pin_nets {pins {nets {}}} {
    global mirror_nets
    set nets [plain_pin_nets $pins $nets]
    set present [lmap net $mirror_nets {expr {$net in $nets ? $net : [continue]}}]
    if {[llength $present] < 2} {
        return $nets
    }
    set others [lmap net $nets {expr {$net in $present ? [continue] : $net}}]
    return [concat $others $present]
}

# draw and place the islands
# DA and DB take the outermost gate tracks, beside each other and away from LT, OA and OB. With LT's
# track (the latch dummies' gates) next to DB, LT's rise at the strobe kicked DB 40 mV more than DA and
# gave 5 mV of offset. ACT, which does not move while the comparator works, screens DB from the tracks
# further in.
set outer_nets {ACT DB DA}
read_tables
set islands [lmap members $row_table {draw_islands $members}]
check_placed
load ocobpf_cmp_placed -force
box values 0 0 0 0
lassign [lay_rows $islands $outer_nets] rows layout_top row_right
set capacitors [draw_capacitors]
load ocobpf_cmp_placed

# the mean filter's island as placed
set widest [tcl::mathfunc::max {*}[lmap row $islands {lindex [row_extent $row] 0}]]
lassign [row_extent [lindex $islands 0]] -> middle
lassign [place_row [lindex $islands 0] [snap [expr {$widest / 2.0 - $middle}]]] placed
set filter ""
foreach island $placed {
    if {[lindex [dict get $island names] 0] in $rhigh_resistors} {
        set filter $island
    }
}
if {$filter eq ""} {
    error "the mean filter's island is not in the first row"
}
set filter_x [dict get $filter x]
set filter_y [dict get [lindex $rows 0] y]

# The 0.5 um bars' end pads are under the Metal2 minimum area (M2.d) where no strap joins them, so
# those are enlarged.
foreach name [dict get $filter names] bar_y [dict get $filter bars] {
    foreach side {left right} sign {-1 1} {
        if {[list $name $side] in [dict get $filter joined]} continue
        set x [expr {$filter_x + $sign * [dict get $filter terminal_x]}]
        set y [expr {$filter_y + $bar_y}]
        paint_rect metal2 [expr {$x - 0.25}] [expr {$y - 0.18}] [expr {$x + 0.25}] [expr {$y + 0.18}]
    }
}

# routing
lassign [net_spans $rows] net_pins net_tracks
set layout_right [place_trunks [expr {$row_right + 1.0}]]

# MEAN runs on a trunk of its own at the left edge, since a link over the rows passed through the
# latch, took 2.5 fF from LP (1.2 fF from LQ) and was kicked by it when the latch fired.
set mean_x [snap [expr {-$trunk_space - $track_width / 2.0}]]
dict set trunk_x MEAN $mean_x
dict set trunk_width MEAN $track_width

# STBB's link keeps at least 5 um from the links of LP and LQ, found by a first placement. At its pins'
# mean it ran beside LP's link alone and kicked LP 0.45 fF harder than LQ.
set trunks_before [list $trunk_x $trunk_width]
place_links $net_tracks $net_pins
set latch_links [lmap net {LP LQ} {dict get $trunk_x $net}]
lassign $trunks_before trunk_x trunk_width
set far_pins {}
foreach x [dict get $net_pins STBB] {
    if {[tcl::mathfunc::min {*}[lmap link $latch_links {expr {abs($x - $link)}}]] >= 5.0} {
        lappend far_pins $x
    }
}
if {![llength $far_pins]} {
    error "STBB has no pin 5 um away from the links of LP and LQ"
}
set link_pins $net_pins
dict set link_pins STBB $far_pins
set links [place_links $net_tracks $link_pins]
foreach net {LP LQ} link $latch_links {
    if {[dict get $trunk_x $net] != $link} {
        error "the link of $net moved from $link to [dict get $trunk_x $net]"
    }
}
lassign [paint_routes $rows] trunk_spans track_boxes
set trunk_reach [paint_trunks $trunk_spans $layout_top]

# track balance
# LP and LQ, OA and OB, and DA and DB must carry the same wiring, since an extra femtofarad on LP alone
# moved the offset by about 1.2 mV (0.5 mV on OA, 0.3 mV on DA). In each channel where both nets of a
# pair have a track, the shorter track is lengthened at both ends to the length of the longer one.
set balanced_pairs {{LP LQ} {OA OB} {DA DB}}
proc track_span {row pins_key net} {
    global trunk_x trunk_width stub_width
    set xs [lmap pin [dict get $row $pins_key] {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
    if {[dict exists $trunk_x $net]} {
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        lappend xs [expr {[dict get $trunk_x $net] - $half}] [expr {[dict get $trunk_x $net] + $half}]
    }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $stub_width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $stub_width / 2.0}]]
}
foreach row $rows {
    foreach {pins_key tracks_key} {sd_pins sd_tracks gate_pins gate_tracks} {
        set tracks [dict get $row $tracks_key]
        foreach pair $balanced_pairs {
            if {![dict exists $tracks [lindex $pair 0]] || ![dict exists $tracks [lindex $pair 1]]} continue
            set spans [dict create]
            foreach net $pair {
                lassign [track_span $row $pins_key $net] low high
                dict set spans $net [list $low $high [expr {$high - $low}]]
            }
            set longest [tcl::mathfunc::max {*}[lmap net $pair {lindex [dict get $spans $net] 2}]]
            foreach net $pair {
                lassign [dict get $spans $net] low high length
                set grow [expr {($longest - $length) / 2.0}]
                if {$grow <= 0.0} continue
                set y [dict get $tracks $net]
                set half [track_half $net]
                paint_rect metal3 [expr {$low - $grow}] [expr {$y - $half}] [expr {$high + $grow}] [expr {$y + $half}]
            }
        }
    }
}

# capacitor
# The plate stands on the bottom left corner over the mean filter and the latch's NMOS, away from DA and
# DB, with its top plate's left edge at MEAN's trunk. Nothing of ours runs on Metal5 or TopMetal1
# there. A TopMetal1 tab leaves the top plate upward, past the bottom plate, and drops through TopVia1
# and Via4 onto the trunk.
set tab_half 1.0
set drop_space 1.0
set strap_height 3.0
set record [dict get $capacitors XCM]
set top_net [dict get $record top]
set cap [dict get $record geometry]
lassign [dict get $cap bottom] bx1 by1 bx2 by2
lassign [dict get $cap top] tx1 ty1 tx2 ty2
set link_x [dict get $trunk_x $top_net]
set x_origin [snap [expr {$link_x - $tab_half - $tx1}]]
set y_origin [snap [expr {-$by1}]]
set plate_right [expr {$x_origin + $bx2}]
if {$plate_right > $row_right} {
    error "XCM: the plate runs past the rows"
}
box values [um $x_origin] [um $y_origin] [um $x_origin] [um $y_origin]
getcell [dict get $cap cell] child 0 0

set plate_top [expr {$y_origin + $by2}]
set pad_y1 [expr {$plate_top + $drop_space}]
set pad_y2 [expr {$pad_y1 + 2.0}]
lassign [dict get $trunk_reach $top_net] link_low link_high
if {$link_low > $pad_y1 || $link_high < $pad_y2} {
    error "XCM: the trunk of $top_net does not pass the plate's top edge"
}
plate_tab $link_x [expr {$y_origin + $ty2}] $pad_y1 $pad_y2

# The bottom plate joins the VSS trunk on a Metal5 strap, which drops on it through a column of Via4.
set net [dict get $record bottom]
lassign [dict get $trunk_reach $net] trunk_low
set strap_y1 [snap [expr {max($y_origin + $by1, $trunk_low) + 1.0}]]
set strap_y2 [expr {$strap_y1 + $strap_height}]
if {$strap_y2 > $plate_top} {
    error "no room for the strap of $net"
}
set tx [dict get $trunk_x $net]
set half [expr {[dict get $trunk_width $net] / 2.0}]
paint_rect metal5 [expr {$x_origin + $bx1}] $strap_y1 [expr {$tx + $half}] $strap_y2
for {set y [expr {$strap_y1 + 0.4}]} {$y < $strap_y2 - 0.3} {set y [expr {$y + 0.5}]} {
    paint_via via4 $tx $y
}
save ocobpf_cmp_placed

lassign [dict get $filter ring] rx1 ry1 rx2 ry2
set rhigh_box [list [expr {$filter_x + $rx1}] [expr {$filter_y + $ry1}] [expr {$filter_x + $rx2}] \
    [expr {$filter_y + $ry2}]]

# flatten and label the ports, then the probed nets on their first track
flatten ocobpf_cmp
load ocobpf_cmp
label_ports $layout_top
label_probes $probe_nets $track_boxes
save ocobpf_cmp

# GDS
# Magic writes rhigh without its nSD (7/0) as well as without EXTBlock. write_gds adds EXTBlock over
# every poly resistor, and nSD is added here over the poly of the resistors inside the mean filter's
# ring, 0.18 um around it as Magic's own rule for the layer has it.
write_gds ocobpf_cmp $gdsdir $root
set gds [file join $gdsdir ocobpf_cmp.gds]
set size [exec python3 - $gds {*}[lmap value $rhigh_box {format %.3f $value}] << {
import sys
import klayout.db as kdb

path = sys.argv[1]
x1, y1, x2, y2 = (float(value) for value in sys.argv[2:6])
layout = kdb.Layout()
layout.read(path)
top = layout.top_cell()
to_dbu = lambda um: int(round(um / layout.dbu))
window = kdb.Region(kdb.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))
poly = kdb.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = kdb.Region(top.begin_shapes_rec(layout.layer(128, 0)))
bars = (poly + marker).merged().interacting(marker) & window
if bars.is_empty():
    sys.exit(f"{path}: no rhigh in the mean filter's ring")
top.shapes(layout.layer(7, 0)).insert(bars.sized(to_dbu(0.18)).merged())
layout.write(path)
box = top.dbbox()
print(f"{box.width():.1f} x {box.height():.1f}")
} 2>@ stderr]

puts "ocobpf_cmp: $size um"
quit -noprompt
