* loop filter bench with the DACs held at dout = 1: the deck adds its loop filter as xlf
.include held_common.sp
.param input_scale=1.25

* DACs held with dout = 1, so the p-side far ends sit at vrefn
vd1p d1p 0 {vrefn}
vd1n d1n 0 {vrefp}
vd2p d2p 0 {vrefn}
vd2n d2n 0 {vrefp}
xdac d1p d1n d2p d2n vg1p vg1n vg2p vg2n 0 dac_resistor

xbias ib1 ib2 vdd vdd 0 bias

.control
set balance_scale = 1.25
.endc
