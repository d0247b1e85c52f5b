* comparator-to-DAC path into the loop filter, for the eld and delay-law benches
* The deck drives ypsrc and ynsrc about ycm, and includes the cells.
.include dac_path_common.sp

* DAC switches and resistors
xswitch1p drvp d1p vrefp vrefn vdd 0 dac_switch
xswitch1n drvn d1n vrefp vrefn vdd 0 dac_switch
xswitch2p drvp d2p vrefp vrefn vdd 0 dac_switch
xswitch2n drvn d2n vrefp vrefn vdd 0 dac_switch
xresistor d1p d1n d2p d2n g1p g1n g2p g2n 0 dac_resistor

* DAC current ammeters
vdac1p g1p vg1p 0
vdac1n g1n vg1n 0
vdac2p g2p vg2p 0
vdac2n g2n vg2n 0

* loop filter and its bias, input held at the common mode behind the charge amplifier
vincm incm 0 {(vrefp+vrefn)/2}
rinp incm inp 100
rinn incm inn 100
cinp inp 0 1p
cinn inn 0 1p
xloopfilter inp inn vg1p vg1n vg2p vg2n yp yn vrefp vrefn trim0 trim1 trim2 trim3 ib1 ib2 vdd 0 loop_filter
xbias ib1 ib2 vdd vdd 0 bias

* estimated loads of the DAC wires
cwd1p d1p 0 8f
cwd1n d1n 0 8f
cwd2p d2p 0 8f
cwd2n d2n 0 8f

* The integrators have no DC feedback, so they need a balanced operating point. The virtual
* grounds start at the common mode, because the DAC common mode at this point is not the one
* it has in operation.
.ic v(vg1p)={(vrefp+vrefn)/2} v(vg1n)={(vrefp+vrefn)/2} v(vg2p)={(vrefp+vrefn)/2} v(vg2n)={(vrefp+vrefn)/2}
