decision bench: one comparator at 5 mV overdrive, both polarities
.param vsup={vdd}

* supply ramp
vdd vdd 0 pwl(0 0 20n {vsup})
vss vss 0 0
vcm cm 0 0.9

* latch clock with 100 ps edges through 50 ohm, as in the trim bench, loaded by the
* other three comparators of the quantizer
vlat lat0 0 pulse(0 {vsup} 50n 0.1n 0.1n 12.4n 25n)
rlat lat0 lat 50
clat lat vss 105f

* the input changes while lat is low, so that each decision from 75 ns on flips the output
vdiff diff 0 pwl(0 -5m 65n -5m 65.1n 5m 90n 5m 90.1n -5m 115n -5m 115.1n 5m 140n 5m 140.1n -5m)
binp srcp 0 v=v(cm)+v(diff)/2
binn srcn 0 v=v(cm)-v(diff)/2
rinp srcp inp 200
rinn srcn inn 200

* the adder's nine 150 fF units on each input. Without them the 200 ohm sources and the
* extracted coupling capacitors form sub-picosecond poles that cost ngspice eight times
* the Newton iterations of the schematic run
cinp inp vss 1.35p
cinn inn vss 1.35p

* ladder inputs at common mode, calibration off, trim code 10000
rrefp cm refp 200
rrefn cm refn 200
rvcm cm vcm 200
rcal vss cal 1k
r4 vdd t4 1k
r3 vss t3 1k
r2 vss t2 1k
r1 vss t1 1k
r0 vss t0 1k
xcomp inp inn refp refn vcm lat cal t4 t3 t2 t1 t0 d vdd vss comparator
cd d vss 20f

.option reltol=1e-4 klu

.control
set num_threads=1
save v(lat) v(d) v(vdd)
tran 0.5n 165n
meas tran supply find v(vdd) at=40n
let half = supply / 2
meas tran t75 trig v(lat) val=$&half rise=2 targ v(d) val=$&half cross=1 td=75n
meas tran t100 trig v(lat) val=$&half rise=3 targ v(d) val=$&half cross=1 td=100n
meas tran t125 trig v(lat) val=$&half rise=4 targ v(d) val=$&half cross=1 td=125n
meas tran t150 trig v(lat) val=$&half rise=5 targ v(d) val=$&half cross=1 td=150n
let worst = t75
if t100 > worst
  let worst = t100
end
if t125 > worst
  let worst = t125
end
if t150 > worst
  let worst = t150
end
let decision_ns = worst * 1e9
print decision_ns
.endc
.end
