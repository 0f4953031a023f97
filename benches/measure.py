"""Waveform measurements shared by the bench scripts."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def load(path, columns):
    """A table written by ngspice's wrdata with one time column and vector names on the first line."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(columns) or len(table) < 2:
        raise MeasureError(f"{path}: expected {len(columns)} columns and two rows or more, got {table.shape}")
    return {name: table[:, index] for index, name in enumerate(columns)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level, interpolated between samples."""
    above = signal > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def first(times, after, what):
    found = times[times > after]
    if not len(found):
        raise MeasureError(f"no {what} after {after * 1e6:.3f} us")
    return found[0]


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e6:.3f} us lies outside the run")
    return float(np.interp(when, time, signal))


def frequency(time, signal, start, stop):
    """Mean frequency from the rising zero crossings between start and stop."""
    edges = crossings(time, signal, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError("fewer than three periods between start and stop")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("no samples between start and stop")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def envelope(time, signal, period):
    """Peak of the signal's magnitude in each window of one period, against the window's end."""
    bins = np.floor((time - time[0]) / period).astype(int)
    ends, peaks = [], []
    for index in range(bins[-1]):
        inside = bins == index
        if inside.any():
            ends.append(time[0] + (index + 1) * period)
            peaks.append(np.abs(signal[inside]).max())
    if len(peaks) < 2:
        raise MeasureError("the run is shorter than two windows")
    return np.array(ends), np.array(peaks)


def settled(time, signal, start, final_from, tolerance=0.1):
    """First time after start from which the signal stays within the tolerance of its final mean."""
    final = mean(time, signal, final_from, time[-1])
    if final == 0:
        raise MeasureError("the final value is zero")
    tail = signal[time >= final_from]
    if tail.max() - tail.min() > tolerance / 2 * abs(final):
        raise MeasureError("the signal still moves in the final window")
    outside = np.flatnonzero((time >= start) & (np.abs(signal - final) > tolerance * abs(final)))
    if not len(outside):
        return start
    if outside[-1] + 1 >= len(time) or time[outside[-1] + 1] >= final_from:
        raise MeasureError("the signal had not settled before the final window")
    return time[outside[-1] + 1]


def report(figures, file_name, columns):
    """Print the figures of the table that the deck wrote in its run folder, or fail the run."""
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name, value in figures(load(folder / file_name, columns), vdd).items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"{file_name}: {error}", file=sys.stderr)
        sys.exit(1)
