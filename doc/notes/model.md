# Model notes

The model (`model/cresmo_model.sv`) is one SystemVerilog module of real numbers that Icarus runs for a given
count of clocks. Each clock it forms the adder output, takes the four decisions, and updates both
integrators, all in volts differential. It reads its parameters from a file in the run's own folder, written
by `cresmo::write_parameters` from the block runs of `cresmo::block_parameters` (`doc/notes/blocks.md`), and
writes one row a clock (`level x1 x2 q u`), where `level` is the output code and not the DAC's drawn level,
because the loop balances the drawn units and the code carries their mismatch.

The `model` bench runs it for 512 + 65,536 clocks at -6 dBFS and 50.7 kHz (83 cycles in 65,536 clocks) and
gives the stream after the first 512 to `scripts/sndr.py`, which prints the SNDR, the sum of the in-band
harmonics and the largest tones. A run under mismatch uses the sample's seed for the noise and the offsets.
A run without mismatch runs the model at noise seeds 1, 2 and 3 and prints their mean SNDR as
`sndr_mean_db`, because one seed is one draw of the noise and the three spread by about 1 dB. The `mod`
bench runs the model for 32 + 256 clocks at each of its DC inputs.

| Figure of the `model` bench | Unit | Taken from |
|---|---|---|
| `sndr_db` | dB | the first noise seed |
| `harmonics_dbfs` | dBFS | the first noise seed, second and third harmonics with the noise in their bins |
| `sndr_mean_db` | dB | runs without mismatch only, mean of seeds 1 to 3 |
| block parameters | | the decks of this corner and sample |

## Equations

| Quantity | Model | From |
|---|---|---|
| adder output | q = a_u u + a_1 x1 + a_2 x2 + adder noise | adder gains of the `adder` deck |
| thresholds | -/+ tap_outer (vrefp - vrefn) and -/+ tap_inner (vrefp - vrefn), comparators d0 to d3 | ladder taps of the `caps` deck |
| decisions | d_k = q + offset_k > threshold_k | offsets drawn within +-2.0 mV |
| output | the thermometer code, (count of ones - 2)/2 | |
| DAC level | v = sum of +-C_k over the sum of C_k, fed back to x1 | four `dac_unit` instances of the `caps` deck |
| x1 | finite-gain integrator with charge ratio sum(C_k)/Ci1 and gain A1(x1), input (1 + e) (u - (vrefp - vrefn) v), then + g x1 + offset | `caps`, `ota`, `int1` decks |
| x2 | integrator with charge ratio Cs2/Ci2, gain A2(x2), input x1 | `caps`, `ota` decks |

A finite-gain integrator is `x <- x (1 - r/A) + r in / (1 + (1 + r)/A)` with charge ratio r. The gain falls
with swing as `1/A = 1/A0 + (1/As - 1/A0) (x / 0.4 V)^2`, where A0 and As are the open-loop gains at rest and
at +-0.2 V a side.

The `int1` deck steps the first integrator at inputs of -0.5, -0.25, +0.25 and +0.5 of full scale, and once
with input and DAC level both at zero, which gives the offset on x1 a clock. Each step is taken where the DAC
level equals that of the clock before, so that the units start from the references of their own level as in
the loop, and `cresmo::int1_levels` refers it to the step that this model's own finite-gain integrator makes
from the same x1. A least-squares fit splits what the steps miss into an error of the whole charge (e,
`int1_step_error`), a share of x1 that the model's finite-gain leak does not lose (g, `int1_leak_error`), and
an error of the input alone that grows with the input (`int1_input_slope`), which would be even-order and
bow the DC means. The model takes e and g and leaves the last out (see below). The steps are taken against
the source, so e holds the input tracking error as well.

Noise is drawn each clock from a seeded generator. At the first integrator's input it is kT/C of the
sampling phase (2kT over the DAC's capacitance a side), the noise that φ2 leaves across the DAC units, and
the in-band noise raised to the same in-band power as white noise. Both of the latter come from `.noise` of
the `noise` deck, the first integrator held in φ2 with the DAC units, their switches, Ci1, `ota1` and its
bias at the corner, taken across the units (top plates less the mean of the bottom plates). Above 200 kHz
(to 20 GHz) it is sampled once a clock and folds into the Nyquist band as it is (`int1_noise_fold_v2`). Below
200 kHz (from 600 Hz) it lies in the band whatever the sampling, so the model draws it with OSR times its
power (`int1_noise_band_v2`), which holds the flicker of `ota1`. ngspice's transient is silent, so these
figures are an estimate from `.noise`. The second integrator's kT/C (4kT/Cs2) is added at its input and the
adder's (2kT over its capacitance a side) at q.

## Figures

`model` bench on the cells of commit aa87a88 (schematic front end with 1 pF units, extracted comparator and
ladder), samples 1 and 2 and the run without mismatch at every corner (`build/run/model/head_mc`, with tt and
ss_cold run again after the model's last change in `build/run/model/head_final`).

| Corner | `sndr_db`, samples 1 and 2 | without mismatch, seeds 1, 2, 3 (`sndr_mean_db`) | `harmonics_dbfs`, worst | `int1_noise_fold_v2` | `int1_noise_band_v2` |
|---|---|---|---|---|---|
| tt | 85.49, 84.89 dB | 85.83, 85.09, 85.42 (85.45) dB | -97.1 dBFS | 5.38e-9 V² | 1.18e-10 V² |
| ss_cold | 86.24, 85.48 dB | 87.36, 86.08, 86.22 (86.55) dB | -96.7 dBFS | 2.87e-9 V² | 1.11e-10 V² |
| ss_hot | 85.58, 84.12 dB | 85.07, 84.53, 84.59 (84.73) dB | -97.0 dBFS | 5.54e-9 V² | 1.35e-10 V² |
| ff_hot | 84.89, 84.75 dB | 85.42, 84.60, 84.53 (84.85) dB | -97.2 dBFS | 7.38e-9 V² | 1.17e-10 V² |

The noise figures are those without mismatch. With 4 pF of DAC capacitance a side, kT/C of the sampling
phase is 2.1e-9 V² at tt, and the in-band part, raised by the OSR, is 1.2e-8 V², so the model's noise a clock
at the first integrator's input is 1.9e-8 V² at tt, against 1.6e-8 V² with 4kT/C and the in-band figure of
open-loop `ota1` alone.

Step errors of the `int1` deck without mismatch, referred to the model's finite-gain step, and the fit:

| Corner | -0.5 FS | -0.25 FS | +0.25 FS | +0.5 FS | e (`int1_step_error`) | g (`int1_leak_error`) | even-order term, left out |
|---|---|---|---|---|---|---|---|
| tt | -0.100 % | -0.047 % | -0.094 % | -0.050 % | -0.050 % | 4.8e-4 | 4.8e-5 |
| ss_cold | -1.546 % | -1.990 % | -2.061 % | -1.426 % | -1.641 % | 8.0e-4 | 8.0e-4 |
| ss_hot | -0.991 % | -0.801 % | -0.912 % | -0.785 % | -0.810 % | 1.36e-3 | 1.43e-3 |
| ff_hot | -0.056 % | -0.059 % | -0.065 % | -0.065 % | -0.060 % | 2.6e-5 | -2.3e-4 |

The steps from rest (+0.5 and -0.25 FS) and those from x1 = +0.4 and -0.3 V (-0.5 and +0.25 FS) differ by the
leak error, not by the input level. Under mismatch the zero step reads an offset of +2.3 to +2.5 mV a clock on
x1 in sample 1 and -1.9 to -2.1 mV in sample 2 at every corner.

The same bench on the rescaled front end of the working tree at 08:18 UTC (0.5 pF DAC units, Ci1 of 4 pF a side,
`ota1` and `ota2` at lower current, bottom plates on the MIM units), unchanged by 08:45, gave the figures
below (`build/run/model/fe`). These cells were not committed when the runs were made.

| Corner | `sndr_db`, samples 1 and 2 | without mismatch, seeds 1, 2, 3 (`sndr_mean_db`) | `harmonics_dbfs`, worst | `int1_noise_fold_v2` | `int1_noise_band_v2` |
|---|---|---|---|---|---|
| tt | 86.26, 84.12 dB | 86.81, 86.34, 86.26 (86.47) dB | -94.6 dBFS | 6.84e-9 V² | 3.8e-11 V² |
| ss_cold | 87.31, 84.76 dB | 88.05, 87.24, 87.63 (87.64) dB | -94.4 dBFS | 4.04e-9 V² | 3.4e-11 V² |
| ss_hot | 86.03, 84.37 dB | 86.38, 86.06, 86.10 (86.18) dB | -94.9 dBFS | 7.40e-9 V² | 4.6e-11 V² |
| ff_hot | 85.37, 83.32 dB | 85.88, 85.10, 85.65 (85.54) dB | -93.4 dBFS | 9.21e-9 V² | 4.0e-11 V² |

| Corner | -0.5 FS | -0.25 FS | +0.25 FS | +0.5 FS | e | g | even-order term, left out |
|---|---|---|---|---|---|---|---|
| tt | -0.057 % | -0.063 % | -0.047 % | -0.078 % | -0.072 % | -1.7e-4 | -7.1e-5 |
| ss_cold | -0.631 % | -0.931 % | -0.961 % | -0.576 % | -0.710 % | 3.5e-4 | 3.9e-4 |
| ss_hot | -0.238 % | -0.257 % | -0.246 % | -0.239 % | -0.248 % | -8.8e-5 | 1.5e-4 |
| ff_hot | -0.159 % | -0.108 % | -0.155 % | -0.112 % | -0.111 % | 4.7e-4 | 1.3e-5 |

## DAC unit mismatch

`scripts/dac_sweep.py` runs the model over 200 draws of the four DAC units from the kit's MIM mismatch at
0.5 and 1.0 pF a unit, with Ci1 scaled to keep the charge ratio and kT/C following the units, at inputs of
-20, -12, -6 and -2 dBFS, and writes `doc/dac/README.md` and its plot. From the block parameters of the
run at tt without mismatch on the committed cells (`build/run/model/head_tt`), the sum of the in-band
harmonics at the worst amplitude of each draw lay at -81.9 dBFS at mean + 3 sigma with 0.5 pF units (worst
of 200 draws -80.6 dBFS) and at -84.5 dBFS with 1.0 pF (worst -82.8 dBFS). The worst amplitude was -2 dBFS
in both, and the loop without unit mismatch made -93.9 to -95.2 dBFS. The sweep took 4,280 s of CPU, about
12 minutes on six cores.

## What the model leaves out

The integrators never clip, so SNDR above about -3 dBFS reads high. Slewing, signal-dependent charge
injection, reference noise and the comparators' own decision noise and metastability are not modelled. The
residual offsets are a bound, not the offsets that `cal` leaves at the same sample. The noise of the holding
phase and of `ota2` is left out, and the folded noise is the white noise of a time-invariant network, not a
periodic noise analysis.

## Failures in the current model

### Folded noise of φ2

The model first took only the in-band `.noise` integral of open-loop `ota1` besides 4kT/C for both phases.
The white floor of `ota1` (about 5 nV/√Hz) sampled over the closed-loop bandwidth of φ2 folds into the band,
and the `noise` deck gave 5.4e-9 V² a clock across the units at tt with 1 pF units, against 2.1e-9 V² for the
kT/C of φ2 that the model carried. The model now takes the `noise` deck as above. Across the top plates alone
the same deck gave 8.5e-9 V², because at high frequencies the bottom plates follow the top plates through the
reference switches, and the charge that φ2 leaves on a unit is set by the voltage across it. The in-band part
of the deck (1.18e-10 V² at tt) agrees with the open-loop figure `ota1_noise_v2` within 0.2 %.

### Finite gain counted twice in the step error

The step error was one constant from one `int1` step against the ideal step, and the model applied it on top
of its own finite-gain integrator, so the finite-gain loss (about -0.22 % at tt) was counted twice. The steps
are now referred to the model's own finite-gain step. At tt the four steps then read between -0.05 and -0.10
%, and the fit gives e = -0.050 % and g = +4.8e-4: the model's leak of r x1/A1 (7.7e-4 of x1 a clock at +0.4
V) is about 60 % more than the transistors show in φ2. Without g the steps from x1 = +0.4 and -0.3 V read
-0.10 % and -0.09 % and those from rest -0.05 %, which a fit on the input level alone took for an even-order
input error of 6e-4 and a second harmonic near -82 dBFS. The residuals of the three-term fit are below 12 µV
on steps of 0.3 to 0.4 V, and the step errors moved by less than 2e-5 between `reltol` of 2e-4 and 5e-5.

### Even-order error of the input not resolved

The fit's third term read 4.8e-5 at tt and 8.0e-4 at ss_cold without mismatch, and 2.8e-4 and 1.8e-4 in tt
samples 1 and 2 and 4.4e-3 in ss_cold sample 1. Applied as an error of the input alone, it made a second
harmonic of -89 dBFS at tt and -65 dBFS at ss_cold in the model and took the SNDR to 81.3 and 59.0 dB
(`build/run/model/head_mc`). Without mismatch, most of it is the tracking shortfall of the input switches
after a full-scale change in one φ1, which depends on the input level at the slow corners. The loop sees
that shortfall only as a share of u less the previous DAC level, which is small in conversion, so it makes no
static error of the input. Under mismatch the four steps share a residual of 10 to 20 µV that
the zero step's offset does not hold, and the fit puts it into that term, whose regressor has one sign at
every level. ngspice draws mismatch in the order of the instances, so the units of the `int1` deck are other
draws than those of the `caps` deck whose levels the prediction uses, and at 0.03 % a unit a level's charge
differs by tens of µV between them. The model therefore leaves the term out and the bench prints it, and the
DC bow of the transistors at ss_hot (-0.5006 and +0.5012) is not in the model. Reaching it needs the `int1`
deck to measure its own units, or steps of both signs at every DAC level.

### Offset taken as a gain error

Under mismatch one step also carried the first integrator's offset (+0.29 % in tt sample 1 against -0.27 %
without mismatch), which the model took as a gain error. The zero step of the deck now gives the offset on x1
a clock (`int1_offset_v`, -0.9 µV at tt without mismatch), which is taken out of every step and added to x1
in the model.

### Tracking error on the input alone

A model that scaled the input alone by the deck's tracking error (-0.07 % at tt, -2.5 % at ss_cold) moved the
DC means by as much: at ss_hot it read -0.4948 for -0.5 FS where the transistors read -0.5006. A stable loop
returns the charge that its DAC balances, and the tracking error that the deck reads is the shortfall after
a change from a reference to the input in one φ1, which the loop sees as a share of u - v. It is part of the
whole-charge error e, and only the error that grows with the input level is applied to the input alone.

### SNDR estimator and a tone between bins

The 4-term Blackman-Harris window leaks -84.6 dBc outside its 4-bin lobe for a tone midway between bins, so
such a tone read 6.5 dB low at a true SNDR of 90 dB and 15.5 dB low at 100 dB. `scripts/sndr.py` now uses the
7-term Blackman-Harris window with a lobe of 7 bins, which leaks less than -160 dBc there, and
`tests/test_sndr.py` holds a stream at bin 23.5 with 100 dB in the band. On the model's own stream, with an
exact count of cycles, the two windows agreed within 0.12 dB.

## Agreement with the transistors

The sinc2 means of model and transistors are compared at the four DC inputs of `mod`, which says little,
because a stable loop returns its DC input whatever its parameters. The rms of x1 and of q over the 256-clock
window at +0.35 FS are compared as well, the model's over eight noise seeds, because one 256-clock window
alone spread from 74.6 to 88.7 mV in x1 over eight seeds at tt. The rows `model_x1_rms` and `model_q_rms` hold
both within 20 %.

The `mod` bench itself was not run after these changes. Its model stage was run outside `signoff` on the
parameters of the runs above without mismatch (`build/run/model/mod_model_stage.tcl`, the procedure of
`benches/mod.tcl`), and compared with the transistor figures of the CI run of commit f31f1b7, whose cells are
the same.

| Corner | model x1 rms (mV) | transistors (mV) | error | model q rms (mV) | transistors (mV) | error | worst mean error (% FS) |
|---|---|---|---|---|---|---|---|
| tt | 79.69 | 69.9 | +14.0 % | 38.00 | 41.5 | -8.4 % | 0.063 |
| ss_cold | 77.39 | 75.4 | +2.6 % | 37.50 | 44.1 | -15.0 % | |
| ss_hot | 77.44 | 76.9 | +0.7 % | 37.75 | 37.3 | +1.2 % | 0.123 |
| ff_hot | 78.68 | 71.3 | +10.3 % | 37.74 | 40.1 | -5.9 % | |

The model's means were -0.50003 to -0.49997 at -0.5 FS, -0.00003 at 0, 0.34998 at +0.35 FS and 0.49997 to
0.50003 at +0.5 FS at every corner. The mean errors are given where the README lists the transistors' means.
The x1 rms error at tt rose from +11.3 % to +14.0 % with the added noise, and the q rms at ss_cold stays the
closest to its bound. A `mod` run at tt on the rescaled front end, which took the block decks and model as
they are here (`build/run/frontend/mod_tt`), gave 0.085 % FS against the
transistors' means, +4.0 % in x1 rms and -4.2 % in q rms.

## Block decks run by hand

`signoff` runs ngspice with `set ngbehavior=hsa` for the kit, also for the decks that a command bench starts
itself. The same block decks run by hand without it gave an `ota1` gain of 57.8 dB at tt where the bench reads
56.8 dB, and other step and noise figures. A deck is rerun by hand only with a `.spiceinit` that holds the same
line, in the working folder or in HOME.
