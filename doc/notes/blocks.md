# Block decks for the model

The real-number model takes its parameters from short ngspice decks of the blocks in `benches/model/`, run at the corner and mismatch sample of the bench that calls them. `cresmo::block_parameters` (`lib/cresmo/blocks.tcl`) fills the templates with the run's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs them one after another with one ngspice thread each, and returns the parameters named in `cresmo::block_keys`. A run fails with the deck's name when ngspice exits non-zero, when its log holds an error line, or when a value or table is missing or is not a number. The `model` and `mod` benches call it, and `benches/blocks.tcl` prints the parameters and the CPU time of each deck through `signoff sim`.

| Deck | Analysis | Circuit |
|---|---|---|
| `caps` | operating point, AC at 1 MHz | four `dac_unit` in the order of `integrator1`, the MIM units of Ci1, Cs2 and Ci2 with the sizes read from `spice/integrator1.spice` and `spice/integrator2.spice`, the adder in φ1 with the quantizer in reset |
| `adder` | transient | `clkgen`, adder, quantizer clocked by `lat`, the integrators' gate loads on the phase lines |
| `ota` | operating point, AC at 10 Hz, `.noise` | `ota1` and `ota2` open loop, each with its own `bias`, at 0 and ±0.4 V differential output |
| `int1` | transient from the supply ramp | `clkgen`, `bias`, `integrator1`, `integrator2`, adder, 100 fF on each adder output; steps at -0.5, -0.25, +0.25 and +0.5 FS and one zero step |
| `noise` | `.noise` with `option sparse` | the first integrator held in φ2, noise across the DAC units over the whole band |

The decks instantiate the cells with their port lists, so a change inside a cell reaches the model without a change to the decks. The `caps` deck once drew Ci1 as 22 x 22 um units of its own, which after the rescale would have read 7.85 pF against the integrator's 3.92 pF, so it now takes the unit sizes from the SPICE levels. The MIM models carry no bottom plate, and the bottom-plate capacitors of the cells and SPICE levels (`doc/notes/core.md`) reach the `int1` and `adder` decks through the netlists.

## Mismatch draws

ngspice draws mismatch in the order of the instances, so the same DAC unit in a whole-core deck gets another draw than in the `caps` deck. With `MC_MM_SWITCH=0` every unit is nominal. The `int1` deck's zero step takes the integrator's offset out of the other four, but its DAC units are other draws than the `caps` deck's, which moves each step by tens of microvolts. That is the size of the even-order input term, so the model prints that term and does not apply it (`doc/notes/model.md`).

## Failures and their fixes

The first `ota` deck printed "no data saved for Noise analysis", because its `save` list named the AC nodes only. The deck saves every vector, which costs little at one AC point.

A decade noise sweep stops at its last point below the stop frequency (198.7 kHz for 200 kHz). The sweep runs to 210 kHz, and the integral is cut at 200 kHz by interpolation.

At ss_hot φ2 falls about 16.2 ns after `clk`, and an `int1` deck that stopped 26 ns after the release of `cal` ended before the step's φ2 had fallen. The deck runs 28 ns past each release.

Loading the adder with the AC input capacitance of the quantizer gave the ratio of the capacitors (0.10376 at tt). The comparators' input capacitance grows with the swing and drifts after the ramp while they are held in reset, so the deck clocks them by `lat` as in the loop (0.10255 at tt) and steps each input +, -, + on three clocks so that a drift from clock to clock drops out.

`.option bypass=1` moved `adder_gain_x2` by 0.1 % and the integrator step error by 0.02 % for a saving of 15 to 20 %, so no deck uses it.

The values first came from `echo`, which prints six digits. A DAC unit moves by about 2e-4 between samples, so the decks `print` them with the ten digits that `numdgt` sets.

Block decks run by hand need the kit's compatibility mode (`set ngbehavior=hsa`) from signoff's `.spiceinit`.

The `int1` deck's `tran 50p` set a maximum step of 50 ps, which forced about a third of its 15,250 time
points at tt and made it 70 % of a `model` run. With a 0.2 ns limit it took 10,264 points, the step errors
per level moved by at most 0.003 % at tt, and at ss_cold, ss_hot and ff_hot they agreed with the 50 ps runs
to the printed digit (`signoff sim signoff/cresmo.toml model --samples 0` at each corner, 2026-12-21).
