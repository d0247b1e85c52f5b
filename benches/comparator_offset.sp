comparator offset: input-referred decision threshold at y's common mode, by bisection
.include ../cells/comparator.spice
.include ../cells/sr_latch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4
.param vprevious=0.1

* supply
vsupply vdd 0 {vdd}

* clock, 50 MHz through 50 Ohm with 100 ps edges
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* input at y's common mode through the second OTA's output impedance
* The first decision takes vprevious, so the second, at the trial input, follows a known one.
vycm ycm 0 {(vrefp+vrefn)/2}
vtrialp trialp ycm 0
vtrialn ycm trialn 0
vpreviousp ypsrc trialp pwl(0 {vprevious/2} 15.5n {vprevious/2} 16n 0)
vpreviousn trialn ynsrc pwl(0 {vprevious/2} 15.5n {vprevious/2} 16n 0)
ryp ypsrc cmpp 500
ryn ynsrc cmpn 500

* comparator into the SR latch
xcomparator cmpp cmpn clk sb rb vdd 0 comparator
xlatch sb rb q qb dout vdd 0 sr_latch

* wire loads between the blocks
cwcmpp cmpp 0 10f
cwcmpn cmpn 0 10f
cwclk clk 0 10f
cwsb sb 0 4f
cwrb rb 0 4f
cwq q 0 4f
cwqb qb 0 4f

.control
save v(sb) v(rb)
option reltol=1e-4
setplot const
let search_half = 0.1
let threshold_after_set = 0
let threshold_after_reset = 0

* one search after a set decision, one after a reset decision
foreach previous 0.1 -0.1
  alterparam vprevious = $previous
  reset
  setplot const
  let search_low = -search_half
  let search_high = search_half
  repeat 13
    let trial = (search_low + search_high)/2
    let trial_half = trial/2
    alter vtrialp dc = trial_half
    alter vtrialn dc = trial_half
    tran 10p 29n 0 20p
    meas tran sb_end find v(sb) at=28.5n
    meas tran rb_end find v(rb) at=28.5n
    let decision = rb_end - sb_end
    set trial_plot = $curplot
    setplot const
    let trial_decision = {$trial_plot}.decision
    if trial_decision > 0
      let search_high = trial
    else
      let search_low = trial
    end
    destroy $trial_plot
  end

  * A threshold outside the window leaves one end where it started.
  if search_high > search_half - 1u | search_low < 1u - search_half
    echo "Error: the decision threshold lies outside +-100 mV"
    quit 1
  end
  if $previous > 0
    let threshold_after_set = (search_low + search_high)/2
  else
    let threshold_after_reset = (search_low + search_high)/2
  end
end

let vos_mv = 1000*(threshold_after_set + threshold_after_reset)/2
let vos_abs_mv = abs(vos_mv)
let vos_after_set_mv = 1000*threshold_after_set
let vos_after_reset_mv = 1000*threshold_after_reset
let hysteresis_mv = vos_after_set_mv - vos_after_reset_mv
echo "vos_mv = $&vos_mv"
echo "vos_abs_mv = $&vos_abs_mv"
echo "vos_after_set_mv = $&vos_after_set_mv"
echo "vos_after_reset_mv = $&vos_after_reset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
