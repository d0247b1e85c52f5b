kemdelta ntf: realised NTF near fs/4 of the whole modulator
* 64 cycles to settle, then 256 bits with a -3 dBFS tone in bin 1 (195 kHz)
.param settle=64 cycles=256 bin=1
.include include/modulator_bench.sp
.include include/ntf_run.sp
.end
