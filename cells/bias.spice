* Beta-multiplier bias with start-up
.subckt bias ib1 ib2 ib3 vdd vss

* beta multiplier, K = 4, about 25 uA a branch at tt
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; unit device
xmn2 pbias nbias source vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=4.8 as=4.8 pd=34 ps=34 ; four units
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; long for line rejection
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; mirror diode
xr source vss vss sky130_fd_pr__res_high_po_1p41 l=14 ; 3.5k sets the current

* reference currents for the OTAs
xmo1 ib1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 into ota1
xmo2 ib2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 into ota2
xmo3 ib3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1:1 into ota3, tied off in the second-order mode

* Start-up. kick follows vdd through the weak pull-up while nbias is low, and xms3 then
* pulls pbias down into nbias. It needs only one NMOS threshold of supply.
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overrides the pull-up
xms3 pbias kick nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up injector
.ends bias
