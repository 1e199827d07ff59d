#!/usr/bin/env python3
# ==========================================================================
# plots.py              datasheet plots from named runs
# ==========================================================================
"""Datasheet plots from a sign-off run and the datasheet runs."""
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib
import PIL.Image
import PIL.PngImagePlugin
import matplotlib.image

matplotlib.use("Agg")
from matplotlib.figure import Figure      # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import calib    # noqa: E402
import residue  # noqa: E402

SWEEP = ROOT / "doc" / "boost_sweep.csv"
LEAVES = ROOT / "build" / "layout" / "leaves_layout.png"
FLOORPLAN = ROOT / "build" / "layout" / "floorplan_layout.png"
SIZE_IN = (8.0, 5.0)
DPI = 100
OFFSET_SAMPLES = 20
MISMATCH_SAMPLES = 10
COMPARATORS = 6
WIDTH_TOLERANCE = 0.15
ERROR_FLOOR_PCT = 1e-3
MAX_BYTES = 100_000
PALETTE = 64


class PlotError(Exception):
    pass


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def run_folder(base, bench, corner, made_by):
    folder = Path(base) / bench / corner
    if not (folder / "run.log").is_file():
        raise PlotError(f"{shown(folder)}: no {bench} run at {corner} ({made_by})")
    return folder


def signoff_run(base, bench, corner):
    return run_folder(base, bench, corner, "signoff run signoff/tavboost.toml")


def datasheet_run(base, bench, corner):
    return run_folder(Path(base) / f"{bench}_{corner}" / "spec", bench, corner, "make datasheet-runs")


def needed(path):
    if not Path(path).is_file():
        raise PlotError(f"{shown(path)}: missing")
    return path


def netlist_kind(folder):
    """Whether the run simulated every cell of its deck from an extraction, or which it did not."""
    lines = needed(folder / "cells.spice").read_text(errors="replace").splitlines()
    cells = {}
    for above, line in zip([""] + lines, lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name = words[1]
            if above.strip() == f"* {name}, extracted by Magic":
                cells[name] = True
            elif above.strip() == f"* {name}":
                cells[name] = False
            else:
                raise PlotError(f"{shown(folder / 'cells.spice')}: subcircuit {name} without its header line")
    if not cells:
        raise PlotError(f"{shown(folder / 'cells.spice')}: no cell")
    schematic = sorted(name for name, extracted in cells.items() if not extracted)
    if not schematic:
        return "extracted"
    if len(schematic) == len(cells):
        return "schematic"
    return "extracted but " + ", ".join(schematic)


def printed(path, name):
    """The one value that a run printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", needed(path).read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{shown(path)}: {len(found)} lines '{name} = ...', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{shown(path)}: {name} = {found[0]} is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{shown(path)}: {name} = {found[0]} is not finite")
    return value


def read_columns(path, names):
    lines = needed(path).read_text().split("\n")
    if lines[0].split() != names:
        raise PlotError(f"{shown(path)}: columns {lines[0].split()}, expected {names}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{shown(path)}: unparsed line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PlotError(f"{shown(path)}: no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    return figure, figure.subplots(rows, columns, squeeze=False, **options)


def settling(signoff, datasheet):
    runs = [("tt", signoff_run(signoff, "speedup", "tt")),
            ("ss_hot", datasheet_run(datasheet, "speedup", "ss_hot"))]
    ratios = residue.drawn_ratios()
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, (corner, folder) in zip(axes[0], runs):
        plan = residue.read_plan(folder / "run.log")
        for name, label, style in (("stage_on.dat", "boost on", "-"), ("stage_off.dat", "boost off", "--")):
            table = residue.read_table(needed(folder / name))
            converted = residue.conversions(table, plan, ratios)
            times = [residue.settle_time(table, plan, item) for item in converted]
            item = converted[int(np.argmax(times))]
            start = item["index"] * plan["period"] + plan["rise"]
            end = item["index"] * plan["period"] + plan["end"]
            inside = (table["time"] >= start) & (table["time"] <= end)
            error = 100 * np.abs(table["vres"][inside] - item["ideal"]) / residue.FULL_SCALE
            axis.semilogy(1e9 * (table["time"][inside] - start), np.maximum(error, ERROR_FLOOR_PCT), style,
                          label=f"{label}, {1e9 * max(times):.2f} ns")
        axis.axhline(residue.SETTLE_BAND_PCT, color="gray", linewidth=0.8, label="0.15% FS band")
        axis.set_title(f"{corner} ({netlist_kind(folder)})", fontsize=10)
        axis.set_xlabel("time from phi2 rise (ns)")
        axis.set_ylim(ERROR_FLOOR_PCT, 100)
        axis.legend(fontsize=8, title="settling time", title_fontsize=8)
    axes[0][0].set_ylabel("residue error (% FS)")
    return figure, [folder for _, folder in runs]


def loop_gain(signoff):
    folder = signoff_run(signoff, "loop", "tt")
    figure, axes = new_figure(2, 1, sharex=True)
    for name, label in (("loop_slew.dat", "slew state (boost high)"), ("loop_settle.dat", "settle state (boost low)")):
        table = read_columns(folder / name, ["frequency", "ret_db", "ret_ph"])
        axes[0][0].semilogx(table["frequency"], table["ret_db"], label=label)
        axes[1][0].semilogx(table["frequency"], table["ret_ph"], label=label)
    axes[0][0].axhline(0, color="gray", linewidth=0.8)
    axes[1][0].axhline(-180, color="gray", linewidth=0.8)
    axes[0][0].set_ylabel("magnitude (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[1][0].set_xlabel("frequency (Hz)")
    axes[0][0].set_title(f"Return ratio in the MDAC, mid-scale code, tt ({netlist_kind(folder)})", fontsize=10)
    axes[0][0].legend(fontsize=8)
    return figure, [folder]


def offsets(signoff):
    comparators = [signoff_run(signoff, "offset", f"tt_sample_{n}") for n in range(1, OFFSET_SAMPLES + 1)]
    stages = [signoff_run(signoff, "mismatch", f"tt_sample_{n}") for n in range(1, MISMATCH_SAMPLES + 1)]
    trips = [[printed(folder / "run.log", f"offset{k}_mv") for folder in comparators] for k in range(1, COMPARATORS + 1)]
    residues = [printed(folder / "post.log", "residue_offset_mv") for folder in stages]

    figure, axes = new_figure(1, 2)
    left, right = axes[0]
    reach = max([1.0] + [abs(value) for values in trips for value in values])
    left.hist(trips, bins=np.linspace(-reach, reach, 17), stacked=True,
              label=[f"comparator {k}" for k in range(1, COMPARATORS + 1)])
    left.set_title(f"Comparator trip offset, {OFFSET_SAMPLES} samples, tt\n({netlist_kind(comparators[0])})", fontsize=10)
    left.set_xlabel("offset (mV)")
    left.set_ylabel("count")
    left.legend(fontsize=7)
    left.yaxis.set_major_locator(MaxNLocator(integer=True))
    reach = max([1.0] + [abs(value) for value in residues])
    right.hist(residues, bins=np.linspace(-reach, reach, 9))
    right.set_title(f"Residue offset, {MISMATCH_SAMPLES} samples, tt\n({netlist_kind(stages[0])})", fontsize=10)
    right.set_xlabel("offset (mV)")
    right.yaxis.set_major_locator(MaxNLocator(integer=True))
    return figure, comparators + stages


def calibration(signoff):
    folder = signoff_run(signoff, "calib", "tt")
    waves = calib.read(needed(folder / "calib.txt"))
    time = waves["time"]
    released = calib.crossings(time, waves["v(rst_n)"])[0]
    done = calib.crossings(time, waves["v(cal_done)"])[0]
    if not released or not done:
        raise PlotError(f"{shown(folder)}: rst_n is never released or cal_done never rises")
    clocks = [edge for edge in calib.crossings(time, waves["v(phi1)"])[0] if edge > released[0]]
    boosts = [(sum(edge < start for edge in clocks), width) for start, width in calib.pulses(time, waves["v(boost)"])
              if start > released[0]]
    phases = [width for _, width in calib.pulses(time, waves["v(phi2)"])]
    if not boosts or not phases:
        raise PlotError(f"{shown(folder)}: no boost or phi2 pulse after reset release")
    target = float(np.median(waves["v(fraction)"])) * float(np.median(phases))

    figure, axes = new_figure()
    axis = axes[0][0]
    axis.axhspan(1e9 * target * (1 - WIDTH_TOLERANCE), 1e9 * target * (1 + WIDTH_TOLERANCE), color="0.9",
                 label="target within 15%")
    axis.axhline(1e9 * target, color="gray", linewidth=0.8, label="target width")
    axis.plot([clock for clock, _ in boosts], [1e9 * width for _, width in boosts], "o-", markersize=4,
              label="boost width")
    axis.axvline(sum(edge < done[0] for edge in clocks), color="black", linestyle=":", label="cal_done")
    axis.set_xlabel("clocks from reset release")
    axis.set_ylabel("boost width (ns)")
    axis.set_title(f"Start-up calibration, tt ({netlist_kind(folder)})", fontsize=10)
    axis.legend(fontsize=8)
    return figure, [folder]


def boost_sweep(sweep=SWEEP):
    lines = needed(sweep).read_text().splitlines()
    header = re.match(r"# boost width sweep at (\w+), (.*)", lines[0] if lines else "")
    if not header or "schematic" not in header.group(2):
        raise PlotError(f"{shown(sweep)}: first line does not name the corner and the netlists")
    kind = "extracted amplifier" if "extracted" in header.group(2) else "schematic"
    records = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    try:
        points = [(int(row["hsm"]), float(row["width_ns"]), float(row["settle_ns"])) for row in records]
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{shown(sweep)}: unparsed row") from None
    boosted = sorted((width, settle) for hsm, width, settle in points if hsm == 1)
    nominal = [settle for hsm, _, settle in points if hsm == 0]
    if len(boosted) < 2 or len(nominal) != 1 or not np.all(np.isfinite([settle for _, settle in boosted] + nominal)):
        raise PlotError(f"{shown(sweep)}: needs one boost-off row and two or more boosted rows that settle")

    figure, axes = new_figure()
    axis = axes[0][0]
    axis.plot([width for width, _ in boosted], [settle for _, settle in boosted], "o-", label="boost on")
    axis.axhline(nominal[0], color="gray", linestyle="--", label="boost off (hsm low)")
    axis.set_xlabel("boost width (ns)")
    axis.set_ylabel("settling time to 0.15% FS (ns)")
    axis.set_title(f"Boost-width sweep, full-scale step, {header.group(1)} ({kind})", fontsize=10)
    axis.legend(fontsize=8)
    return figure, [sweep]


def layout(picture, title):
    image = matplotlib.image.imread(needed(picture))
    figure, axes = new_figure()
    axis = axes[0][0]
    axis.imshow(image, interpolation="antialiased")
    axis.set_axis_off()
    axis.set_title(title, fontsize=10)
    return figure, [picture]


# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

def sources_text(sources):
    folders = [shown(source) for source in sources]
    samples = [folder for folder in folders if re.search(r"_sample_\d+$", folder)]
    text = [folder for folder in folders if folder not in samples]
    for bench in sorted({re.sub(r"_sample_\d+$", "", folder) for folder in samples}):
        numbers = sorted(int(folder.rsplit("_", 1)[1]) for folder in samples if folder.startswith(bench + "_sample_"))
        text.append(f"{bench}_sample_{numbers[0]}..{numbers[-1]}")
    return ", ".join(text)


def save(figure, sources, path):
    note = f"generated by doc/plots.py from {sources_text(sources)}"
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, note, fontsize=6, color="gray")
    metadata = {"Software": "doc/plots.py", "Description": note,
                "Source": "; ".join(shown(source) for source in sources)}
    figure.savefig(path, dpi=DPI, metadata=metadata)

    # A layout picture holds many shades, so it is stored with a palette.
    if os.path.getsize(path) > MAX_BYTES:
        picture = PIL.Image.open(path).convert("RGB").quantize(colors=PALETTE)
        info = PIL.PngImagePlugin.PngInfo()
        for key, value in metadata.items():
            info.add_text(key, value)
        picture.save(path, pnginfo=info, optimize=True)
    print(f"{shown(path)}: {os.path.getsize(path) // 1024} kB, from {sources_text(sources)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="sign-off spec folder (build/signoff/tavboost/spec)")
    parser.add_argument("datasheet", type=Path, help="datasheet run folder (build/runs/datasheet)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--leaves", type=Path, default=LEAVES, help="render of the drawn leaves by layout/plot.py")
    parser.add_argument("--floorplan", type=Path, default=FLOORPLAN, help="render of the floorplan by layout/plot.py")
    options = parser.parse_args(argv)

    plots = {"settling": lambda: settling(options.signoff, options.datasheet),
             "loop_gain": lambda: loop_gain(options.signoff),
             "offsets": lambda: offsets(options.signoff),
             "calibration": lambda: calibration(options.signoff),
             "boost_sweep": boost_sweep,
             "leaves_layout": lambda: layout(options.leaves, "Drawn leaves: amp_core, boost_bias, cmfb, mdac_array; "
                                             "comparator, ladder, delay_cell,\nphase_detector, bootswitch, tgate, "
                                             "left to right (Magic, make layout)"),
             "floorplan": lambda: layout(options.floorplan, "Floorplan of the drawn leaves, unwired: timer, MDAC with "
                                         "its bootswitches over it,\nsub-ADC, amplifier under the MDAC "
                                         "(layout/floorplan.tcl, make layout)")}

    # Every run is read before any file is written, so a missing run never
    # leaves a set of plots from two different runs.
    made, errors = {}, []
    for name, plot in plots.items():
        try:
            made[name] = plot()
        except (PlotError, residue.MeasurementError, ValueError, OSError) as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots.py: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name, (figure, sources) in made.items():
        save(figure, sources, options.out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
