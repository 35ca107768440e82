"""Model scenarios"""

from dataclasses import dataclass, replace

from model.gains import BlockFigures, design, g_register
from model.logic import ControlLogic
from model.loop import fcw, simulate
from model.plant import PLANT_LATENCY, REFERENCE_PERIOD, Dco, Tdc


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


def lock(cycles, blocks=Blocks(), start_phase_error=0.0, frequency_error=0.0, preset=32,
         g_scale=1.0, d_offset=0.0, mu_g=8, mu_d=1, delay=3, gains=None,
         logic_class=ControlLogic, before_edge=None, latency=PLANT_LATENCY):
    """Close the loop on a channel from a preset fine code and a phase error

    frequency_error is the relative DCO frequency error at the preset code
    (positive is fast). g and d start at g_scale times the true period in
    TDC steps and d_offset TDC steps off the true duty error. gains is the
    Design whose encoded kp, ki are loaded, by default the one for blocks.
    delay is the logic's residue delay and latency the plant's.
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
    tdc = Tdc(blocks.tdc_step, blocks.stages, blocks.tdc_offset)

    return simulate(logic, dco, tdc, cycles, start_phase_error, blocks.reference_period,
                    blocks.code_delay, before_edge, latency)
