# talwake

talwake is an 868.3 MHz OOK wake-up receiver, a hard IP block for IHP SG13G2. A sensor node enables it for a few microseconds at a time. At every enable a counting calibration tunes the LC VCO's capacitor array on transistors, so the receiver is calibrated and listening within 10 us at every corner from -40 to 105 C and from 1.08 to 1.32 V, without a PLL.

The receiver downconverts the channel to a 14 MHz IF with the LO at 854.3 MHz. It is built from 1.2 V sg13_lv MOS with sg13_hv PMOS power headers. Leaf cells are xschem schematics, the top level is hand-written SPICE, and the calibration controller is synthesisable SystemVerilog that ngspice runs through d_cosim and Verilator. The VCO core with its capacitor array is drawn in Magic, and every bench of the receiver simulates it as extracted.

## Block diagram

```
 rf_in ──► lna ──► mixer ──► ifamp ──► detector ──► decision ─┐
                     ▲                    ▲ comp_clk           │
                     │ lo_p, lo_n         │                    ▼
    coil ══► vco ────┴────► divider ──► lo_div4 ──────► controller ──► ready, mark, code[3:0]
              ▲ code[3:0]                                   ▲ ref_clk, rst_n, target[7:0]
              └─────────────────────────────────────────────┘
 enable ──► power (headers, rail-good reset, output clamps) ──► vdd_lna ... vdd_dig, rst_n
 bias (constant-gm reference) ──► vbn ──► every block
```

| Cell | Source | Function |
|---|---|---|
| `lna` | `xschem/lna.sch` | common-gate LNA with resistive load, matched to 50 ohm, biased by a constant-gm loop of its own device |
| `mixer` | `xschem/mixer.sch` | single-balanced active mixer, LO taken from the tank, transconductor biased by a constant-gm loop of its own device |
| `vco` | `xschem/vco.sch`, `layout/vco.tcl` | complementary cross-coupled LC VCO, 4-bit cap_cmim array and its drivers, fourteen fixed-bias varactors, drawn |
| `divider` | `xschem/divider.sch` | CML divide-by-4 with CML to CMOS output |
| `ifamp` | `xschem/ifamp.sch` | resistively loaded differential stages with DC-offset feedback |
| `detector` | `xschem/detector.sch` | envelope detector with replica, threshold DAC, StrongARM comparator, SR latch, and a filter bypass after a high decision on a strong mark |
| `bias` | `xschem/bias.sch` | self-biased constant-gm reference with start-up |
| `power` | `xschem/power.sch` | sg13_hv PMOS headers, rail-good reset, output clamps |
| `coil` | `spice/coil.spice` | lumped 10 nH coil with a Q of 10, outside the core |
| `lochain` | `spice/lochain.spice` | the VCO, coil, divider and the wire loads between them, used by the top level and every bench that needs the LO |
| `talwake` | `spice/talwake.spice` | top level |
| `talwake_ctrl` | `rtl/talwake_ctrl.sv` | calibration controller, cosimulated behind `spice/talwake_ctrl.spice` |

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | always-on 1.2 V supply and ground |
| `rf_in` | in | RF input, 50 ohm |
| `ref_clk` | in | 16 MHz reference |
| `enable` | in | high to wake, calibrate and listen |
| `target7` ... `target0` | in | count target, 214 for the 868.3 MHz channel (one count is 4 MHz of LO, and 214 counts are 856 MHz, 1.7 MHz above the ideal LO of 854.3 MHz) |
| `threshold3` ... `threshold0` | in | detector threshold code, strapped to 0001 |
| `ready` | out | calibrated and listening |
| `mark` | out | registered decision, one per microsecond |
| `code3` ... `code0` | out | array code selected by the calibration |

## Results

Every figure below was printed by `signoff run` in the CI run of commit 660e75c ('make installs the Python packages into build/venv and every Python step uses it'), `.ci/run` on a clean clone on a machine with 8 cores. The CI run of e8dc6bf, the commit before it, printed the same figures. The corners are tt (27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, passives wcs) and fast_hot (ff, 105 C, 1.32 V, passives bcs). The VCO core is drawn, and every bench that holds it simulates the netlist extracted from its layout, with its varactors added back from their drawn terminals. Every other block is simulated as its schematic, with the kit's junction areas and estimated wire loads. Rows of the model are computed by the model from its own block runs at that corner. The source column says which. The datasheet for users of the block, with its curves, is `doc/datasheet.rst`.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Enable to ready, whole circuit | at most 10 us (stretch 7 us) | 6.03 us | 6.09 us | 6.03 us | `wake` | extracted core |
| LO after calibration, distance from 854.3 MHz | at most 12 MHz | 0.91 MHz (code 7) | 2.39 MHz (code 9) | 3.37 MHz (code 5) | `wake` | extracted core |
| Two 101 patterns at -50 dBm, compared 0.75 and 0.5 bit into their bits, detected after wake and calibration | detected | yes | yes | yes | `wake` | extracted core |
| Listen power | at most 8.6 mW at tt | 6.07 mW | 3.14 mW | 10.89 mW | `wake` | extracted core |
| Lowest LO over the 16 codes, receiver's LO chain | at most 840 MHz | 813.5 MHz | 817.9 MHz | 811.1 MHz | `array` | extracted core |
| Highest LO over the 16 codes, receiver's LO chain | at least 870 MHz | 896.3 MHz | 911.0 MHz | 883.7 MHz | `array` | extracted core |
| Largest step between adjacent codes, receiver's LO chain | at most 8 MHz | 6.34 MHz | 7.16 MHz | 5.67 MHz | `array` | extracted core |
| Lowest, highest LO and largest step, core alone | 840, 870, 8 MHz | 815.5, 899.2, 6.41 MHz | 819.3, 913.0, 7.30 MHz | 813.6, 887.1, 5.76 MHz | `vco` | extracted core |
| Noise figure with image noise (estimate) | at most 18 dB | 11.2 dB | 11.3 dB | 12.2 dB | `noise` | extracted core |
| Sleep current | at most 2 uA at fast_hot | | | 0.31 uA | `sleep` | extracted core |
| Missed marks at -70 dBm and 1 Mb/s | at most 1e-3 | 6.7e-33 | 1.8e-6 | 2.0e-17 | `model` | model |
| False marks per ms of noise | at most 1e-3 | 2.7e-37 | 1.3e-105 | 3.3e-9 | `model` | model |
| Missed and false marks, worst of 10 mismatch samples at tt | at most 1e-3 | missed 1.1e-2 (sample 8) and 2.9e-3 (sample 9), unmet; false 1.0e-31 (sample 4) | | | `model` | model |
| 10-mark burst at -70 dBm detected | detected | yes | yes | yes | `model` | model |
| Model's LO at the code that the LO chain selects, against that chain | at most 3 MHz | 0.006 MHz (code 7) | 0.005 MHz (code 9) | 0.001 MHz (code 5) | `model` | model and extracted core |
| Sensitivity (stretch) | at most -75 dBm | -74.7 dBm, unmet | -71.6 dBm, unmet | -74.2 dBm, unmet | `model` | model |
| Enable to bias and VCO amplitude within 10% | at most 0.5 us | 0.22 us | 0.34 us | 0.18 us | `startup` | extracted core |
| Offset loop phase margin | at least 45 deg | 105.1 deg | 104.4 deg | 105.2 deg | `ifamp` | schematic |
| Controller bench failures, and unknown outputs after reset | none | 0 and 0, no corner | | | `logic` | RTL in Icarus |
| Controller setup and hold slack, slow and fast Liberty with a 5% derate | at least 0 | 1.867 ns and 0.060 ns, the worse corner of each | | | `flow` | routed controller |
| Controller routing, antenna and electrical rule violations | none | 0 | | | `flow` | routed controller |
| Conversion gain from `rf_in` to the IF output | 66.5 to 69.5 dB (own) | 69.1 dB | 65.8 dB, unmet | 67.1 dB | `noise` | extracted core |
| IF lower and upper -3 dB edges | at most 2 MHz, at least 26 MHz (own) | 1.38, 32.4 MHz | 1.11, 26.7 MHz | 1.69, 38.9 MHz | `ifamp` | schematic |
| IF noise bandwidth | at most 28 MHz (own) | 32.7 MHz, unmet | 26.5 MHz | 40.2 MHz, unmet | `ifamp` | schematic |
| Input reflection at 868.3 MHz | at most -10 dB (own) | -23.1 dB | -17.1 dB | -25.7 dB | `noise` | extracted core |
| Largest header drop | at most 25 mV (own) | 12.6 mV | 19.6 mV | 10.1 mV | `power` | schematic |
| Ready fall after enable falls, and recalibration after a 100 ns enable-low pulse | at most 20 ns, at least 5.5 us (own) | 0.65 ns, 5.94 us | 0.93 ns, 5.94 us | 0.46 ns, 6.00 us | `rewake` | schematic, controller |
| Detector decisions 1, 0, 1 at code 0001 | all read (own) | yes | yes | yes | `detector` | schematic |
| Detector decisions over 10 mismatch samples, and the spread of the decision trip | all read, sigma at most 15 mV (own) | all read, 9.1 mV | | | `detector` | schematic |
| 101 patterns at -50 dBm through the IF amplifier and detector, compared 0.1, 0.3, 0.5, 0.7 and 0.9 bit into the bits | all read (own) | 0.1 bit unmet | 0.1 bit unmet | yes | `phases` | schematic |

The two rows on 101 patterns at -50 dBm are from `signoff sim` runs of the `wake` and `phases` benches on commit e8b3779, which gave the detector its bypass after strong marks. The row on mismatch samples is from the CI run of 60d4ce6. The rest of the table predates those changes and the second `wake` pattern.

The flow's slack at each corner is 1.867 ns (slow) and 3.094 ns (fast) for setup and 0.213 ns (slow) and 0.060 ns (fast) for hold. The listen power limit holds at the typical corner only. At fast_hot the bias reference gives 1.6 times its typical unit current, and every block follows it. The `rewake` bench clocks the controller from a bench source in place of the divider and holds no VCO.

The conversion gain misses its window at slow_cold. The `noise` bench read it 1.6 dB high there until its image-side tone was moved from 1 MHz to 6 MHz away from the signal (note 'Image-side tone leaking into the conversion gain'), and the gain follows the bias current and temperature, as the crossed corners show. The IF noise bandwidth misses 28 MHz at tt and fast_hot, because every pole of the IF passband follows an rppd resistor times a cap_cmim capacitor, which move together by about 1.5 times between the wcs and bcs corners while the upper edge must stay at 26 MHz or above. Three recorded attempts are in the note 'IF noise bandwidth against the resistor and capacitor corners'. The row stands in `signoff/pending` with its figures.

### Drawn core

`signoff/vco.toml` holds the drawn core alone, with the coil and its next stages as kit capacitors: zero DRC errors in the kit's KLayout deck, an LVS match of 62 devices and 9 ports, and the figures in the row 'core alone' above. The core is 137 um by 185 um. Its drawn wiring adds about 0.07 pF across the tank, against the 0.02 pF that the schematic once estimated, which took code 0 down by about 12 MHz. The array was centred on the extracted core for that reason. A picture of the layout is in `doc/vco_layout.png`.

### Crossed corners

The array's ends are decided at the crossed corners, where the varactor oxide and the cmim corners move the same way. `signoff/crossed.toml` runs the drawn core alone there in CI with its ends held 3 MHz inside the specification's. The table gives the CI run of 660e75c:

| Crossing | Code 15 | Code 0 | Largest step |
|---|---|---|---|
| slow_cold_bcs (ss, -40 C, 1.08 V, bcs) | 836.6 MHz | 915.4 MHz | 5.97 MHz |
| slow_hot (ss, 105 C, 1.08 V, wcs) | 829.2 MHz | 927.2 MHz | 7.63 MHz |
| fast_hot_wcs (ff, 105 C, 1.32 V, wcs) | 797.2 MHz | 884.8 MHz | 6.75 MHz |
| fast_hot_low (ff, 105 C, 1.08 V, bcs) | 822.3 MHz | 897.9 MHz | 5.89 MHz |
| fast_cold_wcs (ff, -40 C, 1.32 V, wcs) | 789.8 MHz | 874.0 MHz | 6.48 MHz |

The same configuration holds the cases that fail at the crossings, and each stands in `signoff/pending`. In the same run the noise bandwidth was 37.9, 26.7, 27.8, 37.7 and 28.6 MHz at the five crossings in the order of the table, and the input reflection -23.4, -17.6, -20.1, -24.6 and -22.2 dB. The conversion gain was 65.2, 67.2, 68.5, 64.1 and 71.6 dB, against the 3 dB window of 66.5 to 69.5 dB, which the locked corners no longer hold either (65.8 to 69.1 dB). The detector at the strapped code 0001 read 1, 0, 1 at slow_cold_bcs, fast_hot_wcs and fast_cold_wcs with decision trips of 141, 111 and 181 mV, and decided high with no input at slow_hot and fast_hot_low. The other blocks' short benches at the crossings are recorded in `doc/crossed.rst`.

### Detection and the strapped threshold

The detector compares a peak follower of the IF output against a replica whose offset is set by a resistor from `vdd_det` and by the threshold DAC. The receiver is strapped to code 0001, chosen with the model of errors and noise so that one code serves every locked corner. In two of the ten mismatch samples at tt it misses more than 1e-3 of the marks at -70 dBm. Code 0010, strapped before, tripped at 0.71 to 0.88 of the -70 dBm envelope, which left an isolated mark's response window shorter than a bit, and the model gave missed marks of 4.9e-2 to 0.16 at the locked corners. The codes below it were too far apart, so the detector's filter capacitors were doubled to 2 pF, which lengthens its memory and averages more of the envelope's noise, and its offset resistor went from 850 to 940 kohm. The note 'Strapped threshold outside the model's window' has the steps.

| Corner | Envelope at -70 dBm | Decision trip | Trip over envelope | Noise sigma | Averaged samples | Window of a -70 dBm mark |
|---|---|---|---|---|---|---|
| tt | 314 mV | 129 mV | 0.41 | 28.3 mV | 12.3 | 0.07 to 1.27 us |
| slow_cold | 232 mV | 136 mV | 0.58 | 20.5 mV | 13.6 | 0.18 to 1.26 us |
| fast_hot | 233 mV | 98 mV | 0.42 | 27.7 mV | 6.6 | 0.04 to 1.19 us |

The envelope is the model's: the available power of the 50 ohm source, times the gain from that power to the IF output, times the IF response at the channel's IF. The trip is the comparator's, untrimmed, from the model's own detector run. At the hot crossings at 1.08 V (slow_hot and fast_hot_low) the trip of code 0001 falls to zero and the detector decides high with no input. That row of `signoff/crossed.toml` is pending, because the offset follows `vdd_det` while the followers' current ratio follows n Ut, and neither strap nor resistor fixes both ends.

### Strong marks

The comparator's phase to the data is set by the release of reset, so a space must read low however early in the bit its comparison falls. After a -50 dBm mark the IF amplifier limits and `detected` sits about 185 mV above its no-input level, against a trip of 7.5 to 22.5 mV, which R3 with C4 alone takes most of a bit to undo. A continuous comparator flags `detected` more than 40 to 60 mV above `reference`, and a latch set by that flag and a high decision bypasses R3 with a transmission gate and 3 kohm, so that C4 follows the peak node within about 6 ns until the next decision that reads low. In the model's detector runs of e8b3779, rerun with the latch's output saved, the -70 dBm mark and the 10-mark burst rise at most 30, 41 and 47 mV above `reference` at slow_cold, tt and fast_hot and never set the latch, so every decision made from a low state, which sets the missed and false marks, sees the whole 0.16 us filter, and the rectified ripple of a weak mark cannot reach a second decision. The marks of the sweep at -67 dBm and above set it. The flag's level of 40 to 60 mV is that of a DC sweep of the comparator alone at the locked corners' process and temperature.

The `phases` bench drives the IF amplifier and detector from the mixer's output impedance with five 101 patterns at the IF of -50 dBm (12 mV differential peak at 14 MHz), compared 0.1 to 0.9 bit into their bits, and the `wake` bench sends a second 101 pattern compared 0.5 bit into its bits after the one compared 0.75 bit in. The table gives `detected` minus `reference` at the comparison inside each space, from their runs on e8b3779:

| Corner | 0.1 bit | 0.3 bit | 0.5 bit | 0.7 bit | 0.9 bit | `wake`, both patterns |
|---|---|---|---|---|---|---|
| tt | +9.6 mV, reads 1, 1, 1 | -8.1 mV | -11.0 mV | -12.6 mV | -13.6 mV | detected, at 0.74 and 0.49 bit |
| slow_cold | +11.1 mV, reads 1, 1, 1 | -12.9 mV | -14.7 mV | -15.9 mV | -16.8 mV | detected, at 0.81 and 0.56 bit |
| fast_hot | -0.5 mV | -11.2 mV | -10.8 mV | -10.6 mV | -10.6 mV | detected, at 0.74 and 0.49 bit |

At 0.1 bit the comparison falls 85 ns after the IF burst ends, when the IF output still carries a differential step of about 70 mV from its offset loop, which the follower pair takes for envelope. The row `detector_phases` stands in `signoff/pending` for that phase, with the designs tried in the note 'Strong marks read twice when the comparator samples early in the bit'.

### Receive chain

The conversion gain from `rf_in` to the IF output must hold 66.5 to 69.5 dB at every locked corner and crossing. The LNA's common-gate device and the mixer's transconductor take their bias from constant-gm loops built from one-finger units of their own type and length (0.13 um), so their gm follows 1/R of an rppd resistor like their loads and each gain is a ratio of rppd resistors. In the LNA a unit diode and eight units over an rppd are closed by a PMOS mirror, a wide cascode keeps the degenerated device's drain voltage off the supply, and the loop feeds the replica that sets the common-gate device's gate. The LNA's PMOS bleed is gone. In the mixer the two loop devices have their drains on matched PMOS diodes, because at 0.13 um the drain current rises about 60% from 0.3 to 0.7 V of drain voltage, the tail is an rppd resistor, and the switch bias comes from a replica stack. The mixer's ripple capacitor now puts its pole near 100 MHz, and a larger capacitor in the IF amplifier's input filter takes over the role of its old 35 MHz pole. The `loops` bench breaks each new loop at a gate with a series voltage and a shunt current and prints its return ratio at every locked corner.

The shares of the gain over the eight corners, from the `noise` bench (the LNA's share is the gain from `rf_in` to the transconductor gate), before the change in the CI run of bc1147c and after it in `signoff sim` runs of the `noise` bench on the cells of a35159e (fast_cold_wcs from the CI run of 1b23cf1, whose cells are the same):

| Corner | LNA | Mixer | IF amplifier | Conversion gain |
|---|---|---|---|---|
| tt | 10.8 to 11.0 dB | 11.7 to 10.6 dB | 46.7 to 46.7 dB | 69.1 to 68.2 dB |
| slow_cold | 9.8 to 10.6 dB | 10.0 to 10.1 dB | 46.1 to 45.9 dB | 65.8 to 66.6 dB |
| fast_hot | 10.6 to 11.1 dB | 9.8 to 10.7 dB | 46.7 to 46.9 dB | 67.1 to 68.7 dB |
| slow_cold_bcs | 9.2 to 10.4 dB | 10.5 to 10.7 dB | 45.5 to 45.5 dB | 65.2 to 66.6 dB |
| slow_hot | 9.8 to 10.7 dB | 11.1 to 10.3 dB | 46.3 to 46.1 dB | 67.2 to 67.1 dB |
| fast_hot_wcs | 11.3 to 11.5 dB | 10.2 to 10.2 dB | 47.0 to 47.0 dB | 68.5 to 68.8 dB |
| fast_hot_low | 9.4 to 10.4 dB | 9.8 to 10.5 dB | 44.9 to 45.0 dB | 64.1 to 65.9 dB |
| fast_cold_wcs | 11.7 to 11.7 dB | 12.0 to 9.9 dB | 48.0 to 47.9 dB | 71.6 to 69.5 dB |
| Spread | 2.5 to 1.3 dB | 2.2 to 0.8 dB | 3.0 to 2.9 dB | 7.5 to 3.6 dB |

The conversion gain now holds its window at the locked corners (66.6 to 68.7 dB) and misses it at fast_hot_low (65.9 dB) and, by 0.03 dB, at fast_cold_wcs (69.52 dB). What is left is the IF amplifier's, whose tails still take `vbn`. Its gain rises by 1.7 dB from 1.08 to 1.32 V, because the bias reference's current rises 11.5% with its supply, and it also follows temperature and the output conductance of its 0.13 um pairs, which run at a drain-source voltage equal to their gate-source voltage. A constant-gm loop of the pairs' own device held gm R within 8.4 to 9.4 but spread the gain 5.2 dB, an IF reference of the cell's own with 4 um devices moved the spread from 2.6 to 2.9 dB, and three designs that tune the loads from the reference clock with a gain servo did not settle (notes 'IF gain against the pairs' output conductance', 'IF gain against the supply' and 'IF edge tuned from the reference clock, not kept'). The row `crossed_gain` stands in `signoff/pending`. The NF estimate fell by 0.7 to 1.9 dB at the eight corners (10.3, 10.1 and 10.6 dB at tt, slow_cold and fast_hot), mostly with the new LNA bias.

### Room for the trip

One strapped trip T, referred to the envelope at the IF output, must lie above the noise condition T_min at every corner and below A/2, half the -70 dBm envelope. T_min is the trip at which noise alone gives 1e-3 false marks per ms under the model's law, the mean square of N averaged envelope samples. The room is W = A/(2 T_min), and it depends only on A/sigma and N. Every spread that the trip does not follow divides it, so a spread by a factor k takes a share ln k / ln W of the room, and the shares of all spreads must add up to less than 1. The `model` bench prints A, sigma, N, T_min, A/2, W and the share of a 3 dB gain window at every locked corner and mismatch sample. `make budget` runs the model without its LO chain run at the five crossings, and `doc/budget.py` writes the table below from both.

Before the receive chain was changed, with the locked corners from the CI run of bc1147c and the crossings from `make budget` on the same cells. The share is that of the conversion gain's spread over the eight rows, 7.5 dB or a factor of 2.38.

| Corner | Gain | A | sigma | N | T_min | A/2 | W | Share of W | Trip |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.1 dB | 314 mV | 28.3 mV | 12.3 | 69 mV | 157 mV | 2.26 | 1.06 | 129 mV |
| slow_cold | 65.8 dB | 232 mV | 20.5 mV | 13.6 | 49 mV | 116 mV | 2.38 | 1.00 | 136 mV |
| fast_hot | 67.1 dB | 233 mV | 27.7 mV | 6.6 | 78 mV | 116 mV | 1.48 | 2.19 | 98 mV |
| slow_cold_bcs | 65.2 dB | 175 mV | 20.0 mV | 10.5 | 51 mV | 88 mV | 1.73 | 1.58 | 136 mV |
| slow_hot | 67.2 dB | 206 mV | 26.8 mV | 10.8 | 67 mV | 103 mV | 1.53 | 2.04 | none (the comparator decided high from the start of the ramp) |
| fast_hot_wcs | 68.5 dB | 230 mV | 29.5 mV |  |  | 115 mV |  |  | none (ngspice exited with 1) |
| fast_hot_low | 64.1 dB | 148 mV | 20.9 mV | 6.9 | 59 mV | 74 mV | 1.26 | 3.73 | none (the comparator decided high from the start of the ramp) |
| fast_cold_wcs | 71.6 dB | 331 mV | 32.0 mV | 15.5 | 74 mV | 166 mV | 2.23 | 1.08 | 179 mV |

At the locked corners the model takes the IF at the code that its search selects. At the crossings it has no LO chain run and takes the IF at 14 MHz moved by the 10.7 MHz LO error budget to its worse side (24.7 MHz), which lowers A by 0.9 to 1.6 dB against a 14 MHz IF. At slow_hot and fast_hot_low the detector decides high with no input, so the model has no trip there, and at fast_hot_wcs its detector run stops at 14.4 us with a time step too small at `vdd_det`. The gain's spread alone takes the whole room or more at every row where W is known.

After the change, on the cells of a35159e, with every row from the model without its LO chain run (the locked corners from `benches/model_rates.toml` and the crossings from `make budget`), so that every row takes its IF at 24.7 MHz. The share is that of the gain's spread over the eight rows, now 3.6 dB or a factor of 1.52.

| Corner | Gain | A | sigma | N | T_min | A/2 | W | Share of W | Trip |
|---|---|---|---|---|---|---|---|---|---|
| tt | 68.2 dB | 244 mV | 24.0 mV | 11.4 | 60 mV | 122 mV | 2.04 | 0.58 | 129 mV |
| slow_cold | 66.6 dB | 192 mV | 18.7 mV | 13.0 | 45 mV | 96 mV | 2.13 | 0.55 | 136 mV |
| fast_hot | 68.7 dB | 255 mV | 27.4 mV | 8.1 | 74 mV | 127 mV | 1.73 | 0.76 | 98 mV |
| slow_cold_bcs | 66.6 dB | 206 mV | 19.3 mV | 10.6 | 49 mV | 103 mV | 2.11 | 0.56 | 136 mV |
| slow_hot | 67.1 dB | 206 mV | 23.1 mV | 10.3 | 59 mV | 103 mV | 1.75 | 0.74 | none (the comparator decided high from the start of the ramp) |
| fast_hot_wcs | 68.8 dB | 246 mV | 26.3 mV |  |  | 123 mV |  |  | none (ngspice exited with 1) |
| fast_hot_low | 65.9 dB | 186 mV | 19.8 mV | 6.8 | 56 mV | 93 mV | 1.67 | 0.81 | none (the comparator decided high from the start of the ramp) |
| fast_cold_wcs | 69.5 dB | 273 mV | 24.4 mV | 14.7 | 57 mV | 137 mV | 2.39 | 0.48 | 179 mV |

The room at fast_hot grew from 1.48 to 1.73, because the lower NF and the higher gain there raise A/sigma, and the gain's spread now takes half to four fifths of the room instead of all of it. The trip of code 0001 lies above A/2 at tt, slow_cold, slow_cold_bcs and fast_cold_wcs on this 24.7 MHz basis and fails at the two hot crossings at 1.08 V, and the detector's own drift, mismatch and offset still have to fit in what is left. Those belong to the issue on the detector's trip.

### Model of errors and noise

The model in `model/` is run by the `model` bench (`benches/model_run.py`), once at each locked corner and once in each of ten mismatch samples at tt. It simulates its blocks through the corner's models and netlists and then computes the rates in closed form.

| Run | Deck | Gives |
|---|---|---|
| Per-code LO | `benches/array.sp` | the LO at each of the 16 codes, from zero crossings of a transient of the loaded VCO |
| Front end | `benches/noise.sp` with a 0.5 us gain window | the gain from the source's available power to the IF output at a 14 MHz IF, and the output noise density there, image included |
| IF response | `benches/ifamp.sp` | the IF amplifier's gain from 0.1 to 1000 MHz |
| Detector | `benches/model_detector.sp` | the static transfer and the untrimmed decision trip from a slow ramp, and each mark's response at the comparator, for seven levels and a 10-mark burst |
| LO chain | `benches/model_chain.sp` | the code that the controller selects on transistors, and the LO at it |

The count of a trial is the number of `lo_div4` edges in 16 reference cycles, n = f/(4 MHz) rounded down or up with the window's phase. The search keeps bit k when n exceeds the target and finally takes the nearer of the last trials above and at or below the target. The model runs it over every count that the uncertainty allows and reports the most likely code and the largest LO error over the codes that can be selected. The IF is 868.3 MHz minus the LO, and the envelope at the IF output is A = sqrt(2 x 50 ohm x P) x G x H(f_IF)/H(14 MHz). The noise there has sigma^2 = S(14 MHz) x B, where B is the integral of |H(f)/H(14 MHz)|^2.

The detector is taken as the mean square of N independent envelope samples, with N = 2 B tau and tau the 20% to 80% rise of the -70 dBm mark at the comparator. A decision reads low with probability F(N T^2/sigma^2; 2N, N a^2/sigma^2), the noncentral chi-square law, which is the Rician law for N = 1, where a is the mark's response at that instant expressed as the steady envelope that would give it, and T is the decision trip. Noise alone reads high with probability Q(N, N T^2/(2 sigma^2)), the gamma law, Rayleigh for N = 1. One decision is made per microsecond at a phase uniform over the bit. The decisions that fall inside a mark's window, where its response exceeds the trip, are credited to that mark, and the mark is missed when all of them read low. The miss rate is this, averaged over 2,000 phases, for an isolated -70 dBm mark between spaces. False marks per ms are 1,000 times the false rate of one decision. The burst is detected when all ten marks of a 1010... burst are found with a probability of at least 0.99, which ten marks at the miss limit give. The sensitivity is the lowest level of the sweep, interpolated in the logarithm of the miss rate, at which both rates meet 1e-3. The agreement is the distance between the model's LO at the code that the LO chain selects and the LO that the chain runs at.

A unit test compares the closed form with a seeded Monte Carlo of a linear envelope through a first-order filter of the same memory. There the closed form is on the safe side for false marks and reads misses low by two to four times, which the rates below leave room for. In mismatch samples the per-code transients and the LO chain run are skipped, the IF is taken at 14 MHz moved by the LO error budget of 10.7 MHz to its worse side (24.7 MHz at tt), and the detector run stops after the ramp and the -70 dBm mark. The log says so.

The model's inputs at each corner, from the same CI run:

| Corner | Selected code (chain's) | LO error | Gain from available power | IF | Noise density at the IF output | Noise bandwidth | Detector tau |
|---|---|---|---|---|---|---|---|
| tt | 7 (7) | 5.69 MHz | 69.6 dB | 8.3 MHz | 4.73 uV/rtHz | 35.8 MHz | 171 ns |
| slow_cold | 8 (9) | 3.79 MHz | 66.9 dB | 10.2 MHz | 3.69 uV/rtHz | 30.8 MHz | 221 ns |
| fast_hot | 5 (5) | 2.94 MHz | 67.2 dB | 11.1 MHz | 4.26 uV/rtHz | 42.2 MHz | 79 ns |

The per-code LO of each corner is in the `array` row above and in the curve of the datasheet. At slow_cold the model's most likely code is 8 and the controller on transistors selected 9, both within one count. The model's LO error is the largest over the codes that the count's uncertainty allows. At tt code 7 lies 0.34 MHz above the target, near a count boundary, so code 6 is possible too and sets the error and the IF. The `wake` bench measured 0.91, 2.39 and 3.37 MHz. Misses at other levels of the sweep at tt are 0.16 at -76 dBm and 1.1e-6 at -73 dBm, which sets the sensitivity of -74.7 dBm.

### Mismatch

Three rows of the project's own and the model's two mismatch rows run ten fixed-seed samples each, and the figures here are from the CI run of 60d4ce6. At tt, with the comparator, followers, replica and threshold DAC mismatched as separate instances, the detector read 1, 0, 1 in every sample. Its trip against the replica was 126 to 133 mV, and the decision trip, with the comparator's offset, 116 to 146 mV with a standard deviation of 9.1 mV. In the model's samples the gain from available power spread from 67.3 to 69.3 dB and the decision trip from 111 to 142 mV. Samples 8 and 9 missed 1.1e-2 and 2.9e-3 of their marks, against 1e-3, because their trips of 142 and 136 mV sit at 0.66 and 0.65 of their 215 and 209 mV envelopes at a 24.7 MHz IF. The row stands unmet in `signoff/pending`. At slow_cold, where the LO swing is lowest, the divider gave a quarter of the LO at codes 0 and 15 in every sample.

### Controller bench and flow

`tb/talwake_ctrl_tb.sv` runs the controller's RTL in Icarus around a reference model of the search. A behavioural LO drives `lo_div4` from a table of 16 code frequencies that falls with code, and the model accepts every code that a choice of floor or ceiling for each trial's count allows. The cases are 40 random tables from fixed seeds, both ends of the array, the target at 8 step midpoints, `decision` held high through calibration, searches cut short by `rst_n`, a 1 us drop of `rst_n` with a new table, and power-up from unknown and random register states followed by the rail-good reset. Every search is checked at the pins: the trial codes and their timing, the final code 0.5 us before ready, `ready`, `comp_clk` and `mark`. The reset test starts every register unknown, releases the reset after 0.5 us and counts unknown outputs over 415 reference cycles of calibration and listening. The controller needs the rail-good reset, as the note 'Controller started without a reset pulse' shows.

The `flow` bench takes `rtl/talwake_ctrl.sv` through the kit's stock OpenROAD flow (`flow/run.sh`) with the slow and fast Liberty, to a routed and filled layout of 579 cells on a 177 um square die, and reads each corner's slack and the violations from the flow's own reports. The SDC times `ref_clk` at 62.5 ns and `lo_div4` at 4.0 ns with a 5% derate. The count crosses from `lo_div4` into the reference domain as a two-cycle path, because it is read two reference cycles after the window closes. The violations are those of detailed routing, antennas and the final slew, capacitance and fanout checks. The KLayout check of the stock `drc` target is not run, because all 14 items that it reports on this block are chip-level density and fill rules. Synthesis keeps the state encoding (`-nofsm`), because Yosys's one-hot recoding lost the return of an unused state to idle.

### Whole-circuit run

The `wake` bench holds the whole receiver on transistors: 192 MOS and 14 varactors in the cells on e8b3779, of them 27 MOS in the extracted core, and one kit inverter that buffers the reference in the bench. Each run prints its cost with `rusage`.

| Corner | Accepted steps | Rejected steps | Newton iterations | Analysis time |
|---|---|---|---|---|
| tt | 406,025 | 0 | 1,352,614 | 1,716 s |
| slow_cold | 406,025 | 0 | 1,300,958 | 1,626 s |
| fast_hot | 406,025 | 0 | 1,364,189 | 1,768 s |

These are the CI run of 660e75c, with reltol 1e-3 (note 'Tolerance of the lo chain runs'), when the run ended at 10.1 us after one pattern. Every step is at the 25 ps maximum. With the second pattern the run ends at 14.1 us, and its `signoff sim` runs on e8b3779 took 566,841 to 566,844 accepted steps and 1.85 to 1.90 million iterations, in 1,941 to 1,983 s with six runs of it and two model runs on the 8 cores. The same deck at tt took 1,823 s on this machine with at most three other runs beside it. The CI runs of 4f3bec3 and e8dc6bf needed exactly the same steps and iterations, in 3,910 to 4,072 s and 1,883 to 1,955 s.

### Cost of CI

The CI run of 660e75c took 37.3 minutes and 220 CPU-minutes on 8 cores, and that of e8dc6bf 39.7 minutes and 246 CPU-minutes, both within the aim of 75 minutes and 450 CPU-minutes. The figures are from `/usr/bin/time` over `.ci/run` on a clean clone with an empty HOME. In the run of 660e75c the rows of `talwake` ended after 31 minutes and its fault phase took 6 more, while `crossed` took 18 minutes and `vco` 5 minutes on the last core.

| CI run | Wall minutes | CPU-minutes | Change before it |
|---|---|---|---|
| c1fa71c | 91.6 | 499 | |
| 851b53c | 87.0 | 474, of which about 15 were other runs on the machine in its last minutes | one noise transient with a 0.5 us window, array and `vco` benches at 55 ns a code (their step row then failed at slow_cold and the timing was taken back) |
| 4f3bec3 | 74.7, not complete | 475, of which about 10 were other runs | the LO chain runs at reltol 1e-3, the short configurations at nice 19 |
| e8dc6bf | 39.7 | 246 | the front-end transient removed, with the input match read by the `noise` bench's AC run, and every configuration on cores of its own at normal priority |
| 660e75c | 37.3 | 220 | the Python packages in `build/venv` |
| bc1147c | 38.1 | 232 | every target that runs Python waits for `build/venv`; the same figures |
| 78df2dd | 43.2 | not sampled | the LNA and mixer on bias loops of their own; failed `missed_marks_mismatch` |
| 1b23cf1 | 67.7 | not complete | the mixer's loop four times wider; failed, the held-switch operating point of `noise` at slow_cold timed out |
| 01a7d0a | 26.9 | 166 | the VCO rail cut for that operating point; green, with `wake` at 1,240 to 1,271 s a corner (62.8 CPU-minutes) and the model at 53.4 |
| ca54bb8 | 42.2 | 270 | the detector's strong-mark bypass, a second `wake` pattern (its run to 14.1 us) and the `phases` bench; green, with `noise` at slow_cold reaching its operating points only by ngspice's transient operating point |
| bf58da4 | stopped at 53 | not sampled | documents only; failed, the first operating point of `noise` at slow_cold ran to the bench's 30-minute limit (note 'Operating point of the noise bench at slow_cold after the strong-mark bypass') |
| 60d4ce6 | 48.3 | 253 | a nodeset for the detector's release latch in `noise`; green, with `wake` at 2,378 to 2,447 s a corner |

Most of the drop comes from the machine rather than from the change. The three `wake` runs needed exactly the iterations of the run of 4f3bec3 but under half its CPU time. This machine runs the `wake` deck at tt in 30.4 CPU-minutes with at most three other runs beside it, against 42 to 51 on the machine of the earlier runs, and it loses about a fifth of each run's speed when every core is busy (eight copies of a 0.7 us piece of `wake` took 1.22 times the CPU of one alone, and fourteen copies no more), against about a third there. On a machine like that one this CI would need roughly twice the CPU-minutes. The change itself removed the `frontend` bench (16.7 CPU-minutes in the run of 4f3bec3) and every wait for a core, so that the crossed runs finish within the default time-out. The table gives the CPU time by bench in the run of 660e75c, from a sampler that read each process's time from /proc every 2 seconds.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| `talwake` | `wake` | 3 | 85.0 (27.1 to 29.4 a corner) |
| `talwake` | `model` | 3 corners and 10 samples | 69.3 (12.9 to 14.0 a corner, of which the LO chain 8.5 to 9.1, per-code LO 1.8 to 2.0, front end 1.8 to 2.3 and detector 0.8 to 1.0; 2.5 to 3.1 a sample) |
| `talwake` | `noise` | 3 | 6.3 |
| `talwake` | `detector` | 3 corners and 10 samples | 6.0 |
| `talwake` | `array` | 3 | 5.5 |
| `talwake` | `startup` | 3 | 5.2 |
| `talwake` | `divider` | 10 samples | 5.6 |
| `talwake` | `flow` | 1 | 2.2 |
| `talwake` | `rewake`, `sleep`, `power`, `bias`, `ifamp`, `logic` | 3, 1, 3, 3, 3, 1 | 2.3 |
| `talwake` | faults | 3 | 5.9, nearly all of it `make model-rates`, clean and patched |
| `crossed` | `noise`, `vco`, `detector`, `ifamp` | 5 each | 11.0, 4.3, 2.1, under 0.1 |
| `vco` | `vco` | 3 | 2.8 |

## Building and testing

`make` first installs the Python packages of `requirements.txt` (numpy, scipy, pytest, klayout and matplotlib, the last for the datasheet's curves only) into a virtual environment under `build/venv`, because a system Python may refuse `pip install`, and every Python step of the build, the tests and the benches uses it. It then netlists the schematics, builds the controller's cosimulation library with `ngspice vlnggen`, draws and extracts the VCO core, and runs the `wake` bench at the typical corner. `make check` runs the unit tests and then `signoff run` on every configuration in `signoff/`, and is the test command that CI runs. It runs `signoff/talwake.toml` on all cores but one, and the two short configurations one after the other on the last core, all at normal priority, so that no run waits for a core. `CORES=N` sets the number of cores it assumes.

The project needs these tools on the path: xschem, ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout, OpenROAD and Yosys with the OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with its `venv` module, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and CI accepts it while the design is incomplete.

| Target | Does |
|---|---|
| `make build` | the Python packages in `build/venv/`, netlists in `build/netlist/`, controller library in `build/cosim/`, the drawn core and its extracted netlist in `build/layout/` |
| `make layout` | `build/layout/vco.gds` from `layout/vco.tcl` in batch Magic, and `build/layout/vco.spice`, Magic's extraction with the varactors added back from their drawn terminals |
| `make layout-png` | `doc/vco_layout.png` from the built GDS |
| `make wake` | the whole-circuit `wake` bench at tt |
| `make logic` | the controller's bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, with its slack and violations |
| `make model-rates` | the model's rates at tt without the LO chain run, failing when the miss rate is over 1e-3 (the planted DAC fault's check) |
| `make budget` | the model without its LO chain run at the five crossed corners, and the table of the room for the trip from them and the last `signoff run` of `signoff/talwake.toml`, outside CI |
| `make datasheet-plots` | the datasheet's curves from the last `signoff run` of `signoff/talwake.toml` |
| `make crossed` | every short bench at the five crossed corners, outside CI (see `doc/crossed.rst`) |
| `make test` | unit tests of the model, the controller bench's and the flow's readers, and the bench measurements |
| `make check` | `make test`, then the whole `signoff run` |

| Configuration | Kind | Holds |
|---|---|---|
| `signoff/talwake.toml` | models | every row of the specification at tt, slow_cold and fast_hot, the model's mismatch rows, the controller's bench and flow, the project's own rows and three planted faults |
| `signoff/vco.toml` | analog | the drawn core alone: DRC, LVS, its three array rows at the locked corners and the planted layout fault |
| `signoff/crossed.toml` | models | the array rows of the drawn core at the five crossed corners, 3 MHz inside the specification's ends, and the receive chain's and detector's cases that failed there |

One bench at one corner is run while designing with `signoff sim signoff/talwake.toml BENCH --corner tt`. The `lochain` bench runs the model's LO chain deck, `benches/model_chain.sp` (the LO chain calibrated by the controller, with bench rails and reset in place of the power cell), on its own, to bring the calibration up in about a third of the time of `wake`. It carries no row, so CI does not run it as a bench of its own.
