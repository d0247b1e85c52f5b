Loop gains of both integrators and their CMFB loops at the balanced operating point
.include ../cells/loop_filter.spice
.include ../cells/dac_resistor.spice
.include ../cells/trim_replica.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

* Loop filter with each loop broken in place. The break sources are 0 V at DC and carry
* the voltage or current injection of one loop at a time (Tian's method).
.subckt stability_filter inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd vss
xnetwork inp inn vg1p vg1n x1p x1n vg2p vg2n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss loop_network

* first OTA, differential break at its outputs, common-mode break on its cmfb net
xamp1 vg1p vg1n o1p o1n cm1load ib1 vdd vss ota1_amplifier
xcmfb1 o1p o1n vcm cm1drive ib1 vdd vss ota1_cmfb
vbreak1p x1p o1p dc 0 ac 0
vbreak1n x1n o1n dc 0 ac 0 180
iinject1p 0 x1p dc 0 ac 0
iinject1n 0 x1n dc 0 ac 0 180
vbreakcm1 cm1load cm1drive dc 0 ac 0
iinjectcm1 0 cm1load dc 0 ac 0

* second OTA
xamp2 vg2p vg2n o2p o2n cm2load ib2 vdd vss ota2_amplifier
xcmfb2 o2p o2n vcm cm2drive ib2 vdd vss ota2_cmfb
vbreak2p yp o2p dc 0 ac 0
vbreak2n yn o2n dc 0 ac 0 180
iinject2p 0 yp dc 0 ac 0
iinject2n 0 yn dc 0 ac 0 180
vbreakcm2 cm2load cm2drive dc 0 ac 0
iinjectcm2 0 cm2load dc 0 ac 0
.ends stability_filter

.include include/held_loop_filter.sp

xlf inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 stability_filter

.include include/balance.sp

.control
* first virtual ground and OTA1 input stage headroom
let vg1_v = (v(vg1p) + v(vg1n))/2
let ota1_pair_margin_mv = 1000*(v(xlf.xamp1.midp) - v(xlf.xamp1.tail) - @m.xlf.xamp1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ota1_tail_margin_mv = 1000*(v(xlf.xamp1.tail) - @m.xlf.xamp1.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "vg1_v = $&vg1_v"
echo "ota1_pair_margin_mv = $&ota1_pair_margin_mv"
echo "ota1_tail_margin_mv = $&ota1_tail_margin_mv"

* Tian's method: T = (Tv Ti - 1)/(Tv + Ti + 2). Each break source runs from the driving
* side to the load side and each current source feeds the load side, so Tv is minus the
* driving-side voltage over the load-side voltage and Ti is i(break)/(Iinjected - i(break)),
* both on differential or common-mode quantities.
define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* first OTA, differential break
alter @v.xlf.vbreak1p[acmag] = 1
alter @v.xlf.vbreak1n[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(xlf.o1p) - v(xlf.o1n))/(v(xlf.x1p) - v(xlf.x1n))
set voltage_plot = $curplot
alter @v.xlf.vbreak1p[acmag] = 0
alter @v.xlf.vbreak1n[acmag] = 0
alter @i.xlf.iinject1p[acmag] = 1
alter @i.xlf.iinject1n[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreak1p) - i(v.xlf.vbreak1n)
let ti = ibreak/(2 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinject1p[acmag] = 0
alter @i.xlf.iinject1n[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ota1_ugf when tdb=0 fall=last
meas ac ota1_phase find tph when tdb=0 fall=last
let ota1_pm_deg = 180 + ota1_phase - 360*floor((360 + ota1_phase)/360)
let ota1_ugf_mhz = ota1_ugf/1e6
echo "ota1_pm_deg = $&ota1_pm_deg"
echo "ota1_ugf_mhz = $&ota1_ugf_mhz"

* second OTA, differential break
alter @v.xlf.vbreak2p[acmag] = 1
alter @v.xlf.vbreak2n[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(xlf.o2p) - v(xlf.o2n))/(v(yp) - v(yn))
set voltage_plot = $curplot
alter @v.xlf.vbreak2p[acmag] = 0
alter @v.xlf.vbreak2n[acmag] = 0
alter @i.xlf.iinject2p[acmag] = 1
alter @i.xlf.iinject2n[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreak2p) - i(v.xlf.vbreak2n)
let ti = ibreak/(2 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinject2p[acmag] = 0
alter @i.xlf.iinject2n[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ota2_ugf when tdb=0 fall=last
meas ac ota2_phase find tph when tdb=0 fall=last
let ota2_pm_deg = 180 + ota2_phase - 360*floor((360 + ota2_phase)/360)
let ota2_ugf_mhz = ota2_ugf/1e6
echo "ota2_pm_deg = $&ota2_pm_deg"
echo "ota2_ugf_mhz = $&ota2_ugf_mhz"

* first OTA, common-mode break
alter @v.xlf.vbreakcm1[acmag] = 1
ac dec 20 1k 10g
let tv = -v(xlf.cm1drive)/v(xlf.cm1load)
set voltage_plot = $curplot
alter @v.xlf.vbreakcm1[acmag] = 0
alter @i.xlf.iinjectcm1[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreakcm1)
let ti = ibreak/(1 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinjectcm1[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cmfb1_ugf when tdb=0 fall=last
meas ac cmfb1_phase find tph when tdb=0 fall=last
let cmfb1_pm_deg = 180 + cmfb1_phase - 360*floor((360 + cmfb1_phase)/360)
let cmfb1_ugf_mhz = cmfb1_ugf/1e6
echo "cmfb1_pm_deg = $&cmfb1_pm_deg"
echo "cmfb1_ugf_mhz = $&cmfb1_ugf_mhz"

* second OTA, common-mode break
alter @v.xlf.vbreakcm2[acmag] = 1
ac dec 20 1k 10g
let tv = -v(xlf.cm2drive)/v(xlf.cm2load)
set voltage_plot = $curplot
alter @v.xlf.vbreakcm2[acmag] = 0
alter @i.xlf.iinjectcm2[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreakcm2)
let ti = ibreak/(1 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinjectcm2[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cmfb2_ugf when tdb=0 fall=last
meas ac cmfb2_phase find tph when tdb=0 fall=last
let cmfb2_pm_deg = 180 + cmfb2_phase - 360*floor((360 + cmfb2_phase)/360)
let cmfb2_ugf_mhz = cmfb2_ugf/1e6
echo "cmfb2_pm_deg = $&cmfb2_pm_deg"
echo "cmfb2_ugf_mhz = $&cmfb2_ugf_mhz"
.endc
.end
