first integrator settling after full-scale dac steps, four input levels

.option reltol=2e-4 klu

* supply and references ramp up together
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp_src vrefp_ideal 0 pwl(0 0 20n 1.3)
vrefn_src vrefn_ideal 0 pwl(0 0 20n 0.5)
vcm_src vcm_ideal 0 pwl(0 0 20n 0.9)
rrefp vrefp_ideal vrefp 20
rrefn vrefn_ideal vrefn 20
rcm vcm_ideal vcm 20
cref vrefp vrefn 20p
crefp vrefp 0 2p
crefn vrefn 0 2p
ccm vcm 0 10p
iref vdd ibias pwl(0 0 20n 20u)

* 40 mhz clock through 50 ohm, first falling edge at 30 ns
vclk clk_src 0 pulse(0 {vdd} 17.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* input through 200 ohm per side, one level per clock: -1, +1/2, +1 and 0 of full scale
* each level changes after phi2 falls and is held through the next phi1
vinp inp_src 0 pwl(0n 0 20n 0.5 445.2n 0.5 445.3n 1.1 470.2n 1.1 470.3n 1.3 495.2n 1.3 495.3n 0.9)
vinn inn_src 0 pwl(0n 0 20n 1.3 445.2n 1.3 445.3n 0.7 470.2n 0.7 470.3n 0.5 495.2n 0.5 495.3n 0.9)
rinp inp_src inp 200
rinn inn_src inn 200

* cal holds both integrators in reset for sixteen clocks
* the common-mode feedback needs 12 to 15 clocks after the ramp, and the modulator itself releases cal after 47
vcal cal_src 0 pwl(0n 0 20n {vdd} 420.2n {vdd} 420.3n 0)
rcal cal_src cal 100

* decisions as sr latch outputs, 2 ns after clk falls: dac levels 0, -1/2, 0, +1
* so that every level sees a full-scale step and x1 returns to zero after the last
vd0 d0_src 0 pwl(0n 0 20n {vdd})
vd1 d1_src 0 pwl(0n 0 20n {vdd} 457n {vdd} 457.1n 0 482n 0 482.1n {vdd})
vd2 d2_src 0 pwl(0n 0 507n 0 507.1n {vdd})
vd3 d3_src 0 pwl(0n 0 507n 0 507.1n {vdd})
rd0 d0_src d0 100
rd1 d1_src d1 100
rd2 d2_src d2 100
rd3 d3_src d3 100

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

.control
set num_threads=1
save p1 p2 p2d cal x1p x1n inp_src inn_src d0 d1 d2 d3 xint1.topp xint1.topn xint1.xdac0.botp xint1.xdac0.botn
tran 50p 523n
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
