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
