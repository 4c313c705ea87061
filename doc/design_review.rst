Design review
=============

The plan was reviewed before design by three reviewers who had only the specification, the plan and the
locked limits. Each finding below was shown with a failing case, and the plan was fixed before any block was
drawn. A second reading of the plan added R1 to R3, and a reading of the netlists of the first landed design,
with probes at the four corners on the schematic, added R4 to R11. W1 to W5 were found in the plan of the
work that followed, before it started. A reading of the signed-off design with probes and scratch decks at
the four corners added R12 to R20, and a reading as a new user added R21 to R25. The last column names the
bench or run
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
     - At +-0.2 V per side the p cascode of ``ota1`` had -10 to -59 mV of saturation margin at ss_hot, its
       open-loop gain fell from 439 to 85, and the first integrator's step landed 2 to 3 % short, which
       ``int1_settling`` could not see. The ``ota2`` bench reached its operating point at ss_hot only
       through ngspice's transient fallback.
     - serious
     - The sources of both amplifiers are wider for a lower saturation voltage, ``vbpc`` takes its drop from
       a triode copy of the sources so it follows them over corners, and the sinks of both are sized to
       their sources. The loop benches start from node sets that converge without the fallback, and the
       ``ota1`` bench prints its gain at zero and at +-0.2 V per side (``gain_db``, ``gain_swing_db``).
       Every device kept at least 51 mV until ``ota1`` was made faster for R5 with p cascodes of 0.2 um,
       which left that cascode 9 mV at +0.2 V per side at ss_hot (``gain_swing_db`` 46.5 to 47.8 dB there,
       against the plan's 60). A cascode bias line of its own for ``ota1`` would restore the margin and is
       not built. The step lands 1.1 to 1.7 % short at the ss corners, mostly from the input sampling
       (0.5 to 0.8 %, ``tracking_error_mv``).
     - ``int1`` prints ``step_error_pct``; ``ota1`` prints ``gain_db`` and ``gain_swing_db``. Saturation
       margins from a scratch operating-point deck, ``doc/notes/amps.md``.
   * - R5
     - The non-overlap chain took 1.7 to 2.5 ns, so the window from ``p2d`` rising to ``p2`` falling was
       10.0 ns at ss_hot, and ``int1_settling`` (9.93 ns) had 0.05 ns left.
     - serious
     - ``p1d`` falls two short inverters after ``p1``, and ``p2d`` has its own predriver on the ``p2`` gate,
       so it rises with ``p2``. The window is 11.3 to 11.7 ns and the smallest gap 0.45 ns at ff_hot. The
       longer window showed that the first integrator had not settled to 0.2 % within 10 ns at the slow
       corners (10.4 and 10.6 ns). ``ota1`` now has an input pair of 125/0.4 um, p cascodes of 0.2 um that
       raise the pole of the fold nodes, and a tail a fifth wider, and the ``int1`` bench releases ``cal``
       16 clocks after the ramp, when the common-mode feedback has settled. Settling is 7.9 to 9.7 ns; the
       9.0 ns aim is missed at ss_cold and ss_hot.
     - ``int1`` prints ``settle_ns`` and ``window_ns`` at every corner; edge tables in
       ``doc/notes/core.md``.
   * - R6
     - Half the trim step was 1.68 mV at ff_hot, and measured residuals ran 0.2 to 0.4 mV past half a step,
       so the worst of 40 comparators would pass 2 mV with a probability near 0.2. The flip point was read as
       the midpoint of a 0.4 mV step.
     - serious
     - A ``pfet_01v8_lvt`` capacitor on each integration node turns on during integration at the fast
       corners only, and the trim units are sized against the drawn cell, so the step is 1.98 mV at ss_cold
       and 2.92 mV at ff_hot (ratio 1.47, from 1.80). The sweep after trim steps 0.2 mV from 1.6 to 2.2 mV
       on both sides, and the residual is the end of the flip bracket farther from zero.
     - ``trim`` bench at every corner; ``cal``, ``residual_offset_mv`` over ten samples at every corner,
       extracted.
   * - R7
     - The comparators were trimmed with their inputs at 0.900 V and used at 0.935 to 0.963 V, because the
       mirrors of ``ota2`` did not balance and because the adder's top-plate reset, clamped while ``cal``
       is high, kicks the plates 7 to 15 mV up in conversion.
     - serious
     - The sinks of both amplifiers are sized to their sources and all controlled by the common-mode
       feedback, which puts x1 and x2 within 5 mV of ``vcm`` in conversion. The adder resets its top plates
       on ``p2d`` alone, also while ``cal`` is high, and holds the input's plates at ``vcm`` instead, so the
       comparators are trimmed with the same reset kick that they see in use. In the CI run of d2469c0 the
       mean common mode at the comparators in conversion lay within 6.1 mV of its mean over the last
       clocks of calibration at every corner, but single clocks wander by about 10 mV in both modes, up to
       16 mV from the calibration mean at ff_hot; that wander is not traced. ``cal`` sweeps after trim with
       its inputs 10 mV above the common mode they were trimmed at.
     - ``mod`` prints ``adder_cm_mv`` and ``adder_cm_cal_mv``; ``cal`` prints ``input_cm_mv``.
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
     - No MIM unit carries its bottom plate (the kit's ``cap_mim_m3_1`` is a bare capacitor), so Ci1's eight
       units hide about 80 fF on each side of x1, and the ``int1`` bench decouples its references with an
       ideal 20 pF. With estimates of both, ``int1`` settled in 9.985 ns at ss_hot.
     - serious
     - Open. Bottom plates on every MIM instance with 0.5 pF units (R13) met 8.39 ns worst in block runs, but
       that design is not in this landing (R13).
     - Not covered yet.
   * - R13
     - Power and settling are locked together in ``ota1`` (2.39 mA of 7.34 mW at tt), behind DAC units of
       1 pF that the distortion bound does not need.
     - serious
     - Open. A rescaled front end (0.49 pF units, ``ota1`` sped by its tail, ``ota2`` at 0.6) gave 5.37 mW at
       tt in ``mod`` and was drawn with R12, R14, R15, R16 to R20 in commits c7db49c, 719acc8 and 784aa88.
       With it the spec phase of ``make check`` took 7,366 s, past CI's 120 minutes, because the ``mod`` runs
       at ss_cold took about 28 CPU minutes each, so those commits are not in this landing.
     - Not covered yet; ``doc/notes/simulation.md`` holds the timing.
   * - R14
     - At +-0.2 V per side the p cascode of ``ota1`` keeps 0.0 mV from saturation at ss_hot, with 47.8 dB of
       gain at swing.
     - serious
     - Open. A cascode line of ``ota1``'s own (triode copy of its sources, a resistor and a replica) gave at
       least 53.7 mV on every device in block runs, in the design of R13.
     - Not covered yet.
   * - R15
     - 84 % of ``ota1``'s in-band noise at ss_hot is the flicker of its 0.5 um sinks, and the model leaves
       out the white noise of phase 2 that folds into the band.
     - moderate
     - Open, with the design of R13.
     - Not covered yet.
   * - R16
     - The merged comparator netlist writes ``m=N`` without ``mult=N``, so each merged trim bit is drawn with
       one unit's mismatch.
     - serious
     - Open, with the design of R13 (``mult=N m=N``, spread ratio 0.25 for 16 units in a small deck).
     - Not covered yet.
   * - R17
     - Half the trim step at ff_hot is 1.43 to 1.46 mV, with about 0.3 mV of Gaussian error beside it.
     - serious
     - Open, with the design of R13 (a larger step flattener, worst residual 1.67 mV over ten samples in
       that design's CI run).
     - ``residual_offset`` at every corner holds the 2 mV limit in the present design.
   * - R18
     - Both input pairs of a comparator share one tail, so the flip point moves 1.0 to 2.2 mV inside its tap
       and 16 mV of common mode moves the outer thresholds by another 2.5 to 3 mV.
     - moderate
     - Open, with the design of R13 (a tail for each pair and a threshold bench).
     - Not covered yet.
   * - R19
     - Sizing comments give 3.9 mV of offset sigma where the lvt pairs give about 6.3 mV, the step
       flattener's capacitors sit 30 um apart, and ``bias.sch`` draws 1 um ``res_high_po``.
     - minor
     - Open, with the design of R13.
     - Not covered yet.
   * - R20
     - The model's step error is one constant from one ``int1`` step, applied on top of the finite-gain loss
       it already holds, and under mismatch it takes up the integrator's offset.
     - minor
     - Open, with the design of R13 (steps at four levels referred to the finite-gain step).
     - Not covered yet.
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
     - The benches' measurement scripts had no tests, so an off-by-one in ``cal_clocks`` would have passed CI.
     - moderate
     - Known-answer tests run ``cal_post.tcl``, ``trim_post.tcl`` and ``int1_post.tcl`` on synthetic
       tables, with worsts in both orders and missing, garbled and short input failing. The end of
       calibration, the DAC levels and the window power of ``mod.tcl`` are procedures with tests, and on
       the tables of a ``mod`` run at tt they gave its means and power to the last printed digit.
     - ``tests/post.test``, ``tests/conversion.test``.
   * - R23
     - An unknown decision counted as a kept bit, so an all-unknown comparator ended at 11111 with no unknown
       output. The testbench took ``done`` at or before clock 42, never checked ``cal`` on the third edge,
       and had no reset in the settle clocks, on the ``done`` edge or as a glitch.
     - minor
     - Each bit is assigned from its vote, so an unknown reaches the code. The bench checks ``cal`` on edge 3
       and ``done`` on edge 42 exactly, and adds the three resets and an unknown decision.
     - ``logic`` bench (``logic_bench``); the ``unknown`` case fails on the previous RTL.
   * - R24
     - The SNDR estimator read a tone between bins low (6.5 dB at a true 90 dB, bin 83.5), because its window
       leaked -84.6 dBc there.
     - moderate
     - A seven-term Blackman-Harris window, whose leakage is below -160 dBc between bins. A tone at bin 23.5
       with a true 100 dB reads 100.38 dB.
     - ``tests/test_sndr.py`` (off-bin stream in ``tests/cases/``).
   * - R25
     - Documents contradicted each other or named no run, a project row was called a stretch row, and
       ``lib/cresmo/corner.tcl`` held a hand copy of the locked corners.
     - minor
     - The corners come from the locked limits, the sweep report calls project rows project rows, and the
       README, the logic note and the corners note say what was run. The notes are not yet cut to the
       present design's failures, and review cells R4 to R7 are still paragraphs.
     - Reading of ``README.md`` and ``doc/notes/``; ``tests/test_mc_report.py``.
   * - R26
     - ``int1`` drew its band around x1 at the window's end, still 0.2 % short: 9.74 ns read, 11.06 ns
       true at ss_hot.
     - serious
     - Stretched step phases; wider phi2 common-mode switches, pair and tail in ``ota1``; wider phi2 gates.
     - ``int1_settling``, every corner.
