* DAC resistors, symmetric halves

.subckt dac_resistor d1p d1n d2p d2n g1p g1n g2p g2n vss

* Rd1, p side
xr1p1 d1p r1p1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1p2 r1p1 r1p2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1p3 r1p2 r1p3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1p4 r1p3 g1p vss sky130_fd_pr__res_high_po_1p41 l=20.5

* Rd1, n side
xr1n1 d1n r1n1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1n2 r1n1 r1n2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1n3 r1n2 r1n3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr1n4 r1n3 g1n vss sky130_fd_pr__res_high_po_1p41 l=20.5

* Rd2, p side
* Narrow units keep the distributed poly capacitance, and so the DAC2 current delay, small.
xr2p1 d2p r2p1 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2p4 r2p3 g2p vss sky130_fd_pr__res_high_po_0p69 l=21.81

* Rd2, n side
xr2n1 d2n r2n1 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po_0p69 l=21.81
xr2n4 r2n3 g2n vss sky130_fd_pr__res_high_po_0p69 l=21.81

.ends dac_resistor
