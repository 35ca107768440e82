import numpy as np
import pytest

from model.scenarios import TRAINING_FRACTION, Blocks, converged_cycle, lms_convergence, response_after_trim, worst_bandwidth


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
