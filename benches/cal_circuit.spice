* quantizer block bench: adder, quantizer and their phases from sources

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

* phases as clkgen drives them, 50 % times after the falling and rising edges of clk at tt,
* with 10-90 % edge times. The lat edges are those of the slowest corner (ss_hot), so the
* decision time is never taken on an edge faster than the clock generator gives.
.param fall0=50n rise0=62.5n ramp=1.25
.param lat_on=0.261n lat_off=0.252n lat_up=83p lat_down=59p
.param p1_off=2.393n p1_on=3.262n p1_down=95p p1_up=119p
.param p1b_on=2.437n p1b_off=3.420n p1b_up=161p p1b_down=154p
.param p2d_on=3.283n p2d_off=2.455n p2d_up=153p p2d_down=118p
.param p2db_off=3.357n p2db_on=2.463n p2db_down=100p p2db_up=122p
vlat lat0 0 pulse(0 {vsup} {fall0 + lat_on - ramp*lat_up/2} {ramp*lat_up} {ramp*lat_down}
+ {rise0 - fall0 + lat_off - lat_on - ramp*(lat_up + lat_down)/2} 25n)
vp1 p10 0 pulse({vsup} 0 {fall0 + p1_off - ramp*p1_down/2} {ramp*p1_down} {ramp*p1_up}
+ {rise0 - fall0 + p1_on - p1_off - ramp*(p1_up + p1_down)/2} 25n)
vp1b p1b0 0 pulse(0 {vsup} {fall0 + p1b_on - ramp*p1b_up/2} {ramp*p1b_up} {ramp*p1b_down}
+ {rise0 - fall0 + p1b_off - p1b_on - ramp*(p1b_up + p1b_down)/2} 25n)
vp2d p2d0 0 pulse(0 {vsup} {fall0 + p2d_on - ramp*p2d_up/2} {ramp*p2d_up} {ramp*p2d_down}
+ {rise0 - fall0 + p2d_off - p2d_on - ramp*(p2d_up + p2d_down)/2} 25n)
vp2db p2db0 0 pulse({vsup} 0 {fall0 + p2db_off - ramp*p2db_down/2} {ramp*p2db_down} {ramp*p2db_up}
+ {rise0 - fall0 + p2db_on - p2db_off - ramp*(p2db_up + p2db_down)/2} 25n)
rlat lat0 lat 50
rp1 p10 p1 50
rp1b p1b0 p1b 50
rp2d p2d0 p2d 50
rp2db p2db0 p2db 50

* integrator switch gates and wire on each phase, and the latch clock wire
cp1 p1 vss 245f
cp1b p1b vss 715f
cp2d p2d vss 425f
cp2db p2db vss 355f
clat lat vss 30f

* integrator outputs at vcm, moved with the input's common mode after calibration
rxcm xcm0 xcm 20
xadder inp inn xcm xcm xcm xcm qp qn vcm p1 p1b p2d p2db cal vdd vss adder

xquant qp qn vrefp vrefn vcm lat cal
+ t0_4 t0_3 t0_2 t0_1 t0_0 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0
+ d0 d1 d2 d3 vdd vss quantizer

* dac unit gates on each decision
cd0 d0 vss 20f
cd1 d1 vss 20f
cd2 d2 vss 20f
cd3 d3 vss 20f

rinp srcp inp 200
rinn srcn inn 200
