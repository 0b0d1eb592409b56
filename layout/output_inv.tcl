load output_inv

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

# Generate a device cell, then place it with its origin (gate centre) on x y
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
# Height and rails as stage 2's, whose east side this block abuts. The rings sit 0.3 um
# further in from the west edge than stage 2's, so that the two n-wells stay 1.27 um apart
# across a 1 um gap.
set height 13.585
set vss_y 0.25
set vdd_y 13.32
set pin_y 6.525                 ;# stage 2's out2
set ring_west 0.565
set column [expr {$ring_west + 0.79}]
set ring_east [expr {$column + 0.79}]
set width [expr {$ring_east + 0.265}]
set nring_top [expr {$pin_y - 0.25}]
set pring_bottom [expr {$pin_y + 0.25}]
set yn [expr {$nring_top - 0.84}]
set yp [expr {$pring_bottom + 0.865}]

# DEVICES
# Gate contacts face each other across the two rings
put sky130_fd_pr__nfet_01v8 mn $column $yn {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
put sky130_fd_pr__pfet_01v8 mp $column $yp {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}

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

# SOURCES
set source_x [expr {$column - 0.22}]
rect metal1 [expr {$source_x - 0.115}] $vss_y [expr {$source_x + 0.115}] [expr {$yn - 0.365}]
rect metal1 [expr {$source_x - 0.115}] [expr {$yp + 0.39}] [expr {$source_x + 0.115}] $vdd_y

# IN
rect metal1 [expr {$column - 0.145}] [expr {$yn + 0.215}] [expr {$column + 0.145}] [expr {$yp - 0.235}]
via $column $pin_y
rect metal2 0 [expr {$pin_y - 0.16}] $column [expr {$pin_y + 0.16}]

# OUT
# Both drains join on a metal1 line east of the gate line, which leaves east on metal2.
set drain_x [expr {$column + 0.515}]
rect metal1 [expr {$column + 0.105}] [expr {$yn - 0.365}] [expr {$drain_x + 0.115}] [expr {$yn + 0.055}]
rect metal1 [expr {$column + 0.105}] [expr {$yp - 0.03}] [expr {$drain_x + 0.115}] [expr {$yp + 0.39}]
rect metal1 [expr {$drain_x - 0.115}] [expr {$yn - 0.365}] [expr {$drain_x + 0.115}] [expr {$yp + 0.39}]
via $drain_x $pin_y
rect metal2 $drain_x [expr {$pin_y - 0.16}] $width [expr {$pin_y + 0.16}]

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] $vdd_y \
        vss metal1 [expr {$width / 2}] $vss_y \
        in metal2 0.16 $pin_y \
        out metal2 [expr {$width - 0.16}] $pin_y] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

gds write output_inv
quit -noprompt
