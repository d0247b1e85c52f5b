sr_latch delay: comparator output edge to the later latch output
.include ../cells/sr_latch.spice
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm cm 0 0.9

* comparator output inverters, driven with 100 ps edges
* Both outputs rest high between decisions. The first decision only sets the latch, and the two
* after it toggle it, reset side first.
vsetin setin 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0)
vrstin rstin 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
xsetn sb setin 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsetp sb setin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstn rb rstin 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstp rb rstin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

xlatch sb rb q qb dout vdd 0 sr_latch

* DAC driver and its four switches, far ends into the DAC resistors at mid supply
xdriver q qb drvp drvn vdd 0 dac_driver
xswitch1p drvp d1p vrefp vrefn vdd 0 dac_switch
xswitch1n drvn d1n vrefp vrefn vdd 0 dac_switch
xswitch2p drvp d2p vrefp vrefn vdd 0 dac_switch
xswitch2n drvn d2n vrefp vrefn vdd 0 dac_switch
rd1p d1p cm 20k
rd1n d1n cm 20k
rd2p d2p cm 43.2k
rd2n d2n cm 43.2k

* dout into a flip-flop with 20 fF of wire
vclkflop clkflop 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
xflop clkflop dout 0 0 vdd vdd doutq sky130_fd_sc_hd__dfxtp_1
cwdout dout 0 20f

.control
save v(vdd) v(sb) v(rb) v(q) v(qb)
tran 2p 13n
let half = v(vdd)[0]/2

* reset side decision, then set side
meas tran trb when v(rb)=$&half fall=1 td=4.9n
meas tran tq1 when v(q)=$&half cross=1 td=4.9n
meas tran tqb1 when v(qb)=$&half cross=1 td=4.9n
meas tran tsb when v(sb)=$&half fall=1 td=8.9n
meas tran tq2 when v(q)=$&half cross=1 td=8.9n
meas tran tqb2 when v(qb)=$&half cross=1 td=8.9n

let reset_delay = max(tq1, tqb1) - trb
let set_delay = max(tq2, tqb2) - tsb
let delay_ns = max(reset_delay, set_delay)*1e9
let delay_reset_ns = reset_delay*1e9
let delay_set_ns = set_delay*1e9
echo "delay_ns = $&delay_ns"
echo "delay_reset_ns = $&delay_reset_ns"
echo "delay_set_ns = $&delay_set_ns"
.endc

.end
