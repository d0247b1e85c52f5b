* kemdelta3: third-order single-bit CT delta-sigma modulator, the product's second mode
.subckt modulator3 inp inn clk vrefp vrefn trim0 trim1 trim2 trim3 rtest_a rtest_b ctest_a ctest_b dout vdd vss

* bias and loop filter
xbias ib1 ib2 ib3 vdd vss bias
xlf inp inn vg1p vg1n vg2p vg2n vg3p vg3n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 ib3 vdd vss loop_filter3

* quantiser
xcmp yp yn clk sb rb vdd vss comparator
xlatch sb rb q qb dout vdd vss sr_latch

* decision retimed on a delayed clock, as in the second-order mode
xretime q qb clk rq rqb vdd vss retime

* feedback DACs, one switch per resistor end
xdrv rq rqb drvp drvn vdd vss dac_driver
xsw1p drvp dac1p vrefp vrefn vdd vss dac_switch
xsw1n drvn dac1n vrefp vrefn vdd vss dac_switch
xsw2p drvp dac2p vrefp vrefn vdd vss dac_switch
xsw2n drvn dac2n vrefp vrefn vdd vss dac_switch
xsw3p drvp dac3p vrefp vrefn vdd vss dac_switch
xsw3n drvn dac3n vrefp vrefn vdd vss dac_switch
xrd dac1p dac1n dac2p dac2n dac3p dac3n vg1p vg1n vg2p vg2n vg3p vg3n vss dac_resistor3

* trim replica on its own test pins
xtrim rtest_a rtest_b ctest_a ctest_b vss trim_replica

* estimated loads of the wires between cells, which are not drawn
cw_yp yp vss 10f
cw_yn yn vss 10f
cw_sb sb vss 4f
cw_rb rb vss 4f
cw_q q vss 4f
cw_qb qb vss 4f
cw_rq rq vss 4f
cw_rqb rqb vss 4f
cw_drvp drvp vss 20f
cw_drvn drvn vss 20f
cw_dac1p dac1p vss 8f
cw_dac1n dac1n vss 8f
cw_dac2p dac2p vss 8f
cw_dac2n dac2n vss 8f
cw_dac3p dac3p vss 8f
cw_dac3n dac3n vss 8f
cw_clk clk vss 10f
.ends modulator3
