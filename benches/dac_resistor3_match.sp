dac_resistor3: p/n match and values of the third-order DAC resistors, from one operating point
.include ../cells/dac_resistor3.spice
.include ../cells/dac_switch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* DAC switches in one output state, p ends at vrefp and n ends at vrefn
* A switch input at 0 selects vrefp.
vselectp selectp 0 0
vselectn selectn 0 {vdd}
xswitch1p selectp d1p vrefp vrefn vdd 0 dac_switch
xswitch1n selectn d1n vrefp vrefn vdd 0 dac_switch
xswitch2p selectp d2p vrefp vrefn vdd 0 dac_switch
xswitch2n selectn d2n vrefp vrefn vdd 0 dac_switch
xswitch3p selectp d3p vrefp vrefn vdd 0 dac_switch
xswitch3n selectn d3n vrefp vrefn vdd 0 dac_switch

* virtual grounds held at the reference midpoint, currents by ammeters
vground vg 0 {(vrefp+vrefn)/2}
vam1p g1p vg 0
vam1n g1n vg 0
vam2p g2p vg 0
vam2n g2n vg 0
vam3p g3p vg 0
vam3n g3n vg 0

xresistor d1p d1n d2p d2n d3p d3n g1p g1n g2p g2n g3p g3n 0 dac_resistor3

* references built like the schematic's halves, so that the corner cancels in R/Rref
xref1a vrefp ref1a 0 sky130_fd_pr__res_high_po_2p85 l=42.64
xref1b ref1a ref1b 0 sky130_fd_pr__res_high_po_2p85 l=42.64
xref1c ref1b ref1c 0 sky130_fd_pr__res_high_po_2p85 l=42.64
xref1d ref1c ref1 0 sky130_fd_pr__res_high_po_2p85 l=42.64
vamref1 ref1 vg 0
xref2a vrefp ref2a 0 sky130_fd_pr__res_high_po_0p69 l=17.29
xref2b ref2a ref2b 0 sky130_fd_pr__res_high_po_0p69 l=17.29
xref2c ref2b ref2c 0 sky130_fd_pr__res_high_po_0p69 l=17.29
xref2d ref2c ref2 0 sky130_fd_pr__res_high_po_0p69 l=17.29
vamref2 ref2 vg 0
xref3a vrefp ref3a 0 sky130_fd_pr__res_high_po_0p69 l=15.55
xref3b ref3a ref3b 0 sky130_fd_pr__res_high_po_0p69 l=15.55
xref3c ref3b ref3c 0 sky130_fd_pr__res_high_po_0p69 l=15.55
xref3d ref3c ref3 0 sky130_fd_pr__res_high_po_0p69 l=15.55
vamref3 ref3 vg 0

.control
set pairs = ( 1 2 3 )
.endc
.include include/dac_match.sp
.end
