eld: excess loop delay from the clock edge to the DAC currents
.include include/trim_search.sp
.include ../cells/trim_replica.spice
.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/retime.spice
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice
.include ../cells/dac_resistor.spice
.include ../cells/bias.spice
.include ../cells/loop_filter.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

.include include/eld_stimulus.sp
.include include/dac_path.sp

.control
save v(ypsrc) v(ynsrc) v(cmpp) v(cmpn) v(vdd) v(vrefp) v(vrefn) v(clk) v(sb) v(rb) v(q) v(qb) v(rq) v(rqb) v(drvp) v(drvn) v(d1p) v(d1n) v(d2p) v(d2n) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n)
set dac_ends = ( "1p" "1n" "2p" "2n" )
.endc
.include include/eld_measure.sp

.end
