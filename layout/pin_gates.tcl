load pin_gates

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Via1 on a vertical strip (tall pad) or on a horizontal line (wide pad)
proc via1 {x y {on strip}} {
    if {$on eq "strip"} {
        centred metal1 $x $y 0.13 0.16
    } else {
        centred metal1 $x $y 0.17 0.13
    }
    centred metal2 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
}

# Source and drain metal, 0.23 um wide
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc hline {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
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

proc put {cell name x y {flip ""}} {
    box values 0um 0um 0um 0um
    getcell $cell {*}$flip child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# P-tap bar on its centre line, drawn as the kit draws one side of a guard ring
proc ptap_bar {y x1 x2} {
    suspendall
    tech unlock *
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    tech revert
    resumeall
}

# FLOORPLAN
# The inp path is drawn above the axis and mirrored below it for inn. Offsets from the
# axis are positive towards the path; yy turns them into block coordinates for a side.
set width 16.2
set axis 9.35
set height 19.3
set ring_x {0.265 15.935}       ;# outer p-tap ring, west and east centre lines
set ring_y 9.1                  ;# its top and bottom centre lines from the axis
set shield 3.5                  ;# p-tap bar and vss line between the band and each path
set gate_via 4.0
set gate_pad 4.4                ;# every gate contact of the paths
set well_top 6.1                ;# n-well ring of the path PMOS, from gate_via up
set core_y 6.32                 ;# stage 1's input pins are 12.64 um apart
set pin_y 7.0
set vss_y [expr {$axis - $ring_y}]
set vdd_y [expr {$height - 0.25}]

proc yy {side offset} {expr {$::axis + $side * $offset}}

# CONTROL BAND
# Lines on metal1 between the two bars, reached by metal2 straps from both paths. The
# quiet lines lie next to the bars, the a controls above the axis and the b controls below.
set lines {
    vdd 2.95
    ctl_a 1.75
    ctl_a_b 1.05
    test_mode 0.35
    test_mode_b -0.35
    ctl_b_b -1.05
    ctl_b -1.75
    tap_high -2.95
}
set lines_west 5.5              ;# inverter nets step down from metal2 here
set lines_east 15.6

# Columns of the paths
set x_pin_n 7.3
set x_well_west 8.3             ;# also the n-well's vdd tie
set x_pin_p 9.05
set x_ta_p 10.05
set x_tb_p 11.45
set x_well_east 12.2
set x_ta_n 13.25
set x_tb_n 14.65
set outer_jog 0.7               ;# from a tap gate to the tie of its outer strip

# Gate nets of each tap gate's NMOS and PMOS, the same in both halves
set tap_control {
    ta {ctl_a ctl_a_b}
    tb {ctl_b ctl_b_b}
}

# Outer strip of each tap gate: ctl_a puts the low tap on inp_core and the high tap on
# inn_core, ctl_b the reverse.
set tap_outer {
    1 {ta vss tb tap_high}
    -1 {ta tap_high tb vss}
}

# Inverters in the band, west to east: input, output, column
set inverters {
    ctl_b_b ctl_b 1.6
    test_mode test_mode_b 3.0
    ctl_a_b ctl_a 4.4
}
set inv_y {-2.765 1.995}        ;# NMOS and PMOS origins from the axis
set inv_ring {1.05 2.95}
set x_vdd_feed 5.5
set x_tap_feed 6.2

# DEVICES
# Gate contact towards the band in both halves: the lower half takes the cells flipped.
# Each path cell comes with its gate contact's centre and its diffusion's ends, as the
# generator draws them about the origin.
set cells [dict create \
    pin_n [list [unit sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}] -2.12 -1.845 2.155] \
    tap_n [list [unit sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}] -0.62 -0.345 0.655] \
    pin_p [list [unit sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}] -0.64 -0.32 0.68] \
    tap_p [list [unit sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}] -0.35 -0.03 0.39]]
set inv_n [unit sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set inv_p [unit sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set inv_n_diff {-0.365 0.055}
set inv_n_pad 0.215             ;# lower edge of the gate contact metal
set inv_p_diff {-0.24 0.6}
set inv_p_pad -0.445            ;# upper edge of the gate contact metal

# Devices of one path: cell, column, gate net, west strip's net, east strip's net
proc path_devices {side} {
    set pin [expr {$side > 0 ? "inp" : "inn"}]
    set core ${pin}_core
    set outer [dict get $::tap_outer $side]
    lassign [dict get $::tap_control ta] ta_n ta_p
    lassign [dict get $::tap_control tb] tb_n tb_p
    return [list \
        pin_n $::x_pin_n test_mode_b $pin $core \
        pin_p $::x_pin_p test_mode $pin $core \
        tap_p $::x_ta_p $ta_p $core [dict get $outer ta] \
        tap_p $::x_tb_p $tb_p $core [dict get $outer tb] \
        tap_n $::x_ta_n $ta_n $core [dict get $outer ta] \
        tap_n $::x_tb_n $tb_n $core [dict get $outer tb]]
}

# From a gate or an outer strip to its line in the band
proc strap {side x net} {
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.13}] [yy $side $::shield] [expr {$x + 0.13}] [yy $side $::gate_via]
        return
    }
    set line [expr {$::axis + [dict get $::lines $net]}]
    via1 $x [yy $side $::gate_via]
    via1 $x $line bar
    vline metal2 $x $line [yy $side $::gate_via]
}

# PATHS
foreach side {1 -1} {
    set flip [expr {$side > 0 ? "" : "v"}]
    set pin [expr {$side > 0 ? "inp" : "inn"}]
    set core ${pin}_core
    set k 0
    foreach {kind x gate west east} [path_devices $side] {
        lassign [dict get $cells $kind] cell pad diff_bottom diff_top
        put $cell ${pin}_[incr k] $x [yy $side [expr {$gate_pad - $pad}]] $flip
        set bottom [expr {$gate_pad - $pad + $diff_bottom}]
        set top [expr {$gate_pad - $pad + $diff_top}]

        # Gate
        rect metal1 [expr {$x - 0.145}] [yy $side [expr {$gate_via - 0.16}]] [expr {$x + 0.145}] [yy $side [expr {$gate_pad + 0.115}]]
        strap $side $x $gate

        # Strips
        foreach net [list $west $east] dx {-0.22 0.22} {
            set xs [expr {$x + $dx}]
            if {$net eq $pin} {
                strip $xs [yy $side $top] [yy $side [expr {$pin_y + 0.16}]]
                via1 $xs [yy $side $pin_y]
            } elseif {$net eq $core} {
                strip $xs [yy $side $top] [yy $side [expr {$core_y + 0.16}]]
                via1 $xs [yy $side $core_y]
            } else {
                set xo [expr {$x + $outer_jog}]
                rect metal1 [expr {$xs - 0.115}] [yy $side $bottom] [expr {$xo + 0.13}] [yy $side [expr {$bottom + 0.3}]]
                rect metal1 [expr {$xo - 0.13}] [yy $side [expr {$gate_via - 0.16}]] [expr {$xo + 0.13}] [yy $side [expr {$bottom + 0.3}]]
                strap $side $xo $net
            }
        }
    }

    # N-well ring of the PMOS, tied at its corner nearest the band
    area $x_well_west [yy $side $gate_via] $x_well_east [yy $side $well_top]
    sky130::nwell_draw
    centred mcon $x_well_west [yy $side $gate_via] 0.085 0.085
    strap $side $x_well_west vdd

    # Pin line, on metal1 under the feeds. They cross inp ahead of its pin gate only, which
    # is off in test mode, while the controls hold still in normal mode.
    set y [yy $side $pin_y]
    hline metal2 $y 0 0.96
    via1 0.8 $y bar
    hline metal1 $y 0.63 [expr {$x_pin_n - 0.105}]
    hline metal2 $y [expr {$x_pin_n - 0.38}] [expr {$x_pin_p - 0.06}]

    # Core line
    hline metal2 [yy $side $core_y] [expr {$x_pin_n + 0.06}] $width
}

# INVERTERS
# NMOS on the lower bar, PMOS in an n-well ring under the vdd line. The gates join on a
# link that meets the input's feed, and the drains on a link east of the devices.
lassign $inv_y y_n y_p
set y_n [expr {$axis + $y_n}]
set y_p [expr {$axis + $y_p}]
foreach {input output x} $inverters {
    put $inv_n inv_n_$output $x $y_n
    put $inv_p inv_p_$output $x $y_p
    set n_bottom [expr {$y_n + [lindex $inv_n_diff 0]}]
    set n_top [expr {$y_n + [lindex $inv_n_diff 1]}]
    set p_bottom [expr {$y_p + [lindex $inv_p_diff 0]}]
    set p_top [expr {$y_p + [lindex $inv_p_diff 1]}]
    strip [expr {$x - 0.22}] [expr {$axis - $shield}] $n_bottom
    strip [expr {$x - 0.22}] $p_top [expr {$axis + [lindex $inv_ring 1]}]
    rect metal1 [expr {$x - 0.145}] [expr {$y_n + $inv_n_pad}] [expr {$x + 0.145}] [expr {$y_p + $inv_p_pad}]
    set link [expr {$x + 0.595}]
    rect metal1 [expr {$x + 0.105}] $n_bottom [expr {$link + 0.115}] $n_top
    rect metal1 [expr {$x + 0.105}] $p_bottom [expr {$link + 0.115}] $p_top
    rect metal1 [expr {$link - 0.115}] $n_bottom [expr {$link + 0.115}] $p_top

    # Input from its feed, output to its line
    set y_in [expr {$axis + [dict get $lines $input]}]
    set y_out [expr {$axis + [dict get $lines $output]}]
    via1 $x $y_in
    vline metal2 $x $y_in $height
    hline metal2 $y_in $x $lines_west
    via1 $link $y_out
    hline metal2 $y_out $link $lines_west
}
set inv_west [expr {[lindex $inverters 2] - 0.72}]
set inv_east [expr {[lindex $inverters end] + 0.8}]
area $inv_west [expr {$axis + [lindex $inv_ring 0]}] $inv_east [expr {$axis + [lindex $inv_ring 1]}]
sky130::nwell_draw

# BAND LINES
# The vdd line runs on the inverters' n-well ring, tied along its length.
dict for {net offset} $lines {
    set y [expr {$axis + $offset}]
    switch $net {
        vdd {set x1 [expr {$inv_west - 0.15}]}
        tap_high {set x1 [expr {$x_tap_feed - 0.17}]}
        default {
            set x1 [expr {$lines_west - 0.17}]
            via1 $lines_west $y bar
        }
    }
    hline metal1 $y $x1 $lines_east
}
set y [expr {$axis + [lindex $inv_ring 1]}]
rect mcon [expr {$inv_west + 0.3}] [expr {$y - 0.085}] [expr {$inv_east - 0.3}] [expr {$y + 0.085}]

# Supply and tap feeds
via1 $x_vdd_feed $vdd_y
via1 $x_vdd_feed [expr {$axis + [dict get $lines vdd]}] bar
vline metal2 $x_vdd_feed [expr {$axis + [dict get $lines vdd]}] $vdd_y
via1 $x_tap_feed [expr {$axis + [dict get $lines tap_high]}] bar
vline metal2 $x_tap_feed [expr {$axis + [dict get $lines tap_high]}] $height

# GUARD RINGS AND BARS
# The kit's helpers take the box as the ring's centre line and draw li1 only.
area [lindex $ring_x 0] $vss_y [lindex $ring_x 1] [yy 1 $ring_y]
sky130::subconn_guard_draw
foreach side {1 -1} {
    set y [yy $side $shield]
    ptap_bar $y [lindex $ring_x 0] [lindex $ring_x 1]
    rect mcon [expr {[lindex $ring_x 0] + 0.3}] [expr {$y - 0.085}] [expr {[lindex $ring_x 1] - 0.3}] [expr {$y + 0.085}]
    hline metal1 $y [lindex $ring_x 0] [lindex $ring_x 1]
}

# RAILS AND RING TIES
# The ring's sides carry vss from the rail to both bars and to its top side under vdd.
rect metal1 0 [expr {$vss_y - 0.25}] $width [expr {$vss_y + 0.25}]
rect metal1 0 [expr {$vdd_y - 0.25}] $width [expr {$vdd_y + 0.25}]
set ring_top [yy 1 $ring_y]
hline metal1 $ring_top [lindex $ring_x 0] [lindex $ring_x 1]
foreach x $ring_x {
    rect metal1 [expr {$x - 0.15}] $vss_y [expr {$x + 0.15}] $ring_top
    rect mcon [expr {$x - 0.085}] [expr {$vss_y + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
}
foreach y [list $vss_y $ring_top] {
    rect mcon [expr {[lindex $ring_x 0] + 0.3}] [expr {$y - 0.085}] [expr {[lindex $ring_x 1] - 0.3}] [expr {$y + 0.085}]
}

# PORTS
set ports [list \
    vdd metal1 [expr {$width / 2}] $vdd_y \
    vss metal1 [expr {$width / 2}] $vss_y \
    inp metal2 0.16 [yy 1 $pin_y] \
    inn metal2 0.16 [yy -1 $pin_y] \
    inp_core metal2 [expr {$width - 0.16}] [yy 1 $core_y] \
    inn_core metal2 [expr {$width - 0.16}] [yy -1 $core_y] \
    tap_high metal2 $x_tap_feed [expr {$height - 0.16}]]
foreach {input output x} $inverters {
    lappend ports $input metal2 $x [expr {$height - 0.16}]
}
foreach {name layer x y} $ports {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}

gds write pin_gates
quit -noprompt
