# Quantizer and calibration notes

## Trim step across corners

The first trim sat on the latch output nodes with a unit of one minimum `nfet_01v8` (0.42/0.15). A comparator at code 0 moved only 25 mV at ss_cold and 52 mV at ff_hot, so the range at the weak corner was at the limit while the strong corner stepped near 4 mV. Moving the same units to the integration nodes (the input pair drains) gave 37 mV at ss_cold and 77 mV at ff_hot. The trim now sits on the integration nodes, with an always-on 8/0.5 MOS load on each node that scales the step down.

The step still changes with the overdrive of the input pairs, so it grows from ss_cold to ff_hot. The scratch step deck holds four comparators at codes 10000, 01111, 00000 and 11111 on ideal inputs (`reltol=1e-4`, 0.2 mV steps near zero and 2 mV steps for the range). With the present cell it gives the following figures.

| Corner | Step (mV) | Range about 10000 (mV) |
|---|---|---|
| ss_cold | 1.8 | -29, +27 |
| ff_hot | 3.0 | -51, +47 |

The 2 mV limit needs half a step of margin below it at ff_hot, and the range must reach 25 mV each way at ss_cold, so both ends of the window are close. The load was 3.5/0.5 before the ladder gates were held (see below), which gave 1.8 mV and 4.0 mV in the same deck.

## Binary weights out of step

With each bit drawn as one wide device (W = 0.42 x 2^k, nf = 2^k), code 01111 flipped 1 mV above code 10000 at tt instead of one step below it. The kit chooses the model bin on the total width, so each bit had its own bin and its own capacitance per finger. Each bit is now the 0.42/0.15 unit with `mult` = 2^k. The copies share one mismatch draw, which is accepted here because the weights only need to be monotonic.

## Weak drivers on the trim capacitors

With every bit in one bin, 01111 still flipped 3.2 mV above 10000 at ff_hot, while ss_cold was monotonic. The channel charge of the large bits flowed through minimum inverters, whose time constant with 16 units is close to the integration time at ff_hot, so the large bits lost weight at the fast corner. The drivers now scale with the bit (0.42 um n for the two low bits, up to 3.36 um for the top bit). The codes are monotonic at both corners and code 10000 sits within 0.2 mV of zero. Both faults first showed in a `cal` run with mismatch at tt, where all four residuals after trim lay between +2.3 and +7 mV.

## Residual above the limit at ff_hot

In the first mismatch sample at ff_hot (`cal` deck outside signoff, `MC_MM_SWITCH=1` and seed 1, schematic, 2026-12-20), the residuals after trim were +4.52, -2.28, +1.32 and -0.28 mV at codes 19, 17, 18 and 18. Kickback onto the floating adder plates was suspected. Over the first 0.4 ns of evaluation, where the decision forms, the differential voltage on the plates moved by 0.15 mV or less in the sweep after trim, so the plates explain little of it.

The ladder-side gates (`rp` and `rn` in the comparator) moved far more. They were held only by about 35 fF of gate and wire capacitance behind minimum switches, one to VCM while `cal` is high and one to the ladder tap afterwards. The falling tail and integration nodes kick them at every evaluation, and the mismatch between the two switch paths turns part of that common-mode kick into a differential one, which is not the same in calibration and in normal operation. Averaged over the first 0.4 ns, the kick of comparator 3 was +0.23 mV during the last bit of calibration and +2.03 mV in the sweep, a shift of 1.8 mV. The shifts of the other three lay between -0.29 and +0.16 mV.

The same seed was rerun with the 5 fF wire estimates on `rp` and `rn` raised to 200 fF. These are ideal capacitors, so every transistor kept its mismatch draw. The residuals became +2.12, -1.88, +0.12 and -0.28 mV at the same codes, and the kick shift of comparator 3 fell to 0.38 mV. The remaining +2.12 mV lies within half of that comparator's step of 4.5 mV, so at ff_hot the search alone could no longer meet the limit.

Each comparator now holds `rp` and `rn` with a 14 x 14 um MIM capacitor (400 fF) to `vss`. The switches settle the node within a few ns after `cal` falls, well before the first decision. Holding the gates also removed a kick that had weakened the trim at ss_cold, so in the step deck the step rose from 1.8 to 2.4 mV there and from 4.0 to 4.2 mV at ff_hot. The fixed load on the integration nodes was therefore raised from 3.5/0.5 to 8/0.5, which gives the steps in the table above. With the hold capacitors and the old load, sample 1 of `signoff sim` left worst residuals of 1.31 mV at tt, 1.25 mV at ff_hot and 0.95 mV at ss_cold.

The final cell was run in the `cal` deck at three corners from the sample-1 deck of `signoff sim` (`MC_MM_SWITCH=1`, seed 1, schematic, 2026-12-20). Every comparator flipped once in the sweep after trim, and calibration took 42 clocks at each corner.

| Corner | Codes 0 to 3 | Residuals 0 to 3 (mV) | Decision time 0 to 3 (ns) | Trim step (mV) |
|---|---|---|---|---|
| tt | 19, 16, 18, 14 | +0.10, +0.10, -0.30, +1.72 | 0.78, 0.78, 0.78, 0.77 | 2.6 |
| ff_hot | 19, 16, 18, 14 | +1.29, +0.49, +0.09, +1.69 | 0.71, 0.70, 0.70, 0.70 | 3.0 |
| ss_cold | 20, 16, 19, 13 | +0.22, -0.18, +1.38, +0.60 | 0.97, 0.96, 0.97, 0.96 | 2.0 |
| ff_hot, seed 2 | 17, 15, 17, 13 | +1.54, -0.06, -1.66, -0.86 | 0.70, 0.71, 0.70, 0.71 | 4.0 |

The trim step column is the bench's estimate from the comparators moved three codes or more, against a sweep before trim of 3.8 mV resolution, so it is coarse. In seed 1 the residuals lean positive, and comparator 3 at tt ends 0.4 mV beyond half of its 2.6 mV step. A smaller shift between calibration and the sweep therefore remains, and it has not been traced. Apart from the second seed at ff_hot, only one sample a corner has been run with the final cell.

## Memory between decisions

A wider and shorter input pair (12/0.25) flipped three times in one slow ramp at ss_cold, about 1.2 mV apart. The NAND latch then loaded `outa` and `outb` with a capacitance that depended on the stored state, which can pull the next decision. The ramp ran at the default tolerance, before the problem below was found, so part of the effect may have been numerical. The input pair is back at 6/0.5, and each latch output now drives one inverter ahead of a NOR latch, so the stored state cannot reach the regeneration nodes.

## Simulator tolerance

With the default `reltol` of 1e-3, a comparator fed ±1 to ±8 mV alternately decided 1 at -3 mV just after deciding 1 at +3 mV, while it decided 0 at -2 mV elsewhere in the same run. At 1e-4 and at 1e-5 the decisions were the same and monotonic. The `cal` deck and the scratch decks set `reltol=1e-4`, which costs about twice the time points.

The truncation error cannot be loosened on its own either. With `xtrtol=70` and `reltol=1e-4`, the `cal` deck at tt without mismatch read 1 at -3.2 and -0.8 mV and 0 at +0.8 and +3.2 mV in the sweep after trim, five flips in all, although it took half the time. With `xtrtol=7` the same run flipped once, between -0.4 and 0 mV.

## Maximum time step

A scratch deck with `tran 20p` ran eleven minutes for 80 clocks, because ngspice takes the smaller of the print step and a fiftieth of the span as the maximum step. The benches give a print step of 0.5 ns and leave the edges to the breakpoints and the truncation-error control. The `cal` deck also sets a maximum step of 2 ns, which took 15 % off a run at tt and left every decision of that run unchanged.

## Mismatch runs from signoff sim

`signoff sim` on the `cal` bench starts every mismatch sample of the locked row at once. While designing, pass `--samples 0 -j 1`.

## Trim-range bench

The first `trim` deck drove the latch from `clkgen`. With three comparators and 10 clocks it took 50 s of CPU and 5,882 time points, against 7.9 s and 1,599 points with a pulse source on `lat`, and a plain 0.5 mV staircase over the +-65 mV that ff_hot needs would have taken about 280 clocks. The deck now drives `lat` from a pulse with 100 ps edges through 50 ohm and 35 fF, close to the 73 ps rise and 57 ps fall of `clkgen`'s own `lat` at tt with the same load. Each comparator's input first bisects +-128 mV in seven decisions down to 1 mV, and a 0.5 mV staircase of 13 decisions about that level gives the flip point, so a run is 20 clocks. At every corner each bisection decision agreed with the staircase that followed it.

With the present cell the `trim` bench gives a range of 29.06 mV and a step of 1.92 mV at ss_cold, and 50.61 mV and 3.36 mV at ff_hot (`signoff sim signoff/cresmo.toml trim --corner C`, schematic, no mismatch, 2026-12-20).
