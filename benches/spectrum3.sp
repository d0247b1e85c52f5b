kemdelta3 spectrum: 8192-cycle transistor spectrum of the third-order mode at -3 dBFS
* 64 cycles to settle, then 8192 bits with the tone in bin 41 (250.2 kHz)
.param settle=64 cycles=8192 bin=41
.include include/modulator_bench3.sp
.include include/spectrum_tail.sp
.end
