import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import phases  # noqa: E402

VDD = 1.2
FIRST_COMPARISON = 3.5e-6


def step(time, at, rise=1e-9):
    return np.clip((time - at) / rise, 0.0, 1.0)


def wave(readings=None, shift=0.0):
    """Five patterns at the bench's phases; each reads as the given six decisions."""
    readings = readings or [phases.IN_PLACE] * len(phases.PHASES)
    time = np.arange(0.0, 34.3e-6, 2e-9)
    comparisons = FIRST_COMPARISON + 1e-6 * np.arange(30)
    comp_clk = VDD * sum(step(time, edge) - step(time, edge + 0.5e-6) for edge in comparisons)
    envelope = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index, phase in enumerate(phases.PHASES):
        start = comparisons[6 * index + 1] - phase * 1e-6 + shift
        for offset in (0.0, 2e-6):
            envelope += step(time, start + offset, 5e-9) - step(time, start + offset + 1e-6, 5e-9)
        for slot, level in enumerate(readings[index]):
            edge = comparisons[6 * index + slot]
            decision += VDD * level * (step(time, edge + 1e-9) - step(time, edge + 1e-6))
    difference = 0.05 * envelope - 0.02
    return {"time": time, "envelope": envelope, "comp_clk": comp_clk, "decision": decision,
            "difference": difference}


def test_known_answer():
    found = phases.figures(wave(), VDD)
    assert found["read_ok"] == 1
    assert all(found[f"read_{index}"] == 1 for index in range(1, 6))
    assert found["decisions_1"] == 0b010100
    assert found["space_margin_max_mv"] == pytest.approx(-20.0, abs=0.5)


def test_one_decision_later_counts():
    readings = [phases.ONE_LATER] + [phases.IN_PLACE] * 4
    found = phases.figures(wave(readings), VDD)
    assert found["read_1"] == 2
    assert found["read_ok"] == 1


def test_space_read_as_mark_fails():
    double = (0, 1, 1, 1, 1, 0)
    for index in (0, 4):
        readings = [phases.IN_PLACE] * 5
        readings[index] = double
        found = phases.figures(wave(readings), VDD)
        assert found[f"read_{index + 1}"] == 0
        assert found["read_ok"] == 0


def test_lost_mark_fails():
    readings = [phases.IN_PLACE] * 4 + [(0, 0, 0, 1, 0, 0)]
    assert phases.figures(wave(readings), VDD)["read_ok"] == 0


def test_pattern_at_the_wrong_phase_fails():
    with pytest.raises(measure.MeasureError):
        phases.figures(wave(shift=0.1e-6), VDD)


def test_short_run_fails():
    short = {name: values[:len(values) // 2] for name, values in wave().items()}
    with pytest.raises(measure.MeasureError):
        phases.figures(short, VDD)


def test_missing_file_fails_the_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "phases.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "phases.txt" in done.stderr
