* eld measures, over the DAC ammeters that the deck lists in dac_ends
.control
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
    foreach dac $dac_ends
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

