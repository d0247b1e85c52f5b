kemdelta noise: input-referred noise of the loop filter, 1 kHz to 500 kHz
* An estimate from .noise at the balanced operating point, DAC resistors tied to the
* references in one NRZ state (dout = 1). ngspice has no periodic noise analysis, so the
* DAC switching and the comparator's decisions are not in this figure.
.include ../cells/loop_filter.spice
.include include/held_loop_filter.sp

* vinp carries the ac input, so the noise refers to it
.param input_ac=1

xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter

.include include/balance.sp

.control
noise v(yp,yn) vinp dec 20 1k 500k
let vn_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "noise: an estimate from .noise on the loop filter with the DAC resistors tied to the references"
echo "vout_uvrms = $&vout_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
