* DAC switch, an inverter between vrefp and vrefn

.subckt dac_switch in out vrefp vrefn vdd vss

* Its own n-well at vrefp to avoid body effect, since only 1.4 V of gate drive is left.
xswp out in vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.5
xswn out in vrefn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

.ends dac_switch
