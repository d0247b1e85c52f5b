kemdelta function: signal gain of the whole modulator at -3 dBFS
* 64 cycles to settle, then 1024 bits with the tone in bin 3 (146.5 kHz)
.param settle=64 cycles=1024 bin=3
.include include/modulator_bench.sp

* tolerance from the convergence check in the design failures
.option reltol=1e-3

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 21.8u 0 0.2n
.endc
.include include/write_wave.sp
.end
