# ==========================================================================
# test_model_bench.py   known answers of the model bench measurements
# ==========================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import residue  # noqa: E402
import tavboost_model as model  # noqa: E402


def write_step(path, slope, limit=1.7, start=2.5e-9, columns="time vo"):
    time = np.arange(0, 10e-9, 0.02e-9)
    output = np.clip(slope * (time - start), -limit, limit)
    output[time < start] = 0
    np.savetxt(path, np.column_stack([time, output]), header=columns, comments="")
    return path


@pytest.mark.parametrize("slope", [300e6, -300e6, 150e6])
def test_step_slew_of_a_ramp(tmp_path, slope):
    assert bench.step_slew(write_step(tmp_path / "s.dat", slope)) == pytest.approx(abs(slope), rel=0.01)


def test_step_slew_judges_only_the_window(tmp_path):
    time = np.arange(0, 10e-9, 0.02e-9)
    # steep inside 0.5 V of balance, steeper still beyond it
    output = np.interp(time, [0, 2e-9, 4e-9, 4.5e-9, 10e-9], [0, 0, 0.6, 1.6, 1.6])
    np.savetxt(tmp_path / "s.dat", np.column_stack([time, output]), header="time vo", comments="")
    assert bench.step_slew(tmp_path / "s.dat") == pytest.approx(300e6, rel=0.02)


@pytest.mark.parametrize("slopes", [(300e6, -200e6), (-200e6, 300e6)])
def test_step_slew_lesser_of_both_directions(tmp_path, slopes):
    found = [bench.step_slew(write_step(tmp_path / f"s{index}.dat", slope)) for index, slope in enumerate(slopes)]
    assert min(found) == pytest.approx(200e6, rel=0.01)


def test_step_slew_missing_garbled_or_flat(tmp_path):
    with pytest.raises(residue.MeasurementError):
        bench.step_slew(tmp_path / "absent.dat")
    with pytest.raises(residue.MeasurementError):
        bench.step_slew(write_step(tmp_path / "c.dat", 300e6, columns="time v(out)"))
    (tmp_path / "g.dat").write_text("time vo\n0 0\n1e-9 x\n")
    with pytest.raises(residue.MeasurementError):
        bench.step_slew(tmp_path / "g.dat")
    with pytest.raises(residue.MeasurementError):
        bench.step_slew(write_step(tmp_path / "f.dat", 300e6, limit=0.3))


def write_clock(path, edge):
    time = np.arange(0, 300e-9, 0.01e-9)
    phi2 = np.where((time % 100e-9 > edge) & (time % 100e-9 < 97e-9), 1.8, 0.0)
    np.savetxt(path / "clock.dat", np.column_stack([time, phi2]), header="time v(phi2_i)", comments="")
    (path / "run.log").write_text("plan period=100e-9 first=1 last=2 sample=50.1e-9 end=97.5e-9 rise=52.6e-9\n")


def test_start_delay_of_a_known_edge(tmp_path):
    write_clock(tmp_path, 53.0e-9)
    assert bench.start_delay(tmp_path, 200e-9, 0.9) == pytest.approx(0.4e-9, abs=0.02e-9)


def test_start_delay_without_an_edge(tmp_path):
    write_clock(tmp_path, 99.0e-9)
    with pytest.raises(residue.MeasurementError):
        bench.start_delay(tmp_path, 200e-9, 0.9)


def test_start_delay_without_a_plan(tmp_path):
    write_clock(tmp_path, 53.0e-9)
    (tmp_path / "run.log").write_text("no plan here\n")
    with pytest.raises(residue.MeasurementError):
        bench.start_delay(tmp_path, 200e-9, 0.9)


# --------------------------------------------------------------------------
# parameters
# --------------------------------------------------------------------------

def test_rms_about_zero():
    assert bench.rms([3e-3, -4e-3]) == pytest.approx(math.sqrt(12.5e-6))
    assert bench.rms([-5e-3, 5e-3, -5e-3, 5e-3]) == pytest.approx(5e-3)


def test_rms_of_one_sample_fails():
    with pytest.raises(residue.MeasurementError):
        bench.rms([1e-3])


def test_mim_mismatch_from_the_kit_file(tmp_path):
    (tmp_path / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n")
    header = f"* tt\n.include {tmp_path}/parameters_fet_tt.spice\n.include {tmp_path}/models_global.spice\n"
    assert bench.mim_mismatch(header) == pytest.approx(4.7e-3)


def test_mim_mismatch_missing_fails(tmp_path):
    (tmp_path / "models_global.spice").write_text(".param\n+ sw_mm_nfet = 1\n")
    with pytest.raises(residue.MeasurementError):
        bench.mim_mismatch(f".include {tmp_path}/models_global.spice\n")
    with pytest.raises(residue.MeasurementError):
        bench.mim_mismatch(".include /elsewhere/models_fet.spice\n")


def test_half_capacitance_in_farads():
    assert bench.half_capacitance("half_ff = 1.296050e+02\n") == pytest.approx(129.605e-15)
    with pytest.raises(residue.MeasurementError):
        bench.half_capacitance("half_ff = 1.296050e-13\n")


FAST = model.BoostState(gain=1e7, crossover_hz=10e6, phase_margin_deg=89.99, slew_v_per_s=1e13)


def known_stage():
    return model.Stage(slew=FAST, settle=FAST, boost_width_s=0.0, beta=0.22, amplify_s=200e-9, start_delay_s=1e-9,
                       vref=0.8, sampling_c=1e-12, temperature_c=27, gain_ratios=(4.0, (0.5,) * 6), step_s=5e-12)


def test_trajectory_agreement_of_a_known_settling_time():
    # a single pole at 10 MHz reaches 0.15% FS of 0.8 V in 95.0 ns after the 1 ns delay
    stage = known_stage()
    expected = 1e-9 + math.log(0.8 / 0.0024) / (2 * math.pi * 10e6)
    items = [{"index": 8, "ideal": -0.8}, {"index": 9, "ideal": 0.8}]
    assert bench.trajectory_agreement_pct(stage, items, [expected, expected]) == pytest.approx(0, abs=0.3)
    assert bench.trajectory_agreement_pct(stage, items, [expected, expected * 1.25]) == pytest.approx(20, abs=0.3)
    assert bench.trajectory_agreement_pct(stage, items, [expected * 1.25, expected]) == pytest.approx(20, abs=0.3)
    assert bench.trajectory_agreement_pct(stage, items, [expected / 2, expected]) == pytest.approx(100, abs=0.5)


def test_trajectory_agreement_without_settling_fails():
    items = [{"index": 8, "ideal": -0.8}]
    with pytest.raises(residue.MeasurementError):
        bench.trajectory_agreement_pct(known_stage(), items, [math.inf])


def test_sndr_corners_of_the_locked_row():
    assert bench.sndr_corners() == ["ss_hot"]


@pytest.mark.parametrize("text", ['[[spec]]\nname = "sndr"\nfigure = "model.sndr_db"\nmin = 57\n', ""])
def test_sndr_corners_without_a_row_or_its_corners_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(residue.MeasurementError):
        bench.sndr_corners(limits)
