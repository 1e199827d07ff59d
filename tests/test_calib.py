# ==========================================================================
# test_calib.py         known answers of the calib measurement
# ==========================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import calib  # noqa: E402

PERIOD = 100e-9
PHASE = 45e-9
STEP = 100e-12
EDGE = 0.2e-9
VDD = 1.8


def square(time, starts, widths):
    """0/VDD pulses with linear edges, 50% crossings at start and start + width."""
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - start - width) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, VDD * (rise - fall))
    return wave


def write(path, widths, done_period=8, release=120e-9, fraction=0.125, invert_boost=False, flag=None):
    """A record of len(widths) periods; widths[n] is the boost width in period n,
    and flag[n] the level of the range flag from 1 ns into period n, as a share of VDD."""
    periods = len(widths)
    time = np.arange(0, periods * PERIOD, STEP)
    starts = [n * PERIOD for n in range(periods)]
    phi1 = square(time, starts, [50e-9] * periods)
    phi2 = square(time, [s + 52.5e-9 for s in starts], [PHASE] * periods)
    boost = square(time, [s + 53e-9 for s in starts], widths)
    if invert_boost:
        boost = VDD - boost
    rst_n = VDD * np.clip((time - release) / EDGE + 0.5, 0, 1)
    cal_done = VDD * np.clip((time - done_period * PERIOD - 1e-9) / EDGE + 0.5, 0, 1)
    levels = np.zeros(periods) if flag is None else np.asarray(flag, dtype=float)
    out_of_range = np.full_like(time, VDD * levels[0])
    for start, change in zip(starts[1:], np.diff(levels)):
        out_of_range += VDD * change * np.clip((time - start - 1e-9) / EDGE + 0.5, 0, 1)
    columns = [time, phi1, phi2, rst_n, boost, cal_done, out_of_range, np.full_like(time, fraction)]
    lines = [" ".join(calib.COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(ROOT / "benches/calib.py"), str(path), *options],
                          capture_output=True, text=True)


TARGET = 0.125 * PHASE


def test_known_width_error_and_lock(tmp_path):
    # calibrated from period 8 on at 4% long; the search before it is far off
    widths = [2 * TARGET] * 8 + [1.04 * TARGET] * 20
    error, lock = calib.measure(calib.read(write(tmp_path / "a.txt", widths)), 15, 16)
    assert error == pytest.approx(4.0, abs=0.05)
    # release at 120 ns, so the edge at 200 ns is clock 1 and period 8 belongs to clock 7
    assert lock == 7


def test_short_pulse_counts_as_error(tmp_path):
    widths = [TARGET] * 8 + [0.5 * TARGET] + [TARGET] * 19
    error, _ = calib.measure(calib.read(write(tmp_path / "a.txt", widths)), 15, 16)
    assert error == pytest.approx(50.0, abs=0.1)


def test_worst_error_in_both_orders(tmp_path):
    early_worst = [TARGET] * 8 + [1.09 * TARGET, 0.97 * TARGET] + [TARGET] * 18
    late_worst = [TARGET] * 8 + [0.97 * TARGET, 1.09 * TARGET] + [TARGET] * 18
    for widths in (early_worst, late_worst):
        error, _ = calib.measure(calib.read(write(tmp_path / "a.txt", widths)), 15, 16)
        assert error == pytest.approx(9.0, abs=0.05)


def test_lock_waits_for_the_last_excursion(tmp_path):
    widths = [TARGET] * 8 + [1.3 * TARGET] * 3 + [TARGET] * 17
    error, lock = calib.measure(calib.read(write(tmp_path / "a.txt", widths)), 15, 16)
    assert error == pytest.approx(30.0, abs=0.1)
    assert lock == 10


def test_lock_not_before_cal_done(tmp_path):
    widths = [TARGET] * 28
    _, lock = calib.measure(calib.read(write(tmp_path / "a.txt", widths, done_period=12)), 15, 16)
    assert lock == 11


def test_never_held(tmp_path):
    widths = [TARGET] * 8 + [1.5 * TARGET] * 20
    error, lock = calib.measure(calib.read(write(tmp_path / "a.txt", widths)), 15, 16)
    assert error == pytest.approx(50.0, abs=0.1)
    assert math.isnan(lock)


def test_inverted_boost_is_not_the_width(tmp_path):
    widths = [TARGET] * 28
    error, _ = calib.measure(calib.read(write(tmp_path / "a.txt", widths, invert_boost=True)), 15, 16)
    assert error > 100


def test_fraction_scales_the_target(tmp_path):
    widths = [0.25 * PHASE] * 28
    error, _ = calib.measure(calib.read(write(tmp_path / "a.txt", widths, fraction=0.25)), 15, 16)
    assert error == pytest.approx(0.0, abs=0.05)
    error, _ = calib.measure(calib.read(write(tmp_path / "b.txt", widths, fraction=0.125)), 15, 16)
    assert error == pytest.approx(100.0, abs=0.1)


def test_command_prints_figures(tmp_path):
    done = run(write(tmp_path / "a.txt", [TARGET] * 28), "--tolerance", "15")
    assert done.returncode == 0
    assert "width_error_pct = " in done.stdout and "lock_clocks = 7" in done.stdout


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt", "--tolerance", "15").returncode != 0


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28)
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    assert run(path, "--tolerance", "15").returncode != 0


def test_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28)
    path.write_text(path.read_text().replace("v(boost)", "v(other)", 1))
    assert run(path, "--tolerance", "15").returncode != 0


def test_no_cal_done_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28, done_period=40)
    assert run(path, "--tolerance", "15").returncode != 0


def test_short_record_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 12)
    assert run(path, "--tolerance", "15").returncode != 0


# -----------------------------------------------------------------------------
# Range flag
# -----------------------------------------------------------------------------

def flag_of(path, *options):
    done = run(path, "--flag", *options)
    assert done.returncode == 0, done.stderr
    values = [line.split(" = ")[1] for line in done.stdout.splitlines() if line.startswith("range_flag = ")]
    assert len(values) == 1
    return float(values[0])


def test_flag_high_after_cal_done(tmp_path):
    # high from the clock of cal_done on, 20 phi2 starts after it
    flag = [0] * 8 + [1] * 20
    assert flag_of(write(tmp_path / "a.txt", [TARGET] * 28, flag=flag)) == 1


def test_flag_low_in_range(tmp_path):
    assert flag_of(write(tmp_path / "a.txt", [TARGET] * 28)) == 0


def test_flag_share_of_clocks(tmp_path):
    # high on 5 of the 20 phi2 starts after cal_done
    flag = [0] * 23 + [1] * 5
    assert flag_of(write(tmp_path / "a.txt", [TARGET] * 28, flag=flag)) == pytest.approx(0.25)


def test_flag_before_cal_done_is_not_counted(tmp_path):
    # high while searching and low from cal_done on, the reverse of a flagged run
    flag = [1] * 8 + [0] * 20
    assert flag_of(write(tmp_path / "a.txt", [TARGET] * 28, flag=flag)) == 0


def test_flag_at_no_logic_level_counts_half(tmp_path):
    flag = [0] * 8 + [0.5] * 20
    assert flag_of(write(tmp_path / "a.txt", [TARGET] * 28, flag=flag)) == pytest.approx(0.5)


def test_flag_alone_prints_no_width(tmp_path):
    done = run(write(tmp_path / "a.txt", [2 * TARGET] * 28), "--flag")
    assert done.returncode == 0
    assert "width_error_pct" not in done.stdout and "range_flag = 0" in done.stdout


def test_width_and_flag_together(tmp_path):
    done = run(write(tmp_path / "a.txt", [TARGET] * 28, flag=[0] * 8 + [1] * 20), "--tolerance", "15", "--flag")
    assert done.returncode == 0
    assert "lock_clocks = 7" in done.stdout and "range_flag = 1" in done.stdout


def test_nothing_to_measure_fails(tmp_path):
    assert run(write(tmp_path / "a.txt", [TARGET] * 28)).returncode != 0


def test_flag_without_cal_done_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28, done_period=40, flag=[1] * 28)
    assert run(path, "--flag").returncode != 0


def test_flag_short_record_fails(tmp_path):
    # 12 phi2 starts after cal_done, 16 needed
    path = write(tmp_path / "a.txt", [TARGET] * 20, flag=[1] * 20)
    assert run(path, "--flag").returncode != 0


def test_flag_column_missing_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28, flag=[1] * 28)
    path.write_text(path.read_text().replace("v(cal_out_of_range)", "v(other)", 1))
    assert run(path, "--flag").returncode != 0


def test_flag_garbled_fails(tmp_path):
    path = write(tmp_path / "a.txt", [TARGET] * 28, flag=[1] * 28)
    lines = path.read_text().split("\n")
    lines[2000] = " ".join(lines[2000].split()[:-2])
    path.write_text("\n".join(lines))
    assert run(path, "--flag").returncode != 0


def test_flag_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt", "--flag").returncode != 0
