* Balancing input DC for the loop filter with its DACs held
*
* The deck names its input sources vinp and vinn and its loop filter xlf (yp and yn on
* top-level nodes), and holds the DAC far ends d1p, d1n, d2p and d2n at the references.
.control
* The search state lives in the const plot, since each op makes a new plot and a string
* variable would keep only six digits.
setplot const
let balance_cm = (@vinp[dc] + @vinn[dc])/2
op
let balance_now = v(d1n) - v(d1p)
set balance_plot = $curplot
setplot const
* a 100 mV window about the DAC1 level, since Rin = Rd1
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

* x1 that cancels DAC2 through R21 (20 kOhm) against Rd2 (43.2 kOhm)
let x1_mv = 1000*(v(xlf.x1p) - v(xlf.x1n))
let y_mv = 1000*(v(yp) - v(yn))
let balance_x1_mv = 1000*(v(d2n) - v(d2p))*20/43.2
echo "x1_mv = $&x1_mv"
echo "y_mv = $&y_mv"
if abs(x1_mv - balance_x1_mv) > 50 | abs(y_mv) > 50
  echo "Error: no balanced operating point, x1 = $&x1_mv mV against $&balance_x1_mv mV, y = $&y_mv mV"
  quit 1
end
.endc
