# ==========================================================================
# test_model_bench.py   known answers of the model bench measurements
# ==========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import residue  # noqa: E402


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


def test_start_delay_of_a_known_edge(tmp_path):
    write_clock(tmp_path, 53.0e-9)
    assert bench.start_delay(tmp_path, 200e-9, 0.9) == pytest.approx(0.4e-9, abs=0.02e-9)


def test_start_delay_without_an_edge(tmp_path):
    write_clock(tmp_path, 99.0e-9)
    with pytest.raises(residue.MeasurementError):
        bench.start_delay(tmp_path, 200e-9, 0.9)


def test_includes_are_inlined(tmp_path):
    (tmp_path / "child.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include child.spice\n.end\n")
    assert bench.inlined(tmp_path / "deck.sp") == "title\nr1 a b 1k\n.end"


def test_self_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include deck.sp\n")
    with pytest.raises(residue.MeasurementError):
        bench.inlined(tmp_path / "deck.sp")


def test_models_follow_the_title():
    assert bench.with_models("title\nbody\n", [".include a", ".include b"]) == "title\n.include a\n.include b\nbody\n"
