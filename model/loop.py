"""Edge-by-edge loop"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from model.logic import HALF, MODULUS
from model.plant import PLANT_LATENCY, REFERENCE_PERIOD, Dco, Tdc  # noqa: F401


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
    return (j + delay - 1) * reference_period + tdc.centre(target)


def simulate(logic, dco, tdc, cycles, start_phase_error=0.0, reference_period=REFERENCE_PERIOD,
             code_delay=0.0, before_edge=None, latency=PLANT_LATENCY):
    """Close the loop over cycles feedback edges

    Feedback edge j carries carry c_j and residue r_j, reaches the TDC after
    reference edge j + D - 1 and is read at reference edge j + D, where D is
    the plant latency. The logic's own residue delay is its register and
    need not match D. The first D reference edges have no feedback edge, so
    the logic reads the target code. before_edge(m, logic), when given, is
    called ahead of reference edge m.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    if not all(math.isfinite(x) for x in (start_phase_error, reference_period, code_delay)):
        raise ValueError("start phase error, reference period and code delay must be finite")
    if not isinstance(latency, int) or not 2 <= latency <= 16:
        raise ValueError(f"plant latency {latency!r} must be 2..16 reference edges")
    if tdc.stages != logic.stages:
        raise ValueError("the TDC and the logic disagree on the number of stages")
    if tdc.offset + tdc.stages * tdc.step > reference_period + code_delay:
        raise ValueError("the TDC line is longer than a reference cycle")

    delay, target = latency, logic.target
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


# Closed loop around the whole controller

class LoopPlant:
    """DCO, divider, retimer and TDC around the controller, one reference cycle at a time

    advance(step) takes the controller outputs after reference edge m and
    returns the TDC code read at edge m + 1 and the divclk rising edges in
    between. The fine and coarse codes reach the ring code_delay after the
    edge, and div_mod and ret_sel are taken by the divider edge after the
    falling reference edge. temperature may be changed between cycles.
    """

    def __init__(self, law, tdc, temperature, divider=None, retimer=None, coarse=64, fine=32, modulus=9,
                 start_time=1.3e-9, code_delay=0.3e-9, reference_period=REFERENCE_PERIOD):
        from model.plant import Divider, Retimer

        self.law, self.tdc, self.temperature = law, tdc, temperature
        self.divider = Divider() if divider is None else divider
        self.retimer = Retimer() if retimer is None else retimer
        self.code_delay, self.reference_period = code_delay, reference_period
        self.edge = 0
        self.period = law.period(coarse, fine, temperature)
        self.next_rise = start_time
        self.modulus = modulus
        self.sel = 0
        self.remaining = modulus
        self.held = False
        self.pending_divclk, self.pending_stops = [], []
        self.code = 0
        self.phase = 0.0

    def kick(self, seconds):
        """Delay the ring's next edges, as a phase step"""
        self.next_rise += seconds

    def advance(self, step):
        start = self.edge * self.reference_period
        end = start + self.reference_period
        launch = start + self.reference_period / 2
        retune = start + self.code_delay

        # Hold the divider while restart is high, and release it on the next edge
        if step.restart:
            self.held = True
        elif self.held:
            self.held = False
            self.remaining = self.modulus = step.modulus
            self.next_rise = max(self.next_rise, start)

        duty = self.law.point(self.temperature).duty_error
        period = self.law.period(step.coarse, step.fine, self.temperature)
        retuned = False
        cursor = start
        while True:
            # Retune the ring at the code delay, keeping its phase
            if not retuned and self.next_rise >= retune:
                share = (self.next_rise - retune) / self.period
                self.phase += (retune - cursor) / self.period
                cursor = retune
                self.next_rise = retune + share * period
                self.period, retuned = period, True
            if self.next_rise >= end:
                break
            rise = self.next_rise
            self.next_rise += self.period
            if self.held:
                continue

            # Count down on every rising DCO edge
            self.remaining -= 1
            if self.remaining:
                continue
            divclk = rise + self.divider.delay
            modulus, sel = (step.modulus, step.sel) if divclk >= launch else (self.modulus, self.sel)
            self.remaining = modulus
            self.pending_divclk.append(divclk)

            # Retime on the next rising edge, or on the falling edge after it
            retimed = rise + (1 + self.retimer.periods_late(self.divider, self.period)) * self.period
            if sel:
                stop = retimed + self.period / 2 + duty + self.retimer.fall_delay
            else:
                stop = retimed + self.retimer.rise_delay
            self.pending_stops.append(stop)
        self.phase += (end - cursor) / self.period
        self.modulus, self.sel = step.modulus, step.sel

        # Read the last stop of the cycle, or hold the flops
        count = sum(1 for time in self.pending_divclk if start < time <= end)
        self.pending_divclk = [time for time in self.pending_divclk if time > end]
        inside = [time for time in self.pending_stops if start < time <= end]
        self.pending_stops = [time for time in self.pending_stops if time > end]
        if inside:
            self.code = self.tdc.at(self.temperature).code(inside[-1] - start)
        self.edge += 1
        return self.code, count
