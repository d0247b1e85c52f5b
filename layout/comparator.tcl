# StrongARM comparator with its clock and output buffers, mirrored about x = 0

drc off
cellname rename (UNNAMED) comparator
load comparator

# helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Each via carries its own metal, extended along one axis as the enclosure rules ask.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {along vertical}} {
    if {$along eq "vertical"} {
        rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    } else {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    }
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# a metal1 strap on a vertical ring strip, with li1 contacts where the strip is
proc strap {x y1 y2 contact_low contact_high} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    for {set y [expr {$contact_low + 0.3}]} {$y < $contact_high - 0.3} {set y [expr {$y + 0.5}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# a row of li1 to metal1 contacts along a horizontal ring strip, under a rail
proc mcon_row {y x1 x2} {
    for {set x [expr {$x1 + 0.2}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.5}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# A device from the kit's generator, its diffusion centred on x y, mirrored left to right if
# asked. A device drawn with gate contacts on one side only sits off its cell's centre, so the
# cell centre goes to y + shift.
proc place {name device params x y {mirror 0} {shift 0}} {
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}[dict merge $defaults $params]
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {$x - ($llx + $urx) * 0.0025}]
    set dy [expr {$y + $shift - ($lly + $ury) * 0.0025}]
    move to [um [expr {$llx * 0.005 + $dx}]] [um [expr {$lly * 0.005 + $dy}]]
    if {$mirror} {sideways}
    select clear
}

# The generator's gate pads are under metal1's minimum area, so an unused one is widened.
proc pad {x y} {
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.115}] [expr {$x + 0.185}] [expr {$y + 0.115}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# device sizes
# The generator puts a single-finger device's diffusion strips l/2 + 0.165 from its centre.
# Fingers of the two-finger latch devices are l + 0.33 apart, the drain strip in the middle.
set input {w 6 l 0.18}
set latch_n {w 3 l 0.15 nf 2}
set latch_p {w 2.5 l 0.35 nf 2 topc 0}

# row centres
set y_q1 -3.785
set y_q2 3.785
set y_tail -11.185
set y_band 8.85
set y_latch_n 13.05
set y_latch_p 18.0

# The second buffer stage's NMOS sits lower, clear of the PMOS well above it.
set y_second_n [expr {$y_latch_n - 0.4}]

# the drain crossing lines, and the cross-coupling lines between the latch rows
set y_cross_p 5.11
set y_cross_n 4.46
set y_lower [expr {$y_latch_n + 2.05}]
set y_upper [expr {$y_latch_n + 2.7}]

# input cross-quad with a dummy at each end of both rows
# The set side (drain_p, set_latch, sb) is on the left. xinp1 and xinp2 sit on one diagonal,
# xinn1 and xinn2 on the other. Drains are the strips next to the axis, and each row keeps
# only the gate contacts that face the other row, where the inputs cross.
set top {topc 0}
set bottom {botc 0}
place xinp1 nfet_01v8_lvt [dict merge $input $top] -0.805 $y_q2 0 -0.155
place xinn1 nfet_01v8_lvt [dict merge $input $top] 0.805 $y_q2 1 -0.155
place xinn2 nfet_01v8_lvt [dict merge $input $bottom] -0.805 $y_q1 0 0.155
place xinp2 nfet_01v8_lvt [dict merge $input $bottom] 0.805 $y_q1 1 0.155
foreach side {-1 1} {
    set x [expr {$side * 2.415}]
    set mirror [expr {$side > 0}]
    place xdummy_top$side nfet_01v8_lvt [dict merge $input $top] $x $y_q2 $mirror -0.155
    place xdummy_bottom$side nfet_01v8_lvt [dict merge $input $bottom] $x $y_q1 $mirror 0.155
}

# dummies tied to the ring, gate and both diffusions
foreach x {-2.415 2.415} {
    foreach {y toward} [list $y_q2 -1 $y_q1 1] {
        rect locali [expr {$x - 0.89}] [expr {$y - 3.02}] [expr {$x - 0.15}] [expr {$y + 3.02}]
        rect locali [expr {$x + 0.15}] [expr {$y - 3.02}] [expr {$x + 0.89}] [expr {$y + 3.02}]
        rect locali [expr {$x - 0.085}] [expr {$y + $toward * 3.2}] [expr {$x + 0.085}] [expr {$y + $toward * 3.75}]
        pad $x [expr {$y + $toward * 3.275}]
    }
}

# tail pair, drains on the outer strips under the quad's sources, sources tied to the centre ring
place xtail1 nfet_01v8 {w 6 l 0.15 topc 0} -0.79 $y_tail 0 -0.155
place xtail2 nfet_01v8 {w 6 l 0.15 topc 0} 0.79 $y_tail 1 -0.155
rect locali -0.655 [expr {$y_tail - 3.02}] 0.655 [expr {$y_tail + 3.02}]

# latch NMOS, sources outside, set_latch or reset_latch on the middle strip
# Poly bars join the two fingers' gates at both ends, since the generator contacts them on
# alternate sides.
place xlatn1 nfet_01v8_lvt $latch_n -1.05 $y_latch_n
place xlatn2 nfet_01v8_lvt $latch_n 1.05 $y_latch_n 1
foreach side {-1 1} {
    set x [expr {$side * 1.05}]
    rect poly [expr {$x + $side * 0.315}] [expr {$y_latch_n + 1.61}] [expr {$x - $side * 0.405}] [expr {$y_latch_n + 1.94}]
    rect poly [expr {$x + $side * 0.405}] [expr {$y_latch_n - 1.94}] [expr {$x - $side * 0.315}] [expr {$y_latch_n - 1.61}]
    rect metal1 [expr {$x + $side * 0.665}] [expr {$y_latch_n + 1.66}] [expr {$x - $side * 0.385}] [expr {$y_latch_n + 1.89}]
    rect metal1 [expr {$x + $side * 0.385}] [expr {$y_latch_n - 1.89}] [expr {$x + $side * 0.015}] [expr {$y_latch_n - 1.66}]
}

# latch PMOS, sources tied to the rings
place xlatp1 pfet_01v8_lvt $latch_p -1.21 $y_latch_p 0 -0.18
place xlatp2 pfet_01v8_lvt $latch_p 1.21 $y_latch_p 1 -0.18
foreach side {-1 1} {
    rect locali [expr {$side * 2.42}] [expr {$y_latch_p - 1.27}] [expr {$side * 1.765}] [expr {$y_latch_p + 1.27}]
    rect locali [expr {$side * 0.655}] [expr {$y_latch_p - 1.27}] 0 [expr {$y_latch_p + 1.27}]
    rect metal1 [expr {$side * 1.685}] [expr {$y_latch_p - 1.685}] [expr {$side * 0.735}] [expr {$y_latch_p - 1.455}]
}

# reset PMOS in a band between the quad and the latch, drain_p and drain_n near the axis
place xrst3 pfet_01v8_lvt {w 1 l 0.35 botc 0} -0.89 $y_band 0 0.18
place xrst4 pfet_01v8_lvt {w 1 l 0.35 botc 0} 0.89 $y_band 1 0.18
place xrst1 pfet_01v8_lvt {w 0.6 l 0.35 botc 0} -2.67 $y_band 0 0.18
place xrst2 pfet_01v8_lvt {w 0.6 l 0.35 botc 0} 2.67 $y_band 1 0.18
foreach side {-1 1} {
    rect locali [expr {$side * 1.78}] [expr {$y_band - 0.52}] [expr {$side * 1.125}] [expr {$y_band + 0.52}]
    rect locali [expr {$side * 3.56}] [expr {$y_band - 0.32}] [expr {$side * 2.905}] [expr {$y_band + 0.32}]
}

# output buffers, first stage next to the latch, sb and rb outside it
# Most keep only the gate contacts that face the other row.
foreach {side chain} {-1 set 1 reset} {
    set mirror [expr {$side > 0}]
    place x${chain}1n nfet_01v8 {w 1 l 0.15} [expr {$side * 2.89}] $y_latch_n $mirror
    pad [expr {$side * 2.89}] [expr {$y_latch_n - 0.775}]
    place x${chain}1p pfet_01v8_lvt {w 2 l 0.35 topc 0} [expr {$side * 3.76}] $y_latch_p $mirror -0.18
    place x${chain}2n nfet_01v8 {w 3 l 0.15 botc 0} [expr {$side * 5.09}] $y_second_n $mirror 0.155
    place x${chain}2p pfet_01v8_lvt {w 3 l 0.35 topc 0} [expr {$side * 5.54}] $y_latch_p $mirror -0.18

    # sources tied to their rings
    rect locali [expr {$side * 2.1}] [expr {$y_latch_n - 0.52}] [expr {$side * 2.755}] [expr {$y_latch_n + 0.52}]
    rect locali [expr {$side * 2.87}] [expr {$y_latch_p - 1.02}] [expr {$side * 3.525}] [expr {$y_latch_p + 1.02}]
    rect locali [expr {$side * 4.3}] [expr {$y_second_n - 1.52}] [expr {$side * 4.955}] [expr {$y_second_n + 1.52}]
    rect locali [expr {$side * 4.65}] [expr {$y_latch_p - 1.52}] [expr {$side * 5.305}] [expr {$y_latch_p + 1.52}]

    # second stage ring joined to the first
    foreach offset {-0.7 0.7} {
        rect locali [expr {$side * 3.68}] [expr {$y_latch_n + $offset - 0.25}] [expr {$side * 4.3}] [expr {$y_latch_n + $offset + 0.25}]
    }
}

# clock buffer, below the vss rail
set dy [expr {$y_tail + 12.6}]
place xbuf1n nfet_01v8 {w 2 l 0.15} -3.0 [expr {-19.8 + $dy}]
place xbuf1p pfet_01v8_lvt {w 4 l 0.35} -3.0 [expr {-29.2 + $dy}]
place xbuf2n nfet_01v8 {w 5 l 0.15} 0 [expr {-21.2 + $dy}]
place xbuf2p pfet_01v8_lvt {w 5 l 0.35 nf 2} 0 [expr {-28.7 + $dy}]
foreach {x y} {-3.0 -19.8 -3.0 -29.2 0 -21.2} {
    foreach side {-1 1} {
        set offset [dict get {-19.8 1.275 -29.2 2.32 -21.2 2.775} $y]
        pad $x [expr {$y + $dy + $side * $offset}]
    }
}
foreach x {-0.32 0.32} {
    foreach side {-1 1} {
        pad $x [expr {-28.7 + $dy + $side * 2.82}]
    }
}
rect locali -3.875 [expr {-20.82 + $dy}] -3.135 [expr {-18.78 + $dy}]
rect locali -3.975 [expr {-31.22 + $dy}] -3.235 [expr {-27.18 + $dy}]
rect locali -0.875 [expr {-23.72 + $dy}] -0.135 [expr {-18.68 + $dy}]
rect locali -1.295 [expr {-31.22 + $dy}] -0.555 [expr {-26.18 + $dy}]
rect locali 0.555 [expr {-31.22 + $dy}] 1.295 [expr {-26.18 + $dy}]
rect nwell -4.2 [expr {-32.3 + $dy}] 1.5 [expr {-25.1 + $dy}]

# n-wells over the latch PMOS and buffer PMOS, and over the reset band
rect nwell -6.8 [expr {$y_latch_p - 2.35}] 6.8 [expr {$y_latch_p + 2.6}]
rect nwell -3.75 [expr {$y_band - 1.24}] 3.75 [expr {$y_band + 1.6}]

# tail: quad sources and tail drains on one vertical each side
foreach side {-1 1} {
    set x [expr {$side * 1.025}]
    vwire metal2 $x [expr {$y_tail - 2.0}] -0.95 0.26
    vwire metal2 $x 0.95 [expr {$y_q2 + 2.0}] 0.26
    via2 $x -0.95
    via2 $x 0.95
    vwire metal3 $x -0.95 0.95 0.33
    foreach y [list $y_q1 $y_q2] {
        foreach offset {-2.0 0 2.0} {
            via1 [expr {$side * 1.04}] [expr {$y + $offset}]
        }
    }
    foreach offset {-2.0 0 2.0} {
        via1 [expr {$side * 1.01}] [expr {$y_tail + $offset}]
    }
}
foreach offset {-2.0 0 2.0} {
    hwire metal2 [expr {$y_tail + $offset}] -1.025 1.025 0.26
}

# inputs
# They cross between the quad rows, inp on metal1 through the middle track and inn over it on
# metal2, and leave on metal2 to the pins at each side. The tail lines pass this gap on metal3,
# since a metal2 tail line beside inn's step coupled 0.1 fF more to inn than to inp.
hwire metal1 0.51 -1.5 -0.4 0.23
vwire metal1 -0.4 0.51 0 0.23
hwire metal1 0 -0.4 0.4 0.23
vwire metal1 0.4 0 -0.51 0.23
hwire metal1 -0.51 0.4 0.95 0.23
hwire metal1 0.51 0 1.5 0.23
via1 0 0.51
vwire metal2 0 0.51 -0.51 0.26
via1 0 -0.51
hwire metal1 -0.51 -0.95 0 0.23
foreach side {-1 1} {
    via1 [expr {$side * 1.5}] 0.51
    hwire metal2 0.51 [expr {$side * 1.5}] [expr {$side * 3.4}] 0.26
}
pin inp metal2 -3.3 0.51
pin inn metal2 3.3 0.51

# drain_p and drain_n
# The lower quad row's drains rise on metal3 at the outer edge of the pair and cross over the
# upper row to the other side's drain strip, drain_p one line above drain_n. Both trunks reach
# the upper line so that the two nets carry the same metal.
foreach {side y_cross} [list 1 $y_cross_p -1 $y_cross_n] {
    set strip [expr {$side * 0.57}]
    set trunk [expr {$side * 1.64}]
    stack $strip $y_q1
    hwire metal3 $y_q1 $strip $trunk 0.3
    vwire metal3 $trunk $y_q1 [expr {max($y_cross_p, $y_cross_n)}] 0.3
    hwire metal3 $y_cross $trunk [expr {-$strip}] 0.3
    stack [expr {-$strip}] $y_cross
}
foreach side {-1 1} {
    set strip [expr {$side * 0.57}]
    via1 $strip 6.6
    vwire metal2 $strip 6.6 [expr {$y_latch_n - 1.1}] 0.26
    via1 $strip $y_band
    stack $strip [expr {$y_latch_n - 1.1}]
    stack [expr {$side * 1.53}] [expr {$y_latch_n - 1.1}]
    hwire metal3 [expr {$y_latch_n - 1.1}] $strip [expr {$side * 1.53}] 0.3
}

# set_latch and reset_latch
# Each side's drains rise on metal2 from the NMOS to the PMOS, and its gates on metal1 outside
# them. The cross-coupling lines run on metal3 between the rows and swap heights at the axis,
# set_latch on metal3 there and reset_latch under it on metal2.
foreach side {-1 1} {
    set drain_n [expr {$side * 1.05}]
    set drain_p [expr {$side * 1.21}]
    via1 $drain_n [expr {$y_latch_n + 1.3}]
    vwire metal2 $drain_n [expr {$y_latch_n + 1.3}] [expr {$y_latch_p - 1.75}] 0.26
    hwire metal2 [expr {$y_latch_p - 1.75}] $drain_n $drain_p 0.26
    vwire metal2 $drain_p [expr {$y_latch_p - 1.75}] [expr {$y_latch_p - 1.05}] 0.26
    via1 $drain_p [expr {$y_latch_p - 1.05}]
    vwire metal1 [expr {$side * 1.6}] [expr {$y_latch_n + 1.775}] [expr {$y_latch_p - 1.57}] 0.23

    # reset PMOS drain, below the NMOS
    via1 $drain_n [expr {$y_latch_n - 1.3}]
    set y_branch [expr {$y_latch_n - 2.2}]
    vwire metal2 $drain_n [expr {$y_latch_n - 1.3}] $y_branch 0.26
    hwire metal2 $y_branch $drain_n [expr {$side * 2.35}] 0.26
    vwire metal2 [expr {$side * 2.35}] $y_branch $y_band 0.26
    via1 [expr {$side * 2.35}] $y_band

    # line to the far gates, and on to the first buffer stage
    via2 $drain_n $y_lower
    stack [expr {-$side * 1.6}] $y_upper
    stack [expr {$side * 2.89}] $y_lower
}
hwire metal3 $y_lower -2.89 0 0.33
vwire metal3 0 $y_lower $y_upper 0.33
hwire metal3 $y_upper 0 1.6 0.33
hwire metal3 $y_lower 2.89 0.63 0.33
via2 0.63 $y_lower
set y_hop [expr {$y_lower + 0.45}]
vwire metal2 0.63 $y_lower $y_hop 0.28
hwire metal2 $y_hop 0.63 -0.63 0.28
vwire metal2 -0.63 $y_hop $y_upper 0.28
via2 -0.63 $y_upper
hwire metal3 $y_upper -0.63 -1.6 0.33

# buffer gates, set_buffer, reset_buffer, sb and rb
# set_buffer and reset_buffer run outside the first stage, away from its gate.
foreach side {-1 1} {
    set first_n [expr {$side * 2.89}]
    set first_p [expr {$side * 3.76}]
    set second_n [expr {$side * 5.09}]
    set second_p [expr {$side * 5.54}]
    set y_jog [expr {$y_latch_n + 2.75}]
    vwire metal1 $first_n [expr {$y_latch_n + 0.775}] $y_jog 0.23
    hwire metal1 $y_jog $first_n $first_p 0.23
    vwire metal1 $first_p $y_jog [expr {$y_latch_p - 1.32}] 0.23
    set y_jog [expr {$y_latch_n + 2.4}]
    vwire metal1 $second_n [expr {$y_second_n + 1.775}] $y_jog 0.23
    hwire metal1 $y_jog $second_n $second_p 0.23
    vwire metal1 $second_p $y_jog [expr {$y_latch_p - 1.82}] 0.23

    set x_buffer [expr {$side * 4.4}]
    set y_buffer [expr {$y_latch_n + 1.85}]
    via1 [expr {$side * 3.11}] $y_latch_n
    hwire metal2 $y_latch_n [expr {$side * 3.11}] $x_buffer 0.26
    vwire metal2 $x_buffer $y_latch_n $y_latch_p 0.26
    hwire metal2 $y_latch_p $x_buffer [expr {$side * 4.08}] 0.26
    via1 [expr {$side * 4.08}] $y_latch_p
    hwire metal2 $y_buffer $x_buffer $second_n 0.26
    via1 $second_n $y_buffer

    set output_n [expr {$side * 5.31}]
    set output_p [expr {$side * 5.86}]
    set y_jog [expr {$y_latch_n + 2.6}]
    stack $output_n $y_second_n
    stack $output_p $y_latch_p
    vwire metal3 $output_n $y_second_n $y_jog 0.3
    hwire metal3 $y_jog $output_n $output_p 0.3
    vwire metal3 $output_p $y_jog $y_latch_p 0.3
}
pin sb metal3 -5.31 [expr {$y_second_n + 0.5}]
pin rb metal3 5.31 [expr {$y_second_n + 0.5}]

# clk_tail: tail gates, up both sides of the quad on metal4 to the reset gates, down to the
# clock buffer. A metal4 line on the axis would have run over inn's step alone.
set y_gate [expr {$y_tail - 3.275}]
rect metal1 -0.935 [expr {$y_gate - 0.115}] 0.935 [expr {$y_gate + 0.115}]
stack 0 $y_gate
hwire metal2 $y_gate -3.0 3.0 0.26
set y_reset_gate [expr {$y_band + 0.82}]
hwire metal1 $y_reset_gate -3.0 3.0 0.23
foreach side {-1 1} {
    set x [expr {$side * 3.0}]
    via2 $x $y_gate horizontal
    via3 $x $y_gate
    rect metal3 [expr {$x - 0.165}] [expr {$y_gate - 0.55}] [expr {$x + 0.165}] [expr {$y_gate + 0.19}]
    vwire metal4 $x $y_gate $y_reset_gate 0.33
    rect metal1 [expr {$side * 2.515}] [expr {$y_band + 0.505}] [expr {$side * 3.13}] [expr {$y_band + 0.935}]
    via3 $x $y_reset_gate
    stack $x $y_reset_gate
    rect metal3 [expr {$x - 0.165}] [expr {$y_reset_gate - 0.19}] [expr {$x + 0.165}] [expr {$y_reset_gate + 0.55}]
}
vwire metal3 0 [expr {-28.7 + $dy}] $y_gate 0.3
via2 0 [expr {-21.2 + $dy}]
via1 0.22 [expr {-21.2 + $dy}]
hwire metal2 [expr {-21.2 + $dy}] 0 0.22 0.26
stack 0 [expr {-28.7 + $dy}]

# clock buffer gates and clkb
rect metal1 -3.155 [expr {-26.995 + $dy}] -2.845 [expr {-20.96 + $dy}]
pin clk metal1 -3.0 [expr {-24.0 + $dy}]
rect metal1 -0.475 [expr {-25.995 + $dy}] 0.475 [expr {-25.765 + $dy}]
rect metal1 -0.145 [expr {-25.88 + $dy}] 0.145 [expr {-23.86 + $dy}]
via1 -2.78 [expr {-19.8 + $dy}]
via2 -2.6 [expr {-19.8 + $dy}]
via1 -2.68 [expr {-29.2 + $dy}]
via2 -2.6 [expr {-29.2 + $dy}]
vwire metal3 -2.6 [expr {-29.2 + $dy}] [expr {-19.8 + $dy}] 0.3
via2 -2.6 [expr {-24.9 + $dy}]
hwire metal2 [expr {-24.9 + $dy}] -2.6 0 0.26
via1 0 [expr {-24.9 + $dy}]

# vss: rail under the tail row, straps on the outer ring strips
rect metal1 -6.6 [expr {-18.14 + $dy}] 6.6 [expr {-16.27 + $dy}]
mcon_row [expr {-16.385 + $dy}] -1.665 1.665
mcon_row [expr {-17.915 + $dy}] -0.875 0.875
mcon_row [expr {-18.015 + $dy}] -3.875 -2.125
foreach side {-1 1} {
    strap [expr {$side * 1.58}] [expr {-16.27 + $dy}] [expr {$y_tail + 3.0}] [expr {-16.27 + $dy}] [expr {$y_tail + 3.0}]
    strap [expr {$side * 3.22}] [expr {-16.27 + $dy}] 7.2 -7.2 7.2
    strap [expr {$side * 5.88}] [expr {-16.27 + $dy}] [expr {$y_latch_n + 2.0}] [expr {$y_second_n - 2.0}] [expr {$y_second_n + 2.0}]
}
pin vss metal1 -5.0 [expr {-17.2 + $dy}]

# vdd: rails at the top and bottom, straps on the ring strips, the band tied out to the edges
set y_rail [expr {$y_latch_p + 2.9}]
rect metal1 -7.45 [expr {$y_rail - 0.4}] 7.45 [expr {$y_rail + 0.4}]
rect metal1 -7.45 [expr {-33.0 + $dy}] 7.45 [expr {-31.91 + $dy}]
mcon_row [expr {-32.03 + $dy}] -3.975 -2.025
mcon_row [expr {-32.03 + $dy}] -1.295 1.295
strap 0 [expr {$y_latch_p - 1.5}] $y_rail [expr {$y_latch_p - 1.5}] [expr {$y_latch_p + 1.5}]
foreach side {-1 1} {
    strap [expr {$side * 2.42}] [expr {$y_latch_p - 1.5}] $y_rail [expr {$y_latch_p - 1.5}] [expr {$y_latch_p + 1.5}]
    strap [expr {$side * 4.65}] [expr {$y_latch_p - 1.5}] $y_rail [expr {$y_latch_p - 1.5}] [expr {$y_latch_p + 1.5}]
    vwire metal1 [expr {$side * 7.3}] [expr {-33.0 + $dy}] [expr {$y_rail + 0.4}] 0.3
    rect locali [expr {$side * 3.56}] [expr {$y_band - 0.085}] [expr {$side * 7.3}] [expr {$y_band + 0.085}]
    rect mcon [expr {$side * 7.3 - 0.085}] [expr {$y_band - 0.085}] [expr {$side * 7.3 + 0.085}] [expr {$y_band + 0.085}]
    rect locali [expr {$side * 7.39}] [expr {$y_band - 0.085}] [expr {$side * 7.21}] [expr {$y_band + 0.085}]
}
pin vdd metal1 -5.0 $y_rail

file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
