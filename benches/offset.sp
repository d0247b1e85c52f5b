kemdelta offset: input-referred offset of the loop filter, one mismatch sample
* The balancing input DC is found with the DACs held in each state; their mean is the
* offset. A static estimate, since the DAC edges' dynamic offset is systematic and small.
.include ../cells/loop_filter.spice
.include include/held_loop_filter.sp

xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter

.include include/balance.sp

.control
set dacs = ( 1 2 )
.endc
.include include/offset_flip.sp
.include include/balance.sp
.include include/offset_result.sp
.end
