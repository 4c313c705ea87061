Design review
=============

The plan was reviewed before design by three reviewers who had only the specification, the plan and the
locked limits. Each finding below was shown with a failing case, and the plan was fixed before any block was
drawn. A second reading of the plan added R1 to R3, and a reading of the netlists of the first landed design,
with probes at the four corners on the schematic, added R4 to R11. W1 to W5 were found in the plan of the
work that followed, before it started. A reading of the netlists of the signed-off design, with probes and
scratch decks at the four corners, schematic and extracted, added R12 to R20, and a reading as a new user
added R21 to R25. The last column names the bench or run
that now covers the finding, or says plainly that nothing covers it yet.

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
     - ``cal`` bench, row ``residual_offset`` over ten samples at every corner, on the extracted comparator.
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
       made from that run.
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
     - ``make cal`` prints each comparator's offset before trim; ``make mc`` records the count outside
       +-25 mV (``doc/mc/``), so far at fewer seeds than 200.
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
     - ``signoff/quantizer.toml`` (DRC, LVS, decision time and tap ratio of the drawn cells); ``cal``,
       ``trim`` and ``mod`` simulate the extracted comparator and ladder.
   * - R4
     - At +-0.2 V per side the p cascode of ``ota1`` left saturation at ss_hot, its gain fell from 439 to 85,
       and the step landed 2 to 3 % short, which ``int1_settling`` could not see.
     - serious
     - Wider sources, ``vbpc`` from a triode copy of the sources, sinks sized to their sources, and gain
       printed at rest and at swing. The margin that the faster ``ota1`` of R5 lost again is R14.
     - ``ota1`` prints ``gain_db`` and ``gain_swing_db``; R14.
   * - R5
     - The non-overlap chain took 1.7 to 2.5 ns, so the window from ``p2d`` rising to ``p2`` falling was
       10.0 ns at ss_hot and ``int1_settling`` had 0.05 ns left.
     - serious
     - ``p1d`` falls two inverters after ``p1`` and ``p2d`` has its own predriver, so the window is 11.3 to
       11.7 ns. Settling margin itself is R12 and R13.
     - ``int1`` prints ``settle_ns`` and ``window_ns`` at every corner.
   * - R6
     - Half the trim step was 1.68 mV at ff_hot and the flip point was read as the midpoint of a 0.4 mV
       step, so the worst of 40 comparators could pass 2 mV.
     - serious
     - A ``pfet_01v8_lvt`` step flattener on each integration node, trim units sized on the drawn cell, and
       the residual read as the far end of a 0.2 mV flip bracket. The remaining margin is R17.
     - ``trim`` and ``cal`` at every corner, extracted; R17.
   * - R7
     - The comparators were trimmed at 0.900 V and used at 0.935 to 0.963 V, from unbalanced mirrors in
       ``ota2`` and the adder's top-plate reset kick.
     - serious
     - Sinks sized to their sources under common-mode control, and the adder resets its top plates on
       ``p2d`` in calibration too. The mean common modes agree within 6.1 mV at every corner. Single clocks
       still wander by about 10 mV, which is not traced. Its effect on the thresholds is R18.
     - ``mod`` prints ``adder_cm_mv`` and ``adder_cm_cal_mv``; ``cal`` prints ``input_cm_mv``; R18.
   * - R8
     - The 1/1 um switches on the ladder-side gates were 25 kohm at ss_cold, 10 ns with the 400 fF hold
       capacitors, and calibration and use reach the gates through different switches.
     - minor
     - Both switch pairs are 4/8 um, 1.2 ns with the hold capacitor at ss_cold.
     - ``cal`` at every corner, residual after trim.
   * - R9
     - The 2/4 um switches of ``integrator2`` were 6.2 kohm at ss_cold, and about 3 % of the charge was left
       each phase.
     - minor
     - The switches are 6/12 um, 1.2 to 1.9 kohm, 0.96 ns with Cs2, so a phase settles to 0.2 % in 6 ns.
     - Switch resistance from a scratch operating-point deck, ``doc/notes/amps.md``; ``mod`` at every
       corner.
   * - R10
     - The ladder's taps sat 2.0 to 4.1 % off the adder scaling, because the comparators load the adder with
       116 to 118 fF instead of 100.
     - minor
     - The string has 78 units, taps at +-1/78 and +-3/78.
     - ``taps`` bench, row ``tap_ratio`` of ``signoff/quantizer.toml`` (extracted); ``make cal`` prints the
       adder scaling (``adder_scale``).
   * - R11
     - The clock generator's inner nodes had no wire load, its phase lines 20 fF. The comparator's NOR latch
       has no reset and sits metastable at a DC operating point.
     - minor
     - Every routed net of ``clkgen`` has a wire estimate (phase lines 75 fF, ``lat`` 30 fF), the adder's
       new nets too, and the drawn comparator and ladder are simulated from their extraction. The latch
       keeps no reset: every bench starts from a supply ramp, and the first latch clock sets it four clocks
       before ``cal_ctrl`` reads a decision. No bench runs an operating point of the quantizer.
     - ``int1`` and ``mod`` with the clock generator; extracted cells in ``cal``, ``trim`` and ``mod``.
   * - W1
     - A sinc2 mean of a stable loop equals its DC input whatever its gains, settling or offsets (OTA gains of
       10, coefficients 3 % low or thresholds moved 0.05 FS read within 0.002 % FS at +0.35 FS), so
       ``model_agreement`` cannot catch a wrong model.
     - serious
     - The same ``mod`` runs also compare what the parameters move: the rms of x1 and of the adder output over
       the window at +0.35 FS, model against transistors.
     - ``mod``: project rows ``model_x1_rms`` and ``model_q_rms`` (within 20 %) at every corner.
   * - W2
     - The model cannot run ``cal`` within its budget, and residuals drawn within half a trim step are
       optimistic (1.72 mV measured against a half step of 1.30 mV at tt).
     - serious
     - The model draws the four residual offsets within +-2.0 mV from the sample's seed, the bound that
       ``residual_offset`` holds, and says that they are a bound.
     - ``model`` bench; its time a run is in the README's verification table.
   * - W3
     - ``cal`` measured the residual with every input at VCM, while conversion sits up to 10 mV away, and the
       trim's strength follows the input pairs' overdrive. The flip point was read to +-0.2 mV.
     - serious
     - The sweep after trim and the decision pairs run 10 mV off the trimmed common mode, and the end of the
       flip bracket farther from zero is reported.
     - ``cal`` at every corner and sample (``input_cm_mv`` printed).
   * - W4
     - A ``layout`` key puts the extracted cells into ``mod`` and ``trim`` too, and ``make layout`` reruns
       ``make cal``, so the check would reach 81 to 85 minutes before extraction.
     - serious
     - Budgets are set on extracted netlists, CI's build only draws and extracts, and the check is held to 80
       minutes before the model and 100 after it.
     - ``.ci/run`` timing, the README's verification table.
   * - W5
     - A layout fault whose build is ``make layout`` fails in the build, LVS drops shorted dummies, and a kind
       analog configuration refuses one without tt and two extremes.
     - serious
     - The layout fault builds with ``make layout-draw`` and must fail ``lvs`` on a missing via, the quantizer
       configuration carries the four locked corners, and the crossed corners run from ``make crossed``.
     - the layout ``[[fault]]`` of ``signoff/quantizer.toml``; ``doc/notes/corners.md``.
   * - R12
     - No MIM unit carried its bottom plate: the kit's ``cap_mim_m3_1`` is a bare capacitor, so Ci1's eight
       units hid about 80 fF on each side of x1, and the ``int1`` bench decoupled its references with an
       ideal 20 pF. With estimates of both, ``int1`` settled in 9.985 ns at ss_hot.
     - serious
     - Every MIM instance of the schematic cells and SPICE levels carries a capacitor to its bottom-plate
       node, 12.37 aF/um\ :sup:`2` of area and 41 aF/um of perimeter (5.5 fF for a 15.5 um unit, 196 fF on
       ``vrefn`` from the core's decoupling). The ``int1`` bench carries the core's own five reference and
       three ``vcm`` units.
     - ``int1`` at every corner (``int1_settling``).
   * - R13
     - Power and settling were locked together in ``ota1`` (2.39 mA of 7.34 mW at tt), behind DAC units of
       1 pF that the distortion bound does not need.
     - serious
     - DAC units of 15.5 x 15.5 um (0.49 pF) and Ci1 of eight such units a side, so k1 stays 1/2. ``ota1``
       takes its speed from a wider tail rather than its sources (0.82 mA sources, 1.2 mA tail), ``ota2``
       is scaled to 0.6, and the DAC and top-plate switches of phase 1 are halved. The unit size is shown
       by a model sweep of DAC unit draws (``doc/dac/``).
     - ``mod`` power at tt; ``model`` prints ``harmonics_dbfs`` at every corner and sample (project row
       ``harmonics``); ``make dac``.
   * - R14
     - At +-0.2 V per side the p cascode of ``ota1`` kept 0.0 mV from saturation at ss_hot, with 47.8 dB of
       gain at swing.
     - serious
     - ``ota1`` makes its own cascode bias from a 20 uA branch: a triode copy of its sources, a
       ``res_high_po`` resistor and a replica cascode. Both amplifier benches print the worst
       vds - vdsat over both output signs and name the device.
     - ``ota1`` and ``ota2`` at every corner, project rows ``ota1_saturation`` and ``ota2_saturation``
       (at least 50 mV).
   * - R15
     - 84 % of ``ota1``'s in-band noise at ss_hot was the flicker of its 0.5 um sinks, and the model left
       out the white noise of phase 2 that folds into the band.
     - moderate
     - Sinks of 1 um (in-band input noise at ss_hot from 1.37e-10 to 4.64e-11 V\ :sup:`2` in the model's
       ``ota`` deck). The model adds the folded noise from a closed-loop phase-2 ``.noise`` deck of the
       integrating network, and ``sndr_nominal`` is the mean of three noise seeds.
     - ``model`` at every corner and sample; ``sndr_nominal`` at tt.
   * - R16
     - The merged comparator netlist wrote ``m=N`` without ``mult=N``, so each merged trim bit was drawn
       with one unit's mismatch.
     - serious
     - The merge writes ``mult=N m=N``. Over 40 instances at tt the spread was 17.6 % for one unit and
       4.41 % for a merged 16-unit device (ratio 0.25).
     - ``tests/netlist.test`` (a small ngspice deck with the mismatch models).
   * - R17
     - Half the trim step at ff_hot was 1.43 to 1.46 mV, with about 0.3 mV of Gaussian error beside it.
     - serious
     - A larger step flattener (30/0.5 um) takes the ff_hot to ss_cold step ratio from 1.47 to 1.39 and half
       a step at ff_hot to 1.20 mV. The sweep after trim steps 0.1 mV from 1.6 to 1.8 mV. A 5-bit code that
       reaches 25 mV at the weakest corner leaves at least 0.83 mV of half step, so the 1 mV stretch row
       stays missed.
     - ``trim`` (``trim_range``) and ``cal`` (``residual_offset``) at every corner.
   * - R18
     - Both input pairs of a comparator shared one tail, so +-63 mV on the ladder pair moved the flip point
       1.0 to 2.2 mV inside its tap and 16 mV of common-mode difference moved the outer thresholds by
       another 2.5 to 3 mV.
     - moderate
     - Each pair has its own tail, and a short bench drives the comparators directly at their taps, with
       the ladder connected, at ``vcm`` and 20 mV either side. The limit of 4 mV leaves the loop's
       headroom at -2 dBFS beside the 2 mV residual: an error e at a threshold can use up to 4e of the
       24 mV between -6 and -2 dBFS at the comparator, and 4 x (4 + 2) = 24 mV.
     - ``threshold`` bench at every corner, project row ``threshold_error``.
   * - R19
     - The sizing comments gave the plan's 3.9 mV offset sigma where the lvt pairs give about 6.3 mV, the
       step flattener's two capacitors sat 30 um apart, and ``bias.sch`` drew 1 um ``res_high_po``.
     - minor
     - Comments give the kit's Avt, the latch pair's share and the flattener's dependence on \|Vtp\|. The
       flattener's fingers are interleaved about the cell's axis, and the bias resistors are 1.41 um wide
       with the same values.
     - ``signoff/quantizer.toml`` (DRC, LVS); ``doc/quantizer_layout.png``.
   * - R20
     - The model's step error was one constant from one ``int1`` step, applied on top of the finite-gain loss
       it already held (-0.22 % counted twice at tt), and under mismatch it took up the integrator's offset.
     - minor
     - The model's ``int1`` deck steps at -0.5, -0.25, +0.25 and +0.5 FS from the references of each DAC
       level, with one zero step for the offset, and refers each step to the model's own finite-gain step.
       The fit applies a whole-charge error and a correction of the leak, whose finite-gain value is about
       60 % larger than the transistors show. The even-order input term is printed
       (``int1_input_slope``) but not applied: under mismatch the deck's DAC units are other draws than the
       ``caps`` deck's, which moves each step by about the size of the term, and applied it took the model
       to 59.0 dB at ss_cold sample 1.
     - ``model`` prints ``int1_step_error_*``, ``int1_leak_error`` and ``int1_input_slope``; the bow
       itself is not in the model.
   * - R21
     - Make targets started work before they checked their arguments: ``make mc SEEDS=0`` built everything
       and ran the model, ``make model AMP=abc`` ran the whole bench, ``VDD=nan`` passed the corner check,
       and ``make -n cal`` started the simulation through ``$(MAKE) all`` on its recipe line.
     - minor
     - Every argument is checked while make reads the Makefile, so a refused value stops it before any
       recipe. The corner check refuses NaN and reads the corners from the locked limits. The targets
       depend on ``all`` instead of calling make, and ``make help`` and ``make clean`` exist.
     - ``tests/make.test`` (``make -n`` with refused and accepted arguments), ``tests/corner.test``.
   * - R22
     - The benches' measurement scripts had no tests, so an off-by-one in ``cal_clocks`` would have passed
       CI.
     - moderate
     - Known-answer tests run ``cal_post.tcl``, ``trim_post.tcl`` and ``int1_post.tcl`` on synthetic
       tables: clock count, residuals, decision-time interpolation, trim codes, shifts, settling, window,
       step and tracking error, worsts in both orders, and missing, garbled and short input failing. The
       end of calibration, the DAC levels and the window power of ``mod.tcl`` are procedures of their own
       with tests. Run on the tables of a ``mod`` run at tt, they gave its means and power to the last
       printed digit.
     - ``tests/post.test``, ``tests/conversion.test``.
   * - R23
     - An unknown decision counted as a kept bit, so an all-unknown comparator ended at 11111 with no
       unknown output. The testbench took ``done`` at or before clock 42, never checked ``cal`` on the third
       edge, and had no reset in the settle clocks, on the ``done`` edge or as a glitch.
     - minor
     - Each bit is assigned from its vote, so an unknown reaches the code. The bench checks ``cal`` on edge 3
       and ``done`` on edge 42 exactly, and adds the three resets and an unknown decision.
     - ``logic`` bench (``logic_bench``); the ``unknown`` case fails on the previous RTL.
   * - R24
     - The SNDR estimator read a tone between bins low (6.5 dB at a true 90 dB, bin 83.5), because its
       window leaked -84.6 dBc there.
     - moderate
     - A seven-term Blackman-Harris window, whose leakage is below -160 dBc between bins. A tone at bin
       23.5 with a true 100 dB reads 100.38 dB.
     - ``tests/test_sndr.py`` (off-bin stream in ``tests/cases/``).
   * - R25
     - Documents contradicted each other or named no run: the sweep record and the README on what was rerun,
       the logic note and the README on the planted fault, the README and the corners note on the crossed
       corners, two costs of a ``cal`` run, figures without a run, a project row called a stretch row, a hand
       copy of the locked corners, and notes that had grown to 17,800 words of history.
     - minor
     - Each note holds the present design's failures with cause and fix, each review cell a few lines, the
       corners come from the locked limits file, and every figure in the README names its run.
     - Reading of ``README.md``, ``doc/notes/`` and this table.
