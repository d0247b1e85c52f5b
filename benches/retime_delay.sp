retime delay: clock edge to the later retimed output, and its spread over decision times
.include ../cells/retime.spice
.include ../cells/sr_latch.spice
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

* supplies and references
vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm cm 0 0.9

* 50 MHz clock through 50 Ohm, rising edges from 2 ns
vclock clock 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclock clock clk 50

* comparator output inverters, driven with 100 ps edges
* The first cycle sets the latches. Then the decision alternates, reset side first, with the
* later of q and qb due about 0.3, 0.5, 0.7 and 0.9 ns after the clock edge, each time for both
* directions. Each input falls again with the clock, as the comparator resets.
vsetin setin 0 pwl(0 0 2.460n 0 2.560n {vdd} 12.000n {vdd}
+ 12.100n 0 42.160n 0 42.260n {vdd} 52.000n {vdd}
+ 52.100n 0 82.360n 0 82.460n {vdd} 92.000n {vdd}
+ 92.100n 0 122.560n 0 122.660n {vdd} 132.000n {vdd}
+ 132.100n 0 162.760n 0 162.860n {vdd} 172.000n {vdd}
+ 172.100n 0)
vrstin rstin 0 pwl(0 0 22.160n 0 22.260n {vdd} 32.000n {vdd}
+ 32.100n 0 62.360n 0 62.460n {vdd} 72.000n {vdd}
+ 72.100n 0 102.560n 0 102.660n {vdd} 112.000n {vdd}
+ 112.100n 0 142.760n 0 142.860n {vdd} 152.000n {vdd}
+ 152.100n 0)
xsetn sb setin 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsetp sb setin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstn rb rstin 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrstp rb rstin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

xlatch sb rb q qb dout vdd 0 sr_latch
xretime q qb clk rq rqb vdd 0 retime

* DAC driver and its four switches, far ends into the DAC resistors at mid supply
xdriver rq rqb drvp drvn vdd 0 dac_driver
xswitch1p drvp d1p vrefp vrefn vdd 0 dac_switch
xswitch1n drvn d1n vrefp vrefn vdd 0 dac_switch
xswitch2p drvp d2p vrefp vrefn vdd 0 dac_switch
xswitch2n drvn d2n vrefp vrefn vdd 0 dac_switch
rd1p d1p cm 20k
rd1n d1n cm 20k
rd2p d2p cm 43.2k
rd2n d2n cm 43.2k

.control
save v(vdd) v(clk) v(q) v(qb) v(rq) v(rqb) v(xretime.clk_delayed)
tran 2p 182n
let half = v(vdd)[0]/2

* edge times of each decision after the first, reset on odd cycles and set on even ones
* Each time starts at -1 and a failed measure leaves it there, so the deck stops before any
* figure is printed.
let cycles = 8
let clock_time = vector(cycles)
let arrival = vector(cycles)
let delay = vector(cycles)
let delayed_clock = vector(cycles)
let failed = 0
let k = 0
while k < cycles
  let window = 1.5n + (k + 1)*20n
  let t_clk = -1
  let t_clk_delayed = -1
  let t_q = -1
  let t_qb = -1
  let t_rq = -1
  let t_rqb = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&window
  meas tran t_clk_delayed when v(xretime.clk_delayed)=$&half rise=1 td=$&window
  meas tran t_q when v(q)=$&half cross=1 td=$&window
  meas tran t_qb when v(qb)=$&half cross=1 td=$&window
  meas tran t_rq when v(rq)=$&half cross=1 td=$&window
  meas tran t_rqb when v(rqb)=$&half cross=1 td=$&window
  if t_clk < 0 | t_clk_delayed < 0 | t_q < 0 | t_qb < 0 | t_rq < 0 | t_rqb < 0
    let failed = failed + 1
  end
  let arrival[k] = max(t_q, t_qb) - t_clk
  let delay[k] = max(t_rq, t_rqb) - t_clk
  let delayed_clock[k] = t_clk_delayed - t_clk
  let k = k + 1
end
if failed > 0
  echo "error: $&failed cycles with a failed measure"
  quit 1
end

* spread within each direction, over the arrival times
let reset_delay = delay[0] + 0*vector(4)
let set_delay = delay[1] + 0*vector(4)
let k = 0
while k < 4
  let reset_delay[k] = delay[2*k]
  let set_delay[k] = delay[2*k + 1]
  let k = k + 1
end
let spread_ps = max(vecmax(reset_delay) - vecmin(reset_delay), vecmax(set_delay) - vecmin(set_delay))*1e12
let delay_ns = vecmax(delay)*1e9
let clk_delayed_ns = vecmax(delayed_clock)*1e9
let arrival_first_ns = vecmin(arrival)*1e9
let arrival_last_ns = vecmax(arrival)*1e9
echo "delay_ns = $&delay_ns"
echo "clk_delayed_ns = $&clk_delayed_ns"
echo "spread_ps = $&spread_ps"
echo "arrival_first_ns = $&arrival_first_ns"
echo "arrival_last_ns = $&arrival_last_ns"
.endc

.end
