#!/usr/bin/env python3
# ==========================================================================
# residue.py            stage figures from a whole-stage transient
# ==========================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 1.6
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) / 8.0
OFFSET_BAND = 0.040
SETTLE_BAND_PCT = 0.15
APERTURE_MAX = 2e-9
APERTURE_STEP = 0.01e-9
MDAC = Path(__file__).resolve().parent.parent / "build" / "netlist" / "mdac_array.spice"
COLUMNS = ("time", "vin", "vres", "vcmo", "vref", "vsupply",
           "d1", "d2", "d3", "d4", "d5", "d6")


class MeasurementError(Exception):
    pass


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    for name in COLUMNS:
        if name not in names:
            raise MeasurementError(f"{path}: column {name} missing")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def read_plan(log_path):
    path = Path(log_path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulation log")
    found = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("plan ")]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} plan lines, one expected")
    plan = {}
    for item in found[0].split()[1:]:
        key, separator, value = item.partition("=")
        if not separator:
            raise MeasurementError(f"{path}: garbled plan item {item}")
        try:
            plan[key] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: garbled plan value {item}") from None
    for key in ("period", "first", "last", "sample", "end", "rise"):
        if key not in plan:
            raise MeasurementError(f"{path}: plan has no {key}")
    if plan["last"] < plan["first"]:
        raise MeasurementError(f"{path}: plan ends before it starts")
    return plan


def drawn_ratios(path=MDAC):
    """Closed-loop gain and DAC half weights of each side from the drawn MIM sizes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no MDAC array netlist (make netlists)")
    pattern = re.compile(r"^x(cf[ab]|cd[1-6])([pn])\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                         re.IGNORECASE)
    areas = {"p": {}, "n": {}}
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            role, side, width, length = match.groups()
            areas[side.lower()][role.lower()] = float(width) * float(length)
    gains, weights = [], []
    for side in ("p", "n"):
        found = areas[side]
        roles = ["cfa", "cfb"] + [f"cd{j}" for j in range(1, 7)]
        if sorted(found) != sorted(roles):
            raise MeasurementError(f"{path}: side {side} has capacitors {sorted(found)}")
        feedback = found["cfa"] + found["cfb"]
        gains.append(sum(found.values()) / feedback)
        weights.append(np.array([found[f"cd{j}"] / feedback for j in range(1, 7)]))
    return 0.5 * (gains[0] + gains[1]), 0.5 * (weights[0] + weights[1])


def drawn_half_area(path=MDAC):
    """Area (um2) of one MIM half; every half of the array is drawn alike."""
    pattern = re.compile(r"^x(?:cf[ab]|cd[1-6])[pn]\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                         re.IGNORECASE)
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no MDAC array netlist (make netlists)")
    matches = [pattern.match(line) for line in path.read_text().splitlines()]
    areas = {float(match.group(1)) * float(match.group(2)) for match in matches if match}
    if len(areas) != 1:
        raise MeasurementError(f"{path}: MIM halves of areas {sorted(areas)}")
    return areas.pop()


# --------------------------------------------------------------------------
# conversions
# --------------------------------------------------------------------------

def value_at(table, name, time):
    if time < table["time"][0] or time > table["time"][-1]:
        raise MeasurementError(f"{name} wanted at {time:.4g} s, outside the run")
    return float(np.interp(time, table["time"], table[name]))


def conversions(table, plan, ratios, aperture=0.0):
    gain, weights = ratios
    result = []
    for index in range(int(plan["first"]), int(plan["last"]) + 1):
        start = index * plan["period"]
        vin = value_at(table, "vin", start + plan["sample"] + aperture)
        end = start + plan["end"]
        vres = value_at(table, "vres", end)
        vref = value_at(table, "vref", end)
        logic = value_at(table, "vsupply", end) / 2
        bits = np.array([value_at(table, f"d{j}", end) > logic for j in range(1, 7)], dtype=int)
        ideal = gain * vin - float(np.sum(weights * (2 * bits - 1))) * vref
        result.append({"index": index, "vin": vin, "vres": vres, "vref": vref, "bits": bits,
                       "ideal": ideal, "error_pct": 100 * abs(vres - ideal) / FULL_SCALE})
    return result


def worst_error_pct(converted):
    if not converted:
        raise MeasurementError("no conversion to judge")
    return max(item["error_pct"] for item in converted)


def decision_errors(converted):
    """Decisions that disagree with the input by more than the offset band."""
    count = 0
    for item in converted:
        thresholds = THRESHOLDS * item["vref"]
        for bit, threshold in zip(item["bits"], thresholds):
            expected = int(item["vin"] > threshold)
            if bit != expected and abs(item["vin"] - threshold) > OFFSET_BAND:
                count += 1
    return count


def fit_aperture(table, plan, ratios):
    """Delay in 0 to 2 ns that gives the least rms residue error."""
    best = None
    for delay in np.arange(0.0, APERTURE_MAX + APERTURE_STEP / 2, APERTURE_STEP):
        converted = conversions(table, plan, ratios, delay)
        rms = math.sqrt(sum(item["error_pct"] ** 2 for item in converted) / len(converted))
        if best is None or rms < best[0]:
            best = (rms, delay, converted)
    return best[1], best[2]


def full_scale_pair(converted):
    """Offset-free error (% FS) and common residue offset (V) of a -FS and a +FS conversion."""
    low = [item for item in converted if item["vin"] < 0]
    high = [item for item in converted if item["vin"] > 0]
    if len(converted) != 2 or len(low) != 1 or len(high) != 1:
        raise MeasurementError(f"one -FS and one +FS conversion expected, inputs {[item['vin'] for item in converted]}")
    low, high = low[0], high[0]
    span_error = (high["vres"] - low["vres"]) - (high["ideal"] - low["ideal"])
    offset = ((high["vres"] - high["ideal"]) + (low["vres"] - low["ideal"])) / 2
    return 100 * abs(span_error) / FULL_SCALE, offset


def settle_time(table, plan, item, band_pct=SETTLE_BAND_PCT):
    """Time from the rise of phi2 until the residue stays within the band of its ideal."""
    start = item["index"] * plan["period"] + plan["rise"]
    end = item["index"] * plan["period"] + plan["end"]
    inside = (table["time"] >= start) & (table["time"] <= end)
    times = table["time"][inside]
    if len(times) < 2:
        raise MeasurementError(f"conversion {item['index']}: no points in the amplify phase")
    error = 100 * np.abs(table["vres"][inside] - item["ideal"]) / FULL_SCALE
    outside = np.nonzero(error > band_pct)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return math.inf
    fraction = (error[last] - band_pct) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def cm_excursion_mv(table, plan, vcm):
    """Largest output common-mode departure during the judged amplify phases."""
    worst = 0.0
    for index in range(int(plan["first"]), int(plan["last"]) + 1):
        start = index * plan["period"] + plan["rise"]
        end = index * plan["period"] + plan["end"]
        inside = (table["time"] >= start) & (table["time"] <= end)
        if not np.any(inside):
            raise MeasurementError(f"conversion {index}: no points in the amplify phase")
        worst = max(worst, float(np.max(np.abs(table["vcmo"][inside] - vcm))))
    return 1000 * worst


def average_power_mw(table, plan, sources):
    """Power delivered by the named sources over whole periods of the judged conversions."""
    start = plan["first"] * plan["period"]
    stop = (plan["last"] + 1) * plan["period"]
    if stop > table["time"][-1]:
        raise MeasurementError("run ends before the last judged period")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for voltage, current in sources:
        for name in (voltage, current):
            if name not in table:
                raise MeasurementError(f"column {name} missing")
        total += -np.interp(grid, table["time"], table[voltage]) * np.interp(grid, table["time"], table[current])
    return 1000 * float(np.trapezoid(total, grid) / (stop - start))


# --------------------------------------------------------------------------
# benches
# --------------------------------------------------------------------------

POWER_SOURCES = [("vsupply_s", "ivdd"), ("vrefp_s", "ivrefp"), ("vrefn_s", "ivrefn"),
                 ("vrefpa_s", "ivrefpa"), ("vrefna_s", "ivrefna"), ("vcm_s", "ivcm")]


def report(name, value, unit_digits=4):
    print(f"{name} = {value:.{unit_digits}g}")


def run(bench, folder):
    folder = Path(folder)
    plan = read_plan(folder / "run.log")
    ratios = drawn_ratios()

    if bench == "step":
        table = read_table(folder / "stage.dat")
        converted = conversions(table, plan, ratios)
        report("residue_error_pct", worst_error_pct(converted))
        report("cm_excursion_mv", cm_excursion_mv(table, plan, 0.9))
    elif bench == "stair":
        table = read_table(folder / "stage.dat")
        converted = conversions(table, plan, ratios)
        report("residue_error_pct", worst_error_pct(converted))
        print(f"decision_errors = {decision_errors(converted)}")
    elif bench == "sine":
        table = read_table(folder / "stage.dat")
        delay, converted = fit_aperture(table, plan, ratios)
        report("residue_error_pct", worst_error_pct(converted))
        report("aperture_delay_ns", delay * 1e9)
        report("power_mw", average_power_mw(table, plan, POWER_SOURCES))
    elif bench == "speedup":
        times = []
        for name in ("stage_on.dat", "stage_off.dat"):
            table = read_table(folder / name)
            converted = conversions(table, plan, ratios)
            times.append(max(settle_time(table, plan, item) for item in converted))
        if not all(math.isfinite(value) for value in times):
            raise MeasurementError(f"a residue never settles within {SETTLE_BAND_PCT}% FS: {times}")
        report("settle_on_ns", times[0] * 1e9)
        report("settle_off_ns", times[1] * 1e9)
        report("speedup_pct", 100 * (times[1] - times[0]) / times[1])
    elif bench == "mismatch":
        table = read_table(folder / "stage.dat")
        error_pct, offset = full_scale_pair(conversions(table, plan, ratios))
        report("offset_free_error_pct", error_pct)
        report("residue_offset_mv", 1000 * offset)
        report("residue_offset_abs_mv", 1000 * abs(offset))
    elif bench == "startup":
        table = read_table(folder / "stage.dat")
        end = plan["last"] * plan["period"] + plan["end"]
        cm = value_at(table, "vcmo", end)
        report("cm_error_mv", 1000 * abs(cm - 0.9))
    else:
        raise MeasurementError(f"unknown bench {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: residue.py step|stair|sine|speedup|mismatch|startup", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        run(argv[1], folder)
    except MeasurementError as error:
        print(f"residue.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
