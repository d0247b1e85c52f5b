* StrongARM comparator with its clock buffer

.subckt comparator inp inn clk sb rb vdd vss

* clock buffer
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2n clkt clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2p clkt clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6

* tail, sized for a fast common-mode discharge
xtail tail clkt vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair, two units a side for a common-centroid layout
* Wider units cut tau_r at ss_cold, and l=0.18 keeps some matching.
xinp1 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6
xinp2 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6
xinn1 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6
xinn2 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18 ad=1.45 as=1.45 pd=10.6 ps=10.6

* cross-coupled latch
* lvt NMOS keeps gm up at ss_cold, where tau_r is set.
xlatn1 sb rb dinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatn2 rb sb dinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp1 sb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlatp2 rb sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset while clk is low
xrst1 sb clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrst2 rb clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrst3 dinp clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst4 dinn clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
