* RC trim replica with test pins
.subckt trim_replica rtop rbot ctop cbot vss
* same unit as Rin, R21 and Rd1
xr rtop rbot vss sky130_fd_pr__res_high_po_1p41 l=20.5
* same unit as the C1 trim array's LSB
xc ctop cbot sky130_fd_pr__cap_mim_m3_1 w=9.39 l=9.39
.ends trim_replica
