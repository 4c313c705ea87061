cal bench: quantizer trim through the adder with the calibration logic
.include $ROOT/spice/quantizer.spice
.param vsup={vdd}
.include $ROOT/benches/cal_circuit.spice

* one differential level a clock, in volts at the input, changed just after each rising
* clock edge. At the comparator (adder gain near 0.1) it is zero while calibrating, then
* -9 mV and pairs at +-2, 4, 6 and 8 mV for the decision time, then the sweep after trim
* from -3 to +3 mV, in 0.2 mV steps from 1.6 to 2.2 mV on both sides, and +6 mV.
vlevel level 0 pwl(
+ 0 0 1087.5n 0 1088.5n -0.09 1112.5n -0.09 1113.5n 0.02 1137.5n 0.02 1138.5n -0.02
+ 1162.5n -0.02 1163.5n 0.04 1187.5n 0.04 1188.5n -0.04 1212.5n -0.04 1213.5n 0.06 1237.5n 0.06
+ 1238.5n -0.06 1262.5n -0.06 1263.5n 0.08 1287.5n 0.08 1288.5n -0.08 1312.5n -0.08
+ 1313.5n -0.03 1337.5n -0.03 1338.5n -0.026 1362.5n -0.026 1363.5n -0.022 1387.5n -0.022
+ 1388.5n -0.02 1412.5n -0.02 1413.5n -0.018 1437.5n -0.018 1438.5n -0.016 1462.5n -0.016
+ 1463.5n -0.012 1487.5n -0.012 1488.5n -0.008 1512.5n -0.008 1513.5n -0.004 1537.5n -0.004
+ 1538.5n 0 1562.5n 0 1563.5n 0.004 1587.5n 0.004 1588.5n 0.008 1612.5n 0.008 1613.5n 0.012
+ 1637.5n 0.012 1638.5n 0.016 1662.5n 0.016 1663.5n 0.018 1687.5n 0.018 1688.5n 0.02
+ 1712.5n 0.02 1713.5n 0.022 1737.5n 0.022 1738.5n 0.026 1762.5n 0.026 1763.5n 0.03 1787.5n 0.03
+ 1788.5n 0.06)

* after calibration the input and the integrator outputs move 11 mV up, so the comparator
* inputs sit 10 mV above the common mode they were trimmed at, the bound held in conversion
* linear sources, because ngspice's KLU stalled on behavioural ones at the phase edges
vbase base 0 0.9
vshift xcm0 base pwl(0 0 1087.5n 0 1088.5n 0.011)
esrcp srcp xcm0 level 0 0.5
esrcn srcn xcm0 level 0 -0.5

* calibration logic, reset released 5 ns after the first falling clock edge; cal rises
* three rising edges later and falls with done 42 rising edges after the release
vrst rst0 0 pwl(0 0 55n 0 55.1n {vsup})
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
.option xtrtol=7
* the default solver, because KLU took four times as long on the phase lines driven through
* their source resistance

* flat stretches between clock edges take steps of up to 2 ns, longer than the print step
.control
set num_threads=1
save v(clk) v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
tran 0.5n 1810n 0 2n
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3)
wrdata logic.txt v(clk) v(rst0) v(done)
+ v(t0_4) v(t0_3) v(t0_2) v(t0_1) v(t0_0) v(t1_4) v(t1_3) v(t1_2) v(t1_1) v(t1_0)
+ v(t2_4) v(t2_3) v(t2_2) v(t2_1) v(t2_0) v(t3_4) v(t3_3) v(t3_2) v(t3_1) v(t3_0)
rusage totaltime
.endc
.end
