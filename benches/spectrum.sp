kemdelta spectrum: 8192-cycle transistor spectrum at -3 dBFS
* 64 cycles to settle, then 8192 bits with the tone in bin 41 (250.2 kHz)
.param settle=64 cycles=8192 bin=41
.include include/spectrum_run.sp
.end
