kemdelta3 noise: input-referred noise of the third-order loop filter, 1 kHz to 500 kHz
* An estimate from .noise at the balanced operating point, DAC resistors tied to the
* references in one NRZ state (dout = 1). ngspice has no periodic noise analysis, so the
* DAC switching and the comparator's decisions are not in this figure.
.include ../cells/loop_filter3.spice
.include include/held_loop_filter3.sp

* vinp carries the ac input, so the noise refers to it
.param input_ac=1

xlf inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd 0 loop_filter3

.include include/balance3.sp

.include include/noise_run.sp
.end
