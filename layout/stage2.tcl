load stage2

proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Metal pads of 0.32 um give the 0.085 um via enclosure on every side
proc via {x y} {
    foreach {layer half} {metal1 0.16 metal2 0.16 via1 0.13} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Generate a device cell once, then place copies with their origin (gate centre) on x y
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

# UNIT GEOMETRY
# Offsets from the gate centre as the generator draws W = 4 and W = 6 at L = 1
set strip 0.645                 ;# source and drain metal, 0.23 um wide
set n_diff {-2.155 1.845}
set n_gate {2.005 2.235}        ;# gate contact metal, on top
set n_ring 2.63                 ;# ring centre line above and below, as guard 1 would draw it
set p_diff {-2.82 3.18}
set p_gate {-3.255 -3.025}      ;# gate contact metal, at the bottom
set p_ring 3.655
set ring_x 1.215                ;# ring centre line beside the outer units

# FLOORPLAN
# Both rows start at the west edge, so M6 sits under M7A, one unit in from the edge.
# The ring centre lines are 0.5 um apart, which keeps the p-tap 0.13 um off the n-well.
set pitch 1.85                  ;# 0.27 um diffusion spacing between units
set x0 [expr {$ring_x + 0.265}]
set yn [expr {$n_ring + 0.25}]
set yp [expr {$yn + $n_ring + 0.5 + $p_ring}]
set width [expr {2 * $x0 + 3 * $pitch}]
set vss_y [expr {$yn - $n_ring}]
set vdd_y [expr {$yp + $p_ring}]

proc at {k} {expr {$::x0 + $k * $::pitch}}
proc ny {k} {expr {$::yn + [lindex $::n_diff $k]}}
proc py {k} {expr {$::yp + [lindex $::p_diff $k]}}

# DEVICES
# Every unit is a device of its own in one orientation, gate contact towards the other row.
set ncell [unit sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}]
set pcell [unit sky130_fd_pr__pfet_01v8 {w 6 l 1 nf 1 guard 0 topc 0 botc 1}]
put $ncell mn_dummy_west [at 0] $yn
put $ncell m6 [at 1] $yn
put $ncell mn_dummy_east [at 2] $yn
put $pcell mp_dummy_west [at 0] $yp
put $pcell m7a [at 1] $yp
put $pcell m7b [at 2] $yp
put $pcell mp_dummy_east [at 3] $yp

# GUARD RINGS
# The kit's helpers take the box as the ring's centre line and draw li1 only.
area [expr {[at 0] - $ring_x}] $vss_y [expr {[at 2] + $ring_x}] [expr {$yn + $n_ring}]
sky130::subconn_guard_draw
area [expr {[at 0] - $ring_x}] [expr {$yp - $p_ring}] [expr {[at 3] + $ring_x}] $vdd_y
sky130::nwell_draw

# RAILS
# Each ring is tied to its rail along its outer side.
rect metal1 0 [expr {$vss_y - 0.25}] $width [expr {$vss_y + 0.25}]
rect metal1 0 [expr {$vdd_y - 0.25}] $width [expr {$vdd_y + 0.25}]
rect mcon [expr {[at 0] - $ring_x + 0.3}] [expr {$vss_y - 0.085}] [expr {[at 2] + $ring_x - 0.3}] [expr {$vss_y + 0.085}]
rect mcon [expr {[at 0] - $ring_x + 0.3}] [expr {$vdd_y - 0.085}] [expr {[at 3] + $ring_x - 0.3}] [expr {$vdd_y + 0.085}]

# NMOS SOURCES AND DUMMIES TO VSS
foreach {k side} {0 -1 0 1 1 -1 2 -1 2 1} {
    set x [expr {[at $k] + $side * $strip}]
    rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [ny 0]
}
foreach k {0 2} {
    rect metal1 [expr {[at $k] - 0.76}] [ny 1] [expr {[at $k] + 0.76}] [expr {$yn + [lindex $n_gate 1]}]
}

# PMOS SOURCES AND DUMMIES TO VDD
foreach {k side} {0 -1 0 1 1 -1 2 -1 3 -1 3 1} {
    set x [expr {[at $k] + $side * $strip}]
    rect metal1 [expr {$x - 0.115}] [py 1] [expr {$x + 0.115}] $vdd_y
}
foreach k {0 3} {
    rect metal1 [expr {[at $k] - 0.76}] [expr {$yp + [lindex $p_gate 0]}] [expr {[at $k] + 0.76}] [py 0]
}

# OUT1
# Shortest path from the M6 gate to the west edge, on metal2 over the dummy and the ring.
# The via sits on the west end of the gate contact, away from the M6 drain.
set out1_x [expr {[at 1] - 0.32}]
set out1_y [expr {$yn + 2.16}]
via $out1_x $out1_y
rect metal2 0 [expr {$out1_y - 0.1}] $out1_x [expr {$out1_y + 0.1}]

# PBIAS
set pbias_y [expr {$yp + ([lindex $p_gate 0] + [lindex $p_gate 1]) / 2}]
rect metal1 [expr {[at 1] - 0.48}] [expr {$yp + [lindex $p_gate 0]}] [expr {[at 2] + 0.48}] [expr {$yp + [lindex $p_gate 1]}]
via [at 1] $pbias_y
rect metal2 0 [expr {$pbias_y - 0.16}] [at 1] [expr {$pbias_y + 0.16}]

# OUT2
# The M7A drain drops straight onto the M6 drain below it, and M7B joins on the way east.
set drain_x [expr {[at 1] + $strip}]
set n_via [expr {[ny 1] - 0.16}]
set p_via [expr {[py 0] + 0.16}]
via $drain_x $n_via
via $drain_x $p_via
via [expr {[at 2] + $strip}] $p_via
rect metal2 [expr {$drain_x - 0.16}] $n_via [expr {$drain_x + 0.16}] $p_via
rect metal2 [expr {[at 2] + $strip - 0.16}] $pbias_y [expr {[at 2] + $strip + 0.16}] $p_via
rect metal2 [expr {$drain_x - 0.16}] [expr {$pbias_y - 0.16}] $width [expr {$pbias_y + 0.16}]

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] $vdd_y \
        vss metal1 [expr {$width / 2}] $vss_y \
        out1 metal2 0.16 $out1_y \
        pbias metal2 0.16 $pbias_y \
        out2 metal2 [expr {$width - 0.16}] $pbias_y] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

gds write stage2
quit -noprompt
