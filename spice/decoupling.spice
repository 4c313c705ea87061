.subckt decoupling vrefp vrefn vcm vss

* sized to hold 20 pf and 10 pf at the low cap corner
xcref0 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcref1 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcref2 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcref3 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xcref4 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xccm0 vcm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xccm1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
xccm2 vcm vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ends
