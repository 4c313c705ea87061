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
