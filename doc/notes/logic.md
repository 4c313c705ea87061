# Calibration logic notes

`cal_ctrl` runs one successive-approximation search on the four comparators together. Its reset is asserted asynchronously, and its release passes two flops before the state machine leaves idle. A bit is kept when at least four of its seven decisions are 1, and each decision is sampled on the rising edge of `clk`.

| Rising edge after release | Event |
|---|---|
| 1, 2 | release passes the synchroniser |
| 3 | `cal` rises, every code at 10000 |
| 4 to 7 | decisions ignored while the adder settles |
| 8 to 42 | seven decisions a bit, bit 4 first |
| 42 | bit 0 decided, `cal` falls and `done` rises on the same edge, codes frozen |

## Quantizer model

`benches/logic/quantizer_model.sv` decides for each comparator on the falling edge of `clk`, as the StrongARM latches do. Its decision is 1 when

    offset - step (code - 16) + step/2 (while cal is high) + noise > 0

so a 1 means the code is still too low and the bit is kept. The step is 2.5 mV, which gives a range of -40 to +37.5 mV about code 10000. The noise is Gaussian with a sigma of a quarter step (0.625 mV), drawn by `$dist_normal` from a fixed seed. The search then ends on the code nearest zero residual, clamped at 00000 and 11111. The trim is exactly linear in the model, so the bench says nothing about monotonic weights, which the `trim` and `cal` benches cover on transistors.

## Logic bench

`benches/logic/cal_ctrl_tb.sv` runs eight calibrations from reset. Offsets are in mV, and where an offset lies exactly halfway between two codes either code is accepted.

| Case | Offsets (mV) | Expected codes |
|---|---|---|
| `spread` | -32.25, -10.25, 9.75, 27.75 | 00011, 01100, 10100, 11011 |
| `beyond` | -75, -42.5, 40.25, 60 | 00000, 00000, 11111, 11111 |
| `edges` | -40, 37.5, -41.25, 38.75 | 00000, 11111, 00000, 11111 |
| `near_edges` | -38.75, 36.25, -39.75, 37.25 | 00000 or 00001, 11110 or 11111, 00000, 11111 |
| `halfway` | -1.25, 1.25, 18.75, -21.25 | 01111 or 10000, 10000 or 10001, 10111 or 11000, 00111 or 01000 |
| `halfway_mid` | -31.25, -11.25, 8.75, 28.75 | 00011 or 00100, 01011 or 01100, 10011 or 10100, 11011 or 11100 |
| `on_codes` | 0, 2.5, -2.5, 20 | 10000, 10001, 01111, 11000 |
| `restarted` | -17.25, -5, 12.75, 24.75 | 01001, 01110, 10101, 11010 |

Offsets that are not halfway sit at least 0.4 step from a decision threshold, so a wrong majority there is rare at this noise, while single decisions are flipped. In `restarted` the reset is asserted 24 clocks after release, during the votes on bit 2, and the codes are checked after the full search that follows.

Every failed check adds one to `failures`. Each calibration is checked as follows.

| Check | Pass condition |
|---|---|
| reset assertion | `cal` and `done` low and every code at 10000 0.1 ns after `rst_n` falls, a third of a period from any edge |
| reset held | the same values at every rising edge while `rst_n` is low |
| settle | codes at 10000 until four clocks after `cal` rises |
| `cal` held | `cal` high from its rise until `done` |
| `done` | rises within 42 clocks of release, never before `cal` |
| `cal` with `done` | `cal` low on the edge where `done` is first seen high |
| trial codes | before every decision, each code equals the one that the earlier votes call for (bits above by majority, the bit under trial set, the bits below clear) |
| nearest code | each final code is the nearest, or either code where the offset is halfway |
| votes | each final code equals the majority of the votes recorded for it |
| frozen | codes, `done` high and `cal` low unchanged for 20 clocks after `done` |
| noise | at least one decision flipped by noise, and at least one vote of exactly three and one of exactly four ones |

The votes are recorded by the bench on the same edges that the logic samples, so the vote and trial checks test the threshold directly. The last check makes sure that the fixed seed still produces split votes in both directions, because a threshold one vote off is only seen on such votes.

## Reset test

`benches/logic/cal_ctrl_reset_tb.sv` starts with `rst_n` and `dec` unknown and asserts reset 7 ns into the run, before the first clock edge, so only the asynchronous path can set the outputs. It then samples `cal`, `done` and `trim0` to `trim3` 1 ns after every clock edge: through four clocks of reset with `dec` unknown, a release, a second assertion in the middle of the search, and a full calibration until ten clocks after `done`. `dec` is a seeded random pattern while reset is released and unknown while it is held. `unknown_outputs` is the number of outputs that were x or z at any sample. Removing the reset of the codes from a copy of the RTL gave 4, and removing the reset of `done` gave 1.

## Flow

`flow/run.tcl` runs the stock OpenROAD flow on sky130hd in the run folder, with `flow/config.mk` and `flow/constraint.sdc`, and reads the figures from the flow's own logs. The RTL is read by the slang front end. The flow repairs and times two corners, slow (`ss_n40C_1v60`) and fast (`ff_n40C_1v95`), the kit's nearest to the 1.62 to 1.98 V range. The slow corner is taken at -40 C because the flip-flops' clock-to-output delay is longer there than in `ss_100C_1v60`. The seed (`OR_SEED`) is 1, and the run uses two cores.

| Port | Constraint | Reason |
|---|---|---|
| `clk` | 25 ns, derate 0.95 early and 1.05 late | 40 MHz |
| `dec[3:0]` | 0.3 to 3.3 ns after the falling edge | comparator decision time |
| `cal`, `done`, `trim0` to `trim3` | 12.5 ns output delay, 20 fF load | settled before the comparators latch |
| `rst_n` | 0 ns input delay, hold not timed | asynchronous release |

Removal on `rst_n` is not timed, because the release is asynchronous and is synchronised by two flops. Every other register keeps its reset value in idle until the synchronised release arrives, so a release close to a clock edge cannot change its state. Recovery is still timed.

`route_violations` is the detailed router's count after its last iteration. The slacks are the worst of the `report_checks` paths in the final report, which times the extracted layout at both corners and names the corner of each path.

## Results

| Figure | Value | Limit |
|---|---|---|
| `logic.failures` | 0 of 183 checks | at most 0 |
| `logic.unknown_outputs` | 0, over 171 samples | at most 0 |
| `flow.route_violations` | 0 | at most 0 |
| `flow.setup_slack_ns` | 6.85 (slow) | at least 0 |
| `flow.hold_slack_ns` | 0.21 (fast) | at least 0 |

In the bench, noise flipped 41 of the 1,336 decisions taken while `cal` was high. There were five votes of exactly three ones and four of exactly four ones. Both benches take about 0.2 s of CPU. The flow took 2.3 minutes (3.0 CPU minutes) for 200 cells under `signoff sim`. The detailed router needed four iterations (61, 36, 20 and 0 violations). The worst setup path runs from `dec[0]` to a trim register at the slow corner, because a decision arrives 15.8 ns after the rising edge and the search logic has what is left of the period. The worst hold path is the synchroniser's second flop at the fast corner.

## Planted fault

`tests/faults/logic_majority_threshold.patch` keeps a bit on three ones of seven instead of four. With it applied to a copy of `rtl/` and `benches/`, the bench counted seven failures. All of them came from the vote and trial checks, and every final code still passed the nearest-code check, because votes split only where the offset is halfway between two codes, where either code is accepted. A threshold one vote high (five ones) gave six failures in the same way. The faults check of `signoff` was not run for this fault.

## Problems met

Icarus 13 does not accept unpacked arrays as task arguments ("Subroutine ports with unpacked dimensions are not yet supported"). Each case therefore passes its four offsets as separate arguments, and the model holds them for the checks.

`rtl/cal_ctrl.sv` has no `timescale` of its own. The bench compiles its own files first, so that `cal_ctrl` inherits 1 ns / 1 ps, and Icarus prints a warning about it.

The first bench checked the final codes against the nearest code alone. At a quarter-step noise the votes split only on halfway offsets, where either code passes that check, so a wrong threshold could not show in it. The vote and trial checks, the `halfway_mid` case and the check for split votes were added for that reason.
