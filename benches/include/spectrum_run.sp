* 8192-cycle record after 64 settling cycles, for the spectrum decks
.include modulator_bench.sp

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 165.2u 0 0.2n
.endc
.include write_wave.sp
