dac_switch: on resistance in both states into its DAC resistor
.include ../cells/dac_switch.spice

.param vdd=1.8 vrefp=1.4 vrefn=0.4

vsupply vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* gate at either rail, as the driver holds it between edges
.param gate=0
vgate gate 0 {gate}
rgate gate in 50

* far end into one Rd1 half (four 1p41 units) and a virtual ground at the common mode
xswitch in out vrefp vrefn vdd 0 dac_switch
xr1 out r1 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr2 r1 r2 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr3 r2 r3 0 sky130_fd_pr__res_high_po_1p41 l=20.5
xr4 r3 vg 0 sky130_fd_pr__res_high_po_1p41 l=20.5
vground vg 0 {(vrefp+vrefn)/2}

.control
* Results go to the const plot, which the second operating point can still read.
* PMOS on
op
set run_plot = $curplot
setplot const
let ron_pmos = ({$run_plot}.v(vrefp) - {$run_plot}.v(out))/{$run_plot}.i(vground)
let gate_high = {$run_plot}.v(vdd)

* NMOS on
alter vgate dc = $&gate_high
op
set run_plot = $curplot
setplot const
let ron_nmos = ({$run_plot}.v(out) - {$run_plot}.v(vrefn))/(-{$run_plot}.i(vground))

echo "ron_pmos_ohm = $&ron_pmos"
echo "ron_nmos_ohm = $&ron_nmos"
let ron_worst = ron_pmos
if ron_nmos > ron_worst
  let ron_worst = ron_nmos
end
echo "ron_ohm = $&ron_worst"
.endc
.end
