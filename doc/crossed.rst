Crossed corners
===============

The locked corners pair slow MOS with wcs passives and fast MOS with bcs passives, and so never show the cases where the two move the same way. Five crossings of the ranges that the receiver must serve (-40 to 105 C, 1.08 to 1.32 V) are run outside CI with each block's shortest bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Temperature
     - Supply
     - Passives and HBT
   * - slow_cold_bcs
     - ss
     - -40 C
     - 1.08 V
     - bcs
   * - slow_hot
     - ss
     - 105 C
     - 1.08 V
     - wcs
   * - fast_hot_wcs
     - ff
     - 105 C
     - 1.32 V
     - wcs
   * - fast_hot_low
     - ff
     - 105 C
     - 1.08 V
     - bcs
   * - fast_cold_wcs
     - ff
     - -40 C
     - 1.32 V
     - wcs

``make crossed`` runs every bench of ``benches/crossed.toml`` at every crossing with ``signoff sim``, four runs at a time, and collects what each run prints in ``build/crossed/summary.txt``. It took 29 minutes and 106 CPU-minutes. That configuration sits outside ``signoff/`` because CI runs every configuration there. Unless a table says otherwise, the figures below were printed by one ``make crossed`` run on the cells of the commit that adds this file, in which all 55 runs finished.

Array and VCO core
------------------

The first array failed here. On the cells of the first receiver, in runs made before this sweep, with the LO wire loads of the shared ``lochain`` subcircuit, the ``array`` bench put code 0 at 864.8 MHz at fast_cold_wcs, below 870 MHz, and code 15 at 838.8 MHz at slow_cold_bcs, 1.2 MHz inside 840 MHz. At ff, 105 C, 1.32 V with passives wcs code 0 was at 871.2 MHz. The crossings add the varactor oxide corner to the cmim corner, so the centre moves by about 50 MHz between them. The array was widened and recentred on the extracted core (note 'Array span at the crossed corners'), and ``signoff/crossed.toml`` now holds the three array rows of the drawn core at every crossing in CI, with the ends drawn 3 MHz inside the specification's.

``vco`` bench, the extracted core alone with its next stages' loads, the bench of the rows in ``signoff/crossed.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 15
     - Code 0
     - Largest step
     - Result
   * - slow_cold_bcs
     - 836.6 MHz
     - 915.4 MHz
     - 5.97 MHz
     - met, 3.4 MHz inside 840 MHz
   * - slow_hot
     - 829.2 MHz
     - 927.2 MHz
     - 7.63 MHz
     - met
   * - fast_hot_wcs
     - 797.2 MHz
     - 884.8 MHz
     - 6.75 MHz
     - met
   * - fast_hot_low
     - 822.3 MHz
     - 897.9 MHz
     - 5.89 MHz
     - met
   * - fast_cold_wcs
     - 789.8 MHz
     - 874.2 MHz
     - 6.51 MHz
     - met, 4.2 MHz above 870 MHz

``array`` bench, the receiver's LO chain (the extracted core in ``lochain`` with the top level's LO wire loads, the divider and the mixer's LO port):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 15
     - Code 0
     - Largest step
     - Monotonic, division by 4
   * - slow_cold_bcs
     - 834.4 MHz
     - 912.6 MHz
     - 5.93 MHz
     - yes, yes
   * - slow_hot
     - 825.9 MHz
     - 922.0 MHz
     - 7.48 MHz
     - yes, yes
   * - fast_hot_wcs
     - 794.3 MHz
     - 880.7 MHz
     - 6.67 MHz
     - yes, yes
   * - fast_hot_low
     - 819.0 MHz
     - 893.5 MHz
     - 5.75 MHz
     - yes, yes
   * - fast_cold_wcs
     - 788.1 MHz
     - 871.6 MHz
     - 6.46 MHz
     - yes, yes

The receiver's LO chain carries the top level's estimate of 30 fF on each LO wire, which the core alone does not, so its codes sit 2 to 3 MHz lower. Code 0 at fast_cold_wcs is then 1.6 MHz above 870 MHz, inside the specification's limit but short of the 3 MHz aim, which holds on the core alone. Moving the codes up would take code 15 of the core alone at slow_cold_bcs past its 837 MHz row, so the shortfall is listed in ``signoff/pending``.

Small blocks
------------

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - slow_cold_bcs
     - slow_hot
     - fast_hot_wcs
     - fast_hot_low
     - fast_cold_wcs
   * - ``bias`` (leaves the zero state)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``power`` (header drop at most 25 mV)
     - 19.9 mV
     - 19.6 mV
     - 10.1 mV
     - 14.0 mV
     - 8.1 mV
   * - ``power`` (rst_n falls on a 100 ns pulse)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``sleep`` (at most 2 uA)
     - 0.0001 uA
     - 0.035 uA
     - 0.313 uA
     - 0.297 uA
     - 0.0036 uA
   * - ``startup`` (at most 0.5 us)
     - 0.307 us
     - 0.359 us
     - 0.189 us
     - 0.242 us
     - 0.149 us
   * - ``detector`` (decisions 1, 0, 1 at code 0010, first detector)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``detector`` (trip against the replica, whole decision, code 0010, first detector)
     - 187, 198 mV
     - 146, 153 mV
     - 202, 213 mV
     - 112, 123 mV
     - 236, 240 mV
   * - ``detector`` (decisions 1, 0, 1 at code 0001, drawn detector, CI)
     - yes
     - no, high with no input
     - yes
     - no, high with no input
     - yes
   * - ``detector`` (trip against the replica, whole decision, code 0001, drawn detector, CI)
     - 136, 141 mV
     - 0, 0 mV
     - 105, 111 mV
     - 0, 0 mV
     - 181, 181 mV
   * - ``divider`` (division by 4 at codes 0 and 15)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - ``noise`` (input reflection at most -10 dB, first read by the ``frontend`` bench)
     - -23.4 dB
     - -17.6 dB
     - -20.1 dB
     - -24.6 dB
     - -22.2 dB

Every small block met its rows at every crossing on the first detector, strapped to code 0010. The model of errors and noise then moved the strap to code 0001, with the detector's filter capacitors doubled and its offset resistor at 940 kohm (note 'Strapped threshold outside the model's window'). Its rows in ``signoff/crossed.toml`` come from the CI run of commit c1fa71c. The input reflection moved from the ``frontend`` bench into the ``noise`` bench's AC run, and ``signoff/crossed.toml`` read the same five figures at every crossing in the CI runs of e8dc6bf and 660e75c. At slow_hot and fast_hot_low, the hot crossings at 1.08 V, the offset from the resistor, which follows ``vdd_det``, falls below the followers' current-ratio term, which follows n Ut, so code 0001 decides high with no input. That row is pending. In the first ``divider`` runs under mismatch, before this sweep, 2 of 10 samples at slow_cold divided by 2, and the second stage was widened (note 'Divider second stage transparent under mismatch').

Receive chain
-------------

The receive chain's conversion gain and the IF amplifier's response were run at every crossing in CI through ``signoff/crossed.toml``, which keeps both cases because they fail there. Figures from that configuration's ``noise`` and ``ifamp`` benches in the CI run of 4f3bec3, with the LO from the drawn core at code 0111, the signal placed 14 MHz from it and the image-side tone 8 MHz on the other side:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conversion gain
     - NF (estimate)
     - IF edges
     - Noise bandwidth
     - Offset loop margin
   * - slow_cold_bcs
     - 65.2 dB
     - 11.2 dB
     - 1.62, 38.2 MHz
     - 37.8 MHz
     - 104 deg
   * - slow_hot
     - 67.2 dB
     - 12.6 dB
     - 1.09, 26.2 MHz
     - 26.7 MHz
     - 104 deg
   * - fast_hot_wcs
     - 68.5 dB
     - 11.9 dB
     - 1.14, 26.7 MHz
     - 27.8 MHz
     - 105 deg
   * - fast_hot_low
     - 64.1 dB
     - 12.7 dB
     - 1.50, 36.4 MHz
     - 37.7 MHz
     - 103 deg
   * - fast_cold_wcs
     - 71.6 dB
     - 10.2 dB
     - 1.25, 28.7 MHz
     - 28.6 MHz
     - 107 deg

The IF edges, the offset loop margin and the noise figure meet their rows at every crossing. Two cases fail and stay in ``signoff/pending`` with their figures. The conversion gain spans 64.1 to 71.6 dB over the crossings against a 3 dB window of 66.5 to 69.5 dB (note 'Receive chain gain over the corners'), and 65.8 to 69.1 dB at the locked corners, which the window no longer holds either. Until the CI run of 851b53c the bench's image-side tone sat 1 MHz from the signal and leaked into its reading by up to 1.7 dB (note 'Image-side tone leaking into the conversion gain'), which had put the locked corners at 67.2 to 68.9 dB and fast_cold_wcs at 73.0 dB. The noise bandwidth is over 28 MHz at slow_cold_bcs, fast_hot_low and fast_cold_wcs, because every IF pole follows rppd times cmim (note 'IF noise bandwidth against the resistor and capacitor corners').

At fast_hot_low the ``noise`` run first stalled at its operating point. Magic extracts each rhigh body of the drawn core as a node of its own that only wire capacitance ties to the rest, so the matrix was singular there. Every configuration now gives each node 1 Tohm to ground (``rshunt``), which the ``bias``, ``detector``, ``power`` and ``startup`` decks already did.

The same figures came out of the ``make crossed`` run for ``noise``, ``ifamp`` and ``vco``, on the same cells.
