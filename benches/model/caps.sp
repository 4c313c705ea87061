capacitors of the loop filter and the adder, and the ladder taps

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/quantizer.spice

vdd vdd 0 {vdd}
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 20
ccm vcm 0 10p
vrefp_src vrefp_ideal 0 1.3
vrefn_src vrefn_ideal 0 0.5
rrefp vrefp_ideal vrefp 20
rrefn vrefn_ideal vrefn 20
cref vrefp vrefn 20p

* every top plate on one ac source, 1 v at 1 mhz
vtop top_src 0 dc 0.9 ac 1
rtop top_src top 20

* dac units as integrator1 orders them, input switches on, each bottom plate returned through its own source
.subckt unit_return node
vsense node return dc 0
rsense return mid 20
vret mid 0 dc 0.9
.ends
xdac0 top top b0p b0n 0 vdd 0 0 vdd vrefp vrefn vdd 0 dac_unit
xdac1 top top b1p b1n 0 vdd 0 0 vdd vrefp vrefn vdd 0 dac_unit
xdac2 top top b2p b2n 0 vdd 0 0 vdd vrefp vrefn vdd 0 dac_unit
xdac3 top top b3p b3n 0 vdd 0 0 vdd vrefp vrefn vdd 0 dac_unit
xr0p b0p unit_return
xr0n b0n unit_return
xr1p b1p unit_return
xr1n b1n unit_return
xr2p b2p unit_return
xr2n b2n unit_return
xr3p b3p unit_return
xr3n b3n unit_return

* ci1, eight units each side
xci0p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci1p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci2p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci3p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci4p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci5p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci6p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci7p top ci1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci0n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci1n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci2n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci3n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci4n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci5n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci6n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci7n top ci1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xrci1p ci1p unit_return
xrci1n ci1n unit_return

* cs2 and ci2 as integrator2 orders them
xcs2p top cs2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xcs2n top cs2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci20p top ci2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci21p top ci2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci20n top ci2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci21n top ci2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xrcs2p cs2p unit_return
xrcs2n cs2n unit_return
xrci2p ci2p unit_return
xrci2n ci2n unit_return

* adder in phi1 with the quantizer in reset, its outputs driven differentially
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 200
rinn inn_src inn 200
vx x_src 0 0.9
rx1p x_src x1p 200
rx1n x_src x1n 200
rx2p x_src x2p 200
rx2n x_src x2n 200
xadd inp inn x1p x1n x2p x2n qp qn vcm vdd 0 0 vdd 0 vdd 0 adder
xquant qp qn vrefp vrefn vcm 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ d0 d1 d2 d3 vdd 0 quantizer
vqp qp_src 0 dc 0.9 ac 0.5
vqn qn_src 0 dc 0.9 ac -0.5
rqp qp_src qp 20
rqn qn_src qn 20


.control
set num_threads=1
op
let tap_inner = (v(xquant.tp1) - v(xquant.tn1))/(v(vrefp) - v(vrefn))
let tap_outer = (v(xquant.tp3) - v(xquant.tn3))/(v(vrefp) - v(vrefn))
print tap_inner tap_outer

ac lin 1 1meg 1meg
let omega = 2*pi*1e6
foreach unit 0 1 2 3
  let cdac{$unit}_p = imag(i(v.xr{$unit}p.vsense)/(v(top) - v(xdac{$unit}.botp)))/omega
  let cdac{$unit}_n = imag(i(v.xr{$unit}n.vsense)/(v(top) - v(xdac{$unit}.botn)))/omega
  let cdac{$unit} = (cdac{$unit}_p + cdac{$unit}_n)/2
  print cdac{$unit}_p cdac{$unit}_n cdac{$unit}
end
foreach name ci1 cs2 ci2
  let {$name}_p = imag(i(v.xr{$name}p.vsense)/(v(top) - v({$name}p)))/omega
  let {$name}_n = imag(i(v.xr{$name}n.vsense)/(v(top) - v({$name}n)))/omega
  let {$name} = ({$name}_p + {$name}_n)/2
  print {$name}_p {$name}_n {$name}
end
let adder_c_p = imag(-i(vqp)/v(qp))/omega
let adder_c_n = imag(-i(vqn)/v(qn))/omega
let adder_c_total = (adder_c_p + adder_c_n)/2
print adder_c_p adder_c_n adder_c_total
.endc

.end
