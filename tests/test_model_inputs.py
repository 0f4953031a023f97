import math
from pathlib import Path

import numpy as np
import pytest

from model.detector import (BURST_STARTS_S, RAMP_CLOCK_S, RAMP_CLOCK_START_S, RAMP_CLOCKS,
                            SWEEP_STARTS_S, DetectorRun)
from model.ifresponse import IfResponse
from model.runs import RunError, failures, read_figures, simulate, write_deck

CASES = Path(__file__).parent / "cases"
NAMES = ["gain_conv_db", "gain_available_db", "out_noise_nv_rthz"]


def test_figures_are_read():
    figures = read_figures((CASES / "model_noise_run.log").read_text(), NAMES)
    assert figures["gain_available_db"] == pytest.approx(68.8712)
    assert figures["out_noise_nv_rthz"] == pytest.approx(4597.1)


def test_a_garbled_or_missing_figure_fails():
    with pytest.raises(RunError):
        read_figures((CASES / "model_noise_garbled.log").read_text(), NAMES)
    with pytest.raises(RunError):
        read_figures("gain_conv_db = nan\n", ["gain_conv_db"])


def test_an_aborted_run_is_seen():
    assert failures((CASES / "model_noise_aborted.log").read_text())
    assert not failures((CASES / "model_noise_run.log").read_text())


def test_a_run_without_the_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RunError):
        simulate("benches/noise.sp", tmp_path, NAMES)


def test_noise_bandwidth_of_one_pole():
    frequency = np.logspace(3, 11, 4000)
    corner = 30e6
    magnitude = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    response = IfResponse(frequency, magnitude)
    expected = math.pi / 2 * corner * (1 + (14e6 / corner) ** 2)
    assert response.noise_bandwidth() == pytest.approx(expected, rel=0.01)
    assert response.relative(30e6) == pytest.approx(magnitude_at(30e6, corner) / magnitude_at(14e6, corner), rel=1e-3)


def magnitude_at(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 2)


def test_a_garbled_if_response_fails(tmp_path):
    path = tmp_path / "ifamp_response.txt"
    path.write_text("1e5 20\n2e5 abc\n")
    with pytest.raises(ValueError):
        IfResponse.read(path)
    with pytest.raises(ValueError):
        IfResponse.read(tmp_path / "missing.txt")


def synthetic_run(trip=0.15, offset=0.1, stop=70e-6):
    """A detector whose comparator input is the envelope less an offset, deciding at the trip."""
    time = np.arange(0, stop, 2e-9)
    envelope = np.zeros_like(time)
    ramp = (time >= 1e-6) & (time <= 25e-6)
    envelope[ramp] = 0.6 * (time[ramp] - 1e-6) / 24e-6
    for start in SWEEP_STARTS_S + BURST_STARTS_S:
        envelope[(time >= start) & (time < start + 1e-6)] = 0.3
    difference = envelope - offset
    clock = np.full_like(time, 1.2)
    edges = RAMP_CLOCK_START_S + RAMP_CLOCK_S * np.arange(RAMP_CLOCKS)
    latest = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    decision = np.where(np.interp(edges, time, envelope)[latest] > trip, 1.2, 0.0)
    return DetectorRun(time, envelope, difference, decision, clock)


def test_detector_run_reads_its_trips():
    run = synthetic_run()
    assert run.replica_trip() == pytest.approx(0.1, abs=0.002)
    assert run.decision_trip() == pytest.approx(0.15, abs=0.004)
    mark = run.row_mark()
    assert mark.window(0.15) == pytest.approx((0.0, 1e-6), abs=5e-9)
    assert float(np.max(mark.amplitude)) == pytest.approx(0.3, abs=0.003)
    assert len(run.sweep()) == 7 and len(run.burst()) == 10


def test_a_short_run_holds_the_row_mark_alone():
    run = synthetic_run(stop=31e-6)
    assert run.row_mark().window(0.15) is not None
    with pytest.raises(ValueError):
        run.burst()


def test_a_short_detector_run_fails(tmp_path):
    path = tmp_path / "detector_run.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(ValueError):
        DetectorRun.read(path)


def test_a_parameter_replaces_the_deck_default(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.param window=1u image_if=13meg\nv1 a 0 {window}\n.end\n")
    written = write_deck(deck, tmp_path / "run", "header.spice", "cells.spice",
                         {"window": 0.5e-6, "level1": 0.25}).read_text().splitlines()
    assert written[0] == "bench title"
    assert ".param window=5e-07 image_if=13meg" in written
    assert ".param level1=0.25" in written
    assert sum("window=" in line for line in written) == 1
