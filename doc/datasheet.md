# kemdelta datasheet

kemdelta is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130's 1.8 V
devices. It digitises a 500 kHz band at a 50 MHz clock (OSR 50) for a piezoelectric readout
channel, and its input is a pair of 25 kOhm resistors that the charge amplifier drives directly,
with no anti-alias filter in front.

## Design

Two active-RC integrators in feedback form make the loop filter. Each is built on a fully
differential two-stage Miller OTA with resistive-sensing common-mode feedback, and both
integrating capacitors carry a 4-bit trim array for the RC product. A StrongARM comparator
decides on the rising clock edge and an SR latch holds the decision. A retiming latch passes it on
about 1.3 ns after the clock edge, on a clock delayed by a chain of long-channel inverters, so the DAC edges keep
the same delay whatever the comparator's input (1.681 ns at tt from the clock edge to the DAC
current). Two NRZ resistive DACs return the bit to both summing nodes, from vrefp and vrefn
through their switches. A beta-multiplier bias with start-up feeds the OTAs.

The loop delay is compensated by Rz = 691 Ohm in series with the second integrating capacitor,
which forms a direct path from DAC2 to the comparator. A resonator resistor Rres = 1.52 MOhm,
crossed so that it subtracts, returns y to the first summing node and moves the NTF's two zeros
from DC to 289 kHz (fb/sqrt(3)). The loop is designed for the noise transfer function
(1 - 2 cos(theta) z^-1 + z^-2) / (1 - 0.15 z^-1)^2, with theta = pi/(50 sqrt(3)), at the
extracted delay. The double pole brings the out-of-band gain to 3.0, and the zero pair lowers the
in-band noise by about 3.5 dB against a double zero at DC. The DAC level is 1.25 times the 1 V full
scale (Rin = 1.25 Rd1), which keeps the third harmonic of a -3 dBFS tone under the noise.
The elements are Rin = 25 kOhm, Rd1 = 20 kOhm, C1 = 4.0 pF, R21 = 20 kOhm, C2 = 2.5 pF,
Rd2 = 43.2 kOhm, Rz = 691 Ohm and Rres = 1.52 MOhm. The comparator sees 0.1385 V of y per DAC
unit, and the design equations are in kemdelta/loop.py.

The comparator, SR latch, retiming latch, DAC driver, DAC switches and DAC resistors are drawn
(see "Layout of the comparator-to-DAC path"), and every bench that contains them simulates their
extracted netlists. The OTAs, the bias, the trimmed capacitor arrays and the wires between cells
are schematics with estimated loads.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, 1 V peak differential full scale, common mode 0.6 to 1.2 V; 25 kOhm to a virtual ground on each side |
| clk | in | 50 MHz, 50 % duty; the comparator decides on the rising edge |
| vrefp, vrefn | in | DAC reference, 1.4 V and 0.4 V; their midpoint is the OTAs' common-mode reference |
| trim3..trim0 | in | RC trim code, static, 0 to 15, 6 nominal (trim0 is the LSB) |
| rtest_a, rtest_b | analog | test pins of the replica resistor |
| ctest_a, ctest_b | analog | test pins of the replica MIM capacitor |
| dout | out | bitstream from the SR latch, 1 when y is positive (the DAC then subtracts its level, 1.25 times full scale); valid from about 1 ns after a rising edge to the next rising edge, so sample it on the falling edge |
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |

## Pin characteristics

The pins bench runs the transistor modulator with the -3 dBFS tone for 128 cycles after 64
settling cycles, on the same testbench as the power row, and then ramps clk and the trim pins
slowly from 0 to vdd. The figures are from `signoff sim signoff/kemdelta.toml pins` on 2026-12-25
at each corner (`make pins CORNER=...`).

| pin | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| clk | input capacitance, charge per rising edge over vdd (fF) | 28.6 | 27.1 | 30.6 |
| clk | threshold, comparator clock buffer / retiming chain (V) | 0.927 / 0.950 | 0.887 / 0.934 | 0.963 / 0.962 |
| clk | VIL / VIH (V) | 0.83 / 1.02 | 0.83 / 0.98 | 0.79 / 1.08 |
| trim0..trim3 | threshold (V) | 0.876 to 0.884 | 0.865 to 0.878 | 0.896 to 0.902 |
| trim0..trim3 | VIL / VIH (V) | 0.77 / 0.96 | 0.81 / 0.93 | 0.73 / 1.03 |
| trim0 / trim1 / trim2 / trim3 | input capacitance, pin low (fF) | 8.9 / 15.3 / 27.5 / 52.3 | 8.9 / 15.3 / 27.7 / 52.8 | 9.0 / 15.5 / 27.8 / 53.0 |
| trim0 / trim1 / trim2 / trim3 | input capacitance, pin high (fF) | 10.6 / 20.3 / 39.9 / 78.8 | 9.9 / 18.8 / 36.8 / 72.7 | 11.4 / 21.7 / 42.5 / 83.9 |
| dout | output resistance 100 mV from the rail, pull-up / pull-down (kOhm) | 2.24 / 0.88 | 2.41 / 0.85 | 2.10 / 0.87 |
| dout | output current at vdd/2, source / sink (uA) | 268 / 426 | 212 / 366 | 319 / 499 |
| dout | rise / fall time, 10 to 90 %, into 20 fF and a dfxtp_1 (ps) | 206 / 154 | 229 / 162 | 187 / 138 |
| vrefp / vrefn | mean current into the pin, -3 dBFS (uA) | 50.7 / -50.7 | 46.1 / -46.2 | 57.2 / -57.0 |
| vrefp / vrefn | charge per DAC edge, mean / largest (fC) | 120 / 143, -117 / -136 | 106 / 139, -105 / -117 | 136 / 153, -135 / -149 |
| vrefp / vrefn | decoupling for 1 mV per edge (pF) | 143 / 136 | 139 / 117 | 153 / 149 |
| vdd | mean supply current, -3 dBFS (mA) | 3.36 | 2.22 | 4.88 |

clk and the trim pins are CMOS inputs. clk drives the comparator's clock buffer and the first
inverter of the retiming delay chain, and its capacitance includes the inverters' Miller charge
and the estimated wire. VIL and VIH are the inputs that put the first stage's output at 90 % and
10 % of vdd. Over the three corners every one of these pins reads a level below 0.73 V as low and
above 1.08 V as high.

Each trim pin drives its bit's inverter and the NMOS gates of its bit's four capacitor switches,
so its capacitance doubles with the bit and grows when the pin is high. A high level below vdd
weakens the NMOS half of every switch, so the trim code must be driven rail to rail from vdd.

dout is a small inverter meant for a flip-flop next to the pin. Its drive figures come from
copies of the drawn SR latch with the output held by a source, and its edges slow about in
proportion to a heavier load.

vrefp sources and vrefn sinks the same mean current, 46 to 57 uA, through the DAC resistors and
the common-mode divider. Each DAC edge also draws a short pulse of about 120 fC from vrefp, which
returns almost entirely into vrefn, and at -3 dBFS about half the cycles have an edge. The largest
edge charge at any corner is 153 fC, so 155 pF from each reference to vss holds it within 1 mV per
edge. This assumes that the capacitor alone supplies each edge's charge, which is over within about
10 ns, that the reference restores it before the next clock edge, and that the capacitor's series
resistance and inductance are small. The capacitance scales inversely with the ripple allowed, so
0.1 mV takes 1.55 nF. Because the charge drawn from vrefp returns into vrefn, a 155 pF capacitor
across the two pins also holds their difference, which sets the DAC level, within 1 mV. The mean
supply current includes the testbench's load flip-flop, as the power row does.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| clock | 50 MHz, rms jitter of 3 ps or less (about 0.6 dB of SNDR loss with the retiming chain's own jitter) |
| DAC reference | vrefp = 1.4 V, vrefn = 0.4 V |
| input common mode | 0.6 to 1.2 V (see the application notes) |
| input signal | 1 V peak differential full scale, band 1 kHz to 500 kHz |

## Performance

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, RC high) and ff_hot (ff, 1.89 V, 85 C,
RC low). The source column says where each figure comes from: the loop model, whose parameters come
from transistor runs of the blocks at the same corner, or the transistor benches on the extracted
comparator-to-DAC path with the other blocks as schematics. The figures are from `bash .ci/run` on a
clean clone of 75bc153 (2026-12-25), configuration signoff/kemdelta.toml.

The SNDR row holds for every -3 dBFS tone in the band, so it is judged on the worst tone of the
model bench's grid: every odd bin from 27 to 641 of a 65,536-cycle record (20.6 to 489 kHz, 308
tones). The worst tone is at least 66 dB at every corner, so the row is met, with 1.0 to 1.6 dB to
spare. The band mean is given beside it only as a summary.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| SNDR of the worst -3 dBFS tone of 308 from 20.6 to 489 kHz, bin of 65,536 (dB) | at least 66 (stretch 72) | 67.02, 217 | 67.55, 211 | 67.10, 213 | model |
| mean SNDR of the 308 tones, and its standard error (dB) | | 68.85, 0.022 | 68.80, 0.021 | 68.73, 0.025 | model |
| mean of the tones below 250 kHz (dB) | | 68.76 | 68.73 | 68.61 | model |
| SNDR loss against the ideal loop, mean of the same tones (dB) | at most 0.5 | 0.17 | 0.22 | 0.29 | model |
| model NTF near fs/4 against the transistors (dB) | at most 2 | 0.05 | 0.09 | 0.04 | model and transistors |
| realised NTF near fs/4, 256 cycles (dB) | 4 to 8 | 6.01 | 6.48 | 5.74 | transistors |
| signal gain at -3 dBFS, 1024 bits (dB) | -0.3 to 0.3 at tt | 0.019 | | | transistors |
| input-referred noise, 1 kHz to 500 kHz (uVrms) | at most 100 | 34.4 | 32.3 | 35.2 | transistors, a .noise estimate |
| excess loop delay, clock edge to DAC current (ns) | at most 3 (stretch 2) | 1.681 | 1.862 | 1.519 | transistors |
| OTA1 / OTA2 phase margin in the loop (deg) | at least 55 / 45 | 69.3 / 58.3 | 75.1 / 66.3 | 60.9 / 48.9 | transistors |
| CMFB1 / CMFB2 phase margin (deg) | at least 45 | 62.8 / 62.9 | 68.5 / 68.7 | 55.0 / 55.4 | transistors |
| bias start-up after the supply ramp (us) | at most 5 | 0 | 0 | 0 | transistors |
| input-referred offset sigma, 30 samples (mV) | at most 5 | 4.58 | | | transistors |
| power, supply and references (mW) | at most 12 at tt | 6.15 | | | transistors |

Every binding row of the specification is met, and the stretch rows are missed as the pending list
gives. The ideal loop with the same NTF gives 67.14 dB on its worst tone and 69.02 dB on the mean,
so the corners lose 0.17 to 0.29 dB of the mean, and the worst tone moves within the loop's chaos,
by up to 0.4 dB either way. Moving one loop-filter coefficient by 1e-6 of its value moves the mean
by 0.01 dB and the worst tone by up to 0.12 dB (tests/test_sensitivity.py for b2, and runs moving
b2, z, r and b_in at tt on 2026-12-25). The stretch SNDR of 72 dB is met only by the third-order
mode. The input-referred offset has less margin than before the DAC level moved above full scale,
since OTA1's offset and the resistors' mismatch are referred to the input through Rin/Rd1.

### SNDR against tone frequency

The curve below gives the SNDR of a -3 dBFS tone at every odd bin from 20.6 kHz to 489 kHz, for
the loop model at tt and for the ideal loop with the same NTF (model bench at tt, `signoff sim`,
2026-12-25). Between about 80 kHz and 167 kHz the quantiser's third harmonic lies inside the band,
and the lowest tones lie there, from 67.02 dB at 165.6 kHz at tt, while no tone outside that
range reads under 67.97 dB. The zero pair at 289 kHz keeps the NTF
low near the band edge, where the harmonic falls, and the DAC level 1.25 times full scale keeps the
harmonic itself under the noise. With the zeros at DC and the DAC level at full scale the same
tones read about 61 dB (design failures, "Worst tone near 61 dB against the 66 dB SNDR row").

![SNDR against tone frequency at tt](sndr_frequency.png)
Devices are silent in ngspice's transient, so the transistor records hold quantisation noise and
distortion only. The model adds the noise bench's input-referred noise as a seeded sequence,
which costs about 0.1 dB.

### Long runs

These are make targets on the loop model over the same 308-tone grid, each with its own block runs
at the corner, run on 2026-12-25.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| peak SNDR, mean of the grid (dB), at dBFS | 69.78 at -1 | 69.73 at -1 | 69.72 at -1 | `make amplitude` |
| dynamic range (dB) | 72.8 | 70.4 | 73.2 | `make amplitude` |
| overload, 6 dB under the peak (dBFS) | none up to 0 | none up to 0 | none up to 0 | `make amplitude` |
| SNDR at 0 dBFS, mean of the grid (dB) | 69.50 | 69.38 | 69.42 | `make amplitude` |
| worst tone of the grid at -1 / 0 dBFS (dB) | 63.78 / 60.69 | 64.66 / 60.79 | 64.25 / 60.38 | `make amplitude` |
| worst tone of the grid, bin of 262,144 (dB) | 67.17, 869 | 67.85, 813 | 66.57, 861 | `make long` |
| SNDR, 262,144 cycles, mean of the grid (dB) | 68.79 | 68.80 | 68.69 | `make long` |
| rms clock jitter for 1 dB of SNDR loss (ps) | 6.4 | | | `make jitter` |

The dynamic range extends the small-signal law (SNDR = amplitude + DR) from the points at -20 dBFS
and below. The mean stays within 0.35 dB of its peak up to 0 dBFS at every corner, so the loop
does not overload below full scale. The worst tone does not follow the mean above -3 dBFS: the
third harmonic grows with the amplitude, and the worst tone falls to 63.8 to 64.7 dB at -1 dBFS
and 60.4 to 60.8 dB at 0 dBFS. The 66 dB of the SNDR row is a -3 dBFS figure, and a tone above
-2 dBFS can read less. The longer records put the worst tone 0.15 to 0.53 dB from the 65,536-cycle
figures, the chaotic scatter of one tone, and at ff_hot 0.57 dB above the row's limit.

### Transistor spectrum and the model

`make spectrum` runs the whole transistor modulator at tt for 8192 bits after 64 settling cycles,
with a -3 dBFS tone at bin 41 (250.2 kHz) and at bin 23 (140.4 kHz), at reltol 1e-4. The second
tone was chosen before the run. The transient is noiseless, so the model's runs for this
comparison leave out its thermal noise, and each of its 32 seeds moves only the initial state of
the loop filter. The transistor figures are from `make spectrum` on 2026-12-25 (about 250 minutes
for both records at once, beside two CI runs), and the model's from the model bench at tt of
`bash .ci/run` on 75bc153.

| case | transistors (dB) | model, mean and rms over 32 seeds (dB) | model, lowest to highest (dB) | floor below 100 kHz, transistors / model (dBc per bin) |
|---|---|---|---|---|
| bin 41, 250.2 kHz | 69.69 | 69.39, 1.15 | 65.59 to 71.70 | -88.70 / -88.29 |
| bin 23, 140.4 kHz | 66.86 | 69.14, 1.12 | 66.87 to 72.39 | -88.15 / -88.32 |

At bin 41 the transistor record lies inside the model's spread, 0.3 dB above its mean. At bin 23
it lies at the lowest seed, 0.01 dB under it and 2.0 rms under the mean, where the tone's third
harmonic falls inside the band. The floors below 100 kHz agree within 0.4 dB. The NTF's zero pair
now sets that floor near -88 dBc per bin, so the small unshaped error that the circuit before the
resonator showed there, 1.8 and 3.2 dB above its model's floor near -113 dBc, lies under it. Its
cause was not found (one untested candidate is the trapezoidal integrator's ringing after each
DAC edge), and the comparison stays on the pending list.

## Third-order mode

kemdelta3 is the product's second mode, a top cell of its own (modulator3) that reuses the
comparator, SR latch, retiming latch, DAC driver, DAC switches (six), bias and trim replica. Its
loop filter (cells/loop_filter3.spice) is a chain of three active-RC integrators. OTA1 is the ota1
cell, and OTA2 and OTA3 are the ota2 cell. A resonator resistor pair, crossed so that it
subtracts, runs from y back to the second summing node and puts the NTF's zero pair at 387 kHz.
Rz in series with C3 compensates the 1.68 ns from the clock edge to DAC3's current. The NTF is
(1 - z^-1)(1 - 2 cos(theta) z^-1 + z^-2)/D(z), with theta = sqrt(3/5) pi/50 and
D = 1 - 2.1996 z^-1 + 1.6893 z^-2 - 0.4444 z^-3, whose out-of-band gain is 1.5 and whose mean
|NTF|^2 near fs/4 is 3.5 dB. The input resistors are sqrt(2) times Rd1, so the DAC level lies
3 dB above the 1 V full scale and the -3 dBFS test tone sits 6 dB below it.

| element | value | element | value |
|---|---|---|---|
| Rin | 28.28 kOhm | C1 | 7.25 pF |
| Rd1 | 20.0 kOhm | R21 | 25.56 kOhm |
| Rd2 | 34.67 kOhm | C2 | 2.72 pF |
| Rd3 | 31.40 kOhm | Rres | 945.5 kOhm |
| R32 | 18.40 kOhm | C3 | 3.57 pF |
| Rz | 478 Ohm | comparator gain | 0.266 V of y per DAC unit |

All three capacitors carry the same 4-bit trim, with one code. The clamps, two diode-connected
devices back to back across the second and third integrators, pass 0.06 nA at the normal swing
and reach the third integrator's full input current at 0.64 to 0.74 V a side (clamp bench inside
the model bench). Because the DAC level is sqrt(2) V, a 1 V peak input will read 278046 (393216/sqrt(2)) at the
decimation filter's output in this mode, against 314573 in the second-order mode.

### Rows of the mode

From `bash .ci/run` on a clean clone of 75bc153 (2026-12-25), configuration signoff/kemdelta3.toml.
The SNDR row is judged on the worst tone of the same 308-tone grid as the second-order mode's, and
the worst tone clears both the 66 dB row and the 72 dB stretch at every corner.

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| SNDR of the worst -3 dBFS tone of 308 (dB) | at least 66 (stretch 72) | 77.53 | 78.14 | 76.88 | model |
| mean SNDR of the 308 tones (dB) | | 78.56 | 79.14 | 78.02 | model |
| ideal loop with the same input noise / without noise (dB) | | 78.60 / 80.96 | 78.86 / 80.96 | 78.37 / 80.96 | model |
| SNDR loss against the ideal loop with noise (dB) | at most 0.5 | 0.04 | -0.27 | 0.35 | model |
| model NTF against the transistors near fs/4 (dB) | at most 2 | 0.006 | 0.011 | 0.008 | model and transistors |
| realised NTF near fs/4, 256 cycles (dB) | 1.5 to 5.5 | 3.50 | 3.68 | 3.36 | transistors |
| signal gain at -3 dBFS, 1024 bits (dB) | -0.3 to 0.3 at tt | 0.043 | | | transistors |
| input-referred noise (uVrms) | at most 100 | 38.5 | 35.9 | 40.7 | transistors, a .noise estimate |
| loop delay, worst DAC (ns) | at most 3 (stretch 2) | 1.826 | 2.043 | 1.636 | transistors |
| OTA1 / OTA2 / OTA3 phase margin (deg) | 55 / 45 / 45 | 67.2 / 84.2 / 62.5 | 73.1 / 87.5 / 70.4 | 58.5 / 77.7 / 52.9 | transistors |
| CMFB1 / CMFB2 / CMFB3 phase margin (deg) | at least 45 | 62.0 / 62.7 / 62.3 | 67.9 / 68.9 / 68.4 | 54.1 / 54.4 / 54.3 | transistors |
| bias start-up (us) | at most 5 | 0 | 0 | 0 | transistors |
| offset sigma, 30 samples (mV) | at most 5 | 3.94 | | | transistors |
| power (mW) | at most 12 at tt | 8.79 | | | transistors |
| largest swing of x1, x2 and y at +0.5 dBFS, per side (V) | at most 0.5 | 0.39 | 0.45 | 0.38 | model |
| overload recovery after +3 dBFS (cycles) | at most 100 | 12 | 37 | 16 | transistors |

Schreier's figure of merit, SNDR + 10 log10(bandwidth / power) with the power in watts, taken on the
worst -3 dBFS tone, is 77.53 + 10 log10(500 kHz / 8.79 mW) = 155.1 dB for this mode at tt, against
67.02 + 10 log10(500 kHz / 6.15 mW) = 146.1 dB for the second-order mode (same CI run). The SNDR
includes the thermal noise, which costs about 2.4 dB against the noiseless ideal loop, as the noise
budget expects.

The input range ends where the loop stops being stable. In the overload bench a +3 dBFS tone
saturates the loop (y reaches the clamps), and after the input steps to -6 dBFS the bench counts
the cycles until y stays within 0.35 V differential: 12, 37 and 16 at tt, ss_cold and ff_hot. The
count follows the loop's chaotic path and moves with the simulator's time step (37 cycles at
ss_cold with a 0.2 ns maximum step, 14 with 0.5 ns), so the figure to rely on when blanking the
output after an overload is the row's 100 cycles. Inputs up to 0 dBFS are inside the stable range,
and +0.5 dBFS keeps every state within 0.5 V a side.

`make long MODE=3` (262,144 cycles, the same 308 tones, 2026-12-24) gives 78.53, 79.12 and
78.02 dB at tt, ss_cold and ff_hot, with worst tones of 77.31, 78.04 and 76.50 dB. `make
crossings MODE=3` on the same circuit held every row at the five crossings. The tightest were
OTA1 at 56.9 degrees, OTA3 at 50.9 degrees and CMFB1 at 52.5 degrees (ss_hot_rclow), 45.2 uVrms
of noise and 2.52 ns of loop delay (ss_hot_lowv, over the 2 ns stretch). `make jitter MODE=3` (tt, 2026-12-24) puts 0.5 dB of loss at 1.23 ps rms of white clock jitter
and 1 dB at 1.86 ps, and 3 ps costs 2.2 dB (78.55 dB clean, 76.35 dB at 3 ps, 74.02 dB at 5 ps).
That is tighter than the plan's 1.6 ps, because the thermal noise already takes part of the
margin. The retiming chain's own jitter, bounded at 3.9 ps rms at tt (second-order section), would
alone cost about 3 dB here, and its current-noise estimate of 0.42 ps about 0.05 dB.

`make amplitude MODE=3` (the 308-tone grid from -80 to 0 dBFS, 2026-12-24) gives:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak SNDR (dB), at dBFS | 80.58 at 0 | 80.93 at -0.5 | 80.27 at 0 |
| dynamic range (dB) | 82.3 | 83.0 | 81.7 |
| SNDR at -6 / -1 dBFS (dB) | 75.61 / 80.26 | 76.22 / 80.76 | 75.12 / 79.80 |

No amplitude up to 0 dBFS falls 6 dB under the peak, so the sweep finds no overload point, and
the mode's usable input reaches full scale, as the second-order mode's does.

![SNDR against amplitude, third-order mode](sndr_amplitude3.png)

`make spectrum MODE=3` (2026-12-24) ran the 8192-cycle record at bin 41 at reltol 1e-4 on the
final circuit. It reads 82.88 dB with a floor of -107.05 dBc per bin below 100 kHz. The noiseless
model of the same circuit at tt gives 81.56 dB mean over its 32 seeds, 1.09 dB rms, 79.99 dB
lowest and 84.11 dB highest, with a floor of -106.50 dBc per bin (model bench of the .ci/run of
ff9df8d, 2026-12-24), so the record lies inside the model's spread, 1.2 of its standard
deviations above the mean, with its floor 0.55 dB under the model's. An earlier record on the
circuit of the first rescale (design failures, "Third-order swing 0.605 V a side at ss_cold")
read 79.71 dB, also inside that circuit's spread (81.41 mean, 79.38 lowest). The curve below
pairs the final record with the model's first seed from the same run.

![Output spectrum of the third-order mode at tt](spectrum3_tt.png)

![SNDR against tone frequency, third-order mode at tt](sndr_frequency3.png)

## Decimation filter

The decimator turns either mode's bitstream into 20-bit two's-complement words at 1.25 MS/s, on
the modulator's own 50 MHz clock. It is synthesisable SystemVerilog in rtl/, and
kemdelta/decimator.py is its bit-true model, which also designs the FIR.

| stage | function | rate out |
|---|---|---|
| input | din taken on the falling clock edge, then again on the rising edge | 50 MHz |
| CIC | sinc^5, decimation 20, 24-bit wrap-around registers | 2.5 MS/s |
| FIR | 40 symmetric taps, 19-bit coefficients, decimation 2, one multiplier-accumulator over 20 tap pairs | 1.25 MS/s |
| output | rounded at bit 21 and saturated at ±(2^19 - 1), with a one-clock valid strobe | 1.25 MS/s |

| port | direction | function |
|---|---|---|
| clk | in | the modulator's 50 MHz clock |
| rst_n | in | asynchronous assert, release on the second rising edge; pcm is 0 and valid low in reset |
| din | in | the modulator's dout |
| pcm[19:0] | out | decimated word, two's complement |
| valid | out | high for one clock with each new word |

A bitstream of all ones reads +393216 (0.75 of 2^19) and all zeros -393216, so a 1 V peak input
reads 314573 (393216/1.25) in the second-order mode, whose DAC level is 1.25 V, and 278046
(393216/sqrt(2)) in the third-order mode, whose DAC level is sqrt(2) V. The 2.5 dB of headroom above the DAC level covers the FIR's 8.6 %
overshoot on a full-scale step, and beyond it the words saturate rather than wrap.

The FIR compensates the CIC's droop and was designed by an iterated weighted least-squares fit
(`python3 -m kemdelta.decimator coefficients` writes rtl/fir_coefficients.sv). Its multiplier
and accumulator are carry-save, through one Wallace tree, so that no carry runs across the
44-bit accumulator within a clock. The bit-true model gives, from `make decimator` (2026-12-25):

| figure | value |
|---|---|
| passband ripple, 0 to 500 kHz, CIC and FIR (dB) | ±0.021 |
| FIR stopband, 750 kHz to 1.25 MHz (dB) | 72.0 |
| worst alias into the band, CIC and FIR (dB) | 60.1 |
| SNDR lost through the decimator, third-order bitstream, mean of 64 tones (dB) | 0.056 (worst tone 0.24) |
| SNDR lost, second-order bitstream (dB) | 0.0006 (worst tone 0.03) |
| latency, din step to the valid of the word at half the step (clocks) | 474 (9.48 us) |

The SNDR loss compares each tone's bitstream with its words over 0 to 500 kHz, both Hann-windowed
over the same 40,960 clocks of the noiseless ideal loop at -3 dBFS, where the quantisation
noise alone sets the SNDR and any alias shows most. A sinc^4 CIC would fold the third-order
loop's noise near 2 MHz into the band (design review, T1), and the sinc^5 keeps that alias 60 dB
down.

The self-checking Icarus bench compares every word of the RTL with the model's: both modes'
bitstreams, fixed random streams, long runs of ones and zeros and a full-scale step (1736 words,
no mismatch). The reset test resets the RTL five times at different points of the count and
finds no unknown output bit after any release, pcm at 0 and valid low throughout each reset,
and the same words after each restart as from a fresh start.

The stock OpenROAD flow on sky130hd closes the 50 MHz clock at the slow (ss, 1.60 V, 100 C) and
fast (ff, 1.95 V, -40 C) libraries with a 5 % derate. The figures below are from the flow bench
of `bash .ci/run` on a clean clone of d20a6ee (2026-12-24), at 30 % core utilization:

| figure | value |
|---|---|
| detailed-routing violations, antenna nets | 0, 0 |
| setup / hold slack, slow corner (ns) | 5.02 / 0.62 |
| setup / hold slack, fast corner (ns) | 6.89 / 0.15 |
| standard-cell area, fill and tap cells left out (um2) | 105,965 |
| cells, fill and tap left out | 11,713 (1,634 flip-flops) |
| power at the fast corner, OpenSTA's default activity (mW) | 39.7 |

The power is the flow's estimate with a default switching activity on every net, not a figure
from the bench's bitstreams, and about 70 % of it is the multiplier's logic. Most of the area is
the 40 by 24-bit delay line with its reset and the two 20-input multiplexers that read it.
Rotating the delay line past fixed taps would remove the multiplexers, and we have not done it.

![Decimator layout, routing layers only](decimator_layout.png)

## Application notes

### Input common mode

With Rin = 1.25 Rd1, the first integrator's virtual grounds sit at 0.9 V plus 0.44 of the input
common mode's distance from 0.9 V, so a charge amplifier at 0.6 V puts them at 0.77 V. `make
input_cm` runs the transistor modulator's 256-cycle NTF bench and the stability bench at input
common modes of 0.6, 0.75, 0.9, 1.05 and 1.2 V at the three corners. On 2026-12-25 every row held
at every point. The NTF read 5.74 to 6.49 dB, and the smallest margins were CMFB1's 47.9 degrees at
ff_hot and 0.6 V and OTA1's 58.7 degrees at ff_hot and 1.2 V. The loop model at 0.6 V put the worst
tone at 66.85 dB at tt and 67.36 dB at ss_cold. The input common mode must therefore lie between
0.6 and 1.2 V. Below 0.6 V, OTA1's tail device and CMFB1's margin run out first. The sweep's
table is in "Input common-mode range".

### Clock and its jitter

The NRZ DACs take their edges from the clock, so the clock's jitter adds white noise at the input
that the loop does not shape. In the model, white rms jitter on the clock edges costs 0.14 dB at
2 ps, 0.59 dB at 5 ps, 2.0 dB at 10 ps and 5.2 dB at 20 ps, and 6.4 ps costs 1 dB (`make jitter`,
tt, 308 tones, 2026-12-25). The loop's own noise is lower with the NTF's zero pair, and the
signal sits 1.9 dB further under the DAC level, so the same jitter costs more than it did with the
zeros at DC and the DAC level at full scale.

The retiming latch takes the DAC edges from a delayed clock, whose inverter chain adds jitter of
its own. The retime_jitter bench estimates it from .noise on the extracted chain, dividing each
stage's output noise at its trip point by its edge slope: 3.9 ps rms at tt, 4.4 ps at ss_cold
and 2.8 ps at ff_hot (`signoff sim signoff/retime.toml retime_jitter`, 2026-12-24). That
estimate holds each stage at its full small-signal gain for longer than an edge lasts, so it is
an upper bound, and the same bench's estimate from each device's current noise over the stage
delay gives only 0.41 to 0.46 ps. We count the bound. Added in quadrature to a 3 ps clock it
gives 4.9 ps at the DAC edge and about 0.6 dB of loss, and for 1 dB the clock may have 5.4 ps. The
sndr row is judged without clock jitter, and its worst tone has 1.0 dB to spare at tt.
The comparator decides on the rising edge and the DAC edges follow it by 1.5 to 1.9 ns, so dout
must be sampled on the falling edge.

### Trimming the RC product

Both integrating capacitors are a fixed MIM part plus a 4-bit binary array, so
C = Cnom·(16 + trim)/22 with code 6 nominal. The code is static and is found once per part at room
temperature from the replica resistor (one unit of Rin, pins rtest_a and rtest_b) and the replica
MIM unit (pins ctest_a and ctest_b). Measure at 27 C the replica's resistance R (DC, for example
1 V across it) and its capacitance C (AC, for example at 1 MHz). With R0 = 4999.18 Ohm and
C0 = 182.0 fF, the ratio is r = R·C/(R0·C0) and the code is round(22/r - 16), which must lie
between 1 and 14. The benches do exactly this at 27 C and then hold the code at the corner's
temperature, and land on codes 1 (ss_cold), 6 (tt) and 13 (ff_hot).

## Curves

All curves are generated by kemdelta/plots.py (`make plots`) from the runs named above.

![Output spectrum at tt](spectrum_tt.png)

![Realised NTF at tt](ntf_tt.png)

![SNDR against amplitude](sndr_amplitude.png)

![SNDR against clock jitter](sndr_jitter.png)

## Layout

The drawn cells, pictured by layout/render.py from the GDS that `make layout` writes:

![comparator](layout_comparator.png)
![SR latch](layout_sr_latch.png)
![retiming latch](layout_retime.png)
![DAC driver](layout_dac_driver.png)
![DAC switch](layout_dac_switch.png)
![DAC resistors](layout_dac_resistor.png)
