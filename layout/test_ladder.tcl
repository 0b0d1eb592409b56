load test_ladder

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# Metal pads of 0.32 um give the 0.085 um via enclosure on every side
proc via {x y} {
    foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hline {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# Generate a device cell, then place it with its origin on x y
proc put {device name x y params} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device proto {*}$params
    set cell [instance list celldef proto]
    select cell proto
    delete
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# FLOORPLAN
# The p-tap ring holds the ladder and the inverter's NMOS, the n-well ring above it the
# copy row, the switch and the inverter's PMOS. Ring centre lines sit 0.365 um off the
# ladder's urpm and 0.425 um off every diffusion, as the generator's own rings do, and
# 0.5 um apart between the two rings.
set ring_west 0.265
set vss_y 0.25
set ladder_x [expr {$ring_west + 4.105}]
set ladder_y [expr {$vss_y + 6.445}]
set nring_top [expr {$ladder_y + 6.445}]
set pring_bottom [expr {$nring_top + 0.5}]
set copy_x [expr {$ring_west + 3.15}]
set copy_y [expr {$pring_bottom + 3.655}]
set vdd_y [expr {$copy_y + 3.655}]
set switch_x [expr {$copy_x + 3.385}]  ;# 0.27 um diffusion spacing to the copy row
set switch_y $copy_y
set column [expr {$ladder_x + 4.65}]    ;# inverter N+ 0.525 um clear of the ladder (rpm.3)
set yn [expr {$nring_top - 0.84}]
set yp [expr {$pring_bottom + 0.865}]
set ring_east [expr {$column + 0.79}]
set width [expr {$ring_east + 0.265}]
set height [expr {$vdd_y + 0.265}]
set gap_y [expr {$nring_top + 0.25}]    ;# between the rings

proc leg {k} {expr {$::ladder_x + ($k - 1.5) * 1.89}}
proc copy_strip {k} {expr {$::copy_x + ($k - 2) * 1.29}}
proc copy_gate {k} {expr {$::copy_x + ($k - 1.5) * 1.29}}

# DEVICES
# Ladder legs D R R D: the outer legs are dummies of the same size.
# Copy row D P P D (P = one 6/1 unit of the bias bank) on one diffusion, gates at the bottom.
put sky130_fd_pr__res_high_po_1p41 ladder $ladder_x $ladder_y {l 7.6 nx 4 guard 0}
put sky130_fd_pr__pfet_01v8 mc $copy_x $copy_y {w 6 l 1 nf 4 guard 0 topc 0 botc 1}
put sky130_fd_pr__pfet_01v8 msw $switch_x $switch_y {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
put sky130_fd_pr__nfet_01v8 min $column $yn {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
put sky130_fd_pr__pfet_01v8 mip $column $yp {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}

# GUARD RINGS
# The kit's helpers take the box as the ring's centre line and draw li1 only.
box values {*}[lmap v [list $ring_west $vss_y $ring_east $nring_top] {format %.3fum $v}]
sky130::subconn_guard_draw
box values {*}[lmap v [list $ring_west $pring_bottom $ring_east $vdd_y] {format %.3fum $v}]
sky130::nwell_draw

# RAILS
rect metal1 0 [expr {$vss_y - 0.25}] $width [expr {$vss_y + 0.25}]
rect metal1 0 [expr {$vdd_y - 0.25}] $width [expr {$vdd_y + 0.25}]
rect mcon [expr {$ring_west + 0.3}] [expr {$vss_y - 0.085}] [expr {$ring_east - 0.3}] [expr {$vss_y + 0.085}]
rect mcon [expr {$ring_west + 0.3}] [expr {$vdd_y - 0.085}] [expr {$ring_east - 0.3}] [expr {$vdd_y + 0.085}]

# LADDER
# Every leg's lower head drops onto the vss rail. Each dummy's upper head joins its lower
# head over the leg, so the dummy is shorted at vss.
set head_low [list [expr {$ladder_y - 5.85}] [expr {$ladder_y - 3.745}]]
set head_high [list [expr {$ladder_y + 3.745}] [expr {$ladder_y + 5.85}]]
foreach k {0 1 2 3} {
    rect metal1 [expr {[leg $k] - 0.655}] $vss_y [expr {[leg $k] + 0.655}] [lindex $head_low 1]
}
foreach k {0 3} {
    rect metal1 [expr {[leg $k] - 0.3}] [lindex $head_low 1] [expr {[leg $k] + 0.3}] [lindex $head_high 0]
}

# TAP_HIGH
# The two inner upper heads join on a metal1 bar; the pin runs from it down to the south
# edge between the legs, and the switch drain comes in along the gap between the rings.
set tap_y [expr {[lindex $head_high 1] - 0.215}]
rect metal1 [expr {[leg 1] - 0.655}] [expr {$tap_y - 0.215}] [expr {[leg 2] + 0.655}] [lindex $head_high 1]
via $ladder_x $tap_y
rect metal2 [expr {$ladder_x - 0.15}] 0 [expr {$ladder_x + 0.15}] $gap_y
set drain_x [expr {$switch_x + 0.22}]
strip $drain_x $gap_y [expr {$switch_y - 1.18}]
via $drain_x $gap_y
hline $gap_y $ladder_x $drain_x

# COPY ROW
# Sources and dummies rise to vdd. The dummies' gates drop onto the ring below, which is
# tied to vdd through the rail.
foreach k {0 1 3 4} {
    strip [copy_strip $k] [expr {$copy_y + 3.18}] $vdd_y
}
foreach k {0 3} {
    set x [copy_gate $k]
    rect metal1 [expr {$x - 0.48}] [expr {$pring_bottom - 0.145}] [expr {$x + 0.48}] [expr {$copy_y - 3.025}]
    rect mcon [expr {$x - 0.3}] [expr {$pring_bottom - 0.085}] [expr {$x + 0.3}] [expr {$pring_bottom + 0.085}]
}

# PBIAS
set pbias_y [expr {$copy_y - 3.14}]
rect metal1 [expr {[copy_gate 1] - 0.48}] [expr {$copy_y - 3.255}] [expr {[copy_gate 2] + 0.48}] [expr {$copy_y - 3.025}]
via [copy_gate 2] $pbias_y
rect metal2 [expr {[copy_gate 2] - 0.16}] [expr {$pbias_y - 0.16}] $width [expr {$pbias_y + 0.16}]

# COPY
via [copy_strip 2] $copy_y
via [expr {$switch_x - 0.22}] $copy_y
hline $copy_y [copy_strip 2] [expr {$switch_x - 0.22}]

# TEST MODE INVERTER
# Sources on the east strips, drains on the west ones. The gates join on a metal1 line
# across both rings, and the drains on a line west of it that rises to the switch gate.
set source_x [expr {$column + 0.22}]
strip $source_x $vss_y [expr {$yn - 0.365}]
strip $source_x [expr {$yp + 0.39}] $vdd_y
rect metal1 [expr {$column - 0.145}] [expr {$yn + 0.215}] [expr {$column + 0.145}] [expr {$yp - 0.235}]
via $column $gap_y
rect metal2 $column [expr {$gap_y - 0.16}] $width [expr {$gap_y + 0.16}]

set inverse_x [expr {$column - 0.515}]
set switch_gate [list [expr {$switch_y + 1.025}] [expr {$switch_y + 1.255}]]
rect metal1 [expr {$inverse_x - 0.115}] [expr {$yn - 0.365}] [expr {$column - 0.105}] [expr {$yn + 0.055}]
rect metal1 [expr {$inverse_x - 0.115}] [expr {$yp - 0.03}] [expr {$column - 0.105}] [expr {$yp + 0.39}]
strip $inverse_x [expr {$yn - 0.365}] [lindex $switch_gate 1]
rect metal1 [expr {$switch_x - 0.145}] [lindex $switch_gate 0] $inverse_x [lindex $switch_gate 1]

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] $vdd_y \
        vss metal1 [expr {$width / 2}] $vss_y \
        tap_high metal2 $ladder_x 0.15 \
        pbias metal2 [expr {$width - 0.16}] $pbias_y \
        test_mode metal2 [expr {$width - 0.16}] $gap_y] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

gds write test_ladder
quit -noprompt
