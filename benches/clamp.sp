kemdelta clamp: differential level at which an integrator clamp passes the integrator's full input current
.include ../cells/clamp.spice

.param vrefp=1.4 vrefn=0.4

* references, read back for the DAC currents
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* One clamp with its a terminal above b, one below it by the same voltage. In the loop filter
* each side's clamp sees one of the two, so the differential current is their mean.
vb b 0 {(vrefp+vrefn)/2}
vup up b 0
xup up b 0 clamp
edown down b b up 1
vdown down downclamp 0
xdown downclamp b 0 clamp

.control
dc vup 0 0.9 1m
let side = v(up) - v(b)
let current = (abs(i(vup)) + abs(i(vdown)))/2

* The integrator's input current per side at the DAC level, through Rd2 (34.67 kOhm) for the
* second integrator and Rd3 (31.40 kOhm) for the third
let vref = v(vrefp)[0] - v(vrefn)[0]
let current2 = vref/2/34.67e3
let current3 = vref/2/31.40e3
let largest = current[length(current) - 1]
if largest < current2 | largest < current3
  echo "Error: the clamp passes $&largest A at 0.9 V a side, less than the integrator's input current"
  quit 1
end
meas dc side2 find side when current=$&current2
meas dc side3 find side when current=$&current3
meas dc normal find current when side=0.25
let clamp_level_x2_v = 2*side2
let clamp_level_y_v = 2*side3
let clamp_na_at_250mv_side = normal*1e9
echo "clamp_level_x2_v = $&clamp_level_x2_v"
echo "clamp_level_y_v = $&clamp_level_y_v"
echo "clamp_na_at_250mv_side = $&clamp_na_at_250mv_side"
.endc
.end
