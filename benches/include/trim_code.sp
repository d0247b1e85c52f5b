* RC trim search on the trim replica's test pins

.param trimcode=6
.param trim_b0={trimcode-2*floor(trimcode/2)}
.param trim_b1={floor(trimcode/2)-2*floor(trimcode/4)}
.param trim_b2={floor(trimcode/4)-2*floor(trimcode/8)}
.param trim_b3={floor(trimcode/8)}
vtrim0 trim0 0 {vdd*trim_b0}
vtrim1 trim1 0 {vdd*trim_b1}
vtrim2 trim2 0 {vdd*trim_b2}
vtrim3 trim3 0 {vdd*trim_b3}

* replica test pins, 1 V across the resistor and 1 V ac across the capacitor
* The deck puts the modulator's replica, or a lone trim_replica, on these pins.
vtrimr trim_rtop 0 1
vtrimc trim_ctop 0 dc 0 ac 1

.control
* tt, 27 C values of the replica's resistor and MIM unit
let trim_rnom = 4999.18
let trim_cnom = 182.023e-15

* One static code must serve -40 to 85 C, so the search runs at 27 C and the code is then
* held at the corner's temperature, where the resistor's drift shows.
set trim_temp = "$temp"
option temp=27
op
let trim_r = 1/abs(i(vtrimr))
set trim_rv = "$&trim_r"
ac lin 1 1meg 1meg
let trim_c = abs(i(vtrimc))/(2*pi*1e6)
let trim_ratio = $trim_rv*trim_c/(trim_rnom*trim_cnom)

* C = Cnom (16 + code)/22 must cancel the ratio
let trim_code = floor(22/trim_ratio - 16 + 0.5)
let trim_residual_pct = ((16 + trim_code)/22*trim_ratio - 1)*100
echo "trim_code = $&trim_code"
echo "trim_residual_pct = $&trim_residual_pct"
if trim_code <= 0 | trim_code >= 15
  echo "Error: the trim search ended on code $&trim_code, outside the range it can correct"
  quit 1
end

option temp=$trim_temp
alterparam trimcode = $&trim_code
reset
.endc
