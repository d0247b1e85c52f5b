# DAC resistor layout, Rd1 and Rd2 rows, p and n halves mirrored about x = 0

set cell dac_resistor
load $cell -silent
units internal
snap internal
source layout/resistor_rows.tcl

# Units of a half in chain order, p at these positions and n at their mirror images.
# Of the orders that leave x1 and x3 as short bridges, this one gives the fastest current.
set order {2 1 5 6}

# Extra space between unit pairs, which puts the guard rings of neighbouring pairs on one line
set gap 0.65

# Rd2 unit, 10.8 kOhm at tt (Rd2 = 43.2 kOhm)
set rd2_length 21.81

# rows
# Rd2 sits at the origin and Rd1 above it, 1 um apart between the rings' implants.
set ring_x2 [draw_row rd2 sky130_fd_pr__res_high_po_0p69 0.0 0.69 $rd2_length 1.17 $gap -1 \
    $order {d2p g2p d2n g2n}]
set rd1_y [expr {[half_height $rd2_length] + 1.0 + [half_height 20.5]}]
draw_row rd1 sky130_fd_pr__res_high_po_1p41 $rd1_y 1.41 20.5 1.89 $gap 1 \
    $order {d1p g1p d1n g1n}

# rings joined on both sides, vss labelled on the left strap
set y_low [expr {[half_height $rd2_length] - 0.21}]
set y_high [expr {$rd1_y - [half_height 20.5] + 0.21}]
foreach sign {-1 1} {
    set x [expr {$sign * $ring_x2}]
    mcon_at $x $y_low
    mcon_at $x $y_high
    rect metal1 [expr {$x - 0.145}] [expr {$y_low - 0.115}] [expr {$x + 0.145}] [expr {$y_high + 0.115}]
}
set x [expr {-$ring_x2}]
box values [expr {$x - 0.145}]um [expr {$y_low + 0.4}]um [expr {$x + 0.145}]um [expr {$y_low + 0.8}]um
label vss c metal1

# GDS
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
