"""Loop equations and edge-by-edge loop"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model.logic import HALF, MODULUS

REFERENCE_PERIOD = 10e-9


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


# Blocks

@dataclass(frozen=True)
class Dco:
    """Period law T = k (base + n) over the fine code n, coarse code fixed

    duty_error is how late the falling edge comes after half a period (s).
    """

    k: float
    base: float
    duty_error: float = 0.0

    @classmethod
    def tuned(cls, frequency, gain, code, duty_error=0.0):
        """DCO running at frequency on fine code code, with K_DCO = gain (Hz per LSB, negative)"""
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"DCO frequency {frequency!r} must be positive")
        if not (math.isfinite(gain) and gain < 0):
            raise ValueError(f"K_DCO {gain!r} must be negative: more fine code lowers the frequency")
        k = -gain / frequency ** 2
        return cls(k, 1 / (frequency * k) - code, duty_error)

    def period(self, code):
        return self.k * (self.base + code)

    def frequency(self, code):
        return 1 / self.period(code)


@dataclass(frozen=True)
class Tdc:
    step: float
    stages: int = 80
    offset: float = 0.0

    def __post_init__(self):
        if not (math.isfinite(self.step) and self.step > 0):
            raise ValueError(f"TDC step {self.step!r} must be positive")
        if not math.isfinite(self.offset):
            raise ValueError("TDC offset must be finite")

    def code(self, delay):
        """Code of a stop edge delay seconds after the start edge"""
        return min(max(math.floor((delay - self.offset) / self.step), 0), self.stages)


def fcw(frequency, reference_period=REFERENCE_PERIOD):
    """Integer part and 20-bit fraction of a channel"""
    ratio = frequency * reference_period
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"channel {frequency!r} Hz is not a positive frequency")
    integer = math.floor(ratio)
    fraction = round((ratio - integer) * MODULUS)
    if fraction == MODULUS:
        integer, fraction = integer + 1, 0
    if not 5 <= integer <= 10:
        raise ValueError(f"channel {frequency} Hz needs integer part {integer}, outside 5..10")
    return integer, fraction


class PhaseTrack:
    """DCO phase in cycles, piecewise linear in time"""

    def __init__(self, time, phase, period):
        self.times, self.phases, self.periods = [time], [phase], [period]

    def phase_at(self, time):
        return self.phases[-1] + (time - self.times[-1]) / self.periods[-1]

    def retune(self, time, period):
        if time < self.times[-1]:
            raise ValueError("the DCO can only be retuned forward in time")
        self.phases.append(self.phase_at(time))
        self.times.append(time)
        self.periods.append(period)

    def time_at(self, phase):
        i = max(bisect.bisect_right(self.phases, phase) - 1, 0)
        return self.times[i] + (phase - self.phases[i]) * self.periods[i]

    def times_at(self, phases):
        phases = np.asarray(phases, float)
        i = np.maximum(np.searchsorted(self.phases, phases, side="right") - 1, 0)
        return np.asarray(self.times)[i] + (phases - np.asarray(self.phases)[i]) * np.asarray(self.periods)[i]


@dataclass
class Run:
    """One value per feedback edge, taken at the reference edge that reads its code

    phase_error is the cancelled phase error: the time of the feedback edge
    relative to the lock point after removing its residue lead r' T and the
    duty error of the falling-edge path. Positive means late.
    """

    code: np.ndarray
    error: np.ndarray
    fine: np.ndarray
    frequency: np.ndarray
    phase_error: np.ndarray
    g: np.ndarray
    d: np.ndarray
    lead: np.ndarray
    sel: np.ndarray
    reference_period: float


def lock_point(j, delay, tdc, target, reference_period):
    """Time at which feedback edge j lands on the middle of code target"""
    return (j + delay - 1) * reference_period + tdc.offset + (target + 0.5) * tdc.step


def simulate(logic, dco, tdc, cycles, start_phase_error=0.0, reference_period=REFERENCE_PERIOD,
             code_delay=0.0, before_edge=None):
    """Close the loop over cycles feedback edges

    Feedback edge j carries carry c_j and residue r_j, reaches the TDC after
    reference edge j + D - 1 and is read at reference edge j + D. The first D
    reference edges have no feedback edge, so the logic reads the target code.
    before_edge(m, logic), when given, is called ahead of reference edge m.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    if not all(math.isfinite(x) for x in (start_phase_error, reference_period, code_delay)):
        raise ValueError("start phase error, reference period and code delay must be finite")
    if tdc.stages != logic.stages:
        raise ValueError("the TDC and the logic disagree on the number of stages")
    if tdc.offset + tdc.stages * tdc.step > reference_period + code_delay:
        raise ValueError("the TDC line is longer than a reference cycle")

    delay, target = logic.delay, logic.target
    ratio = logic.integer + logic.fraction / MODULUS
    period = reference_period / ratio

    # Start the DCO with edge 0 late by the start phase error
    anchor = lock_point(0, delay, tdc, target, reference_period)
    anchor_phase = 1 + ratio - start_phase_error / period
    track = PhaseTrack(0.0, anchor_phase - anchor / dco.period(logic.fine), dco.period(logic.fine))

    count = 0
    divider_phase, residues, selects = [], [], []
    code, error, fine, g, d = (np.zeros(cycles, int) for _ in range(5))

    for m in range(cycles + delay):
        j = m - delay

        # Time the feedback edge read at this reference edge
        if j < 0:
            q = target
        else:
            edge = track.time_at(divider_phase[j]) + dco.duty_error * selects[j]
            q = tdc.code(edge - (m - 1) * reference_period)

        # Clock the logic
        if before_edge is not None:
            before_edge(m, logic)
        out = logic.step(q)

        # Retime the new divider edge on the next rising DCO edge or the falling edge after it
        count += out.modulus
        divider_phase.append(count + 1 + 0.5 * out.sel)
        residues.append(logic.phase)
        selects.append(out.sel)
        track.retune(m * reference_period + code_delay, dco.period(out.fine))

        if j >= 0:
            code[j], error[j], fine[j] = q, logic.error, logic.fine
            g[j], d[j] = logic.g, logic.d

    # Time every edge again on the whole phase track
    residues = np.asarray(residues[:cycles])
    selects = np.asarray(selects[:cycles])
    lead = (residues & (HALF - 1)) / MODULUS
    edges = track.times_at(divider_phase[:cycles]) + dco.duty_error * selects
    ideal = lock_point(np.arange(cycles), delay, tdc, target, reference_period) - lead * period \
        + dco.duty_error * selects

    return Run(code=code, error=error, fine=fine,
               frequency=1 / dco.period(fine.astype(float)),
               phase_error=edges - ideal, g=g, d=d, lead=lead, sel=selects,
               reference_period=reference_period)


def settling_cycle(phase_error, limit):
    """First cycle from which every |phase error| stays below limit, or None"""
    phase_error = np.asarray(phase_error, float)
    if phase_error.ndim != 1 or phase_error.size == 0:
        raise ValueError("settling needs a non-empty series")
    if not np.all(np.isfinite(phase_error)):
        raise ValueError("phase error holds values that are not finite")
    if not (math.isfinite(limit) and limit > 0):
        raise ValueError(f"settling limit {limit!r} must be positive")
    outside = np.flatnonzero(np.abs(phase_error) >= limit)
    if outside.size == 0:
        return 0
    if outside[-1] == phase_error.size - 1:
        return None
    return int(outside[-1] + 1)
