kemdelta pins: clock, trim, dout, reference and supply figures of the whole modulator
* 64 cycles to settle, then 128 cycles measured, -3 dBFS tone at 390.6 kHz
.param settle=64 cycles=128 bin=1
.include include/modulator_bench.sp
.csparam tclk={tclk} settle={settle} cycles={cycles}

* dout buffer drive, on two more SR latches set and reset, their outputs held by one source
* They have a supply of their own, so that vdd carries none of their current.
vdd_drive vdd_drive 0 {vdd}
xdrive_high 0 vdd_drive q_high qb_high out_high vdd_drive 0 sr_latch
xdrive_low vdd_drive 0 q_low qb_low out_low vdd_drive 0 sr_latch
vforce force 0 {vdd/2}
vsense_high force out_high 0
vsense_low force out_low 0

.control
* saved after the trim search, which reads its own currents
save v(vdd) v(clk) v(dout) v(xmod.drvp) i(vclk) i(vdd) i(vrefp) i(vrefn)
* (settle + cycles + 1) periods
tran 0.5n 3.86u 0 0.2n

* levels in the const plot, which the later plots can read
set tran_plot = $curplot
setplot const
let vsupply = {$tran_plot}.v(vdd)[0]
let half = vsupply/2
setplot $tran_plot
let tstart = (settle + 0.5)*tclk
let tstop = tstart + cycles*tclk
let span = tstop - tstart
let window = (time ge tstart)*(time le tstop)

* clock phase, 0 where each rising edge starts
let phase = time - tclk/2 - floor((time - tclk/2)/tclk)*tclk
let high = phase lt tclk/2

* clk, charge from the clock source per edge
let clk_rise = integ(-i(vclk)*high*window)
let clk_fall = integ(i(vclk)*(1 - high)*window)
let clk_rise_fc = clk_rise[length(clk_rise) - 1]/cycles*1e15
let clk_fall_fc = clk_fall[length(clk_fall) - 1]/cycles*1e15
let clk_cin_ff = clk_rise_fc/vsupply
echo "clk_rise_charge_fc = $&clk_rise_fc"
echo "clk_fall_charge_fc = $&clk_fall_fc"
echo "clk_cin_ff = $&clk_cin_ff"

* mean currents, positive into the pin
let vdd_charge = integ(-i(vdd)*window)
let vrefp_charge = integ(-i(vrefp)*window)
let vrefn_charge = integ(-i(vrefn)*window)
let vdd_mean_ma = vdd_charge[length(vdd_charge) - 1]/span*1e3
let vrefp_mean_ua = vrefp_charge[length(vrefp_charge) - 1]/span*1e6
let vrefn_mean_ua = vrefn_charge[length(vrefn_charge) - 1]/span*1e6
echo "vdd_mean_ma = $&vdd_mean_ma"
echo "vrefp_mean_ua = $&vrefp_mean_ua"
echo "vrefn_mean_ua = $&vrefn_mean_ua"

* Peaks are taken from the mean over each time step. The trapezoidal rule rings point to point
* on the reference currents after a DAC edge, and only the step means carry the true charge.
let last = length(time) - 1
let step_window = window[0,last - 1]*window[1,last]
let vrefp_step = -(i(vrefp)[0,last - 1] + i(vrefp)[1,last])/2
let vrefn_step = -(i(vrefn)[0,last - 1] + i(vrefn)[1,last])/2
let vrefp_peak_ua = vecmax(abs(vrefp_step)*step_window)*1e6
let vrefn_peak_ua = vecmax(abs(vrefn_step)*step_window)*1e6
echo "vrefp_peak_ua = $&vrefp_peak_ua"
echo "vrefn_peak_ua = $&vrefn_peak_ua"

* Each cycle whose DAC toggles gives one edge charge per reference, over the half period from
* the clock edge and less the current at the clock edge, so the static current is left out.
* Charges come from the integ function, which is trapezoidal like the simulator. meas integ
* differs from it on the ringing steps, by up to 10 % of an edge charge.
let charge_vrefp = integ(-i(vrefp))
let charge_vrefn = integ(-i(vrefn))
let edges = 0
let edge_sum_vrefp = 0
let edge_sum_vrefn = 0
let edge_worst_vrefp = 0
let edge_worst_vrefn = 0
let rises = 0
let falls = 0
let rise_sum = 0
let fall_sum = 0
let low = 0.1*vsupply
let top = 0.9*vsupply
let cycle = 0
while cycle < cycles
  let tedge = tstart + cycle*tclk
  let tend = tedge + tclk/2
  meas tran drive_before_v find v(xmod.drvp) at=$&tedge
  meas tran drive_after_v find v(xmod.drvp) at=$&tend
  if abs(drive_after_v - drive_before_v) > half
    let edges = edges + 1
    foreach ref vrefp vrefn
      meas tran ref_at_a find i($ref) at=$&tedge
      meas tran charge_before_c find charge_$ref at=$&tedge
      meas tran charge_after_c find charge_$ref at=$&tend
      let edge_charge = charge_after_c - charge_before_c + ref_at_a*tclk/2
      let edge_sum_$ref = edge_sum_$ref + edge_charge
      if abs(edge_charge) > abs(edge_worst_$ref)
        let edge_worst_$ref = edge_charge
      end
    end

    * dout edge, 10 to 90 % into the bench's load
    meas tran dout_before_v find v(dout) at=$&tedge
    if dout_before_v < half
      meas tran dout_rise_s trig v(dout) val=$&low td=$&tedge rise=1 targ v(dout) val=$&top td=$&tedge rise=1
      let rises = rises + 1
      let rise_sum = rise_sum + dout_rise_s
    else
      meas tran dout_fall_s trig v(dout) val=$&top td=$&tedge fall=1 targ v(dout) val=$&low td=$&tedge fall=1
      let falls = falls + 1
      let fall_sum = fall_sum + dout_fall_s
    end
  end
  let cycle = cycle + 1
end
if rises = 0 | falls = 0
  echo "Error: the DAC toggled $&edges times with $&rises rising and $&falls falling dout edges, too few to measure"
  quit 1
end
let vrefp_edge_fc = edge_sum_vrefp/edges*1e15
let vrefn_edge_fc = edge_sum_vrefn/edges*1e15
let vrefp_edge_worst_fc = edge_worst_vrefp*1e15
let vrefn_edge_worst_fc = edge_worst_vrefn*1e15
let dac_edges = edges
echo "dac_edges = $&dac_edges"
echo "vrefp_edge_charge_fc = $&vrefp_edge_fc"
echo "vrefn_edge_charge_fc = $&vrefn_edge_fc"
echo "vrefp_edge_charge_worst_fc = $&vrefp_edge_worst_fc"
echo "vrefn_edge_charge_worst_fc = $&vrefn_edge_worst_fc"

* decoupling that holds each reference to 1 mV over the worst edge, if it alone supplies the charge
let vrefp_decap_pf = abs(edge_worst_vrefp)/1e-3*1e12
let vrefn_decap_pf = abs(edge_worst_vrefn)/1e-3*1e12
echo "vrefp_decap_1mv_pf = $&vrefp_decap_pf"
echo "vrefn_decap_1mv_pf = $&vrefn_decap_pf"

let dout_rise_ps = rise_sum/rises*1e12
let dout_fall_ps = fall_sum/falls*1e12
echo "dout_rise_ps = $&dout_rise_ps"
echo "dout_fall_ps = $&dout_fall_ps"

* Input levels and dout drive from 1 us ramps from 0 to vdd, clk and the held dout copies
* first, then every trim pin while clk stays high. A dc sweep of the whole modulator needs gmin
* stepping at every point and a transient operating point wherever the comparator is clocked,
* which makes it far slower. The ramps are slow because trim3's inverter lags its heavy switch
* load (90 mV on a 50 ns ramp), and apart because the comparator's decision disturbs any ramp
* that it overlaps.
alter @vclk[pulse] = [ 0 $&vsupply 0 1u 1u 2u 8u ]
alter @vforce[pwl] = [ 0 0 1u $&vsupply ]
alter @vtrim0[pwl] = [ 0 0 1u 0 2u $&vsupply ]
alter @vtrim1[pwl] = [ 0 0 1u 0 2u $&vsupply ]
alter @vtrim2[pwl] = [ 0 0 1u 0 2u $&vsupply ]
alter @vtrim3[pwl] = [ 0 0 1u 0 2u $&vsupply ]
save v(xmod.xcmp.clkb) v(xmod.xretime.clk1) v(trim0) v(trim1) v(trim2) v(trim3) v(force)
save v(xmod.xlf.xnetwork.trimb0) v(xmod.xlf.xnetwork.trimb1) v(xmod.xlf.xnetwork.trimb2) v(xmod.xlf.xnetwork.trimb3)
save i(vsense_high) i(vsense_low)
tran 0.5n 2u 0 0.2n

* Each threshold is where a stage's output crosses its input. VIL and VIH are the inputs that
* put its output at 90 % and 10 % of vdd, not the unity-gain points, since a 1 mV step on the
* output within one time step reads as a gain of -1 on this ramp.
let level_high = 0.9*vsupply
let level_low = 0.1*vsupply

* clk, the comparator's clock buffer and the retiming delay chain, the wider pair printed
let buffer_diff = v(xmod.xcmp.clkb) - v(clk)
let delay_diff = v(xmod.xretime.clk1) - v(clk)
meas tran buffer_vm_v find v(clk) when buffer_diff=0
meas tran delay_vm_v find v(clk) when delay_diff=0
meas tran buffer_vil_v find v(clk) when v(xmod.xcmp.clkb)=$&level_high fall=1
meas tran buffer_vih_v find v(clk) when v(xmod.xcmp.clkb)=$&level_low fall=last
meas tran delay_vil_v find v(clk) when v(xmod.xretime.clk1)=$&level_high fall=1
meas tran delay_vih_v find v(clk) when v(xmod.xretime.clk1)=$&level_low fall=last
let clk_vil = min(buffer_vil_v, delay_vil_v)
let clk_vih = max(buffer_vih_v, delay_vih_v)
if clk_vil ge buffer_vm_v | clk_vih le buffer_vm_v
  echo "Error: the clock stages' levels $&clk_vil V and $&clk_vih V do not bracket the threshold $&buffer_vm_v V"
  quit 1
end
echo "clk_vth_v = $&buffer_vm_v"
echo "clk_delay_vth_v = $&delay_vm_v"
echo "clk_vil_v = $&clk_vil"
echo "clk_vih_v = $&clk_vih"

* trim pins, each bit's inverter
foreach bit 0 1 2 3
  let trim_diff = v(xmod.xlf.xnetwork.trimb$bit) - v(trim$bit)
  meas tran trim_vm_v find v(trim$bit) when trim_diff=0
  meas tran trim_vil_v find v(trim$bit) when v(xmod.xlf.xnetwork.trimb$bit)=$&level_high fall=1
  meas tran trim_vih_v find v(trim$bit) when v(xmod.xlf.xnetwork.trimb$bit)=$&level_low fall=last
  if trim_vil_v ge trim_vm_v | trim_vih_v le trim_vm_v
    echo "Error: trim$bit levels $&trim_vil_v V and $&trim_vih_v V do not bracket its threshold $&trim_vm_v V"
    quit 1
  end
  echo "trim{$bit}_vth_v = $&trim_vm_v"
  echo "trim{$bit}_vil_v = $&trim_vil_v"
  echo "trim{$bit}_vih_v = $&trim_vih_v"
end

* dout drive, 100 mV from each rail and at half supply
let near_high = vsupply - 0.1
meas tran source_near_a find i(vsense_high) when v(force)=$&near_high
meas tran source_half_a find i(vsense_high) when v(force)=$&half
meas tran sink_near_a find i(vsense_low) when v(force)=0.1
meas tran sink_half_a find i(vsense_low) when v(force)=$&half
if source_near_a ge 0 | sink_near_a le 0
  echo "Error: the dout buffer copies did not take their states, $&source_near_a A high and $&sink_near_a A low"
  quit 1
end
let dout_rup_ohm = -0.1/source_near_a
let dout_rdown_ohm = 0.1/sink_near_a
let dout_ioh_ua = -source_half_a*1e6
let dout_iol_ua = sink_half_a*1e6
echo "dout_rup_ohm = $&dout_rup_ohm"
echo "dout_rdown_ohm = $&dout_rdown_ohm"
echo "dout_ioh_ua = $&dout_ioh_ua"
echo "dout_iol_ua = $&dout_iol_ua"

* trim pin capacitance at 1 MHz, every pin low and then every pin high
* reset undoes every alter, so the ac drive is set again after it.
save i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3)
foreach code 0 15
  alterparam trimcode = $code
  reset
  alter vtrimc acmag = 0
  foreach bit 0 1 2 3
    alter vtrim$bit acmag = 1
    ac lin 1 1meg 1meg
    let trim_cin_ff = -imag(i(vtrim$bit))/(2*pi*1e6)*1e15
    if trim_cin_ff le 0
      echo "Error: trim$bit reads $&trim_cin_ff fF at code $code"
      quit 1
    end
    if $code = 0
      echo "trim{$bit}_cin_low_ff = $&trim_cin_ff"
    else
      echo "trim{$bit}_cin_high_ff = $&trim_cin_ff"
    end
    alter vtrim$bit acmag = 0
  end
end
.endc
.end
