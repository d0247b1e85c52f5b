kemdelta3 delay law: clock edge to DAC1, DAC2 and DAC3 current against the comparator input
.include include/trim_search.sp
.include ../cells/trim_replica.spice
.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/retime.spice
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice
.include ../cells/dac_resistor3.spice
.include ../cells/bias.spice
.include ../cells/loop_filter3.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

.include include/delay_law_stimulus.sp
.include include/dac_path3.sp

.control
save v(clk) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n) i(vdac3p) i(vdac3n) v(ypsrc) v(ynsrc)
option reltol=1e-4
tran 10p 703n 0 20p
let clk = v(clk)
let ydrive = v(ypsrc) - v(ynsrc)
let dac1 = i(vdac1p) - i(vdac1n)
let dac2 = i(vdac2p) - i(vdac2n)
let dac3 = i(vdac3p) - i(vdac3n)
set wr_singlescale
set wr_vecnames
wrdata delay_law.txt clk ydrive dac1 dac2 dac3
.endc

.end
