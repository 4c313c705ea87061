# Quantizer and calibration notes

## Trim step across corners

The first trim sat on the latch output nodes with a unit of one minimum `nfet_01v8` (0.42/0.15). A comparator at code 0 moved only 25 mV at ss_cold and 52 mV at ff_hot, so the range at the weak corner was at the limit while the strong corner stepped near 4 mV. Moving the same units to the integration nodes (the input pair drains) gave 37 mV at ss_cold and 77 mV at ff_hot, with steps up to 5 mV. The trim now sits on the integration nodes with an always-on 3/0.5 MOS load on each node, which scales the step down without changing its spread. Scratch runs at the default tolerance then gave about 30 mV of range each way at ss_cold and steps of 2.7 to 4.0 mV around mid-scale at ff_hot. The spread between corners stays near a factor of two, so both ends of the step window are used.

## Memory between decisions

A wider and shorter input pair (12/0.25) flipped three times in one slow ramp at ss_cold, about 1.2 mV apart. The NAND latch loaded `outa` and `outb` with a capacitance that depended on the stored state. The input pair is back at 6/0.5, and each latch output now drives one inverter ahead of a NOR latch, so the stored state no longer reaches the regeneration nodes.

## Simulator tolerance

With the default `reltol` of 1e-3, a comparator fed ±1 to ±8 mV alternately decided 1 at -3 mV just after deciding 1 at +3 mV, while it decided 0 at -2 mV elsewhere in the same run. At 1e-4 and at 1e-5 the decisions were the same and monotonic. The `cal` deck sets `reltol=1e-4`, which costs about twice the time points.

## Maximum time step

A scratch deck with `tran 20p` ran eleven minutes for 80 clocks, because ngspice takes the smaller of the print step and a fiftieth of the span as the maximum step. The benches give a print step of 0.5 ns and leave the edges to the breakpoints and the truncation-error control.

## Mismatch runs from signoff sim

`signoff sim` on the `cal` bench starts every mismatch sample of the locked row at once. While designing, pass `--samples 0 -j 1`.

## Trim weights out of step

A `cal` run with mismatch at tt left all four residuals after trim between +2.3 and +7 mV. In scratch step
decks, code 01111 flipped 1 mV above code 10000 at tt, and 3.2 mV above it at ff_hot. Each bit was drawn as
one wide device, so the kit chose a different model bin for each bit, and the large bits were driven by
minimum inverters that could not move their channel charge within the integration time at ff_hot. The fix
builds every bit from the 0.42/0.15 unit with `mult` = 2^k and scales each driver with its bit. It made the
codes monotonic at tt, ss_cold and ff_hot in the scratch decks, but it has not been run in the `mod` and
`cal` benches yet, so `cells/comparator.sch` still holds the wide devices.
