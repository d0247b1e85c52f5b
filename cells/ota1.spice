* First integrator OTA, two-stage Miller with resistive-sensing CMFB
.subckt ota1 inp inn outp outn vcm ibias vdd vss
xamplifier inp inn outp outn cmfb ibias vdd vss ota1_amplifier
xcmfb outp outn vcm cmfb ibias vdd vss ota1_cmfb
.ends ota1

* The stability bench breaks the common-mode loop on the cmfb net between these two halves.
.subckt ota1_amplifier inp inn outp outn cmfb ibias vdd vss

* bias from ibias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbn pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98

* first stage
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=12 as=12 pd=82 ps=82
xm1p midp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.7 ad=12 as=12 pd=82 ps=82
xm1n midn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.7 ad=12 as=12 pd=82 ps=82
xm3p midp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3n midn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4p midp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.8 as=1.8 pd=14 ps=14
xm4n midn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.8 as=1.8 pd=14 ps=14

* second stage
xm5p outp midp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.4 ad=15 as=15 pd=102 ps=102
xm5n outn midn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.4 ad=15 as=15 pd=102 ps=102
xm6p outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=30 as=30 pd=202 ps=202
xm6n outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=30 as=30 pd=202 ps=202

* Miller compensation
xccp midp zp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrcp zp outp vss sky130_fd_pr__res_high_po_2p85 l=2
xccn midn zn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrcn zn outn vss sky130_fd_pr__res_high_po_2p85 l=2
.ends ota1_amplifier

.subckt ota1_cmfb outp outn vcm cmfb nbias vdd vss

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=150
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=150
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* error amplifier
xm9 cmtail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=4.8 as=4.8 pd=34 ps=34
xm7 cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18
xm8 vdd vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18
xm10 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38
.ends ota1_cmfb
