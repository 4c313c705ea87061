# Quantizer and calibration notes

## Trim step across corners

The first trim sat on the latch output nodes with a unit of one minimum `nfet_01v8` (0.42/0.15). A comparator at code 0 moved only 25 mV at ss_cold and 52 mV at ff_hot, so the range at the weak corner was at the limit while the strong corner stepped near 4 mV. Moving the same units to the integration nodes (the input pair drains) gave 37 mV at ss_cold and 77 mV at ff_hot. The trim now sits on the integration nodes. An always-on 8/0.5 MOS load on each node scaled the step down until the trim was sized on the extracted cell (see the last section).

The step still changes with the overdrive of the input pairs, so it grows from ss_cold to ff_hot. The scratch step deck holds four comparators at codes 10000, 01111, 00000 and 11111 on ideal inputs (`reltol=1e-4`, 0.2 mV steps near zero and 2 mV steps for the range). With the present cell it gives the following figures.

| Corner | Step (mV) | Range about 10000 (mV) |
|---|---|---|
| ss_cold | 1.8 | -29, +27 |
| ff_hot | 3.0 | -51, +47 |

The 2 mV limit needs half a step of margin below it at ff_hot, and the range must reach 25 mV each way at ss_cold, so both ends of the window are close. The load was 3.5/0.5 before the ladder gates were held (see below), which gave 1.8 mV and 4.0 mV in the same deck.

## Binary weights out of step

With each bit drawn as one wide device (W = 0.42 x 2^k, nf = 2^k), code 01111 flipped 1 mV above code 10000 at tt instead of one step below it. The kit chooses the model bin on the total width, so each bit had its own bin and its own capacitance per finger. Each bit is now 2^k copies of one unit (`mult`), 0.42/0.15 at the time and 0.84/0.15 since the sizing in the last section. The copies share one mismatch draw, which is accepted here because the weights only need to be monotonic.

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

With the cell of that day the `trim` bench gives a range of 29.06 mV and a step of 1.92 mV at ss_cold, and 50.61 mV and 3.36 mV at ff_hot (`signoff sim signoff/cresmo.toml trim --corner C`, schematic, no mismatch, 2026-12-20).

Each comparator input is loaded with the adder's nine 150 fF units (1.35 pF to `vss`) behind its 200 ohm source, as in the `decision` deck. On the extracted comparator the 200 ohm sources alone form sub-picosecond poles with the coupling capacitors, which slows the run. With the load, the extracted run of the cell before the re-sizing took 21 s of CPU at tt, against 67 to 78 s without it, and gave a range of 24.50 mV against 24.55 mV.

## Trim step over corners on the extracted cell

The trim step grows from the slow to the fast corners, because the overdrive of the input pairs grows with them while the trim capacitance stays. On the schematic of the cell above, the `trim` bench gave steps of 1.92 mV at ss_cold and 3.36 mV at ff_hot, a ratio of 1.75. The residual after trim is at most half a step plus the shift between calibration and use, against a limit of 2 mV, while the range must reach 25 mV each way at the weakest corner. A flat step serves both ends. Extraction made it worse, because about 45 fF of wiring on fa and on fb cut the extracted range to 16.5 mV at ss_cold (step 1.06 mV) and left a ratio of 1.85.

A `pfet_01v8_lvt` MOS capacitor on each integration node, with its source, drain and body at `vdd`, turns on only once the node has fallen by more than |Vtp|. The model's threshold of one 10/0.5 finger is 0.21 V at ff_hot, 0.43 V at tt and 0.67 V at ss_cold (ngspice operating point at zero drain bias). The capacitor therefore turns on early in integration at the fast corners and late at ss_cold, so it loads the node mostly where the step is large. An always-on load lowers the step by the same fraction at every corner and leaves the ratio alone. The wiring already puts about 45 fF of fixed load on each node, so the old 8/0.5 load was removed, and the trim unit was widened to win back the range at ss_cold.

The sizes were chosen on copies of the extracted netlist of the old layout, with the device sizes edited in place and the wiring kept (`trim` deck, no mismatch, 2026-12-20).

| Unit (um) | pfet capacitor (um) | Step at ss_cold (mV) | Range at ss_cold (mV) | Step at ff_hot (mV) | Ratio |
|---|---|---|---|---|---|
| 0.42/0.15, 8/0.5 fixed load | none | 1.06 | 16.5 | 1.97 | 1.85 |
| 0.55/0.15 | none | 1.92 | 29.5 | 3.40 | 1.77 |
| 0.55/0.15 | 12/0.5 | 1.55 | 23.5 | 2.40 | 1.55 |
| 0.70/0.15 | 12/0.5 | 1.86 | 28.5 | 2.94 | 1.58 |
| 0.70/0.15 | 16/0.5 | 1.76 | 27.0 | 2.69 | 1.53 |
| 0.80/0.15 | 16/0.5 | 1.94 | 29.5 | 3.00 | 1.55 |
| 0.80/0.15 | 20/0.5 | 1.84 | 28.0 | 2.77 | 1.51 |
| 0.84/0.15 | 16/0.5 | 2.00 | 30.5 | 3.13 | 1.56 |
| 0.84/0.15 | 18/0.5 | 1.95 | 29.5 | 3.00 | 1.54 |

The capacitor costs step at ss_cold as well, about a fifth for 12/0.5 on the 0.55 unit, so the unit has to grow with it. A 9/1.0 capacitor on the 0.80 unit gave the same figures as 16/0.5 within 0.02 mV, so the loss at ss_cold does not come from the gate overlap. Trim drivers 1.5 times wider changed no figure by more than 0.01 mV, and they keep their sizes. The cell was drawn with the 0.84 unit and 18/0.5, which gave steps of 2.02 mV at ss_cold and 3.03 mV at ff_hot on its own extraction. The capacitor was then raised to 20/0.5, which a copy put at 1.98 and 2.92 mV, and the cell was drawn again.

The drawn cell gave the following figures on its merged extraction (`signoff sim signoff/cresmo.toml trim --corner C --samples 0 -j 1`, and the `decision` deck through a copy of that configuration, 2026-12-20, no mismatch). The CPU time is the user time of the whole command.

| Corner | Range (mV) | Step (mV) | Flip point at 10000 (mV) | Decision time (ns) | CPU time of the trim run |
|---|---|---|---|---|---|
| tt | 39.0 | 2.57 | +0.25 | 1.82 | 20 s |
| ss_cold | 30.0 | 1.98 | +0.25 | 2.38 | 16 s |
| ss_hot | 34.5 | 2.29 | +0.75 | 2.41 | 19 s |
| ff_hot | 44.0 | 2.92 | +0.74 | 1.55 | 21 s |

The step ratio from ff_hot to ss_cold is 1.47. The shift to 00000 is 16 codes and the shift to 11111 is 15, and their step per code agrees within 3 % at every corner (1.97 and 2.00 mV at ss_cold, 2.91 and 2.93 mV at ff_hot), so the top bit keeps its weight. A copy of the deck with code 01111 in place of 00000 flipped 1.5 mV below code 10000 at ss_cold, 2.0 mV at tt and ss_hot and 2.5 mV at ff_hot, on the 0.5 mV grid of the staircase, so the codes stay monotonic across the top bit. At ff_hot half a step is 1.46 mV, which leaves 0.54 mV of the 2 mV limit for the shift between calibration and use. In the CI run of d2469c0, with the wider precharge of the section on decisions that moved the adder output, and ten mismatch samples at each corner, the worst residual was 1.83 mV at tt, 1.53 at ss_cold, 1.70 at ss_hot and 1.91 at ff_hot, with the comparator inputs 10 mV off their trimmed common mode. The aim of 1.6 mV is missed at tt, ss_hot and ff_hot.

The decision time rose from 2.15 to 2.38 ns at ss_cold, because the wider units and the pfet capacitors add capacitance on fa and fb. It stays within the 3 ns limit with some margin.

The sizes rely on the extracted wiring. On the schematic, which has no wire estimates, the same cell steps 3.42 mV at ss_cold and 4.42 mV at ff_hot (ratio 1.29, `signoff sim ... --schematic`, same day). The project's configuration simulates the extracted comparator, so the schematic figures are for comparison only.

## Calibration bench on its own phases

The `cal` bench holds the adder, the quantizer and `cal_ctrl`, with the adder's phases (`p1`, `p1b`, `p2d`, `p2db`) and `lat` from pulse sources through 50 ohm, at the clock generator's 50 % times at tt and with its edge times (`benches/cal_circuit.spice`). The `lat` edges are those of ss_hot, the slowest corner, so the decision time is never taken on an edge faster than the clock generator gives. `mod` runs the clock generator itself at every corner. The bench releases reset 5 ns after the first falling clock edge, calibrates for 42 clocks, and then applies a level of -9 mV, the decision pairs at +-2, 4, 6 and 8 mV and the sweep after trim, 70 clocks and 1,810 ns in all. The sweep before trim moved to `benches/cal_before.sp`, which `make cal` runs on the same mismatch draw, because no row needs it.

The sweep after trim steps 0.4 mV near zero and 0.2 mV from 1.6 to 2.2 mV on both sides, and each comparator's residual is the end of its flip bracket farther from zero, so a residual is never read smaller than it may be. After calibration the input and the adder's other inputs move 11 mV up, which puts the comparator inputs 10 mV above the common mode they were trimmed at (`input_cm_mv`).

## Decisions that moved the adder output

On the drawn comparator at ss_cold, the adder output at the latch instant moved by up to 0.4 mV whenever one of the comparators changed its decision, so the sweep after trim was no longer ascending and the post script stopped. The same sweep on the schematic stepped evenly. The 1/0.15 um precharge devices of fa and fb could not bring the nodes back to vdd, now about 100 fF each with the wiring and the larger trim, before the adder's top plates were released, and the node left low by the last decision coupled into the input pair's gates. With 3/0.15 um precharge devices the sweep stepped evenly again (deviations below 0.03 mV) in a copy of the same run.
