# DAC switch: PMOS on vrefp over NMOS on vrefn, drains joined in metal2
load dac_switch -silent
snap internal
box values 0 0 0 0

proc place_device {type name params cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}[dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + round($cx*200) - ($x1 + $x2)/2}] [expr {$y1 + round($cy*200) - ($y1 + $y2)/2}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# devices
# Eight 6 um fingers give the 48 um PMOS, with its gate contacts on the side facing the NMOS.
set yp 8.9
place_device pfet_01v8_lvt xswp {w 6 l 0.35 nf 8 topc 0 botc 1} 0 $yp
place_device nfet_01v8_lvt xswn {w 5 l 0.15 nf 2} 0 0

# PMOS gate bar
rect metal1 -2.395 [expr {$yp - 3.255}] 2.395 [expr {$yp - 3.025}]

# PMOS sources up to vrefp
set bus_low [expr {$yp + 4.3}]
set bus_high [expr {$yp + 4.7}]
foreach x {-2.56 -1.28 0 1.28 2.56} {
    rect metal1 [expr {$x - 0.115}] [expr {$yp + 3.0}] [expr {$x + 0.115}] $bus_high
}
rect metal1 -2.675 $bus_low 2.675 $bus_high

# PMOS drains to the output bar
foreach x {-1.92 -0.64 0.64 1.92} {
    rect metal1 [expr {$x - 0.16}] [expr {$yp - 0.2}] [expr {$x + 0.16}] [expr {$yp + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
}
rect metal2 -2.08 [expr {$yp - 0.2}] 4.3 [expr {$yp + 0.2}]

# NMOS gates, one contact above and one below, joined around the right side
rect metal1 0.095 2.66 0.385 [expr {$yp - 3.025}]
rect metal1 -0.385 -4.1 -0.095 -2.66
rect metal1 -0.385 -4.1 1.86 -3.8
rect metal1 1.56 -4.1 1.86 3.3
rect metal1 0.095 3.0 1.86 3.3

# NMOS sources to vrefn, drain to the output
foreach x {-0.48 0.48} {
    rect metal1 [expr {$x - 0.16}] 1.3 [expr {$x + 0.16}] 1.7
    rect via1 [expr {$x - 0.13}] 1.37 [expr {$x + 0.13}] 1.63
}
rect metal2 -2.8 1.3 0.64 1.7
rect metal1 -0.16 -1.7 0.16 -1.3
rect via1 -0.13 -1.63 0.13 -1.37
rect metal2 -0.16 -1.7 4.3 -1.3
rect metal2 3.9 -1.7 4.3 [expr {$yp + 0.2}]

# NMOS guard ring to vss
rect mcon -1.135 -0.4 -0.965 0.4
rect metal1 -2.8 -0.46 -0.935 0.46

# n-well tap to vrefp, from the ring's right side up to the source bus
rect mcon 3.045 [expr {$yp + 2.0}] 3.215 [expr {$yp + 2.8}]
rect metal1 3.015 [expr {$yp + 1.94}] 3.245 $bus_high
rect metal1 2.675 $bus_low 3.245 $bus_high

# ports
pin in metal1 1.56 0 1.86 0.6
pin out metal2 3.9 3.0 4.3 3.6
pin vrefp metal1 -0.5 $bus_low 0.5 $bus_high
pin vrefn metal2 -2.8 1.3 -2.2 1.7
pin vss metal1 -2.8 -0.46 -2.2 0.46
pin vdd metal1 4.0 $bus_low 4.6 $bus_high

file mkdir build/gds
gds write build/gds/dac_switch.gds
quit -noprompt
