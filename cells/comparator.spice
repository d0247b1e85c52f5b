* StrongARM comparator with its clock buffer

.subckt comparator inp inn clk sb rb vdd vss

* clock buffer
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf2n clkt clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuf2p clkt clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail
xtail tail clkt vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, two units a side for a common-centroid layout
xinp1 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp2 dinp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn1 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn2 dinn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
xlatn1 sb rb dinp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatn2 rb sb dinn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatp1 sb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatp2 rb sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset while clk is low
xrst1 sb clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst2 rb clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst3 dinp clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst4 dinn clkt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
