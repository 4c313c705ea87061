cal bench: quantizer trim through the adder with the calibration logic
.include $ROOT/spice/quantizer.spice
.param vsup={vdd}

* supply ramp
vdd vdd 0 pwl(0 0 20n {vsup})
vss vss 0 0

* references all at vcm, so every ladder tap sits there
vvcm cm 0 0.9
rvrefp cm vrefp 20
rvrefn cm vrefn 20
rvcm cm vcm 20
xcref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* clock, first falling edge at 50 ns
vclk clk0 0 pulse({vsup} 0 50n 0.1n 0.1n 12.4n 25n)
rclk clk0 clk 50

* one level a clock, changed just after each rising clock edge. At the comparator (adder
* gain near 0.1) they are a 20-step sweep over +-36 mV before trim, zero while calibrating,
* pairs at +-2, 4, 6 and 8 mV for the decision time, then 0.4 mV steps from -3.3 to
* +3.3 mV and one at +6 mV. The sweep after trim starts from the last pair level, at -8 mV.
vinp srcp 0 pwl(
+ 0 0.9 62.5n 0.72 87.5n 0.72 88.5n 0.738947 112.5n 0.738947 113.5n 0.757895 137.5n 0.757895
+ 138.5n 0.776842 162.5n 0.776842 163.5n 0.795789 187.5n 0.795789 188.5n 0.814737 212.5n 0.814737
+ 213.5n 0.833684 237.5n 0.833684 238.5n 0.852632 262.5n 0.852632 263.5n 0.871579 287.5n 0.871579
+ 288.5n 0.890526 312.5n 0.890526 313.5n 0.909474 337.5n 0.909474 338.5n 0.928421 362.5n 0.928421
+ 363.5n 0.947368 387.5n 0.947368 388.5n 0.966316 412.5n 0.966316 413.5n 0.985263 437.5n 0.985263
+ 438.5n 1.00421 462.5n 1.00421 463.5n 1.02316 487.5n 1.02316 488.5n 1.04211 512.5n 1.04211
+ 513.5n 1.06105 537.5n 1.06105 538.5n 1.08 562.5n 1.08 563.5n 0.9 1537.5n 0.9 1538.5n 0.855
+ 1562.5n 0.855 1563.5n 0.91 1587.5n 0.91 1588.5n 0.89 1612.5n 0.89 1613.5n 0.92 1637.5n 0.92
+ 1638.5n 0.88 1662.5n 0.88 1663.5n 0.93 1687.5n 0.93 1688.5n 0.87 1712.5n 0.87 1713.5n 0.94
+ 1737.5n 0.94 1738.5n 0.86 1762.5n 0.86 1763.5n 0.884 1787.5n 0.884 1788.5n 0.886 1812.5n 0.886
+ 1813.5n 0.888 1837.5n 0.888 1838.5n 0.89 1862.5n 0.89 1863.5n 0.892 1887.5n 0.892 1888.5n 0.894
+ 1912.5n 0.894 1913.5n 0.896 1937.5n 0.896 1938.5n 0.898 1962.5n 0.898 1963.5n 0.9 1987.5n 0.9
+ 1988.5n 0.902 2012.5n 0.902 2013.5n 0.904 2037.5n 0.904 2038.5n 0.906 2062.5n 0.906 2063.5n 0.908
+ 2087.5n 0.908 2088.5n 0.91 2112.5n 0.91 2113.5n 0.912 2137.5n 0.912 2138.5n 0.914 2162.5n 0.914
+ 2163.5n 0.916 2187.5n 0.916 2188.5n 0.93)
binn srcn 0 v=1.8-v(srcp)
rinp srcp inp 200
rinn srcn inn 200

xclkgen clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* integrator switch gates on every phase, from the gate area in integrator1 and integrator2
cp1 p1 vss 170f
cp1b p1b vss 640f
cp1d p1d vss 300f
cp1db p1db vss 1.15p
cp2 p2 vss 470f
cp2b p2b vss 1.77p
cp2d p2d vss 350f
cp2db p2db vss 280f

xadder inp inn vcm vcm vcm vcm qp qn vcm p1 p1b p2d p2db cal vdd vss adder

xquant qp qn vrefp vrefn vcm lat cal
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ d0 d1 d2 d3 vdd vss quantizer

* dac unit gates on each decision
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f

* calibration logic, reset released 5 ns after falling edge 18. cal rises three rising
* edges later, after the last level before trim is latched.
vrst rst0 0 pwl(0 0 505n 0 505.1n {vsup})
abridge_in [clk rst0 d3 d2 d1 d0] [lclk lrst ld3 ld2 ld1 ld0] to_logic
acal [lclk lrst ld3 ld2 ld1 ld0]
+ [lcal ldone l0_4 l0_3 l0_2 l0_1 l0_0 l1_4 l1_3 l1_2 l1_1 l1_0
+ l2_4 l2_3 l2_2 l2_1 l2_0 l3_4 l3_3 l3_2 l3_1 l3_0] cal_logic
abridge_out [lcal ldone l0_4 l0_3 l0_2 l0_1 l0_0 l1_4 l1_3 l1_2 l1_1 l1_0
+ l2_4 l2_3 l2_2 l2_1 l2_0 l3_4 l3_3 l3_2 l3_1 l3_0]
+ [cal done t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0] from_logic
.model to_logic adc_bridge(in_low={0.4*vsup} in_high={0.6*vsup} rise_delay=100p fall_delay=100p)
.model cal_logic d_cosim(simulation="$ROOT/build/cosim/cal_ctrl_cosim" delay=100p)
.model from_logic dac_bridge(out_low=0 out_high={vsup} out_undef={0.5*vsup} t_rise=100p t_fall=100p)

* sub-millivolt decisions need a tighter tolerance than the default
.option reltol=1e-4
* ngspice drops trtol to 1 once XSPICE devices are present, which triples the time points;
* xtrtol keeps the analog default, and the logic samples decisions 9 ns after they settle.
* A looser xtrtol is not safe. At 70 the comparators decided 1 at -3.2 mV after trim.
.option klu xtrtol=7

* flat stretches between clock edges take steps of up to 2 ns, longer than the print step
.control
set num_threads=1
save v(clk) v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
tran 0.5n 2210n 0 2n
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3)
wrdata logic.txt v(clk) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
.endc
.end
