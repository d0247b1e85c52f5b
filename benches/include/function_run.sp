* function bench run, shared by both modes
* tolerance and maximum step from the convergence checks in the design failures
.option reltol=1e-3

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 21.8u 0 0.5n
.endc
.include write_wave.sp
