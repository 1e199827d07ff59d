#!/usr/bin/env python3
# ==========================================================================
# amp_figures.py        worst cases of the amplifier benches
# ==========================================================================
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
GAIN_FLOOR_DB = 74.0
STATES = ("settle", "nominal", "slew")
LEVELS = ("bal", "pos", "neg")
CODES = ("mid", "top")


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
# post script
# --------------------------------------------------------------------------

BENCHES = {"loop": loop_figures, "openloop": openloop_figures, "headroom": headroom_figures}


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
