#!/usr/bin/env python3
# ==========================================================================
# amp_figures.py        worst cases of the amplifier benches
# ==========================================================================
import math
import os
import re
import sys
from pathlib import Path

import residue

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
GAIN_FLOOR_DB = 74.0
STATES = ("settle", "nominal", "slew")
LEVELS = ("bal", "pos", "neg")
CODES = ("mid", "top")
NOISE_STATES = ("slew", "settle")
NOISE_EDGE_SHARE_PCT = 10.0
CONTRIBUTORS = 10
CONTRIBUTION = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def figures(output, names):
    """Values printed as name = number, every name required."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figures missing from the run: {missing}")
    return found


# --------------------------------------------------------------------------
# worst cases
# --------------------------------------------------------------------------

def loop_figures(output):
    """Margins of both boost states, each the worse of the two DAC codes."""
    names = [f"pm_{state}_{code}_deg" for state in ("slew", "settle") for code in CODES]
    found = figures(output, names + ["ugf_slew_mhz", "ugf_settle_mhz"])
    result = {f"pm_{state}_deg": min(found[f"pm_{state}_{code}_deg"] for code in CODES)
              for state in ("slew", "settle")}
    result.update(ugf_slew_mhz=found["ugf_slew_mhz"], ugf_settle_mhz=found["ugf_settle_mhz"])
    return result


def feedback_figures(output):
    """Feedback factor of the amplify network with the amplifier's input on it."""
    found = figures(output, ["feedback_factor"])
    if not 0 < found["feedback_factor"] < 1:
        raise FigureError(f"feedback factor {found['feedback_factor']} outside 0 to 1")
    return found


def openloop_figures(output):
    """Least gain of each boost state over its output levels, and of all."""
    found = figures(output, [f"gain_{state}_{level}_db" for state in STATES for level in LEVELS])
    result = {f"dc_gain_{state}_db": min(found[f"gain_{state}_{level}_db"] for level in LEVELS)
              for state in STATES}
    result["dc_gain_db"] = min(result.values())
    return result


def swing_limit(points, floor_db=GAIN_FLOOR_DB):
    """Swing at which the gain first falls below the floor, interpolated in dB."""
    if len(points) < 2:
        raise FigureError("fewer than two swing points")
    points = sorted(points)
    if points[0][1] < floor_db:
        raise FigureError(f"gain {points[0][1]} dB below the floor at the smallest swing {points[0][0]} V")
    for (swing_a, gain_a), (swing_b, gain_b) in zip(points, points[1:]):
        if gain_b < floor_db:
            return swing_a + (swing_b - swing_a) * (gain_a - floor_db) / (gain_a - gain_b)
    raise FigureError(f"gain stays above {floor_db} dB up to the largest swing {points[-1][0]} V")


def headroom_figures(output):
    """Swing limit of each boost state from the lines 'headroom STATE SWING GAIN'."""
    points = {"settle": [], "slew": []}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["headroom"]:
            continue
        if len(words) != 4 or words[1] not in points:
            raise FigureError(f"unreadable headroom line: {line!r}")
        try:
            points[words[1]].append((float(words[2]), float(words[3])))
        except ValueError as error:
            raise FigureError(f"unreadable headroom line: {line!r}") from error
    return {f"swing_limit_{state}_mv": 1000 * swing_limit(found) for state, found in points.items()}


# --------------------------------------------------------------------------
# noise
# --------------------------------------------------------------------------

def noise_figures(output):
    """.noise estimates of both boost states in uV rms, at the output and at the stage input."""
    names = [f"noise_out_{state}_uv" for state in NOISE_STATES]
    names += ["noise_first_decade_pct", "noise_last_decade_pct"]
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in names and not FIGURE.match(line):
            raise FigureError(f"unreadable noise line: {line!r}")
    found = figures(output, names)
    for name, value in found.items():
        if not math.isfinite(value) or value < 0:
            raise FigureError(f"{name} = {value} is not a noise figure")

    # A band edge that holds much of the power means the integral has not converged.
    for name in ("noise_first_decade_pct", "noise_last_decade_pct"):
        if found[name] > NOISE_EDGE_SHARE_PCT:
            raise FigureError(f"{name} = {found[name]}: the integral has not converged at the band edge")

    try:
        gain = residue.drawn_ratios()[0]
    except residue.MeasurementError as error:
        raise FigureError(str(error)) from error
    result = {}
    for state in NOISE_STATES:
        value = found[f"noise_out_{state}_uv"]
        if value == 0:
            raise FigureError(f"noise_out_{state}_uv is zero")
        result[f"noise_out_{state}_uv"] = value
        result[f"noise_in_{state}_uv"] = value / gain
    return result


def netlist_cells(text):
    """Kit devices and cell instances of every subcircuit ('' for the top), by lower-case name."""
    cells = {"": {}}
    current = ""
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = re.sub(r"'[^']*'", "''", line.split("$")[0]).lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            cells.setdefault(current, {})
        elif words[0] == ".ends":
            current = ""
        elif not words[0].startswith("."):
            kit = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            plain = [word for word in words if "=" not in word]
            if kit:
                nodes, model = words[1:kit[0]], words[kit[0]][len("sky130_fd_pr__"):]
                if "fet" in model and len(nodes) == 4:
                    label = f"{model} gate {nodes[1]} channel {'-'.join(sorted((nodes[0], nodes[2])))}"
                else:
                    label = f"{model} {'-'.join(nodes)}"
                cells[current][words[0]] = ("device", label)
            elif words[0].startswith("x") and len(plain) > 1:
                cells[current][words[0]] = ("cell", plain[-1])
            else:
                cells[current][words[0]] = ("device", words[0])
    return cells


def contributor_label(path, cells):
    """Label and instance path of the device that a noise source lies in."""
    cell = ""
    for depth, name in enumerate(path):
        kind, value = cells.get(cell, {}).get(name, (None, None))
        if kind == "device":
            instance = ".".join(path[:depth + 1])
            return (f"{'.'.join(path[:depth])} {value}" if depth else value), instance
        if kind is None:
            break
        cell = value
    return ".".join(path), ".".join(path)


def noise_contributions(listing, netlist=""):
    """.noise estimate of each device at the output, uV rms, largest first, as (label, uV, instances)."""
    values = {}
    for line in listing.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = CONTRIBUTION.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value) or value < 0:
            raise FigureError(f"unreadable or negative noise contribution: {line!r}")
        values[match.group(1)] = value
    total = values.pop("onoise_total", 0.0)
    if total <= 0:
        raise FigureError("no total output noise in the listing")

    # Each noise source of a device is listed under the device's name with
    # a suffix, so a name that extends another one is left out.
    start = len("onoise_total")
    devices = {}
    for name, value in values.items():
        cuts = [index for index, char in enumerate(name) if char in "._" and index > start]
        if not any(name[:index] in values for index in cuts):
            devices[name] = value
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1) > 0.01:
        raise FigureError(f"device contributions give {math.sqrt(power):.4g} V, the total {total:.4g} V")

    # fingers of one drawn device grouped by their nets
    cells = netlist_cells(netlist)
    groups = {}
    for name, value in devices.items():
        rest = name[start + 1:]
        if re.match(r"^[a-z]\.", rest):
            rest = rest[2:]
        label, instance = contributor_label(rest.split("."), cells)
        power, instances = groups.get(label, (0.0, set()))
        groups[label] = (power + value ** 2, instances | {instance})
    found = [(label, 1e6 * math.sqrt(power), len(instances)) for label, (power, instances) in groups.items()]
    return sorted(found, key=lambda item: -item[1])


def noise_record(output):
    """Noise figures, with the largest contributors of each state printed from the run folder."""
    result = noise_figures(output)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = "\n".join((folder / name).read_text(errors="replace") for name in ("run.sp", "cells.spice"))
    for state in NOISE_STATES:
        listing = (folder / f"noise_contributions_{state}.txt").read_text(errors="replace")
        for label, value, count in noise_contributions(listing, netlist)[:CONTRIBUTORS]:
            print(f"contributor {state:<6} {value:8.2f} uV  {label} ({count})")
    return result


# --------------------------------------------------------------------------
# post script
# --------------------------------------------------------------------------

BENCHES = {"loop": loop_figures, "openloop": openloop_figures, "feedback": feedback_figures,
           "headroom": headroom_figures, "noise": noise_record}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: amp_figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        result = BENCHES[argv[1]](log.read_text(errors="replace"))
    except (OSError, FigureError) as error:
        print(f"amp_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
