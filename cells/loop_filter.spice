* Loop filter of two active-RC integrators with trimmed capacitor arrays
.include ota1.spice
.include ota2.spice

.subckt loop_filter inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd vss
xnetwork inp inn vg1p vg1n x1p x1n vg2p vg2n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss loop_network
xota1 vg1p vg1n x1p x1n vcm ib1 vdd vss ota1
xota2 vg2p vg2n yp yn vcm ib2 vdd vss ota2
.ends loop_filter

* Everything but the OTAs, so that the stability bench can break the loops at the OTA pins.
* Each capacitor has its bottom plate (c1) on the OTA output side.
.subckt loop_network inp inn vg1p vg1n x1p x1n vg2p vg2n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss

* common-mode reference
xrcmt vrefp vcm vss sky130_fd_pr__res_high_po_1p41 l=200 ; 46k, 11 uA from the references
xrcmb vcm vrefn vss sky130_fd_pr__res_high_po_1p41 l=200 ; matched to xrcmt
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

* input resistors, five units of the trim replica's resistor a side: Rin = 1.25 Rd1 puts the
* DAC level 1.9 dB above full scale, which keeps the third harmonic of a -3 dBFS tone out of the
* noise floor
xrinp0 inp rinp_1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinp1 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinp2 rinp_2 rinp_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinp3 rinp_3 rinp_4 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinp4 rinp_4 vg1p vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinn0 inn rinn_1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinn1 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinn2 rinn_2 rinn_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinn3 rinn_3 rinn_4 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xrinn4 rinn_4 vg1n vss sky130_fd_pr__res_high_po_1p41 l=20.5

* Resonator, Rres = 1.52 MOhm from y back to the first summing node, crossed so that it
* subtracts. It puts the NTF's zero pair at 289 kHz. Thirteen narrow 116.9 kOhm units a side.
xrresp0 yn rresp_1 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp1 rresp_1 rresp_2 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp2 rresp_2 rresp_3 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp3 rresp_3 rresp_4 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp4 rresp_4 rresp_5 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp5 rresp_5 rresp_6 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp6 rresp_6 rresp_7 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp7 rresp_7 rresp_8 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp8 rresp_8 rresp_9 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp9 rresp_9 rresp_10 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp10 rresp_10 rresp_11 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp11 rresp_11 rresp_12 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresp12 rresp_12 vg1p vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn0 yp rresn_1 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn1 rresn_1 rresn_2 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn2 rresn_2 rresn_3 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn3 rresn_3 rresn_4 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn4 rresn_4 rresn_5 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn5 rresn_5 rresn_6 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn6 rresn_6 rresn_7 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn7 rresn_7 rresn_8 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn8 rresn_8 rresn_9 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn9 rresn_9 rresn_10 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn10 rresn_10 rresn_11 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn11 rresn_11 rresn_12 vss sky130_fd_pr__res_high_po_0p35 l=116.54
xrresn12 rresn_12 vg1n vss sky130_fd_pr__res_high_po_0p35 l=116.54

* C1 = 4 pF (16 + trim)/22, one unit 182 fF. Each bit is switched on the virtual-ground side, and an
* off unit is held at vcm through a weak device so that it barely loads x1.

* C1 from vg1p to x1n: a fixed part of 16 units, then bits 0 to 3 of 1, 2, 4 and 8 units, each
* behind an NMOS whose width scales with the bit, a PMOS twice as wide and a weak hold device
xc1pf0 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf1 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf2 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf3 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf4 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf5 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf6 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf7 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf8 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf9 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf10 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf11 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf12 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf13 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf14 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1pf15 vg1p x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1pn0 vg1p trim0 s1p0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pp0 vg1p trimb0 s1p0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1ph0 s1p0 trimb0 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p0u0 s1p0 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1pn1 vg1p trim1 s1p1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1pp1 vg1p trimb1 s1p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1ph1 s1p1 trimb1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p1u0 s1p1 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p1u1 s1p1 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1pn2 vg1p trim2 s1p2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1pp2 vg1p trimb2 s1p2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs1ph2 s1p2 trimb2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p2u0 s1p2 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p2u1 s1p2 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p2u2 s1p2 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p2u3 s1p2 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1pn3 vg1p trim3 s1p3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs1pp3 vg1p trimb3 s1p3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs1ph3 s1p3 trimb3 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1p3u0 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u1 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u2 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u3 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u4 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u5 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u6 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1p3u7 s1p3 x1n sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39

* C1 from vg1n to x1p
xc1nf0 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf1 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf2 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf3 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf4 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf5 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf6 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf7 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf8 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf9 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf10 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf11 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf12 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf13 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf14 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1nf15 vg1n x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1nn0 vg1n trim0 s1n0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1np0 vg1n trimb0 s1n0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1nh0 s1n0 trimb0 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n0u0 s1n0 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1nn1 vg1n trim1 s1n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1np1 vg1n trimb1 s1n1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1nh1 s1n1 trimb1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n1u0 s1n1 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n1u1 s1n1 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1nn2 vg1n trim2 s1n2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1np2 vg1n trimb2 s1n2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs1nh2 s1n2 trimb2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n2u0 s1n2 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n2u1 s1n2 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n2u2 s1n2 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n2u3 s1n2 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xs1nn3 vg1n trim3 s1n3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs1np3 vg1n trimb3 s1n3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs1nh3 s1n3 trimb3 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1n3u0 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u1 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u2 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u3 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u4 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u5 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u6 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
xc1n3u7 s1n3 x1p sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39

* coupling resistors, four replica units a side
xr21p0 x1p r21p_1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21p1 r21p_1 r21p_2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21p2 r21p_2 r21p_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21p3 r21p_3 vg2p vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21n0 x1n r21n_1 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21n1 r21n_1 r21n_2 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21n2 r21n_2 r21n_3 vss sky130_fd_pr__res_high_po_1p41 l=20.5
xr21n3 r21n_3 vg2n vss sky130_fd_pr__res_high_po_1p41 l=20.5

* C2 = 2.5 pF (16 + trim)/22, one unit 114 fF, in series with Rz, Rz on the output side

* C2 from vg2p to z2p, Rz on to yn, its units arranged as C1's
xc2pf0 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf1 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf2 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf3 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf4 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf5 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf6 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf7 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf8 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf9 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf10 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf11 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf12 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf13 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf14 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2pf15 vg2p z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2pn0 vg2p trim0 s2p0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pp0 vg2p trimb0 s2p0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2ph0 s2p0 trimb0 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p0u0 s2p0 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2pn1 vg2p trim1 s2p1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2pp1 vg2p trimb1 s2p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2ph1 s2p1 trimb1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p1u0 s2p1 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p1u1 s2p1 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2pn2 vg2p trim2 s2p2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2pp2 vg2p trimb2 s2p2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs2ph2 s2p2 trimb2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p2u0 s2p2 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p2u1 s2p2 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p2u2 s2p2 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p2u3 s2p2 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2pn3 vg2p trim3 s2p3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs2pp3 vg2p trimb3 s2p3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs2ph3 s2p3 trimb3 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2p3u0 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u1 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u2 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u3 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u4 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u5 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u6 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2p3u7 s2p3 z2p sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
* Rz = 691 Ohm for the 1.681 ns loop delay of the extracted path at tt (eld bench, retimed), the
* NTF's double pole at 0.15 and its zero pair at 289 kHz, four 2.77 kOhm units in parallel so that
* the body sets most of its value
xrzp0 z2p yn vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzp1 z2p yn vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzp2 z2p yn vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzp3 z2p yn vss sky130_fd_pr__res_high_po_1p41 l=10.80

* C2 from vg2n to z2n, Rz on to yp
xc2nf0 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf1 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf2 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf3 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf4 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf5 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf6 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf7 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf8 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf9 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf10 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf11 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf12 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf13 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf14 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2nf15 vg2n z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2nn0 vg2n trim0 s2n0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np0 vg2n trimb0 s2n0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2nh0 s2n0 trimb0 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2n0u0 s2n0 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2nn1 vg2n trim1 s2n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2np1 vg2n trimb1 s2n1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2nh1 s2n1 trimb1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2n1u0 s2n1 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n1u1 s2n1 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2nn2 vg2n trim2 s2n2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2np2 vg2n trimb2 s2n2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs2nh2 s2n2 trimb2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2n2u0 s2n2 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n2u1 s2n2 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n2u2 s2n2 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n2u3 s2n2 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xs2nn3 vg2n trim3 s2n3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xs2np3 vg2n trimb3 s2n3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.6 ps=64.6
xs2nh3 s2n3 trimb3 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2n3u0 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u1 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u2 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u3 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u4 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u5 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u6 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
xc2n3u7 s2n3 z2n sky130_fd_pr__cap_mim_m3_1 w=7.39 l=7.39
* Rz = 691 Ohm for the 1.681 ns loop delay of the extracted path at tt (eld bench, retimed), the
* NTF's double pole at 0.15 and its zero pair at 289 kHz, four 2.77 kOhm units in parallel so that
* the body sets most of its value
xrzn0 z2n yp vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzn1 z2n yp vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzn2 z2n yp vss sky130_fd_pr__res_high_po_1p41 l=10.80
xrzn3 z2n yp vss sky130_fd_pr__res_high_po_1p41 l=10.80

* Wire and MIM bottom-plate loads, estimated and not extracted
cwvg1p vg1p vss 5f
cwvg1n vg1n vss 5f
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwvg2p vg2p vss 5f
cwvg2n vg2n vss 5f
cwz2p z2p vss 20f
cwz2n z2n vss 20f
cwyp yp vss 10f
cwyn yn vss 10f
cwvcm vcm vss 5f
.ends loop_network
