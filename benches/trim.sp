trim bench: comparator flip points at trim codes 00000, 10000 and 11111
.param vsup={vdd}

* supply ramp
vdd vdd 0 pwl(0 0 20n {vsup})
vss vss 0 0
vcm cm 0 0.9

* latch clock with 100 ps edges through 50 ohm, close to the edges of clkgen at tt. The
* comparators decide while lat is high, and their inputs move only while it is low.
vlat lat0 0 pulse(0 {vsup} 50n 0.1n 0.1n 12.4n 25n)
rlat lat0 lat 50

* decisions 0 to 6 bisect +-128 mV with pulses of 64 mV down to 1 mV, which leaves the flip
* point within 1 mV of the level. Decisions 7 to 19 step from 3 mV below it to 3 mV above in 0.5 mV.
vsearch search 0 pwl(0 0
+ 64n 0 64.1n 64m 69.1n 64m 69.2n 0 89n 0 89.1n 32m 94.1n 32m 94.2n 0
+ 114n 0 114.1n 16m 119.1n 16m 119.2n 0 139n 0 139.1n 8m 144.1n 8m 144.2n 0
+ 164n 0 164.1n 4m 169.1n 4m 169.2n 0 189n 0 189.1n 2m 194.1n 2m 194.2n 0
+ 214n 0 214.1n 1m 219.1n 1m 219.2n 0)
vstair stair 0 pwl(0 0
+ 214n 0 214.1n -3m 239n -3m 239.1n -2.5m 264n -2.5m 264.1n -2m 289n -2m 289.1n -1.5m
+ 314n -1.5m 314.1n -1m 339n -1m 339.1n -0.5m 364n -0.5m 364.1n 0 389n 0 389.1n 0.5m
+ 414n 0.5m 414.1n 1m 439n 1m 439.1n 1.5m 464n 1.5m 464.1n 2m 489n 2m 489.1n 2.5m
+ 514n 2.5m 514.1n 3m)

* one comparator with its own sources, so that no kickback reaches another
.subckt site inp inn d b4 b3 b2 b1 b0 lat cm search stair vdd vss
* each search pulse moves the level by its height, up after a 0 and down after a 1
clevel level 0 1p
rlevel level 0 1e12
blevel 0 level i=v(search)*(1-v(d)*{2/vsup})*{1p/5.1n}
binp srcp 0 v=v(cm)+(v(level)+v(stair))/2
binn srcn 0 v=v(cm)-(v(level)+v(stair))/2
rinp srcp inp 200
rinn srcn inn 200

* the adder's nine 150 fF units on each input, as in the decision bench. On the extracted
* comparator they also halve the run, because the 200 ohm sources alone form sub-picosecond
* poles with the coupling capacitors
cinp inp vss 1.35p
cinn inn vss 1.35p

* ladder inputs at common mode, calibration off
rrefp cm refp 200
rrefn cm refn 200
rvcm cm vcm 200
rcal vss cal 1k

* code pins from the rails through the comparator's own trim drivers
r4 b4 t4 1k
r3 b3 t3 1k
r2 b2 t2 1k
r1 b1 t1 1k
r0 b0 t0 1k
xcomp inp inn refp refn vcm lat cal t4 t3 t2 t1 t0 d vdd vss comparator
cd d vss 20f
.ends

xlow inp_low inn_low d_low vss vss vss vss vss lat cm search stair vdd vss site
xmid inp_mid inn_mid d_mid vdd vss vss vss vss lat cm search stair vdd vss site
xhigh inp_high inn_high d_high vdd vdd vdd vdd vdd lat cm search stair vdd vss site

* the fourth comparator of the quantizer and the clock wire
clat lat vss 35f

* sub-millivolt decisions need a tighter tolerance than the default
.option reltol=1e-4 klu

.control
set num_threads=1
save v(lat) v(inp_low) v(inn_low) v(d_low) v(inp_mid) v(inn_mid) v(d_mid)
+ v(inp_high) v(inn_high) v(d_high)
tran 0.5n 535n
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(lat) v(inp_low) v(inn_low) v(d_low) v(inp_mid) v(inn_mid) v(d_mid)
+ v(inp_high) v(inn_high) v(d_high)
.endc
.end
