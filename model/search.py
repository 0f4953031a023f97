import itertools
import math

REFERENCE_HZ = 16e6
WINDOW_CYCLES = 16
DIVISION = 4
CODES = 16

# one count is the lo step that adds one lo_div4 edge to the window
COUNT_HZ = DIVISION * REFERENCE_HZ / WINDOW_CYCLES


def count_bounds(lo_hz):
    """Counts that a window can return: the window's phase to lo_div4 adds one edge or not."""
    edges = lo_hz / COUNT_HZ
    low = math.floor(edges)
    if edges == low:
        return {low: 1.0}
    share = edges - low
    return {low: 1.0 - share, low + 1: share}


def search(count_of, target):
    """Binary search of the array from bit 3 down, then the nearer of the last two trials."""
    trial = 8
    above = below = None
    for bit in (3, 2, 1, 0):
        count = count_of(trial)
        if count > target:
            above = (trial, count)
            decided = trial
        else:
            below = (trial, count)
            decided = trial & ~(1 << bit)
        if bit:
            trial = decided | (1 << (bit - 1))

    if below is None:
        return CODES - 1
    if above is None:
        return 0
    if above[1] - target < target - below[1]:
        return above[0]
    return below[0]


def code_outcomes(lo_of_code, target):
    """Every code that the search can select, with its probability, over each trial's count."""
    choices = [count_bounds(lo_of_code[code]) for code in range(CODES)]
    outcomes = {}
    # a trial revisits no code, so the four trials draw independent counts
    for draw in itertools.product((0, 1), repeat=4):
        probability = 1.0
        step = iter(draw)

        def count_of(code):
            nonlocal probability
            counts = sorted(choices[code])
            pick = counts[min(next(step), len(counts) - 1)]
            probability *= choices[code][pick] if len(counts) > 1 else 0.5
            return pick

        code = search(count_of, target)
        outcomes[code] = outcomes.get(code, 0.0) + probability
    return outcomes


def calibrate(lo_of_code, target, channel_lo_hz):
    """Most likely code, and the largest lo error over every code the search can select."""
    outcomes = code_outcomes(lo_of_code, target)
    likely = max(outcomes, key=outcomes.get)
    worst = max(abs(lo_of_code[code] - channel_lo_hz) for code in outcomes)
    return likely, worst, outcomes
