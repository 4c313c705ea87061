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
