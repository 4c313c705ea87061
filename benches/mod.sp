cresmo modulator at a dc input of @LEVEL@ full scale

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/integrator1.spice
.include @ROOT@/spice/integrator2.spice
.include @ROOT@/spice/quantizer.spice
.include @ROOT@/spice/decoupling.spice
.include @ROOT@/spice/cresmo_core.spice

* supply, references and input ramp up together
vdd vdd 0 pwl(0 0 20n {vdd})
vrefp vrefp_src 0 pwl(0 0 20n 1.3)
vrefn vrefn_src 0 pwl(0 0 20n 0.5)
vcm vcm_src 0 pwl(0 0 20n 0.9)
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rcm vcm_src vcm 20
vinp inp_src 0 pwl(0 0 20n @INP@)
vinn inn_src 0 pwl(0 0 20n @INN@)
rinp inp_src inp 200
rinn inn_src inn 200

* the bias current is taken from vdd, so its power is counted there
iref vdd ibias pwl(0 0 20n 20u)

* 40 mhz clock through 50 ohm, falling edges 5 ns after each multiple of 25 ns
vclk clk_src 0 pulse(0 {vdd} 17.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})

xcore inp inn vrefp vrefn vcm ibias clk cal
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ d0 d1 d2 d3 vdd 0 cresmo_core

* calibration logic
.model to_logic adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF@ t_rise=100p t_fall=100p)
.model cal_logic d_cosim(simulation="@ROOT@/build/cosim/cal_ctrl_cosim" delay=10p)
asense [clk rst_src d3 d2 d1 d0] [logic_clk logic_rst logic_d3 logic_d2 logic_d1 logic_d0] to_logic
acal [logic_clk logic_rst logic_d3 logic_d2 logic_d1 logic_d0]
+ [cal_l done_l t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0] cal_logic
adrive [cal_l done_l t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0]
+ [cal done trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0] to_analog

* a whole-core run is long; KLU and a looser reltol cut its time by half, and the
* decimated mean moves far less than the 1 % it is held to
* ngspice drops trtol to 1 once XSPICE devices are present, which triples the time points;
* xtrtol keeps the analog default, and the logic samples decisions 9 ns after they settle
.option klu reltol=2e-3 xtrtol=7
* bypass skips devices whose terminals have not moved; it left every decision of a 60-clock
* run at tt unchanged and the supply energy within 0.03 %
.option bypass=1

.control
set num_threads=1
save d0 d1 d2 d3 cal xcore.qp xcore.qn xcore.x1p xcore.x1n vdd vrefp_src vrefn_src vcm_src vdd#branch vrefp#branch vrefn#branch vcm#branch
* rows one a clock, 0.1 ns before each falling edge of clk, where the comparators take the
* adder's output and hold the previous decisions
tran 25n @STOP@ 4.9n @MAX_STEP@

* energies from each source
let energy_vdd = integ(-v(vdd) * i(vdd))
let energy_vrefp = integ(-v(vrefp_src) * i(vrefp))
let energy_vrefn = integ(-v(vrefn_src) * i(vrefn))
let energy_vcm = integ(-v(vcm_src) * i(vcm))
let dec0 = v(d0)
let dec1 = v(d1)
let dec2 = v(d2)
let dec3 = v(d3)
let calibrate = v(cal)
let adder_cm = (v(xcore.qp) + v(xcore.qn)) / 2
let adder_dm = v(xcore.qp) - v(xcore.qn)
let x1 = v(xcore.x1p) - v(xcore.x1n)
linearize dec0 dec1 dec2 dec3 calibrate adder_cm adder_dm x1 energy_vdd energy_vrefp energy_vrefn energy_vcm
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ dec0 dec1 dec2 dec3 calibrate adder_cm adder_dm x1 energy_vdd energy_vrefp energy_vrefn energy_vcm
rusage totaltime tranpoints
.endc

.end
