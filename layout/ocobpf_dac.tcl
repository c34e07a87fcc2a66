# ocobpf_dac layout: run by Magic in batch from the project root (make layout-ocobpf_dac)

set root [pwd]
source [file join $root layout lib.tcl]
start_block ocobpf_dac

# devices
# name, kind, finger width, length, fingers, drain, gate, source, body
set device_table {
    XMIAN  nmos 1.0  0.5  1 ACTB  ACT   VSS   VSS
    XMIAP  pmos 2.0  0.5  1 ACTB  ACT   VDD   VDD
    XMI0N  nmos 1.0  0.5  1 C0B   CODE0 VSS   VSS
    XMI0P  pmos 2.0  0.5  1 C0B   CODE0 VDD   VDD
    XMI1N  nmos 1.0  0.5  1 C1B   CODE1 VSS   VSS
    XMI1P  pmos 2.0  0.5  1 C1B   CODE1 VDD   VDD
    XMI3N  nmos 1.0  0.5  1 C3B   CODE3 VSS   VSS
    XMI3P  pmos 2.0  0.5  1 C3B   CODE3 VDD   VDD
    XMI4N  nmos 1.0  0.5  1 C4B   CODE4 VSS   VSS
    XMI4P  pmos 2.0  0.5  1 C4B   CODE4 VDD   VDD
    XMI5N  nmos 1.0  0.5  1 C5B   CODE5 VSS   VSS
    XMI5P  pmos 2.0  0.5  1 C5B   CODE5 VDD   VDD
    XMA8   nmos 2.0 17.2  1 DA2   VBN   VSS   VSS
    XMSA2  nmos 1.0  0.5  1 DA    CODE2 DA2   VSS
    XMSA   nmos 1.0  0.5  1 VGB   ACT   DA    VSS
    XMSB5  pmos 1.0  0.5  1 VGB5  CODE5 VGB   VDD
    XMUB5  pmos 1.0  0.5  1 VGB5  C5B   VDD   VDD
    XMUB   pmos 1.0  0.5  1 VGB   ACT   VDD   VDD
    XMSB4  pmos 1.0  0.5  1 VGB4  C4B   VGB   VDD
    XMUB4  pmos 1.0  0.5  1 VGB4  CODE4 VDD   VDD
    XMCCD  nmos 2.0  2.0  1 VCC   VCC   VGC   VSS
    XMSC3  nmos 1.0  0.5  1 VGC3  C3B   VGC   VSS
    XMDC3  nmos 1.0  0.5  1 VGC3  CODE3 VSS   VSS
    XMDC   nmos 1.0  0.5  1 VGC   ACTB  VSS   VSS
    XMDCC  nmos 1.0  0.5  1 VCC   ACTB  VSS   VSS
    XMCP1  nmos 2.0  4.0  7 VX    VGC0  VSS   VSS
    XMCQ1  nmos 2.0  4.0  7 VX    VGC1  VSS   VSS
    XMCQ2  nmos 2.0  4.0  7 VX    VGC1  VSS   VSS
    XMSC0  nmos 1.0  0.5  1 VGC0  CODE0 VGC   VSS
    XMDC0  nmos 1.0  0.5  1 VGC0  C0B   VSS   VSS
    XMSC1  nmos 1.0  0.5  1 VGC1  CODE1 VGC   VSS
    XMDC1  nmos 1.0  0.5  1 VGC1  C1B   VSS   VSS
    XMCCO  nmos 4.0  2.0  4 ITUNE VCC   VX    VSS
}

# unit arrays, each device a separate instance as in the schematic
proc add_units {prefix count record} {
    global device_table
    for {set index 1} {$index <= $count} {incr index} {
        lappend device_table $prefix$index {*}$record
    }
}
add_units XMA  7  {nmos 2.0 17.2 1 DA  VBN  VSS VSS}
add_units XMBD 9  {pmos 2.0 16.0 1 VGB VGB  VDD VDD}
add_units XMBE 17 {pmos 2.0 16.0 1 VGB VGB5 VDD VDD}
add_units XMBO 10 {pmos 2.0 16.0 2 VCC VGB  VDD VDD}
add_units XMBP 7  {pmos 2.0 16.0 2 VCC VGB4 VDD VDD}
add_units XMCD 23 {nmos 2.0 4.0  1 VGC VGC  VSS VSS}
add_units XMCE 7  {nmos 2.0 4.0  1 VGC VGC3 VSS VSS}
add_units XMCO 29 {nmos 2.0 4.0  7 VX  VGC  VSS VSS}
set resistor_table {}

# Spell a matched row from runs of unit kinds ("O17" is 17 fingers of kind O, "d" a dummy and "|" a
# break) and hand its fingers to the devices of each kind in turn. A device must end in the row that
# starts it. Returns the island as a finger pattern and its devices.
proc unit_row {runs pools_name} {
    upvar $pools_name pools
    set letters ABCDEFGHIJKLMNOPQRSTUVWXYZ\[\\\]^_`abc
    set pattern ""
    set names {}
    set used {}
    foreach run $runs {
        if {$run in {d |}} {
            append pattern $run
            continue
        }
        if {![regexp {^([A-Z])(\d+)$} $run -> kind count]} {
            error "bad run $run in $runs"
        }
        for {set finger 0} {$finger < $count} {incr finger} {
            set name [lindex [dict get $pools $kind] 0]
            if {$name eq ""} {
                error "no unit of kind $kind is left for $runs"
            }
            if {$name ni $names} {
                if {[llength $names] == [string length $letters]} {
                    error "too many devices in $runs"
                }
                lappend names $name
            }
            append pattern [string index $letters [lsearch -exact $names $name]]
            dict incr used $name
            if {[dict get $used $name] == [dict get [device $name] fingers]} {
                dict set pools $kind [lrange [dict get $pools $kind] 1 end]
            }
        }
    }
    foreach name $names {
        if {[dict get $used $name] != [dict get [device $name] fingers]} {
            error "$name is split between rows"
        }
    }
    return [list $pattern {*}$names]
}

proc unit_names {prefix count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

source [file join $root layout rows.tcl]
read_tables

# Mirror arrays
# Each mirror stands in six neighbouring rows of the same finger, every row its own island with a dummy
# at each end. Its diode units take the middle of each row and its outputs the two sides, and the
# kinds are spread over the rows so that each kind's centroid lies near the array's centre. Neighbour
# fingers share a drain column, so a run of one drain net inside a row must be even.
set nmos_pools [dict create O [unit_names XMCO 29] P {XMCP1} Q {XMCQ1 XMCQ2} \
    G [unit_names XMCD 23] E [unit_names XMCE 7]]
set nmos_rows {
    {d O17 G2 E1 G3 O18 d}
    {d O21 G2 E1 G1 O21 d}
    {d O14 P4 G2 E1 G1 P3 O14 d}
    {d O10 Q7 G2 E2 G2 Q7 O11 d}
    {d O21 G1 E1 G2 O21 d}
    {d O17 G3 E1 G2 O18 d}
}
set pmos_pools [dict create O [unit_names XMBO 10] P [unit_names XMBP 7] \
    G [unit_names XMBD 9] E [unit_names XMBE 17]]
set pmos_rows {
    {d O1 P1 O1 E1 G2 E1 O1 P1 O1 d}
    {d O1 P1 O1 E1 G1 E2 O1 P1 O1 d}
    {d P1 O1 P1 E2 G1 E1 P1 O1 P1 d}
    {d O1 P1 E2 G2 E2 P1 O1 d}
    {d O1 P1 O1 E2 G1 E1 O1 P1 O1 d}
    {d O1 P1 O1 G1 E2 G1 O1 P1 O1 d}
}

# The eighth VBN copy has its own drain, so it stands alone between the seven, with a dummy on the
# short side to keep the island symmetric.
set row_table [list [list {dABCD|H|dEFGd XMA1 XMA2 XMA3 XMA4 XMA5 XMA6 XMA7 XMA8} XMSA2 XMSA]]
foreach runs $nmos_rows {
    lappend row_table [list [unit_row $runs nmos_pools]]
}
lappend row_table {XMCCO XMCCD XMDCC XMDC XMSC3 XMDC3 XMSC0 XMDC0 XMSC1 XMDC1 \
    XMIAN XMI0N XMI1N XMI3N XMI4N XMI5N}
lappend row_table {XMUB XMSB5 XMUB5 XMSB4 XMUB4 XMIAP XMI0P XMI1P XMI3P XMI4P XMI5P}
foreach runs $pmos_rows {
    lappend row_table [list [unit_row $runs pmos_pools]]
}

# ports in the schematic's order, and their trunks on Metal4 from left to right
set ports {VDD VSS ACT VBN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ITUNE}
set trunk_order {VSS VDD ITUNE ACT VBN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5}
set wide_trunks {VDD VSS}
set wide_nets {}

# internal nets that benches probe, labelled on their links
set probed_nets {VX}

# draw the islands
set islands [lmap row $row_table {draw_islands $row}]
check_placed

# place the islands
load ocobpf_dac_placed -force
box values 0 0 0 0
lassign [lay_rows $islands] rows layout_top row_right

# routing
# Sources and drains drop on Metal2 to Metal3 tracks below their row, gates rise to tracks above it.
# Ports reach Metal4 trunks at the right edge, and any other net that spans channels is joined by a
# Metal4 link over the rows at one of its own pins.
lassign [net_spans $rows] net_pins net_tracks
set layout_right [place_trunks [expr {$row_right + 1.0}]]
set links [place_links $net_tracks $net_pins]
foreach net $probed_nets {
    if {![dict exists $links $net]} {
        error "probed net $net has no link to label"
    }
}
lassign [paint_routes $rows] trunk_spans
set trunk_reach [paint_trunks $trunk_spans $layout_top]
save ocobpf_dac_placed

# flatten, label the ports at the top of their trunks and the probed nets on their links
flatten ocobpf_dac
load ocobpf_dac
label_ports $layout_top
foreach net $probed_nets {
    set tx [dict get $trunk_x $net]
    lassign [dict get $trunk_reach $net] low
    set half [expr {$track_width / 2.0}]
    box values [um [expr {$tx - $half}]] [um $low] [um [expr {$tx + $half}]] [um [expr {$low + 0.6}]]
    label $net c metal4
}
save ocobpf_dac

write_gds ocobpf_dac $gdsdir $root 0
puts "ocobpf_dac: [format %.1f $layout_right] x [format %.1f $layout_top] um"
quit -noprompt
