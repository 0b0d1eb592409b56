gds readonly true
foreach child {comparator bias_bank pin_gates swap_path test_ladder} {
    gds read ../$child.gds
}
load zcd

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc centred {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Straps, centred on their line
proc m1 {x1 y1 x2 y2 {half 0.25}} {strap metal1 $x1 $y1 $x2 $y2 $half}
proc m2 {x1 y1 x2 y2 {half 0.13}} {strap metal2 $x1 $y1 $x2 $y2 $half}
proc m3 {x1 y1 x2 y2 {half 0.2}} {strap metal3 $x1 $y1 $x2 $y2 $half}

proc strap {layer x1 y1 x2 y2 half} {
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc via1 {x y} {
    centred metal1 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
    centred metal2 $x $y 0.16 0.16
}

proc via2 {x y} {
    centred metal2 $x $y 0.2 0.2
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.2 0.2
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc put {cell name x y} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# FLOORPLAN
# The comparator sits at the origin, its inputs on the west side. The pin gates meet them
# from the west across a 1 um gap, mirrored about stage 1's input axis, and the ladder stands
# on the pin gates so tap_high drops straight in. The swap path runs along the north, its MIM
# ramps at the east end, far from the pair and out1. The bias bank sits in the south-east
# corner, where iref enters from the east edge.
set input_axis 23.88              ;# midway between stage 1's inp and inn pins
set comparator_top 38.315
set pin_width 16.2
set pin_axis 9.35
set pin_height 19.3
set ladder_width 10.075
set ladder_height 21.215
set swap_height 9.5
set swap_width 73.43
set bias_width 14.6

set x_pin [expr {-1.0 - $pin_width}]
set y_pin [expr {$input_axis - $pin_axis}]
set pin_top [expr {$y_pin + $pin_height}]
set x_ladder [expr {$x_pin + 6.2 - 4.37}]    ;# tap_high pins one above the other
set y_ladder [expr {$pin_top + 3.0}]         ;# three metal3 tracks under the ladder
set x_swap 0.0
set y_swap [expr {$comparator_top + 3.0}]    ;# pbias, out and the two controls between

# The east side follows the comparator's width
put comparator xcmp 0 0
select cell xcmp
set comparator_east [magic::i2u [lindex [box values] 2]]
select clear
set out_x [expr {$comparator_east + 1.48}]
set x_bias [expr {$comparator_east + 3.98}]
set bias_east [expr {$x_bias + $bias_width}]

set west -20.4
set east [expr {max($bias_east, $x_swap + $swap_width) + 1.57}]
set top [expr {$y_ladder + $ladder_height}]
set ladder_east [expr {$x_ladder + $ladder_width}]
set swap_top [expr {$y_swap + $swap_height}]

put pin_gates xpin $x_pin $y_pin
put test_ladder xlad $x_ladder $y_ladder
put swap_path xswap $x_swap $y_swap
put bias_bank xbias $x_bias 0

# SUPPLY
# vss along the bottom edge and up the west edge, vdd along the top edge and down the east
# edge to the comparator. The swap path's vss comes down beside the ladder.
m1 $west 0.25 $east 0.25
m1 $west [expr {$top - 0.25}] $east [expr {$top - 0.25}]
rect metal1 $west 0 [expr {$west + 1.0}] [expr {$y_ladder + 0.5}]
m1 $west [expr {$y_pin + 0.25}] $x_pin [expr {$y_pin + 0.25}]
m1 $west [expr {$y_ladder + 0.25}] $x_ladder [expr {$y_ladder + 0.25}]
rect metal1 [expr {$east - 1.0}] [expr {$comparator_top - 0.5}] $east $top
m1 43.4 [expr {$comparator_top - 0.25}] $east [expr {$comparator_top - 0.25}]
m1 [expr {$x_swap + $swap_width}] [expr {$swap_top - 0.25}] $east [expr {$swap_top - 0.25}]

# pin gates' vdd rises on metal3 beside the ladder
set pin_vdd_x -17.8
m1 $pin_vdd_x [expr {$pin_top - 0.25}] $x_pin [expr {$pin_top - 0.25}]
stack $pin_vdd_x [expr {$pin_top - 0.25}]
stack $pin_vdd_x [expr {$top - 0.25}]
m3 $pin_vdd_x [expr {$pin_top - 0.25}] $pin_vdd_x [expr {$top - 0.25}]

set swap_vss_x -2.8
m1 $ladder_east [expr {$y_ladder + 0.25}] [expr {$swap_vss_x + 0.3}] [expr {$y_ladder + 0.25}]
m1 [expr {$swap_vss_x - 0.3}] [expr {$y_swap + 0.25}] $x_swap [expr {$y_swap + 0.25}]
m1 $swap_vss_x $y_ladder $swap_vss_x [expr {$y_swap + 0.5}] 0.3

# bias bank's vdd joins stage 2's rail
m1 $comparator_east 13.32 [expr {$x_bias + 1.0}] 13.32
rect metal1 [expr {$x_bias + 0.2}] 10.615 [expr {$x_bias + 1.0}] 13.57

# INPUTS
foreach y [list [expr {$input_axis + 7.0}] [expr {$input_axis - 7.0}]] {
    m2 $west $y [expr {$x_pin + 0.3}] $y
}
foreach y [list [expr {$input_axis + 6.32}] [expr {$input_axis - 6.32}]] {
    m2 [expr {$x_pin + $pin_width - 0.3}] $y 0.3 $y
}

# TAP_HIGH
m2 [expr {$x_pin + 6.2}] [expr {$pin_top - 0.3}] [expr {$x_pin + 6.2}] [expr {$y_ladder + 0.3}]

# CONTROL LINES TO THE PIN GATES
# Each comes down the channel east of the ladder on metal2 and steps west on metal3 under it
set controls [list \
    ctl_b_b 3.475 -1.2 [expr {$pin_top + 0.57}] 1.6 39.8 \
    ctl_a_b 2.095 -2.0 [expr {$pin_top + 1.97}] 4.4 40.4]
foreach {name swap_x channel_x jog_y pin_x turn_y} $controls {
    m2 $swap_x [expr {$y_swap + 0.3}] $swap_x $turn_y
    m2 $swap_x $turn_y $channel_x $turn_y
    m2 $channel_x $turn_y $channel_x $jog_y
    via2 $channel_x $jog_y
    m3 $channel_x $jog_y [expr {$x_pin + $pin_x}] $jog_y
    via2 [expr {$x_pin + $pin_x}] $jog_y
    m2 [expr {$x_pin + $pin_x}] $jog_y [expr {$x_pin + $pin_x}] [expr {$pin_top - 0.3}]
}

# TEST_MODE
# From the north edge into the swap path, and over it to the ladder and the pin gates
set mode_x -4.3
set mode_y [expr {$swap_top + 1.2}]
set mode_jog [expr {$pin_top + 1.27}]
m2 2.51 [expr {$swap_top - 0.3}] 2.51 $top
via2 2.51 $mode_y
m3 2.51 $mode_y $mode_x $mode_y
via2 $mode_x $mode_y
m2 $mode_x $mode_y $mode_x $mode_jog
m2 [expr {$ladder_east - 0.3}] [expr {$y_ladder + 13.39}] $mode_x [expr {$y_ladder + 13.39}]
via2 $mode_x $mode_jog
m3 $mode_x $mode_jog [expr {$x_pin + 3.0}] $mode_jog
via2 [expr {$x_pin + 3.0}] $mode_jog
m2 [expr {$x_pin + 3.0}] $mode_jog [expr {$x_pin + 3.0}] [expr {$pin_top - 0.3}]

# RING AND RING_MODE
foreach x {6.27 6.695} {
    m2 $x [expr {$swap_top - 0.3}] $x $top
}

# PBIAS
# The comparator's riser carries it up to a metal3 line under the swap path, which feeds the
# ramps and the ladder. The bias bank reaches the riser over stage 2.
set pbias_y [expr {$comparator_top + 0.9}]
set pbias_x -3.6
m3 42.85 [expr {$comparator_top - 0.3}] 42.85 [expr {$pbias_y + 0.2}]
m3 $pbias_x $pbias_y 43.05 $pbias_y
via2 23.67 $pbias_y
m2 23.67 $pbias_y 23.67 [expr {$y_swap + 0.3}]
via2 $pbias_x $pbias_y
m2 $pbias_x $pbias_y $pbias_x [expr {$y_ladder + 14.155}]
via2 $pbias_x [expr {$y_ladder + 14.155}]
m3 $pbias_x [expr {$y_ladder + 14.155}] -4.85 [expr {$y_ladder + 14.155}]
via2 -4.85 [expr {$y_ladder + 14.155}]
m2 [expr {$ladder_east - 0.3}] [expr {$y_ladder + 14.155}] -4.85 [expr {$y_ladder + 14.155}]
set riser_x [expr {$bias_east + 0.5}]
m2 [expr {$bias_east - 0.3}] 3.935 $riser_x 3.935
via2 $riser_x 3.935
m3 $riser_x 3.935 $riser_x 14.8
m3 42.65 14.8 [expr {$riser_x + 0.2}] 14.8

# OUT
# Down to the south edge and up the east side to the swap path, clear of the bias bank
set out_y [expr {$comparator_top + 1.5}]
m2 [expr {$comparator_east - 0.3}] 6.525 $out_x 6.525
m2 $out_x 0 $out_x $out_y
via2 $out_x $out_y
set swap_out [expr {$x_swap + 73.18}]
m3 $out_x $out_y $swap_out $out_y
via2 $swap_out $out_y
m2 $swap_out $out_y $swap_out [expr {$y_swap + 0.3}]

# IREF
m2 [expr {$bias_east - 0.3}] 2.235 $east 2.235

# NET NAMES
foreach {name layer x y} [list \
        inp_core metal2 -0.5 [expr {$input_axis + 6.32}] \
        inn_core metal2 -0.5 [expr {$input_axis - 6.32}] \
        tap_high metal2 [expr {$x_pin + 6.2}] [expr {$pin_top + 1.0}] \
        pbias metal3 10.0 $pbias_y \
        ctl_a_b metal2 -2.0 38.0 \
        ctl_b_b metal2 -1.2 38.0] {
    area $x $y $x $y
    label $name c $layer
}

# PORTS
# The supply labels cover the whole rails, so the LEF offers them to a router end to end
foreach {name layer x1 y1 x2 y2} [list \
        vdd metal1 $west [expr {$top - 0.5}] $east $top \
        vss metal1 $west 0 $east 0.5 \
        inp metal2 $west [expr {$input_axis + 7.0 - 0.13}] [expr {$west + 0.26}] [expr {$input_axis + 7.0 + 0.13}] \
        inn metal2 $west [expr {$input_axis - 7.0 - 0.13}] [expr {$west + 0.26}] [expr {$input_axis - 7.0 + 0.13}] \
        iref metal2 [expr {$east - 0.26}] 2.105 $east 2.365 \
        out metal2 [expr {$out_x - 0.13}] 0 [expr {$out_x + 0.13}] 0.26 \
        test_mode metal2 2.38 [expr {$top - 0.26}] 2.64 $top \
        ring_mode metal2 6.14 [expr {$top - 0.26}] 6.4 $top \
        ring metal2 6.565 [expr {$top - 0.26}] 6.825 $top] {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

gds write zcd
lef write zcd -hide
quit -noprompt
