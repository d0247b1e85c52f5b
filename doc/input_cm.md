# Input common-mode range

The charge amplifier drives the two 20 kOhm input resistors directly, and the DAC1 resistors of the
same value return to the references, whose mid level is 0.9 V. The first integrator's virtual
grounds therefore sit halfway between the input common mode and 0.9 V, so a 0.6 V input puts them
at 0.75 V. OTA1 has an NMOS input pair on an NMOS tail device. A low input common mode takes
headroom from the tail device, and a high one takes it from the input pair, whose drains sit near
the gate voltage of the second stage.

## Sweep

`make input_cm` runs the ntf and stability benches at tt, ss_cold and ff_hot for input common modes
of 0.6, 0.75, 0.9, 1.05 and 1.2 V. It was run on 2026-12-24 on the final circuit (retiming latch,
Rd2 = 43.2 kOhm, Rz = 688 Ohm, OTA2 Miller capacitors of 0.32 pF), with the ntf bench at reltol
1e-4, and took 18 minutes on four cores of a shared machine. It ran on the working tree in which
the benches and cells were being split into parts shared with the third-order mode. Its NTF figures
come from the new estimator of the realised NTF (kemdelta/spectrum.py realised_ntf_db): a
least-squares fit of 24 taps of the NTF's impulse response from the quantisation error to the bits
over the whole 256-cycle record, with the input tone and offset taken up by further regressors,
whose abs(NTF)^2 is averaged over the 17 bins within fs/32 of fs/4. It replaced the mean of the 17
per-bin ratios abs(V/E)^2, which one bin where E nearly vanishes could throw: an earlier run of
this sweep at reltol 1e-4 read 9.519 dB at tt and 0.9 V, where CI's run of the same case read 6.089
dB (design review, Q7). The stability figures are unchanged from the run of 2026-12-23.

    signoff sim signoff/kemdelta.toml ntf stability --corner tt,ss_cold,ff_hot --at vcmin=0.6,0.75,0.9,1.05,1.2 -j 4 --out build/sim/input_cm

The `--at` option appends `.param vcmin` to each deck, and the last definition wins. The
modulator bench uses vcmin as the offset of its two sine sources, and the held loop-filter bench
moves both DC input levels by vcmin - 0.9 V. The OTAs and the bias are schematics, and the
comparator-to-DAC path is extracted. The stability bench also prints the mean virtual-ground
voltage (vg1) and the margins vds - vdsat of OTA1's input pair and tail device at the balanced
operating point, with vdsat taken from the device model. The NTF figure uses the comparator gain
of 0.1384 V per DAC unit of the loop with the NTF's double pole.

## Results

The limits are the specification's. Every row is met at every point.

| corner | input common mode (V) | vg1 (V) | NTF near fs/4 (dB), 4 to 8 | OTA1 PM (deg), at least 55 | OTA2 PM (deg), at least 45 | CMFB1 PM (deg), at least 45 | CMFB2 PM (deg), at least 45 | pair margin (mV) | tail margin (mV) | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 0.750 | 6.010 | 70.5 | 58.5 | 54.9 | 62.7 | 400 | 78 | met |
| tt | 0.75 | 0.825 | 6.007 | 69.9 | 58.4 | 60.7 | 62.8 | 336 | 140 | met |
| tt | 0.9 | 0.900 | 6.006 | 69.4 | 58.4 | 62.9 | 62.9 | 271 | 203 | met |
| tt | 1.05 | 0.975 | 6.001 | 68.9 | 58.4 | 64.1 | 63.0 | 206 | 266 | met |
| tt | 1.2 | 1.050 | 5.997 | 68.1 | 58.4 | 65.0 | 63.0 | 141 | 329 | met |
| ss_cold | 0.6 | 0.750 | 5.201 | 75.9 | 66.5 | 60.2 | 68.5 | 489 | 72 | met |
| ss_cold | 0.75 | 0.825 | 6.490 | 75.5 | 66.4 | 66.5 | 68.6 | 426 | 134 | met |
| ss_cold | 0.9 | 0.900 | 6.491 | 75.1 | 66.4 | 68.5 | 68.7 | 362 | 196 | met |
| ss_cold | 1.05 | 0.975 | 6.490 | 74.8 | 66.4 | 69.5 | 68.8 | 297 | 259 | met |
| ss_cold | 1.2 | 1.050 | 6.484 | 74.4 | 66.3 | 70.2 | 68.8 | 233 | 323 | met |
| ff_hot | 0.6 | 0.750 | 5.735 | 62.2 | 49.1 | 45.8 | 55.1 | 335 | 72 | met |
| ff_hot | 0.75 | 0.825 | 5.734 | 61.5 | 49.1 | 52.3 | 55.3 | 270 | 134 | met |
| ff_hot | 0.9 | 0.900 | 5.732 | 60.9 | 49.0 | 55.1 | 55.4 | 205 | 196 | met |
| ff_hot | 1.05 | 0.975 | 5.730 | 60.1 | 49.0 | 56.8 | 55.5 | 140 | 259 | met |
| ff_hot | 1.2 | 1.050 | 5.728 | 58.3 | 49.0 | 58.9 | 55.6 | 74 | 322 | met |

The input common-mode range that holds every row at the three corners is 0.6 to 1.2 V, the whole
range that was swept.

The loop model bench was also run at 0.6 V, where the tail device has the least room
(`signoff sim signoff/kemdelta.toml model --corner ss_cold,tt --at vcmin=0.6`, 2026-12-23). It gave
66.06 dB at tt and 66.16 dB at ss_cold, an SNDR loss of -0.07 and -0.18 dB, and an NTF within 0.10
and 0.66 dB of its own transistor run, so the sndr, sndr_loss and ntf_match rows also hold there.

## Notes

The CMFB1 margin falls with the input common mode at every corner, together with the tail
device's margin, and it is the figure closest to its limit, 45.8 deg at ff_hot and 0.6 V. An input
below 0.6 V, or any change to OTA1's first stage, needs the stability bench again at ff_hot. The
input pair has the least margin at the top of the range at ff_hot (74 mV at 1.2 V), not at
ss_cold.

With the fitted NTF the 256-cycle figure holds within 0.02 dB across the input common mode at tt
(5.997 to 6.010 dB) and at ff_hot (5.728 to 5.735 dB), and at ss_cold from 0.75 to 1.2 V (6.484 to
6.491 dB), where the mean of per-bin ratios moved by a few tenths of a decibel as the bits of the
short record changed. In those 14 records the fit leaves at most 0.5 % of the bits' rms
unexplained, and 8 to 32 taps give the same figure within 0.01 dB. On the circuit as committed at
7c836c2, the tt record at 0.9 V, the one that read 9.519 dB with one bin at 19.4 dB, reads 6.004
dB.

The point that stands out is ss_cold at 0.6 V, where the tail device has 72 mV of margin: 5.201 dB,
1.3 dB under the corner's other points (the old estimator read 7.418 dB on the same record, and
7.389 dB in the run of 2026-12-23). That record does not follow a linear NTF: y stays within 1 mV
of zero for three decisions in a row (146 to 148, counted from the start of the run) and then jumps
to 0.61 V, the fit leaves 49 % of the bits' rms unexplained, and its figure moves between 4.8 and
5.2 dB over 8 to 32 taps. A run of the same point on the circuit as committed at 7c836c2 shows the
same stall (four decisions in a row within 0.7 mV of zero) and reads 5.826 dB. The row is met
there, but the figure measures a loop that briefly stalls rather than its NTF; the cause is not
found yet.

The offset bench was not swept. Its second balance sets the inputs to the reference levels, which
puts the common mode back at 0.9 V whatever vcmin is.
