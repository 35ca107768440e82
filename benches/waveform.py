"""Waveform reading and edge times"""

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise WaveformError(f"{path} has no data, or its columns do not match its header")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path} holds values that are not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise WaveformError("a waveform needs two equal columns of at least two points")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")
    above = volts > level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    before, after = volts[index], volts[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
