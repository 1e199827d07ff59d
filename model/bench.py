#!/usr/bin/env python3
# ==========================================================================
# bench.py              model parameters, agreement and SNDR at a corner
# ==========================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import amp_figures  # noqa: E402
import boost_sweep  # noqa: E402
import residue  # noqa: E402
import tavboost_model as model  # noqa: E402

AMPLIFY_S = 45e-9
PIN_RISE_S = 52.6e-9
MIM_MISMATCH_PCT_UM = 0.47           # kit MIM mismatch, % times sqrt(um2)
HALF_AREA_UM2 = 7.9 * 7.9
OFFSET_SIGMA_V = 0.040 / 3           # 40 mV at 3 sigma
SEED = 11


# --------------------------------------------------------------------------
# decks
# --------------------------------------------------------------------------

def inlined(path, seen=()):
    """Deck text with its relative includes pasted in, as sign-off reads decks."""
    seen = seen + (Path(path).resolve(),)
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            child = (Path(path).parent / words[1].strip("\"'")).resolve()
            if child in seen:
                raise residue.MeasurementError(f"{path}: {child} includes itself")
            lines.append(inlined(child, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def with_models(text, models):
    """Put the corner's models and cells after the title line."""
    title, _, body = text.partition("\n")
    return "\n".join([title, *models, body])


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    if code != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses", output, re.MULTILINE):
        raise residue.MeasurementError(f"{folder}: ngspice failed (exit {code})")
    return output


# --------------------------------------------------------------------------
# block runs
# --------------------------------------------------------------------------

def largest_slope(table, start, stop):
    """Largest differential output slope (V/s) between two times, over 0.5 ns spans."""
    grid = np.arange(start, stop, 0.05e-9)
    if len(grid) < 12:
        raise residue.MeasurementError("slew window too short")
    values = np.interp(grid, table["time"], table["vres"])
    slopes = (values[10:] - values[:-10]) / (grid[10:] - grid[:-10])
    return float(np.max(np.abs(slopes)))


def start_delay(folder, period_start, threshold):
    """Delay from the pin edge of phi2 to the inner phi2 crossing half the supply."""
    data = np.loadtxt(folder / "clock.dat", skiprows=1)
    time, phi2 = data[:, 0], data[:, 1]
    edge = period_start + PIN_RISE_S
    window = (time > edge - 1e-9) & (time < edge + 5e-9)
    crossing = np.nonzero(window & (phi2 > threshold))[0]
    if len(crossing) == 0:
        raise residue.MeasurementError("inner phi2 never rises in the judged period")
    return float(time[crossing[0]] - edge)


def core_run(folder, width_s, models):
    """Whole stage but the timer, boost driven from the bench, -FS then +FS."""
    run_deck(folder, boost_sweep.deck_text(width_s * 1e9, True, models))
    plan = residue.read_plan(folder / "run.log")
    table = residue.read_table(folder / "stage.dat")
    return plan, table


def parameters(folder, models, width_s):
    loop = amp_figures.loop_figures(
        run_deck(folder / "loop", with_models(inlined(ROOT / "benches" / "loop.sp"), models)))
    gain = amp_figures.openloop_figures(
        run_deck(folder / "openloop", with_models(inlined(ROOT / "benches" / "openloop.sp"), models)))["dc_gain_db"]

    slews = {}
    for name, width in (("slew", AMPLIFY_S), ("settle", 0.0)):
        plan, table = core_run(folder / f"core_{name}", width, models)
        start = plan["last"] * plan["period"] + plan["rise"]
        slews[name] = largest_slope(table, start, start + 20e-9)

    # clock delay of the last run, the settle state
    supply = float(np.median(table["vsupply"]))
    delay = start_delay(folder / "core_settle", plan["last"] * plan["period"], supply / 2)

    states = {name: model.BoostState(gain=10 ** (gain / 20), crossover_hz=loop[f"ugf_{name}_mhz"] * 1e6,
                                     phase_margin_deg=loop[f"pm_{name}_deg"], slew_v_per_s=slews[name])
              for name in ("slew", "settle")}
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    return model.Stage(slew=states["slew"], settle=states["settle"], boost_width_s=width_s,
                       start_delay_s=delay, temperature_c=temperature)


# --------------------------------------------------------------------------
# bench
# --------------------------------------------------------------------------

def target_width():
    """Boost width of the target fraction, as the calibration bench holds it."""
    match = re.search(r"^\.param\s+f\s*=\s*([0-9.]+)", (ROOT / "benches" / "calib.sp").read_text(), re.MULTILINE)
    if not match:
        raise residue.MeasurementError("benches/calib.sp gives no target fraction f")
    return float(match.group(1)) * AMPLIFY_S


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise residue.MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    models = [f".include {header}", f".include {netlist}"]
    width = target_width()

    stage = parameters(folder, models, width)
    for name in ("slew", "settle"):
        state = getattr(stage, name)
        print(f"{name}_slew_v_per_us = {state.slew_v_per_s * 1e-6:.4g}")
    print(f"start_delay_ns = {stage.start_delay_s * 1e9:.4g}")

    plan, table = core_run(folder / "core_step", width, models)
    converted = residue.conversions(table, plan, residue.drawn_ratios())
    worst = 0.0
    for item in converted:
        predicted = model.settle(stage, item["ideal"])[0]
        worst = max(worst, 100 * abs(predicted - item["vres"]) / residue.FULL_SCALE)
        print(f"conversion_{item['index']}_error_pct = {item['error_pct']:.4g}")
    print(f"agreement_pct = {worst:.4g}")

    impairments = model.Impairments(half_sigma=MIM_MISMATCH_PCT_UM / 100 / math.sqrt(HALF_AREA_UM2),
                                    offset_sigma_v=OFFSET_SIGMA_V, ktc=True, seed=SEED)
    print(f"sndr_db = {model.sine_sndr(stage, impairments):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (residue.MeasurementError, amp_figures.FigureError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
