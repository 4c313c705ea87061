Design review
=============

The plan was reviewed before design by three reviewers who had only the specification, the plan and the
locked limits. Each finding below was shown with a failing case, and the plan was fixed before any block was
drawn. A second reading of the plan added R1 to R3. The last column names the bench or run that now covers
the finding, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A sign-only search stops on the last code before the flip and leaves up to a whole trim step. With a
       2.5 mV step at ff_hot, +2.4 mV stays untrimmed, so about one comparator in five misses 2 mV.
     - serious
     - Each comparator has a half-step element, switched by ``cal``, that biases the search toward keeping a
       bit by half a step. It is removed when ``cal`` falls, so the residual is within half a step.
     - ``cal`` bench, row ``residual_offset`` over ten samples at every corner. Its runs are cut at 4 minutes
       in CI and give no figure yet (``signoff/pending``); single samples run outside sign-off are in
       ``doc/notes/quant.md``.
   * - DR2
     - Standard transmission gates pass nothing between 0.91 and 1.20 V at ss_cold and 1.62 V, so an input
       of +0.5 FS samples 0.145 V low. A step taken at VCM would not show it.
     - serious
     - Every switch is an ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` pair, sized at ss_cold for 0.5 to 1.3 V.
     - ``int1`` bench at inputs of 0.5, 0.9, 1.1 and 1.3 V per side, printing the tracking error; ``mod``
       at ss_cold at -0.5 and +0.5 FS.
   * - DR3
     - CI time did not close: one 930-clock ``mod`` run per corner takes 21 minutes of CPU, and faults that
       rerun sampled rows double the total.
     - serious
     - Each DC input is its own ``mod`` run, started in parallel. The residual offset comes from a short sweep
       after calibration. The fault aims at the short ``int1_settling`` row.
     - ``.ci/run`` prints the time of the whole check and of each bench; the README's verification table is
       made from that run. The residual offset runs do not fit yet (see the README), and stand in
       ``signoff/pending``.
   * - DR4
     - At 60 degrees of margin the step rings, and 0.2 % takes about 8 time constants, over 10 ns at
       gm = 4.5 mS.
     - serious
     - ``ota1`` is designed for 70 degrees or more in both phases, with gm of at least 5.5 mS at ss_hot.
     - ``int1_settling`` at every corner; ``ota1`` margin rows, worst of both networks.
   * - DR5
     - Input pairs of 1.5 um\ :sup:`2` give sigma of 5.5 to 6.7 mV, so a few percent of CI runs hold a
       comparator beyond the trim range.
     - serious
     - Every input device of both pairs has W.L of at least 3 um\ :sup:`2`.
     - ``cal`` prints each comparator's offset before trim; the 200-seed sweep is not built yet.
   * - DR6
     - The offset-binary code spans -16 to +15 steps, so a 1.6 mV step reaches only +24 mV.
     - minor
     - The trim step is at least 1.67 mV at the weakest corner and at most 4 mV at the strongest.
     - ``trim`` bench, row ``trim_range`` (both shifts at least 25 mV, step printed) at every corner;
       ``make cal`` prints the codes and the offsets before and after trim.
   * - DR7
     - In the holding phase the first OTA's feedback factor is 0.94 with a 1.6 pF load, so its crossover
       is three times higher, and 60 degrees in the integrating phase leaves about 29 in the holding one.
     - minor
     - The stability benches measure both networks, and each row takes the worse.
     - ``ota1`` and ``ota2`` benches.
   * - DR8
     - A standard NMOS pair at 0.9 V common mode leaves under 0.1 V for the tail at ss_cold.
     - minor
     - The input pair is ``nfet_01v8_lvt``.
     - ``int1_settling`` at ss_cold; the ``ota1`` bench prints the tail's saturation margin.
   * - DR9
     - A decision arriving after the DAC's phase connects a unit to the previous reference, and both
       reference switches conduct for a moment.
     - minor
     - The bottom-plate phase ``p2d`` rises after the latest decision, and local gates in each DAC unit keep
       the two reference switches of a side from conducting together.
     - ``int1`` drives its step through the DAC units with latch timing; ``mod`` power at tt.
   * - DR10
     - With ``cal`` high the adder node is clamped, so offsets before trim cannot be measured.
     - minor
     - ``cal_ctrl`` holds ``cal`` low and every code at mid-scale while reset is asserted, so the bench
       measures the untrimmed quantizer before it releases reset, in the same run and sample.
     - ``make cal`` prints offsets before and after trim.
   * - R1
     - All three DC inputs of the whole-circuit rows are DAC levels, so a modulator with dead integrators
       passes them as a 5-level flash converter.
     - serious
     - A fourth DC input of +0.35 FS, between DAC levels, is run at every corner and counts in the worst case.
     - ``mod`` bench, rows ``mod_typical`` and ``mod_corners``.
   * - R2
     - Nothing held the trim range, and a step of 1 mV (+-16 mV) passes every row.
     - serious
     - The shift from mid-scale to codes 0 and 31 is measured at every corner and held to at least
       25 mV each way, in a row of the project's own configuration.
     - ``trim`` bench, row ``trim_range`` of the project's configuration at every corner (no mismatch).
   * - R3
     - Residual offset and decision time are rows on the extracted quantizer, but the plan measures them
       on schematics, where layout wiring is missing from the latch nodes.
     - serious
     - A configuration of kind analog for the drawn quantizer, with ``cal`` on its extracted netlist.
     - Not built yet: the quantizer has no layout. It stands in ``signoff/pending``.
