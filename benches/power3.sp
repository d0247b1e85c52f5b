kemdelta3 power: supply and DAC reference power of the whole modulator
* 64 cycles to settle, then 200 cycles averaged, -3 dBFS tone at 250 kHz
.param settle=64 cycles=200 bin=1
.include include/modulator_bench3.sp
.include include/power_run.sp
.end
