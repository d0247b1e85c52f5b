* loop filter bench with the DACs held at dout = 1: the deck adds its loop filter as xlf
* The deck may set input_ac = 1 to put its ac input on vinp, and vcmin to move the input common mode.
.include trim_search.sp

.param input_ac=0
.param vcmin=0.9

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* input through the charge amplifier's output impedance
vinp sourcep 0 dc {vcmin+0.5} ac {input_ac}
vinn sourcen 0 dc {vcmin-0.5} ac 0
rsourcep sourcep inp 100
rsourcen sourcen inn 100
csourcep inp 0 1p
csourcen inn 0 1p

* DACs held with dout = 1, so the p-side far ends sit at vrefn
vd1p d1p 0 {vrefn}
vd1n d1n 0 {vrefp}
vd2p d2p 0 {vrefn}
vd2n d2n 0 {vrefp}
xdac d1p d1n d2p d2n vg1p vg1n vg2p vg2n 0 dac_resistor

xbias ib1 ib2 vdd 0 bias

* comparator on y as its input load, clock held low in reset
vclk clk 0 0
xcmp yp yn clk sb rb vdd 0 comparator
