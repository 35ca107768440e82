"""Model scenarios"""

from dataclasses import dataclass, replace

import numpy as np

from model.gains import BlockFigures, design, g_register
from model.logic import MODULUS, STAGES, ControlLogic
from model.loop import fcw, simulate
from model.plant import PLANT_LATENCY, REFERENCE_PERIOD, Dco, Tdc
from model.spectrum import phase_radians, worst_tone

SPUR_OFFSETS = (1 / 1024, 1 / 256, 1 / 64, 1 / 16)
SPUR_TRIM_CYCLES = 2000
SPUR_CYCLES = 4096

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
         logic_class=ControlLogic, before_edge=None, latency=PLANT_LATENCY, tdc=None):
    """Close the loop on a channel from a preset fine code and a phase error

    frequency_error is the relative DCO frequency error at the preset code
    (positive is fast). g and d start at g_scale times the true period in
    TDC steps and d_offset TDC steps off the true duty error. gains is the
    Design whose encoded kp, ki are loaded, by default the one for blocks.
    delay is the logic's residue delay and latency the plant's. tdc, when
    given, replaces the uniform line of blocks (a sampled line).
    """
    integer, fraction = fcw(blocks.frequency, blocks.reference_period)
    channel = (integer + fraction / (1 << 20)) / blocks.reference_period
    figures = blocks.figures()
    gains = design(figures) if gains is None else gains

    # Seed the taps and build the blocks
    logic = logic_class(
        integer, fraction, gains.kp_code, gains.ki_code,
        g=round(g_register(figures) * g_scale),
        d=round((blocks.duty_error / blocks.tdc_step + d_offset) * 64),
        preset=preset, mu_g=mu_g, mu_d=mu_d, delay=delay, stages=blocks.stages)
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


def spur_sweep(blocks, channels=None, tdc=None, positions=SPUR_FINE_POSITIONS):
    """Worst output phase tone of each channel after LMS trim: (channel Hz, fine position, tone Hz, dBc)"""
    channels = spur_channels(blocks.reference_period) if channels is None else channels
    rows = []
    for channel in channels:
        here = blocks.at(channel)
        for position in positions:
            run = lock(SPUR_TRIM_CYCLES + SPUR_CYCLES, here, frequency_error=-here.dco_gain * position / channel,
                       tdc=tdc)
            phase = phase_radians(run.phase_error[SPUR_TRIM_CYCLES:], channel)
            rows.append((channel, position, *worst_tone(phase, 1 / blocks.reference_period)))
    return rows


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
    return worst_row(spur_sweep(blocks, tdc=tdc))[-1]
