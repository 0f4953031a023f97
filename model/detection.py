import math

import numpy as np
from scipy import stats

BIT_S = 1e-6
RATE_LIMIT = 1e-3
DECISIONS_PER_MS = 1e-3 / BIT_S
PHASES = 2000


def false_alarm(trip, sigma, samples=1.0):
    """Noise alone above the trip: Rayleigh for one envelope sample, and for the mean square
    of several independent ones a gamma law, which is the same law at one sample."""
    return float(stats.gamma.sf(samples * trip**2 / (2 * sigma**2), samples))


def miss(amplitude, trip, sigma, samples=1.0):
    """A carrier in noise below the trip: Rician for one sample, 1 - Q1(A/sigma, T/sigma),
    and the noncentral chi-square of the mean square for several."""
    amplitude = np.asarray(amplitude, float)
    return stats.ncx2.cdf(samples * (trip / sigma) ** 2, 2 * samples, samples * (amplitude / sigma) ** 2)


def false_marks_per_ms(trip, sigma, samples=1.0):
    return DECISIONS_PER_MS * false_alarm(trip, sigma, samples)


def noise_trip(sigma, samples=1.0, per_decision=RATE_LIMIT / DECISIONS_PER_MS):
    """Lowest trip at which noise alone gives the false-mark limit: the inverse of false_alarm."""
    return sigma * math.sqrt(2 * stats.gamma.isf(per_decision, samples) / samples)


def room(amplitude, sigma, samples=1.0):
    """W = A / (2 T_min), the factor by which every spread that the trip does not follow
    may move it before a mark at amplitude A or noise alone breaks a rate."""
    return amplitude / (2 * noise_trip(sigma, samples))


def share_of_room(spread, window):
    """Share of the room that a spread by the given factor takes; spreads multiply, so
    the shares of several add, and 1 uses the whole room."""
    return math.log(spread) / math.log(window) if window > 1 else math.inf


def averaged_samples(noise_bandwidth, time_constant):
    """Independent envelope samples in a first-order detector's memory: bandwidth times 2 tau."""
    return max(1.0, noise_bandwidth * 2 * time_constant)


class Response:
    """A mark's detected envelope at the comparator, as the input amplitude that would give it."""

    def __init__(self, time, amplitude):
        self.time = np.asarray(time, float)
        self.amplitude = np.asarray(amplitude, float)
        if self.time.size < 2 or np.any(np.diff(self.time) <= 0):
            raise ValueError("a response needs rising times")

    def at(self, time):
        return np.interp(time, self.time, self.amplitude, left=0.0, right=0.0)

    def window(self, trip):
        """First and last time above the trip, or None when the mark never reaches it."""
        above = np.flatnonzero(self.amplitude > trip)
        if above.size == 0:
            return None
        return self.time[above[0]], self.time[above[-1]]


def decision_times(response, phase):
    first = response.time[0] + phase
    count = int((response.time[-1] - first) // BIT_S) + 1
    return first + BIT_S * np.arange(count)


def mark_miss(response, trip, sigma, samples=1.0, phases=PHASES):
    """Miss of one mark, averaged over a comparator phase uniform over the bit.

    The decisions that fall in the mark's window are credited to it, and it is
    missed when every one of them reads low.
    """
    total = 0.0
    for phase in BIT_S * (np.arange(phases) + 0.5) / phases:
        times = decision_times(response, phase)
        amplitude = response.at(times)
        credited = amplitude[amplitude > trip]
        total += float(np.prod(miss(credited, trip, sigma, samples))) if credited.size else 1.0
    return total / phases


def credit(times, decisions, windows):
    """Whether each mark got a high decision inside its own window."""
    times = np.asarray(times, float)
    decisions = np.asarray(decisions, bool)
    detected = []
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        detected.append(bool(np.any(decisions[inside])))
    return detected


def monte_carlo_miss(response, trip, sigma, marks, seed, samples=1):
    """The same chain drawn: a random phase, and at every decision the mean square of
    independent envelope samples of the carrier in noise."""
    generator = np.random.default_rng(seed)
    window = response.window(trip)
    if window is None:
        return 1.0
    missed = 0
    for _ in range(marks):
        times = decision_times(response, generator.uniform(0, BIT_S))
        amplitude = response.at(times)[:, None]
        noise = generator.normal(0, sigma, (2, times.size, samples))
        envelope = np.sqrt(np.mean((amplitude + noise[0]) ** 2 + noise[1] ** 2, axis=1))
        missed += not credit(times, envelope > trip, [window])[0]
    return missed / marks


def sensitivity(levels_dbm, misses, false_rate):
    """Lowest input at which both rates meet the limit, interpolated in the log of the miss."""
    if false_rate > RATE_LIMIT:
        return None
    for index, (level, rate) in enumerate(zip(levels_dbm, misses)):
        if rate <= RATE_LIMIT:
            if index == 0:
                return level
            above = math.log10(max(misses[index - 1], 1e-300))
            below = math.log10(max(rate, 1e-300))
            share = (above - math.log10(RATE_LIMIT)) / (above - below)
            return levels_dbm[index - 1] + share * (level - levels_dbm[index - 1])
    return None
