import numpy as np
import pytest

from model.plant import Tdc
from model.scenarios import Blocks, spur_sweep

FIRST = -167e-12


def early_line(first=FIRST):
    """Line whose stages alternate 25.5 and 30.8 ps from a first threshold before the start edge"""
    steps = np.tile([30.8e-12, 25.5e-12], 40)[:79]
    return first + np.r_[0.0, np.cumsum(steps)]


# Sampled line that starts before the start edge

def test_early_line_is_accepted_with_its_own_step():
    delays = early_line()
    tdc = Tdc.sampled(delays)
    print(f"line from {delays[0] * 1e12:.1f} ps, step {tdc.step * 1e12:.2f} ps")
    assert tdc.thresholds[0] == delays[0]
    assert abs(tdc.step - (delays[-1] - delays[0]) / 79) < 1e-18


def test_stop_before_the_start_edge_reads_the_early_stages():
    delays = early_line()
    tdc = Tdc.sampled(delays)
    assert tdc.code(delays[0] - 1e-13) == 0
    assert tdc.code(delays[0] + 1e-13) == 1
    assert tdc.code(delays[3] + 1e-13) == 4
    assert delays[5] < 0 < delays[6]
    assert tdc.code(-1e-13) == 6
    assert tdc.code(delays[40] + 1e-13) == 41


def test_early_line_wraps_on_the_reference_period():
    delays = early_line()
    tdc = Tdc.sampled(delays)
    assert tdc.code(delays[3] + 1e-13 + 10e-9) == 4
    assert tdc.code(delays[3] + 1e-13 - 10e-9) == 4
    assert tdc.code(delays[0] - 1e-13 + 10e-9) == 0


def test_falling_front_empties_an_early_line():
    delays = early_line()
    tdc = Tdc.sampled(delays)
    assert tdc.code(5e-9 + delays[10] + 1e-13) == 0
    assert tdc.code(5e-9 + delays[0] - 1e-13) == 80
    assert tdc.code(9.5e-9) == 0


def test_late_and_early_lines_read_the_same_codes_shifted():
    early = Tdc.sampled(early_line())
    late = Tdc.sampled(early_line(first=200e-12))
    shift = 367e-12
    for delay in np.linspace(-0.1e-9, 2.0e-9, 57):
        assert early.code(delay) == late.code(delay + shift)


@pytest.mark.parametrize("first", [-6e-9, -5e-9])
def test_line_that_starts_before_the_low_time_raises(first):
    with pytest.raises(ValueError):
        Tdc.sampled(early_line(first=first))


def test_line_that_stays_full_into_the_next_cycle_raises():
    Tdc.sampled(early_line(), high_time=7.5e-9)
    with pytest.raises(ValueError):
        Tdc.sampled(early_line(), high_time=8.0e-9)


def test_uniform_line_from_a_negative_fit_offset_reads_before_the_edge():
    tdc = Tdc.from_fit({"step_s": 28e-12, "offset_s": -160e-12})
    assert tdc.code(-160e-12 - 14e-12) == 0
    assert tdc.code(-160e-12 + 14e-12) == 1
    assert tdc.code(-160e-12 + 28e-12 * 30 + 14e-12) == 31


# Spur of an early line

def test_early_uniform_line_gives_the_spur_of_the_uniform_line():
    step = 26e-12
    offset = -180e-12
    blocks = Blocks(tdc_step=step, tdc_offset=offset)
    sampled = Tdc.sampled(offset + step * np.arange(1, 81))
    channels = [999.90234375e6]
    uniform = spur_sweep(blocks, channels, positions=(0.25,))[0]
    line = spur_sweep(blocks, channels, sampled, positions=(0.25,))[0]
    print(f"999.9 MHz: uniform line {uniform[-1]:.2f} dBc, sampled line from -154 ps {line[-1]:.2f} dBc")
    assert abs(uniform[-1] - line[-1]) < 0.01
