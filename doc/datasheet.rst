talwake datasheet
=================

talwake is an 868.3 MHz OOK wake-up receiver for IHP SG13G2, a hard IP block for sensor-node chips that sleep for seconds and listen for microseconds. It downconverts the channel to a 14 MHz IF with an LC VCO at 854.3 MHz and decides one bit per microsecond at 1 Mb/s. Each time it is enabled, a counting calibration against the 16 MHz reference sets the VCO's 4-bit capacitor array, so the receiver is on channel and listening within 10 us at any corner from -40 to 105 C and 1.08 to 1.32 V without a PLL. It is built from 1.2 V sg13_lv MOS, and sg13_hv PMOS headers cut all blocks and the controller in sleep. The VCO core is drawn and characterised as extracted. The other blocks are characterised as schematics, and the coil is a lumped model outside the core.

Block diagram
-------------

::

    rf_in ──► lna ──► mixer ──► ifamp ──► detector ──► decision ─┐
                        ▲                    ▲ comp_clk           │
                        │ lo_p, lo_n         │                    ▼
       coil ══► vco ────┴────► divider ──► lo_div4 ──────► controller ──► ready, mark, code[3:0]
                 ▲ code[3:0]                                   ▲ ref_clk, rst_n, target[7:0]
                 └─────────────────────────────────────────────┘
    enable ──► power (headers, rail-good reset, output clamps) ──► vdd_lna ... vdd_dig, rst_n
    bias (constant-gm reference) ──► vbn ──► every block

Pins
----

The pins are those of the ``talwake`` subcircuit in ``spice/talwake.spice``. Buses are listed most significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Pin
     - Direction
     - Function
     - Level
   * - ``vdd``
     - supply
     - Always-on supply of the headers, the rail-good reset and the output clamps, and through the headers of all blocks
     - 1.08 to 1.32 V
   * - ``vss``
     - supply
     - Ground
     - 0 V
   * - ``rf_in``
     - in
     - RF input, matched to 50 ohm
     - DC about 0.25 V, set inside, AC-coupled on the board
   * - ``ref_clk``
     - in
     - 16 MHz reference for the count, the controller and the comparator clock
     - CMOS, 0 to ``vdd``
   * - ``enable``
     - in
     - High wakes, calibrates and listens. Low puts the receiver to sleep and resets the controller. ``vdd`` must be within 1.08 to 1.32 V and settled before ``enable`` rises. Calibration runs once, on the rising edge.
     - CMOS, 0 to ``vdd``
   * - ``target7`` ... ``target0``
     - in
     - Count target, 214 for 868.3 MHz
     - Static, tied to ``vdd`` or ``vss``
   * - ``threshold3`` ... ``threshold0``
     - in
     - Detector threshold code, strapped to 0001
     - Static, tied to ``vdd`` or ``vss``
   * - ``ready``
     - out
     - High when calibrated and listening
     - CMOS, 0 to ``vdd`` through about 3 kohm, held low while asleep
   * - ``mark``
     - out
     - Registered comparator decision, one per microsecond
     - CMOS, 0 to ``vdd`` through about 3 kohm, held low while asleep
   * - ``code3`` ... ``code0``
     - out
     - Array code selected by the calibration. A higher code adds capacitance and lowers the LO.
     - CMOS, 0 to ``vdd`` through about 3 kohm, held low while asleep

The ``code`` pins are the same nets that drive the array, so they should be loaded lightly. The benches load ``ready`` and ``mark`` with 50 fF.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply ``vdd``
     - 1.08
     - 1.2
     - 1.32
     - V
     - Fed through 0.5 ohm in the benches
   * - Temperature
     - -40
     - 27
     - 105
     - C
     -
   * - Reference ``ref_clk``
     -
     - 16
     -
     - MHz
     - 1 ns edges through a kit inverter in the benches
   * - RF source impedance
     -
     - 50
     -
     - ohm
     - Through a DC block, 100 pF in the benches
   * - RF input power
     - -70
     -
     - -50
     - dBm
     - OOK at 1 Mb/s. -50 dBm is the largest input simulated.

Electrical characteristics
--------------------------

The figures are given over the three locked corners: tt (tt MOS, 27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, passives and HBT wcs) and fast_hot (ff, 105 C, 1.32 V, passives and HBT bcs). The typical figure is that of tt, and each minimum and maximum names the corner that gave it. All figures were printed by ``signoff run`` in the CI run of commit 4f3bec3, except the model's, and the last column names the bench. The model's figures come from ``signoff sim signoff/talwake.toml model`` on the commit after it, whose detector run is integrated with the trapezoidal method, because that CI run's detector run stopped at fast_hot. A figure from the extracted core comes from a bench that holds the netlist extracted from the drawn VCO core, with the other blocks as schematics. Schematics are simulated with the kit's junction areas and estimated wire loads. Limits marked (project) are the project's own rows, and the others are the specification's. The two rows on 101 patterns at -50 dBm come from ``signoff sim`` runs of the ``wake`` and ``phases`` benches on commit e8b3779, which added the detector's bypass after strong marks, the second ``wake`` pattern and the ``phases`` bench. The two rows on mismatch samples come from the CI run of commit 60d4ce6.

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 12 6 14 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Bench
   * - Enable to ready
     - 6.03 (tt, fast_hot)
     - 6.03
     - 6.09 (slow_cold)
     - us
     - at most 10 (stretch 7)
     - extracted core
     - ``wake``
   * - Enable to bias and VCO amplitude within 10%
     - 0.18 (fast_hot)
     - 0.22
     - 0.34 (slow_cold)
     - us
     - at most 0.5
     - extracted core
     - ``startup``
   * - LO after calibration, distance from 854.3 MHz
     - 0.91 (tt, code 7)
     - 0.91
     - 3.37 (fast_hot, code 5)
     - MHz
     - at most 12
     - extracted core
     - ``wake``
   * - Lowest LO over the 16 codes
     - 811.1 (fast_hot)
     - 813.5
     - 817.9 (slow_cold)
     - MHz
     - at most 840
     - extracted core
     - ``array``
   * - Highest LO over the 16 codes
     - 883.7 (fast_hot)
     - 896.3
     - 911.0 (slow_cold)
     - MHz
     - at least 870
     - extracted core
     - ``array``
   * - Largest step between adjacent codes
     - 5.67 (fast_hot)
     - 6.34
     - 7.16 (slow_cold)
     - MHz
     - at most 8
     - extracted core
     - ``array``
   * - Two 101 patterns at -50 dBm, compared 0.75 and 0.5 bit into their bits, detected after wake and calibration
     - yes
     - yes
     - yes
     -
     - detected
     - extracted core
     - ``wake``
   * - Input reflection at 868.3 MHz from 50 ohm
     - -25.7 (fast_hot)
     - -23.1
     - -17.1 (slow_cold)
     - dB
     - at most -10 (project)
     - extracted core
     - ``noise``
   * - Conversion gain from ``rf_in`` to the IF output
     - 65.8 (slow_cold, unmet)
     - 69.1
     - 69.1 (tt)
     - dB
     - 66.5 to 69.5 (project)
     - extracted core
     - ``noise``
   * - Noise figure with image noise, estimate
     - 11.2 (tt)
     - 11.2
     - 12.2 (fast_hot)
     - dB
     - at most 18
     - extracted core
     - ``noise``
   * - IF lower -3 dB edge
     - 1.11 (slow_cold)
     - 1.38
     - 1.69 (fast_hot)
     - MHz
     - at most 2 (project)
     - schematic
     - ``ifamp``
   * - IF upper -3 dB edge
     - 26.7 (slow_cold)
     - 32.4
     - 38.9 (fast_hot)
     - MHz
     - at least 26 (project)
     - schematic
     - ``ifamp``
   * - IF noise bandwidth
     - 26.5 (slow_cold)
     - 32.7, unmet
     - 40.2 (fast_hot), unmet
     - MHz
     - at most 28 (project)
     - schematic
     - ``ifamp``
   * - IF offset loop phase margin
     - 104.4 (slow_cold)
     - 105.1
     - 105.2 (fast_hot)
     - deg
     - at least 45
     - schematic
     - ``ifamp``
   * - Detector decisions 1, 0, 1 at the strapped code
     - yes
     - yes
     - yes
     -
     - all read (project)
     - schematic
     - ``detector``
   * - 101 patterns at -50 dBm read 1, 0, 1 with the comparisons 0.1, 0.3, 0.5, 0.7 and 0.9 bit into the bits
     - 0.1 bit unmet (tt, slow_cold)
     - 0.1 bit unmet
     - yes (fast_hot)
     -
     - all read (project)
     - schematic
     - ``phases``
   * - Listen power
     - 3.14 (slow_cold)
     - 6.07
     - 10.89 (fast_hot)
     - mW
     - at most 8.6 at tt
     - extracted core
     - ``wake``
   * - Sleep current
     -
     -
     - 0.31 (fast_hot)
     - uA
     - at most 2 at fast_hot
     - extracted core
     - ``sleep``
   * - Largest header drop
     - 10.1 (fast_hot)
     - 12.6
     - 19.6 (slow_cold)
     - mV
     - at most 25 (project)
     - schematic
     - ``power``
   * - Ready fall after enable falls
     - 0.46 (fast_hot)
     - 0.65
     - 0.93 (slow_cold)
     - ns
     - at most 20 (project)
     - schematic and controller
     - ``rewake``
   * - Enable rise to ready after a 100 ns enable-low pulse
     - 5.94 (tt, slow_cold)
     - 5.94
     - 6.00 (fast_hot)
     - us
     - at least 5.5 (project)
     - schematic and controller
     - ``rewake``
   * - Missed marks at -70 dBm and 1 Mb/s
     - 6.7e-33 (tt)
     - 6.7e-33
     - 1.8e-6 (slow_cold)
     -
     - at most 1e-3
     - model
     - ``model``
   * - False marks per ms of noise
     - 1.3e-105 (slow_cold)
     - 2.7e-37
     - 3.3e-9 (fast_hot)
     - 1/ms
     - at most 1e-3
     - model
     - ``model``
   * - Missed marks at -70 dBm, worst of 10 mismatch samples
     -
     -
     - 1.1e-2 (sample 8, unmet); 2.9e-3 (sample 9, unmet)
     -
     - at most 1e-3
     - model
     - ``model``
   * - False marks per ms, worst of 10 mismatch samples
     -
     -
     - 1.0e-31 (sample 4)
     - 1/ms
     - at most 1e-3
     - model
     - ``model``
   * - 10-mark burst at -70 dBm detected
     - yes
     - yes
     - yes
     -
     - detected
     - model
     - ``model``
   * - Sensitivity, both rates at 1e-3 or better
     - -74.7 (tt)
     - -74.7
     - -71.6 (slow_cold)
     - dBm
     - stretch -75 or lower
     - model
     - ``model``
   * - Model LO against transistors at the selected code
     - 0.001 (fast_hot)
     - 0.006
     - 0.006 (tt)
     - MHz
     - at most 3
     - model and extracted core
     - ``model``

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the noise ahead of the transconductor's gate, from ``.noise`` at the signal and image frequencies, and the held-switch noise at the IF of the switches, the transconductor, the mixer loads and the IF amplifier, each referred to the input by the conversion gain of a transient with the VCO as the LO. The rest of the held-switch output noise at the IF, from the tail, the gate bias network, the bias loops, the bias cell and the LNA, is left out, because the switching mixer moves it away from the IF. The ``noise`` bench prints the share of the held-switch output noise at the IF that it counts as ``held_back_fraction``, 0.0180 at tt, 0.0246 at slow_cold and 0.0135 at fast_hot in the CI run of commit 60d4ce6, so 97.5 to 98.6 % of it is left out. The ``rewake`` bench clocks the controller from a bench source and holds no VCO. The model's rates are those of an isolated mark between spaces, averaged over the comparator's phase to the data, with each decision credited to one mark only.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 16 14

   * - Controller check
     - Result
     - Limit
     - Source
     - Bench
   * - Self-checking bench, failures
     - 0
     - 0
     - RTL in Icarus
     - ``logic``
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - ``logic``
   * - Worst setup slack at the slow and fast corners, 5% derate
     - 1.867 ns
     - at least 0
     - routed controller
     - ``flow``
   * - Worst hold slack at the slow and fast corners, 5% derate
     - 0.060 ns
     - at least 0
     - routed controller
     - ``flow``
   * - Routing and DRC violations
     - 0
     - 0
     - routed controller
     - ``flow``

.. figure:: datasheet_if.png

   IF response against its gain at 14 MHz on the schematic, generated by doc/plots.py from the model and spec/values.csv of the CI run of commit c1fa71c.

.. figure:: datasheet_rates.png

   Missed marks and false marks per ms against input power at 1 Mb/s from the model, generated by doc/plots.py from the model and spec/values.csv of the CI run of commit c1fa71c.

Threshold code
--------------

The threshold pins must be strapped to code 0001 (``threshold3`` to ``threshold1`` low, ``threshold0`` high). The model chose it for the locked corners. In two of the ten mismatch samples at tt it misses more than 1e-3 of the marks at -70 dBm, and at the hot crossings at 1.08 V it decides high with no input (see Limitations). No other code is characterised. The threshold current DAC adds to the detector's tail against a replica of the envelope detector, and a resistor from ``vdd_det`` into the replica adds a fixed offset, so the trip level follows the supply. The trip is the differential envelope at the IF output at which the detector crosses its replica, and the decision trip adds the comparator's offset.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Trip against the replica
     - Decision trip
     - Envelope of a -70 dBm mark
     - Run
   * - tt
     - 127.7 mV
     - 131.0 mV
     - 314 mV
     - the CI run of commit 4f3bec3 and the model's run after it
   * - slow_cold
     - 138.4 mV
     - 141.0 mV
     - 232 mV
     - the CI run of commit 4f3bec3 and the model's run after it
   * - fast_hot
     - 96.9 mV
     - 106.0 mV
     - 233 mV
     - the CI run of commit 4f3bec3 and the model's run after it

After a high decision on a strong mark the detector bypasses its envelope filter until the next low decision, so that a space after a strong mark reads low early in the bit. A continuous comparator sets the bypass when the filtered envelope stands more than 40 to 60 mV above the replica at the comparator, which a -70 dBm mark does not reach, so every decision made from a low state sees the whole 0.16 us filter.

The trips come from the ``detector`` bench on the schematic and the envelopes from the model. Over 10 mismatch samples at tt the decision trip has a standard deviation of 9.1 mV against the project's limit of 15 mV.

Calibration
-----------

The receiver calibrates at every rising edge of ``enable``. The power block switches the headers on and holds ``rst_n`` low until ``vdd_dig`` is up, and the output clamps hold ``ready``, ``mark`` and ``code`` low meanwhile. The controller leaves reset through a two-flop synchroniser on ``ref_clk`` and then counts in reference cycles:

.. list-table::
   :header-rows: 1
   :widths: 50 20 20

   * - Step
     - Reference cycles
     - Time
   * - Reset synchroniser
     - 2
     - 0.125 us
   * - Start-up wait, code 1000 on the array
     - 8
     - 0.5 us
   * - Four trials of 1 settle, 16 count and 2 transfer cycles
     - 76
     - 4.75 us
   * - Final step, nearest code applied on its first cycle, ready on its last
     - 9
     - 0.5625 us
   * - Release of ``rst_n`` to ready
     - 95
     - 5.94 us

Ready is set on the 95th rising edge of ``ref_clk`` after ``rst_n`` is released, 5.88 to 5.94 us after the release depending on where it falls in the reference period. The final code reaches the array 8 cycles (0.5 us) before ready, so the IF offset loop settles on the final LO before the first decision. Enable to ready adds the time that the rails take to come up.

A count is the number of rising edges of ``lo_div4`` in a window of 16 reference cycles. The search decides bits 3 down to 0 from code 1000, and a trial whose count exceeds the target keeps its bit. The controller records the last trial that counted above the target and the last that counted at or below it, and applies the one whose count is nearer the target, the higher code on a tie. If no trial counted low, code 15 is applied, and if none counted high, code 0. The ``code`` pins show each trial code during the search, and only the code held while ``ready`` is high is the result. The divider stays on while listening and all blocks are powered during calibration, because a change of the tank load after calibration would move the LO.

.. figure:: datasheet_lo.png

   LO against array code at the three corners on the extracted core, with the calibrated points as squares, generated by doc/plots.py from the model and spec/values.csv of the CI run of commit c1fa71c.

Comparator clock and mark
-------------------------

The comparator clock (``comp_clk``, internal) is ``ref_clk`` divided by 16 and is high for 8 reference cycles. It starts during the last trial with one short pulse of 5 cycles, and it runs at 1 MHz from the 82nd reference edge after the release of ``rst_n``. Each comparison starts on a rising edge of ``comp_clk``. Its decision is registered on ``mark`` 8 cycles later, when ``comp_clk`` falls, and is held for 16 cycles (1 us).

``mark`` stays low until the first comparison that starts after ready. That comparison starts 3 cycles after ready, so the first decision appears on ``mark`` 11 reference cycles (0.69 us) after ready, and each later one 16 cycles after the one before. ``mark`` changes only on rising edges of ``ref_clk`` and can be sampled on any ``ref_clk`` edge between them.

The comparator's phase is set by the release of reset and not by the incoming data, so each bit of a 1 Mb/s pattern is sampled at an arbitrary phase. The receiver does not search for a wake-up pattern, and the user's logic must decode ``mark``. A 101 pattern at -50 dBm reads 1, 0, 1 with the comparisons 0.3 to 0.9 bit into the bits at every locked corner, and 0.5 and 0.75 bit were run on the whole receiver. With the comparisons 0.1 bit into the bits the space after a -50 dBm mark can read high (see Limitations).

Application notes
-----------------

RF input
~~~~~~~~

``rf_in`` is the source of the common-gate LNA and sits at 0.13 to 0.26 V over the locked corners (0.19 V at tt), set by the LNA's own bias. It must be AC-coupled on the board. A DC path to ground through the 50 ohm source pulls ``rf_in`` down and leaves the LNA in triode with little gain. The benches place 100 pF in series (about 1.8 ohm at 868.3 MHz), and the input reflection in the table is measured with it.

Target for another channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter counts rising edges of ``lo_div4``, the LO divided by 4, over 16 cycles of the 16 MHz reference (1 us), so one count is 4 MHz of LO and the calibration aims the LO at the target times 4 MHz. With the LO 14 MHz below a channel f:

   target = round((f - 14 MHz) / 4 MHz)

The rounding leaves the aim up to 2 MHz from the ideal LO and moves the IF by the same amount inside its 2 to 26 MHz passband. For 868.3 MHz the ideal LO is 854.3 MHz, and target 214 aims at 856.0 MHz, 1.7 MHz above it, for an IF of 12.3 MHz. On top of the rounding the design allows half an array step (at most 4 MHz), one count of uncertainty (4 MHz) and up to 1 MHz of drift between calibration and listening, 10.7 MHz in all at 868.3 MHz against the specification's 12 MHz.

The array reaches 840 MHz or below and 870 MHz or above at all corners, so targets 210 (840 MHz) to 217 (868 MHz) keep the aim inside the range that the array is built to cover, for channels of 852 to 884 MHz. Only target 214 was simulated.

Power
~~~~~

The receiver draws its listen power from the rise of ``enable`` to its fall, calibration included. Listen power follows the bias reference's unit current, which is 1.6 times its typical value at fast_hot, so the specification's 8.6 mW holds at tt only and 10.89 mW must be budgeted at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Listen power
     - Energy from enable to ready
     - Sleep current
   * - tt
     - 6.07 mW
     - 37 nJ
     - not run
   * - slow_cold
     - 3.14 mW
     - 19 nJ
     - not run
   * - fast_hot
     - 10.89 mW
     - 66 nJ
     - 0.31 uA

The energy is the listen power times the enable-to-ready time, both from the ``wake`` bench in the CI run of commit 4f3bec3. In sleep the headers cut all blocks and the controller, and ``vdd`` carries only the leakage of the headers and the always-on gates. Sleep current is run at fast_hot only, where leakage is highest. Each switched rail carries 20 pF of decoupling on chip.

Coil
~~~~

The tank's coil is a lumped model in ``spice/coil.spice`` of 10 nH with 5.37 ohm in series, for a Q of 10 at 854.3 MHz, and 20 fF of winding capacitance. It is not part of the drawn core, which brings ``lo_p`` and ``lo_n`` out as a matched pair on the top thick metal to the coil pins at one edge. No coil has been drawn, and the one that is placed must match the model with its leads included. A 1% change of inductance moves all codes by about 4.3 MHz the other way. At the locked corners the array keeps at least 13.8 MHz beyond its required ends, but in the receiver's LO chain at the crossed corner fast_cold_wcs code 0 is only 1.6 MHz above 870 MHz (``make crossed``, recorded in ``doc/crossed.rst``), so an inductance about 0.4% above 10 nH loses that end. A Q below 10 was not simulated.

.. figure:: vco_layout.png
   :width: 50%

   The drawn VCO core, 137 um by 185 um, drawn by layout/plot.py from the GDS that ``make layout`` builds.

Limitations
-----------

The following are not covered or do not meet their rows:

- There is no image rejection. The image at 840.3 MHz reaches the IF with the same gain as the channel, and the noise figure includes its noise. Any rejection must come from a filter on the board.
- The IF noise bandwidth is 31.9 MHz at tt and 39.4 MHz at fast_hot against the project's 28 MHz, and 36.4 to 36.5 MHz at the bcs crossings. Each IF pole follows an rppd resistor times a cap_cmim capacitor, which move together by about 1.5 times between the wcs and bcs corners. Three RC attempts and three designs that tune the edge from the reference clock did not close it. The rows stand unmet in ``signoff/pending``.
- The conversion gain spans 66.6 to 68.7 dB at the locked corners and 65.9 dB (fast_hot_low) to 69.5 dB (fast_cold_wcs) at the crossed corners, against the project's window of 66.5 to 69.5 dB. The LNA and the mixer hold their gains as ratios of resistors, and the rest of the spread is the IF amplifier's, which follows the supply, temperature and its pairs' output conductance. The crossed row stands unmet in ``signoff/pending``.
- At slow_hot and fast_hot_low (105 C, 1.08 V) the strapped code 0001 decides high with no input, so the receiver gives false marks there. The trip of the lowest codes is the difference of an offset that follows ``vdd_det`` and a current-ratio term that follows temperature, and at these two crossings it falls to zero. The row stands unmet in ``signoff/pending``. The model is run at the locked corners in CI, and ``make budget`` runs it without its LO chain run at the crossings, where its detector run decides high from the start at these two.
- With the comparisons 0.1 bit into the bits, the space after a -50 dBm mark reads high at tt and slow_cold in the ``phases`` bench. 85 ns after a strong burst the IF output still carries a differential step of about 70 mV from its offset loop, which the detector takes for envelope. The row stands unmet in ``signoff/pending``. Phases between 0.1 and 0.3 bit were not run.
- Missed marks at -70 dBm exceed 1e-3 in two of the ten mismatch samples at tt, 1.1e-2 in sample 8 and 2.9e-3 in sample 9 (CI run of commit 60d4ce6). Those samples' conversion gain is 67.3 and 66.9 dB, 1.0 and 1.4 dB under the nominal 68.3 dB, and the strapped trip sits at 0.66 and 0.65 of their envelopes at a 24.7 MHz IF (142 mV against 215 mV, and 136 mV against 209 mV). The receive chain's gain lies in the middle of its window, and the mixer's bias loop adds its mismatch. The row stands unmet in ``signoff/pending``.
- The whole-circuit ``wake`` bench was run at the three locked corners only. The crossed corners were run with the short block benches and the array rows, and mismatch with 10 samples of the detector, the divider and the model.
- Apart from the controller routed by the flow, only the VCO core is drawn. The other blocks, the top level and the coil have no layout.
- Inputs above -50 dBm, blocking and interferers were not simulated, nor were targets other than 214 or enable-low pulses shorter than 100 ns.
