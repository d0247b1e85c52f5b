* comparator to DAC drivers, shared by both modes' DAC paths

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* clock, 50 MHz through 50 Ohm with 100 ps edges
* The first cycle is 10 ns long, so the first integrator then swings evenly about its start.
vclkfirst clkfirst 0 pulse(0 {vdd} 1n 100p 100p 3.9n 1)
vclkrun clksrc clkfirst pulse(0 {vdd} 11n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* last OTA's output impedance at the comparator's kickback frequencies
ryp ypsrc cmpp 500
ryn ynsrc cmpn 500

* comparator to DACs
xcomparator cmpp cmpn clk sb rb vdd 0 comparator
xlatch sb rb q qb dout vdd 0 sr_latch
xretime q qb clk rq rqb vdd 0 retime
xdriver rq rqb drvp drvn vdd 0 dac_driver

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

* Start the latch between its states, so the DAC halves match.
.ic v(q)={vdd/2} v(qb)={vdd/2}
