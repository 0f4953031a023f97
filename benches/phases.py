"""Figures of the phases bench: how each 101 pattern read at its comparator phase."""

import numpy as np

from measure import MeasureError, crossings, report, value_at

COLUMNS = ("time", "envelope", "comp_clk", "decision", "difference")
PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)
SLOTS = 6
READ_DELAY_S = 0.2e-6

# comparisons from the one before the first mark to the second after the last
IN_PLACE = (0, 1, 0, 1, 0, 0)
ONE_LATER = (0, 0, 1, 0, 1, 0)


def reading(decisions):
    """1 when a pattern reads 1, 0, 1 in place, 2 when one decision later, 0 otherwise."""
    decisions = tuple(decisions)
    if decisions == IN_PLACE:
        return 1
    if decisions == ONE_LATER:
        return 2
    return 0


def figures(wave, vdd):
    time, half = wave["time"], vdd / 2
    comparisons = crossings(time, wave["comp_clk"], half)
    if len(comparisons) < SLOTS * len(PHASES):
        raise MeasureError(f"{len(comparisons)} comparisons, {SLOTS * len(PHASES)} are needed")
    marks = crossings(time, wave["envelope"], 0.5)
    if len(marks) != 2 * len(PHASES):
        raise MeasureError(f"{len(marks)} marks, {2 * len(PHASES)} are needed")

    found = {}
    for index, phase in enumerate(PHASES):
        slots = comparisons[SLOTS * index:SLOTS * (index + 1)]
        into_bit = (slots[1] - marks[2 * index]) * 1e6
        if abs(into_bit - phase) > 0.02:
            raise MeasureError(f"pattern {index + 1} is compared {into_bit:.3f} bit into its bits, not {phase}")
        decisions = [int(value_at(time, wave["decision"], edge + READ_DELAY_S) > half) for edge in slots]
        found[f"read_{index + 1}"] = reading(decisions)
        found[f"decisions_{index + 1}"] = int("".join(map(str, decisions)), 2)

        # how far above the replica the detected node still sits at the comparison inside the space
        found[f"space_margin_{index + 1}_mv"] = value_at(time, wave["difference"], slots[2]) * 1e3

    found["read_ok"] = int(all(found[f"read_{index + 1}"] for index in range(len(PHASES))))
    found["space_margin_max_mv"] = max(found[f"space_margin_{index + 1}_mv"] for index in range(len(PHASES)))
    return found


if __name__ == "__main__":
    report(figures, "phases.txt", COLUMNS)
