# Input common-mode range

The charge amplifier drives the two 25 kOhm input resistors directly, and the 20 kOhm DAC1
resistors return to the references, whose mid level is 0.9 V. The first integrator's virtual
grounds therefore sit at 0.9 V plus 0.44 of the input common mode's distance from 0.9 V (the
resonator's 1.52 MOhm from y, at 0.9 V, moves this by under 2 %), so a 0.6 V input puts them at
0.77 V. OTA1 has an NMOS input pair on an NMOS tail device. A low input common mode takes headroom
from the tail device, and a high one takes it from the input pair, whose drains sit near the gate
voltage of the second stage.

## Sweep

`make input_cm` runs the ntf and stability benches at tt, ss_cold and ff_hot for input common modes
of 0.6, 0.75, 0.9, 1.05 and 1.2 V. It was run on 2026-12-25 on the circuit with the resonator and
the 25 kOhm input resistors, with the ntf bench at reltol 1e-4, on four cores of a shared machine.
The NTF figure is the fitted estimate of the realised NTF (kemdelta/spectrum.py realised_ntf_db): a
least-squares fit of 24 taps of the NTF's impulse response from the quantisation error to the bits
over the whole 256-cycle record, with the input tone and offset taken up by further regressors,
whose abs(NTF)^2 is averaged over the 17 bins within fs/32 of fs/4, with the comparator gain of
0.13855 V per DAC unit of the design.

    signoff sim signoff/kemdelta.toml ntf stability --corner tt,ss_cold,ff_hot --at vcmin=0.6,0.75,0.9,1.05,1.2 -j 4 --out build/sim/input_cm

The `--at` option appends `.param vcmin` to each deck, and the last definition wins. The
modulator bench uses vcmin as the offset of its two sine sources, and the held loop-filter bench
moves both DC input levels by vcmin - 0.9 V. The OTAs and the bias are schematics, and the
comparator-to-DAC path is extracted. The stability bench also prints the mean virtual-ground
voltage (vg1) and the margins vds - vdsat of OTA1's input pair and tail device at the balanced
operating point, with vdsat taken from the device model.

## Results

The limits are the specification's. Every row is met at every point.

| corner | input common mode (V) | vg1 (V) | NTF near fs/4 (dB), 4 to 8 | OTA1 PM (deg), at least 55 | OTA2 PM (deg), at least 45 | CMFB1 PM (deg), at least 45 | CMFB2 PM (deg), at least 45 | pair margin (mV) | tail margin (mV) | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 0.768 | 6.014 | 70.3 | 58.3 | 56.8 | 62.7 | 385 | 92 | met |
| tt | 0.75 | 0.834 | 6.012 | 69.7 | 58.3 | 61.0 | 62.8 | 328 | 147 | met |
| tt | 0.9 | 0.900 | 6.007 | 69.3 | 58.3 | 62.8 | 62.9 | 271 | 203 | met |
| tt | 1.05 | 0.966 | 6.004 | 68.9 | 58.3 | 63.9 | 62.9 | 214 | 259 | met |
| tt | 1.2 | 1.032 | 6.000 | 68.3 | 58.3 | 64.7 | 63.0 | 156 | 315 | met |
| ss_cold | 0.6 | 0.768 | 6.487 | 75.7 | 66.3 | 62.3 | 68.5 | 474 | 86 | met |
| ss_cold | 0.75 | 0.834 | 6.481 | 75.4 | 66.3 | 66.8 | 68.6 | 418 | 141 | met |
| ss_cold | 0.9 | 0.900 | 6.483 | 75.1 | 66.3 | 68.5 | 68.7 | 362 | 196 | met |
| ss_cold | 1.05 | 0.966 | 6.481 | 74.7 | 66.3 | 69.4 | 68.7 | 305 | 252 | met |
| ss_cold | 1.2 | 1.032 | 6.494 | 74.4 | 66.2 | 70.0 | 68.8 | 248 | 308 | met |
| ff_hot | 0.6 | 0.768 | 5.747 | 61.9 | 49.0 | 47.9 | 55.1 | 320 | 86 | met |
| ff_hot | 0.75 | 0.834 | 5.745 | 61.4 | 49.0 | 52.7 | 55.3 | 262 | 141 | met |
| ff_hot | 0.9 | 0.900 | 5.746 | 60.9 | 48.9 | 55.0 | 55.4 | 205 | 196 | met |
| ff_hot | 1.05 | 0.966 | 5.745 | 60.1 | 48.9 | 56.6 | 55.5 | 147 | 252 | met |
| ff_hot | 1.2 | 1.032 | 5.742 | 58.7 | 48.9 | 58.3 | 55.5 | 90 | 307 | met |

The input common-mode range that holds every row at the three corners is 0.6 to 1.2 V, the whole
range that was swept.

The loop model bench was also run at 0.6 V, where the tail device has the least room
(`signoff sim signoff/kemdelta.toml model --corner ss_cold,tt --at vcmin=0.6`, 2026-12-25). Its
worst tone read 66.85 dB at tt and 67.36 dB at ss_cold (band means 68.83 and 68.81 dB), with an
SNDR loss of 0.19 and 0.21 dB and an NTF within 0.05 and 0.10 dB of its own transistor run, so the
sndr, sndr_loss and ntf_match rows also hold there.

## Notes

The CMFB1 margin falls with the input common mode at every corner, together with the tail
device's margin, and it is the figure closest to its limit, 47.9 deg at ff_hot and 0.6 V. An input
below 0.6 V, or any change to OTA1's first stage, needs the stability bench again at ff_hot. The
input pair has the least margin at the top of the range at ff_hot (90 mV at 1.2 V), not at
ss_cold.

The 256-cycle NTF figure holds within 0.015 dB across the input common mode at every corner
(6.000 to 6.014 dB at tt, 6.481 to 6.494 dB at ss_cold, 5.742 to 5.747 dB at ff_hot). Before the
resonator, the ss_cold record at 0.6 V (make input_cm, 2026-12-24) read 5.201 dB: y stayed within
1 mV of zero for three decisions in a row and then jumped to 0.61 V, and the fit left 49 % of the
bits' rms unexplained. With the resonator the same point reads 6.487 dB. The stall's cause
was not traced further.

The offset bench was not swept. Its second balance sets the inputs to the reference levels, which
puts the common mode back at 0.9 V whatever vcmin is.
