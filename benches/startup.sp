Bias start-up from 1 us and 1 ms supply ramps into both OTAs
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice

* supply ramp from zero, 1 us first and 1 ms second
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias into the OTAs' ibias pins through ammeters
xbias ib1 ib2 vdd 0 bias
vsense1 ib1 ibias1 0
vsense2 ib2 ibias2 0

* OTAs with inputs and vcm at half the supply, outputs on 20 kOhm loads
ecm cm 0 vdd 0 0.5
xota1 cm cm out1p out1n cm ibias1 vdd 0 ota1
xota2 cm cm out2p out2n cm ibias2 vdd 0 ota2
rload1p out1p cm 20k
rload1n out1n cm 20k
rload2p out2p cm 20k
rload2n out2n cm 20k

.control
* Targets are the currents of an operating point at full supply. Results are kept in the
* const plot, which every later plot can read.
op
set run_plot = $curplot
setplot const
let target1 = {$run_plot}.i(vsense1)
let target2 = {$run_plot}.i(vsense2)
if target1 < 1e-6 | target2 < 1e-6
  echo "Error: the operating point at full supply carries no bias current"
  quit 1
end

* Each ramp is timed from its end to the last entry of the worse current into its 5% band.
* A current already inside the band when the ramp ends counts as 0 us.
let settle_worst = 0

* 1 us ramp
alterparam ramp=1u
reset
tran 2n 21u 0 5n
let error1 = abs(i(vsense1) - target1)/target1
let error2 = abs(i(vsense2) - target2)/target2
let error = (error1 + error2 + abs(error1 - error2))/2
let error_end = error[length(error) - 1]
if error_end > 0.05
  let settle = (time[length(time) - 1] - 1u)*1e6
  echo "the bias current is still off by $&error_end at the end of the 1 us ramp run, so it settles no sooner than the $&settle us that the run lasts after the ramp"
  set run_plot = $curplot
  setplot const
  let settle = {$run_plot}.settle
else
  meas tran settled when error=0.05 fall=last
  set run_plot = $curplot
  setplot const
  let band_entry_fast_us = {$run_plot}.settled*1e6
  echo "band_entry_fast_us = $&band_entry_fast_us"
  let settle = ({$run_plot}.settled - 1u)*1e6
end
if settle > settle_worst
  let settle_worst = settle
end

* 1 ms ramp
alterparam ramp=1m
reset
tran 100n 1.02m 0 100n
let error1 = abs(i(vsense1) - target1)/target1
let error2 = abs(i(vsense2) - target2)/target2
let error = (error1 + error2 + abs(error1 - error2))/2
let error_end = error[length(error) - 1]
if error_end > 0.05
  let settle = (time[length(time) - 1] - 1m)*1e6
  echo "the bias current is still off by $&error_end at the end of the 1 ms ramp run, so it settles no sooner than the $&settle us that the run lasts after the ramp"
  set run_plot = $curplot
  setplot const
  let settle = {$run_plot}.settle
else
  meas tran settled when error=0.05 fall=last
  set run_plot = $curplot
  setplot const
  let band_entry_slow_us = {$run_plot}.settled*1e6
  echo "band_entry_slow_us = $&band_entry_slow_us"
  let settle = ({$run_plot}.settled - 1m)*1e6
end
if settle > settle_worst
  let settle_worst = settle
end

echo "settle_us = $&settle_worst"
.endc
.end
