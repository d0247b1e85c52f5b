dac_driver skew: drvp against drvn at half supply
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm cm 0 0.9

* q and qb from one pulse and its complement with 100 ps edges, each through 1 kOhm
* The resistor stands for the latch's NAND output. It rises and falls alike, so q and qb cross
* within a few ps of each other and the skew is the driver's own.
vqin qin 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
vqbin qbin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd})
rq qin q 1k
rqb qbin qb 1k

xdriver q qb drvp drvn vdd 0 dac_driver

* two switches per output, far ends into the DAC resistors at mid supply
xswitch1p drvp d1p vrefp vrefn vdd 0 dac_switch
xswitch2p drvp d2p vrefp vrefn vdd 0 dac_switch
xswitch1n drvn d1n vrefp vrefn vdd 0 dac_switch
xswitch2n drvn d2n vrefp vrefn vdd 0 dac_switch
rd1p d1p cm 20k
rd2p d2p cm 43.2k
rd1n d1n cm 20k
rd2n d2n cm 43.2k

.control
save v(vdd) v(q) v(qb) v(drvp) v(drvn)
tran 2p 9n
let half = v(vdd)[0]/2

* q rising, then q falling
meas tran tq1 when v(q)=$&half rise=1
meas tran tqb1 when v(qb)=$&half fall=1
meas tran tp1 when v(drvp)=$&half rise=1
meas tran tn1 when v(drvn)=$&half fall=1
meas tran tq2 when v(q)=$&half fall=1
meas tran tqb2 when v(qb)=$&half rise=1
meas tran tp2 when v(drvp)=$&half fall=1
meas tran tn2 when v(drvn)=$&half rise=1

let skew_ps = max(abs(tp1 - tn1), abs(tp2 - tn2))*1e12
let drvp_rise_ns = (tp1 - tq1)*1e9
let drvp_fall_ns = (tp2 - tq2)*1e9
let drvn_fall_ns = (tn1 - tqb1)*1e9
let drvn_rise_ns = (tn2 - tqb2)*1e9
let input_skew_ps = max(abs(tq1 - tqb1), abs(tq2 - tqb2))*1e12
echo "skew_ps = $&skew_ps"
echo "drvp_rise_ns = $&drvp_rise_ns"
echo "drvp_fall_ns = $&drvp_fall_ns"
echo "drvn_rise_ns = $&drvn_rise_ns"
echo "drvn_fall_ns = $&drvn_fall_ns"
echo "input_skew_ps = $&input_skew_ps"
.endc

.end
