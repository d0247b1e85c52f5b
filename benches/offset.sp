kemdelta offset: input-referred offset of the loop filter, one mismatch sample
* The balancing input DC is found with the DACs held in each state; their mean is the
* offset. A static estimate, since the DAC edges' dynamic offset is systematic and small.
.include ../cells/loop_filter.spice
.include include/held_loop_filter.sp

xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter

.include include/balance.sp

.control
let offset_refp = v(vrefp)
let offset_refn = v(vrefn)
set offset_high = "$&offset_refp"
set offset_low = "$&offset_refn"
setplot const
let offset_first = balance_vin

* dout = 0
alter vd1p dc = $offset_high
alter vd1n dc = $offset_low
alter vd2p dc = $offset_high
alter vd2n dc = $offset_low
alter vinp dc = $offset_low
alter vinn dc = $offset_high
.endc

.include include/balance.sp

.control
setplot const
let vos_mv = 1000*(offset_first + balance_vin)/2
let balance_first_mv = 1000*offset_first
let balance_second_mv = 1000*balance_vin
echo "balance_first_mv = $&balance_first_mv"
echo "balance_second_mv = $&balance_second_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
