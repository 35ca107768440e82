"""Model scenarios"""

import copy
from dataclasses import dataclass, replace

import numpy as np

from model.gains import BlockFigures, design, g_register, response
from model.logic import (
    CONTROL, FCW, G_FRACTION, INTEGRATOR_FRACTION, LMS, MODULUS, RESET_REGISTERS, STAGES, TRACK,
    ControlLogic, Controller, ShiftAdd)
from model.loop import LoopPlant, fcw, simulate
from model.plant import PLANT_LATENCY, REFERENCE_PERIOD, Dco, Tdc
from model.spectrum import phase_radians, worst_tone

BANDWIDTH_LIMITS = (2e6, 4e6)
RESPONSE_CHANNELS = (500e6, 750e6, 1000e6)

# Cold-start training channel. Near 0.3, F and 2F stay at least 1/16 from an integer, so neither tap freezes,
# and 0.3014 rather than 0.3 gives a residue pattern that walks across the TDC steps. Over the ten residues
# of F = 0.3 the quantisation error repeats and biases g by 3 to 5%.
TRAINING_FRACTION = 316000 / MODULUS
LMS_CYCLES = 6000
LMS_FINAL_CYCLES = 1000
G_TOLERANCE = 0.03
D_TOLERANCE = 0.5

SPUR_OFFSETS = (1 / 1024, 1 / 256, 1 / 64, 1 / 16)
SPUR_TRIM_CYCLES = 2000
SPUR_CYCLES = 16384

# The tdc bench's mismatch sweep keeps 4,096 cycles a run to hold its CPU time, so it does not resolve
# the f_ref/1024 tone of the N +- 1/1024 channels.
MISMATCH_SPUR_CYCLES = 4096

# A channel that falls exactly on a fine code never moves the code, so every channel is also run
# with the DCO this many fine LSB off it.
SPUR_FINE_POSITIONS = (0.25, 0.5, 0.75)


@dataclass(frozen=True)
class Blocks:
    """Block figures of one corner as the model uses them"""

    frequency: float = 990.1e6
    dco_gain: float = -1e6
    tdc_step: float = 25e-12
    duty_error: float = 10e-12
    stages: int = 80
    tdc_offset: float = 0.0
    code_delay: float = 0.0
    reference_period: float = REFERENCE_PERIOD

    def figures(self, latency=2):
        return BlockFigures(self.dco_gain, self.frequency, self.tdc_step, self.reference_period, latency)

    def changed(self, **changes):
        return replace(self, **changes)

    def at(self, frequency):
        """Same blocks on another channel: K_DCO = k f^2 scales with the square of the frequency"""
        return replace(self, frequency=frequency, dco_gain=self.dco_gain * (frequency / self.frequency) ** 2)


def lock(cycles, blocks=Blocks(), start_phase_error=0.0, frequency_error=0.0, preset=32,
         g_scale=1.0, d_offset=0.0, mu_g=8, mu_d=1, delay=3, gains=None,
         logic_class=ControlLogic, before_edge=None, latency=PLANT_LATENCY, tdc=None, acquire=0, taps=None):
    """Close the loop on a channel from a preset fine code and a phase error

    frequency_error is the relative DCO frequency error at the preset code
    (positive is fast). g and d start at g_scale times the true period in
    TDC steps and d_offset TDC steps off the true duty error. gains is the
    Design whose encoded kp, ki are loaded, by default the one for blocks.
    delay is the logic's residue delay and latency the plant's. tdc, when
    given, replaces the uniform line of blocks (a sampled line). acquire is
    the length of the acquisition gear in reference cycles. taps, when given,
    are the g and d register words to start from instead.
    """
    integer, fraction = fcw(blocks.frequency, blocks.reference_period)
    channel = (integer + fraction / (1 << 20)) / blocks.reference_period
    figures = blocks.figures()
    gains = design(figures) if gains is None else gains

    # Seed the taps and build the blocks
    if taps is None:
        taps = round(g_register(figures) * g_scale), round((blocks.duty_error / blocks.tdc_step + d_offset) * 64)
    logic = logic_class(
        integer, fraction, gains.kp_code, gains.ki_code, g=taps[0], d=taps[1],
        preset=preset, mu_g=mu_g, mu_d=mu_d, delay=delay, stages=blocks.stages, acquire_cycles=acquire)
    dco = Dco.tuned(channel * (1 + frequency_error), blocks.dco_gain, preset, blocks.duty_error)
    if tdc is None:
        tdc = Tdc(blocks.tdc_step, blocks.stages, blocks.tdc_offset, blocks.reference_period)

    return simulate(logic, dco, tdc, cycles, start_phase_error, blocks.reference_period,
                    blocks.code_delay, before_edge, latency)


def spur_channels(reference_period=REFERENCE_PERIOD):
    """Channels from 0.5 to 1.0 GHz with fractions near 0, 1/2 and 1, and 990.1 MHz"""
    ratios = {9 + 944767 / MODULUS}
    for integer in range(5, 10):
        for offset in SPUR_OFFSETS:
            ratios.update({integer + offset, integer + 1 - offset})
        ratios.update({integer + 0.5 - 1 / 256, integer + 0.5 + 1 / 256})
    return [ratio / reference_period for ratio in sorted(ratios)]


def spur_sweep(blocks, channels=None, tdc=None, positions=SPUR_FINE_POSITIONS, held=None, cycles=SPUR_CYCLES):
    """Worst output phase tone of each channel after LMS trim: (channel Hz, fine position, tone Hz, dBc)

    held(channel), when given, returns the taps and gains that the controller sets on a change to the
    channel, and the loop starts from them. Otherwise it starts from the true taps and the gains
    designed for the blocks.
    """
    channels = spur_channels(blocks.reference_period) if channels is None else channels
    rows = []
    for channel in channels:
        here = blocks.at(channel)
        taps, gains = (None, None) if held is None else held(channel)
        for position in positions:
            run = lock(SPUR_TRIM_CYCLES + cycles, here, frequency_error=-here.dco_gain * position / channel,
                       tdc=tdc, gains=gains, taps=taps)
            phase = phase_radians(run.phase_error[SPUR_TRIM_CYCLES:], channel)
            rows.append((channel, position, *worst_tone(phase, 1 / blocks.reference_period)))
    return rows


@dataclass(frozen=True)
class HeldGains:
    kp_code: ShiftAdd
    ki_code: ShiftAdd


def held_taps(loop, channel, cycles=SPUR_TRIM_CYCLES):
    """g and d words and the gains that the controller holds once it has locked on channel after its cold
    start and run on it for cycles more, which lets the LMS and the tracking updates act"""
    loop = copy.deepcopy(loop)
    if channel_word(channel, loop.tdc.reference_period) != loop.controller.registers[FCW]:
        loop.change_channel(channel)
    loop.run(cycles)
    controller = loop.controller
    return (controller.g, controller.d), HeldGains(controller.kp, controller.ki)


def worst_row(rows):
    """Row with the highest level, the level being its last entry"""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to pick the worst from")
    return max(rows, key=lambda row: row[-1])


def worst_spur_dbc(blocks, stage_delays=None):
    """Worst fractional spur over the channel set (dBc)

    stage_delays are the K threshold delays (s) of a sampled TDC line from
    its start edge. The loop gains are designed on their mean step.
    """
    tdc = None
    if stage_delays is not None:
        if len(stage_delays) != STAGES:
            raise ValueError(f"a sampled line needs {STAGES} stage delays, got {len(stage_delays)}")
        tdc = Tdc.sampled(stage_delays, blocks.reference_period)
        blocks = blocks.changed(tdc_step=tdc.step, stages=tdc.stages, tdc_offset=tdc.offset)
    return worst_row(spur_sweep(blocks, tdc=tdc, cycles=MISMATCH_SPUR_CYCLES))[-1]


# Loop response after gain trim

def worst_bandwidth(values, limits=BANDWIDTH_LIMITS):
    """The bandwidth with the least margin to either limit"""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ValueError("no finite bandwidths to pick the worst from")
    low, high = limits
    return min(values, key=lambda value: min(value - low, high - value))


def held_response(loop):
    """Bandwidth (Hz) and peaking (dB) of the loop on the gain words that the controller holds, with the
    plant's own K_DCO at the codes it runs and its own TDC step"""
    controller, plant = loop.controller, loop.plant
    channel = (controller.integer + controller.fraction / MODULUS) / plant.reference_period
    level = controller.integrator / (1 << INTEGRATOR_FRACTION)
    dco_gain = -plant.law.point(plant.temperature).unit_period(controller.coarse, level) * channel ** 2
    figures = BlockFigures(dco_gain, channel, plant.tdc.step, plant.reference_period)
    return response(figures, controller.kp.value, controller.ki.value)


def response_sweep(loop, channels=RESPONSE_CHANNELS):
    """Rows of (channel, bandwidth, peaking) after the cold start that loop has made and after a change
    to each channel, with the worst bandwidth and peaking over them"""
    loop = copy.deepcopy(loop)
    rows = []
    for channel in (None, *channels):
        if channel is not None:
            loop.change_channel(channel)
        controller = loop.controller
        rows.append(((controller.integer + controller.fraction / MODULUS) / loop.plant.reference_period,
                     *held_response(loop)))
    width = worst_bandwidth([row[1] for row in rows])
    return width, max(row[2] for row in rows), rows


# LMS convergence from cold start

def converged_cycle(g, d, true_g, true_d, final_cycles=LMS_FINAL_CYCLES, g_tolerance=G_TOLERANCE,
                    d_tolerance=D_TOLERANCE):
    """First cycle from which g stays within g_tolerance of true_g (relative) and d within d_tolerance
    TDC steps of true_d to the end of the run, or None when that leaves less than final_cycles of it;
    g and d in register units (1/256 and 1/64 step), true_g and true_d in TDC steps"""
    g, d = np.asarray(g, float) / (1 << G_FRACTION), np.asarray(d, float) / 64
    if g.ndim != 1 or g.shape != d.shape or g.size <= final_cycles:
        raise ValueError(f"convergence needs two equal series longer than {final_cycles} cycles")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(d))):
        raise ValueError("the tap series hold values that are not finite")
    if not (np.isfinite(true_g) and true_g > 0 and np.isfinite(true_d)):
        raise ValueError(f"true taps {true_g!r} and {true_d!r} must be finite, g positive")
    outside = np.flatnonzero((np.abs(g - true_g) > g_tolerance * true_g) | (np.abs(d - true_d) > d_tolerance))
    if outside.size == 0:
        return 0
    if outside[-1] >= g.size - final_cycles:
        return None
    return int(outside[-1] + 1)


def lms_convergence(blocks, cycles=LMS_CYCLES):
    """Cycles for both taps to train from their reset seeds to the plant's own on the cold-start
    channel, or None, and the run with the true g and d in TDC steps"""
    integer = int(blocks.frequency * blocks.reference_period)
    integer = min(max(integer, 5), 9)
    here = blocks.at((integer + TRAINING_FRACTION) / blocks.reference_period)
    figures = here.figures()
    run = lock(cycles, here, 0.0, frequency_error=-here.dco_gain * 0.5 / here.frequency,
               taps=(RESET_REGISTERS[LMS] & 0xFFFF, 0))
    true_g, true_d = figures.g, here.duty_error / here.tdc_step
    return converged_cycle(run.g, run.d, true_g, true_d), run, true_g, true_d


# Closed loop around the whole controller

CALIBRATE = 0b110101
COLD_START_CYCLES = 40000
RELOCK_CYCLES = 1000
FREQUENCY_WINDOW = 100
PHASE_LIMIT = 100e-12
FREQUENCY_LIMIT = 100e-6

# Channel changes over the range in both directions: full-range, integer, near-integer and fractional
RELOCK_CHANNELS = (500.0e6, 1000.0e6, 743.17e6, (6 + 1 / 1024) * 100e6, 899.9e6, 533.3e6, 990.1e6,
                   (5 + 1 / 1024) * 100e6)

# Before each change the ring is delayed by a share of the reference period, so that the first
# codes come from anywhere in it
RELOCK_KICKS = (0.0, 2.9e-9, 6.1e-9, 7.6e-9, 4.4e-9, 9.3e-9, 1.7e-9, 5.3e-9)

RAMP_SPAN = (-40.0, 125.0)
RAMP_CYCLES = 20000
RAMP_CHANNELS = (500.0e6, 1000.0e6)
SWING_CHANNELS = (500.0e6, 1000.0e6)
LOCK_SETTLE = 200
TRACK_STATE = TRACK
CLOSE_DELAY_LIMIT = 4


def channel_word(frequency, reference_period=REFERENCE_PERIOD):
    integer, fraction = fcw(frequency, reference_period)
    return integer << 20 | fraction


def controller_registers(frequency=990.1e6, reference_period=REFERENCE_PERIOD):
    """Register words of the datasheet's cold start on frequency before CONTROL: the channel alone, with
    every other register at its reset value"""
    return {FCW: channel_word(frequency, reference_period)}


@dataclass
class Trace:
    """One value per reference edge of a closed-loop run"""

    error: list
    saturated: list
    count: list
    phase: list
    lock: list
    coarse: list
    fine: list
    state: list

    @classmethod
    def empty(cls):
        return cls([], [], [], [], [], [], [], [])


class ColdStartError(ValueError):
    """The controller ended its cold start without lock"""


class ChannelChangeError(ColdStartError):
    """The controller did not lock on a new channel"""


class ClosedLoop:
    """Controller and plant, run one reference edge at a time"""

    def __init__(self, law, tdc, temperature, divider=None, retimer=None, registers=None):
        self.controller = Controller(registers)
        self.plant = LoopPlant(law, tdc, temperature, divider, retimer, reference_period=tdc.reference_period)
        self.tdc = tdc
        self.code, self.count = 0, 0
        self.last = None

    def run(self, cycles, until=None, temperature=None, trace=None):
        """Run up to cycles edges; stop after the first whose outputs satisfy until. temperature(m), when
        given, sets the plant's temperature before edge m. Returns the edges run."""
        for taken in range(cycles):
            if temperature is not None:
                self.plant.temperature = temperature(taken)
            step = self.controller.step(self.code, self.count)
            if trace is not None:
                trace.error.append(self.controller.error)
                trace.saturated.append(self.controller.saturated)
                trace.count.append(self.count)
                trace.phase.append(self.plant.phase)
                trace.lock.append(step.lock)
                trace.coarse.append(step.coarse)
                trace.fine.append(step.fine)
                trace.state.append(step.state)
            self.code, self.count = self.plant.advance(step)
            self.last = step
            if until is not None and until(step):
                return taken + 1
        return cycles

    def write(self, address, data):
        self.controller.write(address, data)

    def change_channel(self, channel, limit=RELOCK_CYCLES):
        """Write the channel word and run until the loop tracks in lock on it; returns the edges run

        The step after the write still shows the old channel's lock, so the run first waits for the
        controller to leave tracking.
        """
        self.write(FCW, channel_word(channel, self.tdc.reference_period))
        left = self.run(CLOSE_DELAY_LIMIT, until=lambda step: step.state != TRACK_STATE)
        if self.last.state == TRACK_STATE:
            raise ChannelChangeError(f"the controller kept tracking {left} cycles after the change to "
                                     f"{channel / 1e6:.2f} MHz")
        taken = self.run(limit, until=lambda step: step.lock and step.state == TRACK_STATE)
        if not (self.last.lock and self.last.state == TRACK_STATE):
            raise ChannelChangeError(f"no lock on {channel / 1e6:.2f} MHz within {limit} cycles (state "
                                     f"{self.last.state})")
        return left + taken

    def cold_start(self, limit=COLD_START_CYCLES):
        self.write(CONTROL, CALIBRATE)
        taken = self.run(limit, until=lambda step: step.lock or step.cal_fail)
        if not self.last.lock:
            raise ColdStartError(f"cold start ended without lock after {taken} cycles (cal_fail {self.last.cal_fail}, "
                             f"state {self.last.state})")
        return taken


def settled_cycle(trace, channel, reference_period=REFERENCE_PERIOD, window=FREQUENCY_WINDOW):
    """First edge from which, to the end of the run, the plant's phase error stays below 100 ps and the
    mean frequency over every whole window from there lies within 100 ppm of channel, or None when that
    leaves less than two windows of the run

    The phase error is the DCO phase at each reference edge against the channel, in time, from its mean
    over the last window, where the loop has come to rest. The mean frequency is taken over window
    reference cycles (1 us) because the fine code dithers by one LSB (0.05 to 0.1%) and a shorter mean
    measures the dither rather than the lock.
    """
    phase = np.asarray(trace.phase, float)
    if phase.ndim != 1 or phase.size <= 2 * window:
        raise ValueError("the run is too short to judge its settling")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the run holds values that are not finite")
    if not (np.isfinite(channel) and channel > 0):
        raise ValueError(f"channel {channel!r} must be a positive frequency")

    # Phase against the channel and the frequency over each window
    drift = phase - np.arange(phase.size) * channel * reference_period
    error = np.abs(drift - drift[-window:].mean()) / channel
    frequency = (phase[window:] - phase[:-window]) / (window * reference_period)

    # Find the last edge outside either limit
    good = error < PHASE_LIMIT
    good[:-window] &= np.abs(frequency / channel - 1) < FREQUENCY_LIMIT
    bad = np.flatnonzero(~good)
    settled = 0 if bad.size == 0 else int(bad[-1] + 1)
    return settled if settled <= phase.size - 2 * window else None


def cold_started(law, tdc, temperature, divider=None, retimer=None):
    """Controller and plant after a cold start on 990.1 MHz at temperature; tdc may be a line over
    temperature"""
    registers = controller_registers(reference_period=tdc.reference_period)
    loop = ClosedLoop(law, tdc, temperature, divider, retimer, registers)
    loop.cold_start()
    return loop


def relock_time(loop, channel, cycles=RELOCK_CYCLES):
    """Time (s) from writing channel to a settled loop, or None"""
    loop.write(FCW, channel_word(channel, loop.tdc.reference_period))
    trace = Trace.empty()
    loop.run(cycles, trace=trace)
    settled = settled_cycle(trace, fcw_frequency(channel, loop.tdc.reference_period), loop.tdc.reference_period)
    return None if settled is None else settled * loop.tdc.reference_period


def relock_sweep(loop, cycles=RELOCK_CYCLES):
    """Relock time (s, or None) of each channel change after a cold start: rows of (from, to, time)"""
    loop = copy.deepcopy(loop)
    rows, previous = [], 990.1e6
    for channel, kick in zip(RELOCK_CHANNELS, RELOCK_KICKS):
        loop.plant.kick(kick)
        rows.append((previous, channel, relock_time(loop, channel, cycles)))
        previous = channel
    return rows


def swing_relock(loop, end, before, after, cycles=RELOCK_CYCLES, full_ramp=RAMP_CYCLES):
    """Relock time (s, or None) of a change from before to after, made once the loop has held before
    through a ramp from its own temperature to end at the rate of a full-range ramp of full_ramp cycles"""
    loop = copy.deepcopy(loop)
    loop.change_channel(before)
    loop.run(LOCK_SETTLE)
    begin = loop.plant.temperature
    ramp_cycles = round(abs(end - begin) / (RAMP_SPAN[1] - RAMP_SPAN[0]) * full_ramp)
    if ramp_cycles:
        loop.run(ramp_cycles, temperature=lambda m: begin + (end - begin) * (m + 1) / ramp_cycles)
    return relock_time(loop, after, cycles)


def swing_sweep(loop, ends=RAMP_SPAN, channels=SWING_CHANNELS, cycles=RELOCK_CYCLES, full_ramp=RAMP_CYCLES):
    """Relock after a ramp to each temperature end on each channel and a change to every other channel:
    rows of (end, from, to, time)"""
    rows = []
    for end in ends:
        for before in channels:
            for after in channels:
                if after != before:
                    rows.append((end, before, after, swing_relock(loop, end, before, after, cycles, full_ramp)))
    return rows


def fcw_frequency(channel, reference_period=REFERENCE_PERIOD):
    integer, fraction = fcw(channel, reference_period)
    return (integer + fraction / MODULUS) / reference_period


def cycle_slips(phase, channel, reference_period=REFERENCE_PERIOD):
    """Cycle slips of a run from the DCO phase (cycles) at each reference edge

    The phase error against the channel, in DCO cycles from the first edge, is rounded to the nearest
    whole cycle, and every cycle by which that whole number changes is a slip. A divclk edge that falls on the
    reference edge where the count is taken moves one count to the next cycle and the phase not at all,
    so it is no slip.
    """
    phase = np.asarray(phase, float)
    if phase.ndim != 1 or phase.size < 2:
        raise ValueError("a slip count needs the phase of two edges or more")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase holds values that are not finite")
    if not (np.isfinite(channel) and channel > 0 and np.isfinite(reference_period) and reference_period > 0):
        raise ValueError(f"channel {channel!r} and reference period {reference_period!r} must be positive")
    error = phase - phase[0] - np.arange(phase.size) * channel * reference_period
    return int(np.abs(np.diff(np.rint(error))).sum())


# The nearest channels to both ends where a tap freezes, on which the residue walks slowly through the
# whole TDC span
NEAR_INTEGER_CHANNELS = ((5 + 1 / 1024) * 100e6, (10 - 1 / 1024) * 100e6)


def ramp_phase_error(error, steps):
    """Largest phase error (s) of a run from its cancelled errors (1/64 TDC step) and the TDC step (s) of
    each cycle, which moves with temperature"""
    error, steps = np.asarray(error, float), np.broadcast_to(np.asarray(steps, float), np.shape(error))
    if error.ndim != 1 or error.size == 0:
        raise ValueError("the phase error needs a non-empty series of cancelled errors")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(steps)) and np.all(steps > 0)):
        raise ValueError("the errors must be finite and the TDC steps finite and positive")
    return float(np.max(np.abs(error) / 64 * steps))


def ramp(law, tdc, channel, heating, divider=None, retimer=None, cycles=RAMP_CYCLES, started=None):
    """Slips, the largest phase error (s) and the band switches through a full-range temperature ramp
    on a channel, and the run

    The loop calibrates on 990.1 MHz at the starting end, or starts from a copy of started, a loop that
    did so, and changes to the channel, then the temperature moves linearly to the other end over cycles
    reference cycles. tdc may be a line over temperature. Slips are counted on the DCO phase against the
    channel word. A saturated code counts as the saturation error.
    """
    low, high = RAMP_SPAN
    begin, end = (low, high) if heating else (high, low)
    if started is None:
        loop = cold_started(law, tdc, begin, divider, retimer)
    elif started.plant.temperature != begin:
        raise ValueError(f"the started loop is at {started.plant.temperature} C, not at {begin} C")
    else:
        loop = copy.deepcopy(started)
    loop.change_channel(channel)
    loop.run(LOCK_SETTLE)
    trace = Trace.empty()
    temperatures = begin + (end - begin) * np.arange(cycles) / cycles
    loop.run(cycles, temperature=lambda m: temperatures[m], trace=trace)
    slips = cycle_slips(trace.phase, fcw_frequency(channel, tdc.reference_period), tdc.reference_period)
    error = ramp_phase_error(trace.error, [tdc.at(temperature).step for temperature in temperatures])
    switches = int(np.count_nonzero(np.diff(trace.coarse)))
    return slips, error, switches, trace


def ramp_sweep(law, tdc, divider=None, retimer=None, channels=RAMP_CHANNELS + NEAR_INTEGER_CHANNELS,
               cycles=RAMP_CYCLES):
    """Rows of (channel, heating, slips, largest phase error, band switches) over the channels, heating and
    cooling, with one cold start at each end"""
    rows = []
    for heating in (True, False):
        started = cold_started(law, tdc, RAMP_SPAN[0] if heating else RAMP_SPAN[1], divider, retimer)
        for channel in channels:
            slips, error, switches, _ = ramp(law, tdc, channel, heating, divider, retimer, cycles, started)
            rows.append((channel, heating, slips, error, switches))
    return rows
