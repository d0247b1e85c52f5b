eld3: excess loop delay from the clock edge to the DAC currents, third-order mode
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

.include include/eld_stimulus.sp
.include include/dac_path3.sp

.control
save v(ypsrc) v(ynsrc) v(cmpp) v(cmpn) v(vdd) v(vrefp) v(vrefn) v(clk) v(sb) v(rb) v(q) v(qb) v(rq) v(rqb) v(drvp) v(drvn) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n) i(vdac3p) i(vdac3n)
set dac_ends = ( "1p" "1n" "2p" "2n" "3p" "3n" )
.endc
.include include/eld_measure.sp

.end
