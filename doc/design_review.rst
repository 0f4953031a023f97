Design review
=============

Before design work the architecture was checked against concrete cases worked by hand, with headroom, range, start-up and run time at the worst corner. A later reading of the architecture and the specification added five cases, the last five rows below. Each fault is kept with the failing case, its severity, the fix, and the bench or test that covers it. The status is that of the design at the commit that holds this file.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 22 18

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - The controller was never reset while powered: enable low also removes ``vdd_dig``, so the search state, code and ready came up at random and ready could rise at a random code.
     - High
     - An always-on rail-good detector in ``power`` holds ``rst_n`` low until ``vdd_dig`` is up. The controller clears every register on ``rst_n`` and releases through a two-flop synchroniser on ``ref_clk``. Unused states return to idle. The output clamps hold ``ready``, ``mark`` and ``code`` low during reset.
     - ``wake`` (reset taken from the rail-good detector), ``rewake``. The logic bench with random register starts is not built yet.
     - Met in ``wake`` at tt, slow_cold and fast_hot and in ``rewake``. The logic bench is pending.
   * - The first mark after ready could be false, and the IF was not settled at ready.
     - High
     - The detector's SR latch and ``mark`` are cleared by reset, the comparator clock runs from the last trial on, ``mark`` stays low until the first comparison after ready, and ready rises 0.5 us after the final code.
     - ``wake`` with the latch started high by ``.ic``, in CI. The same deck with the latch started low, outside CI.
     - Met in ``wake`` at every corner with the latch started high. The run with the latch started low was made once at tt outside CI and detected the pattern.
   * - A cmim share below 60% lost an end of the array at the locked corners.
     - High
     - The typical span is about 809 to 897 MHz, the cmim share is at most half of the tank capacitance at code 15, and the schematic lists each tank capacitance with its share.
     - ``array`` at every corner, on the schematic. The run on the extracted core waits for the layout.
     - Met on the schematic at every corner: 813.8 to 900.1 MHz at the ends, steps of at most 6.45 MHz.
   * - The model's LO came from the small-signal resonance, which sits 4.3 MHz above the zero-phase frequency of a tank with a Q of 10.
     - High
     - The model must take per-code frequencies from transients of the loaded VCO.
     - ``model_lo_agreement`` and a unit test on an RLC tank whose answer is 850.0 MHz. The model is not built yet.
     - Pending (model)
   * - The whole-circuit run costs 50 to 100 minutes per corner, and CI does not fit on two cores.
     - High
     - The whole circuit is held near 170 MOS, the run saves only what it measures, the maximum step stays at 25 ps, and no planted fault aims at a ``wake`` row.
     - Every ``wake`` run prints its steps, iterations and CPU time in its log.
     - ``wake`` costs 2,572 to 3,075 s of CPU per corner with 140 MOS and 12 varactors. The first CI run is timed in its log.
   * - The detection margin at an NF of 18 dB was too thin.
     - Medium
     - The design targets an NF of 15 dB and an IF response flat from 4 to 24 MHz with a noise bandwidth under 28 MHz.
     - ``noise``, ``ifamp``, and the model's miss rate against IF frequency (not built yet).
     - NF estimate 9.4 to 11.7 dB. The IF noise bandwidth is 27 to 42 MHz over the corners, above the 28 MHz target at tt and fast_hot, because the upper edge follows the bias current.
   * - A 100 ns enable-low pulse while listening left ``rst_n`` high, because ``vdd_dig`` holds up on its decoupling, so ready returned at once with the old code.
     - High
     - ``rst_n`` is low whenever enable is low, whatever ``vdd_dig`` does.
     - ``rewake`` (rows ``rewake_ready_drop`` and ``rewake_recalibrates``).
     - Met at every corner: ready falls within 1 ns and returns after 5.9 us.
   * - No single threshold code was required, so each corner could pass with its own code, which is a hidden trim.
     - Medium
     - The receiver is strapped to one threshold code, given in the datasheet, for every corner, mismatch sample and bench. The threshold is set against a replica of the envelope detector.
     - ``wake`` and the model rows use the strapped code. The model is not built yet.
     - The strap is 0010, used by ``wake`` at every corner. The detector trips at 188 to 200 mV differential over the corners. The model is pending.
   * - A missed mark was credited when the next mark was detected, which hides misses in runs of marks.
     - High
     - Each decision is credited to one mark only, at one fixed delay between bits and decisions.
     - The model's miss count, which is not built yet.
     - Pending (model)
   * - The ``wake`` check for a false mark after ready could never fail, because ``mark`` is held low until after the only idle comparison.
     - High
     - The ``wake`` bench requires 0, 1, 0, 1 on ``mark`` from the first comparison after ready, and runs until the third data mark is registered.
     - ``wake`` (``detected_101``) and the unit tests of its measurement.
     - Met at every corner.
   * - The noise bench could leave out source and LNA noise at the signal and image frequencies, because the held switches do not translate frequency.
     - Medium
     - Source and LNA noise at 868.3 and 840.3 MHz are taken at the transconductor input and scaled by the transient conversion gains, and the held-switch noise of the later stages is added.
     - ``noise``.
     - Met: the gains come from a transient with the VCO as the LO, and the image share is printed.

Suggestions not taken
---------------------

Counting both edges of ``lo_div4`` would halve the count step, but one count is fixed at 4 MHz of LO, so only rising edges are counted. A fifth array bit would halve the step, but the array is fixed at four bits.
