adder gains from u, x1 and x2 at the latch instant, with the quantizer clocked as in the loop

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/quantizer.spice

* supply and references ramp up together
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp_src vrefp_ideal 0 pwl(0 0 20n 1.3)
vrefn_src vrefn_ideal 0 pwl(0 0 20n 0.5)
vcm_src vcm_ideal 0 pwl(0 0 20n 0.9)
rrefp vrefp_ideal vrefp 20
rrefn vrefn_ideal vrefn 20
rcm vcm_ideal vcm 20
cref vrefp vrefn 20p
ccm vcm 0 10p

* 40 mhz clock through 50 ohm, falling edges 5 ns after each multiple of 25 ns
vclk clk_src 0 pulse(0 {vdd} 17.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* inputs change 5 ns after clk falls, while the adder is reset, each stepped +, -, + so that a drift
* of q from clock to clock drops out: u by 0.2 v a side, x1 by -0.1 v, x2 by 0.025 v
vinp inp_src 0 pwl(0 0 20n 0.9 34.9n 0.9 35n 1.1 59.9n 1.1 60n 0.7 84.9n 0.7 85n 1.1 109.9n 1.1 110n 0.9)
vinn inn_src 0 pwl(0 0 20n 0.9 34.9n 0.9 35n 0.7 59.9n 0.7 60n 1.1 84.9n 1.1 85n 0.7 109.9n 0.7 110n 0.9)
vx1p x1p_src 0 pwl(0 0 20n 0.9 109.9n 0.9 110n 0.8 134.9n 0.8 135n 1.0 159.9n 1.0 160n 0.8 184.9n 0.8 185n 0.9)
vx1n x1n_src 0 pwl(0 0 20n 0.9 109.9n 0.9 110n 1.0 134.9n 1.0 135n 0.8 159.9n 0.8 160n 1.0 184.9n 1.0 185n 0.9)
vx2p x2p_src 0 pwl(0 0 20n 0.9 184.9n 0.9 185n 0.925 209.9n 0.925 210n 0.875 234.9n 0.875 235n 0.925)
vx2n x2n_src 0 pwl(0 0 20n 0.9 184.9n 0.9 185n 0.875 209.9n 0.875 210n 0.925 234.9n 0.925 235n 0.875)
rinp inp_src inp 200
rinn inn_src inn 200
rx1p x1p_src x1p 200
rx1n x1n_src x1n 200
rx2p x2p_src x2p 200
rx2n x2n_src x2n 200

xclk clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xadd inp inn x1p x1n x2p x2n qp qn vcm p1 p1b p2d p2db 0 vdd 0 adder
* the comparators latch every clock: held in reset, their input capacitance drifted for several clocks
* after the ramp, and it sat below that of comparators that evaluate
xquant qp qn vrefp vrefn vcm lat 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ d0 d1 d2 d3 vdd 0 quantizer

* switch gates of both integrators on each phase line
cp1 p1 0 170f
cp1b p1b 0 640f
cp1d p1d 0 300f
cp1db p1db 0 1.15p
cp2 p2 0 470f
cp2b p2b 0 1.77p
cp2d p2d 0 350f
cp2db p2db 0 280f

.option klu

.control
set num_threads=1
save qp qn
* rows one a clock, 0.1 ns before each falling edge of clk, where the comparators latch
tran 25n 255n 4.9n 0.5n
let q = v(qp) - v(qn)
let common = (v(qp) + v(qn))/2
linearize q common
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ q common
rusage tranpoints
.endc

.end
