# Amplifier and integrator notes

Both amplifiers are folded cascodes with an `nfet_01v8_lvt` input pair, p sources on `vbp`, p cascodes, n cascodes on `vbnc` and n sinks that all hang on the switched-capacitor common-mode feedback. The first integrator has Cs1 = 4 x 0.5 pF and Ci1 = 8 x 0.5 pF a side (k1 = 1/2), and the DAC units double as the input sampling capacitors.

| Device | `ota1` | `ota2` |
|---|---|---|
| input pair | 125/0.4 um | 32/0.5 um |
| tail | 3 x 80/0.5 um, 1.2 mA | 36/0.5 um, 0.18 mA |
| sources | 4 x 70/0.5 um, 0.82 mA | 66/0.5 um, 0.19 mA |
| p cascodes | 4 x 46/0.2 um on `vbpc1`, made inside `ota1` | 60/0.35 um on `vbpc` from `bias` |
| n cascodes | 24/0.5 um | 8/0.5 um |
| sinks | 2 x 52/1 um a side | 12/0.5 and 9/0.5 um a side |

The figures below are from `signoff sim BENCH --corner C --samples 0 -j 1` on `signoff/cresmo.toml` with the project rows `ota1_saturation`, `ota2_saturation` and `int1_window` added, on the schematic with bottom plates and wire estimates, 2026-12-21 (run folders `rows_ota1_C`, `rows_ota2_C` and `rows_int1_C`). The `int1` bench carries the core's five 50 x 50 um reference units. The saturation margin is Vds minus Vdsat of the kit's BSIM4 operating point, worst device of the amplifier and its cascode line at +0.2 and -0.2 V per side (`sat_margin_mv`, device named in the log).

| Corner | `settle_ns` | `window_ns` | `step_error_pct` | `ota1` dm, cm (deg) | `ota1` gain, at swing (dB) | `ota1` saturation (mV) | `ota2` dm, cm (deg) | `ota2` gain, at swing (dB) | `ota2` saturation (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.24 | 11.66 | -0.31 | 77.0, 97.1 | 56.5, 56.2 | 65 (M4) | 82.9, 87.1 | 59.0, 58.1 | 68 (M4) |
| ss_cold | 8.25 | 11.54 | -0.72 | 69.0, 99.3 | 57.1, 56.6 | 54 (M4) | 83.4, 97.3 | 59.9, 58.8 | 60 (M4) |
| ss_hot | 8.39 | 11.34 | -0.49 | 80.1, 96.6 | 55.3, 54.0 | 59 (M3) | 88.8, 97.0 | 56.3, 53.0 | 65 (M3) |
| ff_hot | 5.46 | 11.71 | -0.40 | 73.1, 99.1 | 55.1, 54.8 | 71 (M4) | 81.7, 85.2 | 56.5, 55.7 | 58 (M4) |

## No saturation margin in the p cascode of ota1

With one `vbpc` from `bias` for both amplifiers, the 0.2 um cascodes of `ota1` sat about 0.1 V lower in gate-source voltage than the 0.35 um replica in `bias`. At ss_hot and +0.2 V per side the cascode of the high output kept no margin (-9 mV) while its source kept 146 mV, and the gain at that swing fell to 47.8 dB. `ota1` now makes its own `vbpc1` from a 20 uA branch: a 10/0.5 um copy of the sources in triode on `vbp`, 9.7 kohm of `res_high_po` (20/0.69 um) and a 16.5/0.2 um replica at the density of the cascodes. The `vbpc` port stays in the list and is not connected inside `ota1`. The sources now limit the margin (54 mV at ss_cold), and the gain at swing is 54.0 dB or more.

## Slewing and gain of the first integrator

With Cs1 and Ci1 halved and every `ota1` device scaled to 0.6, the tail (0.84 mA) carried more than one source (0.70 mA), and `int1` read 9.2 ns at ss_hot and 9.7 ns at ss_cold. Sources of 0.82 mA with an equal tail gave 9.30 ns at ss_hot. Spending the same supply current in the tail instead, with the sinks resized each time, gave 8.47 ns with a tail of 3 x 75 um and 8.36 ns with 3 x 80 um (scratch copies of the bench). The input pair's transconductance matters more than symmetric slewing here. A larger tail leaves less current in the p cascodes, which lowers the fold-node pole, and the holding loop at ss_cold fell from 71.4 to 69.0 degrees at 3 x 80 um.

## Top-plate gates at ss_cold

At 1.62 V and -40 C the nfet half of an LVT gate is nearly off near 0.9 V, so the phi2 top-plate gates conduct through the pfet alone. Halving them with Cs1 (60/120 um) kept the nominal RC but cost 0.6 ns at ss_cold (9.71 against 9.12 ns in scratch runs of the bench), and the 120/240 um gates are kept.

## Holding-loop margin and the output load

Sense capacitors of 0.2 pF instead of 0.3 pF in the common-mode feedback gained 0.09 ns of settling at ss_hot (8.30 against 8.39 ns), but the lighter output raised the crossover of the holding loop to 1.07 GHz and its margin at ss_cold fell to 66.8 degrees. The 0.3 pF capacitors are kept.

## Flicker noise of the sinks

At L = 0.5 um the sinks gave 84 % of the in-band noise of `ota1` at ss_hot. They are now 1 um long at the W/L of the bias diode, 104 um2 of gate a side against 55 um2. The `.noise` run of the model's `ota` deck at ss_hot, run by hand on both versions of `bias`, `ota1` and `ota2` (2026-12-21), gave an input-referred noise from 600 Hz to 210 kHz of 4.64e-11 V2 against 1.37e-10 V2 before. The larger gate on `cmgate` lowered the common-mode crossover to 66 to 79 MHz with 96 degrees or more of margin.

## Sinks against sources

Each sink set has to take the sources less half the tail with the control gate at `vbn`. Otherwise the common-mode feedback holds the outputs at vcm plus the offset of the control gate, which reached 40 to 70 mV before the sinks were sized to their sources. Every change of tail or source current therefore resizes the sinks.

## Reference switches and the window kick

Phi2 starts to fall before it crosses 90 % of the supply, and the channel charge of the top-plate gates leaves through the DAC units. With a vrefp path three times the resistance of the vrefn path, codes 1 and 4 turned that kick differential (up to 1.4 mV at ff_hot). The vrefp path is sized to match the vrefn path (2/50 um against 10/4 um in the 0.5 pF unit).

## Reset during cal

While `cal` is high the outputs of `ota1` sit near 1.0 V at ss_cold, where the nfet half of a reset gate is off. Gates too small left DAC charge on Ci1 and started the first step from -0.14 V. The reset gates are 16/32 um for the 4 pF of Ci1.

## Operating point of the loop benches

The summing nodes and the adder plates have no DC path, and the probes' servo loops start Newton's method far from the working point, so at ss_hot ngspice once fell back to a transient operating point with 13 mV across the tail. Both benches hold those nodes through 1 GH inductors and 1 Gohm resistors, set `.option rshunt=1e12`, start from `.nodeset` values and clamp the common-mode servo to the rails.

## Spread of the settling figure

For an earlier version of the amplifier the deck that `signoff sim` had run at ss_hot, run again by hand, took 13850 time points instead of 13844 and read 9.55 ns where `signoff sim` had read 9.72 ns. A difference below about 0.2 ns between two versions is therefore not a result on its own.
