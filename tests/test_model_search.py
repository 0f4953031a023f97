import pytest

from model.search import COUNT_HZ, calibrate, count_bounds, search

TARGET = 214


def table(counts):
    """Lo frequencies that land exactly on these counts."""
    return [count * COUNT_HZ for count in counts]


def exact(counts):
    return lambda code: counts[code]


def falling(start, step):
    return [start - step * code for code in range(16)]


def test_one_count_is_4_mhz_of_lo():
    assert COUNT_HZ == pytest.approx(4e6)
    assert count_bounds(856e6) == {214: 1.0}
    assert count_bounds(857e6) == pytest.approx({214: 0.75, 215: 0.25})


@pytest.mark.parametrize("above, below, chosen", [(216, 211, 9), (217, 213, 10)])
def test_nearer_of_the_two_codes(above, below, chosen):
    counts = [above + 2 * (9 - code) for code in range(10)]
    counts += [below - 2 * (code - 10) for code in range(10, 16)]
    assert search(exact(counts), TARGET) == chosen


def test_ends_of_the_array():
    assert search(exact(falling(210, 1)), TARGET) == 0
    assert search(exact(falling(260, 2)), TARGET) == 15


def test_calibrate_reports_every_reachable_code():
    frequencies = table(falling(240, 2))
    frequencies[13] = 857e6
    code, error, outcomes = calibrate(frequencies, TARGET, 854.3e6)
    assert set(outcomes) <= {12, 13, 14}
    assert sum(outcomes.values()) == pytest.approx(1.0)
    assert error == pytest.approx(max(abs(frequencies[c] - 854.3e6) for c in outcomes))
