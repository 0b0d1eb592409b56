load stage1

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Via1 on a vertical strip (tall pad) or on a horizontal bar (wide pad)
proc via1 {x y {on strip}} {
    if {$on eq "strip"} {
        centred metal1 $x $y 0.13 0.16
    } else {
        centred metal1 $x $y 0.17 0.13
    }
    centred metal2 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
}

# Via2 onto a metal3 trunk, with metal2 overhanging along the line
proc via2 {x y} {
    centred metal2 $x $y 0.19 0.16
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.2 0.2
}

proc stack {x y {on strip}} {
    via1 $x $y $on
    via2 $x $y
}

proc hline {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Generate a device cell once, then place copies with their origin on x y
proc unit {device params} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device proto {*}$params
    set cell [instance list celldef proto]
    select cell proto
    delete
    return $cell
}

proc put {cell name x y} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Source and drain metal, 0.23 um wide, from y1 to y2
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# FLOORPLAN
# Rings on their centre lines, 0.265 um in from the block's sides
set width 42.5
set ring_west 0.265
set ring_east [expr {$width - 0.265}]
set vss_y 0.25
set pring_top 16.3
set nring_bottom 16.8
set vdd_y 38.05
set vss_bar {6.45 6.85}          ;# between the mirror and replica rows

# Row origins (gate centre as the generator draws it)
set y_mirror 3.65
set y_mrh 3.0
set y_replica 9.65
set y_low 14.2
set y_pair_bottom 20.9
set y_high 21.7                  ;# MCP and MPR, east of the bottom pair row
set y_pair_top 26.86
set y_units 34.4

# Columns
set x_pair 12.7
set x_mirror 14.0                ;# mirror centre strip (an M3 and M4 source)
set x_replica 18.5
set x_mc 14.0
set x_mcp 26.2
set x_mpr 35.8
set mrh_length 6.75
set x_mrh [expr {39.47 - $mrh_length / 2 - 0.145}]  ;# east strip under the high_ref trunk
set x_unit0 1.825

# Metal3 trunks
set x_inp 2.2
set x_inn 2.9
set x_tail 3.6
set x_out1 14.6
set x_n1 16.5
set x_high_gate 31.0
set x_clamp_gate 37.62           ;# under MRU's drain
set x_pbias 38.55
set x_high_ref 39.47             ;# under MPU's drain

# Pins level with stage 2's when the two blocks abut bottom to bottom
set out1_y 5.04
set pbias_y 6.525

proc unit_x {k} {expr {$::x_unit0 + $k * 1.85}}
proc low_x {k} {expr {$::x_mc + ($k - 5) * 1.35}}
proc pair_strip {k} {expr {$::x_pair + ($k - 9) * 0.89}}
proc pair_gate {k} {expr {$::x_pair + ($k - 8.5) * 0.89}}
proc mirror_strip {k} {expr {$::x_mirror + ($k - 5) * 1.29}}
proc mirror_gate {k} {expr {$::x_mirror + ($k - 4.5) * 1.29}}
proc replica_strip {k} {expr {$::x_replica + ($k - 13) * 1.29}}
proc replica_gate {k} {expr {$::x_replica + ($k - 12.5) * 1.29}}
proc mcp_strip {k} {expr {$::x_mcp + ($k - 3) * 1.29}}
proc mcp_gate {k} {expr {$::x_mcp + ($k - 2.5) * 1.29}}
proc mpr_strip {k} {expr {$::x_mpr + ($k - 4) * 1.29}}
proc mpr_gate {k} {expr {$::x_mpr + ($k - 3.5) * 1.29}}

# DEVICES
set unit_cell [unit sky130_fd_pr__pfet_01v8 {w 6 l 1 nf 1 guard 0 topc 0 botc 1}]
set pair_up [unit sky130_fd_pr__pfet_01v8 {w 5 l 0.6 nf 18 guard 0 topc 1 botc 0 viadrn +30 viasrc -30}]
set pair_down [unit sky130_fd_pr__pfet_01v8 {w 5 l 0.6 nf 18 guard 0 topc 0 botc 1 viadrn -30 viasrc +30}]
set mcp_cell [unit sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 nf 6 guard 0 topc 1 botc 0}]
set mpr_cell [unit sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 nf 8 guard 0 topc 1 botc 0}]
set low_cell [unit sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.5 nf 1 guard 0 topc 1 botc 0}]
set mirror_cell [unit sky130_fd_pr__nfet_01v8 {w 4.5 l 1 nf 10 guard 0 topc 1 botc 0}]
set replica_cell [unit sky130_fd_pr__nfet_01v8 {w 4.5 l 1 nf 26 guard 0 topc 1 botc 0}]
set mrh_cell [unit sky130_fd_pr__nfet_01v8 [list w 0.84 l $mrh_length nf 1 guard 0 topc 1 botc 0]]

# Unit array: dummy, eighteen tail units, MRU, MPU, dummy
set names [list mp_dummy_west]
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {
    lappend names m5_$k
}
lappend names mru mpu mp_dummy_east
foreach name $names k [lsearch -all $names *] {
    put $unit_cell $name [unit_x $k] $y_units
}
put $pair_up m12_top $x_pair $y_pair_top
put $pair_down m12_bottom $x_pair $y_pair_bottom
put $mcp_cell mcp $x_mcp $y_high
put $mpr_cell mpr $x_mpr $y_high
foreach k {0 1 2 3 4 5 6 7 8 9 10} name {ml_dummy_west ml_dummy_1 ml_dummy_2 mcr1 mcr2 mc mcr3 mcr4 ml_dummy_8 ml_dummy_9 ml_dummy_east} {
    put $low_cell $name [low_x $k] $y_low
}
put $replica_cell mr_mns $x_replica $y_replica
put $mirror_cell m34 $x_mirror $y_mirror
put $mrh_cell mrh $x_mrh $y_mrh

# WELL AND GUARD RINGS
# The kit's helpers take the box as the ring's centre line and draw li1 only.
area $ring_west $nring_bottom $ring_east $vdd_y
sky130::nwell_draw
area $ring_west $vss_y $ring_east $pring_top
sky130::subconn_guard_draw

# RAILS AND RING TIES
rect metal1 0 [expr {$vss_y - 0.25}] $width [expr {$vss_y + 0.25}]
rect metal1 0 [expr {$vdd_y - 0.25}] $width [expr {$vdd_y + 0.25}]
rect mcon [expr {$ring_west + 0.3}] [expr {$vss_y - 0.085}] [expr {$ring_east - 0.3}] [expr {$vss_y + 0.085}]
rect mcon [expr {$ring_west + 0.3}] [expr {$vdd_y - 0.085}] [expr {$ring_east - 0.3}] [expr {$vdd_y + 0.085}]

# The p-tap ring's sides carry vss up to the bar under the replica row.
foreach x [list $ring_west $ring_east] {
    rect metal1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [lindex $vss_bar 1]
    rect mcon [expr {$x - 0.085}] [expr {$vss_y + 0.3}] [expr {$x + 0.085}] [expr {[lindex $vss_bar 1] - 0.1}]
}
rect metal1 [expr {$ring_west - 0.2}] [lindex $vss_bar 0] [expr {$ring_east + 0.2}] [lindex $vss_bar 1]

# UNIT ARRAY
# Sources rise to vdd, gates join on the pbias bar below the row. Each dummy's gate and
# drain join its source at vdd.
set unit_bottom [expr {$y_units - 2.82}]
set unit_top [expr {$y_units + 3.18}]
set pbias_bar [list [expr {$y_units - 3.255}] [expr {$y_units - 3.025}]]
set pbias_bar_y [expr {$y_units - 3.14}]
foreach k [lsearch -all $names *] {
    strip [expr {[unit_x $k] - 0.645}] $unit_top $vdd_y
}
foreach k {0 21} {
    rect metal1 [expr {[unit_x $k] - 0.76}] [lindex $pbias_bar 0] [expr {[unit_x $k] + 0.76}] [expr {$unit_bottom + 0.3}]
}
rect metal1 [expr {[unit_x 1] - 0.48}] [lindex $pbias_bar 0] [expr {[unit_x 20] + 0.48}] [lindex $pbias_bar 1]

set tail_unit_y 33.3
hline $tail_unit_y $x_tail [expr {[unit_x 18] + 0.645}]
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {
    via1 [expr {[unit_x $k] + 0.645}] $tail_unit_y
}
via2 $x_tail $tail_unit_y

# MRU and MPU drains drop onto their trunks
foreach k {19 20} x [list $x_clamp_gate $x_high_ref] {
    via1 [expr {[unit_x $k] + 0.645}] 32.8
    rect metal2 [expr {$x - 0.15}] 32.64 [expr {$x + 0.15}] 33.96
    via2 $x 33.8
}

# INPUT PAIR
# Each row holds eight shared-drain units of two fingers, four of each device, with a dummy
# finger at each end: D AA BB AA BB BB AA BB AA D over D BB AA BB AA AA BB AA BB D (A = M1,
# B = M2). Both devices' centroids sit on the middle column of each row and between the rows.
# Odd and outer strips are the tail, and each even strip is the drain of one unit.
# Drain metal covers only the 30% of each strip that faces the other row, and source metal
# only the 30% at the far end, so the n1 and out1 lines cross no tail metal. The tail lines
# run in the far band, and the top row's drain lines drop to the bottom row's on short jogs.
# Each dummy's gate is tied to its outer tail strip, because signoff's LVS drops a dummy only
# when its gate, source and drain share one net. It carries no current.
set rows {
    top {A A B B A A B B B B A A B B A A}
    bottom {B B A A B B A A A A B B A A B B}
}
set pad_y(top) [list [expr {$y_pair_top + 2.525}] [expr {$y_pair_top + 2.755}]]
set pad_y(bottom) [list [expr {$y_pair_bottom - 2.755}] [expr {$y_pair_bottom - 2.525}]]
set drain_metal(top) [list [expr {$y_pair_top - 2.595}] [expr {$y_pair_top - 1.01}]]
set drain_metal(bottom) [list [expr {$y_pair_bottom + 1.01}] [expr {$y_pair_bottom + 2.595}]]
set line_y(top) [dict create out1 24.45 n1 25.65 tail 28.66]
set line_y(bottom) [dict create tail 19.14 n1 22.15 out1 23.3]

# Gate lines near and far from each row, with inp near on top and far below
set gate_y(top) [dict create A 30.2 B 30.8]
set gate_y(bottom) [dict create B 17.56 A 16.96]

foreach {row fingers} $rows {
    lassign $pad_y($row) pad_low pad_high
    set pad_edge [expr {$row eq "top" ? $pad_high : $pad_low}]
    set drain_middle [expr {([lindex $drain_metal($row) 0] + [lindex $drain_metal($row) 1]) / 2}]

    # Drains
    set ends [dict create]
    foreach k {2 4 6 8 10 12 14 16} {
        set net [expr {[lindex $fingers [expr {$k - 1}]] eq "A" ? "n1" : "out1"}]
        via1 [pair_strip $k] [dict get $line_y($row) $net]
        dict lappend ends $net [pair_strip $k]
    }
    foreach net {n1 out1} {
        set xs [dict get $ends $net]
        if {$row eq "top"} {
            hline [dict get $line_y($row) $net] [lindex $xs 0] [lindex $xs end]
        } else {
            set x_trunk [set x_$net]
            hline [dict get $line_y($row) $net] [lindex $xs 0] $x_trunk
            via2 $x_trunk [dict get $line_y($row) $net]
        }
    }

    # Tail
    set tail_y [dict get $line_y($row) tail]
    foreach k {0 1 3 5 7 9 11 13 15 17 18} {
        via1 [pair_strip $k] $tail_y
    }
    hline $tail_y $x_tail [pair_strip 18]
    via2 $x_tail $tail_y

    # Dummy gates to the outer strips
    foreach finger {0 17} outer {0 18} {
        set x [pair_strip $outer]
        rect metal1 [expr {min($x, [pair_gate $finger]) - 0.115}] $pad_low [expr {max($x, [pair_gate $finger]) + 0.115}] $pad_high
        strip $x $drain_middle $pad_edge
    }

    # Gate stubs
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} device $fingers {
        set x [pair_gate $k]
        set y [dict get $gate_y($row) $device]
        set tip [expr {$y + ($row eq "top" ? 0.16 : -0.16)}]
        rect metal1 [expr {$x - 0.13}] [expr {min($pad_edge, $tip)}] [expr {$x + 0.13}] [expr {max($pad_edge, $tip)}]
        via1 $x $y
    }
}

# Jogs between the rows' drain lines
foreach net {out1 n1} x [list [pair_strip 8] [pair_strip 10]] {
    via2 $x [dict get $line_y(top) $net]
    via2 $x [dict get $line_y(bottom) $net]
    trunk $x [dict get $line_y(top) $net] [dict get $line_y(bottom) $net]
}

# The near line of each row runs out to the west edge as its pin
dict for {device y} $gate_y(top) {
    hline $y [expr {$device eq "A" ? 0.16 : $x_inn}] [pair_gate 16]
}
dict for {device y} $gate_y(bottom) {
    hline $y [expr {$device eq "B" ? 0.16 : $x_inp}] [pair_gate 16]
}
set inp_top [dict get $gate_y(top) A]
set inp_bottom [dict get $gate_y(bottom) A]
set inn_top [dict get $gate_y(top) B]
set inn_bottom [dict get $gate_y(bottom) B]
via2 $x_inp $inp_top
via2 $x_inp $inp_bottom
trunk $x_inp $inp_bottom $inp_top
via2 $x_inn $inn_top
via2 $x_inn $inn_bottom
trunk $x_inn $inn_bottom $inn_top

# HIGH CLAMP ROW
# MCP beside the bottom pair row, then MPR, with all fourteen gates on the high_gate bar
# above. MCP's even strips are n1 and its odd strips out1, each on the bottom row's line of its
# net. MPR's odd strips rise to the bar and its even strips drop to the high_ref bar.
set high_bottom [expr {$y_high - 2.18}]
set high_top [expr {$y_high + 1.82}]
set high_gate_bar [list [expr {$y_high + 2.025}] [expr {$y_high + 2.255}]]
set high_ref_bar [list [expr {$high_bottom - 0.4}] [expr {$high_bottom - 0.17}]]
rect metal1 [expr {[mcp_gate 0] - 0.48}] [lindex $high_gate_bar 0] [expr {[mpr_gate 7] + 0.48}] [lindex $high_gate_bar 1]
foreach k {1 3 5 7} {
    strip [mpr_strip $k] $high_top [lindex $high_gate_bar 0]
}
foreach k {0 2 4 6 8} {
    strip [mpr_strip $k] $high_bottom [lindex $high_ref_bar 1]
}
rect metal1 [expr {[mpr_strip 0] - 0.115}] [lindex $high_ref_bar 0] [expr {max([mpr_strip 8] + 0.115, $x_high_ref + 0.17)}] [lindex $high_ref_bar 1]
hline [dict get $line_y(bottom) out1] $x_out1 [mcp_strip 5]
hline [dict get $line_y(bottom) n1] $x_n1 [mcp_strip 6]
foreach k {1 3 5} {
    via1 [mcp_strip $k] [dict get $line_y(bottom) out1]
}
foreach k {0 2 4 6} {
    via1 [mcp_strip $k] [dict get $line_y(bottom) n1]
}
stack $x_high_gate [expr {$y_high + 2.14}] bar
stack $x_high_ref [expr {[lindex $high_ref_bar 0] + 0.115}] bar

# LOW CLAMP ROW
# D G G MCR MCR MC MCR MCR G G D, with the nine gates on the clamp_gate bar above. MCR
# sources and the outer dummies drop onto the clamp_ref bar of the replica row below. The
# inner dummies (G) keep the row's spacing and sit wholly on the clamp_gate bar.
set low_bottom [expr {$y_low - 1.655}]
set low_top [expr {$y_low + 1.345}]
set clamp_gate_bar [list [expr {$y_low + 1.505}] [expr {$y_low + 1.735}]]
set clamp_ref_bar [list [expr {$y_replica + 2.255}] [expr {$y_replica + 2.485}]]
foreach k {0 10} {
    rect metal1 [expr {[low_x $k] - 0.51}] [expr {$low_top - 0.3}] [expr {[low_x $k] + 0.51}] [lindex $clamp_gate_bar 1]
}
foreach k {0 3 4 6 7 10} {
    strip [expr {[low_x $k] - 0.395}] $low_bottom [lindex $clamp_ref_bar 1]
}
foreach k {1 2 8 9} {
    strip [expr {[low_x $k] - 0.395}] $low_top [lindex $clamp_gate_bar 0]
}
foreach k {1 2 3 4 6 7 8 9} {
    strip [expr {[low_x $k] + 0.395}] $low_top [lindex $clamp_gate_bar 0]
}
rect metal1 [expr {[low_x 1] - 0.51}] [lindex $clamp_gate_bar 0] [expr {[low_x 9] + 0.51}] [lindex $clamp_gate_bar 1]
set mc_out1_y [expr {$y_low - 1.2}]
set mc_tail_y [expr {$y_low + 0.4}]
via1 [expr {$x_mc - 0.395}] $mc_out1_y
hline $mc_out1_y [expr {$x_mc - 0.395}] $x_out1
via2 $x_out1 $mc_out1_y
via1 [expr {$x_mc + 0.395}] $mc_tail_y
hline $mc_tail_y $x_tail [expr {$x_mc + 0.395}]
via2 $x_tail $mc_tail_y

# The clamp_gate trunk comes down under MRU and crosses to the bar on metal 2
set clamp_gate_y [expr {$y_low + 1.62}]
set clamp_gate_tap [expr {[low_x 9] + 0.2}]
via1 $clamp_gate_tap $clamp_gate_y bar
hline $clamp_gate_y $clamp_gate_tap $x_clamp_gate
via2 $x_clamp_gate $clamp_gate_y

# REPLICA ROW
# D | MR MR | MNS | MR MR | MNS MNS | MR MR | MNS | MR MR | D in units of two fingers about a
# shared drain, so MNS and MR share one centroid. The MR and MNS gates and the MR drains
# join the clamp_ref bar above, the sources drop to the vss bar, and the MNS drains meet
# on the high_gate line. The dummies' gates are tied to their outer strips at vss.
set replica_bottom [expr {$y_replica - 2.405}]
set replica_top [expr {$y_replica + 2.095}]
set replica_units {R R N R R N N R R N R R}
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 23 25 26} {
    strip [replica_strip $k] $replica_bottom [lindex $vss_bar 1]
}
set high_gate_y $y_replica
set mns_drains {}
foreach device $replica_units k {2 4 6 8 10 12 14 16 18 20 22 24} {
    if {$device eq "R"} {
        strip [replica_strip $k] $replica_top [lindex $clamp_ref_bar 0]
    } else {
        via1 [replica_strip $k] $high_gate_y
        lappend mns_drains [replica_strip $k]
    }
}
rect metal1 [expr {[replica_gate 1] - 0.48}] [lindex $clamp_ref_bar 0] [expr {[replica_gate 24] + 0.48}] [lindex $clamp_ref_bar 1]
foreach finger {0 25} outer {0 26} {
    set x [replica_strip $outer]
    rect metal1 [expr {min($x, [replica_gate $finger]) - 0.115}] [lindex $clamp_ref_bar 0] [expr {max($x, [replica_gate $finger]) + 0.115}] [lindex $clamp_ref_bar 1]
    strip $x $replica_top [lindex $clamp_ref_bar 1]
}
hline $high_gate_y [lindex $mns_drains 0] $x_high_gate
via2 $x_high_gate $high_gate_y

# MIRROR ROW
# D M3 M3 M4 M4 M4 M4 M3 M3 D in units of two fingers about a shared drain. The M3 drains
# rise into the n1 bar above, the sources drop to the rail, and the M4 drains leave east as
# the out1 pin. The dummies' gates are tied to their outer strips at vss.
set mirror_bottom [expr {$y_mirror - 2.405}]
set mirror_top [expr {$y_mirror + 2.095}]
set mirror_bar [list [expr {$y_mirror + 2.255}] [expr {$y_mirror + 2.485}]]
foreach k {0 1 3 5 7 9 10} {
    strip [mirror_strip $k] $mirror_bottom $vss_y
}
foreach k {2 8} {
    strip [mirror_strip $k] $mirror_top [lindex $mirror_bar 0]
}
rect metal1 [expr {[mirror_gate 1] - 0.48}] [lindex $mirror_bar 0] [expr {[mirror_gate 8] + 0.48}] [lindex $mirror_bar 1]
foreach finger {0 9} outer {0 10} {
    set x [mirror_strip $outer]
    rect metal1 [expr {min($x, [mirror_gate $finger]) - 0.115}] [lindex $mirror_bar 0] [expr {max($x, [mirror_gate $finger]) + 0.115}] [lindex $mirror_bar 1]
    strip $x $mirror_top [lindex $mirror_bar 1]
}
foreach k {4 6} {
    via1 [mirror_strip $k] $out1_y
}
rect metal2 [expr {[mirror_strip 4] - 0.16}] [expr {$out1_y - 0.13}] $width [expr {$out1_y + 0.13}]
via2 $x_out1 $out1_y
stack $x_n1 [expr {$y_mirror + 2.37}] bar

# MRH
# Diode: the east strip joins the gate contact, the west one drops to the rail.
set mrh_strip [expr {$mrh_length / 2 + 0.145}]
strip [expr {$x_mrh - $mrh_strip}] [expr {$y_mrh - 0.575}] $vss_y
rect metal1 [expr {$x_mrh + $mrh_strip - 0.245}] [expr {$y_mrh - 0.575}] [expr {$x_mrh + $mrh_strip + 0.13}] [expr {$y_mrh + 0.655}]
stack $x_high_ref [expr {$y_mrh - 0.155}]

# TRUNKS
trunk $x_tail $mc_tail_y $tail_unit_y
trunk $x_out1 $out1_y [dict get $line_y(bottom) out1]
trunk $x_n1 [expr {$y_mirror + 2.37}] [dict get $line_y(bottom) n1]
trunk $x_high_gate $high_gate_y [expr {$y_high + 2.14}]
trunk $x_clamp_gate $clamp_gate_y 33.8
trunk $x_high_ref [expr {$y_mrh - 0.155}] 33.8

# PBIAS
# From the east pin up to the bar under the unit array
rect metal2 $x_pbias [expr {$pbias_y - 0.15}] $width [expr {$pbias_y + 0.15}]
via2 $x_pbias $pbias_y
stack $x_pbias $pbias_bar_y bar
trunk $x_pbias $pbias_y $pbias_bar_y

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] $vdd_y \
        vss metal1 [expr {$width / 2}] $vss_y \
        inp metal2 0.16 $inp_top \
        inn metal2 0.16 $inn_bottom \
        pbias metal2 [expr {$width - 0.16}] $pbias_y \
        out1 metal2 [expr {$width - 0.16}] $out1_y] {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}

gds write stage1
quit -noprompt
