# CRESMO

CRESMO is a self-calibrating, second-order, 5-level switched-capacitor delta-sigma modulator for the
narrowband baseband of a multi-standard radio receiver. It is clocked at 40 MHz for a 200 kHz channel
(OSR 100) and is built on the SKY130 1.8 V devices for supplies of 1.62 to 1.98 V and -40 to 85 C. The input
is fed forward to a passive switched-capacitor adder in front of the quantizer, so the signal transfer
function is unity and the integrators carry only shaped quantization error. The four StrongARM comparators of
the quantizer trim their own offsets after every reset, because the adder's scaling shrinks the quantizer
step to about 40 mV and leaves offset as the limit on the loop.

```
             +----------------------- u ------------------------------+
             |                                                         v
 inp/inn --+-+-> [integrator1] -- x1 --> [integrator2] -- x2 --> [adder 1:4:4] -- q --> [quantizer] --> d[3:0]
  200 ohm   |    ota1, 4 dac_unit          ota2                                  4 comparators,      |
            |         ^                                                          ladder             |
            |         +------------------- DAC level v <-------------------------------------------+
            |                                                                         ^      |
   clk --> [clkgen] --> p1 p1d p2 p2d lat                         trim0..3, cal  [cal_ctrl] <-+ d[3:0]
 ibias --> [bias]
```

The loop is `x1[n+1] = x1[n] + (u - v)/2`, `x2[n+1] = x2[n] + x1[n]/2`, `q = u + 4 x1 + 4 x2`, with a
5-level quantizer at +-1/4 and +-3/4 of full scale (0.8 V differential). This gives a noise transfer function
of (1 - z^-1)^2 and a signal transfer function of 1.

## Results

The figures below are from `.ci/run` in a clean clone of commit f31f1b7 on 2026-12-21 (`signoff run
signoff/cresmo.toml` and `signoff run signoff/quantizer.toml`, with an empty HOME and the locked limits
beside it). The comparator and the ladder are the drawn cells, extracted; every other block is a schematic.
The model's parameters come from block runs at the same corner and sample. Three later commits changed code
of the model and its benches (the seed lookup, the model's output written as the thermometer code, and the
model's preparation and log check shared by both benches). After
them the `model` bench over every corner and sample gave the same 81 SNDR values, and the model stage of `mod`
on that run's transistor tables the same figures except at ff_hot (x1 and q rms errors of 8.97 and -6.48 %
against 8.94 and -6.41 %, run outside `signoff`), but the whole of `.ci/run` was not run again. Each row is the specification's,
except `trim_range`, `sndr_nominal`, `model_x1_rms` and `model_q_rms`, which are the project's own. The worst
column names the corner and, for the sampled rows, the worst of ten mismatch samples.

| Row | Limit | tt | Worst | Unit | Status |
|---|---|---|---|---|---|
| SNDR in 200 kHz at -6 dBFS, model, ten samples (`sndr`) | at least 72 | 85.45 (median) | 83.92 (ss_hot) | dB | met |
| the same, stretch (`sndr_stretch`) | at least 76 | 85.45 (median) | 83.92 (ss_hot) | dB | met |
| the same without mismatch (`sndr_nominal`) | at least 72 | 86.50 | | dB | met |
| whole modulator, sinc2 mean of DC inputs -0.5, 0, +0.35, +0.5 FS, worst error (`mod_typical`) | at most 1 | 0.064 | | % FS | met |
| the same at every corner (`mod_corners`) | at most 1 | 0.064 | 0.119 (ss_hot) | % FS | met |
| model against transistors, same means (`model_agreement`) | at most 1 | 0.067 | 0.122 (ss_hot) | % FS | met |
| model against transistors, rms of x1 at +0.35 FS (`model_x1_rms`) | within 20 | +11.3 | +11.3 (tt) | % | met |
| model against transistors, rms of the adder output (`model_q_rms`) | within 20 | -9.7 | -15.5 (ss_cold) | % | met |
| total power during conversion (`power`) | at most 7.5 | 7.34 | | mW | met |
| first integrator to 0.2 % after a full-scale DAC step (`int1_settling`) | at most 10 | 7.90 | 9.74 (ss_hot) | ns | met |
| ota1 differential loop margin, worst network | at least 60 | 80.2 | 68.1 (ss_cold) | deg | met |
| ota1 common-mode loop margin, worst network | at least 45 | 95.7 | 95.7 (tt) | deg | met |
| ota2 differential loop margin, worst network | at least 60 | 81.1 | 74.8 (ss_cold) | deg | met |
| ota2 common-mode loop margin, worst network | at least 45 | 86.3 | 84.0 (ff_hot) | deg | met |
| trim range, smaller shift from code 10000 to 00000 and 11111 (`trim_range`, no mismatch) | at least 25 | 38.0 | 29.0 (ss_cold) | mV | met |
| residual offset after trim, worst of four, ten mismatch samples, every ladder tap at vcm, inputs through the adder 10 mV above the trim common mode (`residual_offset`) | at most 2 | 1.83 | 1.91 (ff_hot) | mV | met |
| the same, stretch (`residual_offset_stretch`) | at most 1 | 1.83 | 1.91 (ff_hot) | mV | missed, printed |
| reset release to calibration done (`cal_clocks`) | at most 128 | 42 | 42 | clocks | met |
| decision time at 5 mV overdrive, trimmed (`decision_time`) | at most 3 | 1.88 | 2.50 (ss_hot) | ns | met |
| failed checks of the calibration logic's testbench (`logic_bench`) | 0 | 0 (183 checks) | | count | met |
| outputs unknown after reset, Icarus (`logic_reset`) | 0 | 0 | | count | met |
| routing violations of `cal_ctrl`, stock flow (`flow_route`) | 0 | 0 | | count | met |
| worst setup slack, slow and fast Liberty, 5 % derate (`flow_setup`) | at least 0 | 6.85 (slow) | | ns | met |
| worst hold slack, the same (`flow_hold`) | at least 0 | 0.21 (fast) | | ns | met |

The residual offset is read with the comparator inputs 10 mV above the common mode they were trimmed at, and
as the end of each comparator's flip bracket farther from zero (`doc/notes/quant.md`). Its worst per corner is
1.83 mV at tt, 1.53 at ss_cold, 1.70 at ss_hot and 1.91 at ff_hot. The first integrator's step lands 0.28 %
(tt) to 1.67 % (ss_cold) short of the ideal step (`step_error_pct`), and the window from `p2d` rising to `p2`
falling is 11.31 ns at ss_hot and 11.51 to 11.68 ns elsewhere. The decimated means at tt were -0.5006,
0.0000, 0.3505 and 0.5006 for inputs of -0.5, 0, +0.35 and +0.5 of full scale, and at ss_hot -0.5006,
0.0001, 0.3506 and 0.5012.

The common mode at the comparator inputs, taken 0.1 ns before each latch clock, moves from clock to clock by
up to about 10 mV in calibration and in conversion alike. Its mean over conversion lay 8.9 mV below `vcm` at
tt (-15.0 mV over the last clocks of calibration), 1.9 mV at ss_cold (-1.9), 6.4 mV at ss_hot (-10.4) and
10.2 mV at ff_hot (-6.6), and its worst single clock 22.9 mV below, at ff_hot (`adder_cm_mean_mv`,
`adder_cm_cal_mv`, `adder_cm_mv` of `mod`). The `cal` bench holds its comparator inputs 10 mV off the common
mode of calibration, which covers the shift of the means but not the worst clock.

`signoff run signoff/quantizer.toml` judges the drawn cells alone: no DRC error in KLayout's deck or in Magic's
rules, an LVS match for both cells, a decision time of one comparator at 5 mV overdrive of at most 2.45 ns
(ss_hot, row `decision_time` of that configuration) and a tap ratio of 0.025641 (2/78 within 1 %) at tt, ss_cold, ss_hot
and ff_hot, and the planted layout fault caught. The crossed corners beyond the locked four were run outside
CI for `ota1`, `ota2`, `int1`, `trim` and the decision bench, and every figure of those benches held its
limit there. `cal` and `mod` were not run at the crossings (`doc/notes/corners.md`).

The model's SNDR at -6 dBFS, worst of ten mismatch samples, was 84.52 dB at tt, 84.76 at ss_cold, 83.92 at
ss_hot and 84.46 at ff_hot, and 86.50 dB at tt without mismatch (`model` bench, same run). With the
estimator's present window (below), `signoff sim signoff/cresmo.toml model --corner tt --samples 0` on
2026-12-21 gave 86.38 dB without mismatch, an in-band noise of -92.38 dBFS, set by kT/C and the estimate of
`ota1` noise, a sum of the in-band harmonics of -102.96 dBFS and a largest in-band tone of -102.82 dBFS at
164.6 kHz. The model leaves out clipping, slewing, reference noise and the comparators' decision noise, and
draws the residual offsets within the 2 mV bound (`doc/notes/model.md`). Against the transistors at +0.35 FS,
the model's rms of x1 lay 1.0 to 11.3 % above and its rms of the adder output 15.5 % below (ss_cold) to
2.4 % above, and the sinc2 means agreed within 0.12 % FS. The four planted faults (the first integrator's
switches, one Ca1 unit of the adder, an open via in the trim, and a majority threshold one vote low) were
each caught by their rows. `make mc` has been run at three seeds, not 200 (`signoff/pending` for the reason).
Its record (`doc/mc/README.md`) was made at commit 1534ccb with uncommitted changes to the model, by the
report script of that time, which called the project row `offset_before_trim` a stretch row: every sample met
every binding row, and no comparator lay outside the trim range before trim.

## Changes since that run

The commits after f31f1b7 change no cell, netlist, layout or model. `cal_ctrl` now assigns each trim bit
from its vote, so an unknown decision reaches the code, and its testbench checks `cal` on the third edge and
`done` on the 42nd exactly, with resets in the settle clocks, on the `done` edge and as a glitch, and one
unknown decision (`signoff sim signoff/cresmo.toml logic` on 2026-12-21: 278 checks, no failure). The stock
flow places the pins on the top and bottom edges (`signoff sim signoff/cresmo.toml flow` on 2026-12-21: no
routing violation, setup slack 7.08 ns, hold slack 0.21 ns). The SNDR estimator uses a seven-term
Blackman-Harris window, the make targets check their arguments before any build, the measurement scripts of
the benches have known-answer tests, the `int1` windows look for phi2d from the end of phi1, `make check`
runs its two configurations side by side, and the `mod` runs of the corners other than ss_cold run at a lower
priority. The whole of `.ci/run` was not run on this state. On it, `signoff sim signoff/cresmo.toml mod
--corner tt` (2026-12-21) gave 7.342 mW and a worst sinc2 error of 0.064 % FS with every row met, and the
`model` bench at ss_cold gave 84.91 and 87.05 dB for mismatch samples 1 and 2. A rescaled front end and comparator that meet the
review's margin targets in block runs are in the history (commits c7db49c, 719acc8 and 784aa88) but not in
this landing, because with them the check took longer than CI's 120 minutes (`doc/notes/simulation.md`,
R12 to R20 in `doc/design_review.rst`).

## Verification time

The same `.ci/run` took 5,318 s (89 minutes) for `make check` on 8 cores, inside the 100 minutes set for the
check with the model and inside CI's 120, but far from the specification's aim of 30. `.ci/run` prints the
wall time of each bench run from its run folder. With every core busy, a run's wall time is close to its CPU
time for the single-thread decks, while the 16 `mod` runs (four ngspice runs each for four corners) and the
`model` runs beside them share the cores about two to one.

| Bench | Runs | Longest (s) | Total (s) | Budget a run |
|---|---|---|---|---|
| `cal` | 40 (ten samples at four corners) | 463 | 16,835 | 4 minutes (missed) |
| `mod` | 4 corners, four ngspice runs each, with the model's block decks | 2,564 | 9,363 | 20 CPU minutes |
| `model` | 41 (ten samples at four corners, and `sndr_nominal` at tt) | 319 | 4,023 | about 2 minutes |
| `int1` | 4 | 290 | 1,022 | 1.5 minutes (missed) |
| `flow` | 1 | 417 | 417 | 10 minutes |
| `trim` | 4 | 86 | 277 | 1.5 minutes |
| `ota1` | 4 | 47 | 74 | 1.5 minutes |
| `ota2` | 4 | 4 | 13 | 1.5 minutes |
| `logic` | 1 | below 1 | 0 | 10 minutes |

The planted faults took 143 s for the three of `signoff/cresmo.toml` and 4 s for the layout fault. A `model`
run took 98 s on average in this run, and 78 s (77.7 s of CPU) at tt in a `signoff sim` run outside CI
before the rest of the model's work was built. About 75 s of it are the four block decks (the `int1` step
after ten clocks of start-up alone is about 50 s), and the model's 66,048 clocks in Icarus and the estimator
take about 8 s.

A `cal` run took 7.0 minutes on average and 7.7 at the longest, against the 4 minutes that the plan allows a
run of the extracted quantizer. The bench no longer runs the clock generator and leaves out the sweep before
trim, but the drawn comparator carries about 100 fF on each integration node and 445 extracted capacitors,
and 42 of its 70 clocks are the calibration itself. Merging the comparator's parallel trim capacitors into
one instance each halved its cost (`doc/notes/simulation.md`). An `int1` run took up to 4.8 minutes against
1.5, because its steps wait 16 clocks for the common-mode feedback to settle. A `mod` run of the same cells
took 15 CPU minutes at tt in a `signoff sim` run outside CI (61 CPU minutes for its four runs), inside the 20
that the plan allows.

## Use

`make check` builds everything from source (netlists, the logic library, the drawn quantizer and its
extraction), runs the tests of the measurement code, runs `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`. This is the command that CI runs.

`make mod CORNER=tt` runs the whole modulator in ngspice with the calibration logic in d_cosim through
Verilator. It applies DC inputs of -0.5, 0, +0.35 and +0.5 of full scale from a 200 ohm source, one ngspice
run each, and prints the sinc2-decimated mean of each, the worst error, the power and the common mode at the
comparator inputs.

`make cal CORNER=ss VDD=1.62 TEMP=-40` releases reset on the transistor-level quantizer, with the drawn
comparator and ladder, and prints each comparator's trim code, its offset after trim and the decision time.
The same target runs the sweep before trim (`benches/cal_before.sp`, which CI leaves out) on the same mismatch
draw, and prints the offsets at code 10000 and the adder's scaling. `signoff sim` takes no fewer than two
mismatch samples, so `make cal` runs samples 1 and 2, four simulations on two cores; `SEED=N` takes another
draw. `CORNER` takes a process (tt, ss, ff) or a corner of the configuration (tt, ss_cold, ss_hot, ff_hot).
Every argument is named, and an unknown corner, a supply outside 1.62 to 1.98 V or a temperature outside -40
to 85 C (the extremes of the locked corners, read from `signoff/cresmo.limits.toml`) stops before anything is
built.

`make layout` draws the comparator and the ladder with the Magic scripts in `layout/`, runs
`signoff run signoff/quantizer.toml` (DRC in KLayout and Magic, LVS with netgen, the decision time of one
comparator and the ladder's tap ratio on the extracted cells), and then `make cal`. CI's build runs only
`make layout-draw` and `make extract`.

`make crossed BENCH=int1` runs one bench once at each crossed corner of `benches/crossed.toml` (fast and hot at
1.62 V, slow and cold at 1.98 V, fast and cold at 1.62 V, and the slow and fast corners with the passives
at the other extreme). The figures are in `doc/notes/corners.md`.

`make model AMP=-6 CORNER=tt` runs the `model` bench at one corner without mismatch (the block decks, then
the real-number model for 65,536 clocks at -6 dBFS), and then the model again at the amplitude `AMP` from that
run's parameters. It prints the SNDR in 200 kHz, the signal level and the five largest in-band tones, and
writes the spectrum to `build/run/model/spectrum.png`.

`make mc SEEDS=200` runs `cal`, the sweep before trim and the model over that many mismatch samples at the four
corners, and writes `doc/mc/README.md` with the distributions of residual offset, offset before trim,
decision time and SNDR and the yield against each row, failures included (`scripts/mc_report.py`). The record
there was made at three seeds, at commit 1534ccb with uncommitted changes to the model.

`make help` lists the targets and their arguments, and `make clean` removes `build/`. Every argument of a
target is checked while make reads the Makefile, so a refused value stops make before anything is built, and
`make -n` prints the recipes without running a simulation.

`make plots` reruns the trim transfer of one comparator over all 32 codes at tt and the first integrator's
step at ss_hot, and redraws their plots in `doc/plots/`. The spectrum, SNDR against amplitude and residual
offset plots are drawn by `scripts/plot_datasheet.py` from the runs that the datasheet names.

## Tools

The project needs ngspice, xschem, Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and
OpenROAD-flow-scripts (`$FLOW_HOME`), Tcl with tcltest, Python 3 with numpy, and the SKY130 kit under
`$PDK_ROOT`. The plots need matplotlib, which `.ci/run` installs from PyPI where it is missing, as it does numpy. Its sign-off is the `signoff` command, which
runs the benches of `signoff/cresmo.toml` at every corner and holds each figure to the limits in
`signoff/cresmo.limits.toml`, and checks the drawn cells of `signoff/quantizer.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on the list in
`signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted into `build/spice/` |
| `spice/` | the levels above the leaves: `integrator1`, `integrator2`, `quantizer`, `cresmo_core` |
| `layout/` | Magic scripts that draw `comparator` and `ladder` |
| `rtl/` | the calibration logic `cal_ctrl` and its d_cosim wrapper |
| `model/` | the real-number model of the loop |
| `flow/` | the stock OpenROAD flow of `cal_ctrl` on sky130hd: configuration, constraints and the script that runs it |
| `benches/` | ngspice decks and their Tcl measurement scripts, the model's block decks (`benches/model/`) and the logic testbenches (`benches/logic/`) |
| `lib/cresmo/` | the Tcl measurement package (tables, crossings, settling, sinc2 mean, flip points, netlist merge) |
| `scripts/` | the corner check of the make targets, the timing summary, the netlist merge, the SNDR estimator, the sweep report and the plots |
| `tests/` | tcltest and unittest tests of the measurement code, the synthetic streams and cases they read (`tests/cases/`), and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review, the mismatch sweep record (`doc/mc/`), and notes on each design failure met (`doc/notes/`) |
