# ==========================================================================
# test_plots.py         datasheet plots from made-up runs
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import calib    # noqa: E402
import plots    # noqa: E402
import residue  # noqa: E402

PERIOD = 100e-9
TARGET = 0.25 * 45e-9

LEAVES = ("amp_core", "mdac_array", "comparator")
EXTRACTED = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} a b\n.ends\n" for leaf in LEAVES)
PLAN = "plan period=100e-9 first=2 last=3 sample=50.1e-9 end=97.5e-9 rise=52.6e-9\n"


# --------------------------------------------------------------------------
# made-up runs
# --------------------------------------------------------------------------

def folder(base, bench, corner, log="", cells=EXTRACTED):
    path = Path(base) / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(log)
    (path / "cells.spice").write_text(cells)
    return path


def square(time, starts, widths):
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave = np.maximum(wave, 1.8 * (np.clip((time - start) / 0.2e-9 + 0.5, 0, 1)
                                       - np.clip((time - start - width) / 0.2e-9 + 0.5, 0, 1)))
    return wave


def write_calib(path, widths, release=120e-9, done_period=8):
    """widths[n] is the boost width of period n, and cal_done rises in period done_period."""
    time = np.arange(0, len(widths) * PERIOD, 100e-12)
    starts = np.arange(len(widths)) * PERIOD
    waves = {"time": time, "v(phi1)": square(time, starts, [50e-9] * len(widths)),
             "v(phi2)": square(time, starts + 52.5e-9, [45e-9] * len(widths)),
             "v(rst_n)": 1.8 * np.clip((time - release) / 0.2e-9 + 0.5, 0, 1),
             "v(boost)": square(time, starts + 53e-9, widths),
             "v(cal_done)": 1.8 * np.clip((time - done_period * PERIOD - 1e-9) / 0.2e-9 + 0.5, 0, 1),
             "v(fraction)": np.full_like(time, 0.25)}
    columns = [waves.get(name, np.zeros_like(time)) for name in calib.COLUMNS]
    lines = [" ".join(calib.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def stage_table(path, tau, later_tau=None):
    """-FS then +FS, each residue rising to its ideal from the rise of phi2, the +FS one with later_tau."""
    gain, weights = residue.drawn_ratios()
    time = np.arange(0, 400e-9, 0.05e-9)
    vin = np.where(time < 300e-9, -0.8, 0.8)
    bits = np.where(vin[:, None] > residue.THRESHOLDS * 0.8, 1.8, 0.0)
    ideal = gain * vin - ((2 * (bits > 0.9) - 1) * weights).sum(axis=1) * 0.8
    since = np.mod(time, 100e-9) - 52.6e-9
    taus = np.where(time < 300e-9, tau, later_tau or tau)
    vres = np.where(since > 0, ideal * (1 - np.exp(-np.clip(since, 0, None) / taus)), 0.0)
    columns = [time, vin, vres, np.full_like(time, 0.9), np.full_like(time, 0.8), np.full_like(time, 1.8)]
    columns += [bits[:, j] for j in range(6)]
    lines = [" ".join(residue.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return abs(ideal).max()


def settle_ns(tau, peak):
    return 1e9 * tau * math.log(100 * peak / residue.FULL_SCALE / residue.SETTLE_BAND_PCT)


def speedup(path, tau_on, tau_off, later_tau_on=None):
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text(PLAN)
    (path / "cells.spice").write_text(EXTRACTED)
    peak = stage_table(path / "stage_on.dat", tau_on, later_tau_on)
    stage_table(path / "stage_off.dat", tau_off)
    return peak


def loop_table(path, gain_db):
    frequency = np.logspace(3, 10, 50)
    lines = ["frequency ret_db ret_ph"] + [f"{f:.6e} {gain_db - 20 * math.log10(f / 1e3):.6e} -90" for f in frequency]
    path.write_text("\n".join(lines) + "\n")


def full_tree(base):
    signoff, datasheet = base / "spec", base / "datasheet"
    speedup(signoff / "speedup" / "tt", 1e-9, 2e-9)
    speedup(datasheet / "speedup_ss_hot" / "spec" / "speedup" / "ss_hot", 1.5e-9, 2.5e-9)
    loop = folder(signoff, "loop", "tt")
    loop_table(loop / "loop_slew.dat", 90)
    loop_table(loop / "loop_settle.dat", 95)
    for n in range(1, plots.OFFSET_SAMPLES + 1):
        folder(signoff, "offset", f"tt_sample_{n}", "".join(f"offset{k}_mv = {k - 3.5 + n / 10}\n" for k in range(1, 7)),
               cells="* comparator\n.subckt comparator a b\n.ends\n")
    for n in range(1, plots.MISMATCH_SAMPLES + 1):
        path = folder(signoff, "mismatch", f"tt_sample_{n}")
        (path / "post.log").write_text(f"offset_free_error_pct = 0.01\nresidue_offset_mv = {2 * n - 11}\n")
    calib = folder(signoff, "calib", "tt", cells="* delay_cell\n.subckt delay_cell a b\n.ends\n")
    write_calib(calib / "calib.txt", [2 * TARGET] * 8 + [1.04 * TARGET] * 12)
    return signoff, datasheet


# --------------------------------------------------------------------------
# readers
# --------------------------------------------------------------------------

def test_printed_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset1_mv = -1.25\noffset12_mv = 7\n")
    assert plots.printed(path, "offset1_mv") == -1.25


@pytest.mark.parametrize("text", ["", "offset1_mv = 1\noffset1_mv = 2\n", "offset1_mv = 1.2.3\n", "offset1_mv = nan\n"])
def test_printed_value_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.printed(path, "offset1_mv")


def test_printed_value_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.printed(tmp_path / "run.log", "offset1_mv")


@pytest.mark.parametrize("text", ["frequency ret_ph ret_db\n1 2 3\n4 5 6\n", "frequency ret_db ret_ph\n1 2 x\n4 5 6\n",
                                  "frequency ret_db ret_ph\n1 2 3\n"])
def test_loop_table_garbled(tmp_path, text):
    path = tmp_path / "loop_slew.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ["frequency", "ret_db", "ret_ph"])


def test_netlist_kind(tmp_path):
    assert plots.netlist_kind(folder(tmp_path, "a", "tt")) == "extracted"
    schematic = "* The cells of bench a\n* amp_core\n.subckt amp_core a b\n* wire loads\nc1 a b 1f\n.ends\n"
    assert plots.netlist_kind(folder(tmp_path, "b", "tt", cells=schematic)) == "schematic"


@pytest.mark.parametrize("order", [0, 1])
def test_netlist_kind_names_the_schematic_cells(tmp_path, order):
    parts = ["* ladder\n.subckt ladder a b\n.ends\n", "* tgate, extracted by Magic\n.SUBCKT tgate a b\n.ends\n"]
    cells = parts[order] + parts[1 - order]
    assert plots.netlist_kind(folder(tmp_path, "a", "tt", cells=cells)) == "extracted but ladder"


@pytest.mark.parametrize("cells", ["", "* nothing here\n", ".subckt tgate a b\n.ends\n",
                                   "* ladder, extracted\n.subckt ladder a b\n.ends\n"])
def test_netlist_kind_garbled_or_missing(tmp_path, cells):
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(folder(tmp_path, "a", "tt", cells=cells))
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(tmp_path)


# --------------------------------------------------------------------------
# plots
# --------------------------------------------------------------------------

def test_settling_times_in_legend(tmp_path):
    signoff, datasheet = full_tree(tmp_path)
    figure, sources = plots.settling(signoff, datasheet)
    peak = 0.8
    expected = [settle_ns(1e-9, peak), settle_ns(2e-9, peak), settle_ns(1.5e-9, peak), settle_ns(2.5e-9, peak)]
    labels = [text.get_text() for axis in figure.axes for text in axis.get_legend().get_texts()
              if text.get_text().startswith("boost")]
    found = [float(label.split(", ")[1].split()[0]) for label in labels]
    assert found == pytest.approx(expected, abs=0.05)
    assert labels[0].startswith("boost on") and labels[1].startswith("boost off")
    assert len(sources) == 2


@pytest.mark.parametrize("taus", [(1e-9, 1.4e-9), (1.4e-9, 1e-9)])
def test_settling_takes_slower_conversion(tmp_path, taus):
    signoff, datasheet = full_tree(tmp_path)
    speedup(signoff / "speedup" / "tt", taus[0], 2e-9, later_tau_on=taus[1])
    figure, _ = plots.settling(signoff, datasheet)
    label = figure.axes[0].get_legend().get_texts()[0].get_text()
    assert float(label.split(", ")[1].split()[0]) == pytest.approx(settle_ns(1.4e-9, 0.8), abs=0.05)


def test_offsets_counts(tmp_path):
    signoff, _ = full_tree(tmp_path)
    figure, sources = plots.offsets(signoff)
    left, right = figure.axes
    assert sum(patch.get_height() for patch in left.patches) == pytest.approx(6 * plots.OFFSET_SAMPLES)
    assert sum(patch.get_height() for patch in right.patches) == pytest.approx(plots.MISMATCH_SAMPLES)
    assert len(sources) == plots.OFFSET_SAMPLES + plots.MISMATCH_SAMPLES


def test_offsets_missing_sample(tmp_path):
    signoff, _ = full_tree(tmp_path)
    (signoff / "offset" / "tt_sample_7" / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="tt_sample_7"):
        plots.offsets(signoff)


def test_calibration_trace(tmp_path):
    signoff, _ = full_tree(tmp_path)
    figure, _ = plots.calibration(signoff)
    axis = figure.axes[0]
    trace = [line for line in axis.get_lines() if line.get_label() == "boost width"][0]
    widths = trace.get_ydata()
    assert widths[0] == pytest.approx(2e9 * TARGET, rel=0.01)
    assert widths[-1] == pytest.approx(1.04e9 * TARGET, rel=0.01)
    done = [line for line in axis.get_lines() if line.get_label() == "cal_done"][0]
    assert done.get_xdata()[0] == 7


def test_boost_sweep(tmp_path):
    path = tmp_path / "boost_sweep.csv"
    path.write_text("# boost width sweep at tt, amplifier leaves extracted, other cells schematic; generated\n"
                    "hsm,width_ns,fraction,settle_ns,residue_error_pct\n0,0,0,13.0,0.002\n1,10,0.2,11.0,0.002\n"
                    "1,0,0,13.5,0.002\n")
    figure, _ = plots.boost_sweep(path)
    axis = figure.axes[0]
    assert list(axis.get_lines()[0].get_xdata()) == [0, 10]
    assert list(axis.get_lines()[0].get_ydata()) == [13.5, 11.0]
    assert "extracted amplifier" in axis.get_title()


@pytest.mark.parametrize("text", ["hsm,width_ns,fraction,settle_ns,residue_error_pct\n0,0,0,13,0\n1,10,0.2,11,0\n",
                                  "# boost width sweep at tt, schematic\nhsm,width_ns\n0,0\n1,10\n",
                                  "# boost width sweep at tt, schematic\nhsm,width_ns,fraction,settle_ns,residue_error_pct\n"
                                  "0,0,0,13,0\n1,10,0.2,inf,0\n1,2,0.1,12,0\n"])
def test_boost_sweep_garbled(tmp_path, text):
    path = tmp_path / "boost_sweep.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.boost_sweep(path)


# --------------------------------------------------------------------------
# command
# --------------------------------------------------------------------------

def test_writes_marked_pngs(tmp_path, capsys):
    from PIL import Image
    signoff, datasheet = full_tree(tmp_path)
    picture = tmp_path / "render.png"
    import matplotlib.image
    matplotlib.image.imsave(picture, np.ones((60, 160, 3)) * 0.5)
    assert plots.main([str(signoff), str(datasheet), "--out", str(tmp_path / "png"),
                       "--leaves", str(picture), "--floorplan", str(picture)]) == 0
    for name in ("settling", "loop_gain", "offsets", "calibration", "boost_sweep", "leaves_layout", "floorplan"):
        image = Image.open(tmp_path / "png" / f"{name}.png")
        assert image.size == (800, 500)
        assert image.info["Description"].startswith("generated by doc/plots.py from ")
        assert (tmp_path / "png" / f"{name}.png").stat().st_size < 100_000
    assert "speedup_ss_hot" in capsys.readouterr().out


def test_missing_run_writes_nothing(tmp_path, capsys):
    signoff, datasheet = full_tree(tmp_path)
    (datasheet / "speedup_ss_hot" / "spec" / "speedup" / "ss_hot" / "run.log").unlink()
    assert plots.main([str(signoff), str(datasheet), "--out", str(tmp_path / "png")]) == 1
    assert "make datasheet-runs" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


# --------------------------------------------------------------------------
# layout picture
# --------------------------------------------------------------------------

def test_layout_picture_is_framed(tmp_path):
    picture = tmp_path / "render.png"
    import matplotlib.image
    matplotlib.image.imsave(picture, np.ones((40, 120, 3)) * 0.5)
    figure, sources = plots.layout(picture, "leaves")
    assert sources == [picture]
    assert figure.axes[0].get_title() == "leaves"
    assert figure.axes[0].images[0].get_array().shape[:2] == (40, 120)


def test_layout_picture_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.layout(tmp_path / "absent.png", "leaves")
