# ocobpf_bias layout: run by Magic in batch from the project root (make layout-ocobpf_bias)

set root [pwd]
source [file join $root layout lib.tcl]
start_block ocobpf_bias

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
set device_table {
    XMEI   nmos 1.0  0.5  1 ENB   EN    VSS   VSS
    XMEP   pmos 2.0  0.5  1 ENB   EN    VDD   VDD
    XMN1   nmos 5.0  2.0  2 NG    NG    VSS   VSS
    XMN2   nmos 5.0  2.0  8 PG    NG    NS    VSS
    XMP1   pmos 5.0  2.0  4 PG    PG    VDD   VDD
    XMP2   pmos 5.0  2.0  4 NG    PG    VDD   VDD
    XMS1   pmos 0.5  40.0 1 SU    ENB   VDD   VDD
    XMS2   nmos 2.0  1.0  1 SU    NG    VSS   VSS
    XMS3   nmos 1.0  1.0  1 PG    SU    VSS   VSS
    XMS4   nmos 1.0  0.5  1 SU    ENB   VSS   VSS
    XMP3   pmos 5.0  2.0  4 VBN   PG    VDD   VDD
    XMN3   nmos 5.0  2.0  2 VBN   VBN   VSS   VSS
    XMN4   nmos 5.0  2.0  2 VBP   NG    VSS   VSS
    XMP4   pmos 5.0  2.0  4 VBP   VBP   VDD   VDD
    XMCN1  pmos 5.0  2.0  4 VCASN VC    CNS   VDD
    XMCN2  nmos 6.0  1.0  2 VCASN VCASN CN    VSS
    XMCN3  nmos 1.0  2.7  1 CN    VCASN CNR   VSS
    XMCP1  pmos 5.0  2.0  4 CPN   VC    CPS   VDD
    XMCP2  nmos 4.0  2.0  1 CPN   CPN   VSS   VSS
    XMCP3  nmos 4.0  2.0  1 VCASP CPN   VSS   VSS
    XMCP4  pmos 6.0  1.0  4 VCASP VCASP CP    VDD
    XMCP5  pmos 1.0  1.2  1 CP    VCASP CPR   VDD
    XMSW   pmos 5.0  0.5  4 ITUNE ENB   VC    VDD
    XMR    pmos 5.0  2.0 32 VC    VC    VDD   VDD
    XMD1   nmos 1.0  0.5  1 NG    ENB   VSS   VSS
    XMD2   pmos 1.0  0.5  1 PG    EN    VDD   VDD
    XMD3   nmos 1.0  0.5  1 VBN   ENB   VSS   VSS
    XMD4   nmos 1.0  0.5  1 VCASN ENB   VSS   VSS
    XMD5   pmos 1.0  0.5  1 VBP   EN    VDD   VDD
    XMD6   pmos 1.0  0.5  1 VCASP EN    VDD   VDD
    XMD7   pmos 2.0  0.5  1 VC    EN    VDD   VDD
}

# resistors, turned so that their bars lie along x
# name, width, length, left net, right net, body
set resistor_table {
    XR1    2.0 83.0 NS    VSS   VSS
    XRCN1  1.0 38.0 VDD   CNS   VSS
    XRCP1  1.0 38.0 VDD   CPS   VSS
    XRCN3  1.0 26.0 CNR   VSS   VSS
    XRCP5  1.0 92.0 VDD   CPR   VSS
}

# rows, bottom to top
# An island is a device, a resistor island (its resistors from the lowest bar up) or a matched group: a
# finger pattern (d for a dummy, A for the first device, | for a break in the diffusion) and its devices.
# XMN1 and its copy XMN4 sit in the middle of the K = 4 device, and XMP1 in the middle of its two
# copies. The replica takes its copies on VC at its own finger, with their breaks placed symmetrically.
set row_table {
    {
        {dBBBB|CAAC|BBBBd XMN1 XMN2 XMN4}
        XMN3 XMD1 XMD3 XMS2 XMS3 XMS4
    }
    {{XR1} {XRCN3}}
    {
        XMCN2 XMCN3 {AB XMCP2 XMCP3} XMD4 XMEI
    }
    {{XRCP5}}
    {
        {dBBCCAAAACCBBd XMP1 XMP2 XMP3}
        XMP4 XMD2 XMD5 XMS1
    }
    {
        XMCP4 XMCP5 XMSW XMEP XMD6 XMD7 {XRCN1 XRCP1}
    }
    {
        {dAAAAAAAA|BB|CC|AAAAAAAAAAAAAAAA|CC|BB|AAAAAAAAd XMR XMCN1 XMCP1}
    }
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
set ports {VDD VSS EN ITUNE VREF VC VBN VBP VCASP VCASN}
set trunk_order {VSS VDD EN ITUNE VREF VC VBN VBP VCASP VCASN}
set wide_trunks {VDD VSS}
set wide_nets {}

# inner nets that benches probe
set probe_nets {NG PG SU}

source [file join $root layout rows.tcl]

# draw and place the islands
lassign [place_islands ocobpf_bias] islands rows layout_top row_right

# routing
lassign [route_rows $rows $row_right] layout_right trunk_spans track_boxes

# No device of the block uses VREF, so its trunk is only a pin at the top edge.
foreach net $ports {
    if {![dict exists $trunk_spans $net]} {
        dict set trunk_spans $net [expr {$layout_top - 2.0}]
    }
}
paint_trunks $trunk_spans $layout_top
save ocobpf_bias_placed

# flatten and label the ports, then the probed nets on their first track
flatten ocobpf_bias
load ocobpf_bias
label_ports $layout_top
label_probes $probe_nets $track_boxes
save ocobpf_bias

write_gds ocobpf_bias $gdsdir $root
puts "ocobpf_bias: [format %.1f $layout_right] x [format %.1f $layout_top] um"
quit -noprompt
