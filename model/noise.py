"""Phase noise and random jitter"""

import math
from dataclasses import dataclass

import numpy as np

from model.logic import FINE_RESIDUE_BITS
from model.plant import REFERENCE_PERIOD
from model.response import closed_loop, dco_response, open_loop

BAND = (10e3, 50e6)


# Cycle averages
#
# Every quantity of the cycle is sampled at phases in [0, 1), not always
# evenly, and averaged by the trapezoid rule closed around the cycle.

def cycle_mean(phases, values):
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.ndim != 1 or phases.shape != values.shape[-1:] or phases.size < 3:
        raise ValueError("a cycle average needs at least three phases with one value each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("cycle samples hold values that are not finite")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise ValueError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    phases, values = phases[order], values[..., order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("phases repeat")
    closed = np.r_[phases, phases[0] + 1]
    looped = np.concatenate([values, values[..., :1]], axis=-1)
    return np.sum(np.diff(closed) * (looped[..., 1:] + looped[..., :-1]) / 2, axis=-1)


# Oscillator phase noise from the impulse sensitivity function
#
# A charge dq injected into a node at phase x shifts the oscillator phase by
# h(x) dq, h in rad/C (Hajimiri and Lee, "A General Theory of Phase Noise in
# Electrical Oscillators"). A device whose drain current noise at phase x is
# W(x) + F(x, f) (one-sided, A^2/Hz, white and flicker) then gives
#
#     L(f) = [ <h^2 W> + <h sqrt(F(f))>^2 ] / (2 (2 pi f)^2)
#
# The white part is cyclostationary and folds in from every harmonic. The
# flicker part is the same slow process modulated over the cycle, so only its
# mean sensitivity counts. Devices are independent and their terms add.

def device_phase_noise(offsets, phases, sensitivity, white, flicker):
    """Single-sideband phase noise (1/Hz, linear) of one device

    phases (P,), sensitivity h (P,) in rad/C, white W (P,) and flicker
    F (P, len(offsets)) in A^2/Hz, all one-sided.
    """
    offsets = np.asarray(offsets, float)
    flicker = np.asarray(flicker, float)
    if np.any(offsets <= 0) or flicker.shape != (len(phases), offsets.size):
        raise ValueError("flicker needs one column for each positive offset")
    if np.any(np.asarray(white) < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    h = np.asarray(sensitivity, float)
    thermal = cycle_mean(phases, h ** 2 * np.asarray(white, float))
    slow = cycle_mean(phases, (h[:, None] * np.sqrt(flicker)).T) ** 2
    return (thermal + slow) / (2 * (2 * np.pi * offsets) ** 2)


def trapezoid(x, y):
    return np.sum(np.diff(x) * (y[..., 1:] + y[..., :-1]) / 2, axis=-1)


# Edge jitter of a buffer
#
# A charge dq injected into the output at time t moves the output crossing
# by h(t) dq, h in s/C. With drain current noise W(t) + F(t, f) the edge time
# has a white variance of integral h^2 W / 2 dt, different at every edge, and
# a slow part (integral h sqrt(F(f)) dt)^2 that neighbouring edges share.

def edge_jitter_psd(times, sensitivity, white, flicker, reference_period=REFERENCE_PERIOD):
    """One-sided PSD (s^2/Hz) of the time of one edge a reference cycle, from one device"""
    times = np.asarray(times, float)
    h = np.asarray(sensitivity, float)
    flicker = np.asarray(flicker, float)
    if times.ndim != 1 or times.size < 3 or np.any(np.diff(times) <= 0):
        raise ValueError("an edge needs at least three rising sample times")
    if h.shape != times.shape or np.shape(white) != times.shape or flicker.shape[0] != times.size:
        raise ValueError("sensitivity and noise need one row for each sample time")
    if np.any(np.asarray(white) < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    variance = trapezoid(times, h ** 2 * np.asarray(white, float) / 2)
    slow = trapezoid(times, (h[:, None] * np.sqrt(flicker)).T) ** 2
    return white_psd(variance, reference_period) + slow


def phase_noise_dbc(ssb):
    return 10 * np.log10(ssb)


def jitter_psd_from_phase_noise(ssb, frequency):
    """One-sided time-deviation PSD (s^2/Hz) of an oscillator at frequency with SSB phase noise ssb"""
    return 2 * np.asarray(ssb, float) / (2 * np.pi * frequency) ** 2


def white_psd(variance, reference_period=REFERENCE_PERIOD):
    """One-sided PSD over 0 to half the reference rate of a white sequence with this variance per cycle"""
    return 2 * variance * reference_period


# Loop shaping
#
# Gains are those of model.response: proportional and integral per reference
# cycle, latency in cycles and alpha the share of a cycle between a code
# update and the sample that first sees it. Every transfer is evaluated at
# z = exp(j 2 pi f T_ref), so the discrete loop is read as the continuous
# spectrum up to half the reference rate.

def unit_circle(frequencies, reference_period=REFERENCE_PERIOD):
    return np.exp(2j * np.pi * np.asarray(frequencies, float) * reference_period)


def reference_shaping(frequencies, loop, reference_period=REFERENCE_PERIOD):
    """|H|^2: reference and detector noise to the output, low-pass"""
    z = unit_circle(frequencies, reference_period)
    return np.abs(closed_loop(z, *loop)) ** 2


def oscillator_shaping(frequencies, loop, reference_period=REFERENCE_PERIOD):
    """|1 - H|^2: oscillator noise to the output, high-pass"""
    z = unit_circle(frequencies, reference_period)
    return np.abs(1 / (1 + open_loop(z, *loop))) ** 2


def code_shaping(frequencies, loop, reference_period=REFERENCE_PERIOD, noise_transfer=None):
    """|D / (1 + G)|^2: an error on the fine code (LSB) to the output, in edge shift per LSB per cycle

    noise_transfer is the shaping of the code error before it reaches the bank,
    1 - 1/z for a first-order dither, none for a plain rounded code.
    """
    z = unit_circle(frequencies, reference_period)
    alpha = loop[3] if len(loop) > 3 else 0.0
    transfer = dco_response(z, alpha) / (1 + open_loop(z, *loop))
    if noise_transfer is not None:
        transfer = transfer * noise_transfer(z)
    return np.abs(transfer) ** 2


def first_order_dither(z):
    return 1 - 1 / z


# Fine code error
#
# The filter level carries 16 bits below the fine LSB. The code is the floor
# of the level plus the residue r of the last cycle, and the next residue
# keeps the top b bits of what the floor dropped. The code error is then
#
#     e[n] = r[n-1] - r[n] - t[n]
#
# with t the bits below the residue, dropped every cycle. r is uniform on a
# grid of 2^-b (variance (1 - 4^-b) / 12) and high-passed by 1 - 1/z, while
# t (variance 4^-b / 12) reaches the bank unshaped. b = 0 carries nothing and
# leaves the plain quantised code with its 1/12 LSB^2.

def code_error_variances(residue_bits):
    """Variances in LSB^2 a cycle of the shaped residue and of the unshaped truncation below it"""
    if isinstance(residue_bits, bool) or not isinstance(residue_bits, (int, np.integer)) \
            or not 0 <= residue_bits <= 16:
        raise ValueError(f"residue_bits = {residue_bits!r} must be a whole number of bits from 0 to 16")
    grid = 4.0 ** -residue_bits
    return (1 - grid) / 12, grid / 12


def fine_code_shaping(frequencies, loop, residue_bits, reference_period=REFERENCE_PERIOD):
    """Output edge shift per fine LSB, squared, summed over the shaped and unshaped parts of the code error"""
    shaped, unshaped = code_error_variances(residue_bits)
    return 12 * (shaped * code_shaping(frequencies, loop, reference_period, first_order_dither)
                 + unshaped * code_shaping(frequencies, loop, reference_period))


# Integration

def integrate(frequencies, psd, band=BAND):
    """Integral of a one-sided PSD over band, trapezoids on log frequency

    The grid must cover the band. Power laws are integrated almost exactly
    because f S(f) is smooth in log f.
    """
    frequencies, psd = np.asarray(frequencies, float), np.asarray(psd, float)
    low, high = band
    if frequencies.ndim != 1 or frequencies.shape != psd.shape or frequencies.size < 2:
        raise ValueError("integration needs two equal columns")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(psd))):
        raise ValueError("spectrum holds values that are not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise ValueError("a PSD cannot be negative")
    if not 0 < low < high or frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz does not cover the band")
    inside = (frequencies >= low) & (frequencies <= high)
    log_f = np.log(np.r_[low, frequencies[inside], high])
    weighted = np.exp(log_f) * np.interp(log_f, np.log(frequencies), psd)
    return float(np.sum(np.diff(log_f) * (weighted[1:] + weighted[:-1]) / 2))


def rms(frequencies, psd, band=BAND):
    return math.sqrt(integrate(frequencies, psd, band))


def band_grid(band=BAND, points_per_decade=200):
    low, high = band
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# Jitter of the locked loop by source

@dataclass(frozen=True)
class Loop:
    """The locked loop as its noise sees it

    tdc_step in s, fine_step the period change of one fine LSB as a share of
    the period, frequency the channel in Hz, residue_bits the bits below the
    fine LSB that the filter carries to the next cycle (0 for a plain code).
    """

    proportional: float
    integral: float
    latency: int
    tdc_step: float
    fine_step: float
    frequency: float
    alpha: float = 0.0
    reference_period: float = REFERENCE_PERIOD
    residue_bits: int = FINE_RESIDUE_BITS

    def __post_init__(self):
        for name in ("proportional", "integral", "tdc_step", "fine_step", "frequency", "reference_period"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{name} = {value!r} must be a positive number")
        if not isinstance(self.latency, int) or isinstance(self.latency, bool) or not 0 <= self.latency <= 8:
            raise ValueError(f"latency = {self.latency!r} must be 0..8 cycles")
        if not (isinstance(self.alpha, (int, float)) and 0 <= self.alpha < 1):
            raise ValueError(f"alpha = {self.alpha!r} must lie in [0, 1)")
        code_error_variances(self.residue_bits)

    @property
    def gains(self):
        return self.proportional, self.integral, self.latency, self.alpha

    @property
    def code_edge_shift(self):
        """Edge shift in s over one reference cycle for one fine LSB"""
        return self.fine_step * self.reference_period


def output_spectra(frequencies, loop, oscillator_ssb, reference_psd, detector_psd, fine_scale=1.0,
                   residue_bits=None):
    """One-sided time-deviation PSD (s^2/Hz) at the output, by source

    oscillator_ssb is the free-running DCO phase noise (1/Hz), reference_psd
    the reference buffer's edge jitter PSD and detector_psd that of the TDC
    line, its stop path and the retimer (s^2/Hz), all on frequencies.
    fine_scale scales the fine step, and residue_bits, when given, replaces
    the loop's own fine code shaping.
    """
    period = loop.reference_period
    shaping = reference_shaping(frequencies, loop.gains, period)
    shift = fine_scale * loop.code_edge_shift
    bits = loop.residue_bits if residue_bits is None else residue_bits
    detector_psd = np.asarray(detector_psd, float)
    if detector_psd.shape != np.shape(frequencies) or np.any(detector_psd < 0):
        raise ValueError("the detector's edge jitter needs one density, not negative, at each frequency")
    return {
        "dco": jitter_psd_from_phase_noise(oscillator_ssb, loop.frequency)
        * oscillator_shaping(frequencies, loop.gains, period),
        "tdc": white_psd(loop.tdc_step ** 2 / 12, period) * shaping,
        "fine": white_psd(shift ** 2 / 12, period) * fine_code_shaping(frequencies, loop.gains, bits, period),
        "refbuf": np.asarray(reference_psd, float) * shaping,
        "tdc_thermal": detector_psd * shaping,
    }


def jitter_by_source(frequencies, spectra, band=BAND):
    """rms jitter in s of each source and of their sum"""
    parts = {name: rms(frequencies, psd, band) for name, psd in spectra.items()}
    parts["total"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts
