import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import wake  # noqa: E402

VDD = 1.2


def step(time, at, rise=1e-9):
    return VDD * np.clip((time - at) / rise, 0.0, 1.0)


def wave(lo_hz=856e6, marks=(0, 1, 0, 1, 0, 1, 0, 1), extra_mark=None, code=6, stop=14.1e-6,
         patterns=(6.6e-6, 10.85e-6)):
    time = np.arange(0.0, stop, 25e-12)
    comparisons = [6.35e-6 + bit * 1e-6 for bit in range(8)]
    comp_clk = sum(step(time, edge) - step(time, edge + 0.5e-6) for edge in comparisons)
    mark = sum(level * (step(time, edge + 0.5e-6) - step(time, edge + 1.5e-6)) for level, edge in zip(marks, comparisons))
    if extra_mark is not None:
        mark = mark + step(time, extra_mark) - step(time, extra_mark + 50e-9)
    envelope = sum(step(time, start + offset, 5e-9) - step(time, start + offset + 1e-6, 5e-9)
                   for start in patterns for offset in (0.0, 2e-6)) * 2e-3 / VDD
    data = {
        "time": time,
        "envelope": envelope,
        "enable": step(time, 0.2e-6),
        "ready": step(time, 6.1e-6),
        "mark": mark,
        "comp_clk": comp_clk,
        "lo": 0.6 * np.sin(2 * np.pi * lo_hz * time),
        "power": np.full_like(time, 7.2e-3),
    }
    for bit in range(4):
        data[f"code{bit}"] = np.full_like(time, VDD * (code >> bit & 1))
    return data


def test_known_answer():
    found = wake.figures(wave(), VDD)
    assert found["t_ready_us"] == pytest.approx(5.9, abs=2e-3)
    assert found["lo_mhz"] == pytest.approx(856.0, abs=0.05)
    assert found["lo_error_mhz"] == pytest.approx(1.7, abs=0.05)
    assert found["code"] == 6
    assert found["detected_101"] == 1
    assert found["phase_first"] == pytest.approx(0.75, abs=5e-3)
    assert found["phase_second"] == pytest.approx(0.5, abs=5e-3)
    assert found["listen_power_mw"] == pytest.approx(7.2, rel=1e-3)


def test_lo_below_target_and_half_rate():
    assert wake.figures(wave(lo_hz=850e6), VDD)["lo_error_mhz"] == pytest.approx(4.3, abs=0.05)
    assert wake.figures(wave(lo_hz=428e6), VDD)["lo_error_mhz"] == pytest.approx(426.3, abs=0.1)


def test_code_bits_keep_their_weight():
    assert wake.figures(wave(code=9), VDD)["code"] == 9
    assert wake.figures(wave(code=1), VDD)["code"] == 1


def test_wrong_marks_are_not_detected():
    assert wake.figures(wave(marks=(1, 0, 1, 0, 0, 1, 0, 1)), VDD)["detected_101"] == 0
    assert wake.figures(wave(marks=(0, 1, 1, 1, 0, 1, 0, 1)), VDD)["detected_101"] == 0
    assert wake.figures(wave(marks=(0, 1, 0, 1, 1, 1, 0, 1)), VDD)["detected_101"] == 0


def test_mid_bit_pattern_read_as_marks_is_not_detected():
    assert wake.figures(wave(marks=(0, 1, 0, 1, 0, 1, 1, 1)), VDD)["detected_101"] == 0
    assert wake.figures(wave(marks=(0, 1, 0, 1, 0, 0, 0, 1)), VDD)["detected_101"] == 0


def test_missing_second_pattern_fails():
    with pytest.raises(measure.MeasureError):
        wake.figures(wave(patterns=(6.6e-6,)), VDD)


def test_mark_between_ready_and_pattern_is_not_detected():
    assert wake.figures(wave(extra_mark=6.5e-6), VDD)["detected_101"] == 0
    assert wake.figures(wave(extra_mark=6.2e-6), VDD)["detected_101"] == 0


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        wake.figures(wave(stop=13.5e-6), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time enable\n0 0\n1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path, wake.COLUMNS)


def test_missing_file_fails_the_run(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "wake.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "wake.txt" in done.stderr
