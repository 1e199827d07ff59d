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


def test_feedback_factor_read():
    assert amp_figures.feedback_figures("feedback_factor = 2.228265e-01\n") == {"feedback_factor": 0.2228265}


@pytest.mark.parametrize("output", ["", "feedback_factor = 4.7\n", "feedback_factor = -0.22\n", "feedback_factor = x\n"])
def test_feedback_factor_missing_or_impossible_fails(output):
    with pytest.raises(amp_figures.FigureError):
        amp_figures.feedback_figures(output)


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
# noise
# --------------------------------------------------------------------------

def noise_output(slew, settle, first=2.0, last=4.0):
    return ("contributor lines and other noise\n"
            f"noise_out_slew_uv = {slew}\nnoise_out_settle_uv = {settle}\n"
            f"noise_first_decade_pct = {first}\nnoise_last_decade_pct = {last}\n")


@pytest.fixture
def drawn_gain(monkeypatch):
    monkeypatch.setattr(amp_figures.residue, "drawn_ratios", lambda: (4.0, None))


@pytest.mark.parametrize("slew, settle", [(800.0, 1000.0), (1000.0, 800.0)])
def test_noise_keeps_the_states_apart_in_both_orders(drawn_gain, slew, settle):
    found = amp_figures.noise_figures(noise_output(slew, settle))
    assert found["noise_out_slew_uv"] == slew
    assert found["noise_out_settle_uv"] == settle
    assert found["noise_in_slew_uv"] == pytest.approx(slew / 4)
    assert found["noise_in_settle_uv"] == pytest.approx(settle / 4)


def test_noise_divides_by_the_drawn_gain(monkeypatch):
    monkeypatch.setattr(amp_figures.residue, "drawn_ratios", lambda: (5.0, None))
    found = amp_figures.noise_figures(noise_output("9.0e+02", "1.0e+03"))
    assert found["noise_in_slew_uv"] == pytest.approx(180.0)
    assert found["noise_in_settle_uv"] == pytest.approx(200.0)


def test_noise_without_a_drawn_gain_fails(monkeypatch):
    def no_netlist():
        raise amp_figures.residue.MeasurementError("no MDAC netlist")
    monkeypatch.setattr(amp_figures.residue, "drawn_ratios", no_netlist)
    with pytest.raises(amp_figures.FigureError):
        amp_figures.noise_figures(noise_output(800.0, 1000.0))


@pytest.mark.parametrize("old, new", [
    ("noise_out_settle_uv = 1000.0\n", ""),
    ("noise_last_decade_pct = 4.0\n", ""),
    ("noise_out_settle_uv = 1000.0", "noise_out_settle_uv = 10x0.0"),
    ("noise_out_slew_uv = 800.0", "noise_out_slew_uv = nan"),
    ("noise_out_slew_uv = 800.0", "noise_out_slew_uv = -800.0"),
    ("noise_out_slew_uv = 800.0", "noise_out_slew_uv = 0"),
    ("noise_first_decade_pct = 2.0", "noise_first_decade_pct = 25.0"),
    ("noise_last_decade_pct = 4.0", "noise_last_decade_pct = 25.0"),
])
def test_noise_missing_garbled_or_unconverged_fails(drawn_gain, old, new):
    output = noise_output(800.0, 1000.0)
    assert old in output
    with pytest.raises(amp_figures.FigureError):
        amp_figures.noise_figures(output.replace(old, new))


NETLIST = """noise test
xdut vdd 0 a b amplifier
rvdd vdd_s vdd 0.5
.subckt amplifier vdd vss a b
xcore vdd vss a b amp_core m=1
.ends
.subckt amp_core vdd vss a b
X1 fp vbn1 vss vss sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2) * W/nf * 0.29'
+ w=2 l=1
X2 vss vbn1 fp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a b vss sky130_fd_pr__res_high_po_1p41 l=3.2
.ends
"""


def listing(finger_uv, supply_uv, total_uv):
    # two fingers of one sink, a poly resistor of two parts and a bench resistor
    rows = [("onoise_total", total_uv),
            ("onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", finger_uv),
            ("onoise_total.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8.id", finger_uv),
            ("onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8", finger_uv),
            ("onoise_total_r.xdut.xcore.x3.x0.rbody", 0.6),
            ("onoise_total_r.xdut.xcore.x3.x0.rbody_thermal", 0.6),
            ("onoise_total_r.xdut.xcore.x3.x0.rhead", 0.8),
            ("onoise_total_rvdd", supply_uv),
            ("onoise_total_rvdd_thermal", supply_uv),
            ("inoise_total_rvdd", 1e3)]
    return "\n".join(f"{name} = {value * 1e-6:.10e}" for name, value in rows) + "\n"


SINK = "xdut.xcore nfet_01v8 gate vbn1 channel fp-vss"
POLY = "xdut.xcore res_high_po_1p41 a-b-vss"


@pytest.mark.parametrize("reverse", [False, True])
def test_contributions_group_fingers_largest_first(reverse):
    text = listing(2.0, 4.0, 5.0)
    if reverse:
        text = "\n".join(text.splitlines()[::-1])
    found = amp_figures.noise_contributions(text, NETLIST)
    assert [(label, count) for label, _, count in found] == [("rvdd", 1), (SINK, 2), (POLY, 1)]
    assert [value for _, value, _ in found] == pytest.approx([4.0, 8 ** 0.5, 1.0])


def test_contributions_largest_in_the_other_order():
    found = amp_figures.noise_contributions(listing(3.0, 0.5, 19.25 ** 0.5), NETLIST)
    assert [label for label, _, _ in found] == [SINK, POLY, "rvdd"]
    assert found[0][1] == pytest.approx(18 ** 0.5)


def test_contributions_without_a_netlist_keep_the_paths():
    found = amp_figures.noise_contributions(listing(2.0, 4.0, 5.0))
    assert "xdut.xcore.x1.msky130_fd_pr__nfet_01v8" in [label for label, _, _ in found]


@pytest.mark.parametrize("old, new", [
    ("onoise_total_rvdd = 4", "onoise_total_rvdd = -4"),
    ("onoise_total_rvdd = 4.0000000000e-06", "onoise_total_rvdd = nan"),
    ("onoise_total_rvdd = 4.0000000000e-06", "onoise_total_rvdd = 4.0e-06 V"),
    ("onoise_total = 5", "onoise_total = 9"),
    ("onoise_total = 5.0000000000e-06\n", ""),
])
def test_contributions_negative_garbled_or_unbalanced_fail(old, new):
    text = listing(2.0, 4.0, 5.0)
    assert old in text
    with pytest.raises(amp_figures.FigureError):
        amp_figures.noise_contributions(text.replace(old, new), NETLIST)


def noise_folder(folder):
    (folder / "run.log").write_text(noise_output(900.0, 940.0))
    (folder / "run.sp").write_text(NETLIST)
    (folder / "cells.spice").write_text("* cells\n")
    for state in ("slew", "settle"):
        (folder / f"noise_contributions_{state}.txt").write_text(listing(2.0, 4.0, 5.0))


def test_main_prints_noise_and_contributors(tmp_path, monkeypatch, capsys, drawn_gain):
    noise_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amp_figures.main(["amp_figures.py", "noise"]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["noise_in_settle_uv"]) == 235.0
    assert sum(line.startswith("contributor slew") for line in lines) == 3
    assert any(line.startswith("contributor settle") and SINK in line for line in lines)


def test_main_noise_without_contributions_fails(tmp_path, monkeypatch, capsys, drawn_gain):
    noise_folder(tmp_path)
    (tmp_path / "noise_contributions_settle.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert amp_figures.main(["amp_figures.py", "noise"]) == 1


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
    assert amp_figures.main(["amp_figures.py", "stair"]) == 2
