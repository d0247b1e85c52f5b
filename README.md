# kemdelta

kemdelta is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130's 1.8 V
devices. It digitises a 500 kHz band at a 50 MHz clock (OSR 50) for the wideband piezoelectric
readout channel of a sensor chip. The channel's charge amplifier drives the two input resistors
directly, so the converter presents a resistive input with implicit anti-aliasing and needs no
filter in front of it.

The loop filter is a chain of two active-RC integrators in feedback form, each built on a fully
differential two-stage Miller OTA with resistive-sensing common-mode feedback. A StrongARM
comparator and an SR latch quantise the second integrator's output on the rising clock edge, a
retiming latch passes the decision on at a fixed delay from a delayed clock, and two NRZ
resistive DACs feed the bit back to both summing nodes. The clock-to-DAC delay is compensated by
a resistor Rz in series with the second integrating capacitor. The DAC2 current then also reaches
the comparator through Rz as a direct path. A resonator resistor Rres from y back to the first
summing node moves the NTF's two zeros from DC to 289 kHz, so the noise transfer function is
(1 - 2 cos(theta) z^-1 + z^-2) / (1 - 0.15 z^-1)^2 with theta = pi/(50 sqrt(3)) and the excess
loop delay included. The DAC level lies 1.9 dB above the 1 V full scale (Rin = 1.25 Rd1).

```
 inp/inn ─Rin─┬─────────┐              ┌─R21─┬────────────┐
              │  ┌─C1─┐ │              │     │ ┌─C2──Rz─┐ │
              ├──┤OTA1├─┴── x1 ────────┘  ┌──┴─┤  OTA2  ├─┴── y ─┬──► StrongARM ──► SR latch ──┬──► dout
   DAC1 ─Rd1──┤  └────┘                   │    └────────┘        │         ▲ clk               │
   y ─Rres────┘ (crossed) ◄───────────────┼──────────────────────┘                             │
   DAC2 ─Rd2──────────────────────────────┘                                                    │
        ▲ switches on vrefp/vrefn ◄── drivers ◄── retiming latch (delayed clk) ◄───────────────┘
   bias: beta multiplier with start-up ─► OTA1, OTA2     vcm = (vrefp + vrefn)/2 by divider
```

The product has a second mode, kemdelta3, a third-order loop in its own top cell (modulator3)
that reuses every drawn cell. Its NTF is (1 - z^-1)(1 - 2 cos(theta) z^-1 + z^-2)/D(z) with the
zero pair at 387 kHz, realised by a resonator resistor from y back to the second summing node,
with Rz in series with the third integrating capacitor and clamps across the second and third
integrators. Its DAC level lies 3 dB above full scale (Rin = sqrt(2) Rd1), and a new drawn cell,
dac_resistor3, holds Rd1, Rd2 and Rd3. The element values come from kemdelta.loop.elements3.

A decimation filter in SystemVerilog (rtl/) turns either mode's bitstream into 20-bit words at 1.25
MS/s on the same 50 MHz clock: a sinc^5 CIC decimating by 20, then a 40-tap droop-compensating FIR
decimating by 2 on one multiplier-accumulator. Its ports are clk, rst_n, din (the modulator's dout),
pcm[19:0] and valid. A bitstream of all ones reads +393216, so a 1 V peak input reads 314573
(393216/1.25) in the second-order mode and 278046 (393216/sqrt(2)) in the third-order mode, and the
words saturate at ±(2^19 - 1). A word comes out 474 clocks (9.48 us) after the input that it
reflects. kemdelta/decimator.py is its bit-true model and designs the FIR, signoff/decimator.toml
signs it off (an Icarus bench against the model, a reset test and the stock OpenROAD flow on
sky130hd at the slow and fast corners, 105,965 um2 of cells in the CI run of d20a6ee), and the
kemdelta datasheet gives its figures.

## Setup

The project runs on these tools, at the versions it was last run with:

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every bench |
| Magic | 8.3.629 | drawing the cells and extraction |
| sky130A PDK | as installed under $PDK_ROOT | device models, generators and rule decks |
| Python | 3.11 with the packages in requirements.txt | measurement code, the loop model and the plots |
| signoff | 1.6c | sign-off, and running single benches |
| xschem | 3.4.7 | the top-level symbol and its testbench |
| KLayout | 0.30.8 | layout pictures (its Python module, $PYTHON_EXE) |

`make deps` makes a virtual environment in build/venv with the packages of requirements.txt, and
every make target puts it first on PATH. Every bench runs through signoff (`signoff sim` for one
bench, `signoff run` for sign-off), which supplies the kit's models, the corner and the cells, so
a deck is never run by plain ngspice. signoff's last line is its verdict, and only SIGNOFF PASS
means signed off.

## Results

Every binding row of the specification is met in both modes at tt, ss_cold (ss, 1.71 V, -40 C, RC
high) and ff_hot (ff, 1.89 V, 85 C, RC low), with the comparator-to-DAC path extracted and the OTAs,
the bias, the trimmed loop filter and the wires between cells as schematics with estimated loads.
The SNDR row holds for every -3 dBFS tone in the band, so it is judged on the worst tone of the
model bench's grid, every odd bin from 27 to 641 of a 65,536-cycle record (20.6 to 489 kHz, 308
tones). The worst tone is at least 66 dB at every corner in both modes, so the row is met, in the
second-order mode with 1.0 to 1.6 dB to spare. The figures below come from `bash .ci/run` on a clean
clone of 75bc153 (2026-12-25) (the configurations signoff/kemdelta.toml and signoff/kemdelta3.toml),
with offset from the 30-sample mismatch run at tt. The kemdelta datasheet gives every figure with
its source and run, the long runs on the loop model and the curves.

| row | limit | second order, tt / ss_cold / ff_hot | third order, tt / ss_cold / ff_hot | source |
|---|---|---|---|---|
| SNDR at -3 dBFS, worst of 308 tones across the band (dB) | at least 66 (stretch 72) | 67.02 / 67.55 / 67.10 | 77.53 / 78.14 / 76.88 | model |
| (beside it: mean of the 308 tones, dB) | | 68.85 / 68.80 / 68.73 | 78.56 / 79.14 / 78.02 | model |
| SNDR loss against the ideal loop, mean of the tones (dB, the project's own row) | at most 0.5 | 0.17 / 0.22 / 0.29 | 0.04 / -0.27 / 0.35 | model |
| model NTF against transistors near fs/4 (dB) | at most 2 | 0.05 / 0.09 / 0.04 | 0.006 / 0.011 / 0.008 | model, transistors |
| input-referred noise, 1 kHz to 500 kHz (uVrms, a .noise estimate) | at most 100 | 34.4 / 32.3 / 35.2 | 38.5 / 35.9 / 40.7 | noise |
| excess loop delay, extracted path (ns) | at most 3 (stretch 2) | 1.681 / 1.862 / 1.519 | 1.826 / 2.043 / 1.636 | eld |
| OTA1 phase margin in the loop (deg) | at least 55 | 69.3 / 75.1 / 60.9 | 67.2 / 73.1 / 58.5 | stability |
| OTA2 phase margin in the loop (deg) | at least 45 | 58.3 / 66.3 / 48.9 | 84.2 / 87.5 / 77.7 | stability |
| OTA3 phase margin in the loop (deg) | at least 45 | | 62.5 / 70.4 / 52.9 | stability |
| CMFB1 / CMFB2 / CMFB3 phase margin, worst at ff_hot (deg) | at least 45 | 55.0 / 55.4 / | 54.1 / 54.4 / 54.3 | stability |
| bias start-up after the ramp (us) | at most 5 | 0 / 0 / 0 | 0 / 0 / 0 | startup |
| input-referred offset sigma, 30 samples at tt (mV) | at most 5 | 4.58 | 3.94 | offset |
| power, supply and references, tt (mW) | at most 12 | 6.15 | 8.79 | power |
| signal gain at -3 dBFS, 1024 bits, tt (dB) | -0.3 to 0.3 | 0.019 | 0.043 | function |
| realised NTF near fs/4, 256 cycles (dB) | 4 to 8, third order 1.5 to 5.5 | 6.01 / 6.48 / 5.74 | 3.50 / 3.68 / 3.36 | ntf |
| largest integrator swing at +0.5 dBFS, per side (V, the project's own row) | at most 0.5 | | 0.39 / 0.45 / 0.38 | model |
| overload recovery, cycles after +3 dBFS steps to -6 dBFS until y stays within 0.35 V differential (the project's own row); the count follows the loop's path and moves with the time step (37 or 14 at ss_cold), so rely on the 100 cycles | at most 100 | | 12 / 37 / 16 | recovery |

The stretch SNDR of 72 dB is met only by the third-order mode. The third-order mode misses the
2 ns stretch delay at ss_cold, because DAC1's wide resistors add 0.14 ns to its current. DAC3,
whose path Rz compensates, reads 1.68 ns at tt. Its SNDR carries about 2.4 dB of thermal noise
against the noiseless ideal loop's 80.96 dB, as the plan's noise budget expects, so its SNDR-loss
row compares with the ideal loop under the same input noise.

In the second-order mode the lowest tones lie from about 80 to 167 kHz, where the single-bit
quantiser's third harmonic falls inside the band; the kemdelta datasheet ("Performance") compares
them with the ideal loop and gives their sensitivity. The input-referred offset holds by 0.42 mV,
since the DAC level above full scale refers OTA1's offset and the resistors' mismatch to the input
through Rin/Rd1 = 1.25. The design failures record the changes that brought the model there: the
NTF's double pole, the retiming latch, and the zero pair with the DAC level above full scale. Other figures that the benches print:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| trim code (residual at 27 C, %) | 6 (0.00) | 1 (-0.77) | 13 (-1.11) | every loop bench |
| OTA1 / OTA2 loop unity-gain frequency (MHz) | 706 / 558 | 533 / 461 | 890 / 643 | stability |
| OTA1 / OTA2 closed-loop lag fitted by the model (MHz) | 820 / 324 | 463 / 274 | 1076 / 412 | model |
| mean SNDR of the tones below 250 kHz (dB) | 68.76 | 68.73 | 68.61 | model |
| loop delay at 0.1 mV / 300 mV (ns) | 1.681 / 1.681 | 1.862 / 1.862 | 1.521 / 1.520 | eld |
| comparator / SR latch delay (ns) | 0.374 / 0.170 | 0.424 / 0.190 | 0.344 / 0.153 | eld |
| clock to retimed output / driver / switch and resistor (ns) | 1.342 / 0.222 / 0.118 | 1.480 / 0.245 / 0.137 | 1.219 / 0.203 / 0.099 | eld |
| comparator regeneration tau_r (ps) | 21.3 | 30.1 | 17.7 | eld |
| DAC switch on resistance (Ohm) | 111 | 114 | 117 | eld |
| largest switch-gate disturbance in a held decision (mV) | 0.13 | 0.10 | 0.22 | eld |

The comparator's tau_r misses the plan's 25 ps budget at ss_cold. Since the retiming latch takes
the DAC edge from the delayed clock, tau_r now only sets how late a decision may come. At ss_cold
the comparator and SR latch take about 0.75 ns at 0.1 mV (the 10 mV figures plus tau_r·ln 100),
0.45 ns before the delayed clock rises (1.20 ns in the retime bench).

## Long transistor spectrum

`make spectrum` runs the whole transistor modulator at tt for 8192 bits after 64 settling cycles,
with a -3 dBFS tone at bin 41 (250.2 kHz) and, in a second record, at bin 23 (140.4 kHz).
Devices are silent in ngspice's transient, so each record holds quantisation noise and distortion
only, and the model's runs for the comparison leave out its thermal noise too, with each of 32
seeds moving only the initial state.

| circuit, record | SNDR (dB) | model at the same case (dB) |
|---|---|---|
| schematic path, Rz = 306 Ohm, NTF (1 - z^-1)^2, bin 41, reltol 1e-3 | 69.0 | not run |
| extracted path, Rz = 377 Ohm, NTF (1 - z^-1)^2, bin 41, reltol 1e-3 | 67.0 | 65.75 mean, 1.62 rms, with noise |
| retimed circuit, bin 41, reltol 1e-3 (2026-12-23) | 64.33 | 66.96 mean, 0.86 rms, with noise |
| circuit before the resonator, bin 41, reltol 1e-4 (2026-12-24) | 65.37 | 67.38 mean, 0.93 rms, 65.81 lowest, noiseless |
| circuit before the resonator, bin 23, reltol 1e-4 (2026-12-24) | 64.77 | 63.35 mean, 1.00 rms, 61.13 lowest, noiseless |
| resonator and DAC level 1.25, bin 41, reltol 1e-4 (2026-12-25) | 69.69 | 69.39 mean, 1.15 rms, 65.59 lowest, noiseless |
| resonator and DAC level 1.25, bin 23, reltol 1e-4 (2026-12-25) | 66.86 | 69.14 mean, 1.12 rms, 66.87 lowest, noiseless |

In the third-order mode (`make spectrum MODE=3`, final circuit, bin 41, reltol 1e-4,
2026-12-24) the record reads 82.88 dB against the noiseless model's 81.56 dB mean, 1.09 rms and
79.99 lowest over 32 seeds, and its floor below 100 kHz lies 0.55 dB under the model's.

The record at reltol 1e-3 had a flat floor near -95 dBFS per bin below 100 kHz, which came from
the solver's timing error on the DAC edges, and at 1e-4 it was gone. On the present circuit the
bin 41 record lies inside the model's spread and the bin 23 record at its lowest seed, and the
floors below 100 kHz agree within 0.4 dB. The zero pair now sets that floor near -88 dBc per bin,
above the small unshaped error (1.8 and 3.2 dB over the model's floor near -113 dBc) that the
circuit before the resonator showed, whose cause is not found, so the comparison stays on the
pending list. The kemdelta datasheet shows the spectrum at bin 41.

## Continuous integration

`bash .ci/run` installs python3-venv and Icarus Verilog where they are missing, makes the virtual
environment with NumPy, SciPy, matplotlib and pytest, prints the pending list, runs the tests,
builds the layouts and then runs `signoff run` on every configuration in signoff/: both modes',
the decimator's and one for each drawn cell. The two modes run side by side on every core at a
lower priority, the decimator's flow beside them on two threads, and the script ends by printing
its wall time and bash's `times`. Runs on clean clones with an empty HOME and a read-only copy of
shared beside it, on 8 cores (the last two on 2026-12-25, the others on 2026-12-24), gave:

| commit | wall time | CPU time (user + system) | second-order sign-off, rows + faults | third-order sign-off, rows + faults |
|---|---|---|---|---|
| a88b993 (one transistor spectrum running beside it) | 27.7 minutes | 161.9 minutes | 834 s + 724 s | 1324 s + 170 s |
| e455f5a (nothing beside it) | 31.8 minutes | 186.9 minutes | 920 s + 872 s | 1542 s + 190 s |
| ff9df8d (no flow yet; two flow runs and a spectrum beside it) | 29.1 minutes | about 165 minutes | 1186 s + 306 s | 1424 s + 191 s |
| 7109820 (with the decimator's flow, nothing beside it) | 30.1 minutes | 196.3 minutes | 1198 s + 339 s | 1475 s + 210 s |
| d20a6ee (nothing beside it) | 25.9 minutes | 165.5 minutes | 1055 s + 320 s | 1248 s + 168 s |
| 441ba7f (nothing beside it) | 22.8 minutes | 142.5 minutes | 907 s + 292 s | 1085 s + 154 s |
| a1ad8a5 (two transistor spectra beside it; the third-order model bench timed out) | 78.6 minutes | 380.1 minutes | 3412 s + 831 s | 3987 s, failed, + 449 s |
| 75bc153 (two transistor spectra beside it, every time-out doubled) | 72.1 minutes | 378.6 minutes | 3328 s + 632 s | 3741 s + 322 s |

In the run of 75bc153 the 204 tests passed, every configuration ended in SIGNOFF PASS, and every
planted fault was caught (two in the second-order configuration, one in the third-order one, one in
the decimator's and one in dac_switch's). It misses the 30 minutes and 180 CPU-minutes that .ci/run
must hold on 8 cores, by far. Its machine is of another make than the earlier runs' (two tests'
digests differed on it, see the design failures), and its eight vCPUs run a bench at about 0.6 of
its lone speed when all are busy (the third-order stability bench: 32 CPU-s alone, 50 to 61 CPU-s
each with six copies beside it), and two 8192-cycle transistor spectra ran beside CI. A bench alone
is no slower than before (the second-order model bench at tt: 9.3 CPU-minutes alone, against about
11 in the earlier runs), and the third-order mode, whose circuit did not change, slowed as much as
the second-order mode, so the cost is the machine's under load rather than the new loop's. A run on
a quiet machine of this kind has not been made. In the run of a1ad8a5 the third-order model bench at
tt passed its 60-minute time-out after 50 minutes of block runs, so both modes' configurations now
double every time-out (patience = 2).

The earlier runs held the budget from d20a6ee on, after the changes that the design failures give
("CI past its budget with the decimator's flow"); between d20a6ee and 441ba7f only the flow
script's way of finding its Liberty files changed, and the second took 14 % less CPU time with the
same figures, so the machine's speed moves CI's cost by that much from run to run.

## Ports

The port table, with the pins' electrical data, is in the kemdelta datasheet (doc/datasheet.md,
"Ports" and "Pin characteristics"). The symbol cells/modulator.sym carries the same pins for an
xschem schematic. To place it, add the project's root to XSCHEM_LIBRARY_PATH and instance
cells/modulator.sym. The symbol includes cells/modulator.spice, and the deck must include the
other cells' netlists as benches/modulator_tb.sch does. tests/test_symbol.py netlists that
testbench and checks its pins against the top level's port order.

## Loop coefficients

Without the resonator the circuit realises g·L(s) with L(s) = k2/(sT)^2 + k1/(sT) + k0. With the
excess loop delay a fraction tau of the clock period T, the NTF is exactly
(1 - z^-1)^2 / (1 - p z^-1)^2 for k2 = (1 - p)^2, k1 = k2 (tau + 1/2) + 1 - p^2 and
k0 = 2 (1 - p) - k1 (1 - tau) - k2 (1 - tau)^2/2. With p = 0 these are the familiar k2 = 1,
k1 = 1.5 + tau and k0 = tau (1.5 + tau/2). kemdelta uses p = 0.15. A single-bit loop sees no gain
at the comparator, and at -3 dBFS it does about 1.2 dB better with the NTF's out-of-band gain at
3.0 than at 4.

That loop leaves the worst tones near 61 dB. At -3 dBFS the single-bit quantiser makes a third
harmonic, and for tones from about 80 to 167 kHz it lies inside the band, where (1 - z^-1)^2 has
already raised the noise. Two changes lift those tones. The resonator puts the NTF's zero pair
at fb/sqrt(3) (theta = pi/(50 sqrt(3)), 289 kHz), which lowers the in-band noise by about 3.5 dB,
and the DAC level 1.25 times full scale keeps the harmonic under the floor. In the ideal loop on
the model bench's tone grid this gives 67.14 dB on the worst tone and 69.03 dB on the mean, where
the zeros at DC gave 60.98 and 66.35 dB. kemdelta.loop.second_order finds g, Rd2 and Rz for the
NTF with the zero pair by matching the sampled NRZ pulse response to the discrete loop, and with
theta = 0 it gives the equations above.

The elements are Rd1 = 20 kOhm, Rin = 1.25 Rd1 = 25 kOhm, C1 = 4.0 pF, R21 = 20 kOhm and
C2 = 2.5 pF, so a1 a21 = 0.10, and the comparator sees g = 0.1385 V of y per DAC unit. The eld
bench measures 1.681 ns from the clock edge to the DAC current at tt on the extracted path with
the retiming latch (run of 2026-12-23, tau = 0.084), which gives Rd2 = 43.2 kOhm, Rz = 691 Ohm and
Rres = 1.52 MOhm (`python3 -c "from kemdelta import loop; print(loop.elements2(1.681/20, 0.15))"`).
Rz is four res_high_po units of 2.77 kOhm in parallel, and Rres thirteen narrow 116.9 kOhm units
in series on each side. Rz damps the resonator a little (Q about 300), so the match is within
1e-4 rather than exact.

The OTAs' closed-loop lag is not in Rz. The loop model fits OTA2's lag at 266 to 409 MHz over the
corners, and the realised NTF near fs/4 reads 5.99 dB at tt in the transistor run, against 5.87 dB
for the ideal loop at the same case. Scaling Rz by 0.7 to 1.15 in the model moved the SNDR by no
more than its scatter, so Rz stays at its design value (see the design failures).

## Trimming the RC product

Both integrating capacitors are a fixed MIM part plus a 4-bit binary array of MIM units, switched
at the virtual-ground side, so C = Cnom·(16 + trim)/22 with code 6 nominal. The code is a
static input and must be found once per chip at room temperature. The replica resistor (one unit
of Rin) and the replica MIM unit (one LSB unit of the C1 array) sit on their own test pins for
this purpose.

To trim a part, measure at 27 C the replica's resistance R between rtest_a and rtest_b (a DC
measurement, for example 1 V across it) and its capacitance C between ctest_a and ctest_b (an AC
measurement, for example at 1 MHz). With the tt values R0 = 4999.18 Ohm and C0 = 182.0 fF, the
ratio is r = R·C/(R0·C0), and the code is round(22/r - 16). The result must lie
between 1 and 14. An end code means that the part is outside the range that the array can
correct. Every bench that runs the loop filter performs exactly this search on its own replica at
27 C and the corner's process, and then holds the code at the corner's temperature, so the
resistor's drift after a static trim is included in every figure. The corners land on codes 1
(ss_cold), 6 (tt) and 13 (ff_hot).

## Running it

On a fresh machine two commands do the work:

    make modulator    # set-up, layouts and the whole modulator at tt: function, ntf and power benches
    make test         # the measurement code's tests

`make decimator` runs the decimator's bench and reset test (under a minute), and `make flow` runs
its stock OpenROAD flow (about 11 minutes on two threads) and redraws doc/decimator_layout.png.

`make modulator MODE=3` runs the third-order mode (signoff/kemdelta3.toml) the same way. Every
target that simulates a drawn cell first makes the virtual environment in build/venv (`make deps`)
and the drawn cells' layouts from layout/*.tcl into build/gds (`make layout`), so it runs from a
fresh clone. MODE=3 applies to every target that runs the configuration, with its results under
build/sim/mode3.

Each bench can be run alone at one corner, for example `make eld CORNER=ss_cold`. `make signoff`
runs every configuration at every corner, as CI does (`bash .ci/run`). The longer runs are make
targets outside CI, and their results are recorded in the datasheet. Each time below is the wall
time of one recorded run on 8 cores shared with other runs.

| target | what it runs | time | run |
|---|---|---|---|
| `make model` | the loop model bench at the three corners, with its block runs | 12 minutes | 2026-12-24 |
| `make amplitude` | model SNDR from -80 to 0 dBFS at the three corners | 28 minutes | 2026-12-25 |
| `make long` | 262,144-cycle model records of the tone grid at the three corners | 8 minutes | 2026-12-24 |
| `make jitter` | model SNDR against rms clock jitter at tt | 17 minutes | 2026-12-25 |
| `make input_cm` | transistor NTF and stability benches at input common modes of 0.6 to 1.2 V | 18 minutes | 2026-12-24 |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | 10 minutes | 2026-12-23 |
| `make spectrum` | two 8192-cycle transistor spectra at tt, tones in bins 41 and 23 | about 250 minutes, beside two CI runs | 2026-12-25 |
| `make pins CORNER=tt` | the pins' electrical data at one corner | 6 minutes | 2026-12-24 |
| `make plots` | the datasheet's curves, from the runs above | seconds | |

The times are the second-order mode's. In the third-order mode, `make amplitude` took 23 minutes
and `make long`, `make jitter` and `make crossings` ran too, all on 2026-12-24, with their results
in the datasheet. `make spectrum MODE=3` is reported there with the circuit it ran on.

`make pictures` redraws the layout pictures in doc/ with KLayout's Python ($PYTHON_EXE).

## The loop model

kemdelta/model.py is the loop as a linear state-space system between events: the two integrators
with Rz in series with C2, the resonator's feedback from y to the first summing node, each OTA's
finite gain as a leak and its closed-loop lag as one pole,
driven by the input and the two DACs. Between clock and DAC edges the inputs are constant or a
sine, so the state moves exactly in the eigenbasis of the state matrix. At each clock edge the
comparator samples y against its threshold, which depends on the last decision, and each DAC
switches after the delay that its own path shows for that direction and for abs(y). The model
bench (kemdelta/modelbench.py, bench model in the sign-off configuration) runs the blocks at the
corner first through signoff's header and netlist: the delay-law bench on the extracted path, the
loop filter's ac and pulse responses from each DAC to y (to which the filter is fitted, within
0.1 % at the sampling instants), the noise bench, the comparator's offset bench and its own
256-cycle transistor NTF run. It prints every parameter that it uses, then the SNDR of the worst
tone of a fixed grid of 308 tones (every odd bin from 27 to 641 of a 65,536-cycle record, 20.6 to
489 kHz, phases from the golden-ratio sequence), which the sndr row judges, with the mean and its
standard error and the mean below 250 kHz beside it, the same for the ideal loop, and the NTF
against the transistor run. All tones run as one
NumPy array through a single time loop. At one corner the block runs take about 9 minutes of CPU
and the model about 2 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, as SPICE subcircuits: ota1, ota2, bias, loop_filter, trim_replica, comparator, sr_latch, retime, dac_driver, dac_switch, dac_resistor, modulator |
| layout/ | one Magic Tcl script for each drawn cell, the drawing procedures that the latch and driver share, and the picture scripts with the KLayout view that the decimator's picture shares |
| benches/ | ngspice testbenches, one for each figure (the third-order mode's end in 3), shared fragments in benches/include, and the crossing corners (crossings.toml, crossings3.toml) for make crossings |
| kemdelta/ | Python measurement code (spectra, SNDR, realised NTF, waveform reader, bench post-processing), the loop coefficient equations that size Rz and Rd2, the loop model, its parameter fits and bench, and the datasheet's plots |
| tests/ | tests of the measurement code, the inputs they write in tests/cases, and the planted faults in tests/faults |
| rtl/ | the decimation filter, one SystemVerilog module a file; fir_coefficients.sv is generated by `python3 -m kemdelta.decimator coefficients` |
| tb/ | the decimator's self-checking Icarus bench and its reset test |
| flow/ | the decimator's stock OpenROAD flow settings, the script that runs it and reports its figures, and its layout picture script |
| signoff/ | each mode's sign-off configuration with the locked limits, the decimator's, one configuration for each drawn cell, and the pending list |
| doc/ | datasheet and its curves, design review table, design failures, layout notes and pictures, input common-mode sweep |
