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

# A device from the kit's generator, centred on x y, mirrored left to right if asked.
proc place {name device params x y {mirror 0}} {
    box 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${device}_defaults]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}[dict merge $defaults $params]
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {$x - ($llx + $urx) * 0.0025}]
    set dy [expr {$y - ($lly + $ury) * 0.0025}]
    move to [um [expr {$llx * 0.005 + $dx}]] [um [expr {$lly * 0.005 + $dy}]]
    if {$mirror} {sideways}
    select clear

    # The generator's gate pads are under metal1's minimum area, so each is widened.
    set w [dict get $params w]
    set fingers [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set pad [expr {[string match pfet* $device] ? $w / 2.0 + 0.32 : $w / 2.0 + 0.275}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set px [expr {$x + ($finger - ($fingers - 1) / 2.0) * 0.64}]
        foreach py [list [expr {$y - $pad}] [expr {$y + $pad}]] {
            rect metal1 [expr {$px - 0.185}] [expr {$py - 0.115}] [expr {$px + 0.185}] [expr {$py + 0.115}]
        }
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# device sizes
# The generator puts a device's diffusion strips l/2 + 0.145 from its centre and the middle
# of its ring 0.715 + l/2 (nfet) or 0.89 (pfet) out. The coordinates below follow from that.
set input {w 6 l 0.18}
set latch_n {w 6 l 0.15}
set latch_p {w 5 l 0.35}

# row centres
set y_q1 -3.785
set y_q2 3.785
set y_tail -12.6
set y_latch_n 12.6
set y_latch_p 21.0
set y_reset 26.33

# input cross-quad with a dummy at each end of both rows
# The set side (drain_p, set_latch, sb) is on the left. xinp1 and xinp2 sit on one diagonal,
# xinn1 and xinn2 on the other, with their drains on the strips next to the axis.
place xinp1 nfet_01v8_lvt $input -0.805 $y_q2
place xinn1 nfet_01v8_lvt $input 0.805 $y_q2 1
place xinn2 nfet_01v8_lvt $input -0.805 $y_q1
place xinp2 nfet_01v8_lvt $input 0.805 $y_q1 1
foreach {name x y} {xdummy1 -2.415 3.785 xdummy2 2.415 3.785 xdummy3 -2.415 -3.785 xdummy4 2.415 -3.785} {
    place $name nfet_01v8_lvt $input $x $y [expr {$x > 0}]
}

# dummies tied to the ring, gate and both diffusions
foreach x {-2.415 2.415} {
    foreach y [list $y_q1 $y_q2] {
        rect locali [expr {$x - 0.89}] [expr {$y - 3.02}] [expr {$x - 0.15}] [expr {$y + 3.02}]
        rect locali [expr {$x + 0.15}] [expr {$y - 3.02}] [expr {$x + 0.89}] [expr {$y + 3.02}]
        rect locali [expr {$x - 0.085}] [expr {$y + 3.19}] [expr {$x + 0.085}] [expr {$y + 3.87}]
    }
}

# tail pair, sources tied to the outer ring strips
place xtail1 nfet_01v8 $latch_n -0.79 $y_tail
place xtail2 nfet_01v8 $latch_n 0.79 $y_tail 1
foreach side {-1 1} {
    rect locali [expr {$side * 0.925}] [expr {$y_tail - 3.02}] [expr {$side * 1.665}] [expr {$y_tail + 3.02}]
}

# latch NMOS
place xlatn1 nfet_01v8_lvt $latch_n -0.79 $y_latch_n
place xlatn2 nfet_01v8_lvt $latch_n 0.79 $y_latch_n 1

# latch PMOS, sources tied to the outer ring strips
place xlatp1 pfet_01v8_lvt $latch_p -0.89 $y_latch_p
place xlatp2 pfet_01v8_lvt $latch_p 0.89 $y_latch_p 1
foreach side {-1 1} {
    rect locali [expr {$side * 1.125}] [expr {$y_latch_p - 2.52}] [expr {$side * 1.865}] [expr {$y_latch_p + 2.52}]
}

# reset PMOS, drain_p and drain_n near the axis, the latch nodes outside them
place xrst3 pfet_01v8_lvt {w 1 l 0.35} -0.89 $y_reset
place xrst4 pfet_01v8_lvt {w 1 l 0.35} 0.89 $y_reset 1
place xrst1 pfet_01v8_lvt {w 0.6 l 0.35} -3.24 $y_reset
place xrst2 pfet_01v8_lvt {w 0.6 l 0.35} 3.24 $y_reset 1
foreach side {-1 1} {
    rect locali [expr {$side * 1.125}] [expr {$y_reset - 0.52}] [expr {$side * 1.865}] [expr {$y_reset + 0.52}]
    rect locali [expr {$side * 3.475}] [expr {$y_reset - 0.32}] [expr {$side * 4.215}] [expr {$y_reset + 0.32}]
    rect locali [expr {$side * 1.78}] [expr {$y_reset - 0.6}] [expr {$side * 2.35}] [expr {$y_reset - 0.2}]
}

# output buffers, first stage near the latch, sb and rb at the outer edges
foreach {side chain} {-1 set 1 reset} {
    place x${chain}1n nfet_01v8 {w 1 l 0.15} [expr {$side * 3.2}] 15.0 [expr {$side > 0}]
    place x${chain}1p pfet_01v8_lvt {w 2 l 0.35} [expr {$side * 3.2}] 19.6 [expr {$side > 0}]
    place x${chain}2n nfet_01v8 {w 3 l 0.15} [expr {$side * 5.6}] 14.0 [expr {$side > 0}]
    place x${chain}2p pfet_01v8_lvt {w 3 l 0.35} [expr {$side * 5.6}] 20.1 [expr {$side > 0}]

    # sources tied to their rings
    rect locali [expr {$side * 3.065}] 14.48 [expr {$side * 2.325}] 15.52
    rect locali [expr {$side * 2.965}] 18.58 [expr {$side * 2.225}] 20.62
    rect locali [expr {$side * 6.475}] 12.48 [expr {$side * 5.735}] 15.52
    rect locali [expr {$side * 6.575}] 18.58 [expr {$side * 5.835}] 21.62

    # rings joined to the latch rings
    rect locali [expr {$side * 2.41}] 13.7 [expr {$side * 1.58}] 14.2
    rect locali [expr {$side * 4.8}] 13.7 [expr {$side * 3.99}] 14.2
    rect locali [expr {$side * 4.71}] 19.0 [expr {$side * 4.09}] 19.5
}

# clock buffer, below the vss rail
place xbuf1n nfet_01v8 {w 2 l 0.15} -3.0 -19.8
place xbuf1p pfet_01v8_lvt {w 4 l 0.35} -3.0 -29.2
place xbuf2n nfet_01v8 {w 5 l 0.15} 0 -21.2
place xbuf2p pfet_01v8_lvt {w 5 l 0.35 nf 2} 0 -28.7
rect locali -3.875 -20.82 -3.135 -18.78
rect locali -3.975 -31.22 -3.235 -27.18
rect locali -0.875 -23.72 -0.135 -18.68
rect locali -1.295 -31.22 -0.555 -26.18
rect locali 0.555 -31.22 1.295 -26.18
rect nwell -4.2 -32.3 1.5 -25.1

# one n-well over the latch, reset and buffer PMOS
rect nwell -6.8 17.4 6.8 28.0

# ring network: quad to tail and latch rows
foreach side {-1 1} {
    rect locali [expr {$side * 1.51}] -8.8 [expr {$side * 1.68}] -7.6
    rect locali [expr {$side * 1.51}] 7.6 [expr {$side * 1.68}] 8.8
    rect locali [expr {$side * 1.695}] 24.3 [expr {$side * 1.865}] 25.0
}

# drain_p and drain_n
# The lower quad row crosses to the far trunk, drain_p at one height and drain_n at another,
# so each net has the same metal. Each trunk runs over a strip of the other net there.
foreach {side y_cross} {-1 -4.385 1 -3.185} {
    set x [expr {$side * 0.57}]
    vwire metal3 $x -4.57 [expr {$y_reset + 0.015}] 0.3
    stack $x $y_q2
    stack $x $y_latch_n
    stack $x $y_reset
    via1 [expr {-$x}] $y_cross
    hwire metal2 $y_cross [expr {-$x}] $x 0.26
    via2 $x $y_cross
}

# tail: outer strips of the quad and inner strips of the tail pair
foreach side {-1 1} {
    set trunk [expr {$side * 1.5}]
    vwire metal3 $trunk [expr {$y_tail - 1.5}] $y_q2 0.3
    foreach y [list $y_q1 $y_q2] {
        via1 [expr {$side * 1.04}] $y
        hwire metal2 $y [expr {$side * 1.04}] $trunk 0.26
        via2 $trunk $y
    }
    foreach offset {-1.5 0 1.5} {
        set y [expr {$y_tail + $offset}]
        via1 [expr {$side * 0.57}] $y
        via2 $trunk $y
    }
}
foreach offset {-1.5 0 1.5} {
    hwire metal2 [expr {$y_tail + $offset}] -1.5 1.5 0.26
}

# inputs
# Both inputs take the line at 8.1 above the quad. Below it they cross at the axis, inp on
# metal2 and inn over it on metal3, and each reaches its lower gate on the line at -8.55.
foreach {side top_gate} {-1 -0.805 1 0.805} {
    set trunk [expr {$side * 3.7}]
    set bottom_gate [expr {-$top_gate}]
    vwire metal3 $trunk -8.1 8.1 0.3
    via2 $trunk 8.1
    via2 $trunk -8.1
    hwire metal2 8.1 $top_gate $trunk 0.26
    rect metal1 [expr {$top_gate - 0.145}] 7.06 [expr {$top_gate + 0.145}] 8.1
    via1 $top_gate 8.1
    rect metal1 [expr {$bottom_gate - 0.145}] -8.55 [expr {$bottom_gate + 0.145}] -7.06
    via1 $bottom_gate -8.55
}
hwire metal2 -8.1 -3.7 0 0.26
vwire metal2 0 -8.1 -8.55 0.26
hwire metal2 -8.55 0 0.805 0.26
hwire metal2 -8.1 0.6 3.7 0.26
via2 0.6 -8.1 horizontal
hwire metal3 -8.1 -0.6 0.6 0.33
vwire metal3 -0.6 -8.55 -8.1 0.33
via2 -0.6 -8.55 horizontal
hwire metal2 -8.55 -0.805 -0.6 0.26
pin inp metal3 -3.7 0
pin inn metal3 3.7 0

# set_latch and reset_latch trunks
# The cross-coupling lines run between the latch rows at two heights.
foreach {side chain y_line} {-1 set 17.0 1 reset 17.45} {
    set trunk [expr {$side * 1.5}]
    vwire metal3 $trunk [expr {$y_latch_n + 1.0}] $y_reset 0.3
    via1 [expr {$side * 1.01}] [expr {$y_latch_n + 1.0}]
    hwire metal2 [expr {$y_latch_n + 1.0}] [expr {$side * 1.01}] $trunk 0.26
    via2 $trunk [expr {$y_latch_n + 1.0}]
    via1 [expr {$side * 0.57}] $y_latch_p
    hwire metal2 $y_latch_p [expr {$side * 0.57}] $trunk 0.26
    via2 $trunk $y_latch_p
    via1 [expr {$side * 2.92}] $y_reset
    hwire metal2 $y_reset [expr {$side * 2.92}] $trunk 0.26
    via2 $trunk $y_reset

    # gate link of this side's latch pair, driven from the other side's trunk
    rect metal1 [expr {$side * 0.985}] 15.76 [expr {$side * 0.695}] 18.295
    via1 [expr {-$side * 0.84}] $y_line
    hwire metal2 $y_line $trunk [expr {-$side * 0.84}] 0.26
    via2 $trunk $y_line

    # first buffer stage
    rect metal1 [expr {$side * 3.355}] 15.66 [expr {$side * 3.045}] 18.395
    via1 [expr {$side * 3.2}] 16.2
    hwire metal2 16.2 $trunk [expr {$side * 3.2}] 0.26
    via2 $trunk 16.2

    # set_buffer or reset_buffer to the second stage
    set middle [expr {$side * 3.47}]
    via1 [expr {$side * 3.42}] 15.0
    via2 $middle 15.0
    via1 [expr {$side * 3.52}] 19.6
    via2 $middle 19.6
    vwire metal3 $middle 15.0 19.6 0.3
    via2 $middle 17.0
    hwire metal2 17.0 $middle [expr {$side * 5.6}] 0.26
    rect metal1 [expr {$side * 5.755}] 15.66 [expr {$side * 5.445}] 18.395
    via1 [expr {$side * 5.6}] 17.0

    # sb or rb
    set output [expr {$side * 5.2}]
    via1 [expr {$side * 5.38}] 14.0
    via2 $output 14.0
    via1 [expr {$side * 5.28}] 20.1
    via2 $output 20.1
    vwire metal3 $output 14.0 20.1 0.3
}
pin sb metal3 -5.2 17.5
pin rb metal3 5.2 17.5

# clk_tail: tail gates, up the axis on metal4 to the reset gates, down to the clock buffer
rect metal1 -0.935 [expr {$y_tail - 3.39}] 0.935 [expr {$y_tail - 3.16}]
stack 0 [expr {$y_tail - 3.275}]
via3 0 [expr {$y_tail - 3.275}]
vwire metal4 0 [expr {$y_tail - 3.275}] [expr {$y_reset + 0.82}] 0.33
via3 0 [expr {$y_reset + 0.82}]
via2 0 [expr {$y_reset + 0.82}]
rect metal3 -0.165 [expr {$y_reset + 0.63}] 0.165 [expr {$y_reset + 1.37}]
hwire metal2 [expr {$y_reset + 0.82}] -3.24 3.24 0.26
foreach x {-3.24 -0.89 0.89 3.24} {
    set y [expr {abs($x) > 2 ? $y_reset + 0.62 : $y_reset + 0.82}]
    via1 $x $y
}
vwire metal3 0 -28.7 [expr {$y_tail - 3.275}] 0.3
via2 0 -21.2
via1 0.22 -21.2
hwire metal2 -21.2 0 0.22 0.26
stack 0 -28.7

# clock buffer gates and clkb
rect metal1 -3.155 -26.995 -2.845 -20.96
pin clk metal1 -3.0 -24.0
rect metal1 -0.475 -25.995 0.475 -25.765
rect metal1 -0.145 -25.88 0.145 -23.86
via1 -2.78 -19.8
via2 -2.6 -19.8
via1 -2.68 -29.2
via2 -2.6 -29.2
vwire metal3 -2.6 -29.2 -19.8 0.3
via2 -2.6 -24.9
hwire metal2 -24.9 -2.6 0 0.26
via1 0 -24.9

# vss: rail under the tail row, straps on the outer ring strips
rect metal1 -6.6 -18.14 6.6 -16.27
mcon_row -16.385 -1.665 1.665
mcon_row -17.915 -0.875 0.875
mcon_row -18.015 -3.875 -2.125
foreach side {-1 1} {
    strap [expr {$side * 1.58}] -16.27 [expr {$y_tail + 3.0}] -16.27 [expr {$y_tail + 3.0}]
    strap [expr {$side * 3.22}] -16.27 7.655 -7.655 7.655
    strap [expr {$side * 6.39}] -16.27 16.37 11.63 16.37
}
pin vss metal1 -5.0 -17.2

# vdd: rails at the top and bottom, straps on the outer ring strips
rect metal1 -7.45 27.54 7.45 28.5
rect metal1 -7.45 -33.0 7.45 -31.91
mcon_row 27.66 -1.865 1.865
mcon_row -32.03 -3.975 -2.025
mcon_row -32.03 -1.295 1.295
foreach side {-1 1} {
    strap [expr {$side * 1.78}] 17.585 27.55 17.585 27.55
    strap [expr {$side * 4.4}] 18.9 27.55 18.9 19.6
    vwire metal1 [expr {$side * 7.3}] -33.0 28.5 0.3
}
pin vdd metal1 -5.0 28.0

file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
