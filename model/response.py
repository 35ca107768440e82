"""Loop response in the z-domain"""

import math

import numpy as np

from model.plant import REFERENCE_PERIOD


# Loop equations
#
# Gains are per reference cycle. proportional = Kv kp and integral = Kv ki,
# where Kv is the feedback edge shift in TDC steps that one fine LSB causes
# over one reference cycle. The fine code moves latency cycles after the
# code it answers, and the TDC samples alpha of a cycle after that move.

def filter_response(z, proportional, integral):
    return proportional + integral / (1 - 1 / z)


def dco_response(z, alpha):
    return (alpha + (1 - alpha) / z) / (1 - 1 / z)


def open_loop(z, proportional, integral, latency=2, alpha=0.0):
    return filter_response(z, proportional, integral) * dco_response(z, alpha) * z ** -latency


def closed_loop(z, proportional, integral, latency=2, alpha=0.0):
    gain = open_loop(z, proportional, integral, latency, alpha)
    return gain / (1 + gain)


def characteristic(proportional, integral, latency=2, alpha=0.0):
    """Coefficients of (z-1)^2 z^latency + ((P+I) z - P) (alpha z + 1 - alpha)"""
    poles = np.polymul([1.0, -2.0, 1.0], np.r_[1.0, np.zeros(latency)])
    zeros = np.polymul([proportional + integral, -proportional], [alpha, 1 - alpha])
    return np.polyadd(poles, zeros)


def stable(proportional, integral, latency=2, alpha=0.0):
    return bool(np.max(np.abs(np.roots(characteristic(proportional, integral, latency, alpha)))) < 1)


def frequency_grid(reference_period=REFERENCE_PERIOD, points=4000):
    return np.logspace(3, math.log10(0.5 / reference_period), points)


def closed_loop_db(frequencies, proportional, integral, latency=2, alpha=0.0,
                   reference_period=REFERENCE_PERIOD):
    z = np.exp(2j * np.pi * np.asarray(frequencies, float) * reference_period)
    return 20 * np.log10(np.abs(closed_loop(z, proportional, integral, latency, alpha)))


def phase_step_response(cycles, proportional, integral, latency=2, alpha=0.0):
    """Phase error per feedback edge after a unit phase step at edge 0, linear loop"""
    phase = np.zeros(cycles)
    shift = np.zeros(cycles + 1)
    total = 0.0
    for j in range(cycles):
        if j:
            phase[j] = phase[j - 1] + (1 - alpha) * shift[j - 1] + alpha * shift[j]
        else:
            phase[j] = 1.0

        # Answer edge j latency edges later
        total += phase[j]
        if j + latency < cycles + 1:
            shift[j + latency] = -(proportional * phase[j] + integral * total)
    return phase


def bandwidth(frequencies, gain_db):
    """Frequency at which gain_db falls through -3 dB, interpolated on log f"""
    frequencies, gain_db = np.asarray(frequencies, float), np.asarray(gain_db, float)
    if frequencies.ndim != 1 or frequencies.shape != gain_db.shape or frequencies.size < 2:
        raise ValueError("bandwidth needs two equal columns of at least two points")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain_db))):
        raise ValueError("bandwidth input holds values that are not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    below = np.flatnonzero((gain_db[:-1] >= -3) & (gain_db[1:] < -3))
    if below.size == 0:
        raise ValueError("response never falls through -3 dB")
    i = below[0]
    share = (-3 - gain_db[i]) / (gain_db[i + 1] - gain_db[i])
    return float(np.exp(np.log(frequencies[i]) + share * np.log(frequencies[i + 1] / frequencies[i])))


def peaking(gain_db):
    gain_db = np.asarray(gain_db, float)
    if gain_db.size == 0 or not np.all(np.isfinite(gain_db)):
        raise ValueError("peaking needs a finite, non-empty response")
    return float(max(0.0, gain_db.max()))
