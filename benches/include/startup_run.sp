* start-up from 1 us and 1 ms supply ramps, timed on the worst of the currents that the deck lists in senses
.control
* Targets are the currents of an operating point at full supply. Results are kept in the
* const plot, which every later plot can read.
op
set run_plot = $curplot
setplot const
let target_least = 1
foreach sense $senses
  let target$sense = {$run_plot}.i(vsense$sense)
  if target$sense < target_least
    let target_least = target$sense
  end
end
if target_least < 1e-6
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
let error = 0*time
foreach sense $senses
  let error_one = abs(i(vsense$sense) - target$sense)/target$sense
  let error = (error + error_one + abs(error - error_one))/2
end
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
let error = 0*time
foreach sense $senses
  let error_one = abs(i(vsense$sense) - target$sense)/target$sense
  let error = (error + error_one + abs(error - error_one))/2
end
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
