"""Output phase spectrum"""

import math

import numpy as np
from scipy.signal import windows

# Flat-top window: its amplitude error is below 0.02 dB wherever a tone falls between bins
WINDOW_HALF_WIDTH = 5


class SpectrumError(ValueError):
    pass


def phase_radians(phase_error, frequency):
    """Output phase in radians of a series of edge time errors (s) on a carrier (Hz)"""
    return 2 * math.pi * frequency * np.asarray(phase_error, float)


def tones(phase, sample_rate):
    """Frequencies (Hz) and sideband levels (dBc) of every bin of a phase series in radians

    A phase tone of peak a radians gives two sidebands of a/2 each, so a
    bin reads 20 log10(a/2). The mean and the linear drift are removed first.
    """
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or phase.size < 64:
        raise SpectrumError("a spectrum needs a series of at least 64 samples")
    if not np.all(np.isfinite(phase)):
        raise SpectrumError("the phase series holds values that are not finite")
    if not (math.isfinite(sample_rate) and sample_rate > 0):
        raise SpectrumError(f"sample rate {sample_rate!r} must be positive")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = windows.flattop(phase.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    frequencies = np.fft.rfftfreq(phase.size, 1 / sample_rate)
    with np.errstate(divide="ignore"):
        return frequencies, 20 * np.log10(amplitude / 2)


def worst_tone(phase, sample_rate, lowest=0.0):
    """Frequency (Hz) and level (dBc) of the largest tone above lowest, clear of the DC lobe"""
    frequencies, levels = tones(phase, sample_rate)
    floor = max(lowest, (WINDOW_HALF_WIDTH + 1) * frequencies[1])
    inside = np.flatnonzero(frequencies >= floor)
    if inside.size == 0:
        raise SpectrumError("no bin lies above the lowest frequency")
    best = inside[np.argmax(levels[inside])]
    return float(frequencies[best]), float(levels[best])
