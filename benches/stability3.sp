kemdelta3 stability: loop gains of the three integrators and their CMFB loops at the balanced operating point
.include ../cells/loop_filter3.spice
.include ../cells/dac_resistor3.spice
.include ../cells/trim_replica.spice
.include ../cells/bias.spice
.include ../cells/comparator.spice

* Loop filter with each loop broken in place. The break sources are 0 V at DC and carry
* the voltage or current injection of one loop at a time (Tian's method).
.subckt stability_filter3 inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd vss
xnetwork inp inn vg1p vg1n x1p x1n vg2p vg2n x2p x2n vg3p vg3n yp yn vcm vrefp vrefn trim0 trim1 trim2 trim3 vdd vss loop_network3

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
vbreak2p x2p o2p dc 0 ac 0
vbreak2n x2n o2n dc 0 ac 0 180
iinject2p 0 x2p dc 0 ac 0
iinject2n 0 x2n dc 0 ac 0 180
vbreakcm2 cm2load cm2drive dc 0 ac 0
iinjectcm2 0 cm2load dc 0 ac 0

* third OTA
xamp3 vg3p vg3n o3p o3n cm3load ib3 vdd vss ota2_amplifier
xcmfb3 o3p o3n vcm cm3drive ib3 vdd vss ota2_cmfb
vbreak3p yp o3p dc 0 ac 0
vbreak3n yn o3n dc 0 ac 0 180
iinject3p 0 yp dc 0 ac 0
iinject3n 0 yn dc 0 ac 0 180
vbreakcm3 cm3load cm3drive dc 0 ac 0
iinjectcm3 0 cm3load dc 0 ac 0
.ends stability_filter3

.include include/held_loop_filter3.sp

xlf inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd 0 stability_filter3

.include include/balance3.sp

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
.endc

.control
set stage = 1
set loadp = xlf.x1p
set loadn = xlf.x1n
.endc
.include include/loop_gain.sp

.control
set stage = 2
set loadp = xlf.x2p
set loadn = xlf.x2n
.endc
.include include/loop_gain.sp

.control
set stage = 3
set loadp = yp
set loadn = yn
.endc
.include include/loop_gain.sp
.end
