First integrator settling to its settled value after full-scale dac steps, four input levels

.option reltol=2e-4 klu

* supply and references ramp up together, references through 20 ohm onto the core's decoupling
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp_src vrefp_ideal 0 pwl(0 0 20n 1.3)
vrefn_src vrefn_ideal 0 pwl(0 0 20n 0.5)
vcm_src vcm_ideal 0 pwl(0 0 20n 0.9)
rrefp vrefp_ideal vrefp 20
rrefn vrefn_ideal vrefn 20
rcm vcm_ideal vcm 20
xdec vrefp vrefn vcm 0 decoupling
iref vdd ibias pwl(0 0 20n 20u)

* 40 mhz clock through 50 ohm, first falling edge at 30 ns, eleven periods
* then five steps whose low phase is stretched to 40 ns, so that phi2 runs on until x1 has settled:
* clk falls at 280 + 52.5 k ns (k = 0 to 4) and rises 40 ns later
vclk clk_pulse 0 pulse(0 {vdd} 17.5n 100p 100p 12.4n 25n 11)
vstretch clk_src clk_pulse pwl(0 0 320n 0 320.1n {vdd} 332.5n {vdd} 332.6n 0 372.5n 0 372.6n {vdd}
+ 385n {vdd} 385.1n 0 425n 0 425.1n {vdd} 437.5n {vdd} 437.6n 0 477.5n 0 477.6n {vdd} 490n {vdd} 490.1n 0
+ 530n 0 530.1n {vdd})
rclk clk_src clk 50

* input through 200 ohm per side: -1, +1/2, +1, 0 and 0 of full scale in steps 0 to 4
* each level changes after phi2 falls and is held through the next phi1
vinp inp_src 0 pwl(0n 0 20n 0.5 322.7n 0.5 322.8n 1.1 375.2n 1.1 375.3n 1.3 427.7n 1.3 427.8n 0.9)
vinn inn_src 0 pwl(0n 0 20n 1.3 322.7n 1.3 322.8n 0.7 375.2n 0.7 375.3n 0.5 427.7n 0.5 427.8n 0.9)
rinp inp_src inp 200
rinn inn_src inn 200

* cal holds both integrators in reset for ten clocks, when the common-mode feedback has settled
vcal cal_src 0 pwl(0n 0 20n {vdd} 270.2n {vdd} 270.3n 0)
rcal cal_src cal 100

* decisions from standard-cell buffers, 1.5 ns after clk falls: dac levels 0, -1/2, 0, +1 and -1
* in steps 0 to 4, so that each step is full scale
vd0 d0_in 0 pwl(0n 0 20n {vdd} 491.4n {vdd} 491.5n 0)
vd1 d1_in 0 pwl(0n 0 20n {vdd} 333.9n {vdd} 334n 0 386.4n 0 386.5n {vdd} 491.4n {vdd} 491.5n 0)
vd2 d2_in 0 pwl(0n 0 438.9n 0 439n {vdd} 491.4n {vdd} 491.5n 0)
vd3 d3_in 0 pwl(0n 0 438.9n 0 439n {vdd} 491.4n {vdd} 491.5n 0)
xbuf0 d0_in 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xbuf1 d1_in 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xbuf2 d2_in 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xbuf3 d3_in 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1

xclk clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xint1 inp inn x1p x1n d0 d1 d2 d3 vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd 0 integrator1
xint2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db cal vbn vbnc vbp vbpc vdd 0 integrator2
xadd inp inn x1p x1n x2p x2n qp qn vcm p1 p1b p2d p2db cal vdd 0 adder

* four comparator inputs on the adder node
cqp qp 0 100f
cqn qn 0 100f

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/decoupling.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
save p1 p2 p2d cal x1p x1n inp_src inn_src d0 d1 d2 d3 xint1.topp xint1.topn xint1.xdac0.botp xint1.xdac0.botn
* a 0.1 ns step limit moved the settling time by 0.04 ns at most against 0.05 ns, at three quarters of the cost
tran 50p 534n 0 0.1n
let x1 = v(x1p) - v(x1n)
let sampled = (v(xint1.topp) - v(xint1.xdac0.botp)) - (v(xint1.topn) - v(xint1.xdac0.botn))
let input = v(inp_src) - v(inn_src)
let phase1 = v(p1)
let phase2 = v(p2)
let phase2d = v(p2d)
let dac = v(d0) + v(d1) + v(d2) + v(d3)
let reset = v(cal)
set wr_singlescale
set wr_vecnames
wrdata int1_wave.txt x1 sampled input phase1 phase2 phase2d dac reset
.endc

.end
