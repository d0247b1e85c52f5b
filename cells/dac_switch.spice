* DAC switch, an inverter between vrefp and vrefn

.subckt dac_switch in out vrefp vrefn vdd vss

* Sized for Ron below 200 Ohm at ss and 85 C, where the NMOS is weakest, with only 1.4 V of
* gate drive on either side. The PMOS sits in its own n-well at vrefp to avoid body effect.
xswp out in vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9
xswn out in vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2

.ends dac_switch
