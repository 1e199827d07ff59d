# ==========================================================================
# test_model.py         known answers of the behavioural model
# ==========================================================================
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import tavboost_model as model  # noqa: E402

FAST = model.BoostState(gain=1e6, crossover_hz=2e9, phase_margin_deg=89.9, slew_v_per_s=1e13)


NOMINAL = dict(beta=0.22, amplify_s=44.9e-9, start_delay_s=0.5e-9, vref=0.8, sampling_c=1e-12,
               temperature_c=27.0, gain_ratios=(4.0, (0.5,) * 6))


def stage_of(slew=FAST, settle=FAST, width=0.0, **more):
    return model.Stage(slew=slew, settle=settle, boost_width_s=width, **{**NOMINAL, **more})


def test_poles_give_unit_loop_gain_and_margin():
    state = model.BoostState(gain=3000, crossover_hz=40e6, phase_margin_deg=65, slew_v_per_s=1e8)
    beta = 0.22
    dominant, second = state.poles(beta)
    omega = 2 * math.pi * 40e6
    loop = beta * state.gain / ((1 + 1j * omega / dominant) * (1 + 1j * omega / second))
    assert abs(loop) == pytest.approx(1.0, rel=1e-3)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(65, abs=0.1)


def test_finite_gain_error():
    state = model.BoostState(gain=1000, crossover_hz=200e6, phase_margin_deg=80, slew_v_per_s=1e12)
    output = model.settle(stage_of(state, state), 0.8)[0]
    assert output == pytest.approx(0.8 * 220 / 221, rel=1e-4)


def test_linear_settling_time_constant():
    state = model.BoostState(gain=1e7, crossover_hz=10e6, phase_margin_deg=89.99, slew_v_per_s=1e13)
    stage = stage_of(state, state, amplify_s=30e-9, start_delay_s=0.0, step_s=2e-12)
    output = model.settle(stage, 0.5)[0]
    expected = 0.5 * (1 - math.exp(-30e-9 * 2 * math.pi * 10e6))
    assert output == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("target", [0.8, -0.8])
def test_slewing_keeps_rate_and_sign(target):
    state = model.BoostState(gain=1e5, crossover_hz=100e6, phase_margin_deg=89.9, slew_v_per_s=20e6)
    stage = stage_of(state, state, amplify_s=20e-9, start_delay_s=0.0, step_s=2e-12)
    output = model.settle(stage, target)[0]
    assert output == pytest.approx(math.copysign(20e6 * 20e-9, target), rel=0.01)


def test_boost_width_selects_the_state():
    fast = model.BoostState(gain=1e5, crossover_hz=100e6, phase_margin_deg=89.9, slew_v_per_s=40e6)
    slow = model.BoostState(gain=1e5, crossover_hz=100e6, phase_margin_deg=89.9, slew_v_per_s=20e6)
    short = stage_of(fast, slow, width=5e-9, amplify_s=10e-9, start_delay_s=0.0, step_s=2e-12)
    assert model.settle(short, 1.0)[0] == pytest.approx(40e6 * 5e-9 + 20e6 * 5e-9, rel=0.01)
    swapped = stage_of(slow, fast, width=5e-9, amplify_s=10e-9, start_delay_s=0.0, step_s=2e-12)
    assert model.settle(swapped, 1.0)[0] == pytest.approx(20e6 * 5e-9 + 40e6 * 5e-9, rel=0.01)


def test_decisions_and_ideal_residue():
    bits = model.decisions([0.25, -0.7], 0.8)
    assert bits.tolist() == [[1, 1, 1, 1, 0, 0], [0, 0, 0, 0, 0, 0]]
    assert model.ideal_residue([0.25, -0.7], bits, 0.8, 4.0, (0.5,) * 6).tolist() == pytest.approx([0.2, -0.4])


def test_offset_moves_a_threshold():
    offsets = np.array([0, 0, 0, 0.03, 0, 0])
    assert model.decisions([0.12], 0.8, offsets)[0, 3] == 0
    assert model.decisions([0.12], 0.8)[0, 3] == 1


def test_residue_error_of_a_fast_stage_is_small():
    assert np.max(model.residue_error_pct(stage_of(), [-0.8, 0.8, 0.33])) < 1e-3


def test_back_end_range_and_step():
    codes = model.back_end(np.array([-1.0, 0.0, 0.0031, 1.0]), 0.8)
    step = 1.6 / 256
    assert codes.tolist() == pytest.approx([-0.8 + step / 2, step / 2, step / 2, 0.8 - step / 2])


def test_sndr_of_a_known_noise():
    count, cycles = 4096, 409
    random = np.random.default_rng(3)
    signal = np.sin(2 * np.pi * cycles * np.arange(count) / count)
    noise = 0.01 * random.standard_normal(count)
    expected = 10 * math.log10(0.5 / 1e-4)
    assert model.sndr_db(signal + noise, cycles) == pytest.approx(expected, abs=0.3)


def test_sndr_follows_the_back_end_resolution():
    stage = stage_of()
    clean = model.Impairments(seed=5)
    ten_bit = model.sine_sndr(stage, clean)
    eight_bit = model.sine_sndr(stage, clean, bits_back=6)
    assert 58 < ten_bit < 63
    assert ten_bit - eight_bit == pytest.approx(12.0, abs=1.5)


def test_impairments_are_seeded():
    stage = stage_of()
    first = model.sine_sndr(stage, model.Impairments(half_sigma=6e-4, offset_sigma_v=0.013, ktc=True, seed=7))
    again = model.sine_sndr(stage, model.Impairments(half_sigma=6e-4, offset_sigma_v=0.013, ktc=True, seed=7))
    assert first == again


def test_capacitor_mismatch_costs_sndr():
    stage = stage_of()
    clean = model.sine_sndr(stage, model.Impairments(seed=2))
    spread = model.sine_sndr(stage, model.Impairments(half_sigma=0.01, seed=2))
    assert spread < clean - 3


# --------------------------------------------------------------------------
# trajectory and settling time
# --------------------------------------------------------------------------

def test_trajectory_ends_at_the_settled_value():
    stage = stage_of(amplify_s=20e-9, start_delay_s=0.3e-9)
    times, outputs = model.trajectory(stage, [0.4, -0.2])
    assert times[0] == pytest.approx(0.31e-9)
    assert times[-1] == pytest.approx(20e-9, abs=stage.step_s)
    assert outputs[-1].tolist() == pytest.approx(model.settle(stage, [0.4, -0.2]).tolist())


@pytest.mark.parametrize("target", [0.8, -0.8])
def test_settle_time_of_a_single_pole(target):
    state = model.BoostState(gain=1e7, crossover_hz=10e6, phase_margin_deg=89.99, slew_v_per_s=1e13)
    stage = stage_of(state, state, amplify_s=200e-9, start_delay_s=1e-9, step_s=5e-12)
    expected = 1e-9 + math.log(abs(target) / (0.0015 * 1.6)) / (2 * math.pi * 10e6)
    assert model.settle_time(stage, target) == pytest.approx(expected, rel=2e-3)


def test_settle_time_of_a_slewing_step_follows_the_slew_rate():
    fast = model.BoostState(gain=1e6, crossover_hz=2e9, phase_margin_deg=89.9, slew_v_per_s=100e6)
    slow = replace(fast, slew_v_per_s=50e6)
    quick = model.settle_time(stage_of(fast, fast, amplify_s=40e-9, start_delay_s=0.0, step_s=2e-12), 0.8)
    late = model.settle_time(stage_of(slow, slow, amplify_s=40e-9, start_delay_s=0.0, step_s=2e-12), 0.8)
    assert quick == pytest.approx(8e-9, rel=0.02)
    assert late == pytest.approx(16e-9, rel=0.02)


def test_settle_time_that_never_comes_is_infinite():
    slow = model.BoostState(gain=1e6, crossover_hz=2e9, phase_margin_deg=89.9, slew_v_per_s=10e6)
    assert model.settle_time(stage_of(slow, slow, amplify_s=20e-9), 0.8) == math.inf


def test_settling_map_matches_the_trajectory():
    state = model.BoostState(gain=3000, crossover_hz=60e6, phase_margin_deg=75, slew_v_per_s=200e6)
    stage = stage_of(state, state)
    targets = np.array([-0.9, -0.31, 0.02, 0.77])
    assert model.settling_map(stage)(targets) == pytest.approx(model.settle(stage, targets), abs=1e-5)


# --------------------------------------------------------------------------
# offset, noise and linearity
# --------------------------------------------------------------------------

def test_residue_offset_is_common_to_every_code():
    stage = stage_of()
    plain = model.convert(stage, [-0.6, 0.1, 0.7], model.Impairments(seed=4))[0]
    moved = model.convert(stage, [-0.6, 0.1, 0.7], model.Impairments(residue_offset_sigma_v=0.02, seed=4))[0]
    shift = moved - plain
    assert np.ptp(shift) < 1e-9
    assert 0 < abs(shift[0]) < 0.1


def test_amplifier_noise_at_the_residue_has_its_rms():
    stage = stage_of()
    vin = np.full(20000, 0.05)
    plain = model.convert(stage, vin, model.Impairments(seed=8), model.settling_map(stage))[0]
    noisy = model.convert(stage, vin, model.Impairments(noise_out_v=1e-3, seed=8), model.settling_map(stage))[0]
    assert np.std(noisy - plain) == pytest.approx(1e-3, rel=0.03)


def test_ideal_converter_is_linear():
    dnl, inl, lost = model.linearity(stage_of(), model.Impairments(seed=1))
    assert len(dnl) == 1022
    assert lost == 0
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


def die_with_fourth_half(weight):
    class Die(model.Impairments):
        def draw(self, stage):
            random = super().draw(stage)
            self.weights = np.array([0.5, 0.5, 0.5, weight, 0.5, 0.5])
            return random
    return Die(seed=1)


@pytest.mark.parametrize("weight, step", [(0.505, 1.28), (0.495, -1.28)])
def test_a_dac_half_error_steps_the_transfer_at_its_threshold(weight, step):
    # The correction keeps the drawn weight, so where comparator 4 trips at
    # +0.1 V the estimate moves by 2 * (0.5 - weight) * 0.8 V / 4, 1.28 LSB.
    # Code 576 sits at +0.1 V; the inner codes start at code 1.
    dnl, inl, _ = model.linearity(stage_of(), die_with_fourth_half(weight))
    assert np.sum(dnl[565:585]) == pytest.approx(step, abs=0.1)
    assert np.max(np.abs(dnl[:565])) < 0.01
    assert np.max(np.abs(dnl[585:])) < 0.01
    assert np.max(np.abs(inl)) == pytest.approx(0.70, abs=0.05)


@pytest.mark.parametrize("offset, lost", [(0.02, 3), (-0.02, 3), (0.04, 6)])
def test_residue_offset_loses_end_codes_not_linearity(offset, lost):
    # 20 mV at the residue is 5 mV at the input, 3.2 LSB of 1.5625 mV
    class Die(model.Impairments):
        def draw(self, stage):
            random = super().draw(stage)
            self.residue_offset = offset
            return random

    dnl, inl, found = model.linearity(stage_of(), Die(seed=1))
    assert found == lost
    assert len(dnl) == 1022 - lost
    assert np.max(np.abs(dnl)) < 0.01
