# ==========================================================================
# test_residue.py       known answers of the stage measurements
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import residue  # noqa: E402

PERIOD = 100e-9
PLAN_LINE = "plan period=100e-9 first=1 last=2 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
RATIOS = (4.0, np.full(6, 0.5))


def bits_for(vin):
    return [int(vin > threshold) for threshold in residue.THRESHOLDS * 0.8]


def ideal_residue(vin):
    return 4 * vin - 0.5 * sum(2 * bit - 1 for bit in bits_for(vin)) * 0.8


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def stage_table(path, inputs, residues, bits=None, vin_of_time=None):
    """Piecewise table: input held per period, residue held per amplify phase."""
    time = np.arange(0, (len(inputs) + 1) * PERIOD, 0.05e-9)
    period = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    vin = np.array(inputs)[period] if vin_of_time is None else vin_of_time(time)
    columns = {"vin": vin, "vres": np.array(residues)[period], "vcmo": np.full_like(time, 0.9),
               "vref": np.full_like(time, 0.8), "vsupply": np.full_like(time, 1.8)}
    for j in range(6):
        levels = [(bits[index] if bits else bits_for(inputs[index]))[j] * 1.8 for index in range(len(inputs))]
        columns[f"d{j + 1}"] = np.array(levels)[period]
    write_table(path, time, columns)
    return residue.read_table(path)


def plan_of(tmp_path, line=PLAN_LINE):
    log = tmp_path / "run.log"
    log.write_text(f"some ngspice output\n{line}\n")
    return residue.read_plan(log)


# --------------------------------------------------------------------------
# residue error
# --------------------------------------------------------------------------

def test_known_residue_error(tmp_path):
    vin = 0.3
    table = stage_table(tmp_path / "a.dat", [0, vin, vin], [0, ideal_residue(vin) + 0.0016, ideal_residue(vin)])
    converted = residue.conversions(table, plan_of(tmp_path), RATIOS)
    assert ideal_residue(vin) == pytest.approx(0.4)
    assert converted[0]["error_pct"] == pytest.approx(0.1, abs=1e-6)
    assert converted[1]["error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_residue_sign_is_checked(tmp_path):
    vin = 0.3
    table = stage_table(tmp_path / "a.dat", [0, vin, vin], [0, -ideal_residue(vin), -ideal_residue(vin)])
    assert residue.worst_error_pct(residue.conversions(table, plan_of(tmp_path), RATIOS)) == pytest.approx(50.0)


@pytest.mark.parametrize("errors", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_error_in_both_orders(tmp_path, errors):
    vin = -0.2
    residues = [0] + [ideal_residue(vin) + error * 0.016 for error in errors]
    table = stage_table(tmp_path / "a.dat", [0, vin, vin], residues)
    assert residue.worst_error_pct(residue.conversions(table, plan_of(tmp_path), RATIOS)) == pytest.approx(0.12)


def test_drawn_ratios_of_the_mdac():
    gain, weights = residue.drawn_ratios()
    assert gain == pytest.approx(4.0)
    assert weights == pytest.approx(np.full(6, 0.5))


def test_drawn_ratios_follow_a_larger_half(tmp_path):
    text = residue.MDAC.read_text().replace("XCD1P sump bd1p sky130_fd_pr__cap_mim_m3_1 W=7.9 L=7.9",
                                            "XCD1P sump bd1p sky130_fd_pr__cap_mim_m3_1 W=15.8 L=7.9")
    assert text != residue.MDAC.read_text()
    changed = tmp_path / "mdac_array.spice"
    changed.write_text(text)
    gain, weights = residue.drawn_ratios(changed)
    assert gain == pytest.approx((4.5 + 4.0) / 2)
    assert weights[0] == pytest.approx((1.0 + 0.5) / 2)


def test_drawn_ratios_missing_capacitor(tmp_path):
    changed = tmp_path / "mdac_array.spice"
    changed.write_text("\n".join(line for line in residue.MDAC.read_text().splitlines() if not line.startswith("XCD6N")))
    with pytest.raises(residue.MeasurementError):
        residue.drawn_ratios(changed)


# --------------------------------------------------------------------------
# decisions
# --------------------------------------------------------------------------

def test_decision_errors_outside_band_only(tmp_path):
    wrong_far = bits_for(0.2)
    wrong_far[4] = 1                      # 0.3 V threshold, 100 mV away
    wrong_near = bits_for(0.13)
    wrong_near[3] = 0                     # 0.1 V threshold, 30 mV away
    table = stage_table(tmp_path / "a.dat", [0, 0.2, 0.13], [0, 0, 0], bits=[bits_for(0), wrong_far, wrong_near])
    converted = residue.conversions(table, plan_of(tmp_path), RATIOS)
    assert residue.decision_errors(converted) == 1


# --------------------------------------------------------------------------
# aperture, settling, common mode, power
# --------------------------------------------------------------------------

def test_aperture_delay_is_found(tmp_path):
    frequency, delay = 937.5e3, 0.7e-9

    def sine(time):
        return 0.7 * np.sin(2 * np.pi * frequency * time)

    count = 12
    samples = [k * PERIOD + 50.1e-9 + delay for k in range(count)]
    inputs = [float(sine(np.array(t))) for t in samples]
    plan = plan_of(tmp_path, f"plan period=100e-9 first=1 last={count - 1} sample=50.1e-9 end=97.5e-9 rise=52.6e-9")
    table = stage_table(tmp_path / "a.dat", inputs, [ideal_residue(v) for v in inputs],
                        vin_of_time=sine)
    found, converted = residue.fit_aperture(table, plan, RATIOS)
    assert found == pytest.approx(delay, abs=0.02e-9)
    assert residue.worst_error_pct(converted) < 0.01


def settling_table(path, tau, final):
    time = np.arange(0, 3 * PERIOD, 0.02e-9)
    start = PERIOD + 52.6e-9
    vres = np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))
    vin = np.full_like(time, 0.25)
    columns = {"vin": vin, "vres": vres, "vcmo": np.full_like(time, 0.9), "vref": np.full_like(time, 0.8),
               "vsupply": np.full_like(time, 1.8)}
    for j, bit in enumerate(bits_for(0.25)):
        columns[f"d{j + 1}"] = np.full_like(time, bit * 1.8)
    write_table(path, time, columns)
    return residue.read_table(path)


def test_settle_time_of_an_exponential(tmp_path):
    tau = 4e-9
    final = ideal_residue(0.25)
    table = settling_table(tmp_path / "a.dat", tau, final)
    plan = plan_of(tmp_path, "plan period=100e-9 first=1 last=1 sample=50.1e-9 end=97.5e-9 rise=52.6e-9")
    item = residue.conversions(table, plan, RATIOS)[0]
    expected = tau * math.log(abs(final) / (0.0015 * 1.6))
    assert residue.settle_time(table, plan, item) == pytest.approx(expected, rel=0.01)


def test_settle_time_never_settles(tmp_path):
    table = settling_table(tmp_path / "a.dat", 40e-9, ideal_residue(0.25))
    plan = plan_of(tmp_path, "plan period=100e-9 first=1 last=1 sample=50.1e-9 end=97.5e-9 rise=52.6e-9")
    item = residue.conversions(table, plan, RATIOS)[0]
    assert residue.settle_time(table, plan, item) == math.inf


@pytest.mark.parametrize("order", [(0.95, 0.88), (0.88, 0.95)])
def test_cm_excursion_in_both_orders(tmp_path, order):
    time = np.arange(0, 3 * PERIOD, 0.1e-9)
    vcmo = np.full_like(time, 0.9)
    vcmo[np.abs(time - (PERIOD + 60e-9)) < 1e-9] = order[0]
    vcmo[np.abs(time - (2 * PERIOD + 60e-9)) < 1e-9] = order[1]
    columns = {name: np.zeros_like(time) for name in residue.COLUMNS[1:]}
    columns["vcmo"] = vcmo
    write_table(tmp_path / "a.dat", time, columns)
    table = residue.read_table(tmp_path / "a.dat")
    assert residue.cm_excursion_mv(table, plan_of(tmp_path), 0.9) == pytest.approx(50.0, abs=0.1)


def test_average_power(tmp_path):
    time = np.arange(0, 3 * PERIOD + 0.05e-9, 0.1e-9)
    columns = {name: np.zeros_like(time) for name in residue.COLUMNS[1:]}
    columns["vsupply_s"] = np.full_like(time, 1.8)
    columns["ivdd"] = np.where((time % PERIOD) < PERIOD / 2, -2e-3, -1e-3)
    write_table(tmp_path / "a.dat", time, columns)
    table = residue.read_table(tmp_path / "a.dat")
    power = residue.average_power_mw(table, plan_of(tmp_path), [("vsupply_s", "ivdd")])
    assert power == pytest.approx(1.8 * 1.5, rel=0.01)


# --------------------------------------------------------------------------
# broken inputs
# --------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(residue.MeasurementError):
        residue.read_table(tmp_path / "none.dat")


def test_garbled_table(tmp_path):
    stage_table(tmp_path / "a.dat", [0, 0.3, 0.3], [0, 0.4, 0.4])
    text = (tmp_path / "a.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "a.dat").write_text("\n".join(text))
    with pytest.raises(residue.MeasurementError):
        residue.read_table(tmp_path / "a.dat")


def test_missing_column(tmp_path):
    time = np.arange(0, 1e-9, 0.1e-9)
    write_table(tmp_path / "a.dat", time, {"vin": time})
    with pytest.raises(residue.MeasurementError):
        residue.read_table(tmp_path / "a.dat")


def test_missing_plan(tmp_path):
    (tmp_path / "run.log").write_text("no plan here\n")
    with pytest.raises(residue.MeasurementError):
        residue.read_plan(tmp_path / "run.log")


def test_run_cut_short(tmp_path):
    table = stage_table(tmp_path / "a.dat", [0, 0.3], [0, 0.4])
    plan = plan_of(tmp_path, "plan period=100e-9 first=1 last=4 sample=50.1e-9 end=97.5e-9 rise=52.6e-9")
    with pytest.raises(residue.MeasurementError):
        residue.conversions(table, plan, RATIOS)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["residue.py", "step"]) == 1
    assert "residue_error_pct" not in capsys.readouterr().out


# --------------------------------------------------------------------------
# full-scale pair under mismatch
# --------------------------------------------------------------------------

FULL_SCALE_IN = 0.75


def pair_table(tmp_path, low_shift, high_shift, high_first=False):
    """-FS and +FS conversions, each residue moved from its ideal by a shift."""
    inputs = [-FULL_SCALE_IN, FULL_SCALE_IN]
    residues = [ideal_residue(vin) + shift for vin, shift in zip(inputs, (low_shift, high_shift))]
    if high_first:
        inputs, residues = inputs[::-1], residues[::-1]
    return stage_table(tmp_path / "stage.dat", [0] + inputs, [0] + residues)


def test_pair_ideals():
    assert ideal_residue(-FULL_SCALE_IN) == pytest.approx(-0.6)
    assert ideal_residue(FULL_SCALE_IN) == pytest.approx(0.6)


@pytest.mark.parametrize("high_first", [False, True])
@pytest.mark.parametrize("shifts", [(-0.010, -0.004), (-0.004, -0.010)])
def test_pair_known_answer(tmp_path, shifts, high_first):
    table = pair_table(tmp_path, *shifts, high_first=high_first)
    error_pct, offset = residue.full_scale_pair(residue.conversions(table, plan_of(tmp_path), RATIOS))
    assert error_pct == pytest.approx(0.375, abs=1e-4)
    assert offset == pytest.approx(-0.007, abs=1e-7)


def test_pair_residues_swapped(tmp_path):
    inputs = [-FULL_SCALE_IN, FULL_SCALE_IN]
    residues = [ideal_residue(FULL_SCALE_IN) - 0.004, ideal_residue(-FULL_SCALE_IN) - 0.010]
    table = stage_table(tmp_path / "stage.dat", [0] + inputs, [0] + residues)
    error_pct, offset = residue.full_scale_pair(residue.conversions(table, plan_of(tmp_path), RATIOS))
    assert error_pct == pytest.approx(100 * 2.406 / 1.6, abs=1e-4)
    assert offset == pytest.approx(-0.007, abs=1e-7)


def test_pair_of_one_sign_fails(tmp_path):
    table = stage_table(tmp_path / "stage.dat", [0, FULL_SCALE_IN, FULL_SCALE_IN],
                        [0, ideal_residue(FULL_SCALE_IN), ideal_residue(FULL_SCALE_IN)])
    with pytest.raises(residue.MeasurementError):
        residue.full_scale_pair(residue.conversions(table, plan_of(tmp_path), RATIOS))


def test_pair_needs_two_conversions(tmp_path):
    table = pair_table(tmp_path, 0.0, 0.0)
    plan = plan_of(tmp_path, "plan period=100e-9 first=1 last=1 sample=50.1e-9 end=97.5e-9 rise=52.6e-9")
    with pytest.raises(residue.MeasurementError):
        residue.full_scale_pair(residue.conversions(table, plan, RATIOS))


def test_mismatch_mode_prints_its_figures(tmp_path, monkeypatch, capsys):
    pair_table(tmp_path, -0.010, -0.004)
    plan_of(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["residue.py", "mismatch"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_free_error_pct"]) == pytest.approx(0.375, abs=1e-3)
    assert float(printed["residue_offset_mv"]) == pytest.approx(-7.0, abs=1e-3)
    assert float(printed["residue_offset_abs_mv"]) == pytest.approx(7.0, abs=1e-3)


def test_mismatch_mode_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys):
    pair_table(tmp_path, -0.010, -0.004)
    plan_of(tmp_path)
    lines = (tmp_path / "stage.dat").read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    (tmp_path / "stage.dat").write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["residue.py", "mismatch"]) == 1
    assert "offset" not in capsys.readouterr().out


def test_mismatch_mode_fails_without_a_table(tmp_path, monkeypatch, capsys):
    plan_of(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main(["residue.py", "mismatch"]) == 1
    assert "offset" not in capsys.readouterr().out
