kemdelta spectrum: 8192-cycle transistor spectrum at -3 dBFS
* 64 cycles to settle, then 8192 bits with the tone in bin 41 (250.2 kHz)
.param settle=64 cycles=8192 bin=41
.include include/modulator_bench.sp

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 165.2u 0 0.2n
.endc
.include include/write_wave.sp
.end
