v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path cells/modulator.spice])"
}
V {}
S {}
E {}
L 4 -150 -160 150 -160 {}
L 4 -150 140 150 140 {}
L 4 -150 -160 -150 140 {}
L 4 150 -160 150 140 {}
B 5 -172.5 -122.5 -167.5 -117.5 {name=inp dir=in}
L 4 -170 -120 -150 -120 {}
T {inp} -145 -124 0 0 0.2 0.2 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=inn dir=in}
L 4 -170 -100 -150 -100 {}
T {inn} -145 -104 0 0 0.2 0.2 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=clk dir=in}
L 4 -170 0 -150 0 {}
T {clk} -145 -4 0 0 0.2 0.2 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=vrefp dir=in}
L 4 -170 -60 -150 -60 {}
T {vrefp} -145 -64 0 0 0.2 0.2 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=vrefn dir=in}
L 4 -170 -40 -150 -40 {}
T {vrefn} -145 -44 0 0 0.2 0.2 {}
B 5 -172.5 97.5 -167.5 102.5 {name=trim0 dir=in}
L 4 -170 100 -150 100 {}
T {trim0} -145 96 0 0 0.2 0.2 {}
B 5 -172.5 77.5 -167.5 82.5 {name=trim1 dir=in}
L 4 -170 80 -150 80 {}
T {trim1} -145 76 0 0 0.2 0.2 {}
B 5 -172.5 57.5 -167.5 62.5 {name=trim2 dir=in}
L 4 -170 60 -150 60 {}
T {trim2} -145 56 0 0 0.2 0.2 {}
B 5 -172.5 37.5 -167.5 42.5 {name=trim3 dir=in}
L 4 -170 40 -150 40 {}
T {trim3} -145 36 0 0 0.2 0.2 {}
B 5 167.5 37.5 172.5 42.5 {name=rtest_a dir=inout}
L 4 150 40 170 40 {}
T {rtest_a} 145 36 0 1 0.2 0.2 {}
B 5 167.5 57.5 172.5 62.5 {name=rtest_b dir=inout}
L 4 150 60 170 60 {}
T {rtest_b} 145 56 0 1 0.2 0.2 {}
B 5 167.5 77.5 172.5 82.5 {name=ctest_a dir=inout}
L 4 150 80 170 80 {}
T {ctest_a} 145 76 0 1 0.2 0.2 {}
B 5 167.5 97.5 172.5 102.5 {name=ctest_b dir=inout}
L 4 150 100 170 100 {}
T {ctest_b} 145 96 0 1 0.2 0.2 {}
B 5 167.5 -2.5 172.5 2.5 {name=dout dir=out}
L 4 150 0 170 0 {}
T {dout} 145 -4 0 1 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} 0 -155 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 0 122 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 155 -180 0 0 0.2 0.2 {}
