# Design failures

Each entry is a failure met while designing kemdelta, with its cause and the fix.

## Trim search ended on code 0 at the slow corner
The trim search measures the replica at 27 C, so that one static code serves the whole
temperature range. With C = Cnom·(0.76 + 0.04·trim), the slow corner's replica read RC 1.286 times
nominal at 27 C, which needs 0.778 of nominal C and rounds to the end code 0. The old search at
the corner's own temperature had hidden this, because at -40 C the same corner reads only 1.251.
The range is now C = Cnom·(16 + trim)/22 with code 6 nominal. The corners land on codes 1
(ss_cold), 6 (tt) and 13 (ff_hot), with a residual of at most 2.3 % at 27 C.

## Bench vectors missing in the trim search
A .save card in the modulator benches kept only the vectors that the post script reads, so the
trim search's operating point had no replica current and the search failed. The benches now save
their vectors with a save command after the search.

## Balancing search landed tens of millivolts off
The bisection that balances the input DC against the held DACs kept its state in string
variables, which hold six digits, so the last steps of 95 nV were lost and y landed 42 to 72 mV
from balance. The search state now lives in ngspice's const plot as vectors, and two
false-position steps finish the search.

## CMFB loop could not be broken at the OTA pins
The common-mode sense resistors sit inside the OTA, so no break at its ports opens the CMFB loop
alone. Each OTA is now written as an amplifier half and a CMFB half in its own file, and the
stability bench breaks the net between them in place, with the same subcircuits.

## Loop unity-gain frequency 308 MHz at ss_cold
With 0.59 pF Miller capacitors the first cut met its GBW at tt only, since the bias current drops
by a third at ss_cold while the capacitors grow. The Miller capacitors are now 0.32 pF (OTA1) and
0.27 pF (OTA2), which gives 537 MHz at ss_cold (stability bench).

## OTA1 gain 48 dB
The short second-stage devices had an output conductance close to that of the 20 kOhm R21 load.
Longer second-stage devices (80/0.3 and 200/1), a 70/0.6 input pair and 150 kOhm sense
resistors raised the gain to 63 dB at tt.

## CMFB margins of 29 and 32 degrees at ff_hot
Making the first-stage loads 1 um long lowered the pole of OTA1's cmfb net, and giving OTA2 the
same long devices as OTA1 cost its differential margin. OTA1's cmfb-driven loads went back to
0.5 um, with a fixed share of the load on pbias and an 80 uA CMFB tail, and OTA2 kept a short input
pair and a 0.2 um second stage.

## Comparator memory
The SR latch loaded sb and rb differently depending on its state, which gave the comparator about
1.7 mV of memory in favour of a toggle. The 0.1 mV delay, and with it tau_r, read better than the
truth (8.5 ps at tt against 15 ps). Two-inverter buffers inside the comparator now isolate sb and
rb from the latch.

## Regeneration time constant 36 ps at ss_cold
The first comparator missed its 25 ps budget at ss_cold. lvt NMOS in the latch, a wider tail and
input pair, a stronger clock buffer and NAND gates skewed for the decision edge bring it to 20 ps
(eld bench, ss_cold).

## DAC switch on resistance 182 Ohm at ss, 85 C
An 8 um NMOS in the DAC switch came close to 1 % of Rd1 at the hot slow crossing. The NMOS is now
10 um and the PMOS 48 um, which gives at most 145 Ohm.

## Model bins missing for some finger splits
The kit's models stop with a fatal error for some finger splits (nfet_01v8 w=6 nf=2 at ff_hot,
w=6 nf=3 at tt, nfet_01v8_lvt w=4 nf=2 at ff_hot). Every split in the design was run at every
corner and temperature.

## DAC start-up imbalance in the eld bench
The operating point of the open loop left the virtual grounds at 1.15 V, and they took about
40 ns to recover, so the first decisions of the eld bench were timed on an unsettled loop filter.
The bench now starts q and qb at vdd/2 and the four virtual grounds at the common mode with .ic,
and its first clock cycle is 10 ns long so that x1 swings evenly about its start.

## DAC switch drop under the solver's tolerance
The few millivolts across a DAC switch were below ngspice's default relative tolerance, so its on
resistance and the DAC current's half-value time were not resolved. The eld bench runs with
reltol=1e-4, which also holds tau_r to about 1 ps against finer time steps.

## Start-up bench stopped instead of reporting a dead bias
The startup bench ended with an error when the bias current never reached its band, so a bias
that never starts read as a crashed run rather than a missed start-up time. It now reports the
time that the run lasts after the ramp (20 us) as the settling time, a lower bound, and says so.
With the start-up injector left out, the bias still starts by itself at tt and ff_hot (0.44 us
after the 1 us ramp at tt), from subthreshold loop gain and leakage, but it stays at zero current
for the whole 20 us at ss_cold, which is what the planted fault shows.

## Rd1 p/n matching 0.34 % against 0.3 %
The offset budget leaves 0.5 mV to resistor mismatch. At an input common mode of 0.6 V the
first virtual grounds sit 0.15 V from the DAC's mean level, so 1 % of Rd1 p/n mismatch gives
1.5 mV of input offset and Rd1 must match to 0.3 %. Four 1.41 x 20.5 um units per half gave
0.327 % on the schematic and 0.339 % on the first layout (30 samples). The sigma is set by the
unit area alone. Two parallel strings of eight units per half (four times the area) would give
about 0.17 %, but the extra poly capacitance delays the DAC1 current by 95 ps at tt (eld bench,
schematic), so the unit stays. The second layout, with the same devices in another order, reads
0.233 % over the row's 30 fixed-seed samples and passes, but a 200-sample run of the same bench
gives 0.302 %, so the true sigma sits at the limit. The input common-mode range of the datasheet
decides how much of this matters. At 0.9 V the first virtual grounds sit at the DAC's mean level
and Rd1's mismatch gives no offset.

## DAC current delay doubled by the resistor layout
The first DAC resistor layout interleaved the halves unit by unit (p n p n) and linked each half
with metal2 tracks over the other half's pads. The p and n halves move in opposite directions on
every edge, so the 1.1 to 1.3 fF between their internal nodes counted twice, and the DAC2 current
reached half value 159 ps after a step instead of the schematic's 60 ps. That added 0.1 ns to the
loop delay. The halves are now interleaved in pairs (p p n n p p n n between the dummies), each
pair in its own guard ring, so a grounded ring line stands wherever the halves meet. Short links
are li1 bridges inside a pair and the pads carry no metal. The step now takes 50 ps (Rd1) and
86 ps (Rd2). With every coupling removed the extracted ground capacitance alone gives 84 ps for
Rd2, because the extractor counts the pad poly that the kit model already holds in its end
capacitors.

## Regeneration time constant 32 ps at ss_cold after layout
The first comparator layout was a long column with the latch rows apart from the input quad, and
extraction put 9.5 fF of wiring on each latch node and 11.7 fF on each drain node. tau_r rose
from 20 ps (schematic) to 32.0 ps at ss_cold, and the comparator stage of the loop delay grew by
77 ps at tt. The second layout keeps the latch pair next to the quad's drains with the
cross-coupling local, which brings the latch nodes to 7.3 fF and the drain nodes to 8.8 fF, and
tau_r to 30.2 ps at ss_cold and 21.3 ps at tt (eld bench, extracted path). This still misses the
plan's 25 ps budget at ss_cold. Part of the figure is offset, not regeneration. The eld bench
takes the worse of the +0.1 mV and -0.1 mV decisions, so the layout's 0.06 mV of nominal offset
leaves one sign with a smaller input. With the extracted left and right capacitances forced
equal in a copy of the ss_cold deck, the same layout reads 25.5 ps. About 2.9 fF of each latch
node's 7.3 fF lies inside the generated devices, so wiring alone cannot bring it much lower. The budget exists for the SNDR that the decision-time spread costs,
which the loop model will measure. If the model loses more than 0.3 dB to it, the fallback is the
plan's retiming flip-flop on a delayed clock. The item stays on the pending list until then.

## Layout rule errors met while drawing
The DAC switch's first tap contacts had 0.03 um of metal1 beyond the contact on every side, where
the rules ask 0.06 um in one direction (met1.5). The metal1 around each contact now reaches
0.06 um past it in one direction.
The comparator's second layout left 0.13 um between a latch-node hop and the drain trunk at the
axis (met2.2), because the via's metal2 pad is 0.28 um wide on a 0.26 um trunk. The hop moved
0.01 um toward the axis, which still keeps 0.3 um of metal3 spacing to the line on the axis.

## NTF near fs/4 at 6.77 dB on the extracted path
The extracted path's loop delay at tt rose from 0.755 to 0.927 ns, and with the schematic's Rz of
306 Ohm the realised NTF near fs/4 read 6.77 dB at tt (ntf bench). Rz is now sized for the
extracted delay, 377 Ohm, which brings it back to 6.34 dB.

## SNDR below 66 dB on the loop model, attempt 1: NTF with a double pole
The first run of the loop model bench at the three corners, with the plan's NTF (1 - z^-1)^2 and
the extracted comparator-to-DAC path, gave a mean SNDR over the eight fixed tones of 64.58 dB at
tt, 62.87 dB at ss_cold and 65.48 dB at ff_hot (model bench, `signoff sim` at each corner). The
ideal loop with the same tones and phases gives 64.64 dB, so the row fails before any circuit
loss, and ss_cold lost a further 1.77 dB against the 0.5 dB sndr_loss row. A sweep of the ideal
loop over sixteen other tones shows that the single-bit loop at -3 dBFS does better with a less
aggressive NTF: (1 - z^-1)^2 / (1 - p z^-1)^2 gives 65.1 dB for p = 0 and 66.25 to 66.3 dB for
p = 0.1 to 0.15, whose out-of-band gain is 3.3 to 3.0 instead of 4.

The quantiser has no gain of its own, so the pole is realised by keeping a1 a21 and letting the
comparator gain rise to 0.10/(1 - p)^2. For p = 0.15 only Rd2 changes, from 53.4 to 43.2 kOhm
(res_high_po_0p69 units of 21.81 um), and Rz stays at 376 Ohm for the 0.927 ns delay. The ntf
bench's estimator takes the new comparator gain, 0.1384 V per DAC unit. `signoff run
signoff/kemdelta.toml` then gave 66.41, 65.45 and 66.56 dB, and an SNDR loss of -0.33, 0.63 and
-0.48 dB against the new ideal loop (66.08 dB), so ss_cold still missed both rows.

The model runs with the delay law replaced by a constant delay show where ss_cold loses. There the
comparator's decision time grows by about 26 ps per e-fold of falling input, and with a constant
delay the same corner gives 66.2 dB. At tt and ff_hot the input-dependent edge helps the mean
(66.5 against 66.0 dB at tt) but costs the low tones, whose harmonics fall in the band. Neither
Rd2 (0.8 to 1.2 times) nor Rz (0.25 to 2 times) lifts ss_cold above 65.6 dB in the model.

## SNDR below 66 dB on the loop model, attempt 2: decision retimed on a delayed clock
The plan's fallback for a comparator whose decision time costs the model more than 0.3 dB is a
retiming stage on a delayed clock. The retime cell is a four-inverter delay chain (about 1.1 ns at
tt) gating a NAND latch that is transparent while the delayed clock is high. The comparator decides
well before the delayed edge, so the DAC edge follows the delayed clock and not the decision time,
and a very late decision still passes, only later. On the extracted path the eld bench gives 1.681,
1.862 and 1.519 ns at tt, ss_cold and ff_hot, the same within 2 ps from 0.1 mV to 300 mV. Rz was
re-sized for 1.681 ns to 688 Ohm (four 2.75 kOhm units), and Rd2 moves by 0.1 %, so it stays.
`signoff run signoff/kemdelta.toml` then gave a model SNDR of 65.89, 66.24 and 66.03 dB and an
SNDR loss of 0.09, -0.25 and -0.05 dB. The loss row holds at every corner and sndr missed at tt
by 0.11 dB, less than the scatter of the eight-tone mean.

## OTA2 phase margin 44.2 degrees at ff_hot after Rz grew
The same run failed ota2_pm at ff_hot, 44.2 degrees against 45 (52.0 with Rz at 377 Ohm). Rz sits
between OTA2's output and C2, so with OTA2's input capacitance on vg2 it adds a pole to the
feedback factor near 1.5 GHz, and the larger Rz moved that pole down towards the loop's unity-gain
frequency. The Miller capacitors went from 0.27 to 0.32 pF, which gives 49.0 degrees at ff_hot and
47.3 degrees at the worst crossing, ss_hot_rclow (stability bench at the crossings). The lag of
OTA2 that the model fits drops from 356 to 317 MHz at tt, and the model SNDR is then 66.14, 66.13
and 66.10 dB, with a loss of -0.16, -0.15 and -0.11 dB (model bench, `signoff sim` at the three
corners). The sndr row is met at every corner, with 0.1 dB to spare.

## Loop filter fit settled on a lag the pulses cannot see
After the OTA2 change the least-squares fit of the loop filter ended at tt and ff_hot with OTA1's
lag at 0.001 per period and both leaks at their starting values, 89 % away from the transistor
pulses, and the model stopped on a degenerate state matrix. The fit now starts from four pairs of
lags within bounds and keeps the best, and a fit more than 1 % from the pulses at a sampling
instant is refused. All three corners now fit within 0.1 %.

## SNDR margin, attempt 3: Rz against the realised loop
OTA2's closed-loop lag (266 to 409 MHz) sits in the direct path, so the realised loop differs from
the design equations, and the realised NTF near fs/4 reads 6.07 dB at tt against 5.8 dB for the
design. Rz was scaled from 0.7 to 1.15 times in model runs outside the benches, at each corner with the
loop filter fitted in the run before the OTA2 change and an independent set of sixteen tones. Every setting gave 65.90 to 66.23 dB with a
standard error of 0.35 dB, so no Rz beats the design value by more than the scatter, and Rz was
left as the design equations give it. The single-bit second-order loop at -3 dBFS sits at its
ceiling here: the ideal loop gives 65.98 dB on the row's tones and 66.35 dB on the sixteen.

## Transistor spectrum 2.6 dB under the model
On the final circuit `make spectrum` gave 64.33 dB at tt (bin 41 of 8192, -3 dBFS, 2026-12-23),
where the model bench at the same case gives 66.96 dB mean over 32 noise seeds (0.86 dB rms,
lowest 64.96 dB). On the circuit before the NTF pole and the retiming latch the same comparison
stood the other way: the transistor record gave 67.0 dB against a model mean of 65.75 dB (1.62 dB
rms, model runs outside the benches), inside the model's spread. The realised NTF, y's rms and
the low harmonics agree within 1 % or 0.05 dB. The difference is a flat floor near -95 dBFS per
bin below about 100 kHz in the transistor record, where the model's floor keeps falling, so an
unshaped error at the input is missing from the model. The DAC's rising and falling edges differ in
shape beyond their half-value times, which the model does not hold, and is the first candidate. Not
fixed: it stays on the pending list.

The flat floor was the solver's timing error on the DAC edges at reltol 1e-3 (see "Simulator
timing error on the DAC edges at the default tolerance"). At reltol 1e-4 the records gave 65.37 dB
at bin 41 and 64.77 dB at bin 23 (`make spectrum`, 2026-12-24), against noiseless model spreads
of 67.38 dB mean, 65.81 lowest, and 63.35 dB mean, 61.13 lowest. The floors below 100 kHz now
lie 1.8 and 3.2 dB above the model's. Bin 41 is still 0.44 dB under the model's lowest seed, and
the remaining floor difference has no cause found yet, so the item stays pending.

## Realised NTF at 3.46 dB after the NTF pole
With the double pole the ntf row read 3.46 dB at tt, under its 4 dB floor. The estimator
E = V - Y/g still took the old comparator gain of 0.10 V per DAC unit, while the loop with the pole
gives y 0.1384 V per unit, so E was wrongly scaled. The ntf bench and the model bench now take
g = 0.10/(1 - 0.15)^2 = 0.1384, and the row reads 5.99, 6.47 and 5.76 dB.

## Retiming delay 1.36 ns at tt after extraction
The retiming latch's delay chain, with long-channel middle inverters of l = 1.2 um, gave the delayed
clock 1.03 ns at tt on the schematic. Extraction added about 4 fF to each chain node and pushed it
to 1.36 ns. The middle inverters were shortened to l = 1.0 um, which gives 1.10 ns extracted.

## Long model records at a quarter of the tones' frequencies
The first `make long` run placed the eight tone bins of the 65,536-cycle set into the
262,144-cycle record unchanged, so every tone sat at a quarter of its frequency. The bench now
scales each bin by four and makes it odd, so the long records hold the same tones, and the run was
repeated.

## Simulator timing error on the DAC edges at the default tolerance
The whole-modulator benches ran at ngspice's default reltol of 1e-3 with a 0.2 ns maximum step.
There the solver places each DAC edge with a random error. In the 1024-cycle function record at
tt, each DAC's zero crossing was timed from its clock edge and fitted against log abs(y) for each
direction, and the residual was 3.3 ps rms on rising edges and 11 ps on falling ones. That error
enters at the input unshaped, as a flat in-band floor near -100 dBFS per bin, which is the shape
of the floor that the 8192-cycle record at 1e-3 showed (see "Transistor spectrum 2.6 dB under
the model"). The benches' tolerance is now chosen by a convergence check: a bench's figure must
move by less than a tenth of its margin when reltol is tightened once more. Each bench was run at
tt with reltol 1e-3, 1e-4 and 1e-5 through a configuration that set only the [spice] options
(2026-12-24; the edge timing came from a scratch script over the function record's DAC nodes).

| bench, figure (margin) | 1e-3 | 1e-4 | 1e-5 | chosen |
|---|---|---|---|---|
| function, gain_db (0.259 dB) | 0.0406 | 0.0408 | 0.0416 | 1e-3 |
| ntf, transistor_db (1.9 dB) | 5.993 | 6.089 | 6.098 | 1e-4 |
| power, total_mw (5.86 mW) | 6.1393 | 6.1387 | not run | 1e-3 |
| DAC edge residual, rising / falling (ps rms) | 3.3 / 11.0 | 0.21 / 0.30 | 0.027 / 0.024 | 1e-4 for spectrum |
| mean DAC delay, rising / falling (ns) | 1.6047 / 1.6008 | 1.5964 / 1.5957 | 1.5959 / 1.5947 | |

The gain and the power do not see the edge error, so both stay at 1e-3, which keeps the
1024-cycle function bench, the longest in CI, at its old run time. The ntf figure moved by
0.096 dB from 1e-3 to 1e-4, half its allowance, and by 0.009 dB from 1e-4 to 1e-5, so it runs at
1e-4 for 1.7 times the run time. The spectrum has no limit of its own, so its figure is the edge
error. At 1e-4 the residual of 0.3 ps rms adds noise about 1.7e-4 of the quantisation noise
(11.7 ps of white jitter costs 1 dB in the model), under 0.001 dB of SNDR, and puts the edge
floor near -128 dBFS per bin, far under the loop's own floor below 100 kHz. Tightening to 1e-5
would move the SNDR by less than a tenth of the model's seed spread, so the spectrum decks run at
1e-4. Each deck sets its reltol in an .option card after the testbench include.

The ntf figures of that table came from the old mean of per-bin ratios, which one bin where E
nearly vanishes could throw (design review, Q7). With the least-squares estimator that replaced
it, the check was run again at 1e-3 against the 1e-4 figures of CI's run of e455f5a, at every
corner of both modes (`signoff sim ... ntf --corner tt,ss_cold,ff_hot`, 2026-12-24):

| mode, corner | 1e-4 | 1e-3 |
|---|---|---|
| second order, tt / ss_cold / ff_hot (dB) | 6.006 / 6.491 / 5.732 | 6.005 / 6.486 / 5.749 |
| third order, tt / ss_cold / ff_hot (dB) | 3.497 / 3.677 / 3.357 | 3.497 / 3.682 / 3.359 |

The largest move is 0.017 dB, a tenth of the allowance, so the ntf decks (the ntf bench and the
model bench's transistor run) now run at 1e-3, in 0.55 of the time. The 0.096 dB of the old
estimator was its sensitivity to the record, not the solver's error on the NTF.

## Rd1 p/n matching 0.420 % in dac_resistor3
The first dac_resistor3 drew Rd1 from dac_resistor's unit, four res_high_po_1p41 units of
l = 20.5 um a half, and its rd1_mismatch row read 0.420 % against 0.3 % over 30 samples. The kit's
mismatch model gives 0.307 % for that unit area, and a 300-sample run of the extracted cell gave
0.310 %, so the units sat on the limit by construction. The row's 30 fixed-seed samples could fall
on either side, and dac_resistor's own draws had passed at 0.233 % only by chance. Rd1 now takes
four res_high_po_2p85 units of l = 42.64 um a half (5.000 kOhm each at tt), 4.2 times the area,
which read 0.171 % over 30 samples and 0.150 % over 300 (2026-12-24). The cell grew from 1689 to
3603 um2. The wider poly puts about three times the capacitance on DAC1's path, so DAC1's current
now sets the third-order loop delay, 1.825 ns at tt and 2.043 ns at ss_cold against 1.701 and
1.883 ns before (eld bench of signoff/kemdelta3.toml).

## Third-order noise read 98 uVrms at ss_cold
The first noise run of the third-order loop filter read 47.7, 98.3 and 44.2 uVrms at tt, ss_cold
and ff_hot, against 35 to 38 uVrms from the same run's noise densities summed by hand. ngspice
sums the input-referred noise between the points of its grid, and with 20 points a decade the
gain's sharp peak at the resonator's 387 kHz fell between two points, so the sum followed the
interpolation and not the circuit. The noise bench of both modes now runs 200 points a decade.
Against 1000 points the total moves by 0.3 %, and it reads 38.4 uVrms at tt and 35.7 uVrms at
ss_cold (ngspice runs of the benches' decks, 2026-12-24). The second-order figure at tt moved
from 31.5 to 29.8 uVrms for the same reason, since its integrators' response also bends between
grid points, less sharply.

## Clamps left out did not fail the recovery row
The planted fault first chosen for the third-order mode left the clamps of the second and third
integrators out, aimed at the recovery row (at most 100 cycles, chosen from the decimator's step
response before the first run). Without clamps the loop still came back in 32, 27 and 32 cycles
at tt, ss_cold and ff_hot, against 11, 15 and 9 cycles with them (recovery bench, 2026-12-24).
The OTAs' own output limits, about 0.7 V a side, already hold the states where the loop can
recover, and the clamps only shorten the recovery threefold. The limit was left where it was
chosen. Two other slips were tried in their place: C3 instanced with C1's unit took OTA3's margin
to 41.9 degrees at ff_hot with C1's first switch size, but only to 46.7 degrees once the C1
switches were made smaller for OTA1 (see "OTA1 margin 54.4 degrees at a crossing"), so it was
dropped. The mode's planted fault is now the clamps wired to the output of their own side, as if
the capacitors did not cross, which latches the states after an overload (250 cycles, the whole
window, at tt).

## OTA1 margin 54.4 degrees at a crossing
The third-order loop filter's C1 is 6.67 pF in 303 fF units, and its trim switches were first
scaled up with the unit (3 um against 2 um for bit 0). OTA1's margin then read 56.1 degrees at
ff_hot and 54.4 degrees at the ss_hot_rclow crossing (make crossings MODE=3), under the
specification's 55. The switches' junctions sit on the virtual ground and load OTA1's output
through C1. Back at 2 um, with about 90 ps for bit 0's unit, the margin reads 58.7 degrees at
ff_hot and 57.2 degrees at ss_hot_rclow (stability bench, 2026-12-24). A 1 pF capacitor from each
virtual ground to vss, tried first to lower the feedback factor, took the margin down to 46.9
degrees at ff_hot instead, since it loads the output the same way.

## Third-order swing 0.605 V a side at ss_cold
The swing row holds the largest of x1, x2 and y at +0.5 dBFS over the grid's tones to 0.5 V a
side. The first cut (b1 = 0.15, c21 = 0.288, c32 = 0.40, from runs of the plan's eight tones)
read 0.453, 0.605 and 0.430 V at tt, ss_cold and ff_hot (model bench, 2026-12-24). The peak at
ss_cold is y on the lowest tones, 0.603 V at 20.6 kHz and 0.533 V at 54 kHz, against 0.36 to
0.43 V on the rest: at +0.5 dBFS the loop sits near the end of its stable range, and the slow
corner's longer delays bring it closer. Since the DAC resistors are drawn, the states were
scaled by the capacitors and the coupling resistors, which leaves every DAC current as it was.

| attempt | x1, x2, y against the first cut | swing at ss_cold (V) | y at ss_cold (V) |
|---|---|---|---|
| first cut | 1, 1, 1 | 0.605 | 0.605 |
| 1 | 0.95, 0.92, 0.78 | 0.5001 | 0.5001 |
| 2 | 0.92, 0.92, 0.70 | 0.472 | 0.472 |

The first rescale took y down by 0.83, not by 0.78, because the comparator's thresholds and the
delay law do not scale with y, and it missed the row by 0.1 mV. The second holds it with 28 mV
to spare (`signoff sim signoff/kemdelta3.toml model --corner ss_cold`, 2026-12-24). The
comparator now sees 0.266 V of y per DAC unit, still about twice the second-order mode's 0.138 V.

## Third-order SNDR loss 2.41 dB against a noiseless ideal loop
The third-order model bench first took its SNDR-loss row against the ideal loop without noise,
as the second-order bench does, and read 2.41 dB at tt against 0.5 dB (model bench, 2026-12-24).
The loss was the mode's own thermal noise, 38 uVrms, about 82 dB of SNR against an 81 dB
quantisation ceiling, which the plan's noise budget counts on. With the noise left out of the
fitted loop as well, the two lay within about 0.1 dB on a subset of the tones. The ideal loop of
this mode now carries the corner's input noise with the same seeds, so the row holds what the
realised circuit loses beyond the planned noise, and the noiseless ideal loop's 80.96 dB is
printed beside it.

## Decimator FIR missed 50 MHz at the slow corner
The first FIR multiplied each tap pair by its coefficient and added the product to the
accumulator in one clock. The stock flow's synthesis maps adders to ripple carries, and the
25 by 19-bit product with its 44-bit sum had about 0 ns of setup slack at ss, 1.60 V, 100 C with
the 5 % derate, even after resizing (a quick synthesis and placement estimate, 2026-12-24). The
product and the sum are now carry-save through one Wallace tree (rtl/compressor_tree.sv), the
final add is resolved in two halves over two clocks, and din is taken again on the rising edge so
that the first CIC integrator has a whole period. The routed flow then gave 5.42 ns of setup
slack at the slow corner (`make flow`, 2026-12-24).

## Decimator flow past its 25-minute time-out
The first full flow on the final RTL ran past the script's 25-minute time-out on one thread,
most of it in detailed routing, which began with about 1,500 met1 shorts. Two sites of padding
beside each cell in global placement and one in detailed placement cut pin access from 4.5 to
1.2 CPU minutes, and holding met1 back 70 % in global routing (flow/decimator/fastroute.tcl) cut
the first pass's shorts to 640 and detailed routing from 13.7 to 9.2 CPU minutes. The flow now
takes about 11 minutes on two threads (`make flow`, 2026-12-24).

## Offset balance by a DC servo did not converge
To cut the 46 operating points of each offset sample, we tried closing a DC servo from y back to
the input (a controlled source of 10 or 10^4 V/V in the held loop-filter bench) so that one
operating point would find the balance. Newton, gmin and source stepping all failed, and the
transient operating point settled on a solution with OTA1 at its rail (y at -1.46 V and
+0.86 V for the two signs), even with node sets at the balanced states. The offset benches keep
the bisection, which gives the same figures to the last digit (two samples at tt, 2026-12-24).
Its operating points were later cut by false-position steps (see "CI past its budget with the
decimator's flow").

## CI past its budget with the decimator's flow
With the decimator's flow added, `bash .ci/run` on a clean clone of 7109820 took 30.1 minutes and
196.3 CPU-minutes on 8 cores, past the 30 minutes and 180 CPU-minutes it must hold. The largest
costs were the model benches with the Rz fault's three reruns, the offset samples' operating
points (42 to 48 a sample), the recovery bench with its fault, the whole-modulator transients and
the flow's detailed routing. Five changes cut them, each checked against that run's figures with
`signoff sim` at the corners named (2026-12-24):

| change | check | saving |
|---|---|---|
| The balance search bisects only while an end of its window has y at a rail, then takes false-position steps inside y's linear range (about 150 uV of input wide at tt) until y is within 1 mV | offset sigma 3.935981 and 3.482242 mV before and after, largest move of one sample 30 nV (30 samples, both modes) | 30 and 32 operating points a sample instead of 48 and 42, 579 and 248 CPU-s for the 30 samples |
| ntf, function and power decks at a 0.5 ns maximum step instead of 0.2 ns | ntf within 0.002 dB at every corner of both modes, gain 0.0424 to 0.0428 and 0.0415 to 0.0404 dB, power 8.78732 to 8.78624 and 6.13925 to 6.13682 mW | about a fifth of each run |
| The recovery record ends 150 cycles after the overload instead of 250 | counts 12, 37 and 16 unchanged | a quarter of the bench and of its fault |
| The Rz fault is aimed at sndr_loss_tt, the same figure at tt alone | the fault reads 1.07 dB against 0.5 | two of the fault's three model benches |
| The decimator's flow at 30 % utilization with 4 and 2 sites of padding instead of 40 % with 2 and 1 | no violation, slack positive at both corners, fast-corner hold slack 0.152 ns against 0.099 | 19.2 CPU-minutes against 21.2 |

The recovery deck keeps its 0.2 ns step, since at 0.5 ns the ss_cold count moved from 37 to 14
cycles. The count follows the loop's chaotic path after the overload, so a coarser step gives
another path rather than a less accurate one. The balance search also serves the model benches'
loop-filter and noise runs, and the loop model moved within its chaos: the second-order SNDR reads
66.24, 66.15 and 66.21 dB against 66.23, 66.18 and 66.20, and the third-order swing at ss_cold
0.453 V against 0.472. The whole of `.ci/run` then took 25.9 minutes and 165.5 CPU-minutes on a
clean clone of d20a6ee (2026-12-24).

## Worst tone near 61 dB against the 66 dB SNDR row
The SNDR row holds for every -3 dBFS tone in the band, and the model bench judged it on the mean
of its 308 tones. Judged on the worst tone of that grid, the second-order loop read 61.19, 61.42
and 61.30 dB at tt, ss_cold and ff_hot (model bench, `signoff sim` at each corner, 2026-12-25),
and the ideal loop 60.98 dB. At -3 dBFS the single-bit quantiser makes a third harmonic, and for
tones from about 80 to 167 kHz it falls inside the band, where (1 - z^-1)^2 has already raised
the noise. On the worst tones the harmonics carry 72 to 75 % of the in-band error, and the noise
alone would give about 67 dB.

Four changes were tried on an ideal discrete-time loop in error-feedback form, over the same
tones and phases, before any circuit moved:

| attempt | worst tone (dB) | band mean (dB) |
|---|---|---|
| NTF poles: double real poles 0 to 0.45, complex pairs of radius 0.15 to 0.45 at 0.5 and 1 rad, DAC level at full scale | 58.9 to 61.5 | 63.9 to 66.3 |
| DAC level 1.1 to 1.41 times full scale, zeros at DC, the same poles | 58.9 to 63.8 | 61.3 to 66.2 |
| uniform dither at the comparator, 0.1 to 1 of the DAC unit, pole 0.15 | 60.8 down to 54.3 | 66.1 down to 57.3 |
| zero pair at fb/sqrt(3) with pole 0.15, DAC level 1.0 / 1.15 to 1.4 | 64.5 / 66.6 to 67.5 | 70.0 / 68.3 to 69.4 |

With the zeros at DC every case trades the mean for the worst tone, as expected of this loop.
The zero pair lowers the in-band noise by about 3.5 dB, and a DAC level somewhat above full scale
then keeps the harmonic under the floor. The design takes pole 0.15, theta = pi/(50 sqrt(3))
(289 kHz) and a DAC level of 1.25, so that Rin is five units of the trim replica's resistor against
Rd1's four. The continuous-time ideal loop with those values gives 67.14 dB on the worst tone and
69.03 dB on the mean. The zero pair comes from a 1.52 MOhm resonator from y back to the first
summing node, crossed so that it subtracts, and Rz moves from 688 to 691 Ohm. Rd2 and every drawn
cell stay as they are.

The model bench then gave 67.02, 67.55 and 67.10 dB on the worst tone, and an SNDR loss against
the new ideal loop of 0.17, 0.22 and 0.29 dB (`signoff sim` at each corner, 2026-12-25). The
planted Rz fault still fails sndr_loss_tt, with 1.78 dB. The change has costs. The input-referred
offset sigma grew from 3.48 to 4.58 mV at tt against the 5 mV row, because OTA1's offset and the
input and DAC resistors' mismatch are referred to the input through Rin/Rd1. The noise grew from
29.8 to 34.4 uVrms, a 1 V input now reads 314573 at the decimator's output, and the floor below
100 kHz rises to about -88 dBc per bin, since the NTF is no longer lowest at DC. The loop is
more sensitive to clock jitter: 1 dB of loss now comes at 6.4 ps rms (`make jitter`, 2026-12-25)
against 12.0 ps before, so the clock's jitter in the operating conditions is now 3 ps or less.

## Two tests failed on a machine with AVX-512
On this machine two tests failed at ae1a331, where they had passed on the machine of its CI run:
the digest of two stretches of the loop model, and the third-order clamp swing. The loop model
is chaotic, and NumPy chose its AVX-512 kernels here, whose last bits of rounding differ from the
AVX2 kernels, so the trajectories parted after a few hundred cycles. Pinning NumPy's vector code
to the AVX2 level (NPY_DISABLE_CPU_FEATURES and OPENBLAS_CORETYPE, set in kemdelta/__init__.py
before NumPy loads, and tests/conftest.py imports kemdelta first) made both tests pass again on this
machine, with the values that they hold from earlier runs.


## CI at 72 minutes and 379 CPU-minutes on a machine that slows under load
`bash .ci/run` on a clean clone of a1ad8a5 (2026-12-25) took 78.6 minutes and 380.1 CPU-minutes,
and kemdelta3 ended in SIGNOFF FAIL: the third-order model bench at tt passed its 60-minute
time-out after 50 minutes of block runs, so its four model rows had no value. Two 8192-cycle
transistor spectra ran beside it. The machine's eight vCPUs run a bench at about 0.6 of its lone
speed when all are busy: the third-order stability bench takes 32 CPU-s alone and 50 to 61 CPU-s
each with six copies beside it, and in CI, with about 22 runnable processes, it took 3 to 4
minutes of wall time. The third-order circuit did not change and slowed as much as the
second-order one, and the second-order model bench alone took 9.3 CPU-minutes at tt against about
11 before, so the cost is the machine's under load. Both modes' configurations now double every
time-out (patience = 2), and the run of 75bc153 passed in 72.1 minutes and 378.6 CPU-minutes,
still far past the 30 minutes and 180 CPU-minutes. A run without the spectra on this machine has
not been made, and the budget is not held on it.

## A test that could not be collected, and a figure of merit in the wrong unit
The sensitivity test's message string was split across two lines when the loop changed (db365ea),
so pytest stopped at collecting tests/test_sensitivity.py. The string is now two f-strings, and
the 204 tests pass. Reading the datasheet again, Schreier's figure of merit had been computed with
the power in milliwatts, 30 dB low (126.1 and 115.3 dB); with watts and the worst tone it reads
155.1 dB for the third-order mode and 146.1 dB for the second-order mode at tt.
