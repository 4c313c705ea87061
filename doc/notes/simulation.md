# Simulation cost notes

## XSPICE devices tighten the truncation error

ngspice lowers `trtol` from 7 to 1 whenever XSPICE devices are present ("Reducing trtol to 1 for xspice 'A'
devices" in the log), and a single `adc_bridge` raised the time points of a 12-clock core run from 1,706 to
5,863. The `mod` and `cal` decks set `.option xtrtol=7`, which keeps the analog default and took that run from
128.7 s to 49.6 s of CPU. The loss in event timing does not matter, because `cal_ctrl` samples the decisions at
the rising edge of `clk`, about 9 ns after they settle.

## Solver and tolerance of the whole core

KLU took 61 s against 93 s for the default sparse solver on a 12-clock core run, and `reltol=2e-3` took it
from 57 s to 40 s. The `mod` decks run at that tolerance, because the decimated DC mean is held to 1 % of full
scale and the loop suppresses a small charge error in the integrators. `.option bypass=1` cut a 60-clock run
by 1.27x with every decision unchanged. The `cal` deck keeps `reltol=1e-4`, because the comparators decide on
fractions of a millivolt.

## Cost of the cal bench

A `cal` run takes about 346 time points a clock at about 14 ms each. Third-difference estimates of the
truncation error placed 65 to 80 % of the steps below 0.3 ns in the clock generator (its phase lines, the
inverters of its delay chain and the body nodes of its large `nfet_01v8_lvt` drivers), and with the quantizer
taken out of a 400 ns run the time points stayed the same while the CPU time fell from 80 s to 16 s. The clock
generator therefore sets the number of steps and the 308 comparator transistors the cost of each. Neither can
be cut from the deck without loosening the tolerance that the decisions need, so a run stays near eight times
the 75 s that the plan allows.

| Change, 400 ns at tt | CPU time |
|---|---|
| deck as first written | 80 s |
| `method=gear` | 117 s |
| `xtrtol=20` | 62 s |
| `xtrtol=70` (wrong decisions, see the quantizer notes) | 37 s |
| integrator gate loads on all eight phases | 69 s |
| maximum step of 2 ns, whole run | -15 % |

CPU time moves by a quarter or more with the load on the machine, so only runs made side by side compare.

## Phase sources of the cal bench

Each phase line carries the integrators' gate load (0.17 to 1.77 pF), so a 20 ohm source made time constants
of a few picoseconds on which KLU stalled (300 ns took 85 s with KLU and 19 s with the default solver). The
bench feeds every phase through 50 ohm, which lags a 0.64 pF line by 32 ps, and uses the default solver.
Behavioural input sources also stalled KLU at the first phase edge ("timestep too small" on `vss#branch`), so
the input and its common mode come from linear controlled sources.

## Extracted comparator

Magic extracts every copy of a multiplied device as its own transistor, which took the comparator from 77 to
140 devices and 400 ns of `cal` from 49 s to 113 s. Merging the parallel copies into one instance with `m`
(`scripts/merge_parallel.tcl`) brought it to 62 s. Merging the input pairs' fingers as well left the first
comparator without a usable mismatch draw (offsets before trim of -0.22 and -0.05 mV in two samples, code 15
or 16 in all eight samples of four corners), so only devices with drain tied to source, the trim units and
the dummies, are merged. Merged copies share one mismatch draw, as the schematic's `mult` copies do.

## Block decks of the model

The four transient and AC decks of the model cost about 75 s of CPU at tt, and the `int1` steps most of it.
The `int1` deck takes eight integrating clocks after ten of start-up, against one before, and its CPU time
rose from 105 s to 152 s in two runs side by side on a loaded machine (`build/run/model/base_tt`,
`build/run/model/blocks_head_tt`). Its step errors moved by less than 2e-5 between `reltol` of 2e-4, 1e-4 and
5e-5, which took 152, 168 and 191 s, so the deck keeps 2e-4. The noise deck is one operating point and 150
noise points, about 1 s.

The Icarus model takes about 10 s for its 66,048 clocks, most of it in the three Gaussian draws of each clock
and the real arithmetic of the integrators, not in writing the stream. A run without mismatch takes three
noise seeds for `sndr_mean_db`, so it costs about 20 s more than a sampled run.
