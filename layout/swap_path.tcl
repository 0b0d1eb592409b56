load swap_path

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $v}]
    paint $layer
}

proc centred {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Via1 with 0.085 um of each metal along the wire it sits on (v: vertical, h: horizontal)
proc via1 {x y {m1 v} {m2 v}} {
    foreach layer {metal1 metal2} along [list $m1 $m2] {
        if {$along eq "v"} {
            centred $layer $x $y 0.13 0.16
        } else {
            centred $layer $x $y 0.16 0.13
        }
    }
    centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    centred metal2 $x $y 0.16 0.19
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.2 0.2
}

proc via3 {x y} {
    centred metal3 $x $y 0.2 0.22
    centred via3 $x $y 0.16 0.16
    centred metal4 $x $y 0.2 0.2
}

# A kit cell pin on li1: contact, pad and via up to metal2
proc pin_via {x y} {
    centred mcon $x $y 0.085 0.085
    via1 $x $y v
}

# A name on an inner net, for probes
proc label_at {name layer x y} {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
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

# FLOORPLAN
# The MIMs set the height: capm clears the two ramp wires along the vss rail and the out
# wire over the vdd rail, and no rail edge may fall inside it (capm.10).
set height 9.5
set vss_y 0.25
set vdd_y 9.25
set ring_top 9.23                ;# n-well ring centre line, its well inside the block
set low_wire 0.25                ;# ramp_b under the custom devices and the MIMs
set high_wire 0.72               ;# ramp_a
set top_wire 9.25                ;# out, over the vdd rail

# Channel levels, shared by the metal1 tracks over the gate row and the metal2 wires
# over the ramp devices. The ramp-device levels rise in the order their wires drop,
# west to east, so that no drop crosses a wire that runs on east.
set level [dict create \
    reset_b 4.0 go_b_b 4.46 tmb_b 4.92 pbias 5.38 tmb_a 5.84 go_a_b 6.3 set_b 6.76 \
    test_mode 7.22 swap 7.68 swap_b 8.14 ring 8.6]
proc level {name} {dict get $::level $name}

# GATE ROW
# One row of hd cells on the vss rail, inside a p-tap ring. Taps sit at both ends and
# between, and the two western ones carry the row's vdd strap.
set row_x 0.95
set row_y 0.7
set row {
    tap0 tapvpwrvgnd_1 {}
    nca nand2_1 {A test_mode B swap Y ctl_a_b}
    ncb nand2_1 {A test_mode B swap_b Y ctl_b_b}
    icb inv_1 {A ctl_b_b Y ctl_b}
    tap1 tapvpwrvgnd_1 {}
    nsr nand2_1 {A ctl_b B ring_mode Y sel_ring}
    irm inv_1 {A ring_mode Y ring_mode_b}
    nso nand3_1 {A out B ring_mode_b C test_mode Y sel_out}
    nsd nand2_1 {A sel_out B sel_ring Y delay_in}
    idi inv_1 {A delay_in Y delay_in_b}
    nga nand2_1 {A delay_in B swap_b Y go_a_b}
    ngb nand2_1 {A delay_in_b B swap Y go_b_b}
    tap2 tapvpwrvgnd_1 {}
    nla nand2_1 {A set_b B swap_b Y swap}
    nlb nand2_1 {A reset_b B swap Y swap_b}
    iro inv_1 {A swap_b Y ring}
    itm inv_1 {A test_mode Y test_mode_b}
    tap3 tapvpwrvgnd_1 {}
}

# Pin contacts from the cell origin, on the li1 pins of the LEF
set cell_width [dict create tapvpwrvgnd_1 0.46 inv_1 1.38 nand2_1 1.38 nand3_1 1.84]
set pin_at [dict create \
    inv_1 {A {0.485 1.195} Y {0.935 1.2}} \
    nand2_1 {B {0.26 1.19} Y {0.685 1.2} A {1.1 1.2}} \
    nand3_1 {C {0.22 1.16} Y {0.68 2.0} B {1.1 1.16} A {1.6 1.16}}]

set x $row_x
set pins [dict create]          ;# net -> list of {x y} pin contacts
set tap_x {}
foreach {name cell nets} $row {
    box values 0um 0um 0um 0um
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [format %.3fum $x] [format %.3fum $row_y]
    identify $name
    select clear
    if {$cell eq "tapvpwrvgnd_1"} {
        lappend tap_x [expr {$x + 0.23}]
    }
    foreach {pin net} $nets {
        lassign [dict get $pin_at $cell $pin] px py
        set at [list [expr {$x + $px}] [expr {$row_y + $py}]]
        dict lappend pins $net $at
        pin_via {*}$at
    }
    set x [expr {$x + [dict get $cell_width $cell]}]
}
set row_end $x
proc pin {net {k 0}} {lindex [dict get $::pins $net] $k}

# Ring round the row, its implant 0.38 um off the cells' p implant
set gate_ring [list 0.3 $vss_y [expr {$row_end + 0.6}] [expr {$row_y + 3.5}]]
box values {*}[lmap v $gate_ring {format %.3fum $v}]
sky130::subconn_guard_draw

# CUSTOM DEVICES
# The ramp devices of both sides, mirrored about the centre line so that the two ramp
# sources sit side by side with their gates on one pbias bar. Side A is east of the
# line and side B west; u is the distance from the line, east positive.
set pbias_x [expr {[lindex $gate_ring 2] + 0.5}]
set transfer_x [expr {$pbias_x + 0.6}]      ;# channel tracks change from metal1 to metal2
set centre_x [expr {$transfer_x + 8.1}]
set custom_half 7.4
set nmos_y 1.3
set nmos_ring_top 2.4
set pmos_ring_bottom 2.9
set small_pmos_y 3.9
set source_y 4.9

set n_wide [unit sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set n_narrow [unit sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set p_switch [unit sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set p_detect [unit sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1}]
# The 6/1 source as two 3 um fingers, so that it fits the row under the MIM height
set p_source [unit sky130_fd_pr__pfet_01v8 {w 3 l 1 nf 2 guard 0 topc 0 botc 1}]

# Per side: u positions and the sign that mirrors side B
proc ux {side u} {
    expr {$::centre_x + ($side eq "a" ? $u : -$u)}
}
proc srect {side layer u1 y1 u2 y2} {
    rect $layer [ux $side $u1] $y1 [ux $side $u2] $y2
}

set top_rail_bottom [expr {$height - 0.5}]
foreach side {a b} {
    set ramp ramp_$side
    set tmb [expr {$side eq "a" ? "tmb_a" : "tmb_b"}]
    set go [expr {$side eq "a" ? "go_a_b" : "go_b_b"}]
    set detect [expr {$side eq "a" ? "set_b" : "reset_b"}]
    set S [string toupper $side]

    put $p_source mr${S}c [ux $side 1.9] $source_y
    put $p_switch mr${S}e [ux $side 4.3] $small_pmos_y
    put $p_switch mr${S}s [ux $side 5.4] $small_pmos_y
    put $p_detect ms${S}p [ux $side 6.6] $small_pmos_y
    put $n_narrow mr${S}k [ux $side 4.3] $nmos_y
    put $n_wide mr${S}r [ux $side 5.4] $nmos_y
    put $n_narrow ms${S}n [ux $side 6.6] $nmos_y

    # Source: middle strip to vdd, outer strips are the drain, joined over the device on
    # metal2 and bridged on metal1 to the enable switch
    srect $side metal1 1.785 [expr {$source_y + 1.68}] 2.015 $top_rail_bottom
    foreach u {0.61 3.19} {
        via1 [ux $side $u] [level reset_b] v h
    }
    hwire metal2 [level reset_b] [ux $side 0.61] [ux $side 3.19]
    srect $side metal1 3.075 3.9 4.195 4.3

    # Enable to release switch
    srect $side metal1 4.405 4.3 5.295 4.58

    # Detector and release switch sources to vdd, resets and detector to vss
    srect $side metal1 6.265 4.5 6.495 $top_rail_bottom
    foreach u {4.08 5.62 6.38} {
        srect $side metal1 [expr {$u - 0.115}] 0.5 [expr {$u + 0.115}] 1.0
    }

    # test_mode_b: reset gate up to the enable gate, fed at the gap between the rings
    srect $side metal1 4.155 1.6 4.445 3.2
    via1 [ux $side 4.3] 2.6 v h
    hwire metal2 2.6 [ux $side 3.85] [ux $side 4.3]
    vwire metal2 [ux $side 3.85] 2.6 [level $tmb]
    hwire metal2 [level $tmb] [ux $side 3.85] $transfer_x

    # go: reset gate up to the release gate, fed from a stub west of the ramp wire
    srect $side metal1 5.255 1.9 5.545 3.2
    srect $side metal1 4.87 2.14 5.545 2.46
    via1 [ux $side 5.0] 2.3 h v
    vwire metal2 [ux $side 5.0] 2.3 [level $go]
    hwire metal2 [level $go] [ux $side 5.0] $transfer_x

    # Ramp: reset drains, release drain and detector gates
    srect $side metal1 6.455 1.6 6.745 3.3
    srect $side metal1 6.17 2.44 6.745 2.76
    via1 [ux $side 4.52] 1.15 v h
    via1 [ux $side 5.18] 1.15 v h
    via1 [ux $side 5.62] 3.85 v
    via1 [ux $side 6.3] 2.6 h h
    hwire metal2 1.15 [ux $side 4.52] [ux $side 5.62]
    hwire metal2 2.6 [ux $side 5.62] [ux $side 6.3]
    set ramp_wire [expr {$side eq "a" ? $high_wire : $low_wire}]
    vwire metal2 [ux $side 5.62] $ramp_wire 3.85
    label_at $ramp metal2 [ux $side 5.62] 3.0

    # Detector output
    via1 [ux $side 6.82] 1.2 v
    via1 [ux $side 6.82] 3.85 v
    vwire metal2 [ux $side 6.82] 1.2 [level $detect]
    hwire metal2 [level $detect] [ux $side 6.82] $transfer_x
}

# pbias: both source gates on one bar, fed from the pin west of side B
set bar_y [expr {$source_y - 1.64}]
rect metal1 [ux a -3.025] [expr {$bar_y - 0.115}] [ux a 3.025] [expr {$bar_y + 0.115}]
via1 $centre_x $bar_y h v
vwire metal2 $centre_x $bar_y [level pbias]
hwire metal2 [level pbias] $pbias_x $centre_x
vwire metal2 $pbias_x 0.16 [level pbias]
rect metal2 [expr {$pbias_x - 0.13}] 0 [expr {$pbias_x + 0.13}] 0.2

# RINGS OF THE RAMP DEVICES
set custom_west [ux a -$custom_half]
set custom_east [ux a $custom_half]
box values {*}[lmap v [list $custom_west $vss_y $custom_east $nmos_ring_top] {format %.3fum $v}]
sky130::subconn_guard_draw
box values {*}[lmap v [list $custom_west $pmos_ring_bottom $custom_east $ring_top] {format %.3fum $v}]
sky130::nwell_draw

# MIM RAMPS
# D A B D in one orientation: a narrow dummy at each end, and every capm edge faces the
# same strip, gap and top-plate island. Each island takes the top plate down to metal2,
# 1.34 um from its own capm, and each bottom plate drops to vss from its contact strip.
set mim_x0 [expr {$custom_east + 0.6}]
set capm_y 1.25
set mim_y [expr {$capm_y + 3.75}]
set mim [unit sky130_fd_pr__cap_mim_m3_1 {w 7.5 l 7.5}]
set mim_dummy [unit sky130_fd_pr__cap_mim_m3_1 {w 2 l 7.5}]

# Offsets from a MIM origin: capm west edge, plate east edge, contact strip
set full [dict create capm -4.48 east 4.68 strip 3.7]
set narrow [dict create capm -1.73 east 1.93 strip 0.95]

proc mim_unit {cell shape name capm_west_x} {
    set x [expr {$capm_west_x - [dict get $shape capm]}]
    put $cell $name $x $::mim_y
    return $x
}

proc plate_to_vss {x} {
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 1.46
    via1 $x 1.3 v
    vwire metal2 $x 1.3 1.75
    via2 $x 1.75
}

# A dummy's top plate joins its bottom plate's contact strip on metal4
proc tie_dummy {x} {
    rect metal4 $x [expr {$::mim_y - 3.4}] [expr {$x + 1.5}] [expr {$::mim_y + 3.4}]
}

proc island {x} {
    rect metal3 [expr {$x - 0.25}] 1.45 [expr {$x + 0.25}] 2.75
    via3 $x 2.45
    rect metal4 [expr {$x - 0.25}] 2.2 [expr {$x + 2.3}] 2.7
}

set x_d1 [mim_unit $mim_dummy $narrow cd1 [expr {$mim_x0 + 0.2}]]
set plate_east [expr {$x_d1 + [dict get $narrow east]}]
plate_to_vss [expr {$x_d1 + [dict get $narrow strip]}]
tie_dummy $x_d1

foreach name {ca cb cd2} {
    set island_x [expr {$plate_east + 0.65}]
    set capm_west [expr {$island_x + 0.25 + 1.34}]
    island $island_x
    if {$name eq "cd2"} {
        set x [mim_unit $mim_dummy $narrow $name $capm_west]
        set shape $narrow
        tie_dummy $x
    } else {
        set x [mim_unit $mim $full $name $capm_west]
        set shape $full
        set wire [expr {$name eq "ca" ? $high_wire : $low_wire}]
        via2 $island_x 1.7
        vwire metal2 $island_x $wire 1.7
        hwire metal2 $wire [expr {[ux [string index $name 1] 5.62] + 0.03}] $island_x
    }
    plate_to_vss [expr {$x + [dict get $shape strip]}]
    set plate_east [expr {$x + [dict get $shape east]}]
}
set width [expr {$plate_east + 0.5}]

# CHANNEL
# Metal2 rises from every pin to its track, and metal1 tracks run over the row. Nets
# bound for the ramp devices change to metal2 east of the pbias pin.
proc riser {at y} {
    lassign $at x y0
    vwire metal2 $x $y0 $y
    via1 $x $y h v
}

foreach {net lev} {
    ctl_b_b reset_b sel_ring reset_b delay_in_b reset_b
    ctl_b go_b_b sel_out go_b_b
    ring_mode_b tmb_b delay_in tmb_b
    ring_mode tmb_a test_mode test_mode swap swap swap_b swap_b
} {
    set y [level $lev]
    set xs {}
    foreach at [dict get $pins $net] {
        riser $at $y
        lappend xs [lindex $at 0]
    }
    hwire metal1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

foreach {net lev} {reset_b reset_b go_b_b go_b_b test_mode_b tmb_b test_mode_b tmb_a go_a_b go_a_b set_b set_b} {
    set y [level $lev]
    set at [pin $net]
    riser $at $y
    hwire metal1 $y [lindex $at 0] $transfer_x
    via1 $transfer_x $y h h
}

label_at delay_in metal2 [lindex [pin delay_in] 0] [expr {[lindex [pin delay_in] 1] + 0.6}]

# ctl_a_b and ctl_b_b leave south, straight down from their gates
foreach net {ctl_a_b ctl_b_b} {
    lassign [pin $net] x y
    vwire metal2 $x 0.16 $y
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.2
}

# test_mode and ring_mode leave north from their westmost gates. ring leaves in the
# sel_ring column, free above that net's track.
foreach net {test_mode ring_mode} {
    lassign [pin $net] x y
    vwire metal2 $x $y [expr {$height - 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$height - 0.2}] [expr {$x + 0.13}] $height
}
set ring_pin_x [lindex [pin sel_ring] 0]
riser [pin ring] [level ring]
hwire metal1 [level ring] $ring_pin_x [lindex [pin ring] 0]
via1 $ring_pin_x [level ring] h v
vwire metal2 $ring_pin_x [level ring] [expr {$height - 0.16}]
rect metal2 [expr {$ring_pin_x - 0.13}] [expr {$height - 0.2}] [expr {$ring_pin_x + 0.13}] $height

# out: up the east edge, west over the vdd rail, down to the NAND3 gate. Every north pin
# and vdd strap stays west of that gate, where out does not run.
lassign [pin out] out_x out_y
set out_east [expr {$width - 0.25}]
vwire metal2 $out_east 0.16 $top_wire
rect metal2 [expr {$out_east - 0.13}] 0 [expr {$out_east + 0.13}] 0.2
rect metal2 $out_x [expr {$top_wire - 0.15}] [expr {$out_east + 0.13}] [expr {$top_wire + 0.15}]
vwire metal2 $out_x $out_y $top_wire

# RAILS AND RING TIES
rect metal1 0 0 $width 0.5
rect metal1 0 $top_rail_bottom $width $height
rect metal1 $row_x 0 $row_end [expr {$row_y + 0.24}]
foreach {x1 x2} [list [expr {[lindex $gate_ring 0] + 0.3}] [expr {[lindex $gate_ring 2] - 0.3}] \
        [expr {$custom_west + 0.3}] [expr {$custom_east - 0.3}]] {
    rect mcon $x1 [expr {$vss_y - 0.085}] $x2 [expr {$vss_y + 0.085}]
}
rect mcon [expr {$custom_west + 0.3}] [expr {$ring_top - 0.085}] [expr {$custom_east - 0.3}] [expr {$ring_top + 0.085}]

# The row's vdd rail reaches the block's on metal2 at the two western taps
foreach x [lrange $tap_x 0 1] {
    via1 $x [expr {$row_y + 2.72}] h v
    vwire metal2 $x [expr {$row_y + 2.72}] $vdd_y
    via1 $x $vdd_y h v
}

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] $vdd_y \
        vss metal1 [expr {$width / 2}] $vss_y \
        out metal2 $out_east 0.1 \
        test_mode metal2 [lindex [pin test_mode] 0] [expr {$height - 0.1}] \
        ring_mode metal2 [lindex [pin ring_mode] 0] [expr {$height - 0.1}] \
        pbias metal2 $pbias_x 0.1 \
        ctl_a_b metal2 [lindex [pin ctl_a_b] 0] 0.1 \
        ctl_b_b metal2 [lindex [pin ctl_b_b] 0] 0.1 \
        ring metal2 $ring_pin_x [expr {$height - 0.1}]] {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}

puts [format "swap_path %.3f x %.3f um" $width $height]
gds write swap_path
quit -noprompt
