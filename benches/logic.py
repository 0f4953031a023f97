"""Controller bench and reset test in Icarus, printed as the logic bench's figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ("tb/talwake_ctrl_tb.sv", "rtl/talwake_ctrl.sv", "rtl/talwake_ctrl_cosim.sv")
TOP = "talwake_ctrl_tb"


class BenchError(Exception):
    pass


def count(text, name):
    """The value of the one line 'name = N' in a log, N a whole number."""
    found = re.findall(rf"^{re.escape(name)} =(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def figures(bench_log, reset_log):
    checks = count(bench_log, "checks")
    if checks == 0:
        raise BenchError("the bench ran no checks")
    samples = count(reset_log, "samples")
    if samples == 0:
        raise BenchError("the reset test took no samples")
    return {
        "failures": count(bench_log, "failures"),
        "unknown_outputs": count(reset_log, "unknown_outputs"),
    }


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "talwake_ctrl_tb.vvp"

    run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *SOURCES], folder / "iverilog.log")
    bench_log = run(["vvp", "-n", str(image)], folder / "bench.log")
    reset_log = run(["vvp", "-n", str(image), "+reset_test"], folder / "reset.log")

    for line in bench_log.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    for name, value in figures(bench_log, reset_log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
