#!/usr/bin/env python3
# ==========================================================================
# calib.py              boost width, lock clocks and range flag
# ==========================================================================
"""Boost width error, lock clocks and range flag from the waveforms of the calibration decks."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time", "v(phi1)", "v(phi2)", "v(rst_n)", "v(boost)", "v(cal_done)", "v(cal_out_of_range)", "v(fraction)"]


def read(path, columns=COLUMNS):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names != columns:
        raise ValueError(f"{path}: columns {names}, expected {columns}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no usable waveform")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(columns)}


def crossings(time, values):
    """Rising and falling crossings of the middle of the signal's own swing, interpolated."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5 * max(abs(high), abs(low), 1e-9):
        return [], []
    level = 0.5 * (low + high)
    above = values > level
    rising, falling = [], []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        moment = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        (rising if above[i + 1] else falling).append(float(moment))
    return rising, falling


def pulses(time, values):
    """(start, width) of every high pulse that begins and ends inside the record."""
    rising, falling = crossings(time, values)
    found = []
    for start in rising:
        ends = [end for end in falling if end > start]
        if ends:
            found.append((start, ends[0] - start))
    return found


def measure(waves, tolerance_pct, hold):
    time = waves["time"]
    fraction = float(np.median(waves["v(fraction)"]))
    if not 0 < fraction < 1:
        raise ValueError(f"target fraction {fraction} is not between 0 and 1")

    phases = [width for _, width in pulses(time, waves["v(phi2)"])]
    if len(phases) < 2:
        raise ValueError("fewer than two phi2 pulses")
    target = fraction * float(np.median(phases))

    released = crossings(time, waves["v(rst_n)"])[0]
    if not released:
        raise ValueError("rst_n is never released")
    clocks = [edge for edge in crossings(time, waves["v(phi1)"])[0] if edge > released[0]]

    done = crossings(time, waves["v(cal_done)"])[0]
    if not done:
        raise ValueError("cal_done never rises")
    done_clock = sum(edge < done[0] for edge in clocks)

    # A pulse belongs to clock n when n rising edges of phi1 passed between the
    # release of rst_n and its start, so the code of clock n set its width.
    boosts = [(sum(edge < start for edge in clocks), 100 * abs(width - target) / target)
              for start, width in pulses(time, waves["v(boost)"]) if start > done[0]]
    if len(boosts) < hold:
        raise ValueError(f"{len(boosts)} boost pulses after cal_done, {hold} needed")
    error = max(error for _, error in boosts)

    lock = math.nan
    for clock, pulse_error in reversed(boosts):
        if pulse_error > tolerance_pct:
            break
        lock = max(clock, done_clock)
    return error, lock


def range_flag(waves, hold):
    """Share of the phi2 starts after cal_done at which the range flag is high.

    A sample between 10% and 90% of the phi2 swing counts half, so a flag at
    no logic level fails a bound of 0 and a bound of 1 alike.
    """
    time = waves["time"]
    done = crossings(time, waves["v(cal_done)"])[0]
    if not done:
        raise ValueError("cal_done never rises")

    phi2 = waves["v(phi2)"]
    low, high = float(np.min(phi2)), float(np.max(phi2))
    if high - low < 1.0:
        raise ValueError("phi2 has no logic swing")
    starts = [edge for edge in crossings(time, phi2)[0] if edge > done[0]]
    if len(starts) < hold:
        raise ValueError(f"{len(starts)} phi2 starts after cal_done, {hold} needed")

    levels = (np.interp(starts, time, waves["v(cal_out_of_range)"]) - low) / (high - low)
    return float(np.mean(np.where(levels > 0.9, 1.0, np.where(levels < 0.1, 0.0, 0.5))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="waveform file (default: $SIGNOFF_DIR/calib.txt)")
    parser.add_argument("--tolerance", type=float, help="width error that counts as held, in %%")
    parser.add_argument("--flag", action="store_true", help="print the range flag")
    parser.add_argument("--hold", type=int, default=16, help="boost pulses and phi2 starts needed after cal_done")
    options = parser.parse_args(argv)
    if options.tolerance is None and not options.flag:
        parser.error("nothing to measure: give --tolerance, --flag or both")
    path = options.data or Path(os.environ["SIGNOFF_DIR"], "calib.txt")
    waves = read(path)

    if options.tolerance is not None:
        error, lock = measure(waves, options.tolerance, options.hold)
        print(f"width_error_pct = {error:.4g}")
        if math.isnan(lock):
            print(f"calib.py: the boost width never held within {options.tolerance:g}% after cal_done", file=sys.stderr)
        print(f"lock_clocks = {lock:g}")

    if options.flag:
        print(f"range_flag = {range_flag(waves, options.hold):g}")


if __name__ == "__main__":
    main()
