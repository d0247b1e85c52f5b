* input-referred noise over the band, from the balanced operating point
.control
noise v(yp,yn) vinp dec 20 1k 500k
let vn_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "noise: an estimate from .noise on the loop filter with the DAC resistors tied to the references"
echo "vout_uvrms = $&vout_uvrms"
echo "vn_uvrms = $&vn_uvrms"
.endc
