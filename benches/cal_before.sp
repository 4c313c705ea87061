cal before trim: quantizer offsets at mid-scale codes, calibration held off
.include $ROOT/spice/quantizer.spice
.param vsup={vdd}
.include $ROOT/benches/cal_circuit.spice

* a 20-step sweep over +-36 mV at the comparator (adder gain near 0.1), one level a clock
vlevel level 0 pwl(
+ 0 0 62.5n 0 63.5n -0.36 87.5n -0.36 88.5n -0.322105 112.5n -0.322105 113.5n -0.284211
+ 137.5n -0.284211 138.5n -0.246316 162.5n -0.246316 163.5n -0.208421 187.5n -0.208421
+ 188.5n -0.170526 212.5n -0.170526 213.5n -0.132632 237.5n -0.132632 238.5n -0.0947368
+ 262.5n -0.0947368 263.5n -0.0568421 287.5n -0.0568421 288.5n -0.0189474 312.5n -0.0189474
+ 313.5n 0.0189474 337.5n 0.0189474 338.5n 0.0568421 362.5n 0.0568421 363.5n 0.0947368
+ 387.5n 0.0947368 388.5n 0.132632 412.5n 0.132632 413.5n 0.170526 437.5n 0.170526
+ 438.5n 0.208421 462.5n 0.208421 463.5n 0.246316 487.5n 0.246316 488.5n 0.284211
+ 512.5n 0.284211 513.5n 0.322105 537.5n 0.322105 538.5n 0.36)
vbase xcm0 0 0.9
esrcp srcp xcm0 level 0 0.5
esrcn srcn xcm0 level 0 -0.5

* every code at 10000 and cal low, as cal_ctrl holds them in reset
vhigh high 0 {vsup}
rcal cal 0 1k
r0_4 t0_4 high 1k
r0_3 t0_3 0 1k
r0_2 t0_2 0 1k
r0_1 t0_1 0 1k
r0_0 t0_0 0 1k
r1_4 t1_4 high 1k
r1_3 t1_3 0 1k
r1_2 t1_2 0 1k
r1_1 t1_1 0 1k
r1_0 t1_0 0 1k
r2_4 t2_4 high 1k
r2_3 t2_3 0 1k
r2_2 t2_2 0 1k
r2_1 t2_1 0 1k
r2_0 t2_0 0 1k
r3_4 t3_4 high 1k
r3_3 t3_3 0 1k
r3_2 t3_2 0 1k
r3_1 t3_1 0 1k
r3_0 t3_0 0 1k

.option reltol=1e-4

.control
set num_threads=1
save v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3)
tran 0.5n 560n 0 2n
set wr_singlescale
set wr_vecnames
wrdata quantizer.txt v(lat) v(qp) v(qn) v(d0) v(d1) v(d2) v(d3)
rusage totaltime
.endc
.end
