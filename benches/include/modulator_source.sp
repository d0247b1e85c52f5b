* whole-modulator testbench of either mode: clock, references and dout load
* The input sources drive srcp and srcn, behind the charge amplifier's impedance.

.param fs=50e6
.param tclk={1/fs}
.param fin={bin*fs/cycles}
.param amp={0.5*0.70795*(vrefp-vrefn)}
.param vcmin={(vrefp+vrefn)/2}

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* charge amplifier output impedance, 100 Ohm and 1 pF per side
rsrcp srcp inp 100
rsrcn srcn inn 100
csrcp inp 0 1p
csrcn inn 0 1p

* 50 MHz clock through 50 Ohm with 100 ps edges, rising at (n + 1/2) tclk
vclk clksrc 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clksrc clk 50

* dout into a flip-flop clocked on the falling edge, with 20 fF of wire
vclkb clkbsrc 0 pulse({vdd} 0 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclkb clkbsrc clkb 50
xff clkb dout 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
cwire dout 0 20f
