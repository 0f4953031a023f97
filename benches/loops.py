#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.runs import RunError, failures, read_figures  # noqa: E402

# each bias loop is broken at one node and probed with a series voltage and a shunt current (Tian):
# the cell, the node, and the device lines whose gates move to the probe's far side
LOOPS = {
    "lna_loop": ("lna", "loop_a", ["XM7 loop_d loop_a loop_s"]),
    "lna_cascode_loop": ("lna", "replica", ["XM8 mirror replica loop_d"]),
    "mixer_loop": ("mixer", "loop_gate", ["XM4 drain_unit loop_gate replica", "XM5 drain_wide loop_gate degeneration"]),
}
INSTANCES = {"lna": "xlna", "mixer": "xmix"}

FRONT_END = """
vsup sup 0 {vdd}
rlna sup vdd_lna 0.5
rmix sup vdd_mix 0.5
rbias sup vdd_bias 0.5
xbias vdd_bias 0 vbn bias
rsource source 0 50
cblock source rf_in 100p
xlna vdd_lna 0 rf_in vbn lna_out lna
xmix vdd_mix 0 lna_out lo_p lo_n vbn if_p if_n mixer
vlo_p lo_p 0 0
vlo_n lo_n 0 0

* switches held at one phase, as the noise bench holds them
vhold_p hold_p xmix.bias_sw dc 0.25
vhold_n hold_n xmix.bias_sw dc -0.25
rhold_p hold_p xmix.gate_p 10
rhold_n hold_n xmix.gate_n 10
"""

CONTROL = """
.control
set num_threads=1
op
alter @v.{inst}.vprobe[acmag] = 1
ac dec 40 1k 10g
alter @v.{inst}.vprobe[acmag] = 0
alter @i.{inst}.iprobe[acmag] = 1
ac dec 40 1k 10g
let v1 = ac1.v({node})
let i1 = ac1.v.{inst}.vprobe#branch
let v2 = ac2.v({node})
let i2 = ac2.v.{inst}.vprobe#branch
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loop_db = db(loop)
let loop_max = vecmax(mag(loop))
echo "{name}_gain_max = $&loop_max"
if loop_max > 1
  let loop_phase = 180 / pi * cph(loop)
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  let margin = 180 + phase_unity
  echo "{name}_margin_deg = $&margin"
else
  * no crossing of unity, so no phase can be lost
  echo "{name}_margin_deg = 180"
end
.endc
.end
"""


def split(netlist, cell, node, devices):
    """The cell's netlist with the devices' gates moved to a probe node behind a series source."""
    start = netlist.index(f".subckt {cell} ")
    end = netlist.index(".ends", start)
    body = netlist[start:end]
    for device in devices:
        if body.count(device) != 1:
            raise RunError(f"{cell}: '{device}' is not found once")
        words = device.split()
        body = body.replace(device, " ".join([words[0], words[1], "probe_far"] + words[3:]))
    return netlist[:start] + body + f"vprobe {node} probe_far dc 0 ac 0\niprobe 0 {node} dc 0 ac 0\n" \
        + netlist[end:]


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist_path:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    netlist = Path(netlist_path).read_text()
    for name, (cell, node, devices) in LOOPS.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(split(netlist, cell, node, devices))
        deck = f"talwake {name} return ratio\n.include {header}\n.include cells.spice\n" + FRONT_END \
            + CONTROL.format(node=f"{INSTANCES[cell]}.{node}", inst=INSTANCES[cell], name=name)
        (run / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        (run / "run.log").write_text(result.stdout)
        if result.returncode != 0 or failures(result.stdout):
            raise RunError(f"{name}: the run failed, see {run}/run.log")
        for figure, value in read_figures(result.stdout, [f"{name}_gain_max", f"{name}_margin_deg"]).items():
            print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"loops failed: {error}", file=sys.stderr)
        sys.exit(1)
