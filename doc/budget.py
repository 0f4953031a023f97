#!/usr/bin/env python3
"""Prints the README's table of the room for the trip, from the model's logs: the locked corners
from a run of signoff/talwake.toml (build/signoff/talwake after make check) and the crossings
from make budget (build/budget)."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import detection  # noqa: E402

LOCKED = ["tt", "slow_cold", "fast_hot"]
CROSSED = ["slow_cold_bcs", "slow_hot", "fast_hot_wcs", "fast_hot_low", "fast_cold_wcs"]


def figures(folder):
    log = folder / "command.log"
    if not log.exists():
        raise SystemExit(f"missing {log}")
    text = log.read_text()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if "gain_conv_db" not in found:
        noise = re.search(r"^gain_conv_db = (\S+)", (folder / "noise" / "run.log").read_text(), re.M)
        if noise:
            found["gain_conv_db"] = noise.group(1)
    failed = re.search(r"^model failed: (.*)$", text, re.M)
    if failed:
        failed = re.sub(r", see \S+$", "", failed.group(1)).replace("benches/model_detector.sp: ", "")
    return {name: float(value) for name, value in found.items() if re.fullmatch(r"[-+.\deE]+", value)}, \
        failed


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/budget.py TALWAKE_RUN BUDGET_RUN")
    talwake, budget = Path(sys.argv[1]), Path(sys.argv[2])
    rows = [(corner, *figures(talwake / "spec" / "model" / corner)) for corner in LOCKED]
    rows += [(corner, *figures(budget / "spec" / "budget" / corner)) for corner in CROSSED]
    gains = [found["gain_conv_db"] for _, found, _ in rows]
    spread = 10 ** ((max(gains) - min(gains)) / 20)
    print(f"Conversion gain from rf_in: {min(gains):.1f} to {max(gains):.1f} dB, "
          f"a spread of {max(gains) - min(gains):.1f} dB or a factor of {spread:.2f}.\n")
    print("| Corner | Gain | A | sigma | N | T_min | A/2 | W | Share of W | Trip |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, found, failed in rows:
        amplitude, sigma = found["envelope_mv"], found["noise_sigma_mv"]
        cells = [corner, f"{found['gain_conv_db']:.1f} dB", f"{amplitude:.0f} mV", f"{sigma:.1f} mV"]
        if "averaged_samples" in found:
            samples = found["averaged_samples"]
            room = detection.room(amplitude, sigma, samples)
            cells += [f"{samples:.1f}", f"{detection.noise_trip(sigma, samples):.0f} mV",
                      f"{amplitude / 2:.0f} mV", f"{room:.2f}", f"{detection.share_of_room(spread, room):.2f}"]
        else:
            cells += ["", "", f"{amplitude / 2:.0f} mV", "", ""]
        cells.append(f"{found['trip_mv']:.0f} mV" if "trip_mv" in found else f"none ({failed})")
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
