# Third-order DAC resistor layout, Rd1, Rd2 and Rd3 rows, p and n halves mirrored about x = 0

set cell dac_resistor3
load $cell -silent
units internal
snap internal
source layout/resistor_rows.tcl

# Units of a half in chain order, p at these positions and n at their mirror images,
# the order of dac_resistor
set order {2 1 5 6}
set gap 0.65

# unit lengths
# Units are 5.000 kOhm for Rd1, 8.668 kOhm for Rd2 and 7.850 kOhm for Rd3 at tt
# (Rd1 = 20.0 kOhm, Rd2 = 34.67 kOhm, Rd3 = 31.40 kOhm).
set rd1_length 42.64
set rd2_length 17.29
set rd3_length 15.55

# Space between the Rd2 and Rd1 implants, which holds Rd2's port tracks
set channel 3.0

# rows
# Rd3, whose current reaches the comparator through Rz, sits at the origin with its ports on the
# bottom edge, as Rd2 does in dac_resistor. Rd2 faces it 1 um away, inner side to inner side,
# and Rd1 lies above the channel with its ports on the top edge.
set ring_x2 [draw_row rd3 sky130_fd_pr__res_high_po_0p69 0.0 0.69 $rd3_length 1.17 $gap -1 \
    $order {d3p g3p d3n g3n}]
set rd2_y [expr {[half_height $rd3_length] + 1.0 + [half_height $rd2_length]}]
draw_row rd2 sky130_fd_pr__res_high_po_0p69 $rd2_y 0.69 $rd2_length 1.17 $gap 1 \
    $order {{} {} {} {}}
set rd1_y [expr {$rd2_y + [half_height $rd2_length] + $channel + [half_height $rd1_length]}]
set ring_x1 [draw_row rd1 sky130_fd_pr__res_high_po_2p85 $rd1_y 2.85 $rd1_length 3.33 $gap 1 \
    $order {d1p g1p d1n g1n}]

# Rd2 ports
# The stubs end 1.5 um beyond the ring as in the other rows, and metal2 tracks take them out to
# the cell's sides, d on the lower track and g on the upper one, p and n mirrored. The g stubs
# rise 0.8 um further to reach their track.
set edge [expr {$ring_x1 + 0.21}]
set y_stub [expr {$rd2_y + [half_height $rd2_length] - 0.21 + 1.5}]
foreach k [list [lindex $order 0] [lindex $order end]] rise {0 0.8} lift {-0.2 0.6} \
    names {{d2p d2n} {g2p g2n}} {
    set y_track [expr {$y_stub + $lift}]
    set x_p [unit_x $k 1.17 $gap]
    foreach x [list $x_p [expr {-$x_p}]] name $names {
        set side [expr {$x < 0 ? -1 : 1}]
        rect metal1 [expr {$x - 0.16}] [expr {$y_stub - 0.4}] [expr {$x + 0.16}] [expr {$y_stub + $rise}]
        via1_at $x $y_track
        rect metal2 [expr {$x - $side * 0.2}] [expr {$y_track - 0.165}] \
            [expr {$side * $edge}] [expr {$y_track + 0.165}]
        set x_end [expr {$side * $edge}]
        set x_label [expr {$side * ($edge - 0.4)}]
        box values [expr {min($x_end, $x_label)}]um [expr {$y_track - 0.165}]um \
            [expr {max($x_end, $x_label)}]um [expr {$y_track + 0.165}]um
        label $name c metal2
    }
}

# rings joined on both sides of each gap between rows, vss labelled on the lower left strap
set gaps [list \
    [expr {[half_height $rd3_length] - 0.21}] [expr {$rd2_y - [half_height $rd2_length] + 0.21}] \
    [expr {$rd2_y + [half_height $rd2_length] - 0.21}] [expr {$rd1_y - [half_height $rd1_length] + 0.21}]]
foreach {y_low y_high} $gaps {
    foreach sign {-1 1} {
        set x [expr {$sign * $ring_x2}]
        mcon_at $x $y_low
        mcon_at $x $y_high
        rect metal1 [expr {$x - 0.145}] [expr {$y_low - 0.115}] [expr {$x + 0.145}] [expr {$y_high + 0.115}]
    }
}
set x [expr {-$ring_x2}]
set y_low [lindex $gaps 0]
box values [expr {$x - 0.145}]um [expr {$y_low + 0.4}]um [expr {$x + 0.145}]um [expr {$y_low + 0.8}]um
label vss c metal1

# GDS
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
