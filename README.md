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
| `lna` | `xschem/lna.sch` | common-gate LNA with resistive load, matched to 50 ohm |
| `mixer` | `xschem/mixer.sch` | single-balanced active mixer, LO taken from the tank |
| `vco` | `xschem/vco.sch`, `layout/vco.tcl` | complementary cross-coupled LC VCO, 4-bit cap_cmim array and its drivers, fourteen fixed-bias varactors, drawn |
| `divider` | `xschem/divider.sch` | CML divide-by-4 with CML to CMOS output |
| `ifamp` | `xschem/ifamp.sch` | resistively loaded differential stages with DC-offset feedback |
| `detector` | `xschem/detector.sch` | envelope detector with replica, threshold DAC, StrongARM comparator, SR latch |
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

Every figure below was printed by `signoff run` in the last CI run before this table was written, from a clean clone on a machine with 8 cores. That run's cells are the ones this table describes. The layout script was tidied afterwards, and its drawn shapes and extracted netlist came out identical. The corners are tt (27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, passives wcs) and fast_hot (ff, 105 C, 1.32 V, passives bcs). The VCO core is drawn, and every bench that holds it simulates the netlist extracted from its layout, with its varactors added back from their drawn terminals. Every other block is simulated as its schematic, with the kit's junction areas and estimated wire loads. The source column says which.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Enable to ready, whole circuit | at most 10 us (stretch 7 us) | 5.97 us | 6.03 us | 5.97 us | `wake` | extracted core |
| LO after calibration, distance from 854.3 MHz | at most 12 MHz | 0.93 MHz (code 7) | 3.44 MHz (code 8) | 3.42 MHz (code 5) | `wake` | extracted core |
| 101 pattern at -50 dBm detected after wake and calibration | detected | yes | yes | yes | `wake` | extracted core |
| Listen power | at most 8.6 mW at tt | 6.08 mW | 3.15 mW | 10.91 mW | `wake` | extracted core |
| Lowest LO over the 16 codes, receiver's LO chain | at most 840 MHz | 813.5 MHz | 817.9 MHz | 811.1 MHz | `array` | extracted core |
| Highest LO over the 16 codes, receiver's LO chain | at least 870 MHz | 896.4 MHz | 911.0 MHz | 883.8 MHz | `array` | extracted core |
| Largest step between adjacent codes, receiver's LO chain | at most 8 MHz | 6.34 MHz | 7.16 MHz | 5.67 MHz | `array` | extracted core |
| Lowest, highest LO and largest step, core alone | 840, 870, 8 MHz | 815.5, 899.2, 6.41 MHz | 819.4, 913.0, 7.30 MHz | 813.7, 887.1, 5.76 MHz | `vco` | extracted core |
| Noise figure with image noise (estimate) | at most 18 dB | 11.2 dB | 10.9 dB | 12.1 dB | `noise` | extracted core |
| Conversion gain from `rf_in` to the IF output | 66.5 to 69.5 dB (own) | 68.9 dB | 67.3 dB | 67.2 dB | `noise` | extracted core |
| Sleep current | at most 2 uA at fast_hot | | | 0.31 uA | `sleep` | extracted core |
| Enable to bias and VCO amplitude within 10% | at most 0.5 us | 0.22 us | 0.34 us | 0.18 us | `startup` | extracted core |
| Offset loop phase margin | at least 45 deg | 105.1 deg | 104.4 deg | 105.2 deg | `ifamp` | schematic |
| IF lower and upper -3 dB edges | at most 2 MHz, at least 26 MHz (own) | 1.38, 32.4 MHz | 1.11, 26.7 MHz | 1.69, 38.8 MHz | `ifamp` | schematic |
| IF noise bandwidth | at most 28 MHz (own) | 32.7 MHz, unmet | 26.5 MHz | 40.2 MHz, unmet | `ifamp` | schematic |
| Input reflection at 868.3 MHz | at most -10 dB (own) | -23.1 dB | -17.1 dB | -25.7 dB | `frontend` | extracted core |
| Largest header drop | at most 25 mV (own) | 12.6 mV | 19.6 mV | 10.1 mV | `power` | schematic |
| Ready fall after enable falls, and recalibration after a 100 ns enable-low pulse | at most 20 ns, at least 5.5 us (own) | 0.65 ns, 5.88 us | 0.93 ns, 5.88 us | 0.46 ns, 5.94 us | `rewake` | schematic, controller |
| Detector decisions 1, 0, 1 at code 0010 | all read (own) | yes | yes | yes | `detector` | schematic |

The listen power limit holds at the typical corner only. At fast_hot the bias reference gives 1.6 times its typical unit current, and every block follows it. The `rewake` bench clocks the controller from a bench source in place of the divider and holds no VCO.

The IF noise bandwidth misses 28 MHz at tt and fast_hot, because every pole of the IF passband follows an rppd resistor times a cap_cmim capacitor, which move together by about 1.5 times between the wcs and bcs corners while the upper edge must stay at 26 MHz or above. Three recorded attempts are in the note 'IF noise bandwidth against the resistor and capacitor corners'. The row stands in `signoff/pending` with its figures. The rows of the model of errors and noise, and the controller's bench and flow, are not built yet and stand there too.

### Drawn core

`signoff/vco.toml` holds the drawn core alone, with the coil and its next stages as kit capacitors: zero DRC errors in the kit's KLayout deck, an LVS match of 62 devices and 9 ports, and the figures in the row 'core alone' above. The core is 137 um by 185 um. Its drawn wiring adds about 0.07 pF across the tank, against the 0.02 pF that the schematic once estimated, which took code 0 down by about 12 MHz. The array was centred on the extracted core for that reason. A picture of the layout is in `doc/vco_layout.png`.

### Crossed corners

The array's ends are decided at the crossed corners, where the varactor oxide and the cmim corners move the same way. `signoff/crossed.toml` runs the drawn core alone there in CI with its ends held 3 MHz inside the specification's:

| Crossing | Code 15 | Code 0 | Largest step |
|---|---|---|---|
| slow_cold_bcs (ss, -40 C, 1.08 V, bcs) | 836.6 MHz | 915.4 MHz | 5.97 MHz |
| slow_hot (ss, 105 C, 1.08 V, wcs) | 829.1 MHz | 927.2 MHz | 7.64 MHz |
| fast_hot_wcs (ff, 105 C, 1.32 V, wcs) | 797.2 MHz | 884.8 MHz | 6.75 MHz |
| fast_hot_low (ff, 105 C, 1.08 V, bcs) | 822.3 MHz | 897.9 MHz | 5.89 MHz |
| fast_cold_wcs (ff, -40 C, 1.32 V, wcs) | 789.8 MHz | 874.2 MHz | 6.51 MHz |

The same configuration holds the two receive-chain cases that fail at the crossings, and both stand in `signoff/pending`. The conversion gain spans 64.2 dB (fast_hot_low) to 73.0 dB (fast_cold_wcs) against the 3 dB window of the locked corners. The noise bandwidth is 37.8, 37.7 and 28.6 MHz at slow_cold_bcs, fast_hot_low and fast_cold_wcs. The other blocks' short benches at the crossings are recorded in `doc/crossed.rst`.

### Detection margin at -70 dBm

The envelope of a -70 dBm input at the IF output is taken as 100 uV peak at `rf_in` times the conversion gain of the `noise` bench. The trip is the detector's differential trip against its replica at the strapped code 0010, from the `detector` bench.

| Corner | Conversion gain | Envelope at -70 dBm | Trip at code 0010 | Envelope over trip |
|---|---|---|---|---|
| tt | 68.9 dB | 279 mV | 196 mV | 1.42 |
| slow_cold | 67.3 dB | 233 mV | 188 mV | 1.24 |
| fast_hot | 67.2 dB | 229 mV | 198 mV | 1.15 |
| slow_cold_bcs | 65.4 dB | 186.6 mV | 187.2 mV | 0.997 |
| slow_hot | 67.0 dB | 225 mV | 146 mV | 1.53 |
| fast_hot_wcs | 68.5 dB | 266 mV | 202 mV | 1.31 |
| fast_hot_low | 64.2 dB | 161 mV | 112 mV | 1.44 |
| fast_cold_wcs | 73.0 dB | 445 mV | 236 mV | 1.89 |

The gains at the crossings come from `signoff/crossed.toml` in the same CI run, and their trips from `make crossed` on the same cells.

The envelope now lies above the trip at every locked corner, and at slow_cold_bcs it only reaches the trip. The trip lies above half the envelope everywhere, so an isolated mark is missed at some phases. The model of errors and noise will choose one strapped code for every corner and sample. Until then code 0010 stays strapped.

### Mismatch

Two rows of the project's own run ten fixed-seed mismatch samples each. At tt, with the comparator, followers, replica and threshold DAC mismatched as separate instances, the detector read 1, 0, 1 in every sample. Its trip against the replica was 196.8 mV on average with a standard deviation of 3.8 mV (190.9 to 202.2 mV), and the trip of the whole decision, with the comparator's offset, was 204.3 mV with a standard deviation of 10.3 mV (190.8 to 220.8 mV), quantised to the bench's 3.75 mV ramp step. At slow_cold, where the LO swing is lowest, the divider gave a quarter of the LO at codes 0 and 15 in every sample, with ratios of 3.994 to 4.0001.

### Whole-circuit run

The `wake` bench holds the whole receiver on transistors: 162 MOS and 14 varactors in the cells, of them 27 MOS in the extracted core, in the cells, and one kit inverter that buffers the reference in the bench. Each run prints its cost with `rusage`.

| Corner | Accepted steps | Rejected steps | Newton iterations | Analysis time |
|---|---|---|---|---|
| tt | 412,459 | 11,986 | 1,506,772 | 2,916 s |
| slow_cold | 406,085 | 63 | 1,409,240 | 2,778 s |
| fast_hot | 425,283 | 25,233 | 1,669,057 | 3,175 s |

That is about 11 us of CPU for each device and Newton iteration, as on the first receiver. The detector's separate instances, the LNA's bleed, two more varactors and the drawn core's dummies raised the device count from 152 to 176, and the CPU time at tt by about the same share (from 2,461 s in the previous CI run) at the same number of iterations.

### Cost of CI

That CI run, `.ci/run` on a clean clone with an empty HOME, took 65.7 minutes of wall time and 270 CPU-minutes (user and system time of every process it started). The `make crossed` sweep ran beside it for 29 of those minutes on four other cores. The CPU time of each bench, summed over its corners and samples, was read from /proc for every ngspice process of that run:

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| `talwake` | `wake` | 3 | 147.6 |
| `talwake` | `noise` | 3 | 20.6 |
| `talwake` | `frontend` | 3 | 11.1 |
| `talwake` | `array` | 3 | 9.4 |
| `talwake` | `detector` | 3 corners and 10 samples | 9.4 |
| `talwake` | `startup` | 3 | 8.3 |
| `talwake` | `divider` | 10 samples | 6.8 |
| `talwake` | `rewake` | 3 | 2.6 |
| `talwake` | `sleep` | 1 | 0.6 |
| `talwake` | `ifamp`, `power`, `bias`, and the planted bias fault | 3 each | 0.2 |
| `crossed` | `noise` | 5 | 34.8 |
| `crossed` | `vco`, `ifamp` | 5 each | 8.7 |
| `vco` | `vco` | 3 | 4.2 |
| | netlists, controller library, layout, extraction, DRC, LVS, the planted layout fault and unit tests | | 5.4 |
| Total | | | 270 |

The specification aims at 30 minutes for CI, and CI misses that aim by more than a factor of two. The whole-circuit `wake` run costs 46 to 53 CPU-minutes a corner on one thread, and its three corners run side by side, so they alone set about 53 minutes of wall time. A machine with 2 cores cannot run this CI within CI's 120 minutes, because it would need at least 135 minutes for the 270 CPU-minutes.

## Building and testing

`make` netlists the schematics, builds the controller's cosimulation library with `ngspice vlnggen`, draws and extracts the VCO core, and runs the `wake` bench at the typical corner. `make check` runs the unit tests and then `signoff run` on every configuration in `signoff/`, and is the test command that CI runs. It runs `signoff/talwake.toml` in front and the two short configurations beside it at low priority, in the cores that the three `wake` runs leave idle.

The project needs these tools on the path: xschem, ngspice with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, KLayout, OpenROAD and Yosys with the OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with the packages of `requirements.txt` (numpy, scipy, pytest, klayout and matplotlib, the last for the datasheet's curves only), and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and CI accepts it while the design is incomplete.

| Target | Does |
|---|---|
| `make build` | netlists in `build/netlist/`, controller library in `build/cosim/`, the drawn core and its extracted netlist in `build/layout/` |
| `make layout` | `build/layout/vco.gds` from `layout/vco.tcl` in batch Magic, and `build/layout/vco.spice`, Magic's extraction with the varactors added back from their drawn terminals |
| `make layout-png` | `doc/vco_layout.png` from the built GDS |
| `make wake` | the whole-circuit `wake` bench at tt |
| `make logic` | the controller's bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, with its slack and violations |
| `make model-rates` | the model's rates at tt without the LO chain run, failing when the miss rate is over 1e-3 (the planted DAC fault's check) |
| `make datasheet-plots` | the datasheet's curves from the last `signoff run` of `signoff/talwake.toml` |
| `make crossed` | every short bench at the five crossed corners, outside CI (see `doc/crossed.rst`) |
| `make test` | unit tests of the model, the controller bench's and the flow's readers, and the bench measurements |
| `make check` | `make test`, then the whole `signoff run` |

| Configuration | Kind | Holds |
|---|---|---|
| `signoff/talwake.toml` | models | every row of the specification at tt, slow_cold and fast_hot, the model's mismatch rows, the controller's bench and flow, the project's own rows and three planted faults |
| `signoff/vco.toml` | analog | the drawn core alone: DRC, LVS, its three array rows at the locked corners and the planted layout fault |
| `signoff/crossed.toml` | models | the array rows of the drawn core at the five crossed corners, 3 MHz inside the specification's ends, and the receive chain's and detector's cases that failed there |

One bench at one corner is run while designing with `signoff sim signoff/talwake.toml BENCH --corner tt`. The `lochain` bench, the LO chain calibrated by the controller without the receive chain, is used to bring the calibration up in about half the time of `wake`. It carries no row, so CI does not run it.
