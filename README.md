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

RESULTS_TABLE

## Building and testing

`make` netlists the schematics, builds the controller's cosimulation library with `ngspice vlnggen`, and runs the `wake` bench at the typical corner. `make check` runs the unit tests and then `signoff run` on every configuration in `signoff/`, and is the test command that CI runs.

The project needs these tools on the path: xschem, ngspice with XSPICE and d_cosim, Verilator, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and CI accepts it while the design is incomplete.

| Target | Does |
|---|---|
| `make build` | netlists in `build/netlist/`, controller library in `build/cosim/` |
| `make wake` | the whole-circuit `wake` bench at tt |
| `make test` | unit tests of the bench measurements |
| `make check` | `make test`, then the whole `signoff run` |

One bench at one corner is run while designing with `signoff sim signoff/talwake.toml BENCH --corner tt`.
