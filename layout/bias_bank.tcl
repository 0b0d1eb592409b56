load bias_bank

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

# Centre a generated device on x y; the generator draws it symmetric about its origin
proc place {name x y} {
    select cell $name
    set b [lmap v [box values] {magic::i2u $v}]
    set half_w [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set half_h [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [format %.3fum [expr {$x - $half_w}]] [format %.3fum [expr {$y - $half_h}]]
    select clear
}

# FLOORPLAN
set width 14.6
set rail 0.6
set nx 7.3                      ;# NMOS row centre
set ny 1.615
set px 7.3                      ;# PMOS row centre, drain over the NMOS centre line
set py 7.075
set pitch 1.29                  ;# finger pitch at L = 1
set half_strip 0.115            ;# source and drain metal
set half_pad 0.48               ;# gate contact metal

# Metal edges of the generated rows, from the row centre
set n_strip {-0.655 0.345}
set n_pad {0.505 0.735}
set n_ring 1.015
set p_strip {-2.82 3.18}
set p_pad {-3.255 -3.025}
set p_ring 3.54

proc nstrip {k} {expr {$::nx + ($k - 5) * $::pitch}}
proc ngate {k} {expr {$::nx + ($k - 4.5) * $::pitch}}
proc pstrip {k} {expr {$::px + ($k - 2) * $::pitch}}
proc pgate {k} {expr {$::px + ($k - 1.5) * $::pitch}}

# NMOS ROW
# Fingers D A A B B B B A A D (A = MN0, B = MN1, D = dummy) on one diffusion, W = 4 as
# four 1 um fingers each. Gate contacts are on top only, so every source drops onto the ring.
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 mn w 1 l 1 nf 10 topc 1 botc 0 guard 1 viagb 100 viagt 100
place mn $nx $ny

# PMOS ROW
# Fingers D P P D (P = one 6/1 MP0 unit), gate contacts at the bottom only
box values 0um 20um 0um 20um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp w 6 l 1 nf 4 topc 0 botc 1 guard 1 viagb 100 viagt 100
place mp $px $py

# RAILS
# Each rail covers its ring's outer metal side, which ties the ring and the n-well.
set vss_top [expr {$ny - $n_ring}]
set vdd_bottom [expr {$py + $p_ring}]
rect metal1 0 [expr {$vss_top - $rail}] $width $vss_top
rect metal1 0 $vdd_bottom $width [expr {$vdd_bottom + $rail}]

# NMOS SOURCES AND DUMMIES TO VSS
foreach k {0 1 3 5 7 9 10} {
    rect metal1 [expr {[nstrip $k] - $half_strip}] $vss_top [expr {[nstrip $k] + $half_strip}] [expr {$ny + [lindex $n_strip 0]}]
}
foreach k {0 9} {
    rect metal1 [expr {[ngate $k] - $half_pad}] [expr {$ny + [lindex $n_pad 1]}] [expr {[ngate $k] + $half_pad}] [expr {$ny + $n_ring}]
}

# NBIAS GATES AND MN0 DRAINS
rect metal1 [expr {[ngate 1] - $half_pad}] [expr {$ny + [lindex $n_pad 0]}] [expr {[ngate 8] + $half_pad}] [expr {$ny + [lindex $n_pad 1]}]
foreach k {2 8} {
    rect metal1 [expr {[nstrip $k] - $half_strip}] [expr {$ny + [lindex $n_strip 1]}] [expr {[nstrip $k] + $half_strip}] [expr {$ny + [lindex $n_pad 0]}]
}

# PMOS SOURCES AND DUMMIES TO VDD
foreach k {0 1 3 4} {
    rect metal1 [expr {[pstrip $k] - $half_strip}] [expr {$py + [lindex $p_strip 1]}] [expr {[pstrip $k] + $half_strip}] $vdd_bottom
}
foreach k {0 3} {
    rect metal1 [expr {[pgate $k] - $half_pad}] [expr {$py - $p_ring}] [expr {[pgate $k] + $half_pad}] [expr {$py + [lindex $p_pad 0]}]
}

# PBIAS GATES AND MP0 DRAIN
rect metal1 [expr {[pgate 1] - $half_pad}] [expr {$py + [lindex $p_pad 0]}] [expr {[pgate 2] + $half_pad}] [expr {$py + [lindex $p_pad 1]}]
rect metal1 [expr {[pstrip 2] - $half_strip}] [expr {$py + [lindex $p_pad 1]}] [expr {[pstrip 2] + $half_strip}] [expr {$py + [lindex $p_strip 0]}]

# PBIAS ROUTE
# The two MN1 drains join on metal2 across the row centre and rise to the PMOS gates.
set pbias_n [expr {$ny + ([lindex $n_strip 0] + [lindex $n_strip 1]) / 2}]
set pbias_y [expr {$py + ([lindex $p_pad 0] + [lindex $p_pad 1]) / 2}]
via [nstrip 4] $pbias_n
via [nstrip 6] $pbias_n
via $px $pbias_y
rect metal2 [expr {[nstrip 4] - 0.15}] [expr {$pbias_n - 0.15}] [expr {[nstrip 6] + 0.15}] [expr {$pbias_n + 0.15}]
rect metal2 [expr {$px - 0.15}] [expr {$pbias_n - 0.15}] [expr {$px + 0.15}] [expr {$pbias_y + 0.15}]
rect metal2 [expr {$px - 0.15}] [expr {$pbias_y - 0.15}] $width [expr {$pbias_y + 0.15}]

# NBIAS ROUTE
set nbias_y [expr {$ny + ([lindex $n_pad 0] + [lindex $n_pad 1]) / 2}]
via [ngate 8] $nbias_y
rect metal2 [expr {[ngate 8] - 0.15}] [expr {$nbias_y - 0.15}] $width [expr {$nbias_y + 0.15}]

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$width / 2}] [expr {$vdd_bottom + $rail / 2}] \
        vss metal1 [expr {$width / 2}] [expr {$vss_top - $rail / 2}] \
        nbias metal2 [expr {$width - 0.15}] $nbias_y \
        pbias metal2 [expr {$width - 0.15}] $pbias_y] {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

gds write bias_bank
quit -noprompt
