* Second integrator OTA, two-stage Miller with resistive-sensing CMFB
.subckt ota2 inp inn outp outn vcm ibias vdd vss
xamplifier inp inn outp outn cmfb ibias vdd vss ota2_amplifier
xcmfb outp outn vcm cmfb ibias vdd vss ota2_cmfb
.ends ota2

* The stability bench breaks the common-mode loop on the cmfb net between these two halves.
.subckt ota2_amplifier inp inn outp outn cmfb ibias vdd vss

* bias from ibias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbn pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=12 as=12 pd=82 ps=82
xm1p midp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=6 as=6 pd=42 ps=42
xm1n midn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=6 as=6 pd=42 ps=42
xm3p midp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm3n midn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm4p midp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm4n midn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* second stage
xm5p outp midp vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=7.5 as=7.5 pd=52 ps=52
xm5n outn midn vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=7.5 as=7.5 pd=52 ps=52
xm6p outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 ad=16.8 as=16.8 pd=114 ps=114
xm6n outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 ad=16.8 as=16.8 pd=114 ps=114

* Miller compensation
xccp midp zp sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xrcp zp outp vss sky130_fd_pr__res_high_po_2p85 l=2
xccn midn zn sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xrcn zn outn vss sky130_fd_pr__res_high_po_2p85 l=2
.ends ota2_amplifier

.subckt ota2_cmfb outp outn vcm cmfb nbias vdd vss

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=60
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=60
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier
xm9 cmtail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=3 as=3 pd=22 ps=22
xm7 cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm8 vdd vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.6 ps=20.6
xm10 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota2_cmfb
