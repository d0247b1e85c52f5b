* Balanced operating point of the third-order loop filter, and its check
.include balance_search.sp

.control
* x1 that cancels DAC2 through R21 (25.56 kOhm) against Rd2 (34.67 kOhm), and x2 that cancels
* DAC3 through R32 (18.40 kOhm) against Rd3 (31.40 kOhm)
let x1_mv = 1000*(v(xlf.x1p) - v(xlf.x1n))
let x2_mv = 1000*(v(xlf.x2p) - v(xlf.x2n))
let y_mv = 1000*(v(yp) - v(yn))
let balance_x1_mv = 1000*(v(d2n) - v(d2p))*25.56/34.67
let balance_x2_mv = 1000*(v(d3n) - v(d3p))*18.40/31.40
echo "x1_mv = $&x1_mv"
echo "x2_mv = $&x2_mv"
echo "y_mv = $&y_mv"
if abs(x1_mv - balance_x1_mv) > 50 | abs(x2_mv - balance_x2_mv) > 50 | abs(y_mv) > 50
  echo "Error: no balanced operating point, x1 = $&x1_mv mV against $&balance_x1_mv mV, x2 = $&x2_mv mV against $&balance_x2_mv mV, y = $&y_mv mV"
  quit 1
end
.endc
