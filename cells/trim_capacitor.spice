* Trimmed integrating capacitor, C = Cnom (16 + trim)/22, for one side of an integrator
* side is the MIM unit's side in um, switch the bit-0 NMOS width. Bits switch on the
* virtual-ground side, and an off unit is held at vcm through a weak device so that it barely
* loads the output.
.subckt trim_capacitor vg out vcm trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3 vdd vss params: side=7.39 switch=2

* fixed part, 16 units
xf0 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf1 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf2 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf3 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf4 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf5 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf6 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf7 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf8 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf9 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf10 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf11 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf12 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf13 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf14 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xf15 vg out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* Bit switches: NMOS width scales with the bit, the PMOS is twice the NMOS, and the hold
* device stays minimum.
xsn0 vg trim0 s0 vss sky130_fd_pr__nfet_01v8_lvt w={switch} l=0.15 ad={0.29*switch} as={0.29*switch} pd={2*switch+0.58} ps={2*switch+0.58}
xsp0 vg trimb0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w={2*switch} l=0.35 ad={0.58*switch} as={0.58*switch} pd={4*switch+0.58} ps={4*switch+0.58}
xsh0 s0 trimb0 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 vg trim1 s1 vss sky130_fd_pr__nfet_01v8_lvt w={2*switch} l=0.15 ad={0.58*switch} as={0.58*switch} pd={4*switch+0.58} ps={4*switch+0.58}
xsp1 vg trimb1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w={4*switch} l=0.35 ad={1.16*switch} as={1.16*switch} pd={8*switch+0.58} ps={8*switch+0.58}
xsh1 s1 trimb1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 vg trim2 s2 vss sky130_fd_pr__nfet_01v8_lvt w={4*switch} l=0.15 ad={1.16*switch} as={1.16*switch} pd={8*switch+0.58} ps={8*switch+0.58}
xsp2 vg trimb2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w={8*switch} l=0.35 ad={2.32*switch} as={2.32*switch} pd={16*switch+0.58} ps={16*switch+0.58}
xsh2 s2 trimb2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 vg trim3 s3 vss sky130_fd_pr__nfet_01v8_lvt w={8*switch} l=0.15 ad={2.32*switch} as={2.32*switch} pd={16*switch+0.58} ps={16*switch+0.58}
xsp3 vg trimb3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w={16*switch} l=0.35 ad={4.64*switch} as={4.64*switch} pd={32*switch+0.58} ps={32*switch+0.58}
xsh3 s3 trimb3 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switched units, 1, 2, 4 and 8
xu0 s0 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu1a s1 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu1b s1 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu2a s2 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu2b s2 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu2c s2 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu2d s2 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3a s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3b s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3c s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3d s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3e s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3f s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3g s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xu3h s3 out sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends trim_capacitor
