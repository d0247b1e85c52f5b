* Retiming latch on a delayed clock

.subckt retime q qb clk rq rqb vdd vss

* clock delay chain
* The two middle stages are long-channel inverters with lvt PMOS. Their current is set by mobility
* more than by threshold, so the delay at ss_cold and ff_hot stays within about 10 % of tt.
* The first stage is small to keep the load on clk light.
xd1n clk1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p clk1 clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n clk2 clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p clk2 clk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n clk3 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p clk3 clk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n clk_delayed clk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4p clk_delayed clk3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate, sn = nand(q, clk_delayed) and rn = nand(qb, clk_delayed)
* clk_delayed arrives last, so it drives the top NMOS.
xsnpa sn q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnpb sn clk_delayed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnnb sn clk_delayed snmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsnna snmid q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnpa rn qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnpb rn clk_delayed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnnb rn clk_delayed rnmid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnna rnmid qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output latch, rq = nand(sn, rqb) and rqb = nand(rn, rq)
* Skewed like the SR latch. A wide PMOS on sn or rn pulls its output up, and a wide top NMOS on
* the cross-coupled input then pulls the other output down. The narrow PMOS only holds the state.
xrqpa rq sn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqpb rq rqb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrqnb rq rqb rqmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqna rqmid sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrqbpa rqb rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqbpb rqb rq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrqbnb rqb rq rqbmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqbna rqbmid rn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends retime
