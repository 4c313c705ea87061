# Model notes

The model (`model/cresmo_model.sv`) is one SystemVerilog module of real numbers that Icarus runs for a given
count of clocks. Each clock it forms the adder output, takes the four decisions, and updates both
integrators, all in volts differential. It reads its parameters from a file in the run's own folder, written
by `cresmo::write_parameters` from the block runs of `cresmo::block_parameters` (`doc/notes/blocks.md`), and
writes one row a clock (`level x1 x2 q u`). The `model` bench runs it for 512 + 65,536 clocks at -6 dBFS and
50.7 kHz (83 cycles in 65,536 clocks) and gives the stream after the first 512 to `scripts/sndr.py`. The
`mod` bench runs it for 32 + 256 clocks at each of its DC inputs.

## Equations

| Quantity | Model | From |
|---|---|---|
| adder output | q = a_u u + a_1 x1 + a_2 x2 + adder noise | adder gains of the `adder` deck |
| thresholds | -/+ tap_outer (vrefp - vrefn) and -/+ tap_inner (vrefp - vrefn), comparators d0 to d3 | ladder taps of the `caps` deck |
| decisions | d_k = q + offset_k > threshold_k | offsets drawn within +-2.0 mV |
| DAC level | v = sum of +-C_k over the sum of C_k | four `dac_unit` instances of the `caps` deck |
| x1 | integrator with charge ratio sum(C_k)/Ci1, gain A1(x1), input u (1 + tracking error) - (vrefp - vrefn) v, scaled by 1 + settling error | `caps`, `ota`, `int1` decks |
| x2 | integrator with charge ratio Cs2/Ci2, gain A2(x2), input x1 | `caps`, `ota` decks |

A finite-gain integrator is `x <- x (1 - r/A) + r in / (1 + (1 + r)/A)` with charge ratio r. The gain falls
with swing as `1/A = 1/A0 + (1/As - 1/A0) (x / 0.4 V)^2`, where A0 and As are the open-loop gains at rest and at
+-0.2 V a side. The settling error is the `int1` step's error less half its tracking error, because that step
(+1/2 FS in, level -1/2) holds half its input in its step.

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
takes as part of the settling error.

## Agreement with the transistors

The sinc2 means of model and transistors agree within 0.1 % FS at tt, which says little, because a stable
loop returns its DC input whatever its parameters. The rms of x1 and of q over the 256-clock window at
+0.35 FS are compared as well. In a rerun of the model stage of `benches/mod.tcl` on the tables of `signoff
sim signoff/cresmo.toml mod --corner tt`, before the settling error was corrected for tracking, the model's x1
rms was 10.8 % above the transistors' (77.5 against 69.9 mV) and its q rms 10.1 % below (37.3 against
41.5 mV). Most of the q difference is its mean: 27.4 mV in the model and 34.0 mV on transistors, so the
transistor loop sits about 6 mV further from the inner threshold. That matches a shift of the effective
thresholds in conversion, where the comparator common mode lies about 9 mV below `vcm` (R7), and the model
does not hold it. Over eight noise seeds the model's x1 rms alone spread from 74.6 to 88.7 mV, so a 256-clock
window cannot resolve much better than 10 %. The rows `model_x1_rms` and `model_q_rms` hold both within 20 %.
