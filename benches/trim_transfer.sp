trim transfer: flip point of one comparator at each of the 32 trim codes
.param vsup={vdd}

* supply ramp
vdd vdd 0 pwl(0 0 20n {vsup})
vss vss 0 0
vcm cm 0 0.9

* latch clock with 100 ps edges, as in the trim bench
vlat lat0 0 pulse(0 {vsup} 50n 0.1n 0.1n 12.4n 25n)

* the search and staircase of the trim bench: decisions 0 to 6 bisect +-128 mV down to 1 mV, and
* decisions 7 to 19 step from 3 mV below the level to 3 mV above in 0.5 mV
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

* one comparator with its own sources, so that no kickback reaches another. The trim bench drives
* three comparators and 35 fF through one 50 ohm resistor, so each site takes 150 ohm and a third of
* that capacitance to see the same latch clock edge.
.subckt site inp inn d b4 b3 b2 b1 b0 lat0 cm search stair vdd vss
rlat lat0 lat 150
clat lat vss 11.7f

* each search pulse moves the level by its height, up after a 0 and down after a 1
clevel level 0 1p
rlevel level 0 1e12
blevel 0 level i=v(search)*(1-v(d)*{2/vsup})*{1p/5.1n}
binp srcp 0 v=v(cm)+(v(level)+v(stair))/2
binn srcn 0 v=v(cm)-(v(level)+v(stair))/2
rinp srcp inp 200
rinn srcn inn 200

* the adder's nine 150 fF units on each input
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

* code pins b4 to b0
xcode0 inp_0 inn_0 d_0 vss vss vss vss vss lat0 cm search stair vdd vss site
xcode1 inp_1 inn_1 d_1 vss vss vss vss vdd lat0 cm search stair vdd vss site
xcode2 inp_2 inn_2 d_2 vss vss vss vdd vss lat0 cm search stair vdd vss site
xcode3 inp_3 inn_3 d_3 vss vss vss vdd vdd lat0 cm search stair vdd vss site
xcode4 inp_4 inn_4 d_4 vss vss vdd vss vss lat0 cm search stair vdd vss site
xcode5 inp_5 inn_5 d_5 vss vss vdd vss vdd lat0 cm search stair vdd vss site
xcode6 inp_6 inn_6 d_6 vss vss vdd vdd vss lat0 cm search stair vdd vss site
xcode7 inp_7 inn_7 d_7 vss vss vdd vdd vdd lat0 cm search stair vdd vss site
xcode8 inp_8 inn_8 d_8 vss vdd vss vss vss lat0 cm search stair vdd vss site
xcode9 inp_9 inn_9 d_9 vss vdd vss vss vdd lat0 cm search stair vdd vss site
xcode10 inp_10 inn_10 d_10 vss vdd vss vdd vss lat0 cm search stair vdd vss site
xcode11 inp_11 inn_11 d_11 vss vdd vss vdd vdd lat0 cm search stair vdd vss site
xcode12 inp_12 inn_12 d_12 vss vdd vdd vss vss lat0 cm search stair vdd vss site
xcode13 inp_13 inn_13 d_13 vss vdd vdd vss vdd lat0 cm search stair vdd vss site
xcode14 inp_14 inn_14 d_14 vss vdd vdd vdd vss lat0 cm search stair vdd vss site
xcode15 inp_15 inn_15 d_15 vss vdd vdd vdd vdd lat0 cm search stair vdd vss site
xcode16 inp_16 inn_16 d_16 vdd vss vss vss vss lat0 cm search stair vdd vss site
xcode17 inp_17 inn_17 d_17 vdd vss vss vss vdd lat0 cm search stair vdd vss site
xcode18 inp_18 inn_18 d_18 vdd vss vss vdd vss lat0 cm search stair vdd vss site
xcode19 inp_19 inn_19 d_19 vdd vss vss vdd vdd lat0 cm search stair vdd vss site
xcode20 inp_20 inn_20 d_20 vdd vss vdd vss vss lat0 cm search stair vdd vss site
xcode21 inp_21 inn_21 d_21 vdd vss vdd vss vdd lat0 cm search stair vdd vss site
xcode22 inp_22 inn_22 d_22 vdd vss vdd vdd vss lat0 cm search stair vdd vss site
xcode23 inp_23 inn_23 d_23 vdd vss vdd vdd vdd lat0 cm search stair vdd vss site
xcode24 inp_24 inn_24 d_24 vdd vdd vss vss vss lat0 cm search stair vdd vss site
xcode25 inp_25 inn_25 d_25 vdd vdd vss vss vdd lat0 cm search stair vdd vss site
xcode26 inp_26 inn_26 d_26 vdd vdd vss vdd vss lat0 cm search stair vdd vss site
xcode27 inp_27 inn_27 d_27 vdd vdd vss vdd vdd lat0 cm search stair vdd vss site
xcode28 inp_28 inn_28 d_28 vdd vdd vdd vss vss lat0 cm search stair vdd vss site
xcode29 inp_29 inn_29 d_29 vdd vdd vdd vss vdd lat0 cm search stair vdd vss site
xcode30 inp_30 inn_30 d_30 vdd vdd vdd vdd vss lat0 cm search stair vdd vss site
xcode31 inp_31 inn_31 d_31 vdd vdd vdd vdd vdd lat0 cm search stair vdd vss site

.option reltol=1e-4 klu

.control
set num_threads=1
save v(vdd) v(inp_0) v(inn_0) v(d_0) v(inp_1) v(inn_1) v(d_1) v(inp_2) v(inn_2) v(d_2)
+ v(inp_3) v(inn_3) v(d_3) v(inp_4) v(inn_4) v(d_4) v(inp_5) v(inn_5) v(d_5) v(inp_6) v(inn_6) v(d_6)
+ v(inp_7) v(inn_7) v(d_7) v(inp_8) v(inn_8) v(d_8) v(inp_9) v(inn_9) v(d_9) v(inp_10) v(inn_10) v(d_10)
+ v(inp_11) v(inn_11) v(d_11) v(inp_12) v(inn_12) v(d_12) v(inp_13) v(inn_13) v(d_13) v(inp_14) v(inn_14) v(d_14)
+ v(inp_15) v(inn_15) v(d_15) v(inp_16) v(inn_16) v(d_16) v(inp_17) v(inn_17) v(d_17) v(inp_18) v(inn_18) v(d_18)
+ v(inp_19) v(inn_19) v(d_19) v(inp_20) v(inn_20) v(d_20) v(inp_21) v(inn_21) v(d_21) v(inp_22) v(inn_22) v(d_22)
+ v(inp_23) v(inn_23) v(d_23) v(inp_24) v(inn_24) v(d_24) v(inp_25) v(inn_25) v(d_25) v(inp_26) v(inn_26) v(d_26)
+ v(inp_27) v(inn_27) v(d_27) v(inp_28) v(inn_28) v(d_28) v(inp_29) v(inn_29) v(d_29) v(inp_30) v(inn_30) v(d_30)
+ v(inp_31) v(inn_31) v(d_31)
tran 0.5n 535n

* on the 0.5 ns grid, latch clock k rises at sample 100 + 50 k and its decision is read 8 ns later
linearize
let code = 0
while code lt 32
  set site = $&code
  let input = v(inp_$site) - v(inn_$site)
  let decision = v(d_$site)
  let changes = 0
  let rising = 0
  let ascending = 1
  let k = 7
  while k le 19
    let i = 100 + 50 * k
    let level = input[i]
    let bit = decision[i + 16] gt 0.5 * v(vdd)[i + 16]
    if k gt 7
      if level le previous_level
        let ascending = 0
      end
      if bit ne previous_bit
        let changes = changes + 1
        let rising = bit
        let below = previous_level
        let above = level
      end
    end
    let previous_level = level
    let previous_bit = bit
    let k = k + 1
  end

  * midway between the last input that decided 0 and the first that decided 1, in mV
  if changes eq 1 and rising and ascending
    let flip = 500 * (below + above)
    echo flip_code{$site}_mv = $&flip
  else
    echo error: code $site gives no single 0 to 1 step in the staircase
  end
  let code = code + 1
end
.endc
.end
