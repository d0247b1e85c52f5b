* power bench run, shared by both modes
* tolerance and maximum step from the convergence checks in the design failures
.option reltol=1e-3

.control
* saved after the trim search, which reads its own currents
save v(vdd) v(vrefp) v(vrefn) i(vdd) i(vrefp) i(vrefn)
tran 0.5n 5.3u 0 0.5n
let p_vdd = -v(vdd)*i(vdd)
let p_vrefp = -v(vrefp)*i(vrefp)
let p_vrefn = -v(vrefn)*i(vrefn)
meas tran vdd_w avg p_vdd from=1.29u to=5.29u
meas tran vrefp_w avg p_vrefp from=1.29u to=5.29u
meas tran vrefn_w avg p_vrefn from=1.29u to=5.29u

* a reference that sinks current is counted by the magnitude of its power
let total_mw = (abs(vdd_w) + abs(vrefp_w) + abs(vrefn_w))*1e3
let vdd_mw = vdd_w*1e3
let vrefp_mw = vrefp_w*1e3
let vrefn_mw = vrefn_w*1e3
echo "vdd_mw = $&vdd_mw"
echo "vrefp_mw = $&vrefp_mw"
echo "vrefn_mw = $&vrefn_mw"
echo "total_mw = $&total_mw"
.endc
