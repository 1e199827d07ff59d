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


@pytest.mark.parametrize("slope", [40e6, -40e6, 80e6])
def test_largest_slope_of_a_ramp(slope):
    time = np.arange(0, 60e-9, 0.1e-9)
    vres = np.clip(slope * (time - 10e-9), -0.8, 0.8)
    vres[time < 10e-9] = 0
    found = bench.largest_slope({"time": time, "vres": vres}, 5e-9, 30e-9)
    assert found == pytest.approx(abs(slope), rel=0.01)


def test_largest_slope_picks_the_steeper_part_in_both_orders():
    time = np.arange(0, 60e-9, 0.05e-9)
    first = np.interp(time, [0, 10e-9, 20e-9, 30e-9], [0, 0.2, 0.6, 0.6])
    second = np.interp(time, [0, 10e-9, 20e-9, 30e-9], [0, 0.4, 0.6, 0.6])
    assert bench.largest_slope({"time": time, "vres": first}, 0, 40e-9) == pytest.approx(40e6, rel=0.01)
    assert bench.largest_slope({"time": time, "vres": second}, 0, 40e-9) == pytest.approx(40e6, rel=0.01)


def test_largest_slope_window_too_short():
    time = np.arange(0, 10e-9, 0.1e-9)
    with pytest.raises(residue.MeasurementError):
        bench.largest_slope({"time": time, "vres": time}, 1e-9, 1.2e-9)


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


def test_states_of_a_known_log(tmp_path):
    (tmp_path / "run.log").write_text("plan period=100e-9 first=3 last=4\nstates slew=1 settle=2\n")
    assert bench.read_states(tmp_path / "run.log") == {"slew": 1, "settle": 2}


def test_states_keep_their_order(tmp_path):
    (tmp_path / "run.log").write_text("states settle=1 slew=2\n")
    assert bench.read_states(tmp_path / "run.log") == {"slew": 2, "settle": 1}


@pytest.mark.parametrize("text", ["no states here\n", "states slew=1\n", "states slew=a settle=2\n",
                                  "states slew=1 settle=2\nstates slew=1 settle=2\n", "states slew settle=2\n"])
def test_states_missing_or_garbled(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(residue.MeasurementError):
        bench.read_states(tmp_path / "run.log")
