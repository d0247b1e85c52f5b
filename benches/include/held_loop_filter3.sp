* loop filter bench with the DACs held at dout = 1: the deck adds its third-order loop filter as xlf
.include held_common.sp

* Rin = sqrt(2) Rd1, so the input that balances DAC1 is sqrt(2) times its level
.param input_scale=1.41421356

* DACs held with dout = 1, so the p-side far ends sit at vrefn
vd1p d1p 0 {vrefn}
vd1n d1n 0 {vrefp}
vd2p d2p 0 {vrefn}
vd2n d2n 0 {vrefp}
vd3p d3p 0 {vrefn}
vd3n d3n 0 {vrefp}
xdac d1p d1n d2p d2n d3p d3n vg1p vg1n vg2p vg2n vg3p vg3n 0 dac_resistor3

xbias ib1 ib2 ib3 vdd 0 bias

.control
set balance_scale = 1.41421356
.endc
