# Calibration logic notes

`cal_ctrl` runs one successive-approximation search on the four comparators together. Reset is asserted
asynchronously and released through two flops. A bit is kept when at least four of its seven decisions are 1,
and each decision is sampled on the rising edge of `clk`.

| Rising edge after release | Event |
|---|---|
| 1, 2 | release passes the synchroniser |
| 3 | `cal` rises, every code at 10000 |
| 4 to 7 | decisions ignored while the adder settles |
| 8 to 42 | seven decisions a bit, bit 4 first |
| 42 | bit 0 decided, `cal` falls and `done` rises on the same edge, codes frozen |

The logic bench (`benches/logic/cal_ctrl_tb.sv`) drives a behavioural quantizer with a 2.5 mV step and
Gaussian decision noise of a quarter step from a fixed seed. It checks `cal` on edge 3 and `done` on edge 42
exactly, the trial code before every decision against the votes recorded on the same edges, the final code
against the nearest code, and the frozen outputs after `done`. Its cases restart the search by reset 0.3 of a
period after edge 24 and after edge 5 (in the settle clocks), in the same time step as the `done` edge, and
by a 2 ns glitch after edge 20, and one case gives one comparator one unknown decision during the votes on
bit 4.

## Problems met

The final codes alone did not show a majority threshold one vote off. At a quarter-step noise the votes split
only where an offset lies halfway between two codes, and there either code passes. The bench therefore also
checks each trial code against the recorded votes, and it fails when the fixed seed stops giving votes of
exactly three and exactly four ones.

An unknown decision counted as a kept bit. The search cleared a bit when `ones + dec < 4`, and an unknown
comparison is false in simulation, so one x among six zeros set bit 4 and an all-unknown comparator ended at
11111 with no unknown output. The bit is now assigned from the comparison itself, so the unknown reaches the
code. In `signoff sim signoff/cresmo.toml logic` (2026-12-21) the `unknown` case passed with this RTL and
failed on the previous one, and the bench counted 278 checks with no failure and 81 of 2,167 decisions flipped
by noise. With the planted fault (a bit kept on three ones) the same bench counted 11 failures in Icarus.

Icarus 13 does not accept unpacked arrays as task arguments, so each case passes its four offsets as separate
arguments.

`rtl/cal_ctrl.sv` has no `timescale` of its own. The benches compile their own files first, so that
`cal_ctrl` takes 1 ns / 1 ps, and Icarus prints a warning about it.

## Flow

`flow/run.tcl` runs the stock OpenROAD flow on sky130hd and times the slow (`ss_n40C_1v60`) and fast
(`ff_n40C_1v95`) Liberty corners, the kit's nearest to the 1.62 to 1.98 V range. The slow corner is taken at
-40 C because the flip-flops' clock-to-output delay is longer there than in `ss_100C_1v60`. Removal on
`rst_n` is not timed, because the release is synchronised by two flops and every other register keeps its
reset value in idle until it arrives. Recovery is timed.

| Port | Constraint | Reason |
|---|---|---|
| `clk` | 25 ns, derate 0.95 early and 1.05 late | 40 MHz |
| `dec[3:0]` | 0.3 to 3.3 ns after the falling edge | comparator decision time |
| `cal`, `done`, `trim0` to `trim3` | 12.5 ns output delay, 20 fF load | settled before the comparators latch |
| `rst_n` | 0 ns input delay, hold not timed | asynchronous release |

With each bit assigned from its vote, synthesis gave a slightly different netlist, and the detailed router
left three met3 spacing faults between side pins and `VDD` through every stubborn-tiles iteration until the
flow's time-out stopped it. The side pins are met3 and sat beside the via stacks of the met4 straps. The pins
are now placed on the top and bottom edges only (`PLACE_PINS_ARGS`), where they are met2. In `signoff sim
signoff/cresmo.toml flow` (2026-12-21) the route then closed with no violation, with a setup slack of 7.08 ns
and a hold slack of 0.21 ns.
