Design review
=============

Before design work the architecture was checked against concrete cases worked by hand, with headroom, range, start-up and run time at the worst corner. A later reading of the architecture and the specification added five cases, and a review of the first receiver, with short benches run at tt and at crossed corners, added nine more. A third review ran the whole receiver at the crossings, in mismatch and with supply and enable rising together, and added the thirteen rows after them, of which the issue on the receive chain takes three and later issues the rest. The last row came from a whole-receiver run with the comparisons at mid-bit. Each fault is kept with the failing case, its severity, the fix, and the bench or test that covers it. The status is that of the design at the commit that holds this file.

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
     - ``wake`` (reset taken from the rail-good detector), ``rewake``, and the ``logic`` bench (unknown and random register starts released by the rail-good pulse, a 1 us drop of ``rst_n`` during calibration, and the reset test in Icarus).
     - Met in ``wake`` at tt, slow_cold and fast_hot, in ``rewake`` and in ``logic``. Without any reset pulse the controller can end ready at a wrong code when both synchroniser flops power up high, so it relies on the rail-good reset.
   * - The first mark after ready could be false, and the IF was not settled at ready.
     - High
     - The detector's SR latch and ``mark`` are cleared by reset, the comparator clock runs from the last trial on, ``mark`` stays low until the first comparison after ready, and ready rises 0.5 us after the final code.
     - ``wake`` with the latch started high by ``.ic``, in CI, the ``detector`` bench, which also starts its latch high, and ``logic`` with ``decision`` held high through calibration.
     - Met in ``wake`` at every corner. No second ``wake`` run with the latch started low is kept, because reset drives the latch low, so a low start is the state that reset leaves. The high start is the case that only a working reset clears, and both ``wake`` and ``detector`` test it. One run with the latch started low was made at tt outside CI on the first receiver and detected the pattern.
   * - A cmim share below 60% lost an end of the array at the locked corners.
     - High
     - The typical span is about 809 to 897 MHz, the cmim share is at most half of the tank capacitance at code 15, and the schematic lists each tank capacitance with its share.
     - ``array`` at every corner, on the schematic. The run on the extracted core waits for the layout.
     - Met on the schematic at every corner: 813.8 to 900.1 MHz at the ends, steps of at most 6.45 MHz.
   * - The model's LO came from the small-signal resonance, which sits 4.3 MHz above the zero-phase frequency of a tank with a Q of 10.
     - High
     - The model must take per-code frequencies from transients of the loaded VCO.
     - ``model_lo_agreement`` and a unit test on an RLC tank whose answer is 850.0 MHz.
     - Met. The model takes the LO of each code from the ``array`` deck's transients, and the unit test passes.
   * - The whole-circuit run costs 50 to 100 minutes per corner, and CI does not fit on two cores.
     - High
     - The whole circuit is held near 170 MOS, the run saves only what it measures, the maximum step stays at 25 ps, and no planted fault aims at a ``wake`` row.
     - Every ``wake`` run prints its steps, iterations and CPU time in its log.
     - ``wake`` needs 1.39 to 1.67 million Newton iterations per corner with 162 MOS and 14 varactors, the VCO core extracted. That was 2,778 to 3,175 s of analysis time in the CI run before the model, and 3,849 to 4,558 s in the CI run of c1fa71c, where every core was busy for most of the run. At reltol 1e-3 the CI run of 4f3bec3 needed 1.30 to 1.36 million iterations and 3,910 to 4,072 s. The CI runs of e8dc6bf and 660e75c needed the same iterations in 1,883 to 1,955 s and 1,626 to 1,768 s.
   * - The detection margin at an NF of 18 dB was too thin.
     - Medium
     - The design targets an NF of 15 dB and an IF response flat from 4 to 24 MHz with a noise bandwidth under 28 MHz.
     - ``noise``, ``ifamp``, and the model, which evaluates the rates at the IF of its own selected code, and in mismatch samples at 14 MHz moved by the 10.7 MHz LO error budget.
     - NF estimate 9.4 to 11.7 dB. The IF noise bandwidth is 27 to 42 MHz over the corners, above the 28 MHz target at tt and fast_hot, because the upper edge follows the bias current.
   * - A 100 ns enable-low pulse while listening left ``rst_n`` high, because ``vdd_dig`` holds up on its decoupling, so ready returned at once with the old code.
     - High
     - ``rst_n`` is low whenever enable is low, whatever ``vdd_dig`` does.
     - ``rewake`` (rows ``rewake_ready_drop`` and ``rewake_recalibrates``).
     - Met at every corner: ready falls within 1 ns and returns after 5.9 us.
   * - No single threshold code was required, so each corner could pass with its own code, which is a hidden trim.
     - Medium
     - The receiver is strapped to one threshold code, given in the datasheet, for every corner, mismatch sample and bench. The threshold is set against a replica of the envelope detector.
     - ``wake``, ``detector`` and the model rows use the strapped code, at every corner and in every mismatch sample.
     - The strap is 0001. The model chose it: code 0010 left a share of the comparator's phases without a high decision at every locked corner.
   * - A missed mark was credited when the next mark was detected, which hides misses in runs of marks.
     - High
     - Each decision is credited to one mark only, at one fixed delay between bits and decisions.
     - The model's crediting of decisions to marks, and its unit test in which a missed mark followed by a detected one counts as one miss.
     - Met.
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
   * - The array loses its low end at a crossed corner: code 15 sits at 840.4 MHz at ss, -40 C, 1.08 V with passives bcs, and code 0 sits 3.3 MHz above 870 MHz at ff, 105 C, 1.32 V with passives wcs, before the drawn core adds wiring to the tank.
     - High
     - Two more varactors take most of the fixed capacitor's share, because cmim moves about twice as far as the varactor oxide over its corners. The units grow from 7.56 to 7.9 um, so the span widens while the largest step stays under 8 MHz.
     - The ``vco`` bench on the extracted core at every crossing, in ``signoff/crossed.toml``, and the ``array`` bench at the locked corners.
     - Met on the extracted core. At the crossings code 15 is at most 836.6 MHz (slow_cold_bcs) and code 0 at least 874.2 MHz (fast_cold_wcs), with steps of at most 7.63 MHz (slow_hot). At the locked corners the core alone gives 813.7 to 913.0 MHz at the ends. The first array gave 838.8 and 864.8 MHz at those crossings.
   * - A crossing that passes once would drop out of CI, although the ff, wcs crossings alone decide code 0.
     - High
     - ``signoff/crossed.toml`` keeps the three array rows of the extracted core at every crossing, passed or failed, with the limits drawn 3 MHz inside the specification's.
     - ``signoff/crossed.toml`` in CI.
     - Met in CI at all five crossings.
   * - Varactors added back after extraction would escape LVS, because they would take the nets that the layout script meant.
     - High
     - Each varactor added to the extracted netlist takes its nets from the drawn shapes at its terminals, and a floating terminal fails the build.
     - LVS of ``vco`` and the planted layout fault that leaves one varactor's gate strap out.
     - Met. The planted fault is caught by LVS of ``vco``, and on a patched copy the netlist build stops at the floating gate terminal.
   * - Decisions credited by the RF bit edge give a floor of misses, because the detected envelope lags the mark.
     - High
     - Each decision is credited to the mark whose response window at the comparator it falls in, measured in the model's own burst run.
     - A model test in which a pure 20 ns delay of the chain leaves the rates unchanged.
     - Met. The window is measured in the model's own detector run at each corner and sample.
   * - The strapped trip level leaves no margin for an isolated mark at -70 dBm, because it lies above half the envelope.
     - High
     - The IF upper edge becomes second order with a noise bandwidth under 28 MHz at every corner, and the model chooses one strapped code for every corner and sample.
     - The ``ifamp`` bench's noise bandwidth row, and the model's rows at every corner and sample.
     - The model's rows are met with code 0001, the detector's filter capacitors doubled and its offset resistor at 940 kohm (see 'Strapped threshold outside the model's window' in the notes). The noise bandwidth is 26.5 to 40.2 MHz at the locked corners, under 28 MHz only at slow_cold, and is pending after three recorded attempts, because every IF pole follows rppd times cmim. Code 0001 decides high with no input at two hot crossings at 1.08 V, which is pending.
   * - The planted model fault would not move the model, because a halved load inside the IF amplifier's local loop moves the gain by only about 4 dB.
     - High
     - The fault draws the threshold DAC's current sources at twice their width.
     - That fault, caught by the model's miss rate in a short run at tt (``make model-rates``).
     - Met. The patched copy raises the decision trip at code 0001 from 129 to 192 mV, and the model's miss rate at tt from under 1e-14 to 0.11.
   * - CI does not fit a machine with 2 cores, and its length on 8 cores was not counted.
     - High
     - Every bench has a CPU budget, the model skips its LO chain run in mismatch samples, and all of CI must stay under 450 CPU-minutes and 75 minutes on 8 cores.
     - Each bench's CPU time from the last CI run, in the README.
     - Met in the CI runs of e8dc6bf and 660e75c: 39.7 and 37.3 minutes and 246 and 220 CPU-minutes on 8 cores, after three runs of 74.7 to 91.6 minutes and 474 to 499 CPU-minutes. The front-end transient was removed and every configuration got cores of its own, but most of the drop is the machine, which ran the same ``wake`` iterations in half the CPU time of the earlier runs. On a machine like theirs this CI would need roughly twice the CPU-minutes. The README gives each bench's CPU time. CI misses the 30-minute aim and would take about two hours on 2 cores.
   * - The divider's mismatch row would run where the LO swing is largest.
     - Medium
     - The divider's mismatch row runs at slow_cold, where the swing is lowest.
     - ``divider_mismatch``, ten samples at slow_cold.
     - Met after a fix. With the first second stage, 2 of 10 samples divided by 2. With its track and hold pairs doubled, all 10 divide by 4 at codes 0 and 15.
   * - At fast_hot the -70 dBm envelope lies below the strapped trip, because the front end loses 6 dB there.
     - High
     - The LNA device left triode through a PMOS bleed that carries a third of its current, and an RC section at the IF amplifier's input keeps the LO off the first IF pair. The gain window holds at the locked corners but not at the crossings, and the noise bandwidth is open (case 11). The model chooses the strapped code.
     - Project rows on the ``noise`` bench's conversion gain and the ``ifamp`` bench's noise bandwidth at every corner, and the model's rows.
     - The model's rows are met at every locked corner and mismatch sample with code 0001 strapped. The gain window is not: with the ``noise`` bench's image-side tone moved away from the signal, the gain is 65.8 to 69.1 dB at the locked corners and 64.1 to 71.6 dB over the crossings, and both rows are pending.
   * - The detector decides wrongly at two crossings. The trip of code 0001 is zero on the detector bench at slow_hot and fast_hot_low, and the whole receiver reads the 101 pattern as 1, 1, 1 at slow_hot and fast_cold_wcs, because the offset through R5 follows ``vdd_det`` and the IF output's common mode while the followers' current-ratio term follows n Ut.
     - High
     - An offset that follows neither ``vdd_det`` nor the common mode nor n Ut, with the followers at equal current density, and detector benches fed at the IF amplifier's own output common mode.
     - ``crossed_detector_101`` in ``signoff/crossed.toml``, and the detector's decisions and a no-input case at every locked corner and crossing on benches at the IF amplifier's common mode.
     - Open, taken by the issue on the detector's trip. ``crossed_detector_101`` is in ``signoff/pending``.
   * - The comparator's untrimmed offset can take the whole trip at fast_hot, where 150 mV of envelope gives only about 17 mV at the comparator.
     - High
     - The envelope reaches the comparator with a gain of at least 2, so that the decision trip's spread over ten samples is at most a tenth of its nominal value.
     - The detector's mismatch rows at all three locked corners, with the lowest and highest sample held to the model's window.
     - Open, taken by the issue on the detector's trip. The mismatch rows run at tt only.
   * - At slow_cold the trip leaves little room for misses under mismatch (0.58 to 0.61 of the 232 mV envelope at -70 dBm in five samples).
     - Medium
     - As in the case above, with the strapped code chosen again by the model.
     - The model's mismatch rows at the locked corners.
     - Open, taken by the issue on the detector's trip.
   * - The conversion gain spreads by 7.5 dB over the crossings (64.1 to 71.6 dB), because the signal devices sit near weak inversion on a current that does not make their gm follow 1/R.
     - High
     - The LNA's common-gate device and the mixer's transconductor are biased from constant-gm loops built from units of their own type and length, with the loop devices' drains matched, so each gain is a ratio of rppd resistors. Over the eight corners the LNA's share spreads 1.3 dB and the mixer's 0.8 dB, against 2.5 and 2.2 dB before. The IF amplifier's share still spreads 2.9 dB. Its gain could not be made a ratio in two designs (case 25).
     - ``conversion_gain`` at the locked corners, ``crossed_gain`` at every crossing, and the ``loops`` bench's rows on the two new loops.
     - ``conversion_gain`` is met (66.6 to 68.7 dB). ``crossed_gain`` is unmet at fast_hot_low (65.9 dB) and fast_cold_wcs (69.52 dB), a spread of 3.6 dB over all eight corners, and stands in ``signoff/pending``.
   * - Supply and enable rising together leave the controller unreset, because the rail-good cell compares ``vdd_dig`` with ``vdd``.
     - High
     - ``rst_n`` is released only after ``vdd`` passes a level referred to ``vss`` near 1.0 V, with hysteresis, and ``vdd_dig`` is up.
     - A ``powerup`` bench that ramps ``vdd`` with ``enable`` high at slow_cold and fast_hot.
     - Open, taken by the issue on power-up.
   * - The header drop is read at the typical currents at every corner.
     - Medium
     - Each rail is loaded with its block's current at that corner.
     - The header row at every locked corner and crossing.
     - Open, taken by the issue on power-up.
   * - Some rows check less than their names say. ``bias_zero_state`` passes when its initial condition is lost, and the detector bench's pattern sits at 0.35 V, above the 232 mV envelope of -70 dBm at two corners.
     - Medium
     - The zero state is shown reached before the escape is measured, and the detector bench's low pattern sits at the lowest -70 dBm envelope.
     - A run whose initial condition is dropped fails ``bias_zero_state``, and the detector bench's low pattern at that envelope.
     - Open, taken by the issues on the detector's trip and on power-up.
   * - A trip from the reference's current into a like resistor is not constant, because I R of a constant-gm reference follows its overdrive (0.67 to 1.46 of typical between slow_cold and fast_hot).
     - High
     - The trip comes from a temperature-stable voltage across a resistor ratio, or follows the chain's gain through the replica.
     - The detector's trip rows at every locked corner and crossing, and the model's window printed at each.
     - Open, taken by the issue on the detector's trip. The model prints the window (T_min, A/2 and W) at every corner.
   * - The window at fast_hot is smaller than the plan's allowances: A/2 over the noise condition is about 1.5 there, and a 3 dB gain window takes 1.41 of it.
     - High
     - The model prints A, sigma, N, T_min, A/2, W and the share of a 3 dB gain window at every corner and sample, and ``make budget`` prints the same at the crossings. The noise bandwidth under 28 MHz needs a pole that follows the reference clock or a calibrated code. Three such designs were drawn and none was kept (note 'IF edge tuned from the reference clock, not kept'). The detector's memory and gain belong to the issue on the detector's trip.
     - The model's room figures at every locked corner, ``make budget`` at the crossings, ``ifamp_noise_bandwidth`` and ``crossed_noise_bandwidth``.
     - The room is printed and tabled in the README. The noise bandwidth is unmet at tt (31.9 MHz), fast_hot (39.4 MHz), slow_cold_bcs, fast_hot_low and fast_cold_wcs, and stands in ``signoff/pending``.
   * - Biasing the IF pairs for gm proportional to 1/R does not hold 3 dB, because the pairs sit near an inversion coefficient of 2.
     - High
     - A constant-gm loop of the pairs' own device held gm times the load within 8.4 to 9.4, yet the cell's gain spread 5.2 dB, because each pair runs at a drain-source voltage equal to its gate-source voltage and its output conductance times the load moves from 0.47 to 0.96 (note 'IF gain against the pairs' output conductance'). A servo on a replica's gain was drawn with the reference-tuned loads and did not settle or latched (case above). The IF amplifier keeps its tails on ``vbn``.
     - ``conversion_gain`` and ``crossed_gain``.
     - Open. The IF amplifier's share of the gain spreads 2.9 dB, most of the 3.6 dB left.
   * - A slow supply ramp calibrates below the range, and the VCO's pushing of about -36 to -45 MHz per volt then moves the LO off channel.
     - High
     - The reset level sits near the bottom of the operating range with hysteresis, and the datasheet requires ``vdd`` settled before ``enable`` rises and gives the pushing and the allowed supply step after calibration.
     - The ``powerup`` bench with a fast and a slow ramp and a dip.
     - Open, taken by the issue on power-up.
   * - The array's 3 MHz margin is held on the core alone, while the receiver's LO chain reads 2.0 to 3.4 MHz lower at code 0.
     - High
     - The crossed array rows move to the receiver's LO chain with the drawn divider, and the array is centred again.
     - The ``array`` rows at every crossing in ``signoff/crossed.toml``.
     - Open, taken by the issue on the drawn divider. ``array_margin`` is in ``signoff/pending``.
   * - The LO benches read the LO 1.1 to 1.5 MHz low, because the trapezoidal method's phase error slows an oscillator by about (omega h) squared over 12 at a 25 ps step.
     - Medium
     - The rows that decide the array's ends at the crossings run at a 10 ps maximum step.
     - Those rows, and one run at 25, 10 and 5 ps recorded in a note.
     - Open, taken by the issue on the drawn divider.
   * - A 101 pattern at -50 dBm read 1, 1, 1 with comparisons early in the bit.
     - High
     - Filter bypassed after a high decision on a strong mark.
     - ``wake``, ``phases``
     - Met, except 0.1 bit at tt and slow_cold (pending).

Suggestions not taken
---------------------

Counting both edges of ``lo_div4`` would halve the count step, but one count is fixed at 4 MHz of LO, so only rising edges are counted. A fifth array bit would halve the step, but the array is fixed at four bits.
