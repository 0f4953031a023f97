#!/usr/bin/env python3
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import detection, search  # noqa: E402
from model.detector import SHORT_STOP_S, DetectorRun  # noqa: E402
from model.ifresponse import IfResponse  # noqa: E402
from model.runs import RunError, simulate  # noqa: E402

CHANNEL_HZ = 868.3e6
TARGET_IF_HZ = 14e6
TARGET_COUNT = 214
THRESHOLD_CODE = 0b0001
LO_ERROR_BUDGET_HZ = 10.7e6
LEVELS_DBM = [-79, -76, -73, -70, -67, -64, -61]
ROW_DBM = -70
SOURCE_OHM = 50
# the conversion gain's window at every corner and crossing, which the trip does not follow
GAIN_WINDOW_DB = 3.0


def matched_volts(dbm):
    """Peak voltage that the available power of the 50 ohm source gives a matched input."""
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def say(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"\n  ({note})" if note else ""))


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise RunError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")
    sampled = bool(seed)
    rates_only = sampled or "--rates" in sys.argv
    print("model of errors and noise: every figure below comes from the model, on block runs "
          f"at {corner}" + (f", mismatch sample {seed}" if sampled else ""))
    record = {"corner": corner, "sample": seed or None, "threshold_code": THRESHOLD_CODE}

    # per-code lo and the search
    if rates_only:
        print("the LO chain run and the per-code transients are skipped here; the IF is taken "
              "at the target's 14 MHz moved by the LO error budget of 10.7 MHz, on its worse side")
        lo_of_code = None
    else:
        names = [f"f_code{code}_mhz" for code in range(16)]
        figures = simulate("benches/array.sp", folder / "codes", names)
        lo_of_code = [figures[name] * 1e6 for name in names]
        code, lo_error, outcomes = search.calibrate(lo_of_code, TARGET_COUNT, CHANNEL_HZ - TARGET_IF_HZ)
        worst_code = max(outcomes, key=lambda c: abs(lo_of_code[c] - (CHANNEL_HZ - TARGET_IF_HZ)))
        for index, frequency in enumerate(lo_of_code):
            say(f"lo_code{index}_mhz", frequency / 1e6)
        say("selected_code", code, "most likely code of the search with one count of uncertainty")
        say("lo_error_mhz", lo_error / 1e6, "largest over every code the search can select")
        record.update(lo_mhz=[f / 1e6 for f in lo_of_code], selected_code=code,
                      possible_codes={str(c): p for c, p in outcomes.items()},
                      lo_error_mhz=lo_error / 1e6)

    # gain and noise of the receive chain, and the IF shape
    chain = simulate("benches/noise.sp", folder / "noise",
                     ["gain_conv_db", "gain_available_db", "out_noise_nv_rthz"])
    simulate("benches/ifamp.sp", folder / "ifamp", ["gain_db", "f_high_mhz"])
    response = IfResponse.read(folder / "ifamp" / "ifamp_response.txt", TARGET_IF_HZ)
    bandwidth = response.noise_bandwidth()
    density = chain["out_noise_nv_rthz"] * 1e-9
    sigma = density * math.sqrt(bandwidth)

    if lo_of_code is None:
        ends = [TARGET_IF_HZ - LO_ERROR_BUDGET_HZ, TARGET_IF_HZ + LO_ERROR_BUDGET_HZ]
        intermediate = min(ends, key=lambda f: response.relative(f))
    else:
        intermediate = CHANNEL_HZ - lo_of_code[worst_code]
    shape = float(response.relative(intermediate))
    gain = 10 ** (chain["gain_available_db"] / 20) * shape
    levels = [matched_volts(dbm) * gain for dbm in LEVELS_DBM]
    say("conversion_gain_db", chain["gain_available_db"],
        "from the available power of the source to the IF output, at a 14 MHz IF")
    say("gain_conv_db", chain["gain_conv_db"], "from rf_in to the IF output, at a 14 MHz IF")
    say("if_hz", intermediate, "IF of the channel at the selected LO")
    say("if_shape_db", 20 * math.log10(shape), "IF response at that IF against 14 MHz")
    say("noise_density_nv_rthz", chain["out_noise_nv_rthz"], "IF output, image included, at 14 MHz")
    say("noise_bandwidth_mhz", bandwidth / 1e6, "of the IF response, against its gain at 14 MHz")
    say("noise_sigma_mv", sigma * 1e3)
    say("envelope_mv", levels[LEVELS_DBM.index(ROW_DBM)] * 1e3, "differential peak at -70 dBm")

    # detector: transfer, trip, marks and burst
    row_level = levels[LEVELS_DBM.index(ROW_DBM)]
    parameters = {f"level{index + 1}": level for index, level in enumerate(levels)}
    parameters.update({f"bit{bit}": (THRESHOLD_CODE >> bit) & 1 for bit in range(4)},
                      if_hz=intermediate, ramp_top=max(0.6, 1.5 * row_level))
    if rates_only:
        print("the detector run stops after the ramp and the -70 dBm mark")
        parameters["stop_time"] = SHORT_STOP_S
    simulate("benches/model_detector.sp", folder / "detector", ["detector_run"], parameters)
    run = DetectorRun.read(folder / "detector" / "detector_run.txt")
    marked = run.row_mark()
    time_constant, steady = run.rise_time_constant(marked)
    samples = detection.averaged_samples(bandwidth, time_constant)
    say("detector_tau_ns", time_constant * 1e9, "rise of the -70 dBm mark, 20% to 80%")
    say("mark_steady_over_envelope", steady / row_level)
    say("averaged_samples", samples, "independent envelope samples in the detector's memory")

    # room for the trip
    noise_trip = detection.noise_trip(sigma, samples)
    room = detection.room(row_level, sigma, samples)
    gain_window = 10 ** (GAIN_WINDOW_DB / 20)
    say("noise_trip_mv", noise_trip * 1e3, "lowest trip that meets the false-mark limit, T_min")
    say("half_envelope_mv", row_level / 2 * 1e3, "A/2 at -70 dBm")
    say("room", room, "W = A / (2 T_min)")
    say("gain_window_share", detection.share_of_room(gain_window, room),
        f"share of W that a {GAIN_WINDOW_DB:g} dB gain window takes, ln {gain_window:.3f} / ln W")

    trip = run.decision_trip()
    say("replica_trip_mv", run.replica_trip() * 1e3, "detected node crosses the replica")
    say("trip_mv", trip * 1e3, "comparator decides high, untrimmed")
    say("trip_over_envelope", trip / row_level)
    say("trip_in_room", (trip - noise_trip) / (row_level / 2 - noise_trip),
        "where the trip sits between T_min (0) and A/2 (1)")
    window = marked.window(trip)
    if window is None:
        say("window_us", 0.0, "the -70 dBm mark never reaches the trip")
    else:
        say("window_start_ns", window[0] * 1e9, "after the mark starts")
        say("window_end_ns", window[1] * 1e9, "after the mark starts")
        say("window_us", (window[1] - window[0]) * 1e6)
    miss_rate = detection.mark_miss(marked, trip, sigma, samples)
    false_rate = detection.false_marks_per_ms(trip, sigma, samples)
    say("miss_rate", miss_rate, "isolated mark at -70 dBm, phase averaged")
    say("false_marks_per_ms", false_rate, "noise alone, one decision per microsecond")

    record.update(conversion_gain_db=chain["gain_available_db"], gain_conv_db=chain["gain_conv_db"],
                  if_hz=intermediate,
                  noise_density_nv_rthz=chain["out_noise_nv_rthz"], noise_bandwidth_hz=bandwidth,
                  sigma_v=sigma, trip_v=trip, detector_tau_s=time_constant, averaged_samples=samples,
                  miss_rate=miss_rate, false_marks_per_ms=false_rate, window_s=window,
                  noise_trip_v=noise_trip, room=room, envelope_v=row_level,
                  if_response=[response.frequency.tolist(), response.magnitude.tolist()])

    if not rates_only:
        misses = [detection.mark_miss(mark, trip, sigma, samples) for mark in run.sweep()]
        for level, rate in zip(LEVELS_DBM, misses):
            say(f"miss_rate_at_{-level}_dbm", rate)
        burst = [detection.mark_miss(mark, trip, sigma, samples) for mark in run.burst()]
        burst_whole = math.prod(1 - rate for rate in burst)
        say("burst_whole", burst_whole, "every mark of a 10-mark burst at -70 dBm detected")
        # ten marks at the row's miss limit give 0.99
        say("burst_detected", 1 if burst_whole >= 0.99 else 0)
        detected = detection.sensitivity(LEVELS_DBM, misses, false_rate)
        if detected is None:
            print("no input level of the sweep meets both rates; sensitivity is printed as -40 dBm")
            detected = -40.0
        say("sensitivity_dbm", detected)
        record.update(levels_dbm=LEVELS_DBM, levels_v=levels, miss=misses, burst_miss=burst,
                      sensitivity_dbm=detected)

    # lo chain calibrated by the controller on transistors
    if not rates_only:
        chain_run = simulate("benches/model_chain.sp", folder / "chain", ["lo_mhz", "code", "ready_us"])
        chain_code = int(round(chain_run["code"]))
        if abs(chain_run["code"] - chain_code) > 0.05 or not 0 <= chain_code < 16:
            raise RunError(f"lo chain code reads {chain_run['code']}")
        if not 0 < chain_run["ready_us"] < 10 or not 700 < chain_run["lo_mhz"] < 1000:
            raise RunError("lo chain run did not reach ready with a running LO")
        agreement = abs(lo_of_code[chain_code] / 1e6 - chain_run["lo_mhz"])
        say("chain_code", chain_code, "selected by the controller on transistors")
        say("chain_lo_mhz", chain_run["lo_mhz"], "after ready, on transistors")
        say("lo_agreement_mhz", agreement, "model's LO at the chain's code against the chain")
        record.update(chain_code=chain_code, chain_lo_mhz=chain_run["lo_mhz"], lo_agreement_mhz=agreement)

    (folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (RunError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
