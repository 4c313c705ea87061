first integrator, one full-scale dac step at +0.5 fs after the shortest start-up

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator1.spice
.include @ROOT@/spice/integrator2.spice
.include @ROOT@/spice/decoupling.spice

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

* 40 mhz clock through 50 ohm, first falling edge at 30 ns
vclk clk_src 0 pulse(0 {vdd} 17.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* input at +0.5 fs through 200 ohm per side, dac level -1/2 (d0 alone high) throughout
vinp inp_src 0 pwl(0 0 20n 1.1)
vinn inn_src 0 pwl(0 0 20n 0.7)
rinp inp_src inp 200
rinn inn_src inn 200
vd0 d0_src 0 pwl(0 0 20n {vdd})
rd0 d0_src d0 100
rd1 0 d1 100
rd2 0 d2 100
rd3 0 d3 100

* cal holds both integrators in reset until just after phi2 falls, so the next phi2 is the step
vcal cal_src 0 pwl(0 0 20n {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rcal cal_src cal 100

xclk clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xint1 inp inn x1p x1n d0 d1 d2 d3 vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd 0 integrator1
xint2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db cal vbn vbnc vbp vbpc vdd 0 integrator2
xadd inp inn x1p x1n x2p x2n qp qn vcm p1 p1b p2d p2db cal vdd 0 adder

* four comparator inputs on the adder node
cqp qp 0 100f
cqn qn 0 100f

.control
set num_threads=1
save p1 p2 p2d cal x1p x1n inp_src inn_src xint1.topp xint1.topn xint1.xdac0.botp xint1.xdac0.botn
tran 50p @STOP@
let x1 = v(x1p) - v(x1n)
let x1_common = (v(x1p) + v(x1n))/2
let sampled = (v(xint1.topp) - v(xint1.xdac0.botp)) - (v(xint1.topn) - v(xint1.xdac0.botn))
let input = v(inp_src) - v(inn_src)
let phase1 = v(p1)
let phase2 = v(p2)
let phase2d = v(p2d)
let reset = v(cal)
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ x1 x1_common sampled input phase1 phase2 phase2d reset
rusage tranpoints
.endc

.end
