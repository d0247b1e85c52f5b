# Drawing procedures for the DAC resistor rows (dac_resistor, dac_resistor3), coordinates in um.
# The script that sources this sets units and snap to internal.

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The generator draws the li1 pads over 2.16 um beyond the body, whose drawn length is
# l - 0.16, the guard ring 0.565 um beyond the pads and the cell's edge 0.21 um further.
proc half_height {length} {
    return [expr {($length - 0.16) / 2 + 2.16 + 0.775}]
}

# Unit k of a row of ten (0 to 9), x of its centre. Pairs are 1, 2 | 3, 4 | 5, 6 | 7, 8 with
# the dummies 0 and 9 in the end groups, and gap um of extra space between groups.
proc unit_x {k pitch gap} {
    set shift [lindex {-1.5 -1.5 -1.5 -0.5 -0.5 0.5 0.5 1.5 1.5 1.5} $k]
    return [expr {($k - 4.5) * $pitch + $shift * $gap}]
}

# Generated device centred at (x, y)
proc place {device name x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {round($x * 200) - ($x0 + $x1) / 2}]
    set dy [expr {round($y * 200) - ($y0 + $y1) / 2}]
    move to [expr {$x0 + $dx}]i [expr {$y0 + $dy}]i
    select clear
}

# Column of contacts from li1 up to metal1 on a pad, starting depth um inside its end
proc pad_contact {x y_end outer depth count} {
    set y_top [expr {$y_end - $outer * $depth}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y_top - $outer * (0.2 + 0.36 * $i)}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect metal1 [expr {$x - 0.16}] [expr {$y_top - $outer * 0.055}] \
        [expr {$x + 0.16}] [expr {$y - $outer * 0.145}]
}

# Metal2 link across the pad ends between two pads
proc link {x0 x1 y_pad outer depth} {
    set y [expr {$y_pad - $outer * ($depth + 0.56)}]
    foreach x [list $x0 $x1] {
        pad_contact $x $y_pad $outer $depth 3
        via1_at $x $y
    }
    rect metal2 [expr {min($x0, $x1) - 0.2}] [expr {$y - 0.165}] \
        [expr {max($x0, $x1) + 0.2}] [expr {$y + 0.165}]
}

# Port contacts run the whole pad, so that each x2 link crosses the same ports' metal.
# A port with an empty name is left unlabelled, for the caller to route on.
proc port {name x y_pad y_end outer} {
    pad_contact $x $y_pad $outer 0 6
    rect metal1 [expr {$x - 0.16}] [expr {$y_pad - $outer * 0.2}] [expr {$x + 0.16}] $y_end
    rect metal1 [expr {$x - 0.16}] [expr {$y_end - $outer * 0.4}] [expr {$x + 0.16}] $y_end
    if {$name ne ""} {
        label $name c metal1
    }
}

# One row of ten units, a dummy at each end and p p n n p p n n between them.
# Each pair is a generated device of its own, the end pairs with their dummy. The p and n
# halves switch in opposite directions, so a guard ring side stands between them wherever
# they would face each other. The pads carry no metal of their own.
# A half runs d, unit 1, x1, unit 2, x2, unit 3, x3, unit 4, g. The ports and the x2 link
# sit on the outer side, and x1 and x3 are li1 bridges on the inner side.
proc draw_row {name device yc width length pitch gap outer order ports} {
    set inner [expr {-$outer}]
    set groups {{0 1 2} {3 4} {5 6} {7 8 9}}
    for {set k 0} {$k < 10} {incr k} {
        set x($k) [unit_x $k $pitch $gap]
        set xm($k) [expr {-$x($k)}]
    }

    # devices
    set index 0
    foreach group $groups {
        set center [expr {($x([lindex $group 0]) + $x([lindex $group end])) / 2}]
        set params [list l $length nx [llength $group] vias 0]
        place $device ${name}_$index $center $yc $params
        incr index
    }

    # pads and ring
    set pad_in [expr {($length - 0.16) / 2}]
    set pad_out [expr {$pad_in + 2.16}]
    set ring_x [expr {$x(9) + $width / 2 + 0.565}]
    set ring_y [expr {$pad_out + 0.565}]
    set w [expr {$width / 2}]

    # x1 and x3 bridges, p and n
    lassign $order u1 u2 u3 u4
    set y0 [expr {$yc + $inner * $pad_in}]
    set y1 [expr {$yc + $inner * $pad_out}]
    foreach {a b} [list $u1 $u2 $u3 $u4] {
        foreach xs {x xm} {
            set x0 [set ${xs}($a)]
            set x1 [set ${xs}($b)]
            rect li [expr {min($x0, $x1) - $w}] $y0 [expr {max($x0, $x1) + $w}] $y1
        }
    }

    # x2 links, p near the pad ends and n 1 um further in, as the two overlap at the centre
    set y_pad [expr {$yc + $outer * $pad_out}]
    link $x($u2) $x($u3) $y_pad $outer 0
    link $xm($u2) $xm($u3) $y_pad $outer 1.0

    # ports
    set y_end [expr {$yc + $outer * ($ring_y + 1.5)}]
    foreach x_port [list $x($u1) $x($u4) $xm($u1) $xm($u4)] name $ports {
        port $name $x_port $y_pad $y_end $outer
    }

    # dummies, both ends to the guard ring
    foreach k {0 9} sign {-1 1} {
        foreach side {1 -1} {
            rect li [expr {$x($k) - $sign * $w}] [expr {$yc + $side * $pad_in}] \
                [expr {$sign * ($ring_x + 0.085)}] [expr {$yc + $side * $pad_out}]
        }
    }
    return $ring_x
}
