# Block decks for the model

The real-number model takes its parameters from four short ngspice decks of the blocks, run at the corner and mismatch sample of the bench that calls them. `cresmo::block_parameters` (`lib/cresmo/blocks.tcl`) fills the templates in `benches/model/` with the run's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs the decks one after another in the run folder, one ngspice thread each, and returns the parameters below. A run fails with the deck's name when ngspice exits non-zero, when its log holds an error line, or when a value or table is missing or is not a number. The `model` and `mod` benches call it, and `benches/blocks.tcl` prints the parameters and the CPU time of each deck for a trial through `signoff sim`.

| Deck | Analysis | Circuit | Parameters |
|---|---|---|---|
| `caps` | operating point, AC at 1 MHz | four `dac_unit` in the order of `integrator1`, the MIM units of Ci1, Cs2 and Ci2, the adder in φ1 with the quantizer in reset | `cdac0` to `cdac3`, `ci1`, `cs2`, `ci2`, `adder_c_total`, `tap_inner`, `tap_outer` |
| `adder` | transient, 255 ns | `clkgen`, adder, quantizer clocked by `lat`, the integrators' gate loads on the phase lines | `adder_gain_u`, `adder_gain_x1`, `adder_gain_x2` |
| `ota` | operating point, AC at 10 Hz, `.noise` | `ota1` and `ota2` open loop, each with its own `bias`, at 0 and ±0.4 V differential output, and `ota1` once more for noise | `ota1_gain_db`, `ota1_gain_swing_db`, `ota2_gain_db`, `ota2_gain_swing_db`, `ota1_noise_v2` |
| `int1` | transient from the supply ramp | `clkgen`, `bias`, `integrator1`, `integrator2`, adder, 100 fF on each adder output, the core's reference decoupling behind 20 Ω on each reference | `int1_step_error`, `int1_tracking_error` |

## Parameters

| Parameter | Unit | Taken as | Leaves out |
|---|---|---|---|
| `ota1_gain_db`, `ota2_gain_db` | dB | differential gain at 10 Hz with the outputs at VCM, held by the DC servo of `benches/ota1.sp`, 1 pF load on `ota1` and 0.5 pF on `ota2`, switches in φ2 | the gain in the switched network, slewing |
| `ota1_gain_swing_db`, `ota2_gain_swing_db` | dB | the lower of the gains at +0.4 and -0.4 V differential output (±0.2 V a side) | larger swings |
| `ota1_noise_v2` | V² | input-referred differential noise of open-loop `ota1` and its `bias` from `.noise`, 600 Hz to 200 kHz | the switches and kT/C, and the folding of wideband noise by the sampling. ngspice has no periodic noise analysis, so the figure is an estimate |
| `int1_step_error` | fraction | one full-scale step (input +0.5 FS, DAC level -1/2) after ten clocks of start-up, read where φ2 starts to fall, against the input at the source, as `int1_post.tcl` reads a step at the end of an ordinary φ2 | other input levels. The figure contains the sampling error of the step's input and, under mismatch, the offset of the integrator (see below) |
| `int1_tracking_error` | fraction | charge held on the DAC units at the fall of φ1 against the source input, `held/input - 1` | other input levels |
| `cdac0` to `cdac3` | F | MIM capacitance of each unit from the AC current through its bottom-plate switch, mean of the p and n sides | the wire estimates and junctions on both plates, and the difference between the p and n sides |
| `ci1`, `cs2`, `ci2` | F | the bare MIM units of one side, mean of the p and n sides | the summing-node parasitics and wire estimates |
| `adder_gain_u`, `adder_gain_x1`, `adder_gain_x2` | V/V | differential adder output 0.1 ns before `clk` falls per volt of differential input, from 200 Ω at DC levels | dynamic inputs and the input common mode away from VCM |
| `adder_c_total` | F | small-signal capacitance of each adder output in φ1 with the comparators in reset, mean of the two sides | the rise of the comparators' input capacitance with swing and after a decision (about 1 % of the total, see below) |
| `tap_inner`, `tap_outer` | 1 | ladder taps from the operating point, `(tp1 - tn1)/(vrefp - vrefn)` and `(tp3 - tn3)/(vrefp - vrefn)` | kickback from the comparators |

The gains at zero output agree with those of `benches/ota1.sp` and `benches/ota2.sp` within 0.02 dB at tt and ss_cold, and the taps with `benches/taps.sp` (2/78 and 6/78 without mismatch).

The mismatch draws are the block decks' own. ngspice draws them in the order of the instances, so the same DAC unit in a whole-core deck gets another draw. With `MC_MM_SWITCH=0` every unit is nominal (981.245 fF at tt). Samples 1 and 2 at tt gave different units, for example `cdac2` = 981.246 and 980.916 fF. The two sides of a unit differed by up to 0.074 %, against a standard deviation of 0.030 % that the kit gives for the difference of two 22 × 22 µm units.

## Start-up before the integrator step

The block deck releases `cal` ten clocks after the supply ramp, as the `int1` bench does. The table gives the figures of the deck with `cal` released after 4 to 16 clocks, with `ota1` as it was before its common-mode switches were widened (schematic, with the extracted comparator and ladder). The settling column was read against x1 where φ2 starts to fall, a value still moving at the slow corners (`amps.md`). The common mode of x1 is read 0.3 ns before φ1 falls ahead of the step.

| Corner | Clocks | `int1_step_error` (%) | `int1_settle_ns` | `int1_tracking_error` (%) | x1 common mode above VCM (mV) |
|---|---|---|---|---|---|
| tt | 4, 6, 8, 10, 12, 16 | -0.265, -0.267, -0.267, -0.266, -0.268, -0.267 | 7.72, 7.55, 7.48, 7.46, 7.44, 7.43 | -0.076, -0.070, -0.068, -0.067, -0.066, -0.066 | 96, 43, 21, 10, 5, 2 |
| ss_cold | 4, 6, 8, 10, 12, 16 | -1.866, -1.693, -1.649, -1.629, -1.618, -1.611 | 8.41, 8.96, 9.24, 9.35, 9.40, 9.44 | -2.356, -2.454, -2.477, -2.484, -2.486, -2.488 | 193, 96, 49, 25, 12, 2 |
| ss_hot | 4, 6, 8, 10, 12, 16 | -1.578, -1.223, -1.123, -1.082, -1.064, -1.055 | 9.50, 9.49, 9.49, 9.49, 9.49, 9.48 | -1.089, -1.058, -1.045, -1.039, -1.036, -1.034 | 135, 66, 34, 18, 11, 5 |
| ff_hot | 4, 6, 8, 10, 12, 16 | -0.322, -0.344, -0.346, -0.345, -0.344, -0.343 | 6.80, 6.70, 6.67, 6.65, 6.64, 6.64 | -0.014, -0.013, -0.013, -0.013, -0.013, -0.013 | 59, 27, 15, 9, 6, 4 |

Ten clocks keep the step error within 0.05 % of the step of its 16-clock value at every corner (0.027 % at ss_hot), which is a quarter of the 0.2 % band that the settling figure uses. Eight clocks leave 0.068 % at ss_hot. The deck then costs 44 s of CPU at tt against 67 s with 16 clocks.

At the slow corners most of the step error is the sampling of the input. Against the charge that the DAC units held, the step after 16 clocks is 0.37 % short at ss_cold and 0.54 % at ss_hot, against 1.61 % and 1.06 % against the source. A model that also applies `int1_tracking_error` to the input counts that part twice.

## Integrator step under mismatch

One step cannot tell an offset of x1 from a gain error. At tt, samples 1 and 2 read +0.29 % and -0.73 % against -0.27 % without mismatch. Sample 1 with the step reversed (input -0.5 FS, DAC level +1/2) read -0.89 %, so the step of that sample carries about 2.4 mV of offset on x1 (0.59 % of 0.4 V) and a gain error near the nominal one. The model takes the whole figure as a gain error.

## Failures on the way

The first `ota` deck printed "no data saved for Noise analysis". Its `save` list named the AC nodes only, and the noise vectors are not saved unless they are listed. The deck now saves every vector, which costs little at one AC point.

The noise sweep ended at 198.7 kHz, because ngspice stops a decade sweep at its last point below the stop frequency. The sweep now runs to 210 kHz, and the integral is cut at 200 kHz by interpolation.

At ss_hot the `int1` deck ended before φ2 of the step had fallen, because φ2 falls about 16.2 ns after `clk` there. The deck now runs 28 ns past the release of `cal` instead of 26 ns.

The adder deck first loaded the adder with the AC input capacitance of the quantizer (48.5 and 44.0 fF a side at tt), which gave `adder_gain_u` = 0.10376, the ratio of the capacitors. With the four comparators in the deck, held in reset, it gave 0.10316. The comparators' input capacitance grows with the swing: a transient step through 150 fF gave 49.8 fF for 0.15 V and 53.9 fF for 0.29 V differential. Held in reset, their input capacitance also drifted after the ramp, and `adder_gain_u` read 0.10308 from clocks 2 to 4 and 0.10327 from clocks 6 and 7. Comparators clocked by `lat` as in the loop give 0.10255 at tt, and the deck now clocks them. Each input is stepped +, -, + on three clocks, so that a drift of the adder output from clock to clock drops out. The deck costs 20 to 26 s of CPU, against 3 s with the capacitors alone.

`.option bypass=1` moved `adder_gain_x2` by 0.1 % and the integrator step error by 0.02 % (settling by 0.09 ns) for a saving of 15 to 20 %, so neither deck uses it. A `reltol` of 1e-4 moved the adder gains by about 5e-5 of their value.

The values first came from `echo`, which prints six digits. A DAC unit moves by about 2e-4 between samples, so the decks now `print` them with the ten digits that `numdgt` sets.

## Cost

CPU time of each deck in a trial of `benches/blocks.tcl` through `signoff sim` (no mismatch), with the tt and ss_cold runs side by side and other runs sharing the machine. Over four such runs at tt the total lay between 72 and 77 s.

| Deck | tt (s) | ss_cold (s) |
|---|---|---|
| `caps` | 2.4 | 3.4 |
| `adder` | 23.5 | 24.9 |
| `ota` | 1.4 | 1.8 |
| `int1` | 49.6 | 53.3 |
| Total | 76.9 | 83.4 |
