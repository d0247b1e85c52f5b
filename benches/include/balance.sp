* Balancing input DC for the loop filter with its DACs held
*
* The integrators have no DC feedback, so with the DAC far ends held in one NRZ state an
* operating point exists only where the input cancels DAC1. This fragment bisects the
* differential DC of the input sources on the sign of y, then checks that both OTAs sit
* within 50 mV of their balanced outputs (x1 cancelling DAC2 through R21, and y at zero).
* It takes 23 op runs and prints x1_mv and y_mv.
*
* The deck must provide:
*   vinp, vinn     input sources (behind the source impedance), DC altered here; the
*                  common mode is kept from their DC values in the deck
*   xlf            the loop filter instance, with x1p and x1n inside it and its yp and yn
*                  ports on top-level nodes yp and yn
*   d1p d1n        DAC1 far ends, held at vrefp or vrefn by plain sources or dac_switch cells
*   d2p d2n        DAC2 far ends, held the same way
* The search window is 50 mV either side of v(d1n) - v(d1p), which assumes Rin = Rd1, and
* the x1 check assumes R21/Rd2 = 20/53.4. The result is left in the const plot as
* balance_vin (differential input, V), with the circuit at that operating point.
.control
* The search state lives in the const plot, since each op makes a new plot and a string
* variable would keep only six digits.
setplot const
let balance_cm = (@vinp[dc] + @vinn[dc])/2
op
let balance_now = v(d1n) - v(d1p)
set balance_plot = $curplot
setplot const
let balance_lo = {$balance_plot}.balance_now - 0.05
let balance_hi = balance_lo + 0.1
let balance_ylo = -1
let balance_yhi = 1
let balance_step = 0

* bisection on the sign of y, then two false-position steps
repeat 22
  if balance_step < 20
    let balance_vin = (balance_lo + balance_hi)/2
  else
    let balance_vin = balance_lo - (balance_hi - balance_lo)*balance_ylo/(balance_yhi - balance_ylo)
  end
  let balance_vp = balance_cm + balance_vin/2
  let balance_vn = balance_cm - balance_vin/2
  alter vinp dc = balance_vp
  alter vinn dc = balance_vn
  op
  let balance_now = v(yp) - v(yn)
  set balance_plot = $curplot
  setplot const
  let balance_y = {$balance_plot}.balance_now
  if balance_y > 0
    let balance_hi = balance_vin
    let balance_yhi = balance_y
  else
    let balance_lo = balance_vin
    let balance_ylo = balance_y
  end
  let balance_step = balance_step + 1
end
setplot $balance_plot

* x1 that cancels DAC2 through R21
let x1_mv = 1000*(v(xlf.x1p) - v(xlf.x1n))
let y_mv = 1000*(v(yp) - v(yn))
let balance_x1_mv = 1000*(v(d2n) - v(d2p))*20/53.4
echo "x1_mv = $&x1_mv"
echo "y_mv = $&y_mv"
if abs(x1_mv - balance_x1_mv) > 50 | abs(y_mv) > 50
  echo "Error: no balanced operating point, x1 = $&x1_mv mV against $&balance_x1_mv mV, y = $&y_mv mV"
  quit 1
end
.endc
