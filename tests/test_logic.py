import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BENCH_LOG = "random table 0  target 214  code 8\nchecks = 1306\nfailures = 3\n"
RESET_LOG = "samples = 415\nunknown_outputs = 7\n"


def copy_project(folder, patch=None):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, folder / part)
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic.py", folder / "benches")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / patch)], cwd=folder, check=True)
    return folder


def run_bench(folder):
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=folder, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(folder / "run")})


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_figures_known_answer():
    assert logic.figures(BENCH_LOG, RESET_LOG) == {"failures": 3, "unknown_outputs": 7}


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures = 1 2"])
def test_garbled_count_fails(line):
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG.replace("failures = 3", line), RESET_LOG)


def test_missing_or_repeated_line_fails():
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG.replace("failures = 3\n", ""), RESET_LOG)
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG + "failures = 0\n", RESET_LOG)
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG, "samples = 415\n")


def test_empty_runs_fail():
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG.replace("checks = 1306", "checks = 0"), RESET_LOG)
    with pytest.raises(logic.BenchError):
        logic.figures(BENCH_LOG, RESET_LOG.replace("samples = 415", "samples = 0"))


def test_missing_tool_and_failed_run(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["nokit-simulator"], tmp_path / "missing.log")
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "failed.log")


def test_clean_controller(tmp_path):
    result = run_bench(copy_project(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"failures": "0", "unknown_outputs": "0"}


def test_mark_left_unknown(tmp_path):
    # mark stays unknown until the first decision after ready is registered, cycle 106
    result = run_bench(copy_project(tmp_path, "tests/cases/logic_mark_not_cleared.patch"))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert 100 <= int(figures["unknown_outputs"]) <= 110
    assert int(figures["failures"]) > 0


def test_broken_source_fails(tmp_path):
    folder = copy_project(tmp_path)
    source = folder / "rtl" / "talwake_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(folder)
    assert result.returncode != 0
    assert result.stdout == ""
