* Integrator clamp, two diode-connected devices back to back across the integrating capacitor
.subckt clamp a b vss

* Each stays below 10 nA at the normal -3 dBFS swing (about 0.25 V a side) and takes
* microamps from about 0.55 V, which keeps the loop's states bounded after an overload.
xka a a b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkb b b a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clamp
