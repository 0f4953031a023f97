"""Figures of the startup bench: enable to rails, bias and VCO amplitude within 10% of final."""

from measure import crossings, envelope, first, report, settled

COLUMNS = ("time", "enable", "vbn", "vdd_vco", "lo")
FINAL_WINDOW = 0.2e-6
ENVELOPE_WINDOW = 2.5e-9


def figures(wave, vdd):
    time = wave["time"]
    t_enable = first(crossings(time, wave["enable"], vdd / 2), 0.0, "enable edge")
    final_from = time[-1] - FINAL_WINDOW
    t_rail = settled(time, wave["vdd_vco"], t_enable, final_from)
    t_bias = settled(time, wave["vbn"], t_enable, final_from)
    ends, peaks = envelope(time, wave["lo"], ENVELOPE_WINDOW)
    t_vco = settled(ends, peaks, t_enable, final_from)
    return {
        "t_rail_us": (t_rail - t_enable) * 1e6,
        "t_bias_us": (t_bias - t_enable) * 1e6,
        "t_vco_us": (t_vco - t_enable) * 1e6,
        "t_start_us": (max(t_rail, t_bias, t_vco) - t_enable) * 1e6,
        "amp_mv": peaks[ends >= final_from].mean() * 1e3,
    }


if __name__ == "__main__":
    report(figures, "startup.txt", COLUMNS)
