* StrongARM comparator with its clock buffer

.subckt comparator inp inn clk sb rb vdd vss

* clock buffer
xbuf1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf2n clk_tail clkb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xbuf2p clk_tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6

* tail, wide for a fast common-mode discharge
xtail tail clk_tail vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* input pair, two units a side for a common-centroid layout
* Wide units cut tau_r at ss_cold, and l=0.18 keeps some matching.
xinp1 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6
xinp2 drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6
xinn1 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6
xinn2 drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled latch
* lvt NMOS keeps gm up at ss_cold, where tau_r is set.
xlatn1 set_latch reset_latch drain_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatn2 reset_latch set_latch drain_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xlatp1 set_latch reset_latch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6
xlatp2 reset_latch set_latch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6

* reset while clk is low
xrst1 set_latch clk_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrst2 reset_latch clk_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrst3 drain_p clk_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrst4 drain_n clk_tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* The SR latch loads sb and rb differently in its two states, which gave the latch nodes about
* 1.7 mV of memory of the last decision. Both buffers sit in the same state at every decision,
* so the latch nodes see equal loads. At small inputs the latch nodes dip together to about
* 0.8 V, a little below the first inverter's threshold, before they part, and the second
* inverter keeps sb and rb high through it (the eld bench prints the lowest level).
xset1n set_buffer set_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset1p set_buffer set_latch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset2n sb set_buffer vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xset2p sb set_buffer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset1n reset_buffer reset_latch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset1p reset_buffer reset_latch vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset2n rb reset_buffer vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xreset2p rb reset_buffer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends comparator
