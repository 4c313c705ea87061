# Amplifier and integrator notes

## Model bins cap the width of one instance

A tail device drawn as W = 160 um with nf = 32 stopped ngspice with "could not find a valid modelname". The kit's bins for `nfet_01v8` end at a total width of 100 um, so the model is chosen on W and not on W/nf. Wide current sources are now split with `mult` (3 x 80 um for the `ota1` tail), and every matched device stays a single instance of at most 100 um.

## Bias line left floating

The first `bias` cell had a `vbn` port that no device drove, because the reference diode sat on the `ibias` net. The OTA tails then took whatever voltage gmin stepping left, and the tail current moved between runs. `vbn` now has its own diode, fed with 20 uA from the p mirror, which also keeps the bench pin off the OTA gate lines.

## Poly resistor value

The cascode bias resistors were sized for about 1 kohm per square. At W = 1 um the `res_high_po` gave about 340 ohm per square, so the 20 uA drop was 0.11 V instead of 0.3 V and the p current sources of `ota1` sat in triode. The resistors are now 52 um and 44 um long.

## Mirror imbalance cut off the common-mode feedback

With a 6 um p reference diode, channel-length modulation left the `ota1` sources about 15 % short of the tail half plus the sinks. The CMFB sink was driven to 0.04 V and the output common mode settled at 0.81 V instead of 0.90 V. The p diode is now 5 um, so the sources carry about 20 % more than the nominal sinks, and at tt the control gate sits 23 mV above `vbn`.

## Operating point of the loop benches

The `.op` of the AC benches failed on the capacitor-only nodes of the switched-capacitor networks (the adder top plates and the summing nodes). The decks set those nodes at DC through 1 GH inductors and 1 Gohm resistors, and `.option rshunt=1e12` lets gmin stepping converge.

## Integrating network stand-in

With a 100 ohm resistor standing in for the DAC bottom-plate switches and 8/16 um top-plate gates, the integrating loop crossed over near 1 GHz with 59 degrees at ss_cold. The feedback factor rose at high frequency through the resistive capacitor path. The `ota1` bench now uses four `dac_unit` cells and the integrator's own 40/80 um gates, which give 870 MHz and 93 degrees at ss_cold. The holding network then sets the margin.

## Reset during cal

Reset gates of 2/4 um across Ci1 could not clear the DAC charge dumped into the summing node during one phi2, and x1 reached 0.7 V differential while `cal` was high. They are now 8/16 um.

## Common-mode start-up in the int1 bench

The switched-capacitor common-mode feedback needs about five clocks after the supply ramp before `ota1` is biased. A step measured at the fourth clock came out at 6 % of its ideal size. The bench then held `cal` for six clocks before its first level.

## Top-plate gates at ss_cold

With 20/40 um phi1 gates between the shared top plates and `vcm`, the `int1` bench at ss_cold sampled the input up to 42 mV (differential) away from the ideal charge, and the error followed the previous cycle's DAC level. Each top plate carries four 1 pF units, and at 1.62 V and -40 C both halves of an LVT gate are close to threshold at 0.9 V. The phi1 gates are now 40/80 um like the phi2 gates, which brought the error to 14 mV in the same bench. The rest is still under study. It may come from the DAC units' input gates or from the 200 ohm source charging 4 pF.

## Settling of the first integrator

The `int1` bench measured 11.2 ns to 0.2 % at tt and at ss_cold, over the 10 ns limit. When phi2d switches the DAC bottom plates, the step couples through Cs1 and Ci1 and kicks x1 about 0.45 V the wrong way before the OTA responds. The OTA then slews and settles with a time constant near 1.3 ns, where 0.8 ns was expected from gm and the load, and a tail of about 2 mV remains after 9 ns. The sections below take these apart. The limit is still missed at ss_cold and ff_hot.

## Settling measured from the wrong edge

The settling time was counted from phi2 rising, but the DAC step only starts when phi2d rises, 0.60 ns later at tt and 0.88 ns at ss_hot with the present `clkgen`. The post script now starts the window at phi2d. It keeps the band at 0.2 % of the whole step of x1 from phi2 rising, because the top plates already move x1 slightly between the two edges.

## Window closed inside the phi2 edge

With the window closing at the 50 % point of phi2 falling, the final value of x1 already held up to 0.8 mV of kick from the opening phi2 gates, which is the whole 0.2 % band. One step at tt then read 10.7 ns although it had settled at 9.4 ns. The window now closes where phi2 has fallen to 90 % of the supply, before the gates start to turn off. This shortens the window, so it makes the limit no easier to meet.

## Slewing takes about 3.5 ns

Each side of `ota1` must deliver Cs1 times the bottom-plate step plus the charge of its own load, about 1.8 pC for a full-scale step. In the transient each p source carries 1.14 mA, the tail 1.04 mA and each cascode 0.62 mA at tt, so the OTA can slew at about 0.52 mA either way and does so for about 3.5 ns. This split is already balanced for slewing, so only more source current shortens it, and the amplifiers have about 0.2 mA of the power budget left. The wrong-way kick adds nothing to the charge that must be moved.

## Phi2 top-plate gates at ss_cold

A 40/80 um LVT gate measures 290 ohm at 0.9 V at ss_cold against 54 ohm at tt (operating point with 1 mV across the gate). In series with the four 1 pF units of Cs1 this is a 1.2 ns time constant of its own, which is why the linear settling at ss_cold ran with about 2 ns. The phi2 gates are now 120/240 um, which halved the error left 8 ns after phi2d at ss_cold (15 mV to 7 mV). Gates of 160/320 and 240/480 um gave nothing more, and DAC reference gates of twice the width made no difference. The wider gates add about 1.7 pF to the phi2 lines of `clkgen`.

## Reset left x1 at -0.14 V at ss_cold

While `cal` is high the outputs of `ota1` sit near 1.0 V at ss_cold, where the nfet half of a reset gate is off, and the 8/16 um gates left 0.14 V (differential) of DAC charge on Ci1 at the end of each phi2. The first step after `cal` then started from -0.14 V and ended 0.53 V from zero, where the p cascode of the high output is in triode at 1.62 V. The reset gates are now 32/64 um, and x1 starts the first step at -4 mV in the same bench.

## Cost of the int1 bench

The bench then stepped once per input level on four consecutive clocks after six clocks of `cal`, and stopped at 273 ns instead of 605 ns. At ss_hot the present `clkgen` lets phi2 fall 16.0 ns after `clk` falls, so a bench that stopped at 271 ns lost its last step. With the default solver the bench took 94 s of CPU at tt and 99 s at ss_cold. KLU takes 80 s at tt and 92 to 96 s at ss_cold and ff_hot and moved the worst settling time by at most 0.02 ns at those corners, so the bench uses KLU. A 25 ps step moved it by 0.06 ns at 139 s. Before the phi2 gates were widened, KLU moved the figure by 0.21 ns, because the slow tail then crossed the band at a shallow angle.

## Remaining tail at ff_hot and ss_cold

The worst step is now 10.8 ns at ff_hot and 10.5 ns at ss_cold. At ff_hot the two steps that return x1 to zero fall to about 1.5 mV of error within 8 ns and then stay there for the rest of phi2, while the other two settle in 8.3 ns. At ss_cold the first step after `cal` drifts through its final value near 9 ns, and the other three settle in 9.6 to 9.7 ns. Ideal references, ideal bias lines, an output common mode moved from 0.98 V to 0.90 V (sinks of 70 um each) and a p cascode gate 135 mV lower each changed the worst step by 0.1 ns or less. The common-mode feedback, whose loop crosses over near 90 MHz, and the p sources of `ota1` (0.20 to 0.23 V across them against 0.19 V of saturation voltage at ss_cold) are the remaining suspects.

## Reference switches and output common mode

The remaining tail at ff_hot was not a tail. In the two steps that return x1 to zero, x1 had settled within 8.5 ns and then moved by 0.7 to 1.4 mV in the last 0.2 ns of the window. Phi2 begins to fall, after a bump of 30 mV from its driver, before it crosses 90 % of the supply, and the channel charge of the phi2 top-plate gates leaves through the top plates. Each top plate sees its four DAC units in series with their reference switches, and the vrefp path (4 um nfet and 40 um pfet, 146 ohm at ff_hot) had three times the resistance of the vrefn path (20 um nfet, 49 ohm). At code 2 both sides carry two units of each path and the kick is common mode. At codes 1 and 4 the sides differ, and the kick became differential in proportion to the difference (+0.65 mV at code 1, -1.37 mV at code 4). The vrefp pfets are now 100 um, which gives 60 to 74 ohm against 49 to 97 ohm for the vrefn path over the four corners. The kick at ff_hot is now below 0.05 mV at every code.

At ss_cold the first step after `cal` ran while the output common mode of `ota1` was still 0.13 to 0.19 V above vcm. The bias lines need about 150 ns after the supply ramp to charge the gates of the `ota1` sources, and the switched-capacitor common-mode feedback then removes only a third of its error per clock. The high output came within 0.17 V of the fold node, the p cascode left saturation, and the gate kick at the end of the window became differential (+0.84 mV with x1 at -0.4 V). With every step moved ten clocks later in a scratch deck, the same circuit settled in 9.61 to 9.67 ns with kicks under 0.2 mV. In steady state the feedback holds the output at vcm plus the offset of the control gate from `vbn`, and with 90 um of sink the sources needed the control gate 42 to 73 mV above `vbn`. The sinks are now 66 um fixed and 54 um controlled. With the outputs held at vcm this puts the control gate within -5 to +9 mV of `vbn` at the four corners, so the output common mode is much closer to vcm from the first step on, and the kick of that step at ss_cold fell from +0.84 to +0.36 mV. The total sink current is set by the sources, so the supply current does not change. The wider vrefp gates add about 0.4 pF of switched gate per DAC unit, an estimated 0.1 mW at 40 MHz, which has not been measured in the `mod` bench.

| Corner | settle before (ns) | settle after (ns) | tracking error after (mV) | `dm_pm_deg` after | `cm_pm_deg` after |
|---|---|---|---|---|---|
| tt | 9.70 | 9.13 | 0.11 | 79.6 | 99.1 |
| ss_cold | 10.51 | 9.88 | 10.6 | 67.4 | 105.6 |
| ss_hot | 9.96 | 9.93 | 4.9 | 77.9 | 101.5 |
| ff_hot | 10.81 | 8.54 | -0.25 | 76.8 | 99.4 |

The figures are from the `int1` and `ota1` benches on the schematic (`signoff sim signoff/cresmo.toml int1 --corner C`, then `ota1`), 2026-12-20. One `int1` run took 55 to 81 s of CPU.

The margin left at ss_cold and ss_hot is small. Both corners now settle linearly with a time constant of about 1.35 ns, the sum of the amplifier's own (about 0.85 ns) and the phi2 top-plate gates and DAC switches in series with Cs1 (about 0.5 ns at ss_cold). At ss_cold the nfet of the top-plate gate is off at 0.9 V and the 240 um pfet alone gives 100 ohm. An ideal top-plate switch in a scratch deck brought the time constant to 1.0 ns. At ss_hot the window closes 9.98 ns after phi2d, so 9.93 ns leaves almost nothing. A wider top-plate pfet is the next place to gain margin at ss_cold, at the cost of more load on the phi2 lines of `clkgen`. Two further changes were tried and not kept. Bias branches carrying three times the current brought the bias lines up in about 60 ns but gained only 0.05 ns at ss_cold, and with twice the current the `ota1` loop bench at ss_hot found no operating point. A tail 20 % wider at the same source current gave 9.57 ns at ss_cold, but the holding-loop margin at ss_cold fell to 61 degrees.

## Headroom of the p cascode at 1.62 V

At ss_hot, with the outputs at vcm plus and minus 0.2 V per side, the high output of `ota1` leaves 0.52 V for the p source and the p cascode. Their saturation voltages were 0.243 V (4 x 80/0.5) and 0.225 V (2 x 80/0.35), 0.47 V together, so no cascode bias could keep both of them 50 mV inside saturation. The drop across the sources also came from R1 alone, which follows the resistor corner and the temperature and not the saturation voltage of the sources. The source margin therefore ranged from 36 mV at ss_cold to 69 mV at tt. With the output common mode that the feedback settles to, the p cascode of the high output had -19 mV of margin in `ota1` and -61 mV in `ota2` at ss_hot, and the open-loop gain of `ota1` at 0.2 V per side fell to 44.1 dB.

The p cascodes are now twice as wide (4 x 80/0.35 um in `ota1`, 108/0.35 um in `ota2`). The sources are a quarter wider at the same current (5 x 80/0.5 um and 110/0.5 um), and the p mirrors of `bias` are 6.25 um for each 20 uA. This leaves 0.39 V of saturation voltage for the pair at ss_hot. The drop that sets vbpc now comes from a 10/0.5 um copy of the sources in triode, with its gate on vbp, in series with 22 um of `res_high_po`. The copy follows the saturation voltage of the sources over process and temperature, and the resistor sets the offset, so the source margin now spreads over 10 mV across the corners instead of 33 mV. The cascode replica keeps its 6.5 um, now at 1.6 times the current density of the cascodes, so the difference of their gate voltages adds to the drop. The sources carry 3 % more current than before, because the wider diode no longer matches the 5 um fingers of the sources, and the sinks were widened to match.

The worst margin (Vds minus Vdsat, from the operating point) of any device of either amplifier is in the table, with the outputs at 0.4 V differential of either sign. Each amplifier was held by behavioural sources at its differential output, with its control gate at `vbn` plus the offset of the output common mode from vcm, which is the steady state of the switched-capacitor feedback. The gain is the `ota1` bench's `gain_db` and `gain_swing_db`, the worse sign.

| Corner | worst `ota1` before (mV) | worst `ota2` before (mV) | worst `ota1` after (mV) | worst `ota2` after (mV) | `gain_db` before, after | `gain_swing_db` before, after |
|---|---|---|---|---|---|---|
| tt | 69 (M3) | 74 (M3) | 61 (M3) | 68 (M3) | 56.3, 56.3 | 55.3, 55.4 |
| ss_cold | 36 (M3) | 40 (M3) | 51 (M3) | 58 (M3) | 55.2, 57.1 | 53.4, 55.9 |
| ss_hot | -19 (M5) | -61 (M5) | 57 (M3) | 64 (M3) | 52.6, 53.6 | 44.1, 50.3 |
| ff_hot | 39 (M3) | 43 (M3) | 52 (M3) | 59 (M3) | 53.2, 53.8 | 52.4, 52.9 |

The margins are from a scratch operating-point deck of `bias`, `ota1` and `ota2` on the schematic, 2026-12-20. The gains are from the `ota1` bench on the schematic, 2026-12-20, before (the old cells run through the new bench) and after (`signoff sim signoff/cresmo.toml ota1 --corner C`). The gain is still short of the 60 dB of the plan at every corner, and 53.6 dB at ss_hot. The cascode's output resistance sets it, and a longer cascode would take back the headroom just won.

## Operating point of the ota2 loop bench

At ss_hot the `ota2` bench found no operating point by gmin or source stepping, and ngspice's transient fallback settled in a state with 12.9 mV across the tail. The probes' loops, behavioural sources of gain 20 that reach the amplifier through 1 GH inductors, start Newton's method far from the working point. Both loop benches now set the probe nodes near their working point with `.nodeset` and clamp the common-mode source to the supply rails. Both then converge at every corner without the fallback, with the old cells as well as the new, and the old `ota2` shows 89.9 mV of tail margin at ss_hot.

## Mirror balance of ota2

The sources of `ota2` (90 um at the density of the p diode) carried 320 uA a side, against 150 uA of half tail and 150 uA of sinks (18 and 12 um at `vbn`). The common-mode feedback had to raise its control gate 31 to 55 mV above `vbn` to sink the difference, and the output common mode sits at vcm plus that offset. The sinks are now 21 and 18 um, which take the sources less half the tail with the control gate at `vbn`.

The sources are p devices and the tail and sinks n devices, so their ratio still moves by a few percent over the corners. In both amplifiers the formerly fixed sinks now also hang on the control gate, which doubles the transconductance of the common-mode loop and halves the offset that this leaves. The common-mode loop margin stays at 84 degrees or more. With the outputs held at vcm, the control gate now sits within -5.0 and +0.7 mV of `vbn` in both amplifiers at the four corners.

## Output common mode after start-up

A scratch deck holds `clkgen`, `bias`, `integrator1`, `integrator2` and the adder as in the `int1` bench. It ramps the supply in 20 ns, holds `cal` low for five clocks, high for 42 and then low, with the input and the DAC level at zero. The common mode of x1 and x2 is read 0.3 ns before phi1 falls, where the adder's sampling gates open. Read at the first point after the edge, it carries the kick of the opening gates, up to +30 mV on x2 at ff_hot where the level before the edge was -1 mV.

| Corner | x1 before (mV) | x2 before (mV) | x1 after (mV) | x2 after (mV) | clocks to 10 mV after, x1 and x2 | peak of x1 after (V) |
|---|---|---|---|---|---|---|
| tt | +5.1 | +47.7 | -1.1 | -1.6 | 12.5, 10.5 | 1.78 |
| ss_cold | -5.0 | +31.8 | -3.7 | -4.8 | 14.5, 12.5 | 1.63 |
| ss_hot | +10.7 | +57.7 | +0.7 | -0.6 | 13.5, 11.5 | 1.68 |
| ff_hot | +5.0 | +52.5 | +0.5 | -0.4 | 11.5, 8.5 | 2.11 |

The levels are those of the fourth conversion clock. The clocks count from the end of the supply ramp to the first phi1 after which the common mode stays within 10 mV of vcm. Both outputs rise close to the supply during the ramp, as they did before, and are within 10 mV of vcm well before `cal` falls 47 clocks after the ramp. In this deck the start-up therefore does not set the common mode in conversion, and the remaining offset is the mirror balance. The figures are from that deck on the schematic at the four corners, 2026-12-20, with the clock generator as it was before its non-overlap change. The comparator input of the same deck sits at +2.0, -3.1, +2.0 and +4.7 mV from vcm in conversion, where it sat at +24, +11, +30 and +27 mV before. The supply current of the deck at tt rose by 98 uA, or 0.18 mW, for the wider sources of both amplifiers, the 20 uA added to the p diode of `bias` and the wider gates of `integrator2`.

## Switches of the second integrator

The 2/4 um gates of `integrator2` measured 6.2 kohm at 0.9 V at ss_cold and 3.7 to 6.3 kohm from 1.0 to 0.8 V (operating point with 1 mV across the gate). Two in series with Cs2 give 3.1 ns, and about 3 % of the charge was left at the end of an 11 ns phase. The gates are now 6/12 um, which measure 1.2 to 1.9 kohm over the same range. That is 0.96 ns with Cs2, so a phase settles to 0.2 % within 6 ns. The loop benches of both amplifiers carry the new size in their networks. The wider gates add about 27 um2 of gate to the four phase lines, an estimated 0.03 mW at 40 MHz.

## Phi2 window and settling

The `int1` bench prints `window_ns`, the time from phi2d rising through half the supply to phi2 falling through 90 % of it, the shortest over the measured steps. The settling band was then held against the value of x1 at the end of that window, so a longer window read a slow tail that a shorter one hid. The clock generator's non-overlap change lengthened the window from 9.98 to 10.84 ns to 11.31 to 11.68 ns. The first integrator settles linearly with a time constant of 1.44 ns at ss_cold and about 1.2 ns at ss_hot, and still moves x1 by about 1.5 mV between 10 ns and the end of the longer window. The old and the new amplifiers therefore both read over 10 ns at ss_cold and ss_hot with the new clock generator.

| Corner | amplifiers, clock generator | `settle_ns` | `step_error_pct` | `window_ns` | `tracking_error_mv` |
|---|---|---|---|---|---|
| tt | old, old | 9.13 | -0.37 | 10.73 | 0.11 |
| tt | old, new | 9.40 | -0.32 | 11.63 | 0.60 |
| tt | new, new | 9.32 | -0.35 | 11.63 | 0.59 |
| ss_cold | old, old | 9.88 | -2.37 | 10.54 | 10.57 |
| ss_cold | old, new | 10.51 | -2.08 | 11.51 | 10.56 |
| ss_cold | new, new | 10.39 | -1.93 | 11.51 | 10.57 |
| ss_hot | old, old | 9.93 | -3.12 | 9.98 | 4.89 |
| ss_hot | old, new | 10.65 | -2.60 | 11.31 | 5.05 |
| ss_hot | new, new | 10.61 | -1.82 | 11.31 | 5.05 |
| ff_hot | old, old | 8.54 | -0.38 | 10.84 | -0.25 |
| ff_hot | old, new | 8.75 | -0.37 | 11.68 | -0.15 |
| ff_hot | new, new | 8.61 | -0.54 | 11.68 | -0.15 |

The rows with both new are `signoff sim signoff/cresmo.toml int1 --corner C` on the schematic, 2026-12-20. The rows with the old amplifiers are the same deck with the old `bias`, `ota1`, `ota2` and `integrator2` put in its place, the same day. The rows with the old clock generator also carry the adder as it was then, and the other rows the adder of the same day. With the same clock generator, the step at ss_hot now lands 1.8 % short where the old amplifiers left 2.6 %. The rest of the shortfall at both ss corners is not in the amplifiers, whose devices all keep 50 mV of margin. It appears on the step at zero input as well (-1.2 % at ss_hot), and follows neither the gain nor the tracking error. Its cause is still under study.

## Bias lines at start-up

The `int1` bench releases `cal` six clocks after the supply ramp. During the ramp the p sources turn on with vbp before vbnc has brought up the n cascodes, both outputs run up toward the supply, and the switched-capacitor feedback then removes about 30 % of the common-mode error per clock. The wider sources put a quarter more gate on vbp, which the 20 uA of the p diode's branch pulled down about a clock later. At the first step, 6.5 clocks after the ramp, the common mode of x1 at ss_cold was then still 215 mV above vcm, against 137 mV with the old cells, and that step read 11.50 ns where the old amplifiers read 10.51 ns. The three later steps settled slightly faster than with the old cells.

The p diode of `bias` now carries 40 uA (12.5/0.5 um, fed by an 8/0.5 um mirror), which pulls vbp down twice as fast. Its mirrors keep 20 uA each, so the operating point does not change. The common mode of x1 at the first step is now 130 mV above vcm at ss_cold, and the bench reads 10.39 ns there. The branch adds 36 uW at tt.

A 44 um or 100 um `res_high_po` between the p diode and the vbp line of the amplifiers was tried first. It kept the outputs off the supply during the ramp (peaks of 1.13 and 1.02 V at ss_cold), but the slower vbp line then held the common mode away from vcm until 18.5 to 21.5 clocks after the ramp, so it was not kept.

## Slow tail at the ss corners

With the longer phi2 window, `int1` read 10.39 ns at ss_cold and 10.61 ns at ss_hot. From 5 to 8 ns after phi2d, x1 settled with a time constant of 1.25 to 1.56 ns, against 0.73 and 1.13 ns from the crossover frequencies of the integrating loop in the `ota1` bench (217 and 141 MHz). Scratch copies of the bench at ss_hot, one change at a time, took the tail apart.

| Change from the bench at ss_hot | `settle_ns` |
|---|---|
| none (longer list of saved nodes) | 10.48 |
| steps taken ten clocks later | 10.45 |
| steps later, `ota1` tail 3 x 88 um, sinks 121 um | 10.26 |
| steps later, tail 3 x 88 um, sources 5 x 84 um | 10.27 |
| the same with references through 0.01 ohm | 10.01 |
| the same with a 1 ohm voltage-controlled top-plate switch | 9.71 |
| the same with phi2 top-plate gates of 80/160 um | 10.37 |
| the same with phi2 top-plate gates of 160/320 um | 10.29 |
| DAC reference gates three times wider, steps as before | 10.49 |

The phi2 top-plate gates are at their best width. Wider gates bring more channel and junction capacitance onto the summing nodes than they take out of the series resistance, and gates of 360/720 um loaded the phi2 line of `clkgen` until phi2d rose before phi2. The ideal switch shows what the gate costs at ss_hot, about 0.55 ns, most of it in the first 6 ns, where the summing nodes swing by 0.2 V per side and the gate's resistance rises. The reference line costs about 0.25 ns, and only on the step at code 4, where all four units draw charge from vrefp on one side and from vrefn on the other. Their 1.6 pC a side takes the differential reference 5 mV down 5 ns after phi2d at ss_hot, and it recovers with the loop. The rest of the tail is the amplifier, whose transconductance at ss_hot sets the linear time constant.

The amplifier could not simply be made faster. A tail 10 % wider took the margin of the holding loop at ss_cold from 66.8 to 60.4 degrees, 20 % wider to 57.2 degrees, and an input pair of 125/0.4 um alone to 58.1 degrees. The holding loop crosses over near 0.9 to 1.2 GHz, close to the pole of the fold nodes, where the gate capacitance of the p cascodes (4 x 80/0.35 um, an estimated 0.6 pF) is the largest part. P cascodes of 0.25 um raise that pole and alone took the margin at ss_cold to 70.3 degrees and the crossover of the integrating loop from 217 to 275 MHz, while the gain at ss_cold fell from 57.1 to 55.8 dB.

With these cascodes, an input pair of 125/0.4 um and a tail of 3 x 88 um, the bench read 9.96 ns at ss_hot with 65.0 degrees at ss_cold, too close to the limit, so the cascodes were made shorter still to make room for a tail a fifth wider. At 0.2 um and the old width their lower threshold set the fold nodes about 0.1 V lower, and at ss_hot, with the outputs 0.2 V apart per side, the p cascode of the high output kept no saturation margin while the sources kept 171 mV. A 0.2 um cascode replica in `bias` would have restored the split, but it would also have raised vbpc for `ota2`, whose cascodes are 0.35 um long and whose sources keep about 64 mV. The cascodes are therefore 4 x 46/0.2 um, a third of the old gate area, narrow enough to set the fold nodes between the two.

`ota1` then had p cascodes of 4 x 46/0.2 um, an input pair of 125/0.4 um, which keeps 50 um2 of gate for flicker noise, and a tail of 3 x 96/0.5 um. The sinks were 60 and 50 um, 110 um a side, so that they take the unchanged sources less the wider tail with the control gate near `vbn`. The supply current of `ota1` is set by its sources, so the power does not change, which has not been checked in the `mod` bench. The `int1` bench then released `cal` 16 clocks after the supply ramp, when the common-mode feedback had settled, as it has in the modulator, and took 523 ns instead of 273 ns.

| Corner | `settle_ns` before, after | `step_error_pct` before, after | `window_ns` | `tracking_error_mv` before, after | `dm_pm_deg` before, after | `cm_pm_deg` before, after |
|---|---|---|---|---|---|---|
| tt | 9.32, 7.90 | -0.35, -0.28 | 11.63 | 0.59, 0.59 | 75.0, 80.2 | 93.2, 95.7 |
| ss_cold | 10.39, 9.48 | -1.93, -1.67 | 11.51 | 10.57, 10.55 | 66.8, 68.1 | 104.7, 107.1 |
| ss_hot | 10.61, 9.74 | -1.82, -1.13 | 11.31 | 5.05, 5.02 | 79.3, 79.6 | 97.1, 99.3 |
| ff_hot | 8.61, 7.21 | -0.54, -0.32 | 11.68 | -0.15, -0.15 | 71.3, 76.4 | 94.3, 96.4 |

The figures are from `signoff sim signoff/cresmo.toml int1 --corner C --samples 0 -j 1` and the same for `ota1`, on the schematic, 2026-12-20, before and after the change. The `int1` figures before at tt and ff_hot are those of the section on the phi2 window. After the change `gain_db` is 56.8, 57.9, 54.7 and 54.7 dB at tt, ss_cold, ss_hot and ff_hot, against 56.3, 57.1, 53.6 and 53.8 dB before. The short cascodes cost gain at the swing, and `gain_swing_db` at ss_hot fell from 50.3 to 47.8 dB. In a scratch copy of the bench at ss_hot, with x1 at +0.39 V, the p cascode of the high output kept 9 mV of saturation margin and the p source 133 mV, against 51 and 57 mV before.

The figure moves from run to run. For an intermediate version of the amplifier, the deck and netlist that `signoff sim` had run at ss_hot, run again by hand, took 13850 time points instead of 13844 and read 9.55 ns where `signoff sim` had read 9.72 ns. About 0.2 ns of the margin at ss_hot is therefore numerical.

The on-chip reference decoupling of `cresmo_core` is five 50 x 50 um MIM units, 25 pF nominal and 27.9 pF at the high cap corner, where the bench carries an ideal 20 pF. With the core's five units in the bench, the step at code 4 at ss_hot read 10.14 ns instead of 10.03 ns (scratch deck with the 125/0.4 um pair, 4 x 80/0.25 um cascodes and the old tail). More decoupling lowers the dip but slows its recovery through the 20 ohm of each reference.

## Shortfall of the step at the ss corners

The step landed 1.9 % short at ss_cold and 1.8 % short at ss_hot, where the gain of `ota1` accounts for about 0.3 %. A scratch copy of the bench that saves the top and bottom plates of every DAC unit and the summing nodes splits the shortfall into charge that never reaches Cs1 and charge that has not yet moved at the end of the window. Charge is conserved on the summing nodes, and the step predicted from the plate voltages matched the measured step within 0.6 mV.

The input sampling is the largest part. In phi1 each side charges 4 pF from the 200 ohm source through the input switches and the phi1 top-plate gates, a time constant of 2 to 2.5 ns at ss_cold, and at phi1 falling the bottom plates were still 4 to 6 mV (differential) short of a full-scale input. That is 0.5 to 0.8 % of the step, and `tracking_error_mv` reports it. The summing nodes held 1 to 2 mV at the end of the window, of which about 1 mV is the finite gain and the rest the unsettled tail, and on the step at code 4 the bottom plates were 1.3 mV short of the references. The step at zero input therefore still lands 0.6 to 1.0 % short. Taking the steps after start-up had settled brought the worst step from -1.82 to -1.23 % at ss_hot.

## Settling read against a value still moving

The `int1` bench took x1 where phi2 starts to fall as the final value of each step and drew the 0.2 % band around it. At the slow corners x1 was still about 0.2 % short of its settled step there, so the band sat around a value that was still moving, and the bench read 9.74 ns at ss_hot where x1 took 11.0 ns to come within 0.2 % of the value it settles to. The bench now stretches the low clock phase of each step to 40 ns, takes the settled value 1 ns before phi2 starts to fall, ahead of the closing gates' kick, and times the last exit from the band around it from phi2d rising. It reads the window and the error at the end of an ordinary phi2 from the clocks under `cal` and from the same steps (`phase_end_error_pct`). On the circuit of that time it read 11.28 ns at ss_cold and 11.06 ns at ss_hot (`signoff sim signoff/cresmo.toml int1 --corner C` on a copy with the earlier `ota1` and `integrator1`, 2026-12-21).

At ss_cold and ss_hot ten clocks of `cal` read within 0.03 ns of 16, and 40 clocks within 0.002 ns of 16 at ss_cold. A 40 ns low phase read the same as 60 ns at ss_hot, and a step limit of 0.1 ns moved the figure by at most 0.04 ns against 0.05 ns there (scratch copies of the bench). The bench costs about 85 s of CPU a run at the slow corners with nothing else running.

## Slow tail from the common-mode feedback switches

With the settled value known, x1 at ss_cold approached it with a time constant that grew from 1.7 ns at 6 ns after phi2d to about 3 ns at 12 ns, and a step of 39 mV showed the same relative tail, so it was linear. Ideal bias lines, ideal DAC reference switches and references through 0.01 ohm each left it in place. A copy of the integrating network with phi2 held, stepped by 2 mV on stiff references, settled at ss_cold with a time constant of 1.1 ns plus a share of about 1 % with about 4.5 ns. That share was the switched-capacitor common-mode feedback of `ota1`: in phi2 the 0.15 pF refresh capacitor joins each output to the sense node through two 1/2 um LVT switches, which are near threshold at 0.9 V and -40 C, and the series resistance with the capacitor is a pole-zero pair in the load of each output. With the four phi2 switches at 4/8 um the tail is gone, and the steps at DAC level 0 settle with a single time constant of about 1.1 ns. All eight switches at 2/4 um left 0.3 ns of it at ss_cold, and at 16/32 um they settled 0.1 ns slower than at 4/8 um. The phi1 switches, which only refresh the capacitors, stay at 1/2 um (section on the common mode of calibration below).

## Reference recovery and the speed of ota1

The steps at DAC levels +1 and -1 settle 1.3 to 1.6 ns later than those at level 0 at the slow corners. With all four units of a side on one reference, x1 follows the difference of `vrefp` and `vrefn`, which dips at phi2d and recovers through the 20 ohm of each reference into the core's decoupling, 1.1 ns at the high cap corner. At level 0 each side holds two units on each reference and the dip cancels. Decoupling of 15 pF read 0.45 ns less and 50 pF 1.7 ns more at ss_hot, but the plan keeps at least 20 pF, so `ota1` was made faster within the same supply current instead.

| `ota1` with 4/8 um common-mode switches and | `settle_ns` ss_cold, ss_hot | `dm_pm_deg` ss_cold |
|---|---|---|
| nothing else | 10.16, 10.41 | |
| tail 4 x 80/0.5 um | 9.99, 10.09 | |
| tail 4 x 80/0.5 um, input pair 160/0.4 um | 9.75, 9.74 | 64.6 |
| tail 4 x 80/0.5 um, input pair 200/0.4 um | 9.56, 9.50 | 63.5 |
| the same, sense and refresh capacitors 0.2 and 0.1 pF | 9.43, 9.35 | 61.4 |
| tail 5 x 72/0.5 um, input pair 200/0.4 um | 9.58, 9.40 | 57.6 |
| tail 4 x 80/0.5 um, input pair 200/0.4 um, phi2 top-plate gates 160/320 um | 9.23, 9.39 | |
| the same with gates of 200/400 um | 9.04, 9.38 | |

The settling figures are from `signoff sim` runs of the bench as it then was (16 clocks of `cal`, 60 ns low phase, 0.05 ns step limit), read as `int1_post.tcl` reads them, and the margins from the `ota1` bench, on the schematic, 2026-12-21. The design keeps the seventh row: the 4/8 um phi2 switches, an input pair of 200/0.4 um, a tail of 4 x 80/0.5 um, phi2 top-plate gates of 160/320 um, and sinks of 50 and 45 um a side, which take the sources less half the wider tail with the control gate within 15 uA of balance at `vbn` at the four corners. The gates of 200/400 um gained nothing at ss_hot and would have cost an estimated 0.1 mW on the phi2 lines. The holding loop sets the margin, 64.4 degrees at ss_cold against 68.1 before.

| Corner | `settle_ns` before, after | `dm_pm_deg` before, after | `gain_db` after | `gain_swing_db` after |
|---|---|---|---|---|
| tt | 8.18, 7.47 | 80.2, 75.2 | 58.6 | 58.0 |
| ss_cold | 11.28, 9.25 | 68.1, 64.4 | 59.4 | 58.1 |
| ss_hot | 11.06, 9.39 | 79.6, 73.4 | 56.8 | 49.3 |
| ff_hot | 7.26, 6.70 | 76.4, 71.8 | 56.9 | 56.4 |

The settling figures are from the present bench (`signoff sim signoff/cresmo.toml int1 --corner C --samples 0 -j 1`), before on the copy with the earlier cells and after on the present ones, and the margins and gains from the `ota1` bench, schematic, 2026-12-21. At the crossed corners of `benches/crossed.toml` the present cells read 6.70 to 8.30 ns and at least 63.2 degrees (ss_cold_rc_low) (`signoff sim build/run/crossed.toml int1` and `ota1`, 2026-12-21). With the outputs at 0.2 V a side, the p cascode of the high output is 10 mV into triode at ss_hot, as it was before (scratch operating-point deck).

## Input tracking after a step at DAC level +1

The bench's fifth step, at zero input and DAC level -1, follows a step at level +1, so in its phi1 every unit comes back from a reference to 0.9 V through the 200 ohm source and the input gates. At ss_cold the charge held at phi1 falling is 14.7 mV (differential) short of the input there, 1.8 % of full scale, and 4.9 mV at ss_hot, where the earlier sequence of steps read at most 10.6 mV. The gates are near threshold at 0.9 V and -40 C. The figure is `tracking_error_mv`, which no row holds, and it is the same on the earlier and the present cells.

## Common mode of calibration moved by the refresh switches

The first cut widened all eight switches of the common-mode feedback to 4/8 um. The check then failed two project rows: the model's rms of x1 at +0.35 FS lay 22.3 % above the transistors' at ff_hot and its rms of the adder output 23.0 % below at ss_cold (`.ci/run` of commit 6d79907, 2026-12-22). At ff_hot the comparator inputs sat 9.6 mV above `vcm` over the last clocks of calibration and 13.2 mV below it in conversion, where the earlier cells gave 6.6 and 10.2 mV below, so the comparators were trimmed 23 mV from the common mode at which they decide. The phi1 switches load the refresh capacitors with their channel charge as phi1 ends, and at 4/8 um that charge moved the output common mode of `ota1` in reset. Back at 1/2 um, which refresh 0.15 pF well within phi1, the means over calibration and conversion lie within 1 mV of each other at ff_hot (25.1 and 24.2 mV below `vcm`), and the model's rms of x1 and of the adder output agree within 3.2 to 10.3 % and -15.0 to +2.9 % at the four corners (`signoff sim signoff/cresmo.toml mod --corner C`, 2026-12-22). The settling and the margins of `ota1` do not change. The comparator inputs sit 6 to 14 mV lower than with the earlier cells at every corner, in calibration and in conversion alike.
