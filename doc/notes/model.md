# Model notes

The model (`model/cresmo_model.sv`) is one SystemVerilog module of real numbers that Icarus runs for a given
count of clocks. Each clock it forms the adder output, takes the four decisions, and updates both
integrators, all in volts differential. It reads its parameters from a file in the run's own folder, written
by `cresmo::write_parameters` from the block runs of `cresmo::block_parameters` (`doc/notes/blocks.md`), and
writes one row a clock (`level x1 x2 q u`), where `level` is the output code and not the DAC's drawn level,
because the loop balances the drawn units and the code carries their mismatch. The `model` bench runs it for 512 + 65,536 clocks at -6 dBFS and
50.7 kHz (83 cycles in 65,536 clocks) and gives the stream after the first 512 to `scripts/sndr.py`. The
`mod` bench runs it for 32 + 256 clocks at each of its DC inputs.

## Equations

| Quantity | Model | From |
|---|---|---|
| adder output | q = a_u u + a_1 x1 + a_2 x2 + adder noise | adder gains of the `adder` deck |
| thresholds | -/+ tap_outer (vrefp - vrefn) and -/+ tap_inner (vrefp - vrefn), comparators d0 to d3 | ladder taps of the `caps` deck |
| decisions | d_k = q + offset_k > threshold_k | offsets drawn within +-2.0 mV |
| output | the thermometer code, (count of ones - 2)/2 | |
| DAC level | v = sum of +-C_k over the sum of C_k, fed back to x1 | four `dac_unit` instances of the `caps` deck |
| x1 | integrator with charge ratio sum(C_k)/Ci1, gain A1(x1), input u - (vrefp - vrefn) v, scaled by 1 + step error | `caps`, `ota`, `int1` decks |
| x2 | integrator with charge ratio Cs2/Ci2, gain A2(x2), input x1 | `caps`, `ota` decks |

A finite-gain integrator is `x <- x (1 - r/A) + r in / (1 + (1 + r)/A)` with charge ratio r. The gain falls
with swing as `1/A = 1/A0 + (1/As - 1/A0) (x / 0.4 V)^2`, where A0 and As are the open-loop gains at rest and at
+-0.2 V a side. The step error of the `int1` deck is taken against the source input, so it holds that step's
input tracking error as well, and the model scales the whole charge of the first integrator by it.

Noise is drawn each clock from a seeded generator: kT/C at the first integrator's input (4kT over the DAC's
capacitance a side, both sides and both phases) plus `ota1` noise, the second integrator's kT/C (4kT/Cs2) at
its input, and the adder's (2kT over its capacitance a side) at q. The `ota1` noise is its input-referred noise
from `.noise`, integrated over 600 Hz to 200 kHz and spread as white noise over the whole Nyquist band, an
estimate, because ngspice has no periodic noise analysis.

## What the model leaves out

The integrators never clip, so SNDR above about -3 dBFS reads high. Slewing, signal-dependent charge
injection, reference noise and the comparators' own decision noise and metastability are not modelled. The
residual offsets are a bound, not the offsets that `cal` leaves at the same sample. Under mismatch the `int1`
step also carries the first integrator's offset (about 2.4 mV on x1 in one sample at tt), which the model
takes as part of the step error.

## Tracking error on the input alone

The first version of the model also scaled the input alone by the `int1` deck's tracking error (-0.07 % at
tt, -2.5 % at ss_cold). That moved the model's DC means by as much: at ss_hot the model read -0.4948 for an
input of -0.5 FS, where the transistors read -0.5006, so `model_error_pct` was 0.64 %. A stable loop returns
the charge that its DAC balances, and the transistors' means show no input-only gain error beyond 0.12 % FS
at any corner. The tracking error that the deck reads is the shortfall after a change from the reference to
the input in one phi1, which the step error already holds, so the model now applies the step error to the
whole charge and leaves the tracking error out. `model_error_pct` at ss_hot fell to 0.12 %.

## Agreement with the transistors

The sinc2 means of model and transistors agree within 0.13 % FS, which says little, because a stable loop
returns its DC input whatever its parameters. The rms of x1 and of q over the 256-clock window at +0.35 FS are
compared as well, the model's over eight noise seeds, because one 256-clock window alone spread from 74.6 to
88.7 mV in x1 over eight seeds at tt (with parameters from block decks run by hand, see below). The figures below are from the `mod` bench of `.ci/run` of commit
f31f1b7.

| Corner | model_error_pct | model_x1_rms_error_pct | model_q_rms_error_pct | x1 rms, transistors (mV) | q rms, transistors (mV) |
|---|---|---|---|---|---|
| tt | 0.067 | +11.3 | -9.7 | 69.9 | 41.5 |
| ss_cold | 0.049 | +1.2 | -15.5 | 75.4 | 44.1 |
| ss_hot | 0.122 | +1.0 | +2.4 | 76.9 | 37.3 |
| ff_hot | 0.110 | +8.9 | -6.4 | 71.3 | 40.1 |

At tt most of the q difference is its mean, 27.4 mV in the model and 34.0 mV on transistors, so the
transistor loop sits about 6 mV further above the inner threshold. Without noise and offsets, a model whose
thresholds were all 6 mV wider read a q mean of 33.2 mV and a q rms of 42.5 mV, close to the transistors,
but still an x1 rms 15 % above theirs, so the wider thresholds explain q and not x1. The common mode at the
comparator inputs lies about 9 mV below `vcm` in conversion at tt (R7), which the model does not hold. The
cause of the x1 difference has not been traced. These two model experiments took their parameters from the
block decks run by hand outside `signoff`. The rows `model_x1_rms` and `model_q_rms` hold both within
20 %, which the q rms meets with the least margin at ss_cold.

## Block decks run by hand

`signoff` runs ngspice with `set ngbehavior=hsa` for the kit, also for the decks that a command bench starts
itself. The same block decks run by hand without it gave an `ota1` gain of 57.8 dB at tt where the bench reads
56.8 dB, and other step and noise figures. A deck is rerun by hand only with a `.spiceinit` that holds the same
line (in the working folder or in HOME); with it, the model stage of `benches/mod.tcl` rerun on the tables of
the CI run gave the CI run's figures to the last digit.
