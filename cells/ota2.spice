* OTA of the second integrator
.subckt ota2 inp inn outp outn vcm ibias vdd vss
xamplifier inp inn outp outn cmfb ibias vdd vss ota2_amplifier
xcmfb outp outn vcm cmfb ibias vdd vss ota2_cmfb
.ends ota2

* The halves are separate so that the stability bench can break the common-mode loop on
* the cmfb net. Junction areas assume fingers of about 5 um with shared diffusion.
.subckt ota2_amplifier inp inn outp outn cmfb ibias vdd vss

* bias from ibias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 25 uA reference diode
xmbn pbias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 25 uA into pbias
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 ad=2.09 as=2.09 pd=15 ps=15 ; 1/21 of the output source

* first stage
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=12 as=12 pd=82 ps=82 ; 0.2 mA, 0.1 V saturation
xm1p midp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=6 as=6 pd=42 ps=42 ; short, for phase margin
xm1n midn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=6 as=6 pd=42 ps=42 ; matched to xm1p
xm3p midp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; CMFB share, short for its pole
xm3n midn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; CMFB share
xm4p midp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.8 as=1.8 pd=14 ps=14 ; fixed quarter of the load
xm4n midn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.8 as=1.8 pd=14 ps=14 ; fixed quarter of the load

* second stage
xm5p outp midp vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 ad=6 as=6 pd=42 ps=42 ; no resistive load here
xm5n outn midn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 ad=6 as=6 pd=42 ps=42 ; no resistive load here
xm6p outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=22.5 as=22.5 pd=152 ps=152 ; 0.6 mA, 0.3 V left at 1.4 V out
xm6n outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 ad=22.5 as=22.5 pd=152 ps=152 ; 0.6 mA, 0.3 V left at 1.4 V out

* Miller compensation
xccp midp zp sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; 0.32 pF, sets GBW
xrcp zp outp vss sky130_fd_pr__res_high_po_2p85 l=2 ; 370 Ohm, zero into the LHP
xccn midn zn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; 0.32 pF
xrcn zn outn vss sky130_fd_pr__res_high_po_2p85 l=2 ; 370 Ohm
.ends ota2_amplifier

.subckt ota2_cmfb outp outn vcm cmfb nbias vdd vss

* output common-mode sense
xrsp outp sense vss sky130_fd_pr__res_high_po_0p35 l=150 ; 150k, light load on the output
xrsn outn sense vss sky130_fd_pr__res_high_po_0p35 l=150 ; 150k
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; feedforward past the sense pole
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; feedforward past the sense pole

* error amplifier
xm9 cmtail nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=4.8 as=4.8 pd=34 ps=34 ; 80 uA tail
xm7 cmfb sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18 ; sense side
xm8 vdd vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.4 as=2.4 pd=18 ps=18 ; reference side
xm10 cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.4 ps=13.4 ; 40 uA sets 50 uA in xm3
.ends ota2_cmfb
