# Drawing procedures for the cells drawn as a PMOS row on the vdd rail over an NMOS row on the
# vss rail (sr_latch, dac_driver). The script that sources this sets top, the vdd rail's height.

# painting helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width points} {
    set margin [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $layer [expr {min($x1, $x2) - $margin}] [expr {min($y1, $y2) - $margin}] \
            [expr {max($x1, $x2) + $margin}] [expr {max($y1, $y2) + $margin}]
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc label_at {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Devices are placed by their ring's lower left corner. The diffusion sits 0.475 um inside the ring
# on the rail side and the gate contact 0.275 um (NMOS) or 0.32 um (PMOS) outside the diffusion.
# PMOS fingers are 0.64 um apart.
proc nmos {name w x} {
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l 0.15 nf 1 botc 0 viagb 100]]
    box [format %.3fum [expr {$x - 0.79}]] 0um [format %.3fum [expr {$x - 0.79}]] 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
}

proc pmos {name w nf x} {
    set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
        [list w $w l 0.35 nf $nf topc 0 viagt 100]]
    set x0 [expr {$x - 0.89 - 0.32 * ($nf - 1)}]
    set y0 [expr {$::top - $w - 1.31}]
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name {*}$params
}

proc nmos_gate {w} {expr {$w + 0.75}}
proc pmos_gate {w} {expr {$::top - $w - 0.795}}
proc nmos_mid {w} {expr {$w / 2.0 + 0.475}}
proc pmos_mid {w} {expr {$::top - $w / 2.0 - 0.475}}

# source strips run on into the rail side of their ring
proc nmos_source {x} {rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.5}
proc pmos_source {x} {rect metal1 [expr {$x - 0.115}] [expr {$::top - 0.5}] [expr {$x + 0.115}] $::top}

# one n-well over the PMOS row, and the two rails with their labels
proc well_and_rails {left right} {
    rect nwell [expr {$left - 0.265}] [expr {$::top - 5.575}] [expr {$right + 0.265}] [expr {$::top + 0.265}]
    rect metal1 $left [expr {$::top - 0.115}] $right [expr {$::top + 0.365}]
    rect metal1 $left -0.365 $right 0.115
    label_at vdd metal1 0 [expr {$::top + 0.125}]
    label_at vss metal1 0 -0.125
}
