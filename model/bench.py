#!/usr/bin/env python3
# ==========================================================================
# bench.py              model parameters, agreement and SNDR at a corner
# ==========================================================================
import concurrent.futures
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import amp_figures  # noqa: E402
import decks  # noqa: E402
import residue  # noqa: E402
import tavboost_model as model  # noqa: E402

BENCHES = ROOT / "benches"
PHASE_S = 45e-9                      # phi2 of the 10 MS/s clock
SAMPLE_SEEDS = (1, 2, 3, 4)          # mismatch samples of the offset runs
DIE_SEED = 11                        # capacitor, offset and noise draw of the modelled die
WORKERS = 3
MIM_MISMATCH = re.compile(r"^\+?\s*sw_mm_cmim\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


# --------------------------------------------------------------------------
# transistor measurements
# --------------------------------------------------------------------------

def step_slew(path, window_v=0.5, after_s=2e-9):
    """Steepest 0.5 ns of the open-loop output after an input step, while it is within window_v of balance."""
    path = Path(path)
    if not path.is_file():
        raise residue.MeasurementError(f"{path}: no slew record")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "vo"]:
        raise residue.MeasurementError(f"{path}: columns {lines[0].split()}, time and vo expected")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise residue.MeasurementError(f"{path}: unparsed line") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise residue.MeasurementError(f"{path}: no usable waveform")
    time, output = data[:, 0], data[:, 1]
    grid = np.arange(after_s, time[-1], 0.05e-9)
    values = np.interp(grid, time, output)
    slopes = (values[10:] - values[:-10]) / (grid[10:] - grid[:-10])
    inside = np.abs(values[10:] + values[:-10]) / 2 < window_v
    if np.count_nonzero(inside) < 2 or np.max(np.abs(values)) < window_v:
        raise residue.MeasurementError(f"{path}: the output never crosses the {window_v} V window")
    return float(np.max(np.abs(slopes[inside])))


def start_delay(folder, period_start, threshold):
    """Delay from the pin edge of phi2 to the inner phi2 crossing half the supply."""
    data = np.loadtxt(Path(folder) / "clock.dat", skiprows=1)
    time, phi2 = data[:, 0], data[:, 1]
    edge = period_start + residue.read_plan(Path(folder) / "run.log")["rise"]
    window = (time > edge - 1e-9) & (time < edge + 5e-9)
    crossing = np.nonzero(window & (phi2 > threshold))[0]
    if len(crossing) == 0:
        raise residue.MeasurementError("inner phi2 never rises in the judged period")
    return float(time[crossing[0]] - edge)


def rms(values):
    """Root mean square about zero, the sigma of a quantity whose mean is zero by symmetry."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise residue.MeasurementError("fewer than two samples")
    return float(math.sqrt(np.mean(values ** 2)))


def mim_mismatch(header_text):
    """Kit mismatch coefficient of the MIM capacitor (sw_mm_cmim, relative sigma times um)."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith("models_global.spice"):
            found = MIM_MISMATCH.findall(Path(words[1]).read_text())
            if len(found) != 1:
                raise residue.MeasurementError(f"{words[1]}: no single sw_mm_cmim")
            return float(found[0])
    raise residue.MeasurementError("corner header includes no models_global.spice")


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------

class Corner:
    """The corner's models, and the runs of one model bench."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def models(self, seed=None):
        if seed is None:
            return [f".include {self.header}", f".include {self.netlist}"]
        path = self.folder / f"header_sample_{seed}.spice"
        path.write_text(decks.sample_header(self.header.read_text(), seed))
        return [f".include {path}", f".include {self.netlist}"]

    def deck(self, name, seed=None, **params):
        text = decks.inlined(BENCHES / name)
        if params:
            text = decks.with_params(text, **params)
        return decks.with_models(text, self.models(seed))

    def run(self, folder, name, seed=None, **params):
        return decks.run_deck(self.folder / folder, self.deck(name, seed, **params))

    def core(self, folder, width_s):
        """Stage without its timer, boost driven from the bench, -FS then +FS."""
        self.run(folder, "core_step.sp", width=f"{width_s * 1e9:.6g}n", hsm_level=1)
        where = self.folder / folder
        return where, residue.read_plan(where / "run.log"), residue.read_table(where / "stage.dat")

    def comparator_offsets(self, seed):
        found = amp_figures.figures(self.run(f"offset_{seed}", "offset.sp", seed),
                                    [f"offset{index}_mv" for index in range(1, 7)])
        return [value * 1e-3 for value in found.values()]

    def residue_offset(self, seed, width_s):
        self.run(f"mismatch_{seed}", "mismatch.sp", seed, width=f"{width_s * 1e9:.6g}n")
        where = self.folder / f"mismatch_{seed}"
        table = residue.read_table(where / "stage.dat")
        converted = residue.conversions(table, residue.read_plan(where / "run.log"), residue.drawn_ratios())
        return residue.full_scale_pair(converted)[1]


def half_capacitance(output):
    found = amp_figures.figures(output, ["half_ff"])["half_ff"]
    if not 10 < found < 10000:
        raise residue.MeasurementError(f"MIM half of {found} fF")
    return found * 1e-15


def parameters(corner, width_s, with_sndr):
    """Every model parameter, from block runs at the corner and the netlist.

    The mismatch samples that give the offsets run only where the SNDR is
    wanted, because the agreement runs without offsets. The plan and table of
    the step at the target width come back too, for the agreement.
    """
    side = math.sqrt(residue.drawn_half_area())
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "core": pool.submit(corner.core, "core", width_s),
            "loop": pool.submit(corner.run, "loop", "loop.sp"),
            "openloop": pool.submit(corner.run, "openloop", "openloop.sp"),
            "feedback": pool.submit(corner.run, "feedback", "feedback.sp"),
            "noise": pool.submit(corner.run, "noise", "noise.sp"),
            "mim": pool.submit(corner.run, "mim", "mim.sp", side=f"{side:.6g}"),
        }
        if with_sndr:
            jobs.update({("residue", seed): pool.submit(corner.residue_offset, seed, width_s)
                         for seed in SAMPLE_SEEDS})
            jobs.update({("offsets", seed): pool.submit(corner.comparator_offsets, seed) for seed in SAMPLE_SEEDS})
        done = {key: job.result() for key, job in jobs.items()}

    loop = amp_figures.loop_figures(done["loop"])
    gains = amp_figures.openloop_figures(done["openloop"])
    beta = amp_figures.feedback_figures(done["feedback"])["feedback_factor"]
    noise = amp_figures.noise_figures(done["noise"])

    # the lesser of the rising and falling output, boost low (settle) and high (slew)
    slews = {name: min(step_slew(corner.folder / "openloop" / f"slew_{boost}_{sign}.dat") for sign in (1, -1))
             for name, boost in (("settle", 0), ("slew", 1))}

    where, plan, table = done["core"]
    supply = float(np.median(table["vsupply"]))
    delay = start_delay(where, plan["last"] * plan["period"], supply / 2)
    vref = float(np.median(table["vref"]))

    states = {name: model.BoostState(gain=10 ** (gains[f"dc_gain_{name}_db"] / 20),
                                     crossover_hz=loop[f"ugf_{name}_mhz"] * 1e6,
                                     phase_margin_deg=loop[f"pm_{name}_deg"], slew_v_per_s=slews[name])
              for name in ("slew", "settle")}
    half = half_capacitance(done["mim"])
    stage = model.Stage(slew=states["slew"], settle=states["settle"], boost_width_s=width_s,
                        beta=beta, amplify_s=plan["end"] - plan["rise"], start_delay_s=delay,
                        vref=vref, sampling_c=8 * half, temperature_c=float(os.environ.get("SIGNOFF_TEMP", "27")),
                        gain_ratios=residue.drawn_ratios())
    if not with_sndr:
        return stage, None, {"noise": noise}, (plan, table)

    offsets = [value for seed in SAMPLE_SEEDS for value in done[("offsets", seed)]]
    residues = [done[("residue", seed)] for seed in SAMPLE_SEEDS]
    impairments = model.Impairments(half_sigma=mim_mismatch(corner.header.read_text()) / side,
                                    offset_sigma_v=rms(offsets), residue_offset_sigma_v=rms(residues),
                                    noise_out_v=noise["noise_out_settle_uv"] * 1e-6, ktc=True, seed=DIE_SEED)
    return stage, impairments, {"comparator_offsets_mv": [1e3 * value for value in offsets],
                                "residue_offsets_mv": [1e3 * value for value in residues],
                                "noise": noise}, (plan, table)


def sndr_corners(limits=ROOT / "signoff" / "tavboost.limits.toml"):
    """Corners at which the specification judges the modelled SNDR."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("figure") == "model.sndr_db"]
    if len(rows) != 1 or not rows[0].get("corners"):
        raise residue.MeasurementError(f"{limits}: no single SNDR row with its corners")
    return rows[0]["corners"]


# --------------------------------------------------------------------------
# bench
# --------------------------------------------------------------------------

def target_width():
    """Boost width of the target fraction, as the calibration bench holds it."""
    match = re.search(r"^\.param\s+f\s*=\s*([0-9.]+)", (BENCHES / "calib.sp").read_text(), re.MULTILINE)
    if not match:
        raise residue.MeasurementError("benches/calib.sp gives no target fraction f")
    return float(match.group(1)) * PHASE_S


def trajectory_agreement_pct(stage, converted, settle_times):
    """Largest difference of the model's time to 0.15% FS from the transistors', % of theirs."""
    worst = 0.0
    for item, measured in zip(converted, settle_times):
        predicted = model.settle_time(stage, item["ideal"])
        if not (math.isfinite(measured) and math.isfinite(predicted)) or measured <= 0:
            raise residue.MeasurementError(f"conversion {item['index']}: no settling time "
                                           f"(model {predicted}, transistors {measured})")
        worst = max(worst, 100 * abs(predicted - measured) / measured)
    return worst


def record(folder, stage, impairments, samples):
    """Parameters of this corner for the linearity record and the datasheet."""
    def plain(value):
        if hasattr(value, "__dataclass_fields__"):
            return {name: plain(getattr(value, name)) for name in value.__dataclass_fields__}
        if isinstance(value, (tuple, list, np.ndarray)):
            return [plain(item) for item in value]
        if isinstance(value, (bool, np.bool_)):
            return bool(value)
        if isinstance(value, (int, np.integer)):
            return int(value)
        return float(value) if isinstance(value, (float, np.floating)) else value
    data = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "stage": plain(stage),
            "impairments": None if impairments is None else
            {name: plain(getattr(impairments, name)) for name in
             ("half_sigma", "offset_sigma_v", "residue_offset_sigma_v", "noise_out_v", "ktc", "seed")},
            "samples": samples}
    (Path(folder) / "parameters.json").write_text(json.dumps(data, indent=1) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise residue.MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    width = target_width()
    corner = Corner(folder, header, netlist)

    with_sndr = os.environ.get("SIGNOFF_CORNER", "") in sndr_corners()
    stage, impairments, samples, (plan, table) = parameters(corner, width, with_sndr)
    record(folder, stage, impairments, samples)
    for name in ("slew", "settle"):
        print(f"{name}_slew_v_per_us = {getattr(stage, name).slew_v_per_s * 1e-6:.4g}")
    print(f"feedback_factor = {stage.beta:.4g}")
    print(f"start_delay_ns = {stage.start_delay_s * 1e9:.4g}")
    print(f"noise_out_settle_uv = {samples['noise']['noise_out_settle_uv']:.4g}")

    converted = residue.conversions(table, plan, residue.drawn_ratios())
    worst = 0.0
    for item in converted:
        predicted = model.settle(stage, item["ideal"])[0]
        worst = max(worst, 100 * abs(predicted - item["vres"]) / residue.FULL_SCALE)
        print(f"conversion_{item['index']}_error_pct = {item['error_pct']:.4g}")
    print(f"agreement_pct = {worst:.4g}")

    settle_times = [residue.settle_time(table, plan, item) for item in converted]
    for item, measured in zip(converted, settle_times):
        print(f"conversion_{item['index']}_settle_ns = {measured * 1e9:.4g}")
        print(f"conversion_{item['index']}_model_settle_ns = {model.settle_time(stage, item['ideal']) * 1e9:.4g}")
    print(f"trajectory_agreement_pct = {trajectory_agreement_pct(stage, converted, settle_times):.4g}")

    if impairments is not None:
        print(f"comparator_offset_sigma_mv = {impairments.offset_sigma_v * 1e3:.4g}")
        print(f"residue_offset_sigma_mv = {impairments.residue_offset_sigma_v * 1e3:.4g}")
        print(f"sndr_db = {model.sine_sndr(stage, impairments):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (residue.MeasurementError, amp_figures.FigureError, decks.DeckError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
