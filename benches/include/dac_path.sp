* comparator-to-DAC path into the loop filter, for the eld and delay-law benches
* The deck drives ypsrc and ynsrc about ycm, and includes the cells.

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* clock, 50 MHz through 50 Ohm with 100 ps edges
* The first cycle is 10 ns long, so the first integrator then swings evenly about its start.
vclkfirst clkfirst 0 pulse(0 {vdd} 1n 100p 100p 3.9n 1)
vclkrun clksrc clkfirst pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* second OTA output impedance at the comparator's kickback frequencies
ryp ypsrc cmpp 500
ryn ynsrc cmpn 500

* comparator to DACs
xcomparator cmpp cmpn clk sb rb vdd 0 comparator
xlatch sb rb q qb dout vdd 0 sr_latch
xretime q qb clk rq rqb vdd 0 retime
xdriver rq rqb drvp drvn vdd 0 dac_driver
xswitch1p drvp d1p vrefp vrefn vdd 0 dac_switch
xswitch1n drvn d1n vrefp vrefn vdd 0 dac_switch
xswitch2p drvp d2p vrefp vrefn vdd 0 dac_switch
xswitch2n drvn d2n vrefp vrefn vdd 0 dac_switch
xresistor d1p d1n d2p d2n g1p g1n g2p g2n 0 dac_resistor

* DAC current ammeters
vdac1p g1p vg1p 0
vdac1n g1n vg1n 0
vdac2p g2p vg2p 0
vdac2n g2n vg2n 0

* loop filter and its bias, input held at the common mode behind the charge amplifier
vincm incm 0 {(vrefp+vrefn)/2}
rinp incm inp 100
rinn incm inn 100
cinp inp 0 1p
cinn inn 0 1p
xloopfilter inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter
xbias ib1 ib2 vdd 0 bias

* dout into a flip-flop clocked on the falling edge, with 20 fF of wire
vclkflop clkflop 0 pulse({vdd} 0 11n 100p 100p 9.9n 20n)
xflop clkflop dout 0 0 vdd vdd doutq sky130_fd_sc_hd__dfxtp_1
cwdout dout 0 20f

* estimated loads of the wires between cells, which are not drawn
cwyp yp 0 10f
cwyn yn 0 10f
cwcmpp cmpp 0 10f
cwcmpn cmpn 0 10f
cwclk clk 0 10f
cwsb sb 0 4f
cwrb rb 0 4f
cwq q 0 4f
cwqb qb 0 4f
cwrq rq 0 4f
cwrqb rqb 0 4f
cwdrvp drvp 0 15f
cwdrvn drvn 0 15f
cwd1p d1p 0 8f
cwd1n d1n 0 8f
cwd2p d2p 0 8f
cwd2n d2n 0 8f

* Start the latch between its states, so the two DAC halves match and the integrators, which
* have no DC feedback, find a balanced operating point. The virtual grounds start at the common
* mode, because the DAC common mode at this point is not the one it has in operation.
.ic v(q)={vdd/2} v(qb)={vdd/2}
.ic v(vg1p)={(vrefp+vrefn)/2} v(vg1n)={(vrefp+vrefn)/2} v(vg2p)={(vrefp+vrefn)/2} v(vg2n)={(vrefp+vrefn)/2}
