* Balancing input DC for a loop filter with its DACs held, shared by both modes
*
* The deck names its input sources vinp and vinn and its loop filter xlf (yp and yn on
* top-level nodes), holds the DAC far ends at the references, and sets balance_scale to the
* ratio Rin/Rd1.
.control
* The search state lives in the const plot, since each op makes a new plot and a string
* variable would keep only six digits.
setplot const
let balance_cm = (@vinp[dc] + @vinn[dc])/2
op
let balance_now = (v(d1n) - v(d1p))*$balance_scale
set balance_plot = $curplot
setplot const
* a 100 mV window about the input that balances DAC1
let balance_lo = {$balance_plot}.balance_now - 0.05
let balance_hi = balance_lo + 0.1
* y of 10 V marks an end not yet simulated
let balance_ylo = -10
let balance_yhi = 10
let balance_y = 10
let balance_step = 0

* Bisection while an end of the window has y at a rail, then false position once both ends
* lie inside y's linear range, until y is within 1 mV of zero. In the second-order loop filter the
* resonator closes a DC loop from y to the first summing node, so there 1 mV of y is 16 uV at the
* input (Rin/Rres).
while balance_step < 24 & abs(balance_y) > 1e-3
  if abs(balance_ylo) < 1 & abs(balance_yhi) < 1
    let balance_vin = balance_lo - (balance_hi - balance_lo)*balance_ylo/(balance_yhi - balance_ylo)
  else
    let balance_vin = (balance_lo + balance_hi)/2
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
.endc
