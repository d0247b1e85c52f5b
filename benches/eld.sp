eld: excess loop delay from the clock edge to the DAC currents
.include include/trim_search.sp
.include ../cells/trim_replica.spice
.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/retime.spice
.include ../cells/dac_driver.spice
.include ../cells/dac_switch.spice
.include ../cells/dac_resistor.spice
.include ../cells/bias.spice
.include ../cells/loop_filter.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

* comparator input, alternating in sign each cycle
* Six decisions at 10 mV (the first two only settle the loop filter), four at 0.1 mV, four at 300 mV,
* then four held decisions of the last sign, two at 10 mV and two at 0.1 mV.
.param a10=10m a0p1=0.1m a300=300m
vycm ycm 0 {(vrefp+vrefn)/2}
vyp ypsrc ycm pwl(0 {a10/2} 6n {a10/2} 6.2n {-a10/2} 26n {-a10/2} 26.2n {a10/2} 46n {a10/2} 46.2n {-a10/2} 66n {-a10/2} 66.2n {a10/2} 86n {a10/2} 86.2n {-a10/2} 106n {-a10/2} 106.2n {a0p1/2} 126n {a0p1/2} 126.2n {-a0p1/2} 146n {-a0p1/2} 146.2n {a0p1/2} 166n {a0p1/2} 166.2n {-a0p1/2} 186n {-a0p1/2} 186.2n {a300/2} 206n {a300/2} 206.2n {-a300/2} 226n {-a300/2} 226.2n {a300/2} 246n {a300/2} 246.2n {-a300/2} 266n {-a300/2} 266.2n {-a10/2} 306n {-a10/2} 306.2n {-a0p1/2})
vyn ycm ynsrc pwl(0 {a10/2} 6n {a10/2} 6.2n {-a10/2} 26n {-a10/2} 26.2n {a10/2} 46n {a10/2} 46.2n {-a10/2} 66n {-a10/2} 66.2n {a10/2} 86n {a10/2} 86.2n {-a10/2} 106n {-a10/2} 106.2n {a0p1/2} 126n {a0p1/2} 126.2n {-a0p1/2} 146n {-a0p1/2} 146.2n {a0p1/2} 166n {a0p1/2} 166.2n {-a0p1/2} 186n {-a0p1/2} 186.2n {a300/2} 206n {a300/2} 206.2n {-a300/2} 226n {-a300/2} 226.2n {a300/2} 246n {a300/2} 246.2n {-a300/2} 266n {-a300/2} 266.2n {-a10/2} 306n {-a10/2} 306.2n {-a0p1/2})

.include include/dac_path.sp

.control
save v(ypsrc) v(ynsrc) v(cmpp) v(cmpn) v(vdd) v(vrefp) v(vrefn) v(clk) v(sb) v(rb) v(q) v(qb) v(rq) v(rqb) v(drvp) v(drvn) v(d1p) v(d1n) v(d2p) v(d2n) i(vdac1p) i(vdac1n) i(vdac2p) i(vdac2n)
* The switch drops only a few mV, under the default tolerance, so the run takes reltol=1e-4.
* This also holds tau_r to about 1 ps against finer steps.
option reltol=1e-4
tran 10p 352n 0 50p
let half = v(vdd)[0]/2
let cmpdiff = abs(v(rb) - v(sb))

* worst delays per input level, and the stages at 10 mV
let worst10 = 0
let worst0p1 = 0
let worst300 = 0
let cmp10 = 0
let cmp0p1 = 0
let latworst = 0
let retworst = 0
let drvworst = 0
let dacworst = 0
let ronworst = 0
let missed = 0
let n10 = 0
let n0p1 = 0
let n300 = 0
let k = 2
while k < 14
  * clock edge at the comparator pin
  let edge = k + 1
  meas tran tclk_s when v(clk)=$&half rise=$&edge
  let tbefore = tclk_s - 0.1n
  let tafter = tclk_s + 4n

  * A cycle whose decision repeats the last one (an offset above the input) has no edge to time.
  meas tran ibefore_a find i(vdac1p) at=$&tbefore
  meas tran iafter_a find i(vdac1p) at=$&tafter
  if abs(iafter_a - ibefore_a) < 10u
    let missed = missed + 1
  else

    * stages, each timed to its later output
    meas tran tcmp_s when cmpdiff=$&half rise=1 td=$&tclk_s
    meas tran tq_s when v(q)=$&half cross=1 td=$&tclk_s
    meas tran tqb_s when v(qb)=$&half cross=1 td=$&tclk_s
    meas tran trq_s when v(rq)=$&half cross=1 td=$&tclk_s
    meas tran trqb_s when v(rqb)=$&half cross=1 td=$&tclk_s
    meas tran tdrvp_s when v(drvp)=$&half cross=1 td=$&tclk_s
    meas tran tdrvn_s when v(drvn)=$&half cross=1 td=$&tclk_s
    let tlat = max(tq_s, tqb_s)
    let tretime = max(trq_s, trqb_s)
    let tdrv = max(tdrvp_s, tdrvn_s)

    * each DAC current at half way between its settled values
    let tdac = 0
    foreach dac 1p 1n 2p 2n
      meas tran ibefore_a find i(vdac$dac) at=$&tbefore
      meas tran iafter_a find i(vdac$dac) at=$&tafter
      let level = (ibefore_a + iafter_a)/2
      meas tran thalf_s when i(vdac$dac)=$&level cross=1 td=$&tclk_s
      let tdac = max(tdac, thalf_s)

      * switch on resistance from the settled current
      meas tran vfar_v find v(d$dac) at=$&tafter
      meas tran vhigh_v find v(vrefp) at=$&tafter
      meas tran vlow_v find v(vrefn) at=$&tafter
      if iafter_a > 0
        let ron = (vhigh_v - vfar_v)/iafter_a
      else
        let ron = (vfar_v - vlow_v)/(-iafter_a)
      end
      let ronworst = max(ronworst, ron)
    end

    let delay = tdac - tclk_s
    if k < 6
      let n10 = n10 + 1
      let worst10 = max(worst10, delay)
      let cmp10 = max(cmp10, tcmp_s - tclk_s)
      let latworst = max(latworst, tlat - tcmp_s)
      let retworst = max(retworst, tretime - tclk_s)
      let drvworst = max(drvworst, tdrv - tretime)
      let dacworst = max(dacworst, tdac - tdrv)
    end
    if k >= 6 & k < 10
      let n0p1 = n0p1 + 1
      let worst0p1 = max(worst0p1, delay)
      let cmp0p1 = max(cmp0p1, tcmp_s - tclk_s)
    end
    if k >= 10
      let n300 = n300 + 1
      let worst300 = max(worst300, delay)
    end
  end
  let k = k + 1
end

* largest disturbance at the switch gates and at q while the decision holds
* A cycle whose decision flips (0.1 mV against the path's own offset) is not a held one.
let held_gate = 0
let held_q = 0
let held = 0
let k = 14
while k < 18
  let edge = k + 1
  meas tran tclk_s when v(clk)=$&half rise=$&edge
  let tbefore = tclk_s - 0.1n
  let tend = tclk_s + 19n
  meas tran qbefore_v find v(q) at=$&tbefore
  meas tran qafter_v find v(q) at=$&tend
  if abs(qafter_v - qbefore_v) < half
    let held = held + 1
    foreach node drvp drvn q qb
      meas tran vbefore_v find v($node) at=$&tbefore
      meas tran vmax_v max v($node) from=$&tbefore to=$&tend
      meas tran vmin_v min v($node) from=$&tbefore to=$&tend
      let swing_$node = max(vmax_v - vbefore_v, vbefore_v - vmin_v)
    end
    let held_gate = max(held_gate, max(swing_drvp, swing_drvn))
    let held_q = max(held_q, max(swing_q, swing_qb))
  end
  let k = k + 1
end
let held_gate_mv = held_gate*1000
let held_q_mv = held_q*1000

* kickback at the comparator pins over the 10 mV cycles, differential and per side
let kickdiff = v(cmpp) - v(ypsrc) - v(cmpn) + v(ynsrc)
let kickcm = (v(cmpp) - v(ypsrc) + v(cmpn) - v(ynsrc))/2
meas tran kickdiffmax_v max kickdiff from=30n to=110n
meas tran kickdiffmin_v min kickdiff from=30n to=110n
meas tran kickcmmax_v max kickcm from=30n to=110n
meas tran kickcmmin_v min kickcm from=30n to=110n
let kickback_mv = max(kickdiffmax_v, -kickdiffmin_v)*1000
let kickback_cm_mv = max(kickcmmax_v, -kickcmmin_v)*1000

* the higher of sb and rb at its lowest, to show they never fall together
let sbrbhigh = (v(sb) + v(rb) + abs(v(sb) - v(rb)))/2
meas tran sbrbmin_v min sbrbhigh from=20n
let sb_rb_high_min_v = sbrbmin_v

* A level with no timed edge prints no figure.
let delay_ns = worst10*1e9
let delay_0p1mv_ns = worst0p1*1e9
let delay_300mv_ns = worst300*1e9
let comparator_ns = cmp10*1e9
let latch_ns = latworst*1e9
let retime_ns = retworst*1e9
let driver_ns = drvworst*1e9
let switch_resistor_ns = dacworst*1e9
let switch_ron_ohm = ronworst
if n10 > 0
  echo "delay_ns = $&delay_ns"
  echo "comparator_ns = $&comparator_ns"
  echo "latch_ns = $&latch_ns"
  echo "retime_ns = $&retime_ns"
  echo "driver_ns = $&driver_ns"
  echo "switch_resistor_ns = $&switch_resistor_ns"
  echo "switch_ron_ohm = $&switch_ron_ohm"
end
if n0p1 > 0
  echo "delay_0p1mv_ns = $&delay_0p1mv_ns"
end
if n300 > 0
  echo "delay_300mv_ns = $&delay_300mv_ns"
end

* tau_r from the delay law between 10 mV and 0.1 mV, for the whole path and the comparator alone
if n10 > 0 & n0p1 > 0
  let tau_r_ps = (worst0p1 - worst10)/ln(100)*1e12
  let comparator_tau_r_ps = (cmp0p1 - cmp10)/ln(100)*1e12
  echo "tau_r_ps = $&tau_r_ps"
  echo "comparator_tau_r_ps = $&comparator_tau_r_ps"
end
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "sb_rb_high_min_v = $&sb_rb_high_min_v"
if held > 0
  echo "held_gate_disturbance_mv = $&held_gate_mv"
  echo "held_q_disturbance_mv = $&held_q_mv"
end
echo "held_decisions = $&held"
echo "missed_decisions = $&missed"
.endc

.end
