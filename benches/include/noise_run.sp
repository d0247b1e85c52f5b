* input-referred noise over the band, from the balanced operating point
.control
* ngspice integrates the input-referred noise between grid points, and with 20 points a decade
* the resonator's sharp gain peak in the third-order loop filter doubled the total at ss_cold.
* At 200 points the total moves by under 0.5 % against 1000.
noise v(yp,yn) vinp dec 200 1k 500k
let vn_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "noise: an estimate from .noise on the loop filter with the DAC resistors tied to the references"
echo "vout_uvrms = $&vout_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
