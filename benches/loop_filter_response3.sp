kemdelta3 loop filter response: input, DAC1, DAC2 and DAC3 to y at the balanced operating point
.include ../cells/loop_filter3.spice
.include include/held_loop_filter3.sp

xlf inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd 0 loop_filter3

.include include/balance3.sp

* 50 points a decade, so that the ac points resolve the resonator's peak near 387 kHz
.control
set response_dacs = ( d1 d2 d3 )
set response_points = 50
.endc
.include include/response_run.sp
.end
