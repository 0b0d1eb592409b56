gds readonly true
gds read ../stage1.gds
gds read ../stage2.gds
gds read ../output_inv.gds
load comparator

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

proc via2 {x y} {
    centred metal2 $x $y 0.19 0.16
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.2 0.2
}

proc put {cell name x y} {
    box values 0um 0um 0um 0um
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# FLOORPLAN
# Stage 2 abuts stage 1, so out1 and pbias meet pin to pin and out1 has no wire of its own.
# The output inverter has stage 2's height and rails, one um further east.
proc east_edge {name} {
    select cell $name
    set x [magic::i2u [lindex [box values] 2]]
    select clear
    return $x
}

set stage1_width 42.5
set stage1_height 38.315
set gap 1.0
set x2 $stage1_width

put stage1 x1 0 0
put stage2 x2 $x2 0
set stage2_width [expr {[east_edge x2] - $x2}]
set x3 [expr {$x2 + $stage2_width + $gap}]
put output_inv x3 $x3 0
set width [east_edge x3]

# RAILS
# vss meets along the bottom. Stage 2 and the inverter take vdd from stage 1's rail
# through a strap up stage 1's east side.
rect metal1 $x2 0 $x3 0.5
rect metal1 $x2 13.07 $x3 13.57
rect metal1 $stage1_width 13.07 [expr {$x2 + 0.9}] 38.315

# OUT2
rect metal2 [expr {$x2 + $stage2_width - 0.2}] [expr {6.525 - 0.15}] [expr {$x3 + 0.2}] [expr {6.525 + 0.15}]

# PBIAS
# A metal3 riser from the stage 1 and stage 2 junction to the top edge, where the bias bank's
# line arrives
set pbias_x [expr {$x2 + 0.35}]
via2 $pbias_x 6.525
rect metal3 [expr {$pbias_x - 0.2}] 6.325 [expr {$pbias_x + 0.2}] $stage1_height

# NET NAMES
# Labelled here so that the flat extraction names them as the schematic does
foreach {name layer x y} [list \
        out1 metal2 [expr {$x2 - 0.1}] 5.04 \
        out2 metal2 [expr {$x3 - 0.5}] 6.525] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# PORTS
foreach {name layer x y} [list \
        vdd metal1 [expr {$stage1_width / 2}] 38.05 \
        vss metal1 [expr {$stage1_width / 2}] 0.25 \
        inp metal2 0.16 30.2 \
        inn metal2 0.16 17.56 \
        pbias metal3 $pbias_x [expr {$stage1_height - 0.2}] \
        out metal2 [expr {$width - 0.16}] 6.525] {
    centred $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}

gds write comparator
quit -noprompt
