CRESMO modulator
================

CRESMO is a second-order, 5-level switched-capacitor delta-sigma modulator for the narrowband baseband of a
radio receiver. It is clocked at 40 MHz and converts a 200 kHz band at an oversampling ratio of 100. The
input is fed forward to a passive switched-capacitor adder in front of the quantizer, so the signal transfer
function is unity and the two integrators carry only shaped quantization error. The quantizer is four
StrongARM comparators on a resistor ladder. Each comparator carries a 5-bit MOS-capacitor trim on its latch
nodes, and the calibration logic ``cal_ctrl`` sets the four trim codes by a successive-approximation search
after every reset. The IP is built on the SKY130 1.8 V devices.

Block diagram
-------------

.. code-block:: text

                +--------------------------- u ----------------------------+
                |                                                           v
   inp/inn -----+--> [integrator1] --x1--> [integrator2] --x2--> [adder 1:4:4] --q--> [quantizer] --> d[3:0]
                      ota1, 4 dac_unit      ota2                                     4 comparators,     |
                           ^                                                         ladder             |
                           +------------------- DAC level v <------------------------------------------+
                                                                               trim0..3, cal ^   |
   clk ----> [clkgen] --> p1 p1d p2 p2d lat                                        [cal_ctrl] <--+
   ibias --> [bias]

With ``u`` the input, ``v`` the DAC level and ``q`` the quantizer input, in units of full scale (0.8 V
differential), the loop is

.. code-block:: text

   x1[n+1] = x1[n] + (u[n] - v[n]) / 2
   x2[n+1] = x2[n] + x1[n] / 2
   q[n]    = u[n] + 4 x1[n] + 4 x2[n]
   v[n]    = Q5(q[n])     levels -1, -1/2, 0, +1/2, +1, thresholds +-1/4, +-3/4

which gives a noise transfer function of (1 - z^-1)^2 and a signal transfer function of 1.

Pins
----

``cresmo_core`` (``spice/cresmo_core.spice``) is the analog macro. ``cal_ctrl`` (``rtl/cal_ctrl.sv``) is the
calibration logic, placed beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``inp``, ``inn``
     - input
     - analog input, common mode 0.9 V, full scale 0.8 V differential (+-0.4 V a side)
   * - ``vrefp``, ``vrefn``, ``vcm``
     - input
     - references 1.3 V, 0.5 V and 0.9 V, decoupled inside the macro (five 50 x 50 um MIM units between
       ``vrefp`` and ``vrefn``, three on ``vcm``)
   * - ``ibias``
     - input
     - 20 uA bias current into the macro
   * - ``clk``
     - input
     - 40 MHz, 50 % duty cycle; the comparators latch on its falling edge
   * - ``cal``
     - input
     - from ``cal_ctrl``: integrators in reset, adder node and ladder inputs at ``vcm``, half-step elements on
   * - ``trim0[4:0]`` to ``trim3[4:0]``
     - input
     - trim codes from ``cal_ctrl``, offset binary, mid-scale 10000
   * - ``d[3:0]``
     - output
     - latched thermometer code; the output level is (count of ones - 2) / 2 of full scale

.. list-table:: ``cal_ctrl``
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Description
   * - ``clk``
     - input
     - the modulator clock; decisions are sampled on its rising edge
   * - ``rst_n``
     - input
     - asserted low asynchronously, release synchronised by two flip-flops
   * - ``dec[3:0]``
     - input
     - the comparator decisions ``d[3:0]``
   * - ``cal``
     - output
     - high from the third clock after release until the search ends
   * - ``done``
     - output
     - rises with the fall of ``cal``, 42 clocks after release, and stays high until the next reset
   * - ``trim0`` to ``trim3``
     - output
     - 5-bit trim codes, readable, frozen after ``done``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``vdd``
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 40
     -
     - MHz
   * - Clock edges (10 to 90 %), source impedance
     -
     - 0.1, 50
     -
     - ns, ohm
   * - ``vrefp``, ``vrefn``, ``vcm``, each through
     -
     - 1.3, 0.5, 0.9
     - 20 ohm
     - V
   * - Bias current ``ibias``
     -
     - 20
     -
     - uA
   * - Input source impedance, each side
     -
     - 200
     -
     - ohm

The figures below were taken at these conditions, at the four corners tt (27 C, 1.8 V), ss_cold (-40 C,
1.62 V, resistors and capacitors high), ss_hot (85 C, 1.62 V, high) and ff_hot (85 C, 1.98 V, low).

Electrical characteristics
--------------------------

Each figure names the run that made it and whether it comes from the model, from schematics or from the
extracted layout of the quantizer (comparator and ladder drawn, every other block a schematic). Min and max are
the worst over the four corners, and over ten mismatch samples where the row is sampled. Typ is the value at
tt, or for a sampled row the median of its ten samples at tt.

.. include:: datasheet_table.rst

The table is generated by ``scripts/datasheet_table.py`` from the values of ``.ci/run`` of commit f31f1b7 on 2026-12-21. The calibration logic
passed its testbench with no failure in 183 checks and its reset test with no unknown output, and the stock
flow routed it with no violation (rows ``logic_bench``, ``logic_reset`` and ``flow_route`` of the same run).

The model of the loop (``model/cresmo_model.sv``) holds the two integrators with the open-loop gain of
``ota1`` and ``ota2`` at rest and at +-0.2 V a side, the first integrator's step error and input tracking
error from one ``int1`` step, each DAC unit, the integrator capacitors and the adder's three gains as
simulated at the corner and mismatch sample of the run, the ladder's tap ratios, kT/C noise of the first and
second integrator and of the adder, and ``ota1`` noise. Its figures carry these limits:

- the comparators' residual offsets are drawn within +-2.0 mV, the bound that the ``residual_offset`` row
  holds, and are not measured in the same run;
- ``ota1`` noise is an estimate: its input-referred noise from ``.noise``, integrated from 600 Hz to 200 kHz,
  is added as white noise of the same in-band power at the first integrator's input (ngspice has no periodic
  noise analysis);
- the integrators do not clip, so the model's SNDR above about -3 dBFS, where the loop overloads on
  transistors, is optimistic;
- reference noise, slewing, the switches' signal-dependent charge injection and the comparators' decision
  noise are left out.

Plots
-----

.. figure:: plots/model_spectrum.png

   Output spectrum at -6 dBFS, 50.7 kHz, 65,536 clocks, model at tt without mismatch (``make model CORNER=tt AMP=-6`` on 2026-12-21, SNDR 86.5 dB).

.. figure:: plots/sndr_amplitude.png

   SNDR in 200 kHz against input amplitude, model at tt without mismatch, from the parameters of the same
   run (``scripts/model_amplitude.tcl``). The model does not clip, so the curve stops at -3 dBFS.

.. figure:: plots/trim_transfer.png

   Flip point of one comparator against its trim code at tt, extracted comparator, no mismatch
   (``make plots``, ``benches/trim_transfer.sp``; the table is ``plots/trim_transfer.txt``).

.. figure:: plots/residual_offset.png

   Residual offsets of every comparator after trim, ten mismatch samples at each corner, extracted
   comparator and ladder (``cal`` bench of ``.ci/run`` of commit f31f1b7 on 2026-12-21).

.. figure:: plots/int1_step.png

   First integrator's output around a full-scale DAC step at ss_hot, schematic (``make plots``, the ``int1``
   bench). The lower panel shows the error against the 0.2 % band.

.. figure:: quantizer_layout.png

   The drawn comparator and ladder (``layout/``, Magic).

Calibration and start-up
------------------------

After the supply, references and bias are up, ``rst_n`` is released. ``cal_ctrl`` raises ``cal`` on the third
rising clock edge and sets every code to 10000. While ``cal`` is high both integrators are held in reset, the
adder's output and the ladder inputs of every comparator sit at ``vcm``, and each comparator's half-step
element adds half a trim step of offset toward the reading that keeps a bit. After four clocks for the adder
to settle, the search decides bit 4 down to bit 0 on all four comparators together, each bit by the majority
of seven decisions. On the 42nd clock after release ``cal`` falls, ``done`` rises, the codes freeze and the
half-step elements are removed, so each comparator keeps the code nearest to zero offset. The integrators
start from reset, and the loop reaches its steady state within 32 clocks.

The trim covers -39.8 to +38.3 mV at tt in steps of 2.5 mV (``benches/trim_transfer.sp`` by ``make plots``,
no mismatch). The smallest range over the corners, 29.0 mV at ss_cold, is in the table (``trim`` bench). A comparator whose offset lies beyond the range ends at 00000
or 11111 and keeps the rest of its offset. The codes are readable at the ``trim`` pins and stay fixed until the
next reset, so a second calibration needs ``rst_n`` asserted again. The trim is measured with the comparator
inputs at the common mode of calibration, and the common mode at the comparator inputs in conversion moves
from clock to clock by up to about 10 mV (``mod`` bench), which the residual offset figures include by
reading the offset 10 mV above that common mode. In the running loop each comparator's threshold also moves with its
ladder tap (R18), which the residual offset row does not include.
