* Balanced operating point of the second-order loop filter, and its check
.include balance_search.sp

.control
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
