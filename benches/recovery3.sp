kemdelta3 recovery: overload recovery of the third-order modulator
* From rest, a tone at bin 1 of 512 cycles (97.7 kHz) at +3 dBFS for 150 cycles, then at -6 dBFS
* for 150 more. The post script counts the cycles after the step until y stays inside its
* normal swing.
.param settle=0 cycles=512 bin=1
.param switch_cycles=150
.include include/trim_code.sp
.include ../cells/loop_filter3.spice
.include ../cells/modulator3.spice
.include include/modulator_source.sp

* tone whose amplitude steps down between two clock edges
.param over={0.5*1.41254*(vrefp-vrefn)} under={0.5*0.50119*(vrefp-vrefn)}
vamplitude amplitude 0 pwl(0 {over} {switch_cycles*tclk} {over} {switch_cycles*tclk+1n} {under})
bsigp srcp 0 v = {vcmin} + v(amplitude)*sin(2*pi*{fin}*time)
bsign srcn 0 v = {vcmin} - v(amplitude)*sin(2*pi*{fin}*time)

xmod inp inn clk vrefp vrefn trim0 trim1 trim2 trim3 trim_rtop 0 trim_ctop 0 dout vdd 0 modulator3

* Tolerance of the other whole-modulator benches. The step stays at 0.2 ns, since the count
* follows the loop's chaotic path and moved from 37 to 14 cycles at ss_cold with 0.5 ns.
.option reltol=1e-3

.control
* saved after the trim search, which reads its own currents
save v(clk) v(dout) v(inp) v(inn) v(xmod.yp) v(xmod.yn)
* 301 periods
tran 0.5n 6.03u 0 0.2n
.endc
.include include/write_wave.sp
.end
