kemdelta ntf: realised NTF near fs/4 of the whole modulator
* 64 cycles to settle, then 256 bits with a -3 dBFS tone in bin 1 (195 kHz)
.param settle=64 cycles=256 bin=1
.include include/modulator_bench.sp

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 6.45u 0 0.2n
let clk = v(clk)
let dout = v(dout)
let u = v(inp) - v(inn)
let y = v(xmod.yp) - v(xmod.yn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk dout u y
.endc
.end
