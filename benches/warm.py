#!/usr/bin/env python3
# ==========================================================================
# warm.py               trim code and boost width as the timer warms
# ==========================================================================
"""Trim code and boost width of the timer calibrated cold and then run hot."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import calib

TRIM_LINES = ["v(xdut.ta4)", "v(xdut.ta3)", "v(xdut.ta2)", "v(xdut.ta1)", "v(xdut.ta0)"]
PROBE_LINES = ["v(xdut.tb4)", "v(xdut.tb3)", "v(xdut.tb2)", "v(xdut.tb1)", "v(xdut.tb0)"]
COLD_COLUMNS = calib.COLUMNS + TRIM_LINES
HOT_COLUMNS = COLD_COLUMNS + PROBE_LINES + ["v(code)"]


def levels(waves, name, moments):
    """Logic levels of a net at the given moments, against the swing of phi2."""
    phi2 = waves["v(phi2)"]
    low, high = float(np.min(phi2)), float(np.max(phi2))
    if high - low < 1.0:
        raise ValueError("phi2 has no logic swing")
    shares = (np.interp(moments, waves["time"], waves[name]) - low) / (high - low)
    for moment, share in zip(moments, shares):
        if 0.1 <= share <= 0.9:
            raise ValueError(f"{name} at {share:.0%} of the swing at {moment * 1e9:.1f} ns, no logic level")
    return shares > 0.5


def codes(waves, moments, lines=TRIM_LINES):
    """Code on five trim lines, most significant first."""
    bits = [levels(waves, name, moments) for name in lines]
    return [int(sum(int(bit[i]) << (4 - b) for b, bit in enumerate(bits))) for i in range(len(moments))]


def periods(waves):
    """(start, width) of the boost pulse in every whole phi2 phase, and the target width."""
    time = waves["time"]
    fraction = float(np.median(waves["v(fraction)"]))
    if not 0 < fraction < 1:
        raise ValueError(f"target fraction {fraction} is not between 0 and 1")

    phases = calib.pulses(time, waves["v(phi2)"])
    if len(phases) < 2:
        raise ValueError("fewer than two phi2 pulses")
    target = fraction * float(np.median([width for _, width in phases]))

    boosts = calib.pulses(time, waves["v(boost)"])
    found = []
    for start, width in phases:
        inside = [pulse for pulse in boosts if start <= pulse[0] <= start + width]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} boost pulses in the phi2 phase at {start * 1e9:.1f} ns")
        found.append(inside[0])
    return found, target


# --------------------------------------------------------------------------
# cold run
# --------------------------------------------------------------------------

def cold_code(waves):
    """Code of the last boost pulse after cal_done."""
    done = calib.crossings(waves["time"], waves["v(cal_done)"])[0]
    if not done:
        raise ValueError("cal_done never rises")
    starts = [start for start, _ in calib.pulses(waves["time"], waves["v(boost)"]) if start > done[0]]
    if not starts:
        raise ValueError("no boost pulse after cal_done")
    return codes(waves, starts[-1:])[0]


def measure_cold(waves, tolerance_pct, hold):
    error, lock = calib.measure(waves, tolerance_pct, hold)
    return error, lock, cold_code(waves)


# --------------------------------------------------------------------------
# hot run
# --------------------------------------------------------------------------

def measure_hot(waves, tolerance_pct, settled):
    """Figures of the hot run, with clocks counted from its start.

    Every phi2 phase holds one boost pulse, so pulse n belongs to clock n.
    """
    found, target = periods(waves)
    starts = [start for start, _ in found]
    errors = [100 * (width - target) / target for _, width in found]
    trims = codes(waves, starts)
    probes = sum(probe != trim for probe, trim in zip(codes(waves, starts, PROBE_LINES), trims))

    # A probe beside the code every 16 clocks shows that the logic runs after
    # its forced start. At code 0 or 31 one probe is the code itself.
    if probes == 0 and len(trims) >= 16 and all(0 < trim < 31 for trim in trims):
        raise ValueError(f"no tracking probe in {len(trims)} clocks, so the logic does not run")

    if not all(levels(waves, "v(cal_done)", starts)):
        raise ValueError("cal_done is low at a boost pulse of the hot run")
    carried = float(np.median(waves["v(code)"]))
    if trims[0] != carried:
        raise ValueError(f"hot run starts at code {trims[0]}, the cold run ended on {carried:g}")

    first_step = next((n for n, trim in enumerate(trims) if trim != trims[0]), len(trims))
    start_error = max(errors[:first_step], key=abs)

    final_clock = len(trims)
    while final_clock > 0 and trims[final_clock - 1] == trims[-1]:
        final_clock -= 1
    if len(trims) - final_clock < settled:
        raise ValueError(f"code {trims[-1]} held for {len(trims) - final_clock} clocks at the end, "
                         f"{settled} needed, so tracking has not finished")
    final_error = max(abs(error) for error in errors[final_clock:])

    within_clock = len(errors)
    while within_clock > 0 and abs(errors[within_clock - 1]) <= tolerance_pct:
        within_clock -= 1
    within = math.nan if within_clock == len(errors) else within_clock

    return {
        "start_code": trims[0],
        "start_error_pct": start_error,
        "within_clocks": within,
        "final_code": trims[-1],
        "final_code_clocks": final_clock,
        "final_error_pct": final_error,
        "tracking_probes": probes,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["cold", "hot", "code"], help="record to measure; code prints the cold code alone")
    parser.add_argument("data", nargs="?", help="waveform file (default: $SIGNOFF_DIR/warm_RUN.txt)")
    parser.add_argument("--tolerance", type=float, default=15, help="width error that counts as held, in %%")
    parser.add_argument("--hold", type=int, default=16, help="boost pulses needed after cal_done in the cold run")
    parser.add_argument("--settled", type=int, default=32, help="clocks that the final code must hold in the hot run")
    options = parser.parse_args(argv)
    record = "hot" if options.run == "hot" else "cold"
    path = options.data or Path(os.environ["SIGNOFF_DIR"], f"warm_{record}.txt")

    if options.run == "code":
        print(cold_code(calib.read(path, COLD_COLUMNS)))
        return 0

    if options.run == "cold":
        error, lock, code = measure_cold(calib.read(path, COLD_COLUMNS), options.tolerance, options.hold)
        print(f"width_error_pct = {error:.4g}")
        print(f"lock_clocks = {lock:g}")
        print(f"cold_code = {code}")
        return 0

    figures = measure_hot(calib.read(path, HOT_COLUMNS), options.tolerance, options.settled)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if math.isnan(figures["within_clocks"]):
        print(f"warm.py: the boost width ends outside {options.tolerance:g}% of its target", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
