import numpy as np
import pytest

from model.logic import Step
from model.loop import LoopPlant
from model.plant import DcoLaw, LawPoint, Tdc
from model.scenarios import (
    TRAINING_FRACTION, Blocks, Trace, converged_cycle, cycle_slips, fcw_frequency, lms_convergence, response_after_trim,
    settled_cycle, worst_bandwidth)


# Worst bandwidth and peaking

@pytest.mark.parametrize("values", [[2.3e6, 3.1e6], [3.1e6, 2.3e6]])
def test_worst_bandwidth_is_nearest_the_lower_limit_in_either_order(values):
    assert worst_bandwidth(values) == 2.3e6


@pytest.mark.parametrize("values", [[2.9e6, 3.8e6], [3.8e6, 2.9e6]])
def test_worst_bandwidth_is_nearest_the_upper_limit_in_either_order(values):
    assert worst_bandwidth(values) == 3.8e6


def test_worst_bandwidth_outside_the_limits_wins():
    assert worst_bandwidth([1.5e6, 2.2e6, 3.9e6]) == 1.5e6
    assert worst_bandwidth([4.5e6, 2.1e6]) == 4.5e6


@pytest.mark.parametrize("values", [[], [float("nan"), 3e6]])
def test_garbled_bandwidths_raise(values):
    with pytest.raises(ValueError):
        worst_bandwidth(values)


@pytest.mark.parametrize("channels", [(500e6, 1000e6), (1000e6, 500e6)])
def test_response_takes_the_worst_channel_in_either_order(channels):
    blocks = Blocks(tdc_step=34e-12)
    width, peak, rows = response_after_trim(blocks, channels)
    print(f"{width / 1e6:.2f} MHz, {peak:.2f} dB over {[round(row[0] / 1e6) for row in rows]} MHz")
    assert width == min(row[1] for row in rows)
    assert peak == max(row[3] for row in rows)
    assert 2e6 < width < 2.5e6 and 1.5 < peak < 2


def test_gains_designed_on_a_doubled_k_dco_keep_the_response():
    width, _, _ = response_after_trim(Blocks(tdc_step=26e-12))
    doubled, _, _ = response_after_trim(Blocks(tdc_step=26e-12, dco_gain=-2e6))
    assert abs(doubled / width - 1) < 0.1


# LMS convergence

def test_converged_cycle_of_known_series():
    g = np.r_[np.linspace(30, 40, 41), np.full(1160, 40.0)] * 256
    d = np.r_[np.zeros(20), np.full(1181, 64.0)]
    assert converged_cycle(g, d, final_cycles=1000) == 36
    late_d = np.r_[np.zeros(150), np.full(1051, 64.0)]
    assert converged_cycle(g, late_d, final_cycles=1000) == 150


def test_taps_that_never_settle_give_none():
    g = np.full(1200, 40.0 * 256)
    d = np.r_[np.zeros(1150), np.full(50, 128.0)]
    assert converged_cycle(g, d, final_cycles=1000) is None


@pytest.mark.parametrize("series", [
    (np.full(500, 10240.0), np.zeros(500)),
    (np.full(1200, 10240.0), np.zeros(1100)),
    (np.r_[np.full(1199, 10240.0), np.nan], np.zeros(1200)),
])
def test_garbled_tap_series_raise(series):
    with pytest.raises(ValueError):
        converged_cycle(*series)


@pytest.mark.parametrize("step", [21e-12, 34e-12])
def test_lms_trains_both_taps_from_reset(step):
    blocks = Blocks(tdc_step=step, duty_error=-20e-12)
    cycles, run = lms_convergence(blocks)
    true_g = 1 / ((9 + TRAINING_FRACTION) / blocks.reference_period) / step
    print(f"{step * 1e12:.0f} ps: converged in {cycles} cycles, g {run.g[-1] / 256:.2f} (period {true_g:.2f}), "
          f"d {run.d[-1] / 64:.2f} (duty {blocks.duty_error / step:.2f})")
    assert cycles is not None and cycles < 2000
    assert abs(run.g[-1000:].mean() / 256 / true_g - 1) < 0.015
    assert abs(run.d[-1000:].mean() / 64 - blocks.duty_error / step) < 0.4


# Closed loop around the controller


FLAT = DcoLaw(LawPoint(-40.0, 1e-12, 900.0, (30.0, 60.0, 120.0, 240.0, 480.0, 960.0, 1920.0)),
              LawPoint(125.0, 1e-12, 900.0, (30.0, 60.0, 120.0, 240.0, 480.0, 960.0, 1920.0)))


def flat_trace(cycles, error_ps=0.0, ppm=0.0, step=26e-12, channel=1e9):
    phase = np.arange(cycles) * 10e-9 * channel * (1 + ppm * 1e-6)
    error = np.full(cycles, error_ps * 1e-12 / step * 64)
    return Trace(list(error), [False] * cycles, [1] * cycles, list(phase), [1] * cycles, [0] * cycles,
                 [32] * cycles, [8] * cycles)


def test_plant_counts_one_divclk_edge_a_cycle_on_an_integer_channel():
    plant = LoopPlant(FLAT, Tdc(26e-12), 27.0, coarse=0, fine=100)
    codes, counts = [], []
    for _ in range(20):
        code, count = plant.advance(Step(0, 100, 10, 0, 0, 0, 0, 8))
        codes.append(code)
        counts.append(count)
    print(f"codes {codes[-5:]}, counts {counts[-5:]}, phase {plant.phase:.3f} periods")
    assert counts[2:] == [1] * 18
    assert len(set(codes[2:])) == 1
    assert abs(plant.phase - 200) < 1e-6


def test_plant_kick_delays_the_feedback_edge():
    codes = {}
    for kick in (0.0, 260e-12):
        plant = LoopPlant(FLAT, Tdc(26e-12), 27.0, coarse=0, fine=100)
        plant.kick(kick)
        for _ in range(5):
            code, _ = plant.advance(Step(0, 100, 10, 0, 0, 0, 0, 8))
        codes[kick] = code
    assert codes[260e-12] - codes[0.0] == 10


def test_settled_cycle_of_known_runs():
    trace = flat_trace(1000)
    assert settled_cycle(trace, 1e9, 26e-12) == 0
    late = flat_trace(1000)
    late.error[:300] = [200e-12 / 26e-12 * 64] * 300
    assert settled_cycle(late, 1e9, 26e-12) == 300
    assert settled_cycle(flat_trace(1000, ppm=150), 1e9, 26e-12) is None
    assert settled_cycle(flat_trace(1000, ppm=50), 1e9, 26e-12) == 0


def test_loss_of_lock_late_in_the_run_is_not_settled():
    trace = flat_trace(1000)
    trace.saturated[900] = True
    assert settled_cycle(trace, 1e9, 26e-12) is None


@pytest.mark.parametrize("trace", [flat_trace(150), Trace([np.nan] * 500, [False] * 500, [1] * 500,
                                                           list(range(500)), [1] * 500, [0] * 500, [0] * 500,
                                                           [8] * 500)])
def test_garbled_runs_raise(trace):
    with pytest.raises(ValueError):
        settled_cycle(trace, 1e9, 26e-12)


def test_channel_of_a_word_is_exact():
    assert abs(fcw_frequency(990.1e6) - (9 + 944767 / (1 << 20)) * 1e8) < 1e-3


@pytest.mark.parametrize("bias", [0.7, 1.4])
def test_k_dco_off_the_rescaling_moves_the_response(bias):
    blocks = Blocks(tdc_step=26e-12)
    width, _, _ = response_after_trim(blocks)
    biased, _, _ = response_after_trim(blocks, dco_gain=lambda channel: bias * blocks.at(channel).dco_gain)
    print(f"K_DCO {bias}x the rescaled value: {biased / 1e6:.2f} MHz against {width / 1e6:.2f} MHz")
    assert (biased < 0.85 * width) if bias < 1 else (biased > 1.15 * width)


# Cycle slips on the DCO phase

def slip_phase(steps, cycles=400, ratio=9.9, wobble=0.2):
    """Locked DCO phase with a slow wobble and a whole-cycle step at each (edge, size)"""
    edges = np.arange(cycles)
    phase = 3.25 + edges * ratio + wobble * np.sin(edges / 17)
    for edge, size in steps:
        phase[edge:] += size
    return phase


@pytest.mark.parametrize("steps, slips", [
    ([], 0),
    ([(150, 1.0)], 1),
    ([(150, -1.0)], 1),
    ([(100, 1.0), (300, 2.0)], 3),
    ([(100, 1.0), (101, -1.0)], 2),
])
def test_cycle_slips_count_whole_cycles(steps, slips):
    assert cycle_slips(slip_phase(steps), 990e6, 10e-9) == slips


def test_cycle_slips_ignore_a_count_moved_by_one_edge():
    # Divclk counts of 0 then 2 at the count's own edge leave the phase alone
    assert cycle_slips(slip_phase([], wobble=0.45), 990e6, 10e-9) == 0


def test_cycle_slips_see_a_channel_off_by_one_cycle_in_200():
    phase = slip_phase([], wobble=0.01)
    assert cycle_slips(phase, 990e6, 10e-9) == 0
    assert cycle_slips(phase, 990e6 + 1 / (200 * 10e-9), 10e-9) == 2


@pytest.mark.parametrize("phase, channel", [
    ([1.0], 990e6),
    ([1.0, float("nan"), 3.0], 990e6),
    ([1.0, 10.9], -990e6),
    ([[1.0, 10.9]], 990e6),
])
def test_cycle_slips_refuse_garbled_input(phase, channel):
    with pytest.raises(ValueError):
        cycle_slips(phase, channel, 10e-9)
