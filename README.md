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

The figures below are from `signoff run signoff/cresmo.toml` inside `.ci/run`, in a clean clone of commit
d80ab89 on 2026-12-20, on the schematic. Each row is the specification's, except `trim_range`, which is
the project's own, and the table is the one that signoff writes in `spec/table.md`.

| Row | Limit | tt | Worst | Unit | Status |
|---|---|---|---|---|---|
| whole modulator, sinc2 mean of DC inputs -0.5, 0, +0.35, +0.5 FS, worst error (`mod_typical`) | at most 1 | 0.073 | | % FS | met |
| the same at every corner (`mod_corners`) | at most 1 | 0.073 | 0.079 (ff_hot) | % FS | met |
| total power during conversion (`power`) | at most 7.5 | 6.72 | | mW | met |
| first integrator to 0.2 % after a full-scale DAC step (`int1_settling`) | at most 10 | 9.13 | 9.93 (ss_hot) | ns | met |
| ota1 differential loop margin, worst network | at least 60 | 79.6 | 67.4 (ss_cold) | deg | met |
| ota1 common-mode loop margin, worst network | at least 45 | 99.1 | 99.1 (tt) | deg | met |
| ota2 differential loop margin, worst network | at least 60 | 88.9 | 67.9 (ss_cold) | deg | met |
| ota2 common-mode loop margin, worst network | at least 45 | 102.8 | 96.8 (ff_hot) | deg | met |
| trim range, smaller shift from code 10000 to 00000 and 11111 (`trim_range`, no mismatch) | at least 25 | 41.1 | 29.1 (ss_cold) | mV | met |
| residual offset after trim, worst of four over ten samples (`residual_offset`) | at most 2 | | | mV | not measured, runs cut |
| reset release to calibration done (`cal_clocks`) | at most 128 | | | clocks | not measured, runs cut |
| decision time at 5 mV overdrive (`decision_time`) | at most 3 | | | ns | not measured, runs cut |

The decimated means at tt were -0.5007, 0.0000, 0.3505 and 0.5007 for inputs of -0.5, 0, +0.35 and +0.5 of
full scale, and at ss_cold -0.5004, 0.0000, 0.3498 and 0.5002. The `cal` runs are cut by their time-out in
CI (see below), so its three rows stand in `signoff/pending`. Outside sign-off, the `cal` deck on mismatch
sample 1 left worst residuals of 1.72 mV at tt, 1.69 mV at ff_hot and 1.38 mV at ss_cold, with 42 clocks of
calibration and decision times of at most 0.97 ns (`doc/notes/quant.md`). What is not met or not built yet
is listed, with its reason, in `signoff/pending`: the `cal` rows, the model and its SNDR, the logic bench and
flow, the drawn quantizer, the 200-seed sweep and the datasheet.

## Verification time

The same `.ci/run` took 4,091 s for `make check` on 8 cores, well over the specification's aim of 30 minutes.
`.ci/run` prints the wall time of each bench run from its run folder, and counts apart the runs that did not
finish:

| Bench | Runs | Longest (s) | Total (s) |
|---|---|---|---|
| `mod` | 4 corners, four ngspice runs each | 2,802 | 9,567 |
| `int1` | 4 | 205 | 785 |
| `trim` | 4 | 40 | 147 |
| `ota1` | 4 | 42 | 89 |
| `ota2` | 4 | 31 | 55 |
| `cal` | 40, each cut at 4 minutes | | |

One `mod` run of 341 clocks takes about 24 CPU minutes at tt, and signoff starts all 16 at once. One `cal`
run of 88 clocks takes about 10 CPU minutes (the clock generator sets the count of time points and the 308
comparator transistors the cost of each, see `doc/notes/simulation.md`), and the locked rows ask for 40 (ten
mismatch samples at four corners). Both together do not fit the 120 minutes that CI has on 8 cores, so each
`cal` run is cut at 4 minutes (`minutes` of the bench in `signoff/cresmo.toml`) and its rows stand in
`signoff/pending` until the bench is made cheaper. `make cal` lifts that time-out.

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
to 85 C stops before anything is simulated.

`make layout` draws the comparator and the ladder with the Magic scripts in `layout/`, runs
`signoff run signoff/quantizer.toml` (DRC in KLayout and Magic, LVS with netgen, the decision time of one
comparator and the ladder's tap ratio on the extracted cells), and then `make cal`. CI's build runs only
`make layout-draw` and `make extract`.

`make crossed BENCH=int1` runs one bench once at each crossed corner of `benches/crossed.toml` (fast and hot at
1.62 V, slow and cold at 1.98 V, fast and cold at 1.62 V, and the slow and fast corners with the passives
at the other extreme). The figures are in `doc/notes/corners.md`.

## Tools

The project needs ngspice, xschem, Verilator, Magic, netgen, KLayout, Tcl with tcltest, and the SKY130 kit
under `$PDK_ROOT`. Its sign-off is the `signoff` command, which runs the benches of `signoff/cresmo.toml` at
every corner and holds each figure to the limits in `signoff/cresmo.limits.toml`, and checks the drawn cells
of `signoff/quantizer.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure on the list in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted into `build/spice/` |
| `spice/` | the levels above the leaves: `integrator1`, `integrator2`, `quantizer`, `cresmo_core` |
| `layout/` | Magic scripts that draw `comparator` and `ladder` |
| `rtl/` | the calibration logic `cal_ctrl` and its d_cosim wrapper |
| `benches/` | ngspice decks and their Tcl measurement scripts |
| `lib/cresmo/` | the Tcl measurement package (tables, crossings, settling, sinc2 mean, flip points, netlist merge) |
| `scripts/` | the corner check of the make targets, the timing summary, the netlist merge and the layout plot |
| `tests/` | tcltest tests of the measurement package, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review, the layout plot, and notes on each design failure met (`doc/notes/`) |
