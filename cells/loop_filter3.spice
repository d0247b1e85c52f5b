* Loop filter of the third-order mode: three active-RC integrators, resonator and clamps
.include ota1.spice
.include ota2.spice
.include trim_capacitor.spice
.include clamp.spice

.subckt loop_filter3 inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd vss
xnetwork inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n vg3p vg3n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss loop_network3
xota1 vg1p vg1n x1p x1n vcm ib1 vdd vss ota1
xota2 vg2p vg2n x2p x2n vcm ib2 vdd vss ota2
xota3 vg3p vg3n yp yn vcm ib3 vdd vss ota2
.ends loop_filter3

* Everything but the OTAs, so that the stability bench can break the loops at the OTA pins.
* Coefficients per period for the 1.681 ns delay: b1 = 0.138, c21 = 0.288, c32 = 0.3043, and
* from the NTF b2 = 0.2123, b3 = 0.1784, r = 0.00778, z = 0.0853, g = 0.266 V per DAC unit
* (kemdelta.loop.elements3, with the drawn DAC resistors).
.subckt loop_network3 inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n vg3p vg3n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss

* common-mode reference
xrcmt vrefp vcm vss sky130_fd_pr__res_high_po_1p41 l=200 ; 46k, 11 uA from the references
xrcmb vcm vrefn vss sky130_fd_pr__res_high_po_1p41 l=200
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, quiets the divider

* trim bit inverters, static levels
xtin0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtin1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtin2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtin3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Input resistors, Rin = sqrt(2) Rd1 = 28.28 kOhm, so the DAC level sits 3 dB above full scale.
* Four 7.07 kOhm units of the replica's width, so that the trim tracks them.
xrinp0 inp rinp_1 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinp1 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinp2 rinp_2 rinp_3 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinp3 rinp_3 vg1p vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinn0 inn rinn_1 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinn1 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinn2 rinn_2 rinn_3 vss sky130_fd_pr__res_high_po_1p41 l=29.5
xrinn3 rinn_3 vg1n vss sky130_fd_pr__res_high_po_1p41 l=29.5

* C1 = 7.25 pF (16 + trim)/22 in 329 fF units, so that x1 stays within 0.5 V a side at +0.5 dBFS
xc1p vg1p x1n vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=12.68 switch=2
xc1n vg1n x1p vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=12.68 switch=2

* R21 = 25.56 kOhm, four 6.39 kOhm units
xr21p0 x1p r21p_1 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21p1 r21p_1 r21p_2 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21p2 r21p_2 r21p_3 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21p3 r21p_3 vg2p vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21n0 x1n r21n_1 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21n1 r21n_1 r21n_2 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21n2 r21n_2 r21n_3 vss sky130_fd_pr__res_high_po_1p41 l=26.54
xr21n3 r21n_3 vg2n vss sky130_fd_pr__res_high_po_1p41 l=26.54

* C2 = 2.72 pF (16 + trim)/22 in 124 fF units
xc2p vg2p x2n vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=7.71 switch=2
xc2n vg2n x2p vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=7.71 switch=2

* Resonator, Rres = 945.5 kOhm from y back to the second summing node, crossed so that it
* subtracts. Eight narrow 118.2 kOhm units a side.
xrresp0 yn rresp_1 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp1 rresp_1 rresp_2 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp2 rresp_2 rresp_3 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp3 rresp_3 rresp_4 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp4 rresp_4 rresp_5 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp5 rresp_5 rresp_6 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp6 rresp_6 rresp_7 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresp7 rresp_7 vg2p vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn0 yp rresn_1 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn1 rresn_1 rresn_2 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn2 rresn_2 rresn_3 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn3 rresn_3 rresn_4 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn4 rresn_4 rresn_5 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn5 rresn_5 rresn_6 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn6 rresn_6 rresn_7 vss sky130_fd_pr__res_high_po_0p35 l=117.83
xrresn7 rresn_7 vg2n vss sky130_fd_pr__res_high_po_0p35 l=117.83

* R32 = 18.40 kOhm, four 4.60 kOhm units
xr32p0 x2p r32p_1 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32p1 r32p_1 r32p_2 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32p2 r32p_2 r32p_3 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32p3 r32p_3 vg3p vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32n0 x2n r32n_1 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32n1 r32n_1 r32n_2 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32n2 r32n_2 r32n_3 vss sky130_fd_pr__res_high_po_1p41 l=18.77
xr32n3 r32n_3 vg3n vss sky130_fd_pr__res_high_po_1p41 l=18.77

* C3 = 3.57 pF (16 + trim)/22 in 162 fF units, in series with Rz, Rz on the output side
xc3p vg3p z3p vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=8.86 switch=2
xc3n vg3n z3n vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss trim_capacitor side=8.86 switch=2

* Rz = 478 Ohm for the 1.68 ns from the clock edge to DAC3's current at tt (delay-law bench), the
* path that Rz compensates, four 1.91 kOhm units in parallel. DAC1's wide resistors put its
* current 0.14 ns later, which the loop model holds.
xrzp0 z3p yn vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzp1 z3p yn vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzp2 z3p yn vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzp3 z3p yn vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzn0 z3n yp vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzn1 z3n yp vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzn2 z3n yp vss sky130_fd_pr__res_high_po_1p41 l=7.09
xrzn3 z3n yp vss sky130_fd_pr__res_high_po_1p41 l=7.09

* clamps across the second and third integrators
xk2p vg2p x2n vss clamp
xk2n vg2n x2p vss clamp
xk3p vg3p yn vss clamp
xk3n vg3n yp vss clamp

* wire and MIM bottom-plate loads, estimated and not extracted
cwvg1p vg1p vss 5f
cwvg1n vg1n vss 5f
cwx1p x1p vss 45f
cwx1n x1n vss 45f
cwvg2p vg2p vss 8f
cwvg2n vg2n vss 8f
cwx2p x2p vss 30f
cwx2n x2n vss 30f
cwvg3p vg3p vss 5f
cwvg3n vg3n vss 5f
cwz3p z3p vss 20f
cwz3n z3n vss 20f
cwyp yp vss 15f
cwyn yn vss 15f
cwvcm vcm vss 5f
.ends loop_network3
