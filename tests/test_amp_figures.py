# ==========================================================================
# test_amp_figures.py   known answers of the amplifier worst cases
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import amp_figures  # noqa: E402


# --------------------------------------------------------------------------
# figures by name
# --------------------------------------------------------------------------

def test_figures_are_read_by_name():
    output = "noise\npm_slew_deg = 77.5\n  dc_gain_db   =  8.99e+01 \nother = x\n"
    assert amp_figures.figures(output, ["pm_slew_deg", "dc_gain_db"]) == {"pm_slew_deg": 77.5, "dc_gain_db": 89.9}


def test_missing_figure_fails():
    with pytest.raises(amp_figures.FigureError):
        amp_figures.figures("pm_slew_deg = 77.5\n", ["pm_slew_deg", "pm_settle_deg"])


# --------------------------------------------------------------------------
# loop
# --------------------------------------------------------------------------

def loop_output(slew_mid, slew_top, settle_mid, settle_top):
    return (f"pm_slew_mid_deg = {slew_mid}\npm_slew_top_deg = {slew_top}\n"
            f"pm_settle_mid_deg = {settle_mid}\npm_settle_top_deg = {settle_top}\n"
            "ugf_slew_mhz = 71.2\nugf_settle_mhz = 60.5\n")


@pytest.mark.parametrize("slew, settle", [((80.0, 40.0), (82.0, 41.0)), ((40.0, 80.0), (41.0, 82.0))])
def test_loop_takes_the_worse_code_in_both_orders(slew, settle):
    found = amp_figures.loop_figures(loop_output(*slew, *settle))
    assert found["pm_slew_deg"] == 40.0
    assert found["pm_settle_deg"] == 41.0
    assert found["ugf_slew_mhz"] == 71.2
    assert found["ugf_settle_mhz"] == 60.5


def test_loop_keeps_the_states_apart():
    found = amp_figures.loop_figures(loop_output(70.0, 75.0, 50.0, 55.0))
    assert (found["pm_slew_deg"], found["pm_settle_deg"]) == (70.0, 50.0)


def test_loop_without_the_top_code_fails():
    output = "pm_slew_mid_deg = 80\npm_settle_mid_deg = 82\nugf_slew_mhz = 71\nugf_settle_mhz = 60\n"
    with pytest.raises(amp_figures.FigureError):
        amp_figures.loop_figures(output)


# --------------------------------------------------------------------------
# openloop
# --------------------------------------------------------------------------

def openloop_output(gains):
    lines = []
    for state in amp_figures.STATES:
        for level in amp_figures.LEVELS:
            lines.append(f"gain_{state}_{level}_db = {gains[state][level]}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(90.0, 85.0, 88.0), (85.0, 90.0, 88.0), (88.0, 90.0, 85.0)])
def test_openloop_takes_the_least_level_in_every_order(order):
    gains = {state: dict(zip(amp_figures.LEVELS, order)) for state in amp_figures.STATES}
    gains["slew"] = {level: value - 3.0 for level, value in gains["slew"].items()}
    found = amp_figures.openloop_figures(openloop_output(gains))
    assert found["dc_gain_settle_db"] == 85.0
    assert found["dc_gain_nominal_db"] == 85.0
    assert found["dc_gain_slew_db"] == 82.0
    assert found["dc_gain_db"] == 82.0


def test_openloop_least_state_in_both_orders():
    for low_state in ("settle", "slew"):
        gains = {state: {level: 90.0 for level in amp_figures.LEVELS} for state in amp_figures.STATES}
        gains[low_state]["neg"] = 75.5
        assert amp_figures.openloop_figures(openloop_output(gains))["dc_gain_db"] == 75.5


def test_openloop_missing_gain_fails():
    gains = {state: {level: 90.0 for level in amp_figures.LEVELS} for state in amp_figures.STATES}
    output = openloop_output(gains).replace("gain_slew_neg_db = 90.0\n", "")
    with pytest.raises(amp_figures.FigureError):
        amp_figures.openloop_figures(output)


# --------------------------------------------------------------------------
# headroom
# --------------------------------------------------------------------------

def linear_points(start_db, slope_db_per_v):
    swings = [0.3 + 0.05 * k for k in range(13)]
    return [(swing, start_db - slope_db_per_v * (swing - 0.3)) for swing in swings]


def test_swing_limit_of_a_linear_fall():
    # 94 dB at 0.3 V falling 40 dB/V reaches 74 dB at 0.8 V
    assert amp_figures.swing_limit(linear_points(94.0, 40.0)) == pytest.approx(0.8)
    assert amp_figures.swing_limit(linear_points(94.0, 80.0)) == pytest.approx(0.55)


def test_swing_limit_ignores_the_point_order():
    points = linear_points(94.0, 40.0)
    assert amp_figures.swing_limit(points[::-1]) == pytest.approx(0.8)


def test_swing_limit_takes_the_first_fall():
    points = [(0.3, 90.0), (0.35, 70.0), (0.4, 90.0), (0.45, 60.0)]
    assert amp_figures.swing_limit(points) == pytest.approx(0.3 + 0.05 * 16 / 20)


def test_swing_limit_never_falling_fails():
    with pytest.raises(amp_figures.FigureError):
        amp_figures.swing_limit(linear_points(94.0, 1.0))


def test_swing_limit_below_the_floor_at_once_fails():
    with pytest.raises(amp_figures.FigureError):
        amp_figures.swing_limit(linear_points(70.0, 10.0))


def headroom_output(settle_slope, slew_slope):
    lines = ["noise before"]
    for state, slope in (("settle", settle_slope), ("slew", slew_slope)):
        lines += [f"headroom {state} {swing:.3f} {gain:.4f}" for swing, gain in linear_points(94.0, slope)]
    return "\n".join(lines) + "\n"


def test_headroom_figures_in_millivolts_per_state():
    found = amp_figures.headroom_figures(headroom_output(40.0, 80.0))
    assert found["swing_limit_settle_mv"] == pytest.approx(800.0, abs=0.1)
    assert found["swing_limit_slew_mv"] == pytest.approx(550.0, abs=0.1)


def test_headroom_garbled_line_fails():
    output = headroom_output(40.0, 80.0).replace("headroom slew 0.300", "headroom slew 0.3x0", 1)
    with pytest.raises(amp_figures.FigureError):
        amp_figures.headroom_figures(output)


def test_headroom_without_a_state_fails():
    output = "\n".join(line for line in headroom_output(40.0, 80.0).splitlines() if " slew " not in line)
    with pytest.raises(amp_figures.FigureError):
        amp_figures.headroom_figures(output)


# --------------------------------------------------------------------------
# post script
# --------------------------------------------------------------------------

def test_main_prints_the_worst_margins(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(loop_output(80.0, 79.0, 82.0, 83.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amp_figures.main(["amp_figures.py", "loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_slew_deg"]) == 79.0
    assert float(printed["pm_settle_deg"]) == 82.0


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amp_figures.main(["amp_figures.py", "openloop"]) == 1
    assert "dc_gain_db" not in capsys.readouterr().out


def test_main_unknown_bench(capsys):
    assert amp_figures.main(["amp_figures.py", "noise"]) == 2
