# Simulation cost notes

## XSPICE devices tighten the truncation error

A whole-core run at tt took about 15 s of CPU a clock during calibration and close to 5 s a clock in
conversion, which put one `mod` deck near 45 CPU minutes. Deck variants at tt showed that a single
`adc_bridge`, with no d_cosim and no `dac_bridge`, raised the time points of a 12-clock run from 1,706 to
5,863. ngspice lowers `trtol` from 7 to 1 whenever XSPICE devices are present ("Reducing trtol to 1 for
xspice 'A' devices" in the log). The `mod` and `cal` decks now set `.option xtrtol=7`, which keeps the
analog default, and the same run took 49.6 s of CPU instead of 128.7 s. The loss in event timing does not
matter here, because `cal_ctrl` samples the decisions at the rising edge of `clk`, about 9 ns after they
settle.

## Solver and tolerance

KLU took 61 s against 93 s for the default sparse solver on a 12-clock run of the core. The `mod` decks also
set `reltol=2e-3`, which took that run from 57 s to 40 s. The decimated DC mean is held to 1 % of full scale
and the loop suppresses a small charge error in the integrators, so the `mod` figures are taken at that
tolerance. The `cal` deck keeps `reltol=1e-4`, because the comparators decide on fractions of a millivolt.

## Cost of the cal bench

The first `cal` deck (93 clocks) took 595 s of CPU at tt without mismatch and 476 s at ff_hot with mismatch. A run saved in full over 1 µs at tt had 516 accepted and 216 rejected time points a clock, 3.7 Newton iterations a point, and spent 72 % of its time loading devices. The count of points hardly depends on what the comparators do. It was 543 a clock in the sweep before trim, 518 during calibration, 553 for the decision pairs and 544 in the sweep after trim. About 190 points a clock fall 2 to 5 ns after the falling edge of `clk` (φ1 and φ1d fall, φ2 and φ2d rise) and about 200 between 12.5 and 16 ns (`clk` rises, `lat` falls, φ2 falls, φ1 rises), while the evaluation of the four comparators takes about 25.

The nodes that limit the step were found from a third-difference estimate of the truncation error at every step below 0.3 ns. The clock generator held between 65 % and 80 % of those steps, mostly its phase lines, the inverters of its delay chain and the internal body nodes of its large `nfet_01v8_lvt` drivers (`xmnp2dd`, `xmnp2de`, `xmnp2e`, `xmnlat2`). The comparators held about 8 %. With the quantizer taken out of a 400 ns run, the time points stayed the same (7830 against 7958) and the CPU time fell from 80 s to 16 s. The clock generator therefore sets the number of steps, and the 308 transistors of the four comparators set the cost of each step.

| Change, 400 ns at tt unless noted | CPU time |
|---|---|
| first deck | 80 s |
| `method=gear` | 117 s |
| `xtrtol=20` | 62 s |
| `xtrtol=70` (wrong decisions, see the quantizer notes) | 37 s |
| integrator gate loads on all eight phases | 69 s |
| maximum step of 2 ns, whole run | -15 % |

The deck now runs 88 clocks instead of 93. The sweep before trim starts two clocks earlier (the adder read the first level within 0.01 mV of the second in the first deck), reset is released two clocks before that sweep ends, because `cal` rises only on the third rising edge, and the sweep after trim starts from the last decision pair at -8 mV. The phases carry the gate capacitance of the `integrator1` and `integrator2` switches (0.17 to 1.77 pF) instead of 100 fF on four of them, which also gives the adder the edges it sees in the core. Every comparator transistor has `nrd=0` and `nrs=0`, which removes two internal nodes from each of them, as in the core notes.

The sample-1 runs of the final cell then took 572 s at tt, 523 s at ff_hot and 623 s at ss_cold, with eight simulations sharing the eight cores. The first deck with the first cell, run at ss_cold beside them, took 765 s, so the cut at the slowest corner is about 19 %. Through `signoff sim` without mismatch, the final deck took 700 s at tt, 658 s at ff_hot and 746 s at ss_cold on the same loaded machine, so the CPU time of a run moves by a quarter or more with the load, and only runs made side by side compare. A run is still about eight times the 75 s that the plan allows, and the 4-minute time-out still cuts it. The clock generator sets the steps and the comparators set the cost of each step, and neither can be cut further from the deck without loosening the tolerance that the decisions need.

## Phase sources in the cal bench

The `cal` bench drives the adder's phases (`p1`, `p1b`, `p2d`, `p2db`) and `lat` from pulse sources with the clock generator's edges, since `mod` runs the clock generator itself at every corner. The first version fed them through 20 ohm, and a run of 1,810 ns took 9.5 CPU minutes at tt, longer than with the clock generator. Each phase line carries the estimated gate load of the integrators (0.17 to 1.77 pF), so 20 ohm made nodes with time constants of a few picoseconds, and KLU stalled on them: 300 ns took 85 s with KLU and 19 s with the default sparse solver, at 50 ohm in both. With one ohm or less the lines follow the sources exactly and KLU was fast again (17 s), but that is no real source impedance. The bench now feeds every phase through 50 ohm, which lags a 0.64 pF line by 32 ps, and uses the default solver. Behavioural sources for the input also stalled KLU at the first phase edge ("timestep too small" on `vss#branch`), so the input and its common mode come from linear controlled sources.

## Extracted comparator

With the drawn comparator, 400 ns of the `cal` bench took 113 s of CPU against 49 s with the schematic, at tt on a loaded machine. Magic extracts every copy of a multiplied device as a transistor of its own, so the 31 trim units on each integration node and the layout's dummies took the comparator from 77 to 140 devices. Removing all 445 extracted capacitors gave back little (98 s), while merging the parallel copies into one instance with `m`, capacitors kept, brought the run to 62 s. The simulated netlist of a drawn comparator is therefore Magic's extraction with its parallel MOS capacitors merged (`scripts/merge_parallel.tcl`), which leaves 84 devices. Merged copies share one mismatch draw, as the schematic's `mult` copies already do.

The first version merged every parallel device, the input pairs' fingers too (m = 2). With that netlist the first comparator of the quantizer showed offsets before trim of -0.22 and -0.05 mV in two mismatch samples at tt, and trimmed to code 15 or 16 in all eight samples of four corners, while the other three spread over +-15 mV, as did all four on the schematic and on the unmerged extraction (-4.1 and +7.7 mV for the first). ngspice drew no usable mismatch for the merged input pairs of the first instance. The cause inside ngspice was not traced. Only devices with drain tied to source, the trim units and the dummies, are merged now, and the first comparator's offsets before trim were -3.9 and -0.2 mV in the same two samples.

## Check time of the rescaled design

The rescaled front end, the comparator with a tail for each pair and the model with its noise and
per-level step decks (commits c7db49c, 719acc8 and 784aa88) were run whole by `.ci/run` in a clean clone of
5dfa84b on 2026-12-21. The spec phase of `signoff run signoff/cresmo.toml` took 7,366 s, past CI's 120
minutes, and six of the forty `model` samples stopped, so that design is not landed. signoff takes the
benches in the order of the locked rows, so the `model` runs (about 3.4 minutes each with every core busy,
70 % of it the `int1` deck), then the `cal` runs (about 10 minutes each), then the `mod` runs follow one
another, and the `mod` runs at ss_cold took about 28 CPU minutes each against about 17 at tt. Three mends
came from it. The `int1` windows look for the rise of phi2d from the end of phi1, because under mismatch
phi2d led phi2 by picoseconds and the six samples stopped there. `make check` runs its two configurations
side by side, and the `mod` runs of the other corners run at a lower priority than those of ss_cold, which
set the wall time. The model's `int1` deck of that design also took a third fewer time points with a 0.2 ns
step limit. These mends were not measured in a whole check.
