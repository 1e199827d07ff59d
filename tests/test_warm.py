# ==========================================================================
# test_warm.py          known answers of the cold-then-hot measurement
# ==========================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import warm  # noqa: E402

PERIOD = 100e-9
PHASE = 45e-9
STEP = 100e-12
EDGE = 0.2e-9
VDD = 1.8
FRACTION = 0.25
TARGET = FRACTION * PHASE


def ramp(time, moment):
    return np.clip((time - moment) / EDGE + 0.5, 0, 1)


def square(time, starts, widths):
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave = np.maximum(wave, VDD * (ramp(time, start) - ramp(time, start + width)))
    return wave


def stepped(time, starts, levels):
    """Levels (shares of VDD) that change 1 ns into each period."""
    wave = np.full_like(time, VDD * levels[0])
    for start, change in zip(starts[1:], np.diff(levels)):
        wave += VDD * change * ramp(time, start + 1e-9)
    return wave


def write(path, ratios, trims, hot=True, done_period=8, code=None, line_level=None, probes=None):
    """A record of len(ratios) periods; period n holds a boost pulse of
    ratios[n] times the target and the trim code trims[n]. The hot record
    has rst_n and cal_done high throughout, carries code, and probes one
    code above the trim in every fourth period unless probes is given; the
    cold one releases rst_n at 120 ns and raises cal_done in period done_period."""
    periods = len(ratios)
    time = np.arange(0, periods * PERIOD, STEP)
    starts = [n * PERIOD for n in range(periods)]
    phi1 = square(time, starts, [50e-9] * periods)
    phi2 = square(time, [s + 52.5e-9 for s in starts], [PHASE] * periods)
    boost = square(time, [s + 53e-9 for s in starts], [r * TARGET for r in ratios])
    if hot:
        rst_n = np.full_like(time, VDD)
        cal_done = np.full_like(time, VDD)
    else:
        rst_n = VDD * ramp(time, 120e-9)
        cal_done = VDD * ramp(time, done_period * PERIOD + 1e-9)
    lines = [stepped(time, starts, [(trim >> (4 - bit)) & 1 for trim in trims]) for bit in range(5)]
    if line_level is not None:
        lines[2] = np.full_like(time, VDD * line_level)
    columns = [time, phi1, phi2, rst_n, boost, cal_done, np.zeros_like(time), np.full_like(time, FRACTION), *lines]
    names = warm.COLD_COLUMNS
    if hot:
        if probes is None:
            probes = [trim + 1 if n % 4 == 3 else trim for n, trim in enumerate(trims)]
        columns += [stepped(time, starts, [(probe >> (4 - bit)) & 1 for probe in probes]) for bit in range(5)]
        columns.append(np.full_like(time, trims[0] if code is None else code))
        names = warm.HOT_COLUMNS
    text = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(text) + "\n")
    return path


def hot(path, ratios, trims, settled=4, **options):
    return warm.measure_hot(warm.calib.read(write(path, ratios, trims, **options), warm.HOT_COLUMNS), 15, settled)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches/warm.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# --------------------------------------------------------------------------
# hot run
# --------------------------------------------------------------------------

def test_known_tracking_figures(tmp_path):
    # 18% short at code 11, one code every 4 clocks, 3% a code
    trims = [11] * 4 + [12] * 4 + [13] * 4 + [14] * 4 + [15] * 8
    ratios = [0.82] * 4 + [0.85] * 4 + [0.88] * 4 + [0.91] * 4 + [0.99] * 8
    figures = hot(tmp_path / "a.txt", ratios, trims)
    assert figures["start_code"] == 11
    assert figures["start_error_pct"] == pytest.approx(-18.0, abs=0.05)
    assert figures["within_clocks"] == 4
    assert figures["final_code"] == 15
    assert figures["final_code_clocks"] == 16
    assert figures["final_error_pct"] == pytest.approx(1.0, abs=0.05)


def test_long_start_keeps_its_sign(tmp_path):
    figures = hot(tmp_path / "a.txt", [1.2] * 4 + [1.02] * 6, [20] * 4 + [19] * 6)
    assert figures["start_error_pct"] == pytest.approx(20.0, abs=0.05)
    assert figures["within_clocks"] == 4


def test_bit_order_of_the_code(tmp_path):
    # 22 is 10110, read backwards it would be 13
    figures = hot(tmp_path / "a.txt", [1.0] * 6, [22] * 6)
    assert figures["start_code"] == 22
    assert figures["final_code"] == 22
    assert figures["within_clocks"] == 0
    assert figures["final_code_clocks"] == 0


@pytest.mark.parametrize("first, second", [(0.81, 0.83), (0.83, 0.81)])
def test_worst_start_in_both_orders(tmp_path, first, second):
    figures = hot(tmp_path / "a.txt", [first, second, 0.95, 0.95, 0.95, 0.95], [11, 11, 12, 12, 12, 12])
    assert figures["start_error_pct"] == pytest.approx(-19.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.98, 1.04), (1.04, 0.98)])
def test_worst_final_in_both_orders(tmp_path, first, second):
    figures = hot(tmp_path / "a.txt", [0.8, 0.8, first, second, 1.0, 1.0], [11, 11, 12, 12, 12, 12])
    assert figures["final_error_pct"] == pytest.approx(4.0, abs=0.05)


def test_excursion_after_first_entry_moves_within(tmp_path):
    ratios = [0.8, 0.9, 0.8, 0.9, 0.9, 0.9, 0.9, 0.9]
    figures = hot(tmp_path / "a.txt", ratios, [11] + [12] * 7)
    assert figures["within_clocks"] == 3


def test_never_within_tolerance_fails(tmp_path):
    path = write(tmp_path / "a.txt", [0.8] * 8, [11] * 8)
    result = run("hot", path, "--settled", 4)
    assert result.returncode != 0
    assert "within_clocks = nan" in result.stdout


def test_code_changed_near_end_fails(tmp_path):
    with pytest.raises(ValueError, match="tracking has not finished"):
        hot(tmp_path / "a.txt", [0.9] * 6, [11] * 4 + [12] * 2)


def test_start_not_at_carried_code_fails(tmp_path):
    with pytest.raises(ValueError, match="cold run ended on 10"):
        hot(tmp_path / "a.txt", [0.9] * 6, [11] * 6, code=10)


def test_cal_done_low_fails(tmp_path):
    path = write(tmp_path / "a.txt", [0.9] * 6, [11] * 6)
    waves = warm.calib.read(path, warm.HOT_COLUMNS)
    waves["v(cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="cal_done is low"):
        warm.measure_hot(waves, 15, 4)


def test_tracking_without_probes_fails(tmp_path):
    with pytest.raises(ValueError, match="no tracking probe"):
        hot(tmp_path / "a.txt", [0.95] * 16, [11] * 16, probes=[11] * 16)


def test_probes_are_counted(tmp_path):
    figures = hot(tmp_path / "a.txt", [0.95] * 16, [11] * 16, probes=[11] * 13 + [12, 10, 11])
    assert figures["tracking_probes"] == 2


def test_trim_line_at_no_level_fails(tmp_path):
    with pytest.raises(ValueError, match="no logic level"):
        hot(tmp_path / "a.txt", [0.9] * 6, [11] * 6, line_level=0.5)


def test_missing_boost_pulse_fails(tmp_path):
    with pytest.raises(ValueError, match="0 boost pulses"):
        hot(tmp_path / "a.txt", [0.9, 0.9, 0.0, 0.9, 0.9, 0.9], [11] * 6)


def test_hot_command_prints_figures(tmp_path):
    path = write(tmp_path / "a.txt", [0.84, 0.84, 1.01, 1.01, 1.01, 1.01], [11, 11, 12, 12, 12, 12])
    result = run("hot", path, "--settled", 4)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.split("\n") if line)
    assert float(printed["start_error_pct"]) == pytest.approx(-16.0, abs=0.05)
    assert float(printed["within_clocks"]) == 2
    assert float(printed["final_code"]) == 12


# --------------------------------------------------------------------------
# cold run
# --------------------------------------------------------------------------

def cold_record(path, trims, ratios=None, done_period=8):
    ratios = ratios or [2.0] * done_period + [1.02] * (len(trims) - done_period)
    return write(path, ratios, trims, hot=False, done_period=done_period)


def test_cold_code_is_the_last_after_cal_done(tmp_path):
    trims = [16, 8, 12, 10, 11, 11, 11, 11] + [11] * 12 + [22] * 4
    waves = warm.calib.read(cold_record(tmp_path / "a.txt", trims), warm.COLD_COLUMNS)
    error, lock, code = warm.measure_cold(waves, 15, 4)
    assert code == 22
    assert error == pytest.approx(2.0, abs=0.05)
    # release at 120 ns, so period 8 belongs to clock 7
    assert lock == 7


def test_code_command_prints_the_code_alone(tmp_path):
    result = run("code", cold_record(tmp_path / "a.txt", [16] * 8 + [13] * 6))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "13\n"


def test_cold_without_cal_done_fails(tmp_path):
    path = cold_record(tmp_path / "a.txt", [16] * 10, done_period=12)
    with pytest.raises(ValueError, match="cal_done never rises"):
        warm.cold_code(warm.calib.read(path, warm.COLD_COLUMNS))


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert run("code", tmp_path / "none.txt").returncode != 0
    assert run("hot", tmp_path / "none.txt").returncode != 0


def test_cold_record_read_as_hot_fails(tmp_path):
    path = cold_record(tmp_path / "a.txt", [16] * 8 + [13] * 6)
    with pytest.raises(ValueError, match="columns"):
        warm.calib.read(path, warm.HOT_COLUMNS)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "a.txt", [0.9] * 4, [11] * 4)
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert run("hot", path, "--settled", 2).returncode != 0


def test_truncated_record_fails(tmp_path):
    path = write(tmp_path / "a.txt", [0.9] * 4, [11] * 4)
    path.write_text("\n".join(path.read_text().split("\n")[:2]) + "\n")
    with pytest.raises(ValueError):
        warm.measure_hot(warm.calib.read(path, warm.HOT_COLUMNS), 15, 2)


def test_nan_within_is_reported_as_nan(tmp_path):
    figures = warm.measure_hot(warm.calib.read(write(tmp_path / "a.txt", [0.8] * 6, [11] * 6), warm.HOT_COLUMNS), 15, 4)
    assert math.isnan(figures["within_clocks"])
