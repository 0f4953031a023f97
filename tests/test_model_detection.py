import math

import numpy as np
import pytest

from model import detection
from model.detection import Response

SEED_STATISTICS = 20261
SEED_CHAIN = 854


def drawn_envelopes(amplitude, sigma, count, samples=1):
    generator = np.random.default_rng(SEED_STATISTICS)
    noise = generator.normal(0, sigma, (2, count, samples))
    return np.sqrt(np.mean((amplitude + noise[0]) ** 2 + noise[1] ** 2, axis=1))


@pytest.mark.parametrize("trip", [2.0, 3.0])
def test_rayleigh_false_alarm(trip):
    assert detection.false_alarm(trip, 1.0) == pytest.approx(math.exp(-trip**2 / 2), rel=1e-9)
    drawn = np.mean(drawn_envelopes(0.0, 1.0, 400_000) > trip)
    assert drawn == pytest.approx(detection.false_alarm(trip, 1.0), rel=0.05)


@pytest.mark.parametrize("trip", [2.5, 3.5])
def test_rician_miss(trip):
    drawn = np.mean(drawn_envelopes(4.0, 1.0, 400_000) < trip)
    assert drawn == pytest.approx(float(detection.miss(4.0, trip, 1.0)), rel=0.05)


@pytest.mark.parametrize("trip, carrier", [(1.8, 0.0), (2.6, 3.2)])
def test_averaged_samples(trip, carrier):
    drawn = drawn_envelopes(carrier, 1.0, 400_000, samples=4)
    if carrier:
        expected = float(detection.miss(carrier, trip, 1.0, samples=4))
        assert np.mean(drawn < trip) == pytest.approx(expected, rel=0.05)
    else:
        expected = detection.false_alarm(trip, 1.0, samples=4)
        assert np.mean(drawn > trip) == pytest.approx(expected, rel=0.05)


def test_false_marks_count_one_decision_per_microsecond():
    assert detection.false_marks_per_ms(3.0, 1.0) == pytest.approx(1000 * math.exp(-4.5))


def mark(delay=0.0, amplitude=1.0, rise=80e-9, fall=60e-9):
    """A first-order detector's response to a 1 us mark, delayed."""
    time = np.arange(-0.2e-6, 1.8e-6, 1e-9)
    shifted = time - delay
    level = np.where(shifted < 0, 0.0, amplitude * (1 - np.exp(-np.clip(shifted, 0, None) / rise)))
    end = amplitude * (1 - math.exp(-1e-6 / rise))
    tail = shifted > 1e-6
    level[tail] = end * np.exp(-(shifted[tail] - 1e-6) / fall)
    return Response(time, level)


def test_a_miss_is_not_hidden_by_the_next_mark():
    windows = [(0.1e-6, 1.05e-6), (2.1e-6, 3.05e-6)]
    times = [0.5e-6, 1.5e-6, 2.5e-6]
    detected = detection.credit(times, [False, True, True], windows)
    assert detected == [False, True]
    assert detected.count(False) == 1


def test_a_pure_delay_leaves_the_rates_unchanged():
    trip, sigma = 0.4, 0.12
    plain = detection.mark_miss(mark(), trip, sigma, samples=2)
    delayed = detection.mark_miss(mark(delay=20e-9), trip, sigma, samples=2)
    assert 1e-5 < plain < 0.5
    assert delayed == pytest.approx(plain, rel=0.02)


def test_a_trip_above_half_the_mark_loses_phases():
    short = detection.mark_miss(mark(), 0.7, 1e-3)
    long = detection.mark_miss(mark(), 0.3, 1e-3)
    window = mark().window(0.7)
    assert short == pytest.approx(1 - (window[1] - window[0]) / 1e-6, abs=0.01)
    assert long < 1e-6


def test_closed_form_against_the_drawn_chain():
    trip, sigma, samples = 0.45, 0.15, 2
    closed = detection.mark_miss(mark(), trip, sigma, samples)
    drawn = detection.monte_carlo_miss(mark(), trip, sigma, 20_000, SEED_CHAIN, samples)
    assert 0.005 < closed < 0.2
    assert drawn == pytest.approx(closed, rel=0.15)


def test_averaged_samples_against_a_filtered_envelope():
    """The detector is closer to a linear envelope through a first-order filter than to a
    mean square; the closed form must stay on the safe side for false marks and within a
    factor of five for misses, where it reads low by two to four times at these levels."""
    from scipy import signal

    generator = np.random.default_rng(SEED_STATISTICS)
    bandwidth, rate, tau = 36e6, 8 * 36e6, 80e-9
    taps = signal.firwin(129, bandwidth / 2, fs=rate)
    noise = signal.lfilter(taps, 1, generator.normal(size=(2, 600_000)), axis=1)[:, 500:]
    noise /= noise.std(axis=1, keepdims=True)
    pole = math.exp(-1 / (rate * tau))
    samples = detection.averaged_samples(bandwidth, tau)
    assert samples == pytest.approx(5.76)

    def filtered(carrier):
        envelope = np.hypot(carrier + noise[0], noise[1])
        return signal.lfilter([1 - pole], [1, -pole], envelope)[2000:]

    quiet = filtered(0.0)
    for trip in (2.0, 2.3):
        assert np.mean(quiet > trip) <= detection.false_alarm(trip, 1.0, samples)
    marked = filtered(4.0)
    for trip in (2.6, 3.0):
        closed = float(detection.miss(4.0, trip, 1.0, samples))
        assert closed / 5 <= np.mean(marked < trip) <= 5 * closed


def test_sensitivity_between_two_levels():
    assert detection.sensitivity([-76, -73, -70], [1e-1, 1e-5, 1e-9], 1e-6) == pytest.approx(-74.5)
    assert detection.sensitivity([-76, -73, -70], [1e-1, 1e-2, 1e-4], 1e-6) == pytest.approx(-71.5)
    assert detection.sensitivity([-76, -73], [1e-1, 1e-5], 2e-3) is None
    assert detection.sensitivity([-76, -73], [1e-1, 1e-2], 1e-6) is None


def test_noise_trip_gives_the_limit():
    for samples in (1.0, 6.6, 13.6):
        trip = detection.noise_trip(0.02, samples)
        assert detection.false_marks_per_ms(trip, 0.02, samples) == pytest.approx(1e-3, rel=1e-6)


def test_room_of_the_unfiltered_envelope():
    # one sample: the trip sits sqrt(2 ln 1e6) = 5.26 sigma above zero, so A/sigma of 10.5 leaves no room
    assert detection.noise_trip(1.0) == pytest.approx(math.sqrt(2 * math.log(1e6)), rel=1e-9)
    assert detection.room(2 * math.sqrt(2 * math.log(1e6)), 1.0) == pytest.approx(1.0)
    assert detection.share_of_room(10 ** (3 / 20), 1.5) == pytest.approx(0.852, abs=1e-3)
