kemdelta loop filter response: input, DAC1 and DAC2 to y at the balanced operating point
.include ../cells/loop_filter.spice
.include include/held_loop_filter.sp

xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter

.include include/balance.sp

.control
set response_dacs = ( d1 d2 )
set response_points = 20
.endc
.include include/response_run.sp
.end
