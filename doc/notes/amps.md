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

The switched-capacitor common-mode feedback needs about five clocks after the supply ramp before `ota1` is biased. A step measured at the fourth clock came out at 6 % of its ideal size. The bench now holds `cal` for six clocks before its first level.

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

The bench now steps once per input level on four consecutive clocks after six clocks of `cal`, and stops at 273 ns instead of 605 ns. At ss_hot the present `clkgen` lets phi2 fall 16.0 ns after `clk` falls, so a bench that stopped at 271 ns lost its last step. With the default solver the bench took 94 s of CPU at tt and 99 s at ss_cold. KLU takes 80 s at tt and 92 to 96 s at ss_cold and ff_hot and moved the worst settling time by at most 0.02 ns at those corners, so the bench uses KLU. A 25 ps step moved it by 0.06 ns at 139 s. Before the phi2 gates were widened, KLU moved the figure by 0.21 ns, because the slow tail then crossed the band at a shallow angle.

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
