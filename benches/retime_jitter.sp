retime jitter: own jitter of the delay chain on the delayed clock, an estimate from .noise
.include ../cells/retime.spice

.param vdd=1.8

* supplies and the decision held at q = 1
vsupply vdd 0 {vdd}
vqsource qsource 0 {vdd}
vqbsource qbsource 0 0
rqsource qsource q 1k
rqbsource qbsource qb 1k

* 50 MHz clock through 50 Ohm, rising edges from 2 ns and 22 ns, falling at 12 ns and 32 ns
vclock clock 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclock clock clk 50

xretime q qb clk rq rqb vdd 0 retime

* stage inputs and outputs held for the operating points of the noise runs
* A link of 1 mOhm (input) or 1 Ohm (output, read as a current sense) holds a node, and 1 TOhm
* leaves it free. Holding a stage's input keeps the earlier stages' noise out of its share,
* where their gain at the trip point would count it again.
vhold hold 0 dc 0.9 ac 1
rhold1 hold clk 1e12 noisy=0
rhold2 hold xretime.clk1 1e12 noisy=0
rhold3 hold xretime.clk2 1e12 noisy=0
rhold4 hold xretime.clk3 1e12 noisy=0
vsense sense 0 0.9
rsense1 sense xretime.clk1 1e12 noisy=0
rsense2 sense xretime.clk2 1e12 noisy=0
rsense3 sense xretime.clk3 1e12 noisy=0
rsense4 sense xretime.clk_delayed 1e12 noisy=0

.control
option reltol=1e-4
tran 1p 45n 0 2p
set edges = $curplot
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply

* Devices are silent in a transient, so the jitter is an estimate from .noise, made two ways for
* each stage and clock edge. The stages' squares add.
* Trip point: the stage's output noise with its input held at its own trip level (output equal
* to input), from 1 kHz to take in flicker up to its edge bandwidth 0.35/t(10-90 %), divided by
* the output slope where the transient edge crosses that level. The stage then has its full
* small-signal gain for far longer than an edge lasts, so this reads high.
* Slewing: the conducting device's current noise over the same band, relative to its current,
* with the input at the rail and the output at the trip level, times the stage's delay from
* input to output crossing. Flicker dominates, and it shifts the crossing by that fraction of
* the charging time.
let trip = vector(4)
let share = vector(8)
let slewing_share = vector(8)
let slope_v_per_ns = vector(4)
let noise_uv = vector(4)
let band_ghz = vector(4)
let delay_ps = vector(4)
let current_noise_ppm = vector(4)

set inputs = ( clk xretime.clk1 xretime.clk2 xretime.clk3 )
set outputs = ( xretime.clk1 xretime.clk2 xretime.clk3 xretime.clk_delayed )
let k = 0
while k < 4
  setplot $edges
  let stage = k + 1
  set stage = "$&stage"
  set input = $inputs[$stage]
  set output = $outputs[$stage]

  * trip point, input swept from vhold through its link
  alter rhold$stage resistance=1m
  dc vhold 0 $&supply 1m
  let difference = v($output) - v(hold)
  let trip_level_v = -1
  meas dc trip_level_v find v(hold) when difference=0
  if trip_level_v < 0
    echo "error: no trip point for stage $stage"
    quit 1
  end
  set level = "$&trip_level_v"
  setplot $edges
  let trip[k] = $level

  * e = 0 for the clock's rising edge, which reaches stages 1 and 3 as a falling one
  let e = 0
  while e < 2
    setplot $edges
    let index = 2*k + e
    let window = 21e-9 + 10e-9*e
    let rises = (k + e) - 2*floor((k + e)/2)
    if rises = 1
      set output_edge = rise
      set input_edge = fall
      set rail = 0
      set start_level = "$&low"
      set end_level = "$&high"
    else
      set output_edge = fall
      set input_edge = rise
      set rail = "$&supply"
      set start_level = "$&high"
      set end_level = "$&low"
    end

    * edge of the transient
    let slope = deriv(v($output))
    let crossing_slope_v_per_s = 0
    let input_time_s = -1
    let output_time_s = -1
    let start_time_s = -1
    let end_time_s = -1
    meas tran crossing_slope_v_per_s find slope when v($output)=$level $output_edge=1 td=$&window
    meas tran input_time_s when v($input)=$level $input_edge=1 td=$&window
    meas tran output_time_s when v($output)=$level $output_edge=1 td=$&window
    meas tran start_time_s when v($output)=$start_level $output_edge=1 td=$&window
    meas tran end_time_s when v($output)=$end_level $output_edge=1 td=$&window
    if crossing_slope_v_per_s = 0 | input_time_s < 0 | output_time_s < input_time_s | start_time_s < 0 | end_time_s < start_time_s
      echo "error: no output edge of stage $stage"
      quit 1
    end
    let band = 0.35/(end_time_s - start_time_s)
    set stop = "$&band"
    let delay = output_time_s - input_time_s

    * output noise at the trip point
    alter vhold dc=$level
    set trip_noise = -1
    setplot $edges
    noise v($output) vhold dec 20 1k $stop
    set trip_noise = "$&onoise_total"

    * current noise of the conducting device, input at the rail and output held at the trip level
    alter vhold dc=$rail
    alter vsense dc=$level
    alter rsense$stage resistance=1
    set current = -1
    set current_noise = -1
    setplot $edges
    op
    let current = abs(i(vsense))
    set current = "$&current"
    setplot $edges
    noise v(sense,$output) vhold dec 20 1k $stop
    set current_noise = "$&onoise_total"
    alter rsense$stage resistance=1e12
    setplot $edges

    * The stage's devices must make noise: a figure under these floors means the models lost it.
    if $trip_noise < 1e-6 | $current < 1e-6 | $current_noise < 1e-12
      echo "error: stage $stage makes no noise or current in .noise"
      quit 1
    end
    let share[index] = $trip_noise/abs(crossing_slope_v_per_s)
    let slewing_share[index] = delay*$current_noise/$current
    if e = 0
      let slope_v_per_ns[k] = abs(crossing_slope_v_per_s)*1e-9
      let noise_uv[k] = $trip_noise*1e6
      let band_ghz[k] = band*1e-9
      let delay_ps[k] = delay*1e12
      let current_noise_ppm[k] = $current_noise/$current*1e6
    end
    let e = e + 1
  end

  alter rhold$stage resistance=1e12
  let k = k + 1
end

* figures, clock's rising edge (the one the latch uses) first
setplot $edges
let rising = vector(4)
let falling = vector(4)
let slewing_rising = vector(4)
let slewing_falling = vector(4)
let k = 0
while k < 4
  let rising[k] = share[2*k]
  let falling[k] = share[2*k + 1]
  let slewing_rising[k] = slewing_share[2*k]
  let slewing_falling[k] = slewing_share[2*k + 1]
  let k = k + 1
end
let jitter_fs = sqrt(mean(rising^2)*4)*1e15
let jitter_fall_fs = sqrt(mean(falling^2)*4)*1e15
let slewing_jitter_fs = sqrt(mean(slewing_rising^2)*4)*1e15
let slewing_jitter_fall_fs = sqrt(mean(slewing_falling^2)*4)*1e15
echo "jitter_fs = $&jitter_fs"
echo "jitter_fall_fs = $&jitter_fall_fs"
echo "slewing_jitter_fs = $&slewing_jitter_fs"
echo "slewing_jitter_fall_fs = $&slewing_jitter_fall_fs"
let k = 0
while k < 4
  let stage = k + 1
  set stage = "$&stage"
  let value = rising[k]*1e15
  echo "stage{$stage}_fs = $&value"
  let value = falling[k]*1e15
  echo "stage{$stage}_fall_fs = $&value"
  let value = slewing_rising[k]*1e15
  echo "stage{$stage}_slewing_fs = $&value"
  let value = slewing_falling[k]*1e15
  echo "stage{$stage}_slewing_fall_fs = $&value"
  let value = trip[k]
  echo "stage{$stage}_trip_v = $&value"
  let value = slope_v_per_ns[k]
  echo "stage{$stage}_slope_v_per_ns = $&value"
  let value = noise_uv[k]
  echo "stage{$stage}_noise_uv = $&value"
  let value = band_ghz[k]
  echo "stage{$stage}_band_ghz = $&value"
  let value = delay_ps[k]
  echo "stage{$stage}_delay_ps = $&value"
  let value = current_noise_ppm[k]
  echo "stage{$stage}_current_noise_ppm = $&value"
  let k = k + 1
end
.endc

.end
