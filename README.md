# kemdelta

kemdelta is a second-order, single-bit, continuous-time delta-sigma modulator on SKY130's 1.8 V
devices. It digitises a 500 kHz band at a 50 MHz clock (OSR 50) for the wideband piezoelectric
readout channel of a sensor chip. The channel's charge amplifier drives the two input resistors
directly, so the converter presents a resistive input with implicit anti-aliasing and needs no
filter in front of it.

The loop filter is a chain of two active-RC integrators in feedback form, each built on a fully
differential two-stage Miller OTA with resistive-sensing common-mode feedback. A StrongARM
comparator and an SR latch quantise the second integrator's output on the rising clock edge, and
two NRZ resistive DACs feed the bit back to both summing nodes. The clock-to-DAC delay is
compensated by a resistor Rz in series with the second integrating capacitor. The DAC2 current
then also reaches the comparator through Rz as a direct path, and the noise transfer function stays
(1 - z^-1)^2 with the excess loop delay included.

```
 inp/inn ─Rin─┬─────────┐              ┌─R21─┬────────────┐
              │  ┌─C1─┐ │              │     │ ┌─C2──Rz─┐ │
              └──┤OTA1├─┴── x1 ────────┘  ┌──┴─┤  OTA2  ├─┴── y ──► StrongARM ──► SR latch ──┬──► dout
   DAC1 ─Rd1─────┘    └─────────────────  │    └────────┘             ▲ clk                 │
   DAC2 ─Rd2──────────────────────────────┘                                                 │
        ▲ switches on vrefp/vrefn ◄── drivers ◄──────────────────────────────────────────────┘
   bias: beta multiplier with start-up ─► OTA1, OTA2     vcm = (vrefp + vrefn)/2 by divider
```

## Results

The comparator, SR latch, DAC driver, DAC switches and DAC resistors are drawn (doc/layout.md),
and every bench that contains them simulates their extracted netlists: eld, ntf, function and
power, and noise, stability and offset, where the comparator loads y. The OTAs, the bias, the
trimmed loop filter and the wires between cells are schematics with estimated loads. The figures
below come from `signoff run signoff/kemdelta.toml` on 2026-12-23 on this commit's circuits, at tt,
ss_cold (ss, 1.71 V, -40 C, RC high) and ff_hot (ff, 1.89 V, 85 C, RC low), with offset from the
30-sample mismatch run at tt. The loop model is not built, so no figure is from a model. Power
is a row at tt only, and its other corners, from a `signoff sim` run of the same day, are shown
in parentheses.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| input-referred noise, 1 kHz to 500 kHz (uVrms, a .noise estimate) | at most 100 | 31.5 | 29.7 | 32.3 | noise |
| excess loop delay at 10 mV, extracted path (ns) | at most 3 (stretch 2) | 0.927 | 1.047 | 0.833 | eld |
| OTA1 phase margin in the loop (deg) | at least 55 | 69.4 | 75.2 | 60.9 | stability |
| OTA2 phase margin in the loop (deg) | at least 45 | 61.4 | 69.2 | 52.0 | stability |
| CMFB1 phase margin (deg) | at least 45 | 62.9 | 68.5 | 55.0 | stability |
| CMFB2 phase margin (deg) | at least 45 | 57.6 | 64.5 | 49.4 | stability |
| bias start-up after the ramp (us) | at most 5 | 0 | 0 | 0 | startup |
| input-referred offset sigma, 30 samples (mV) | at most 5 | 3.61 | | | offset |
| power, supply and references (mW) | at most 12 at tt | 6.11 | (3.85) | (9.27) | power |
| signal gain at -3 dBFS, 1024 bits (dB) | -0.3 to 0.3 at tt | 0.038 | | | function |
| realised NTF near fs/4, 256 cycles (dB) | 4 to 8 | 6.34 | 6.60 | 6.15 | ntf |
| SNDR at -3 dBFS on the loop model (dB) | at least 66 (stretch 72) | not built | not built | not built | model |
| model NTF against transistors near fs/4 (dB) | at most 2 | not built | not built | not built | model |

The bias current is already within 5 % of its full-supply value when each ramp ends (it enters
the band 0.90 us into the 1 us ramp and 907 us into the 1 ms ramp at tt), so the start-up figure is
0 us. The offset sigma rose from 3.26 mV when the extracted comparator became y's load, which
changed the fixed-seed draws. The drawn cells' own rows are in doc/layout.md. Other figures that
the benches print:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| trim code (residual at 27 C, %) | 6 (0.00) | 1 (-0.77) | 13 (-1.11) | every loop bench |
| OTA1 / OTA2 loop unity-gain frequency (MHz) | 707 / 712 | 534 / 577 | 893 / 834 | stability |
| comparator regeneration tau_r (ps) | 21.3 | 30.2 | 17.7 | eld |
| loop delay at 0.1 mV / 300 mV (ns) | 1.022 / 0.862 | 1.185 / 0.967 | 0.914 / 0.774 | eld |
| comparator / latch / driver / switch and resistor delay (ns) | 0.374 / 0.180 / 0.229 / 0.145 | 0.423 / 0.200 / 0.253 / 0.171 | 0.344 / 0.163 / 0.209 / 0.119 | eld |
| DAC switch on resistance (Ohm) | 114 | 114 | 119 | eld |
| largest switch-gate disturbance in a held decision (mV) | 0.19 | 0.16 | 0.35 | eld |

The comparator's tau_r misses the plan's 25 ps budget at ss_cold on the extracted path. It stands
on the pending list until the loop model shows what the decision-time spread costs.

## Long transistor spectrum

`make spectrum` was run once at tt on 2026-12-23, on the schematic path before any cell was drawn
and with Rz at 306 Ohm: 8192 bits after 64 settling cycles, with a
-3 dBFS tone at bin 41 (250.2 kHz). It gave an SNDR of 69.0 dB in the 500 kHz band, in about
50 minutes of CPU. Devices are silent in ngspice's transient, so this figure holds quantisation
noise and distortion only (the noise bench's 31.5 uVrms would limit the SNR to 84 dB). The ideal
error-feedback loop of the tests gives 66.3 dB at the same tone, so one record at one tone says
little about the 66 dB row, which is judged on the loop model at several tones once the model is
built.

It was run again at tt the same day on the extracted comparator-to-DAC path with Rz at 377 Ohm,
with the same case, and gave 67.0 dB in 33 minutes. The 2 dB between the two records is not
explained yet. The path's longer and more input-dependent delay (1.022 ns at 0.1 mV against
0.862 ns at 300 mV, where the schematic path gave 0.824 and 0.702 ns) is one candidate, and the
loop model is the place to separate it from the choice of tone.

## Continuous integration

`bash .ci/run` installs NumPy and pytest, prints the pending list, runs the tests, builds the
layouts and then runs `signoff run` on every configuration in signoff/: the modulator's and one
for each drawn cell. Its last full run on a clean clone with an empty HOME took 6.5 minutes on
8 cores (2026-12-23). The five cell configurations ended in SIGNOFF PASS, and the modulator's in
SIGNOFF OPEN: every transistor row passed and both planted faults were caught, and the two rows
of the loop model (sndr and ntf_match) are open on the pending list because the model is not
built yet.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, 1 V peak differential full scale, common mode 0.9 V; resistive (Rin = 20 kOhm to a virtual ground) |
| clk | in | 50 MHz, 50 % duty; the comparator decides on the rising edge |
| vrefp, vrefn | in | DAC reference, 1.4 V and 0.4 V; their midpoint is the OTAs' common-mode reference |
| trim3..trim0 | in | RC trim code, static, 0 to 15, 6 nominal (trim0 is the LSB) |
| rtest_a, rtest_b | analog | test pins of the replica resistor |
| ctest_a, ctest_b | analog | test pins of the replica MIM capacitor |
| dout | out | bitstream, 1 when the DAC subtracts +full scale; valid from the loop delay after a rising edge to the next rising edge, so sample it on the falling edge |
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |

## Loop coefficients

The circuit realises g·L(s), with g = 0.10 comparator volts per DAC unit and
L(s) = k2/(sT)^2 + k1/(sT) + k0. With the excess loop delay a fraction tau of the clock period T,
the NTF is exactly (1 - z^-1)^2 for k2 = 1, k1 = 1.5 + tau and k0 = tau·(1.5 + tau/2). The
elements are Rin = Rd1 = 20 kOhm, C1 = 4.0 pF, R21 = 20 kOhm, C2 = 2.5 pF, Rd2 = 53.4 kOhm, and
Rz = g·k0·Rd2. The eld bench measures 0.927 ns from the clock edge to the DAC current at tt on the
extracted comparator-to-DAC path (run of 2026-12-23, tau = 0.046), which gives Rz = 377 Ohm
(kemdelta/loop.py holds the equations, so
`python3 -c "from kemdelta import loop; print(loop.rz_and_rd2(0.927/20))"` gives both values).
Rd2 moves by less than 0.1 % with tau and stays at its drawn value. Rz is four res_high_po units
of 1.51 kOhm in parallel. The OTAs' closed-loop lag is not in Rz and shows in the realised NTF
near fs/4, 6.34 dB at tt against 6.0 dB for the ideal loop. The extracted path with the
schematic's Rz of 306 Ohm gave 6.77 dB there.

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

The project needs ngspice, Magic, the sky130A PDK under $PDK_ROOT, Python 3 with NumPy, and
`signoff`, the sign-off command installed on this machine. signoff's last line is the verdict, and
only SIGNOFF PASS means signed off (SIGNOFF OPEN means that everything that failed is on the
pending list).

On a fresh machine three commands do the work:

    make layout       # the five drawn cells, from layout/*.tcl into build/gds
    make modulator    # the whole modulator at tt: function, ntf and power benches, printing their figures
    make test         # the measurement code's tests

Each bench can be run alone at one corner, for example `make eld CORNER=ss_cold`. `make signoff`
runs every configuration at every corner, as CI does (`bash .ci/run`). `make spectrum` runs an
8192-cycle transistor spectrum at tt (outside CI, about 50 minutes) and prints its SNDR.
`make pictures` redraws the layout pictures in doc/ with KLayout's Python ($PYTHON_EXE).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, as SPICE subcircuits: ota1, ota2, bias, loop_filter, trim_replica, comparator, sr_latch, dac_driver, dac_switch, dac_resistor, modulator |
| layout/ | one Magic Tcl script for each drawn cell, the drawing procedures that the latch and driver share, and the picture script |
| benches/ | ngspice testbenches, one for each figure, shared fragments in benches/include, and the crossing corners (crossings.toml) for make crossings |
| kemdelta/ | Python measurement code (spectra, SNDR, realised NTF, waveform reader, bench post-processing) and the loop coefficient equations that size Rz |
| tests/ | tests of the measurement code, the inputs they write in tests/cases, and the planted faults in tests/faults |
| signoff/ | the modulator's sign-off configuration with the locked limits, one configuration for each drawn cell, and the pending list |
| doc/ | design review table, design failures, layout notes and pictures |
