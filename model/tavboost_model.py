# ==========================================================================
# tavboost_model.py     behavioural model of the MDAC stage
# ==========================================================================
import math
from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.6
SETTLE_BAND_PCT = 0.15
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) / 8.0


# --------------------------------------------------------------------------
# parameters
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class BoostState:
    """Amplifier in one bias state, seen from the closed loop."""
    gain: float             # open-loop DC gain, V/V
    crossover_hz: float     # loop crossover at the stage's feedback factor
    phase_margin_deg: float
    slew_v_per_s: float     # differential output slew rate, from a transistor run

    def poles(self, beta):
        """Dominant and second pole (rad/s) of a two-pole amplifier with this crossover and margin."""
        crossover = 2 * math.pi * self.crossover_hz
        second = crossover / math.tan(math.radians(90.0 - self.phase_margin_deg))
        dominant = crossover * math.sqrt(1 + (crossover / second) ** 2) / (beta * self.gain)
        return dominant, second


@dataclass(frozen=True)
class Stage:
    """One corner of the stage; every field comes from a run or the netlist."""
    slew: BoostState
    settle: BoostState
    boost_width_s: float
    beta: float              # feedback factor of the amplify network
    amplify_s: float         # phi2 rise at the pin to the sampling instant
    start_delay_s: float     # pin to inner phi2
    vref: float              # differential reference, half the full scale
    sampling_c: float        # sampling capacitance of one side
    temperature_c: float
    gain_ratios: tuple       # closed-loop gain and six DAC weights, drawn
    step_s: float = 10e-12


@dataclass
class Impairments:
    """Random parts of one die: capacitor ratios, offsets, kT/C and amplifier noise."""
    half_sigma: float = 0.0          # relative sigma of one capacitor half
    offset_sigma_v: float = 0.0      # comparator offset
    residue_offset_sigma_v: float = 0.0
    noise_out_v: float = 0.0         # amplifier noise at the residue, rms
    ktc: bool = False
    seed: int = 1
    gain: float = field(default=None)
    weights: np.ndarray = field(default=None)
    offsets: np.ndarray = field(default=None)
    residue_offset: float = field(default=None)

    def draw(self, stage):
        random = np.random.default_rng(self.seed)
        # eight halves per side: two feedback halves then six DAC halves
        halves = 1 + self.half_sigma * random.standard_normal((2, 8))
        feedback = halves[:, 0] + halves[:, 1]
        self.gain = float(np.mean(halves.sum(axis=1) / feedback))
        self.weights = np.mean(halves[:, 2:] / feedback[:, None], axis=0)
        self.offsets = self.offset_sigma_v * random.standard_normal(6)
        self.residue_offset = self.residue_offset_sigma_v * float(random.standard_normal())
        return random


# --------------------------------------------------------------------------
# settling
# --------------------------------------------------------------------------

def trajectory(stage, target):
    """Residue against time from the phi2 pin edge, by a slew-limited two-pole loop.

    The first stage integrates toward A0 times the loop error with its rate
    limited to the slew rate; the second pole follows it. The bias state
    changes from slew to settle when the boost pulse ends. Returns the times
    and one row of outputs per time.
    """
    target = np.atleast_1d(np.asarray(target, dtype=float))
    first = np.zeros_like(target)
    output = np.zeros_like(target)
    steps = int(round((stage.amplify_s - stage.start_delay_s) / stage.step_s))
    states = {}
    for name in ("slew", "settle"):
        state = getattr(stage, name)
        dominant, second = state.poles(stage.beta)
        states[name] = (state.gain, dominant, second, state.slew_v_per_s)
    times = stage.start_delay_s + stage.step_s * np.arange(1, steps + 1)
    outputs = np.empty((steps, len(target)))
    for index in range(steps):
        time = index * stage.step_s
        gain, dominant, second, slew = states["slew" if time < stage.boost_width_s else "settle"]
        error = stage.beta * (target - output)
        rate = np.clip(dominant * (gain * error - first), -slew, slew)
        first = first + rate * stage.step_s
        # exact update of the second pole, stable for any step
        output = first + (output - first) * math.exp(-second * stage.step_s)
        outputs[index] = output
    return times, outputs


def settle(stage, target):
    """Residue at the sampling instant for each target."""
    return trajectory(stage, target)[1][-1]


def settle_time(stage, target, band_pct=SETTLE_BAND_PCT):
    """Time from the phi2 pin edge until the residue stays within the band of its target."""
    times, outputs = trajectory(stage, [target])
    error = 100 * np.abs(outputs[:, 0] - target) / FULL_SCALE
    outside = np.nonzero(error > band_pct)[0]
    if len(outside) == 0:
        return stage.start_delay_s
    last = outside[-1]
    if last == len(times) - 1:
        return math.inf
    fraction = (error[last] - band_pct) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


# --------------------------------------------------------------------------
# conversion
# --------------------------------------------------------------------------

def decisions(vin, vref, offsets=None):
    """Thermometer bits of the six comparators, one row a sample."""
    vin = np.atleast_1d(vin)
    thresholds = THRESHOLDS * vref + (0 if offsets is None else offsets)
    return (vin[:, None] > thresholds[None, :]).astype(int)


def ideal_residue(vin, bits, vref, gain, weights):
    return gain * np.atleast_1d(vin) - (2 * bits - 1) @ np.asarray(weights) * vref


def convert(stage, vin, impairments=None, settled=None):
    """Residues, decisions and the ideal residues of the drawn ratios.

    settled maps a target residue to the settled one; by default the
    trajectory of every sample is run.
    """
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    gain, weights = stage.gain_ratios
    offsets = None
    sampled = vin
    random = None
    if impairments is not None:
        random = impairments.draw(stage)
        gain, weights, offsets = impairments.gain, impairments.weights, impairments.offsets
        if impairments.ktc:
            kelvin = stage.temperature_c + 273.15
            sigma = math.sqrt(2 * BOLTZMANN * kelvin / stage.sampling_c)
            sampled = vin + sigma * random.standard_normal(vin.shape)
    bits = decisions(sampled, stage.vref, offsets)
    actual = ideal_residue(sampled, bits, stage.vref, gain, weights)
    residue = settle(stage, actual) if settled is None else settled(actual)
    if impairments is not None:
        residue = residue + impairments.residue_offset
        residue = residue + impairments.noise_out_v * random.standard_normal(vin.shape)
    drawn = ideal_residue(vin, bits, stage.vref, *stage.gain_ratios)
    return residue, bits, drawn


def settling_map(stage, span=1.5, points=3001):
    """Settled residue as a function of its target, tabulated once for long records."""
    targets = np.linspace(-span, span, points)
    outputs = settle(stage, targets)
    return lambda actual: np.interp(actual, targets, outputs)


def residue_error_pct(stage, vin):
    residue, _, drawn = convert(stage, vin)
    return 100 * np.abs(residue - drawn) / FULL_SCALE


# --------------------------------------------------------------------------
# converter with an ideal back end
# --------------------------------------------------------------------------

def back_end(residue, vref, bits_back=8):
    """Ideal quantiser over the residue range of +-vref."""
    step = 2 * vref / 2 ** bits_back
    codes = np.clip(np.floor(residue / step), -2 ** (bits_back - 1), 2 ** (bits_back - 1) - 1)
    return (codes + 0.5) * step


def corrected(stage, residue, bits, bits_back=8):
    """Input estimate from the residue and the decisions, with the drawn weights."""
    gain, weights = stage.gain_ratios
    coarse = (2 * bits - 1) @ np.asarray(weights) * stage.vref
    return (back_end(residue, stage.vref, bits_back) + coarse) / gain


def digitise(stage, vin, impairments=None, bits_back=8, settled=None):
    """Input estimate after digital correction with the drawn weights."""
    residue, bits, _ = convert(stage, vin, impairments, settled)
    return corrected(stage, residue, bits, bits_back)


def sndr_db(samples, signal_bin):
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = spectrum[signal_bin]
    rest = np.sum(spectrum[1:]) - signal
    return 10 * math.log10(signal / rest)


def sine_sndr(stage, impairments, count=4096, cycles=409, amplitude=0.713, bits_back=8):
    """SNDR of a coherent sine, 409 cycles in 4096 samples (998.5 kHz at 10 MS/s)."""
    phase = 2 * math.pi * cycles * np.arange(count) / count
    vin = amplitude * np.sin(phase + 0.3)
    return sndr_db(digitise(stage, vin, impairments, bits_back), cycles)


# --------------------------------------------------------------------------
# static linearity
# --------------------------------------------------------------------------

def linearity(stage, impairments, bits_back=8, per_code=16):
    """INL and DNL (LSB) of the converter by a fine ramp, endpoint fit.

    The ramp runs without kT/C and amplifier noise, so the figures are
    static. Codes that only a residue beyond the back end's range reaches
    are an offset of the converter, not a step of its transfer, so they are
    counted apart. Returns the DNL and INL of every inner code and the number
    of end codes lost that way.
    """
    lsb = 2 * stage.vref / stage.gain_ratios[0] / 2 ** bits_back
    codes_total = int(round(FULL_SCALE / lsb))
    vin = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, codes_total * per_code + 1)[:-1] + lsb / (2 * per_code)
    quiet = replace(impairments, ktc=False, noise_out_v=0.0)
    residue, bits, _ = convert(stage, vin, quiet, settling_map(stage))
    estimate = corrected(stage, residue, bits, bits_back)
    codes = np.round(estimate / lsb + codes_total / 2 - 0.5).astype(int)
    inside = np.abs(residue) < stage.vref
    if not np.any(inside):
        raise ValueError("every residue of the ramp lies beyond the back end's range")
    # the first and last codes of the ramp are cut by its ends
    low, high = max(codes[inside].min(), 0) + 1, min(codes[inside].max(), codes_total - 1) - 1
    if high - low < 2:
        raise ValueError("ramp gives no inner codes")
    kept = codes[(codes >= low) & (codes <= high)]
    counts = np.bincount(kept - low, minlength=high - low + 1)
    dnl = counts / np.mean(counts) - 1
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl, (codes_total - 2) - len(counts)


def with_width(stage, width_s):
    return replace(stage, boost_width_s=width_s)
