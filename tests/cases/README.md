# Test cases

The measurement tests write their inputs here on every run, from the ideal loop and the
synthetic bench waveforms in `modulator_cases.py`, so none of them is committed.
`python3 tests/cases/modulator_cases.py` writes the main ones by hand.

| path | contents |
|---|---|
| `broken/wave_good.txt` | a 32-cycle bench waveform in the ngspice wrdata layout |
| `broken/wave_*.txt` | truncated and garbled copies of it, one fault each |
| `post_ideal/wave.txt` | 1092 cycles of the ideal loop at -3 dBFS, tone at bin 3 of 1024 |
| `post_*/wave.txt` | the same loop with one change (swapped bits, 1.4 V DAC unit, tone half a bin off, cut short) |
| `wave_ngspice.txt` | the first rows of an ngspice-45 wrdata file, copied into the test |
