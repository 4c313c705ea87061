threshold bench: each comparator's flip point at its own ladder tap, input common mode at vcm and 20 mV either side
.param vsup={vdd}

* supply ramp and references, as the core takes them from the bench
vdd vdd 0 pwl(0 0 20n {vsup})
vss vss 0 0
vcmsrc cm0 0 0.9
vrefpsrc refp0 0 1.3
vrefnsrc refn0 0 0.5
rcm cm0 cm 20
rrefp refp0 vrefp 20
rrefn refn0 vrefn 20
xcref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xccm cm vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* latch clock with 100 ps edges through 50 ohm, as in the trim bench
vlat lat0 0 pulse(0 {vsup} 50n 0.1n 0.1n 12.4n 25n)

* decisions 0 to 5 bisect +-8 mV about the nominal threshold with steps of 4 mV down to
* 125 uV, and decision 6 closes the last bracket. Each step is taken while lat is low, and
* the height changes on the edges of lat, so the search adds no breakpoints of its own. The
* height is zero at the operating point, where the level capacitor is open.
vheight height 0 pwl(0 0 50n 0 50.1n 4m 75n 4m 75.1n 2m 100n 2m 100.1n 1m 125n 1m 125.1n 0.5m
+ 150n 0.5m 150.1n 0.25m 175n 0.25m 175.1n 0.125m 200n 0.125m 200.1n 0)

* one comparator with its own input sources, loaded as the adder loads it. Each step moves
* the level by its height, up after a 0 and down after a 1, over the 12.5 ns of lat low.
.subckt site inp inn refp refn d lat lat0 cm height vdd vss nominal=0 shift=0
clevel level 0 1p
rlevel level 0 1e12
blevel 0 level i=v(height)*(1-v(lat0)/{vsup})*(1-v(d)*{2/vsup})*{1p/12.5n}
binp srcp 0 v=v(cm)+{shift}+({nominal}+v(level))/2
binn srcn 0 v=v(cm)+{shift}-({nominal}+v(level))/2
rinp srcp inp 200
rinn srcn inn 200
cinp inp vss 1.35p
cinn inn vss 1.35p

* calibration off, trim code 10000
rcal vss cal 1k
r4 vdd t4 1k
r3 vss t3 1k
r2 vss t2 1k
r1 vss t1 1k
r0 vss t0 1k
xcomp inp inn refp refn cm lat cal t4 t3 t2 t1 t0 d vdd vss comparator
cd d vss 20f
.ends

* a ladder and its four comparators at one input common mode, connected as in the quantizer,
* each searched about its nominal threshold (2/78 and 6/78 of 0.8 V)
.subckt group vrefp vrefn tp3 tp1 tn1 tn3 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 d0 d1 d2 d3
+ lat0 cm height vdd vss shift=0
xladder vrefp vrefn tp3 tp1 tn1 tn3 vss ladder
rlat lat0 lat 50
clat lat vss 35f
xsite0 inp0 inn0 tn3 tp3 d0 lat lat0 cm height vdd vss site nominal=-61.538m shift={shift}
xsite1 inp1 inn1 tn1 tp1 d1 lat lat0 cm height vdd vss site nominal=-20.513m shift={shift}
xsite2 inp2 inn2 tp1 tn1 d2 lat lat0 cm height vdd vss site nominal=20.513m shift={shift}
xsite3 inp3 inn3 tp3 tn3 d3 lat lat0 cm height vdd vss site nominal=61.538m shift={shift}
.ends

xlow vrefp vrefn tp3_low tp1_low tn1_low tn3_low inp0_low inn0_low inp1_low inn1_low
+ inp2_low inn2_low inp3_low inn3_low d0_low d1_low d2_low d3_low lat0 cm height vdd vss group shift=-20m
xmid vrefp vrefn tp3_mid tp1_mid tn1_mid tn3_mid inp0_mid inn0_mid inp1_mid inn1_mid
+ inp2_mid inn2_mid inp3_mid inn3_mid d0_mid d1_mid d2_mid d3_mid lat0 cm height vdd vss group shift=0
xhigh vrefp vrefn tp3_high tp1_high tn1_high tn3_high inp0_high inn0_high inp1_high inn1_high
+ inp2_high inn2_high inp3_high inn3_high d0_high d1_high d2_high d3_high lat0 cm height vdd vss group shift=20m

* the offset that calibration trims away: ladder inputs at vcm, input common mode at vcm
rreflat lat0 latref 50
creflat latref vss 35f
xref inpref innref cm cm dref latref lat0 cm height vdd vss site

* sub-millivolt decisions need a tighter tolerance than the default
.option reltol=1e-4 klu

.control
set num_threads=1
save v(lat0) v(inpref) v(innref) v(dref)
+ v(tp3_low) v(tp1_low) v(tn1_low) v(tn3_low) v(tp3_mid) v(tp1_mid) v(tn1_mid) v(tn3_mid)
+ v(tp3_high) v(tp1_high) v(tn1_high) v(tn3_high)
+ v(inp0_low) v(inn0_low) v(d0_low) v(inp1_low) v(inn1_low) v(d1_low)
+ v(inp2_low) v(inn2_low) v(d2_low) v(inp3_low) v(inn3_low) v(d3_low)
+ v(inp0_mid) v(inn0_mid) v(d0_mid) v(inp1_mid) v(inn1_mid) v(d1_mid)
+ v(inp2_mid) v(inn2_mid) v(d2_mid) v(inp3_mid) v(inn3_mid) v(d3_mid)
+ v(inp0_high) v(inn0_high) v(d0_high) v(inp1_high) v(inn1_high) v(d1_high)
+ v(inp2_high) v(inn2_high) v(d2_high) v(inp3_high) v(inn3_high) v(d3_high)
tran 0.5n 215n 0 2n
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(lat0) v(inpref) v(innref) v(dref)
+ v(tp3_low) v(tp1_low) v(tn1_low) v(tn3_low) v(tp3_mid) v(tp1_mid) v(tn1_mid) v(tn3_mid)
+ v(tp3_high) v(tp1_high) v(tn1_high) v(tn3_high)
+ v(inp0_low) v(inn0_low) v(d0_low) v(inp1_low) v(inn1_low) v(d1_low)
+ v(inp2_low) v(inn2_low) v(d2_low) v(inp3_low) v(inn3_low) v(d3_low)
+ v(inp0_mid) v(inn0_mid) v(d0_mid) v(inp1_mid) v(inn1_mid) v(d1_mid)
+ v(inp2_mid) v(inn2_mid) v(d2_mid) v(inp3_mid) v(inn3_mid) v(d3_mid)
+ v(inp0_high) v(inn0_high) v(d0_high) v(inp1_high) v(inn1_high) v(d1_high)
+ v(inp2_high) v(inn2_high) v(d2_high) v(inp3_high) v(inn3_high) v(d3_high)
rusage totaltime
.endc
.end
