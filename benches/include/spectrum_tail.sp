* 8192-cycle record after 64 settling cycles, for the spectrum decks of either mode

* At the default reltol of 1e-3 the solver puts 3 to 11 ps rms of random error on the DAC
* edges, a flat in-band floor near -100 dBFS per bin. At 1e-4 it is 0.2 to 0.3 ps.
.option reltol=1e-4

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* (settle + cycles + 1) periods
tran 0.5n 165.2u 0 0.2n
.endc
.include write_wave.sp
