"""Figures of the wake bench, from the waveforms that its deck writes."""

from measure import MeasureError, crossings, first, frequency, mean, report, value_at

LO_TARGET_MHZ = 854.3
COMPARISONS = 8
EXPECTED = [0, 1, 0, 1, 0, 1, 0, 1]
COLUMNS = ("time", "envelope", "enable", "ready", "mark", "comp_clk", "code3", "code2", "code1", "code0", "lo", "power")


def figures(wave, vdd):
    """Ready time, LO error, code, the 101 detection and listen power of one run."""
    time, half = wave["time"], vdd / 2
    t_enable = first(crossings(time, wave["enable"], half), 0.0, "enable edge")
    t_ready = first(crossings(time, wave["ready"], half), t_enable, "ready edge")
    if wave["ready"][time >= t_ready].min() < half:
        raise MeasureError("ready fell after it rose")

    listen_start, listen_stop = t_ready + 0.1e-6, time[-1]
    lo_mhz = frequency(time, wave["lo"], listen_start, listen_stop) / 1e6

    code = sum(int(value_at(time, wave[f"code{bit}"], time[-1]) > half) << bit for bit in range(4))

    # mark is registered half a comparator period after each comparison and read 0.1 us later;
    # comparisons 1 to 3 fall in the first pattern and 5 to 7 in the second
    comparisons = crossings(time, wave["comp_clk"], half)
    comparisons = comparisons[comparisons > t_ready][:COMPARISONS]
    if len(comparisons) < COMPARISONS:
        raise MeasureError(f"{len(comparisons)} comparisons after ready, {COMPARISONS} are needed")
    marks = [int(value_at(time, wave["mark"], edge + 0.6e-6) > half) for edge in comparisons]
    quiet = (time >= t_ready) & (time < comparisons[1] + 0.45e-6)
    rises = crossings(time, wave["envelope"], wave["envelope"].max() / 2)
    if len(rises) != 4:
        raise MeasureError(f"{len(rises)} marks in the input, four are needed")
    phases = [(comparisons[1] - rises[0]) * 1e6, (comparisons[5] - rises[2]) * 1e6]
    detected = int(marks == EXPECTED and wave["mark"][quiet].max() < half)

    return {
        "t_ready_us": (t_ready - t_enable) * 1e6,
        "lo_mhz": lo_mhz,
        "lo_error_mhz": abs(lo_mhz - LO_TARGET_MHZ),
        "code": code,
        "marks": int("".join(map(str, marks)), 2),
        "detected_101": detected,
        "phase_first": phases[0],
        "phase_second": phases[1],
        "listen_power_mw": mean(time, wave["power"], listen_start, listen_stop) * 1e3,
    }


if __name__ == "__main__":
    report(figures, "wake.txt", COLUMNS)
