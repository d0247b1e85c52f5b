* DAC resistors of the third-order loop, symmetric halves

.subckt dac_resistor3 d1p d1n d2p d2n d3p d3n g1p g1n g2p g2n g3p g3n vss

* Rd1 takes wide units for matching. Four 1p41 units a half sat right at the 0.3 % limit of its
* p/n mismatch, while 2p85 units give about half of it.

* Rd1, p side
xr1p1 d1p r1p1 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1p4 r1p3 g1p vss sky130_fd_pr__res_high_po_2p85 l=42.64

* Rd1, n side
xr1n1 d1n r1n1 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po_2p85 l=42.64
xr1n4 r1n3 g1n vss sky130_fd_pr__res_high_po_2p85 l=42.64

* Rd2 and Rd3 take narrow units, which keep the distributed poly capacitance, and so the DAC
* current delay, small.

* Rd2, p side
xr2p1 d2p r2p1 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2p4 r2p3 g2p vss sky130_fd_pr__res_high_po_0p69 l=17.29

* Rd2, n side
xr2n1 d2n r2n1 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po_0p69 l=17.29
xr2n4 r2n3 g2n vss sky130_fd_pr__res_high_po_0p69 l=17.29

* Rd3, p side
xr3p1 d3p r3p1 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3p2 r3p1 r3p2 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3p3 r3p2 r3p3 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3p4 r3p3 g3p vss sky130_fd_pr__res_high_po_0p69 l=15.55

* Rd3, n side
xr3n1 d3n r3n1 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3n2 r3n1 r3n2 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3n3 r3n2 r3n3 vss sky130_fd_pr__res_high_po_0p69 l=15.55
xr3n4 r3n3 g3n vss sky130_fd_pr__res_high_po_0p69 l=15.55

.ends dac_resistor3
