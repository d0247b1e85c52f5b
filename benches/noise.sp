kemdelta noise: input-referred noise of the loop filter, 1 kHz to 500 kHz
* An estimate from .noise at the balanced operating point, DAC resistors tied to the
* references in one NRZ state (dout = 1). ngspice has no periodic noise analysis, so the
* DAC switching and the comparator are not in this figure.
.include ../cells/loop_filter.spice
.include include/trim_search.sp

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* charge amplifier output impedance; vinp carries the ac input, so noise refers to it
vinp sourcep 0 dc 1.4 ac 1
vinn sourcen 0 dc 0.4 ac 0
rsourcep sourcep inp 100
rsourcen sourcen inn 100
csourcep inp 0 1p
csourcen inn 0 1p

* DAC far ends held at the references, dout = 1
vd1p d1p 0 {vrefn}
vd1n d1n 0 {vrefp}
vd2p d2p 0 {vrefn}
vd2n d2n 0 {vrefp}
xdac d1p d1n d2p d2n vg1p vg1n vg2p vg2n 0 dac_resistor

xbias ib1 ib2 vdd 0 bias
xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter

.include include/balance.sp

.control
noise v(yp,yn) vinp dec 20 1k 500k
echo "noise plot: $curplot"
let vn_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "noise: an estimate from .noise on the loop filter with the DAC resistors tied to the references"
echo "vout_uvrms = $&vout_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
