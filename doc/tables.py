#!/usr/bin/env python3
# ==========================================================================
# tables.py             datasheet tables from named runs
# ==========================================================================
"""Datasheet tables (reStructuredText) from a sign-off run and the datasheet runs."""
import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import amp_figures  # noqa: E402
import plots  # noqa: E402

CONFIGS = ["signoff/tavboost.limits.toml", "signoff/benches/amplifier.toml", "signoff/benches/sub_adc.toml",
           "signoff/benches/timer.toml", "signoff/benches/stage.toml", "signoff/amplifier.limits.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DRAWN_LEAVES = {"amplifier": ("amp_core", "boost_bias", "cmfb"),
                "mdac": ("mdac_array", "bootswitch", "tgate"),
                "sub_adc": ("comparator", "ladder"),
                "timer": ("delay_cell", "phase_detector")}
BOLTZMANN = 1.380649e-23
PHASE_NS = 45.0      # phi2 of the 10 MS/s clock
PERIOD_NS = 100.0


class TableError(Exception):
    pass


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------

def needed(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    return path


def printed(path, names):
    """Figures printed as name = number in a log; every name required."""
    try:
        return amp_figures.figures(needed(path).read_text(errors="replace"), names)
    except amp_figures.FigureError as error:
        raise TableError(f"{path}: {error}") from None


def rows_of(configs):
    """Every specification row by name, with its figure, limits and words."""
    rows = {}
    for config in configs:
        data = tomllib.loads(needed(ROOT / config).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """values.csv of a sign-off run: row name to a list of (where, value, netlist)."""
    values = {}
    with open(needed(path), newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: unreadable value {record['value']!r} of {record['row']}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def view(spec, bench, where, netlist):
    """Which netlists a figure comes from, in the datasheet's words."""
    if bench == "model":
        return "model on extracted runs"
    if bench == "rtl":
        return "RTL"
    if bench == "flow":
        return "routed"
    if netlist == "layout":
        return "extracted"
    folder = Path(spec) / bench / where.replace(" sample ", "_sample_")
    try:
        kind = plots.netlist_kind(folder)
    except plots.PlotError as error:
        raise TableError(str(error)) from None
    if kind not in ("schematic", "extracted"):
        raise TableError(f"{folder}: {kind}")
    return kind


# --------------------------------------------------------------------------
# tables
# --------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def summary(entries):
    """Least, typical and greatest value, and what they were taken over.

    Typical is the tt corner, or the median of mismatch samples.
    """
    samples = [value for where, value, _ in entries if " sample " in where]
    corners = {where: value for where, value, _ in entries if " sample " not in where}
    if samples:
        count = len(samples)
        return min(samples), statistics.median(samples), max(samples), f"{count} samples, tt"
    if len(corners) == 1:
        (corner, value), = corners.items()
        return None, value, None, corner
    if "tt" not in corners:
        raise TableError(f"no tt value among {sorted(corners)}")
    return min(corners.values()), corners["tt"], max(corners.values()), f"{len(corners)} corners"


def characteristics(spec, amplifier_spec, rows):
    values = read_values(Path(spec) / "values.csv")
    values.update(read_values(Path(amplifier_spec) / "values.csv"))
    table = []
    for name, row in rows.items():
        if name not in values:
            raise TableError(f"row {name} has no value in the runs")
        entries = values[name]
        bench = row["figure"].split(".")[0]
        least, typical, greatest, over = summary(entries)
        if bench in ("rtl", "flow"):
            over = "no corner"
        limit = " and ".join(part for part in (f"min {row['min']:g}" if "min" in row else "",
                                               f"max {row['max']:g}" if "max" in row else "") if part)
        kinds = sorted({view(amplifier_spec if netlist == "layout" else spec, bench, where, netlist)
                        for where, _, netlist in entries})
        table.append([row.get("about", name), over,
                      "" if least is None else number(least), number(typical),
                      "" if greatest is None else number(greatest),
                      row.get("unit", ""), limit + (" (stretch)" if row.get("stretch") else ""),
                      f"{bench}, {', '.join(kinds)}"])
    return list_table(["Parameter", "Over", "Min", "Typ", "Max", "Unit", "Limit", "Bench, netlists"], table,
                      [30, 10, 7, 7, 7, 6, 10, 18])


def speedup(spec, datasheet):
    table = []
    for corner in CORNERS:
        folder = Path(spec) / "speedup" / "tt" if corner == "tt" else \
            Path(datasheet) / f"speedup_{corner}" / "spec" / "speedup" / corner
        found = printed(folder / "post.log", ["settle_on_ns", "settle_off_ns", "speedup_pct"])
        table.append([corner, number(found["settle_on_ns"]), number(found["settle_off_ns"]),
                      number(found["speedup_pct"]), view(folder.parent.parent, "speedup", corner, "")])
    return list_table(["Corner", "Boost on (ns)", "Boost off (ns)", "Speed-up (%)", "Netlists"], table)


def model_record(spec, corner):
    folder = Path(spec) / "model" / corner
    try:
        data = json.loads(needed(folder / "parameters.json").read_text())
        stage, impairments = data["stage"], data["impairments"]
    except (json.JSONDecodeError, KeyError) as error:
        raise TableError(f"{folder}/parameters.json: unreadable ({error})") from None
    figures = printed(folder / "command.log", ["agreement_pct", "trajectory_agreement_pct"]
                      + ([] if impairments is None else ["sndr_db"]))
    return folder, stage, impairments, figures


def noise(spec):
    table = []
    for corner in CORNERS:
        folder, stage, _, figures = model_record(spec, corner)
        try:
            found = amp_figures.noise_figures(needed(folder / "noise" / "run.log").read_text(errors="replace"))
        except amp_figures.FigureError as error:
            raise TableError(f"{folder}/noise: {error}") from None
        ktc = math.sqrt(2 * BOLTZMANN * (stage["temperature_c"] + 273.15) / stage["sampling_c"])
        total = math.hypot(found["noise_in_settle_uv"], ktc * 1e6)
        table.append([corner, number(found["noise_in_slew_uv"]), number(found["noise_in_settle_uv"]),
                      number(ktc * 1e6), number(total), number(figures["sndr_db"]) if "sndr_db" in figures else ""])
    return list_table(["Corner", "Amplifier, slew (uV)", "Amplifier, settle (uV)", "kT/C (uV)",
                       "Sampled total (uV)", "SNDR, model (dB)"], table)


def model_table(spec):
    table = []
    for corner in CORNERS:
        _, stage, impairments, figures = model_record(spec, corner)
        table.append([corner, number(stage["beta"]),
                      f"{20 * math.log10(stage['slew']['gain']):.1f}, {20 * math.log10(stage['settle']['gain']):.1f}",
                      f"{stage['slew']['crossover_hz'] / 1e6:.1f}, {stage['settle']['crossover_hz'] / 1e6:.1f}",
                      f"{stage['slew']['phase_margin_deg']:.1f}, {stage['settle']['phase_margin_deg']:.1f}",
                      f"{stage['slew']['slew_v_per_s'] / 1e6:.0f}, {stage['settle']['slew_v_per_s'] / 1e6:.0f}",
                      f"{stage['start_delay_s'] * 1e9:.2f}",
                      "" if impairments is None else f"{impairments['offset_sigma_v'] * 1e3:.2f}",
                      "" if impairments is None else f"{impairments['residue_offset_sigma_v'] * 1e3:.1f}",
                      number(figures["agreement_pct"]), number(figures["trajectory_agreement_pct"])])
    return list_table(["Corner", "Feedback factor", "Gain (dB), slew, settle", "Crossover (MHz)", "Margin (deg)",
                       "Slew rate (V/us)", "Start delay (ns)", "Comparator offset sigma (mV)",
                       "Residue offset sigma (mV)", "Agreement (% FS)", "Trajectory (%)"], table)


def power(spec, corners, width_fraction):
    """Power of each block; the boost holds the slew state for its share of the period."""
    duty = width_fraction * PHASE_NS / PERIOD_NS
    table = []
    for corner in CORNERS:
        vdd = corners[corner]["vdd"]
        amplifier = printed(Path(spec) / "openloop" / corner / "run.log",
                            ["supply_slew_ua", "supply_nominal_ua", "supply_settle_ua"])
        average = (1 - duty) * amplifier["supply_settle_ua"] + duty * amplifier["supply_slew_ua"]
        sub_adc = printed(Path(spec) / "offset" / corner / "run.log", ["power_uw"])["power_uw"]
        timer = printed(Path(spec) / "calib" / corner / "run.log", ["supply_ua"])["supply_ua"]
        table.append([corner, f"{vdd:g}", number(amplifier["supply_nominal_ua"] * vdd / 1e3),
                      number(average * vdd / 1e3), number(sub_adc / 1e3), number(timer * vdd / 1e3)])
    stage = printed(Path(spec) / "sine" / "tt" / "post.log", ["power_mw"])["power_mw"]
    return list_table(["Corner", "Supply (V)", "Amplifier, nominal (mW)", "Amplifier, boost running (mW)",
                       "Sub-ADC and ladder (mW)", "Boost timer (mW)"], table), stage


def offsets(spec):
    trips, residues = [], []
    for folder in sorted((Path(spec) / "offset").glob("tt_sample_*")):
        found = printed(folder / "run.log", [f"offset{index}_mv" for index in range(1, 7)])
        trips.extend(found.values())
    for folder in sorted((Path(spec) / "mismatch").glob("tt_sample_*")):
        residues.append(printed(folder / "post.log", ["residue_offset_mv"])["residue_offset_mv"])
    if len(trips) < 12 or len(residues) < 2:
        raise TableError(f"{spec}: too few mismatch samples ({len(trips)} trips, {len(residues)} residues)")
    table = []
    for label, data in (("Comparator trip offset", trips), ("Residue offset", residues)):
        sigma = math.sqrt(sum(value ** 2 for value in data) / len(data))
        table.append([label, str(len(data)), number(min(data)), number(statistics.mean(data)),
                      number(max(data)), number(sigma)])
    return list_table(["Quantity (mV)", "Values", "Min", "Mean", "Max", "RMS"], table)


def linearity(path):
    lines = needed(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# INL and DNL"):
        raise TableError(f"{path}: not a linearity record")
    records = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    try:
        dnl = [float(record["dnl_max_lsb"]) for record in records]
        inl = [float(record["inl_max_lsb"]) for record in records]
        missing = [int(record["missing_codes"]) for record in records]
        lost = [int(record["end_codes_lost"]) for record in records]
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path}: unparsed row") from None
    if not records:
        raise TableError(f"{path}: no seeds")
    table = [["Largest DNL of a die (LSB)", number(statistics.median(dnl)), number(max(dnl))],
             ["Largest INL of a die (LSB)", number(statistics.median(inl)), number(max(inl))],
             ["Missing codes of a die", str(int(statistics.median(missing))), str(max(missing))],
             ["End codes lost to the residue offset", str(int(statistics.median(lost))), str(max(lost))]]
    return list_table(["Quantity", f"Median of {len(records)} dies", "Worst die"], table), lines[0][2:]


def areas(signoff):
    """Area of every drawn leaf from the report of the configuration that judges it."""
    table = []
    for config, leaves in DRAWN_LEAVES.items():
        report = signoff / config / "report.json"
        try:
            figures = json.loads(needed(report).read_text())["figures"]
            table += [[leaf, config, f"{figures[f'{leaf}.area_um2']:.0f}"] for leaf in leaves]
        except (json.JSONDecodeError, KeyError) as error:
            raise TableError(f"{report}: no area ({error})") from None
    return list_table(["Cell", "Configuration", "Area (um2)"], table)


def floorplan_area(gds):
    """Width, height and area in um of the top cell of the floorplan GDS."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(needed(gds)))
    except RuntimeError as error:
        raise TableError(f"{gds}: unreadable ({error})") from None
    tops = [cell for cell in layout.top_cells() if cell.name == "floorplan"]
    if len(tops) != 1:
        raise TableError(f"{gds}: no single top cell floorplan")
    box = tops[0].dbbox()
    if box.empty():
        raise TableError(f"{gds}: empty floorplan")
    return box.width(), box.height(), box.width() * box.height()


def pending(path):
    """Open items of the pending list, one row each."""
    table = []
    for line in needed(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise TableError(f"{path}: row {key} has no reason")
        table.append([key, reason.strip()])
    if not table:
        return "The pending list is empty.\n"
    return list_table(["Item", "Reason"], table, [20, 80])


# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="sign-off run folder (build/signoff)")
    parser.add_argument("datasheet", type=Path, help="datasheet run folder (build/runs/datasheet)")
    parser.add_argument("--run", required=True, help="name of the sign-off run")
    parser.add_argument("--datasheet-run", required=True, help="name of the datasheet runs")
    parser.add_argument("--linearity-run", required=True, help="name of the linearity run")
    parser.add_argument("--linearity", type=Path, default=ROOT / "doc" / "linearity.csv")
    parser.add_argument("--floorplan", type=Path, default=ROOT / "build" / "layout" / "floorplan.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "tables")
    options = parser.parse_args(argv)

    spec = options.signoff / "tavboost" / "spec"
    amplifier_spec = options.signoff / "amplifier" / "spec"
    limits = tomllib.loads(needed(ROOT / "signoff" / "tavboost.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    fraction = float(re.search(r"^\.param\s+f\s*=\s*([0-9.]+)", needed(ROOT / "benches" / "calib.sp").read_text(),
                               re.MULTILINE).group(1))

    try:
        power_table, stage_mw = power(spec, corners, fraction)
        linearity_table, linearity_source = linearity(options.linearity)
        run = f"Run: {options.run}."
        width, height, area = floorplan_area(options.floorplan)
        plan = (f"The floorplan of the stage (layout/floorplan.tcl, leaves placed unwired) is {width:.0f} um "
                f"by {height:.0f} um, {area:.0f} um2.")
        tables = {"characteristics": characteristics(spec, amplifier_spec, rows_of(CONFIGS)) + f"\n{run}\n",
                  "speedup": speedup(spec, options.datasheet)
                  + f"\nRuns: tt from {options.run}, the other corners from {options.datasheet_run}.\n",
                  "noise": noise(spec) + f"\n{run}\n",
                  "model": model_table(spec) + f"\n{run}\n",
                  "power": power_table + f"\nThe whole stage draws {stage_mw:.3g} mW at tt (sine bench). {run}\n",
                  "offsets": offsets(spec) + f"\n{run}\n",
                  "linearity": linearity_table + f"\nRun: {options.linearity_run}. {linearity_source}.\n",
                  "areas": areas(options.signoff) + f"\n{plan}\n\n{run}\n",
                  "pending": pending(ROOT / "signoff" / "pending")}
    except (TableError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        path = options.out / f"{name}.rst"
        path.write_text(".. generated by doc/tables.py (make tables); do not edit\n\n" + text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
