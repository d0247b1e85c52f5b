# DAC resistor layout, Rd1 and Rd2 rows mirrored about x = 0

set cell dac_resistor
load $cell -silent
units internal
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# generated device, origin at (x, y)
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

# Horizontal metal2 track between two pads, with a via on each
proc track {x0 x1 y} {
    rect metal2 [expr {$x0 - 0.2}] [expr {$y - 0.16}] [expr {$x1 + 0.2}] [expr {$y + 0.16}]
    via1_at $x0 $y
    via1_at $x1 $y
}

# Metal2 port strap from a pad out past the guard ring, labelled at its end
proc port_strap {name x y_via y_end} {
    set y0 [expr {min($y_via, $y_end) - 0.2}]
    set y1 [expr {max($y_via, $y_end) + 0.2}]
    rect metal2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    via1_at $x $y_via
    box values [expr {$x - 0.2}]um [expr {$y_end - 0.2}]um [expr {$x + 0.2}]um [expr {$y_end + 0.2}]um
    label $name c metal2
}

# Wire one row of ten units: dummies at 0 and 9, p at 1 3 5 7, n at 8 6 4 2.
# A side is +1 (top pads) or -1 (bottom pads); pads span |y| from pad_in to pad_out about the row centre.
# The ports leave on the outer side, and the two middle links of each half cross there, so the p
# link takes the track nearer the ring and the n link the one nearer the body.
proc wire_row {yc pitch pad_in pad_out ring_x ring_out outer ports} {
    set inner [expr {-$outer}]
    set far [expr {$pad_out - 0.3}]
    set near [expr {$pad_in + 0.3}]
    for {set k 0} {$k < 10} {incr k} {
        set x($k) [expr {($k - 4.5) * $pitch}]
    }

    # first and last links of each half, on the inner side
    track $x(1) $x(3) [expr {$yc + $inner * $far}]
    track $x(6) $x(8) [expr {$yc + $inner * $far}]
    track $x(5) $x(7) [expr {$yc + $inner * $near}]
    track $x(2) $x(4) [expr {$yc + $inner * $near}]

    # middle links, on the outer side
    track $x(3) $x(5) [expr {$yc + $outer * $far}]
    track $x(4) $x(6) [expr {$yc + $outer * $near}]

    # ports
    set y_via [expr {$yc + $outer * $far}]
    set y_end [expr {$yc + $outer * ($ring_out + 1.0)}]
    foreach k {1 7 8 2} name $ports {
        port_strap $name $x($k) $y_via $y_end
    }

    # dummies, both ends to the guard ring
    foreach k {0 9} sign {-1 1} {
        foreach side {1 -1} {
            set y0 [expr {$yc + $side * $pad_in}]
            set y1 [expr {$yc + $side * $pad_out}]
            set ym [expr {($y0 + $y1) / 2}]
            rect metal1 [expr {min($x($k), $sign * $ring_x)}] [expr {min($y0, $y1)}] \
                [expr {max($x($k), $sign * $ring_x)}] [expr {max($y0, $y1)}]
            mcon_at [expr {$sign * $ring_x}] $ym
        }
    }
}

# rows
# Rd2 sits at the origin and Rd1 above it, 1 um apart between the rings' implants.
set rd2_y 0.0
set rd1_y 30.575
place sky130_fd_pr__res_high_po_0p69 rd2 0.0 $rd2_y {l 27.23 nx 10}
place sky130_fd_pr__res_high_po_1p41 rd1 0.0 $rd1_y {l 20.5 nx 10}

# Pad and ring geometry below is what the generator draws for these sizes.
wire_row $rd1_y 1.89 10.195 12.3 9.775 13.105 1 {d1p g1p d1n g1n}
wire_row $rd2_y 1.17 13.56 15.665 6.175 16.47 -1 {d2p g2p d2n g2n}

# rings joined on both sides, vss labelled on the left strap
set y_low 16.26
set y_high [expr {$rd1_y - 12.895}]
foreach sign {-1 1} {
    set x [expr {$sign * 6.175}]
    mcon_at $x $y_low
    mcon_at $x $y_high
    rect metal1 [expr {$x - 0.145}] [expr {$y_low - 0.115}] [expr {$x + 0.145}] [expr {$y_high + 0.115}]
}
box values -6.32um [expr {$y_low + 0.4}]um -6.03um [expr {$y_low + 0.8}]um
label vss c metal1

# GDS
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
