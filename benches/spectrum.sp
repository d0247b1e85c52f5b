kemdelta spectrum: 8192-cycle transistor spectrum at -3 dBFS
* 64 cycles to settle, then 8192 bits with the tone in bin 41 (250.2 kHz)
.param settle=64 cycles=8192 bin=41
.include include/modulator_bench.sp

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 165.2u 0 0.2n
let clk = v(clk)
let dout = v(dout)
let u = v(inp) - v(inn)
let y = v(xmod.yp) - v(xmod.yn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk dout u y
.endc
.end
