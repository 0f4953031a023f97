import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import startup  # noqa: E402

VDD = 1.2


def wave(bias_tau=50e-9, vco_tau=100e-9, stop=1.1e-6, lo_hz=850e6):
    time = np.arange(0.0, stop, 25e-12)
    after = np.clip(time - 0.1e-6, 0.0, None)
    return {
        "time": time,
        "enable": VDD * np.clip((time - 0.1e-6) / 1e-9, 0.0, 1.0),
        "vbn": 0.5 * (1 - np.exp(-after / bias_tau)),
        "vdd_vco": VDD * (1 - np.exp(-after / 20e-9)),
        "lo": 0.6 * (1 - np.exp(-after / vco_tau)) * np.sin(2 * np.pi * lo_hz * time),
    }


def test_known_answer():
    found = startup.figures(wave(), VDD)
    # a first-order rise is within 10% after 2.3 time constants
    assert found["t_bias_us"] == pytest.approx(2.303 * 0.05, abs=5e-3)
    assert found["t_vco_us"] == pytest.approx(2.303 * 0.1, abs=8e-3)
    assert found["t_start_us"] == pytest.approx(found["t_vco_us"])
    assert found["amp_mv"] == pytest.approx(600, rel=0.01)


def test_slower_part_sets_the_figure_in_both_orders():
    slow_bias = startup.figures(wave(bias_tau=150e-9, vco_tau=50e-9), VDD)
    slow_vco = startup.figures(wave(bias_tau=50e-9, vco_tau=150e-9), VDD)
    assert slow_bias["t_start_us"] == pytest.approx(2.303 * 0.15, abs=8e-3)
    assert slow_vco["t_start_us"] == pytest.approx(2.303 * 0.15, abs=8e-3)


def test_unsettled_run_fails():
    with pytest.raises(measure.MeasureError):
        startup.figures(wave(vco_tau=2e-6), VDD)


def test_no_oscillation_fails():
    data = wave()
    data["lo"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        startup.figures(data, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time enable vbn\n0 0 0\n1e-9 1.2 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path, startup.COLUMNS)
