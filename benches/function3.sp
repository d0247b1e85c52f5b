kemdelta3 function: signal gain of the whole modulator at -3 dBFS
* 64 cycles to settle, then 1024 bits with the tone in bin 3 (146.5 kHz)
.param settle=64 cycles=1024 bin=3
.include include/modulator_bench3.sp
.include include/function_run.sp
.end
