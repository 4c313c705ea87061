# Quantizer and calibration notes

Each comparator is a StrongARM stage with a signal pair and a crossed ladder pair, each pair on its own
tail switch, a 5-bit MOS-capacitor trim and a half-step element on the integration nodes `fa` and `fb`,
and an SR latch behind a buffer. The notes below give the failures that the present cell guards against,
each with its cause and its fix. Unless a run is named, figures come from the extracted comparator with
its parallel trim capacitors merged, without mismatch.

## Merged trim capacitors drew one unit's mismatch

The kit scales MOS mismatch by 1/sqrt(l·w·mult), and `m` does not set `mult`. The merge of the extracted
trim capacitors wrote `m=16` alone, so each merged bit drew the mismatch of a single unit, four times too
wide at the top bit. The merge now writes `mult=N m=N`. Over 40 instances of the 0.84/0.15 unit at tt
(the `merged_mismatch` tests of `tests/netlist.test`, same seed and instance order in both decks), the
drain-current spread was 17.6 % for one unit, 4.41 % for a merged 16-unit device and 17.6 % with `m=16`
alone.

## Thresholds moved with the common mode

With both input pairs on one tail, the pair at the higher common mode took more of the current, so a
signal common mode 20 mV away from the ladder's moved the outer thresholds by 3.4 to 4.1 mV (an earlier
form of the `threshold` bench at tt, `build/run/quantizer/thr0_tt`). Each pair now has its own 2 um tail
switch. The tails are switches in triode, so each pair's current still follows its own common mode, and
the outer thresholds still move by 1.2 to 3.1 mV at +-20 mV. A tail in saturation would need a bias line
that the cell does not have.

The `threshold` bench drives four comparators on one ladder directly, each bisecting about its own tap,
for each of three input common modes, and a fifth comparator with its ladder inputs at vcm gives the
offset that calibration removes. The error is the flip point against the tap, taken at the same instant,
less that offset, and the end of its interval farther from zero is printed (runs
`build/run/quantizer/thr5_CORNER`, no mismatch).

| Corner | Worst at vcm (mV) | vcm - 20 mV (mV) | vcm + 20 mV (mV) | CPU time (s) |
|---|---|---|---|---|
| tt | -0.83 | -2.51 | -2.46 | 92 |
| ss_cold | -0.92 | 3.06 | 2.41 | 87 |
| ss_hot | 0.97 | -1.17 | 2.85 | 75 |
| ff_hot | 0.37 | 2.28 | -1.84 | 114 |

The project row `threshold_error` holds the worst error to 4 mV. A threshold error moves a decision
level, and with it the quantization error, by its own size. Referred to the comparators, full scale is
82 mV (the inner taps at 1/4 of full scale are 20.5 mV), and the loop, specified at -6 dBFS and stable to
about -2 dBFS, has 0.29 of full scale (24 mV) in hand. The quantizer input is the signal plus
(NTF - 1) times the quantization error, and the taps of NTF - 1 = -2z^-1 + z^-2 sum to 3 in size, so an
error of e at the decision levels can take up to 4e of that headroom, counting the level itself. This
worst case reaches the overload point when threshold error and residual offset add up to 24/4 = 6 mV, so
4 mV is left for the threshold error beside the 2 mV residual limit.

The search ramps its level while `lat` is low, so an input sampled at the latch may lag its source by up
to 2 % of the step just taken (0.09 mV after the first 4 mV step). The CPU times were taken with every
core of the machine busy.

## Trim step grows at the fast corners

The step follows the overdrive of the input pairs, so it grows from ss_cold to ff_hot, while the range must
reach 25 mV each way at ss_cold and the residual is up to half a step. A `pfet_01v8_lvt` capacitor on each
integration node (source, drain and body at `vdd`) turns on only once the node has fallen by |Vtp|, about
0.21 V at ff_hot, 0.43 V at tt and 0.67 V at ss_cold for one 10/0.5 finger, so it loads the node mostly at
the fast corners. A larger capacitor flattens the step further but slows the decision at ss_hot, where
|Vtp| is low and the supply is 1.62 V. The sizes were chosen on copies of the extraction with the device
sizes edited in place (`trim` and `decision` benches).

| Unit, pfet capacitor (um) | Step ss_cold (mV) | Range ss_cold (mV) | Step ff_hot (mV) | Ratio | Decision ss_hot (ns) |
|---|---|---|---|---|---|
| 0.84/0.15, 20/0.5 | 1.95 | 29.5 | 2.86 | 1.46 | 2.46 |
| 0.84/0.15, 30/0.5 | 1.74 | 26.5 | 2.44 | 1.40 | 2.66 |
| 0.96/0.15, 40/0.5 | 1.76 | 26.5 | 2.37 | 1.35 | 2.87 |
| 1.20/0.15, 60/0.5 | 1.79 | 27.0 | 2.29 | 1.28 | 3.28 |

The cell uses 0.84/0.15 units and 30/0.5 capacitors, drawn as four fingers each.

## Residual after trim

A search that sees only the sign of each decision stops on the last code before the flip. The half-step
element biases the search toward keeping a bit while `cal` is high, so the residual is within half a step
plus the shift between calibration and use. The `cal` bench sweeps after trim with the comparator inputs
10 mV above the common mode they were trimmed at, in 0.1 mV steps from 1.6 to 1.8 mV on both sides, and
reports the end of each flip bracket farther from zero.

With the cell above, `signoff sim signoff/cresmo.toml cal --corner CORNER --samples 2 -j 1` gave the
figures below (runs `build/run/quantizer/cal_CORNER`, trim step and range from `trim2_CORNER`). That is
two mismatch samples, eight comparators a corner, not the ten samples of the `residual_offset` row.
Calibration took 42 clocks at every corner. Two further samples at ff_hot, drawn with `--seed 2`, gave a
worst residual of 1.04 mV (`cal_ff_hot_seed2`).

| Corner | Trim step (mV) | Range (mV) | Worst residual (mV) | Decision time (ns) |
|---|---|---|---|---|
| tt | 2.18 | 32.5 | 1.51 | 2.04 |
| ss_cold | 1.73 | 26.5 | 1.11 | 2.62 |
| ss_hot | 1.95 | 29.5 | 1.03 | 2.68 |
| ff_hot | 2.40 | 36.0 | 1.30 | 1.75 |

A 5-bit offset-binary code spans -16 to +15 steps, so reaching 25 mV at the weakest corner needs a step of
at least 1.67 mV there. Even with a step equal at every corner, half of it is 0.83 mV, which leaves 0.17 mV
for the shift between calibration and use, the trim's own nonlinearity and the decision noise. The 1 mV
stretch row therefore needs a sixth bit or a finer half-step search, not a resizing.

## Kickback, precharge and memory

The ladder-side gates `rp` and `rn`, held only by their wiring, were kicked differently in calibration and
in use (1.8 mV in one comparator at ff_hot), so each is held by a 400 fF MIM capacitor. Precharge devices
of 1/0.15 um left `fa` and `fb` low when the adder's plates were released, which moved the adder output by
up to 0.4 mV on each changed decision, so they are 3/0.15 um. A NAND latch loaded `outa` and `outb` with a
capacitance that depended on the stored state, so each drives an inverter ahead of a NOR latch.

## Simulator tolerance

At the default `reltol` of 1e-3 a comparator decided 1 at -3 mV just after deciding 1 at +3 mV. The decks
set `reltol=1e-4`. ngspice drops `trtol` to 1 once XSPICE devices are present, and the `cal` deck restores
it with `xtrtol=7`. At 70 the comparators decided 1 at -3.2 mV after trim. In the `threshold` deck the
level integrator holds zero current at the operating point, where its capacitor is open.

## Cost of a calibration run

A `cal` run takes about 340 time points a clock, two thirds of the analysis is device evaluation, and most
points follow the breakpoints of the 12 phase and clock edges of each clock. On 400 ns of the deck at tt
(the cell before the separate tails), the default took 102 s of analysis with 4,903 points. Gear
integration took 131 s, `minbreak=0.3n` changed nothing, smooth behavioural phase sources took 116 s with
3,746 points, and a logic clock taken from the latch clock took 103 s, so none is used. A run of the
present cell took 7.1 to 9.0 CPU minutes with every core of the machine busy, against 6.2 to 7.7 minutes
for the earlier cell in the CI run of f31f1b7.
