# talwake

talwake is an 868.3 MHz OOK wake-up receiver, a hard IP block for IHP SG13G2. A sensor node enables it for a few microseconds at a time. At every enable a counting calibration tunes the LC VCO's capacitor array on transistors, so the receiver is calibrated and listening within 10 us at every corner from -40 to 105 C and from 1.08 to 1.32 V, without a PLL.

The receiver downconverts the channel to a 14 MHz IF with the LO at 854.3 MHz. It is built from 1.2 V sg13_lv MOS with sg13_hv PMOS power headers. Leaf cells are xschem schematics, the top level is hand-written SPICE, and the calibration controller is synthesisable SystemVerilog that ngspice runs through d_cosim and Verilator.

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
| `vco` | `xschem/vco.sch` | complementary cross-coupled LC VCO, 4-bit cap_cmim array and its drivers, fixed-bias varactor |
| `divider` | `xschem/divider.sch` | CML divide-by-4 with CML to CMOS output |
| `ifamp` | `xschem/ifamp.sch` | resistively loaded differential stages with DC-offset feedback |
| `detector` | `xschem/detector.sch` | envelope detector with replica, threshold DAC, StrongARM comparator, SR latch |
| `bias` | `xschem/bias.sch` | self-biased constant-gm reference with start-up |
| `power` | `xschem/power.sch` | sg13_hv PMOS headers, rail-good reset, output clamps |
| `coil` | `spice/coil.spice` | lumped 10 nH coil with a Q of 10, outside the core |
| `talwake` | `spice/talwake.spice` | top level |
| `talwake_ctrl` | `rtl/talwake_ctrl.sv` | calibration controller, cosimulated behind `spice/talwake_ctrl.spice` |

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | always-on 1.2 V supply and ground |
| `rf_in` | in | RF input, 50 ohm |
| `ref_clk` | in | 16 MHz reference |
| `enable` | in | high to wake, calibrate and listen |
| `target7` ... `target0` | in | count target (214 places the LO at 856 MHz, 14 MHz below the channel) |
| `threshold3` ... `threshold0` | in | detector threshold code, strapped to 0010 |
| `ready` | out | calibrated and listening |
| `mark` | out | registered decision, one per microsecond |
| `code3` ... `code0` | out | array code selected by the calibration |

## Results

Every figure below is on the schematic netlists, with estimated wire loads and the kit's junction areas, and was printed by `signoff sim signoff/talwake.toml BENCH --corner CORNER` on the cells of the commit that adds this table. The same benches run in CI through `signoff run`. The corners are tt (27 C, 1.2 V), slow_cold (ss, -40 C, 1.08 V, passives wcs) and fast_hot (ff, 105 C, 1.32 V, passives bcs). No block is drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Enable to ready, whole circuit | at most 10 us (stretch 7 us) | 5.97 us | 6.03 us | 5.97 us | `wake` |
| LO after calibration, distance from 854.3 MHz | at most 12 MHz | 0.68 MHz (code 7) | 1.05 MHz (code 7) | 3.55 MHz (code 6) | `wake` |
| 101 pattern at -50 dBm detected after wake and calibration | detected | yes | yes | yes | `wake` |
| Listen power | at most 8.6 mW at tt | 5.98 mW | 3.10 mW | 10.65 mW | `wake` |
| Lowest LO over the 16 codes | at most 840 MHz | 815.7 MHz | 813.8 MHz | 818.9 MHz | `array` |
| Highest LO over the 16 codes | at least 870 MHz | 894.3 MHz | 900.1 MHz | 889.7 MHz | `array` |
| Largest step between adjacent codes | at most 8 MHz | 5.89 MHz | 6.45 MHz | 5.35 MHz | `array` |
| Noise figure with image noise (estimate) | at most 18 dB | 9.65 dB | 9.38 dB | 11.70 dB | `noise` |
| Sleep current | at most 2 uA at fast_hot | | | 0.31 uA | `sleep` |
| Enable to bias and VCO amplitude within 10% | at most 0.5 us | 0.22 us | 0.34 us | 0.18 us | `startup` |
| Offset loop phase margin | at least 45 deg | 98.7 deg | 98.4 deg | 98.8 deg | `ifamp` |
| IF lower and upper -3 dB edges | at most 2 MHz, at least 26 MHz | 1.53, 33.9 MHz | 1.23, 27.5 MHz | 1.88, 41.4 MHz | `ifamp` |
| Input reflection at 868.3 MHz | at most -10 dB | -21.0 dB | -16.4 dB | -17.0 dB | `frontend` |
| Largest header drop | at most 25 mV | 12.6 mV | 19.6 mV | 10.1 mV | `power` |
| Ready fall after enable falls, and recalibration after a 100 ns enable-low pulse | at most 20 ns, at least 5.5 us | 0.65 ns, 5.88 us | 0.93 ns, 5.88 us | 0.46 ns, 5.94 us | `rewake` |

The listen power limit holds at the typical corner only. At fast_hot the bias reference gives 1.6 times its typical unit current, and every block follows it. The rows of the model of errors and noise, the controller's bench and flow, and the layout are not built yet. They stand in `signoff/pending`, which CI prints.

The `wake` bench holds the whole receiver on transistors: 140 MOS and 12 varactors in the cells, and one kit inverter that buffers the reference in the bench. Each run prints its cost with `rusage`.

| Corner | Accepted steps | Rejected steps | Newton iterations | CPU time |
|---|---|---|---|---|
| tt | 412,553 | 11,894 | 1,506,474 | 2,810 s |
| slow_cold | 406,082 | 63 | 1,415,888 | 2,572 s |
| fast_hot | 426,649 | 24,894 | 1,715,322 | 3,075 s |

That is about 12 us of CPU for each device and Newton iteration. A run of the same deck with the detector's latch started low instead of high was made once at tt outside CI. It also detected the pattern, and calibrated to code 6 with the LO 4.50 MHz from 854.3 MHz, where the run with the latch started high chose code 7. Both codes lie within one count of the target at tt, so the choice between them rests on the count's one-count uncertainty.

## Building and testing

`make` netlists the schematics, builds the controller's cosimulation library with `ngspice vlnggen`, and runs the `wake` bench at the typical corner. `make check` runs the unit tests and then `signoff run` on every configuration in `signoff/`, and is the test command that CI runs.

The project needs these tools on the path: xschem, ngspice with XSPICE and d_cosim, Verilator, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and CI accepts it while the design is incomplete.

| Target | Does |
|---|---|
| `make build` | netlists in `build/netlist/`, controller library in `build/cosim/` |
| `make wake` | the whole-circuit `wake` bench at tt |
| `make test` | unit tests of the bench measurements |
| `make check` | `make test`, then the whole `signoff run` |

One bench at one corner is run while designing with `signoff sim signoff/talwake.toml BENCH --corner tt`. The `lochain` bench, the LO chain calibrated by the controller without the receive chain, is used to bring the calibration up in about half the time of `wake`. It carries no row, so CI does not run it.
