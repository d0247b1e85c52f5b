* DAC switch, an inverter between vrefp and vrefn

.subckt dac_switch in out vrefp vrefn vdd vss

* Ron below 200 Ohm at ss_cold with only 1.4 V of gate drive. The PMOS sits in its own
* n-well at vrefp to avoid body effect.
xswp out in vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9
xswn out in vrefn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

.ends dac_switch
