kemdelta ntf: realised NTF near fs/4 of the whole modulator
* 64 cycles to settle, then 256 bits with a -3 dBFS tone in bin 1 (195 kHz)
.param settle=64 cycles=256 bin=1
.include include/modulator_bench.sp

* tolerance from the convergence check in the design failures
.option reltol=1e-4

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 6.45u 0 0.2n
.endc
.include include/write_wave.sp
.end
