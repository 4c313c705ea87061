# DAC unit mismatch sweep

The model was run with the four DAC units drawn 200 times from the kit's MIM mismatch,
sigma(dC/C) = 0.47 %.um/sqrt(W L) at 2 fF/um2, each unit the mean of
its two sides. Ci1 was scaled with the units, so the charge ratio stayed, and the model's kT/C
followed the drawn capacitance. Every other parameter, the noise of the integrating network
included, came from the block decks of the run below. Each draw ran at every amplitude with
its own noise seed, 16,384 clocks after 512 of start-up, 21 cycles of the input.
The harmonics are the sum of the in-band harmonics that `scripts/sndr.py` prints, which holds
the noise in their bins as well. The 3-sigma level is the mean plus three standard deviations
of their amplitude over the draws, at the worst amplitude of each draw. The last row of the
second table is the model with the units of the run itself, at the first draw's noise seed,
which shows the harmonics that the loop makes without unit mismatch.

| Unit | Side (um) | sigma(dC/C) (%) | Mean + 3 sigma (dBFS) | Worst of the draws (dBFS) | Draws above -80 dBFS |
|---|---|---|---|---|---|
| 0.5 pF | 15.8 | 0.0297 | -81.9 | -80.6 | 0 of 200 |
| 1 pF | 22.4 | 0.0210 | -84.5 | -82.8 | 0 of 200 |

Per amplitude, median, mean + 3 sigma and worst (dBFS):

| Unit | -20 dBFS | -12 dBFS | -6 dBFS | -2 dBFS |
|---|---|---|---|---|
| 0.5 pF | -95.5, -91.8, -92.1 | -95.1, -91.5, -91.6 | -93.4, -87.5, -86.1 | -90.2, -81.8, -80.6 |
| 1 pF | -96.0, -92.4, -92.8 | -95.9, -91.9, -92.1 | -94.7, -89.4, -88.6 | -92.0, -84.5, -82.8 |
| units of the run | -95.2 | -95.2 | -94.5 | -93.9 |

![harmonics against amplitude](harmonics.png)

Made by `python3 scripts/dac_sweep.py build/run/model/head_tt doc/dac --draws 200 --jobs 4` from the parameters in `build/run/model/head_tt/spec/model/tt/model_parameters.txt`, at commit aa87a88 with uncommitted changes in 40 files (benches/cal.sp, benches/int1.sp, benches/model.tcl, benches/model/caps.sp, benches/model/int1.sp, benches/ota1.sp, benches/ota2.sp, cells/adder.sch, cells/bias.sch, cells/comparator.sch, cells/dac_unit.sch, cells/ota1.sch, cells/ota2.sch, doc/notes/amps.md, doc/notes/blocks.md, doc/notes/core.md, doc/notes/layout.md, doc/notes/model.md, doc/notes/quant.md, doc/notes/simulation.md, doc/quantizer_layout.png, layout/comparator.tcl, lib/cresmo/blocks.tcl, lib/cresmo/model.tcl, lib/cresmo/netlist.tcl, lib/cresmo/offset.tcl, model/cresmo_model.sv, scripts/sndr.py, spice/cresmo_core.spice, spice/integrator1.spice, spice/integrator2.spice, tests/blocks.test, tests/cases/make_streams.py, tests/cases/sndr_expected.txt, tests/faults/int1_narrow_switch.patch, tests/faults/layout_open_trim_via.patch, tests/model.test, tests/netlist.test, tests/test_sndr.py, tests/trim.test).
