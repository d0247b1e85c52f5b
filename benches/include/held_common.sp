* loop filter bench with the DACs held at dout = 1, shared by both modes
* The deck may set input_ac = 1 to put its ac input on vinp, and vcmin to move the input common mode.
.include trim_search.sp

.param input_ac=0
.param vcmin=0.9

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* input through the charge amplifier's output impedance
vinp sourcep 0 dc {vcmin+0.5*input_scale} ac {input_ac}
vinn sourcen 0 dc {vcmin-0.5*input_scale} ac 0
rsourcep sourcep inp 100
rsourcen sourcen inn 100
csourcep inp 0 1p
csourcen inn 0 1p

* comparator on y as its input load, clock held low in reset
vclk clk 0 0
xcmp yp yn clk sb rb vdd 0 comparator
