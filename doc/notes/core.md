# Clock generator, DAC unit, adder and core: design notes

## Complement skew in the clock generator

The first clock generator made each phase and its complement in separate gates (a NOR for the phase, a NAND for the complement). The two gates have different pull-up and pull-down stacks, so at tt the complements lagged or led their phases by up to 0.22 ns, which ate into every non-overlap gap. Each complement is now split from its phase's gate output by one inverter and driven by a copy of the phase's line driver, so the skew is one small stage (under 80 ps at tt, ss_cold and ff_hot with 1 pF on every line).

## Non-overlap gap at light load

With the gates reading the driven p1d and p2d lines directly, the smallest gap at ff_hot was 0.45 ns with 1 pF on each line and 0.41 ns with 0.5 pF, because a lighter line switches sooner. Two minimum-length inverters now delay each fed-back line. In the scratch clock bench the smallest gap at ff_hot is then 0.65 ns with 1 pF loads and 0.60 ns with 0.5 pF loads.

## Transmission gates at ss_cold

At ss_cold and 1.62 V the `nfet_01v8_lvt` half of a switch is nearly off from 0.8 V upwards, because body effect raises its threshold (a 10 µm device measured 16 kΩ at 0.9 V against 130 Ω at 0.5 V). The worst point of a gate is therefore near 0.85 V, not at mid-supply. The DAC input switch (nfet 20 µm, pfet 40 µm) measured 600 Ω there, with the input source's 200 Ω still the larger part of its time constant. The reference switches pass only 0.5 V (nfet side) or 1.3 V (pfet side), so each has one large and one small device.

## Cost of a whole-core transient

A scratch run of the core (675 BSIM4 devices, scratch ladder, real comparators) took about 14 s of CPU per clock once the start-up transient had passed (`ngspice -b` at tt, 200 ns against 100 ns of simulated time), with about 650 time points a clock and 29 % of them rejected. Each kit transistor carries three internal body nodes (`rbodymod = 1`) and, with the symbols' default `nrd`/`nrs`, two internal source and drain nodes. Setting `nrd = 0` and `nrs = 0` on every device cut the time by 19 % in the same run; the series resistance that they model is below 0.1 Ω. Neither `trtol`, `itl4` nor a maximum step changed the count of time points, and `method = gear` made it worse. The whole core with the calibration logic and the real quantizer took 167 s of CPU for its first 10 clocks at tt (16.7 s a clock, 650 time points a clock), so a full `mod` run of 341 clocks costs about 80 to 100 CPU minutes per DC input.

## Start-up file for ngspice

A deck copied out of a run folder and started with plain `ngspice -b` stopped at the BSIM4 parameter check of a comparator device. The kit's models need `set ngbehavior=hsa`, which signoff writes into its own start-up file. The `mod` bench starts ngspice from its Tcl script and inherits signoff's environment, so it gets the same start-up file.

## Vector names in the mod deck

The first `mod` runs ended without a table. The decks named the logic side of the decision bridge `dec0` to `dec3`, and ngspice keeps a vector for every event node, so `linearize` took those 170-point event vectors instead of the sampled decisions and `wrdata` refused to write columns of unequal length. The event nodes are now called `logic_d0` to `logic_d3`. A 10-clock run of the corrected deck at tt wrote a complete table.

## Phase timing of the clock generator

In the scratch deck described below, the first clock generator left 10.71 ns at tt, 10.51 ns at ss_cold, 9.95 ns at ss_hot and 10.82 ns at ff_hot from φ2d rising (50 %) to φ2 falling (90 %), against the 11 ns that the first integrator needs. From φ1 falling to φ2d rising its chain took 1.76 ns at tt and 2.55 ns at ss_hot. φ1d fell three long-channel inverters after φ1, and φ2d rose a long-channel inverter and a gate after φ2. Neither delay was needed. The comparators hold their decisions about 1.4 ns after `clk` falls at ss_cold, and φ1 falls 2.2 to 3.5 ns after it, so φ2d may rise with φ2, and φ1d only has to fall after φ1.

φ1d is now a buffered copy of φ1 that falls two short inverters later, and φ2d has its own predriver on the φ2 gate, so it rises within 10 ps of φ2. The φ2 gate is twice the size of the φ1 gate because it drives three predrivers. The gap before φ2 comes from the two inverters that feed φ1d back, and every picosecond of it is lost from the window, so the second of them (nfet L = 0.25 µm) trims it to 0.45 ns at ff_hot. The gap before φ1 lies outside the window, and its feedback inverters have L = 0.5 µm. These replace the minimum-length feedback inverters of the section on the gap at light load. The drivers of the two heaviest complements (φ1db, 1.2 pF, and φ2b, 1.85 pF) are wider. φ1b has a wider pfet and the inverter that splits off φ1db is weak, so that φ1b rises before φ1db. The inverter that splits off the φ2 complements and the φ2b driver are wide as well, because at ss_cold the pfet alone carries the top-plate charge at 0.9 V. This brings φ2b to 0.15 ns behind φ2d at tt, from 0.21 ns with a narrower split inverter and φ2b driver, for 15 ps of window. The chain from φ1 falling to φ2d rising now takes 0.80 ns at ff_hot to 1.27 ns at ss_hot. The latch clock stages are 25 % wider and the input inverter 50 % wider, which keeps the edges of `lat` as sharp as before under its longer wire.

Every net of `clkgen` carries a wire estimate, a capacitor to vss of about 0.15 fF/µm of estimated length. The wire estimates are listed below. The switch gates that the lines drive are in the integrator and adder netlists.

| Nets | Estimated length | Load |
|---|---|---|
| φ1, φ1b, φ1d, φ1db, φ2, φ2b, φ2d, φ2db (along both integrators and the adder) | 500 µm | 75 fF each |
| `lat` (to the quantizer and along its four comparators) | 200 µm | 30 fF |
| predriver outputs (across the fingers of a 96 to 190 µm driver), feedback returns | 30 µm | 5 fF |
| gate outputs, clock input nets, complement splits | 12 to 20 µm | 2 to 3 fF |
| delay line, first feedback stages | 6 µm | 1 fF |
| series nodes of the two gates | 3 µm | 0.5 fF |

The timing was measured in a scratch deck of `clkgen` with the integrators' gate loads from the `cal` bench (φ1 170 fF, φ1b 640 fF, φ1d 300 fF, φ1db 1.15 pF, φ2 470 fF, φ2b 1.77 pF, φ2d 350 fF, φ2db 280 fF), the adder cell, and 35 fF on `lat`. The clock was 40 MHz with 100 ps edges through 50 Ω, the models came from the signoff header of each corner, and every time is taken from the 50 % crossing of `clk` falling (schematic, 2026-12-20). A gap is counted from the line that opens reaching 10 % of the supply (90 % for a complement) to the line that closes reaching the same level, over φ1 and φ1d against φ2 and φ2d at both edges and the same for the complements.

| Corner | `lat` rises (ns) | φ1 falls (ns) | φ1d falls (ns) | φ2d rises (ns) | Window (ns) | Smallest gap (ns) | φ1 at 10 % before φ1d at 90 % (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.26 | 2.39 | 2.54 | 3.28 | 11.61 | 0.54 | 48 |
| ss_cold | 0.30 | 2.74 | 2.90 | 3.77 | 11.49 | 0.64 | 79 |
| ss_hot | 0.34 | 3.52 | 3.72 | 4.79 | 11.28 | 0.80 | 75 |
| ff_hot | 0.24 | 2.15 | 2.29 | 2.96 | 11.67 | 0.45 | 23 |

With the four comparators instantiated in place of the 35 fF, the edges of `lat` moved by less than 2 ps. Inputs of ±26 mV (5 mV past the inner thresholds) were decided 1.18 ns after `clk` fell at ss_cold, and φ2d reached 10 % of the supply at 3.69 ns. With half the integrator loads the smallest gap at ff_hot is 0.50 ns.

## Settling figure and the length of the window

With the final clock generator, the `int1` bench read 9.32 ns at tt, 11.50 ns at ss_cold, 10.63 ns at ss_hot and 8.57 ns at ff_hot, in windows of 11.63, 11.51, 11.31 and 11.68 ns (schematic, 2026-12-20, with the amplifier netlists of that day). On the same amplifier netlists the first clock generator read 10.52 ns at ss_cold in a window of 10.54 ns. An earlier pair of runs at ss_hot, on older amplifier netlists, read 9.93 ns in a window of 9.97 ns with the first clock generator and 11.25 ns in 11.31 ns with a first sizing of the new one.

Apart from a few millivolts of offset, x1 follows the same course after φ2d with both clock generators. At the slow corners x1 still moves by 1 to 2 mV/ns 10 ns after φ2d, about as much as the whole 0.2 % band, and in the ss_hot run the summing nodes settled with a time constant near 1.8 ns. The first step after `cal` at ss_cold also drifts through its final value, as described under Remaining tail at ff_hot and ss_cold in the amplifier and integrator notes. The bench measures settling to the value of x1 at the end of the window, so at these corners the band is entered only shortly before the window closes, whatever its length. The earlier figures below 10 ns at the slow corners therefore meant that the window ended before 10 ns, not that x1 had settled. The cure is a faster first integrator at the slow corners. A shorter window would only hide the tail again.
