Bias start-up from 1 us and 1 ms supply ramps into both OTAs
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice

* supply ramp from zero, 1 us first and 1 ms second
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias into the OTAs' ibias pins through ammeters
xbias ib1 ib2 vdd vdd 0 bias
vsense1 ib1 ibias1 0
vsense2 ib2 ibias2 0

* OTAs with inputs and vcm at half the supply, outputs on 20 kOhm loads
ecm cm 0 vdd 0 0.5
xota1 cm cm out1p out1n cm ibias1 vdd 0 ota1
xota2 cm cm out2p out2n cm ibias2 vdd 0 ota2
rload1p out1p cm 20k
rload1n out1n cm 20k
rload2p out2p cm 20k
rload2n out2n cm 20k

.control
set senses = ( 1 2 )
.endc
.include include/startup_run.sp
.end
