# ==========================================================================
# test_tables.py        datasheet tables from made-up runs
# ==========================================================================
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402

EXTRACTED = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} a b\n.ends\n" for leaf in ("amp_core", "ladder"))


def run(base, bench, where, log="", name="run.log", cells=EXTRACTED):
    folder = Path(base) / bench / where
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(log)
    (folder / "cells.spice").write_text(cells)
    return folder


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------

def test_printed_reads_every_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("settle_on_ns = 12.27\nnoise\nspeedup_pct = 17.69\n")
    assert tables.printed(path, ["speedup_pct", "settle_on_ns"]) == {"speedup_pct": 17.69, "settle_on_ns": 12.27}


def test_printed_missing_name_or_file_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("settle_on_ns = 12.27\nspeedup_pct = seventeen\n")
    with pytest.raises(tables.TableError):
        tables.printed(path, ["speedup_pct"])
    with pytest.raises(tables.TableError):
        tables.printed(tmp_path / "absent.log", ["speedup_pct"])


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,n/a,mW,schematic\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)
    path.write_text("row,where,value\npower,tt,2.9\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_view_of_each_kind(tmp_path):
    run(tmp_path, "step", "tt")
    run(tmp_path, "offset", "tt_sample_3", cells="* comparator\n.subckt comparator a b\n.ends\n")
    assert tables.view(tmp_path, "step", "tt", "schematic") == "extracted"
    assert tables.view(tmp_path, "offset", "tt sample 3", "schematic") == "schematic"
    assert tables.view(tmp_path, "model", "tt", "schematic") == "model on extracted runs"
    assert tables.view(tmp_path, "loop", "tt", "layout") == "extracted"


def test_view_of_a_partly_extracted_run_fails(tmp_path):
    run(tmp_path, "step", "tt", cells="* amp_core, extracted by Magic\n")
    with pytest.raises(tables.TableError):
        tables.view(tmp_path, "step", "tt", "schematic")


# --------------------------------------------------------------------------
# summaries
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_summary_over_corners_in_both_orders(order):
    entries = [("tt", 2.0, "s"), ("ss_hot", 5.0, "s"), ("ss_cold", 1.0, "s"), ("ff_cold", 3.0, "s")][::order]
    assert tables.summary(entries) == (1.0, 2.0, 5.0, "4 corners")


def test_summary_of_samples_takes_the_median():
    entries = [(f"tt sample {n}", value, "s") for n, value in enumerate([9.0, 1.0, 4.0], 1)]
    assert tables.summary(entries) == (1.0, 4.0, 9.0, "3 samples, tt")


def test_summary_of_one_corner_and_without_tt():
    assert tables.summary([("tt", 2.95, "s")]) == (None, 2.95, None, "tt")
    assert tables.summary([("ss_hot", 59.8, "s")]) == (None, 59.8, None, "ss_hot")
    with pytest.raises(tables.TableError):
        tables.summary([("ss_hot", 1.0, "s"), ("ss_cold", 2.0, "s")])


def test_offsets_rms_and_extremes(tmp_path):
    for sample, trips in ((1, [3, -4, 0, 0, 0, 0]), (2, [0, 0, 0, 0, 0, 5])):
        run(tmp_path, "offset", f"tt_sample_{sample}", "".join(f"offset{k}_mv = {v}\n" for k, v in enumerate(trips, 1)))
    for sample, value in ((1, 6.0), (2, -8.0)):
        run(tmp_path, "mismatch", f"tt_sample_{sample}", f"residue_offset_mv = {value}\n", name="post.log")
    text = tables.offsets(tmp_path)
    assert "     - 12\n     - -4\n     - 0.3333\n     - 5\n     - 2.041" in text
    assert "     - 2\n     - -8\n     - -1\n     - 6\n     - 7.071" in text


def test_power_of_a_known_supply(tmp_path):
    for corner in tables.CORNERS:
        run(tmp_path, "openloop", corner, "supply_slew_ua = 2000\nsupply_nominal_ua = 1000\nsupply_settle_ua = 1200\n")
        run(tmp_path, "offset", corner, "power_uw = 500\n")
        run(tmp_path, "calib", corner, "supply_ua = 40\n")
    run(tmp_path, "sine", "tt", "power_mw = 2.9\n", name="post.log")
    corners = {corner: {"vdd": 2.0} for corner in tables.CORNERS}
    # boost a quarter of the 45 ns phase: the slew state holds 11.25% of the period
    text, stage = tables.power(tmp_path, corners, 0.25)
    assert stage == 2.9
    assert "     - 2\n     - 2\n     - 2.58\n     - 0.5\n     - 0.08" in text


def test_linearity_summary(tmp_path):
    path = tmp_path / "linearity.csv"
    path.write_text("# INL and DNL of the model at ss_hot; generated\n"
                    "seed,dnl_max_lsb,inl_max_lsb,missing_codes,end_codes_lost\n"
                    "1,0.1,0.3,0,2\n2,0.5,0.2,1,0\n3,0.2,0.9,0,5\n")
    text, source = tables.linearity(path)
    assert source.startswith("INL and DNL of the model")
    assert "     - 0.2\n     - 0.5" in text
    assert "     - 0.3\n     - 0.9" in text
    assert "   * - End codes lost to the residue offset\n     - 2\n     - 5" in text
    path.write_text("seed,dnl_max_lsb\n1,0.1\n")
    with pytest.raises(tables.TableError):
        tables.linearity(path)


def test_noise_adds_ktc_to_the_settle_state(tmp_path):
    for corner in tables.CORNERS:
        folder = run(tmp_path, "model", corner, "agreement_pct = 0.001\ntrajectory_agreement_pct = 5\nsndr_db = 59.8\n",
                     name="command.log")
        (folder / "parameters.json").write_text(json.dumps(
            {"stage": {"temperature_c": 26.85, "sampling_c": 1e-12}, "impairments": {}}))
        (folder / "noise").mkdir()
        (folder / "noise" / "run.log").write_text("noise_out_slew_uv = 800\nnoise_out_settle_uv = 1200\n"
                                                  "noise_first_decade_pct = 2\nnoise_last_decade_pct = 3\n")
    text = tables.noise(tmp_path)
    ktc = math.sqrt(2 * 1.380649e-23 * 300 / 1e-12) * 1e6
    assert f"     - 200\n     - 300\n     - {ktc:.4g}\n     - {math.hypot(300, ktc):.4g}\n     - 59.8" in text


def test_noise_without_sndr_where_the_model_has_no_offsets(tmp_path):
    for corner in tables.CORNERS:
        folder = run(tmp_path, "model", corner, "agreement_pct = 0.001\ntrajectory_agreement_pct = 5\n",
                     name="command.log")
        (folder / "parameters.json").write_text(json.dumps(
            {"stage": {"temperature_c": 26.85, "sampling_c": 1e-12}, "impairments": None}))
        (folder / "noise").mkdir()
        (folder / "noise" / "run.log").write_text("noise_out_slew_uv = 800\nnoise_out_settle_uv = 1200\n"
                                                  "noise_first_decade_pct = 2\nnoise_last_decade_pct = 3\n")
    assert "     - 300\n" in tables.noise(tmp_path)
    (tmp_path / "model" / "tt" / "parameters.json").write_text(json.dumps(
        {"stage": {"temperature_c": 27, "sampling_c": 1e-12}, "impairments": {"seed": 11}}))
    with pytest.raises(tables.TableError):
        tables.noise(tmp_path)


def write_reports(base, skip=None):
    areas = {"amp_core": 3848.7, "boost_bias": 5408.1, "cmfb": 809.6, "mdac_array": 5757.4, "bootswitch": 351.6,
             "tgate": 46.4, "comparator": 2588.0, "ladder": 1674.7, "delay_cell": 1102.4, "phase_detector": 305.1}
    for config, leaves in tables.DRAWN_LEAVES.items():
        (base / config).mkdir(parents=True, exist_ok=True)
        figures = {f"{leaf}.area_um2": areas[leaf] for leaf in leaves if leaf != skip}
        (base / config / "report.json").write_text(json.dumps({"figures": figures}))


def test_areas_of_the_drawn_leaves(tmp_path):
    write_reports(tmp_path)
    text = tables.areas(tmp_path)
    assert "   * - bootswitch\n     - mdac\n     - 352" in text
    assert "   * - delay_cell\n     - timer\n     - 1102" in text


def test_areas_missing_leaf_or_report(tmp_path):
    write_reports(tmp_path, skip="ladder")
    with pytest.raises(tables.TableError):
        tables.areas(tmp_path)
    (tmp_path / "timer" / "report.json").unlink()
    with pytest.raises(tables.TableError):
        tables.areas(tmp_path)


def test_floorplan_area_of_a_known_box(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(-10, -5, 30, 15))
    layout.write(str(tmp_path / "floorplan.gds"))
    width, height, area = tables.floorplan_area(tmp_path / "floorplan.gds")
    assert (width, height, area) == pytest.approx((40, 20, 800))


def test_floorplan_area_missing_or_other_top(tmp_path):
    import klayout.db as db
    with pytest.raises(tables.TableError):
        tables.floorplan_area(tmp_path / "absent.gds")
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(tables.TableError):
        tables.floorplan_area(tmp_path / "other.gds")


def test_pending_rows_and_a_row_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nextracted_rows       tool: signoff labels rows\n")
    assert "   * - extracted_rows\n     - tool: signoff labels rows" in tables.pending(path)
    path.write_text("datasheet\n")
    with pytest.raises(tables.TableError):
        tables.pending(path)


def test_missing_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "tables"
    code = tables.main([str(tmp_path / "signoff"), str(tmp_path / "datasheet"), "--run", "a", "--datasheet-run", "b",
                        "--linearity-run", "c", "--out", str(out)])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists()
