"""Loop gain design"""

import bisect
import math
from dataclasses import dataclass
from functools import lru_cache

from scipy.optimize import brentq

from model.logic import FCW, G_FRACTION, LMS, MODULUS, R_NOMINAL, RESET_REGISTERS, ShiftAdd
from model.plant import REFERENCE_PERIOD
from model.response import bandwidth, closed_loop_db, frequency_grid, peaking, stable

TARGET_BANDWIDTH = 2.8e6
TARGET_DAMPING = 1.05


@dataclass(frozen=True)
class BlockFigures:
    """Measured figures that set the loop gain

    dco_gain is K_DCO in Hz per fine LSB (negative), frequency the channel,
    tdc_step the TDC step in seconds and latency the pipeline depth of the
    logic in reference cycles. sample_delay is the time from a fine code
    update to the TDC sample that first sees it.
    """

    dco_gain: float
    frequency: float
    tdc_step: float
    reference_period: float = REFERENCE_PERIOD
    latency: int = 2
    sample_delay: float = 0.0

    def __post_init__(self):
        for name in ("dco_gain", "frequency", "tdc_step", "reference_period", "sample_delay"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} = {value!r} is not a finite number")
        if self.dco_gain >= 0:
            raise ValueError(f"K_DCO = {self.dco_gain} Hz/LSB must be negative")
        if self.frequency <= 0 or self.tdc_step <= 0 or self.reference_period <= 0:
            raise ValueError("frequency, TDC step and reference period must be positive")
        if self.frequency * self.reference_period < 1:
            raise ValueError("the channel lies below the reference frequency")
        if not isinstance(self.latency, int) or isinstance(self.latency, bool) or not 0 <= self.latency <= 8:
            raise ValueError(f"latency = {self.latency!r} must be 0..8 cycles")
        if not 0 <= self.sample_delay < self.reference_period:
            raise ValueError("sample delay must lie within one reference cycle")

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def g(self):
        """DCO period in TDC steps"""
        return self.period / self.tdc_step

    @property
    def loop_gain(self):
        """Kv: TDC steps of edge shift per fine LSB per reference cycle"""
        return self.reference_period * -self.dco_gain * self.period / self.tdc_step

    @property
    def alpha(self):
        return self.sample_delay / self.reference_period


@dataclass(frozen=True)
class Design:
    figures: BlockFigures
    kp: float
    ki: float
    kp_code: ShiftAdd
    ki_code: ShiftAdd
    bandwidth: float
    peaking: float
    exact_bandwidth: float
    exact_peaking: float


def integral_for(proportional, damping):
    """Integral gain giving damping = P / (2 sqrt(I))"""
    return (proportional / (2 * damping)) ** 2


def response(figures, kp, ki, gain_scale=1.0):
    """Bandwidth (Hz) and peaking (dB) of the loop with logic gains kp, ki"""
    for name, value in (("kp", kp), ("ki", ki), ("gain scale", gain_scale)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be positive")
    proportional = gain_scale * figures.loop_gain * kp
    integral = gain_scale * figures.loop_gain * ki
    if not stable(proportional, integral, figures.latency, figures.alpha):
        raise ValueError(f"loop is unstable at kp = {kp:.4g}, ki = {ki:.4g}, gain scale {gain_scale}")
    frequencies = frequency_grid(figures.reference_period)
    gain_db = closed_loop_db(frequencies, proportional, integral, figures.latency, figures.alpha,
                             figures.reference_period)
    return bandwidth(frequencies, gain_db), peaking(gain_db)


def proportional_for(figures, target_bandwidth, damping):
    """Per-cycle proportional loop gain P that gives the target bandwidth"""
    def miss(proportional):
        integral = integral_for(proportional, damping)
        frequencies = frequency_grid(figures.reference_period)
        gain_db = closed_loop_db(frequencies, proportional, integral, figures.latency, figures.alpha,
                                 figures.reference_period)
        return bandwidth(frequencies, gain_db) - target_bandwidth

    # Bracket below the stability limit
    upper = 0.5
    while not stable(upper, integral_for(upper, damping), figures.latency, figures.alpha):
        upper *= 0.8
    if miss(upper) < 0:
        raise ValueError(f"{target_bandwidth / 1e6:.2f} MHz is beyond reach with latency {figures.latency}")
    return brentq(miss, 1e-3, upper, xtol=1e-9)


def shift_add_values():
    for a0 in range(32):
        yield ShiftAdd(1, a0, 0, 0)
        for a1 in range(a0 + 1, 32):
            for s1 in (-1, 1):
                yield ShiftAdd(1, a0, s1, a1)


SHIFT_ADD_TABLE = sorted(shift_add_values(), key=lambda code: code.value)


def encode(value):
    """Nearest two-term shift-add gain, ties to the single term and then the larger shifts"""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"gain {value!r} is not a finite number")
    if not 2.0 ** -32 < value <= 1.5:
        raise ValueError(f"gain {value} is outside the shift-add range 2^-32..1.5")
    return min(SHIFT_ADD_TABLE, key=lambda code: (abs(code.value - value), code.s1 != 0, -code.a0, -code.a1))


def neighbours(value, count=4):
    """The count distinct shift-add gains on each side of value, each in its preferred encoding"""
    values = sorted({code.value for code in SHIFT_ADD_TABLE})
    middle = bisect.bisect_left(values, value)
    return [encode(near) for near in values[max(middle - count, 0):middle + count]]


def encode_pair(figures, kp, ki):
    """Shift-add pair nearest the exact response: 0.1 dB of peaking weighs as much as 5% of bandwidth"""
    width, peak = response(figures, kp, ki)
    best, best_miss = None, math.inf
    for kp_code in neighbours(kp):
        for ki_code in neighbours(ki):
            try:
                pair_width, pair_peak = response(figures, kp_code.value, ki_code.value)
            except ValueError:
                continue
            miss = max(abs(pair_peak - peak) / 0.1, abs(pair_width / width - 1) / 0.05)
            if miss < best_miss:
                best, best_miss = (kp_code, ki_code), miss
    if best is None:
        raise ValueError("no shift-add pair near the design is stable")
    return best


@lru_cache(maxsize=512)
def design(figures, target_bandwidth=TARGET_BANDWIDTH, damping=TARGET_DAMPING):
    """kp and ki in fine LSB per TDC step, real and encoded, with their response"""
    if not isinstance(figures, BlockFigures):
        raise ValueError("design needs BlockFigures")
    if not (math.isfinite(target_bandwidth) and 0 < target_bandwidth < 0.1 / figures.reference_period):
        raise ValueError(f"target bandwidth {target_bandwidth!r} is out of range")
    if not (math.isfinite(damping) and damping > 0):
        raise ValueError(f"damping {damping!r} must be positive")

    # Solve the loop gains, then refer them to the logic
    proportional = proportional_for(figures, target_bandwidth, damping)
    kp = proportional / figures.loop_gain
    ki = integral_for(proportional, damping) / figures.loop_gain

    # Encode and evaluate both
    kp_code, ki_code = encode_pair(figures, kp, ki)
    exact = response(figures, kp, ki)
    encoded = response(figures, kp_code.value, ki_code.value)
    return Design(figures, kp, ki, kp_code, ki_code, *encoded, *exact)


def register_fields(figures, target_bandwidth=TARGET_BANDWIDTH, damping=TARGET_DAMPING):
    """Register fields (s0, a0, s1, a1) of kp and ki"""
    result = design(figures, target_bandwidth, damping)
    return {"kp": result.kp_code.fields, "ki": result.ki_code.fields}


def trim_spread(result, dco_tolerance=0.05, g_tolerance=0.02, bias=1.0):
    """Lowest and highest bandwidth and the worst peaking with K_DCO and g off by their tolerances

    bias is the ratio of the true loop gain to the one the gains were designed for, such as a K_DCO
    that departs from the f^2 rescaling on another channel.
    """
    if not (0 <= dco_tolerance < 1 and 0 <= g_tolerance < 1):
        raise ValueError("tolerances must lie in 0..1")
    if not (math.isfinite(bias) and bias > 0):
        raise ValueError(f"gain bias {bias!r} must be positive")
    bandwidths, peaks = [], []
    for dco_sign in (-1, 1):
        for g_sign in (-1, 1):
            scale = bias * (1 + dco_sign * dco_tolerance) * (1 + g_sign * g_tolerance)
            width, peak = response(result.figures, result.kp_code.value, result.ki_code.value, scale)
            bandwidths.append(width)
            peaks.append(peak)
    return min(bandwidths), max(bandwidths), max(peaks)


# Reset figures: the nominal fine unit and g seed of the reset words on the reset channel. The sequencer
# scales the reset gains by the measured unit against r nominal and the trained g against the seed, so the
# reset gains must be designed on exactly these figures. r nominal holds fine units in one reference
# period with 4 fraction bits.
RESET_CHANNEL = RESET_REGISTERS[FCW] / MODULUS / REFERENCE_PERIOD
RESET_FIGURES = BlockFigures(
    dco_gain=-16 * REFERENCE_PERIOD * RESET_CHANNEL ** 2 / R_NOMINAL, frequency=RESET_CHANNEL,
    tdc_step=(1 << G_FRACTION) / (RESET_CHANNEL * (RESET_REGISTERS[LMS] & 0xFFFF)))


def gain_word(code):
    """13-bit gain register word: a0 in 4:0, s0 in 5, a1 in 10:6, s1 != 0 in 11, s1 < 0 in 12"""
    if not isinstance(code, ShiftAdd):
        raise ValueError("a gain word needs a ShiftAdd gain")
    return code.a0 | code.s0 << 5 | code.a1 << 6 | (code.s1 != 0) << 11 | (code.s1 < 0) << 12


def reset_words(damping=TARGET_DAMPING):
    """Reset words of kp and ki, designed on RESET_FIGURES"""
    result = design(RESET_FIGURES, TARGET_BANDWIDTH, damping)
    return {"kp": gain_word(result.kp_code), "ki": gain_word(result.ki_code)}


def g_register(figures):
    """LMS seed of g: the DCO period in TDC steps, 8 fraction bits"""
    return round(figures.g * (1 << G_FRACTION))
