import math

import numpy as np
import pytest

from model.logic import (
    FINE_MAX, FINE_RESIDUE_START, INTEGRATOR_FRACTION, ControlLogic, Controller, ShiftAdd)
from model.scenarios import Blocks, spur_sweep, worst_row
from model.spectrum import phase_radians, worst_tone

ONE = 1 << INTEGRATOR_FRACTION
ZERO = ShiftAdd(0, 0, 0, 0)
RATE = 100e6


def held_logic(level):
    """Logic with zero gains whose integrator holds level (in 1/65536 LSB)"""
    logic = ControlLogic(9, 1000, ZERO, ZERO, g=10240)
    logic.integrator = level
    return logic


def codes_of(logic, cycles):
    return [logic.step(66).fine for _ in range(cycles)]


# Dithered fine code

@pytest.mark.parametrize("level", [round(18.375 * ONE), round(40.7 * ONE), round(0.1 * ONE), round(63.96 * ONE)])
def test_mean_code_follows_the_integrator(level):
    codes = codes_of(held_logic(level), 64)
    mean = sum(codes) / 64
    print(f"integrator {level / ONE:.4f}: mean of 64 codes {mean:.4f}, codes {min(codes)} to {max(codes)}")
    assert abs(mean - level / ONE) <= 1.25 / 64
    assert set(codes) == {level // ONE, level // ONE + 1}


@pytest.mark.parametrize("code", [0, 20, 33, 64])
def test_whole_code_is_not_dithered(code):
    assert codes_of(held_logic(code * ONE), 100) == [code] * 100


def test_first_cycle_rounds_as_before():
    assert codes_of(held_logic(round(20.49 * ONE)), 1) == [20]
    assert codes_of(held_logic(round(20.51 * ONE)), 1) == [21]


def test_clamped_code_keeps_its_residue():
    logic = held_logic(0)
    logic.fine_residue = 77
    assert logic.quantise(-3 * ONE) == (0, 77)
    assert logic.quantise(66 * ONE) == (FINE_MAX, 77)
    assert logic.quantise(5 * ONE + ONE // 4) == (5, 77 + 64)


def test_open_controller_holds_the_residue_at_its_start():
    controller = Controller()
    controller.fine_residue = 3
    controller.write(1, 0b0011)
    controller.step(66, 9)
    controller.step(66, 9)
    assert controller.fine_residue == FINE_RESIDUE_START


# Spur measurement on a known answer

def sawtooth(peak_to_peak, period_cycles, samples=4096):
    """Edge-time sawtooth of a peak-to-peak span (s), rising over period_cycles reference cycles"""
    return peak_to_peak * ((np.arange(samples) / period_cycles) % 1.0 - 0.5)


@pytest.mark.parametrize("channel,span,cycles", [(999.9e6, 28e-12, 29.0), (500.1e6, 37.7e-12, 41.0),
                                                 (750.0e6, 21.8e-12, 17.0)])
def test_sawtooth_gives_the_closed_form_sideband(channel, span, cycles):
    frequency, level = worst_tone(phase_radians(sawtooth(span, cycles), channel), RATE)
    expected = 20 * math.log10(channel * span)
    print(f"{span * 1e12:.1f} ps sawtooth on {channel / 1e6:.1f} MHz: {level:.2f} dBc at {frequency / 1e3:.0f} kHz, "
          f"closed form {expected:.2f} dBc")
    assert abs(frequency - RATE / cycles) < RATE / 4096
    assert abs(level - expected) < 0.1


@pytest.mark.parametrize("order", [(999.9e6, 500.1e6), (500.1e6, 999.9e6)])
def test_worst_channel_is_picked_in_either_order(order):
    rows = [(channel, 0.25, *worst_tone(phase_radians(sawtooth(28e-12, 29.0), channel), RATE)) for channel in order]
    assert worst_row(rows)[0] == 999.9e6
    assert abs(worst_row(rows)[-1] - 20 * math.log10(999.9e6 * 28e-12)) < 0.1


def test_dithered_code_clears_the_near_integer_limit_cycle():
    blocks = Blocks(dco_gain=-0.794e6, tdc_step=28.13e-12, duty_error=-37.6e-12, tdc_offset=-187.7e-12)
    level = spur_sweep(blocks, [999.90234375e6], positions=(0.25,))[0][-1]
    print(f"999.9 MHz on the tt blocks, DCO 0.25 LSB off its code: {level:.2f} dBc")
    assert level < -35


def test_coarser_tdc_raises_the_dithered_spur_on_the_tt_blocks():
    blocks = Blocks(dco_gain=-0.794e6, tdc_step=28.13e-12, duty_error=-37.6e-12, tdc_offset=-187.7e-12)
    channels = [999.90234375e6]
    levels = [worst_row(spur_sweep(blocks.changed(tdc_step=step), channels, positions=(0.5,)))[-1]
              for step in (14.1e-12, 28.13e-12)]
    print(f"999.9 MHz on the tt blocks: {levels[0]:.1f} dBc at 14.1 ps, {levels[1]:.1f} dBc at 28.1 ps")
    assert levels[1] > levels[0] + 4
