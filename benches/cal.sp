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
* pairs at +-3, 5 and 7 mV for the decision time, then 0.4 mV steps about zero.
vinp srcp 0 pwl(
+ 0 0.9 62.5n 0.7 112.5n 0.7 113.5n 0.72 137.5n 0.72 138.5n 0.738947
+ 162.5n 0.738947 163.5n 0.757895 187.5n 0.757895 188.5n 0.776842 212.5n 0.776842 213.5n 0.795789
+ 237.5n 0.795789 238.5n 0.814737 262.5n 0.814737 263.5n 0.833684 287.5n 0.833684 288.5n 0.852632
+ 312.5n 0.852632 313.5n 0.871579 337.5n 0.871579 338.5n 0.890526 362.5n 0.890526 363.5n 0.909474
+ 387.5n 0.909474 388.5n 0.928421 412.5n 0.928421 413.5n 0.947368 437.5n 0.947368 438.5n 0.966316
+ 462.5n 0.966316 463.5n 0.985263 487.5n 0.985263 488.5n 1.00421 512.5n 1.00421 513.5n 1.02316
+ 537.5n 1.02316 538.5n 1.04211 562.5n 1.04211 563.5n 1.06105 587.5n 1.06105 588.5n 1.08
+ 612.5n 1.08 613.5n 0.9 1637.5n 0.9 1638.5n 0.855 1662.5n 0.855 1663.5n 0.915
+ 1687.5n 0.915 1688.5n 0.885 1712.5n 0.885 1713.5n 0.925 1737.5n 0.925 1738.5n 0.875
+ 1762.5n 0.875 1763.5n 0.935 1787.5n 0.935 1788.5n 0.865 1812.5n 0.865 1813.5n 0.875
+ 1837.5n 0.875 1838.5n 0.888 1862.5n 0.888 1863.5n 0.89 1887.5n 0.89 1888.5n 0.892
+ 1912.5n 0.892 1913.5n 0.894 1937.5n 0.894 1938.5n 0.896 1962.5n 0.896 1963.5n 0.898
+ 1987.5n 0.898 1988.5n 0.9 2012.5n 0.9 2013.5n 0.902 2037.5n 0.902 2038.5n 0.904
+ 2062.5n 0.904 2063.5n 0.906 2087.5n 0.906 2088.5n 0.908 2112.5n 0.908 2113.5n 0.91
+ 2137.5n 0.91 2138.5n 0.912 2162.5n 0.912 2163.5n 0.925)
binn srcn 0 v=1.8-v(srcp)
rinp srcp inp 200
rinn srcn inn 200

xclkgen clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen

* integrator switch gates on the phases the adder leaves unused
cp1d p1d vss 100f
cp1db p1db vss 100f
cp2 p2 vss 100f
cp2b p2b vss 100f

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

* calibration logic, reset released 5 ns after falling edge 22
vrst rst0 0 pwl(0 0 605n 0 605.1n {vsup})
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
* xtrtol keeps the analog default, and the logic samples decisions 9 ns after they settle
.option klu xtrtol=7

.control
set num_threads=1
save v(clk) v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
tran 0.5n 2185n
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(lat) v(qp) v(qn) v(inp) v(inn) v(d0) v(d1) v(d2) v(d3)
wrdata logic.txt v(clk) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
.endc
.end
