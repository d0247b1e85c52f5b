kemdelta spectrum_bin23: 8192-cycle transistor spectrum at -3 dBFS
* 64 cycles to settle, then 8192 bits with the tone in bin 23 (140.4 kHz)
.param settle=64 cycles=8192 bin=23
.include include/spectrum_run.sp
.end
