# Input common-mode range

The charge amplifier drives the two 20 kOhm input resistors directly, and the DAC1 resistors of the
same value return to the references, whose mid level is 0.9 V. The first integrator's virtual
grounds therefore sit halfway between the input common mode and 0.9 V, so a 0.6 V input puts them
at 0.75 V. OTA1 has an NMOS input pair on an NMOS tail device. A low input common mode takes
headroom from the tail device, and a high one takes it from the input pair, whose drains sit near
the gate voltage of the second stage.

## Sweep

`make input_cm` runs the ntf and stability benches at tt and ss_cold for input common modes of
0.6, 0.75, 0.9, 1.05 and 1.2 V. It was run on 2026-12-23 and took 6 minutes on three cores.

    signoff sim signoff/kemdelta.toml ntf stability --corner tt,ss_cold --at vcmin=0.6,0.75,0.9,1.05,1.2 -j 3 --out build/sim/input_cm

The `--at` option appends `.param vcmin` to each deck, and the last definition wins. The
modulator bench uses vcmin as the offset of its two sine sources, and the held loop-filter bench
moves both DC input levels by vcmin - 0.9 V. The OTAs and the bias are schematics, and the
comparator-to-DAC path is extracted. The stability bench also prints the mean virtual-ground
voltage (vg1) and the margins vds - vdsat of OTA1's input pair and tail device at the balanced
operating point, with vdsat taken from the device model.

The stability rows were also run at ff_hot over the same points:

    signoff sim signoff/kemdelta.toml stability --corner ff_hot --at vcmin=0.6,0.75,0.9,1.05,1.2 -j 3 --out build/sim/input_cm/ff_hot

The NTF was not run at ff_hot.

## Results

The limits are the specification's. Every row is met at every point that was run.

| corner | input common mode (V) | vg1 (V) | NTF near fs/4 (dB), 4 to 8 | OTA1 PM (deg), at least 55 | OTA2 PM (deg), at least 45 | CMFB1 PM (deg), at least 45 | CMFB2 PM (deg), at least 45 | pair margin (mV) | tail margin (mV) | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 0.750 | 6.265 | 70.5 | 61.5 | 54.8 | 57.3 | 401 | 78 | met |
| tt | 0.75 | 0.825 | 6.548 | 69.9 | 61.4 | 60.7 | 57.5 | 337 | 140 | met |
| tt | 0.9 | 0.900 | 6.402 | 69.4 | 61.4 | 62.9 | 57.6 | 272 | 203 | met |
| tt | 1.05 | 0.975 | 6.266 | 68.9 | 61.4 | 64.0 | 57.7 | 207 | 266 | met |
| tt | 1.2 | 1.050 | 6.296 | 68.1 | 61.4 | 65.0 | 57.7 | 142 | 329 | met |
| ss_cold | 0.6 | 0.750 | 6.562 | 75.9 | 69.2 | 60.2 | 64.3 | 491 | 72 | met |
| ss_cold | 0.75 | 0.825 | 6.570 | 75.5 | 69.2 | 66.4 | 64.4 | 427 | 134 | met |
| ss_cold | 0.9 | 0.900 | 6.541 | 75.2 | 69.2 | 68.5 | 64.5 | 363 | 196 | met |
| ss_cold | 1.05 | 0.975 | 6.557 | 74.8 | 69.1 | 69.5 | 64.6 | 299 | 259 | met |
| ss_cold | 1.2 | 1.050 | 6.447 | 74.4 | 69.1 | 70.2 | 64.7 | 234 | 323 | met |
| ff_hot | 0.6 | 0.750 | not run | 62.2 | 52.0 | 45.7 | 49.0 | 336 | 72 | stability met |
| ff_hot | 0.75 | 0.825 | not run | 61.5 | 52.0 | 52.3 | 49.2 | 271 | 134 | stability met |
| ff_hot | 0.9 | 0.900 | not run | 60.9 | 52.0 | 55.0 | 49.4 | 206 | 196 | stability met |
| ff_hot | 1.05 | 0.975 | not run | 60.1 | 51.9 | 56.8 | 49.5 | 141 | 259 | stability met |
| ff_hot | 1.2 | 1.050 | not run | 58.2 | 51.9 | 58.9 | 49.6 | 76 | 322 | stability met |

The input common-mode range that holds every row at tt and ss_cold is 0.6 to 1.2 V, the whole range
that was swept. The stability rows also hold at ff_hot over that range.

## Notes

The CMFB1 margin falls with the input common mode at every corner, together with the tail
device's margin, and it is the figure closest to its limit, 45.7 deg at ff_hot and 0.6 V. An input
below 0.6 V, or any change to OTA1's first stage, needs the stability bench again at ff_hot. The
input pair has the least margin at the top of the range at ff_hot (76 mV at 1.2 V), not at
ss_cold.

The 256-cycle NTF figure moves by a few hundredths of a decibel even when the input changes only
in its last bit. At 0.9 V the sweep writes vcmin as 0.9, which ngspice holds one bit away from the
bench's own (vrefp + vrefn)/2, and it gives 6.402 dB at tt and 6.541 dB at ss_cold where the
sign-off run gives 6.343 and 6.595 dB. The spread over the sweep, 6.27 to 6.57 dB, is of the same
size, so the NTF shows no trend with the input common mode.

The offset bench was not swept. Its second balance sets the inputs to the reference levels, which
puts the common mode back at 0.9 V whatever vcmin is.
