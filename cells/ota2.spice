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
xm5p outp midp vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=0.15 ad=5.7 as=5.7 pd=40 ps=40
xm5n outn midn vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=0.15 ad=5.7 as=5.7 pd=40 ps=40
xm6p outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 ad=12.6 as=12.6 pd=86 ps=86
xm6n outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 ad=12.6 as=12.6 pd=86 ps=86

* Miller compensation
xccp midp zp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrcp zp outp vss sky130_fd_pr__res_high_po_2p85 l=2
xccn midn zn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrcn zn outn vss sky130_fd_pr__res_high_po_2p85 l=2
.ends ota2_amplifier

.subckt ota2_cmfb outp outn vcm cmfb nbias vdd vss

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=60
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=60
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier
xm9 cmtail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=4.8 as=4.8 pd=34 ps=34
xm7 cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18
xm8 vdd vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18
xm10 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.4 ps=13.4
.ends ota2_cmfb
