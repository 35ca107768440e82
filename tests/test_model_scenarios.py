import copy
from types import SimpleNamespace

import numpy as np
import pytest

from benches.logic.plant_loop import sample_law
from model.gains import BlockFigures, design
from model.logic import FCW, RESET_REGISTERS, ShiftAdd, Step
from model.loop import LoopPlant
from model.plant import DcoLaw, LawPoint, Tdc
from model.scenarios import (
    SPUR_CYCLES, TRAINING_FRACTION, Blocks, ClosedLoop, HeldGains, Trace, cold_started, controller_registers,
    converged_cycle, cycle_slips, fcw_frequency, held_response, held_taps, lms_convergence, relock_time,
    response_sweep, settled_cycle, spur_sweep, swing_sweep, worst_bandwidth)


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


def held_loop(kp, ki, step=26e-12, coarse=20, level=32.0, channel=990.1e6, law=None):
    """A loop as held_response reads it: the controller's gains and codes, and the plant"""
    ratio = channel * 10e-9
    controller = SimpleNamespace(integer=int(ratio), fraction=round((ratio % 1) * (1 << 20)), kp=kp, ki=ki,
                                 coarse=coarse, integrator=round(level * (1 << 16)))
    plant = SimpleNamespace(law=law or FLAT, temperature=27.0, tdc=Tdc(step), reference_period=10e-9)
    return SimpleNamespace(controller=controller, plant=plant)


def test_held_response_of_the_designed_gains_is_the_design():
    # FLAT has a fine unit of 1 ps at every code, so K_DCO is k f^2
    figures = BlockFigures(-1e-12 * 990.1e6 ** 2, 990.1e6, 26e-12)
    result = design(figures)
    width, peak = held_response(held_loop(result.kp_code, result.ki_code))
    print(f"{width / 1e6:.3f} MHz, {peak:.2f} dB against {result.bandwidth / 1e6:.3f} MHz, {result.peaking:.2f} dB")
    assert abs(width / result.bandwidth - 1) < 0.01
    assert abs(peak - result.peaking) < 0.05


@pytest.mark.parametrize("change", ["kp", "step"])
def test_held_response_sees_a_doubled_gain_or_tdc_step(change):
    result = design(BlockFigures(-1e-12 * 990.1e6 ** 2, 990.1e6, 26e-12))
    width, _ = held_response(held_loop(result.kp_code, result.ki_code))
    if change == "kp":
        doubled = ShiftAdd(1, result.kp_code.a0 - 1, result.kp_code.s1, result.kp_code.a1 - 1)
        moved, _ = held_response(held_loop(doubled, result.ki_code))
        assert moved > 1.5 * width
    else:
        moved, _ = held_response(held_loop(result.kp_code, result.ki_code, step=52e-12))
        assert moved < 0.7 * width
    print(f"{change} doubled: {moved / 1e6:.2f} MHz against {width / 1e6:.2f} MHz")


@pytest.fixture(scope="module")
def sample_loop():
    """The controller and plant after a cold start on the logic bench's law at 27 C"""
    print("\ncold start of the controller on the sample law", flush=True)
    return cold_started(sample_law(), Tdc(26e-12), 27.0)


def test_cold_start_writes_the_channel_alone():
    assert controller_registers() == {FCW: RESET_REGISTERS[FCW]}
    assert controller_registers(500e6) == {FCW: 5 << 20}


def test_held_gains_after_trim_are_inside_the_limits(sample_loop):
    width, peak, rows = response_sweep(sample_loop)
    for channel, bandwidth, peaking in rows:
        print(f"{channel / 1e6:.1f} MHz: {bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
    assert [round(row[0] / 1e6) for row in rows] == [990, 500, 750, 1000]
    assert width in [row[1] for row in rows] and peak == max(row[2] for row in rows)
    assert all(2.3e6 < row[1] < 3.3e6 and row[2] < 2 for row in rows)


def test_held_gains_do_not_depend_on_the_cold_start_channel(sample_loop):
    # The register gains stand for the reset channel whatever channel the cold start is made on
    loop = ClosedLoop(sample_law(), Tdc(26e-12), 27.0, registers=controller_registers(600e6))
    loop.cold_start()
    widths = [response_sweep(start, channels=(750e6,))[2][-1][1] for start in (sample_loop, loop)]
    print(f"750 MHz after a cold start on 990.1 MHz: {widths[0] / 1e6:.2f} MHz, on 600 MHz: {widths[1] / 1e6:.2f} MHz")
    assert abs(widths[1] / widths[0] - 1) < 0.15


def test_held_gains_follow_the_measured_k_dco():
    # A fine unit 1.6 times larger keeps the bands but must be trimmed back to the same loop gain, within the
    # two-term rounding of the gains. Twice would put r at the edge of the calibration's window.
    law = sample_law()
    larger = DcoLaw(*(LawPoint(point.temperature, 1.6 * point.k, point.base / 1.6,
                               tuple(weight / 1.6 for weight in point.weights), point.duty_error)
                      for point in (law.cold, law.hot)))
    widths = [response_sweep(cold_started(plant, Tdc(26e-12), 27.0), channels=())[0] for plant in (law, larger)]
    print(f"{widths[0] / 1e6:.2f} MHz on the sample law, {widths[1] / 1e6:.2f} MHz with a fine unit 1.6 times larger")
    assert abs(widths[1] / widths[0] - 1) < 0.2


# Spur with the taps that the controller sets

@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_spur_starts_from_the_held_taps(scale):
    # On a near-integer channel g is frozen, so a g 5% off its true value stays and raises the low tones
    blocks = Blocks(tdc_step=34e-12, duty_error=-20e-12)
    here = blocks.at(999.9e6)
    true = round(here.figures().g * 256), round(here.duty_error / here.tdc_step * 64)
    levels = {}
    for name, g in (("true", true[0]), ("off", round(true[0] * scale))):
        rows = spur_sweep(blocks, channels=[999.9e6], held=lambda channel: ((g, true[1]), None))
        levels[name] = max(rows, key=lambda row: row[-1])
    print(f"g x{scale}: {levels['off'][3]:.1f} dBc at {levels['off'][2] / 1e3:.0f} kHz, true taps "
          f"{levels['true'][3]:.1f} dBc")
    assert SPUR_CYCLES >= 16384
    assert levels["off"][3] > levels["true"][3] + 4
    assert levels["off"][2] < 250e3


def test_held_taps_follow_the_channel(sample_loop):
    (g_high, d_high), gains_high = held_taps(sample_loop, 1000e6)
    (g_low, d_low), gains_low = held_taps(sample_loop, 500e6)
    print(f"g {g_high / 256:.2f} and {g_low / 256:.2f}, d {d_high / 64:.2f} and {d_low / 64:.2f}, kp "
          f"{gains_high.kp_code.value} and {gains_low.kp_code.value}")
    assert abs(g_low / g_high / 2 - 1) < 0.01
    assert abs(d_low - sample_loop.controller.d) <= 2 and abs(d_high - sample_loop.controller.d) <= 2
    assert isinstance(gains_low, HeldGains) and gains_low.kp_code.value > gains_high.kp_code.value


def test_held_taps_on_the_cold_start_channel_are_its_own(sample_loop):
    controller = sample_loop.controller
    before = controller.g, controller.d, sample_loop.plant.phase
    (g, d), gains = held_taps(sample_loop, 990.1e6, cycles=0)
    assert (g, d) == before[:2] and gains.kp_code == controller.kp and gains.ki_code == controller.ki
    held_taps(sample_loop, 500e6, cycles=100)
    assert (controller.g, controller.d, sample_loop.plant.phase) == before


# Relock after a channel change and after a temperature swing

def test_relock_time_of_a_change(sample_loop):
    loop = copy.deepcopy(sample_loop)
    seconds = relock_time(loop, 500e6)
    print(f"990.1 to 500 MHz: {seconds}")
    assert seconds is not None and 0.2e-6 < seconds < 4e-6
    assert loop.controller.registers[FCW] >> 20 == 5


@pytest.mark.parametrize("step", [37.8e-12, 21.7e-12])
def test_documented_cold_start_trains_g_at_the_corner_steps(step):
    # The reset g seed stands for a 25.25 ps step, so the slow corner's 37.8 ps needs g to move about 14 steps
    # in training, and a near-integer channel keeps the trained g frozen
    loop = cold_started(sample_law(), Tdc(step), 27.0)
    true_g = 1 / (990.1e6 * step)
    trained = loop.controller.g / 256
    seconds = relock_time(copy.deepcopy(loop), (5 + 1 / 1024) * 100e6)
    print(f"{step * 1e12:.1f} ps: g {trained:.2f} against {true_g:.2f} steps, relock on 500.098 MHz {seconds}")
    assert abs(trained / true_g - 1) < 0.03
    assert seconds is not None and seconds < 4e-6


def test_swing_rows_cover_both_ends_and_directions(sample_loop):
    rows = swing_sweep(sample_loop, full_ramp=4000)
    for end, before, after, seconds in rows:
        print(f"{end:+.0f} C, {before / 1e6:.0f} to {after / 1e6:.0f} MHz: {seconds}")
    assert [(end, before, after) for end, before, after, _ in rows] == [
        (-40.0, 500e6, 1000e6), (-40.0, 1000e6, 500e6), (125.0, 500e6, 1000e6), (125.0, 1000e6, 500e6)]
    assert all(seconds is not None and seconds < 4e-6 for *_, seconds in rows)
    assert sample_loop.plant.temperature == 27.0


# LMS convergence

def test_converged_cycle_of_known_series():
    g = np.r_[np.linspace(30, 40, 41), np.full(1160, 40.0)] * 256
    d = np.r_[np.zeros(20), np.full(1181, 64.0)]
    assert converged_cycle(g, d, 40.0, 1.0, final_cycles=1000) == 36
    late_d = np.r_[np.zeros(150), np.full(1051, 64.0)]
    assert converged_cycle(g, late_d, 40.0, 1.0, final_cycles=1000) == 150


@pytest.mark.parametrize("true_g, true_d", [(38.0, 1.0), (42.0, 1.0), (40.0, 1.6), (40.0, 0.4)])
def test_taps_that_settle_off_the_plant_are_not_converged(true_g, true_d):
    # Steady taps 5% or 0.6 steps away from the plant's, on either side
    g = np.full(1200, 40.0 * 256)
    d = np.full(1200, 64.0)
    assert converged_cycle(g, d, true_g, true_d, final_cycles=1000) is None


def test_taps_that_never_settle_give_none():
    g = np.full(1200, 40.0 * 256)
    d = np.r_[np.zeros(1150), np.full(50, 128.0)]
    assert converged_cycle(g, d, 40.0, 0.0, final_cycles=1000) is None


@pytest.mark.parametrize("series, true", [
    ((np.full(500, 10240.0), np.zeros(500)), (40.0, 0.0)),
    ((np.full(1200, 10240.0), np.zeros(1100)), (40.0, 0.0)),
    ((np.r_[np.full(1199, 10240.0), np.nan], np.zeros(1200)), (40.0, 0.0)),
    ((np.full(1200, 10240.0), np.zeros(1200)), (float("nan"), 0.0)),
    ((np.full(1200, 10240.0), np.zeros(1200)), (-40.0, 0.0)),
])
def test_garbled_tap_series_raise(series, true):
    with pytest.raises(ValueError):
        converged_cycle(*series, *true)


@pytest.mark.parametrize("step", [21e-12, 34e-12])
def test_lms_trains_both_taps_from_reset_to_the_plant(step):
    blocks = Blocks(tdc_step=step, duty_error=-20e-12)
    cycles, run, true_g, true_d = lms_convergence(blocks)
    period = 1 / ((9 + TRAINING_FRACTION) / blocks.reference_period)
    print(f"{step * 1e12:.0f} ps: converged in {cycles} cycles, g {run.g[-1] / 256:.2f} (period {true_g:.2f}), "
          f"d {run.d[-1] / 64:.2f} (duty {true_d:.2f})")
    assert abs(true_g / (period / step) - 1) < 1e-9 and abs(true_d - blocks.duty_error / step) < 1e-9
    assert cycles is not None and cycles < 2000
    assert abs(run.g[-1000:].mean() / 256 / true_g - 1) < 0.015
    assert abs(run.d[-1000:].mean() / 64 - true_d) < 0.4


# Closed loop around the controller


FLAT = DcoLaw(LawPoint(-40.0, 1e-12, 900.0, (30.0, 60.0, 120.0, 240.0, 480.0, 960.0, 1920.0)),
              LawPoint(125.0, 1e-12, 900.0, (30.0, 60.0, 120.0, 240.0, 480.0, 960.0, 1920.0)))


def flat_trace(cycles, ppm=0.0, channel=1e9, late_ps=0.0, until=0, error_ps=0.0):
    """Trace of a loop on channel, ppm fast throughout, with the DCO late_ps behind its final phase for the
    first until edges, and the logic's cancelled error held at error_ps"""
    phase = np.arange(cycles) * 10e-9 * channel * (1 + ppm * 1e-6)
    phase[:until] -= late_ps * 1e-12 * channel
    error = np.full(cycles, error_ps * 1e-12 / 26e-12 * 64)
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


@pytest.mark.parametrize("late_ps", [200.0, -200.0])
def test_settled_cycle_of_known_runs(late_ps):
    assert settled_cycle(flat_trace(1000), 1e9) == 0
    assert settled_cycle(flat_trace(1000, late_ps=late_ps, until=300), 1e9) == 300
    assert settled_cycle(flat_trace(1000, late_ps=late_ps / 4, until=300), 1e9) == 0
    assert settled_cycle(flat_trace(1000, ppm=150), 1e9) is None


def test_settling_is_judged_on_the_plant_not_the_cancelled_error():
    # A mis-trained g can hold the cancelled error small while the DCO is off, and the other way round
    assert settled_cycle(flat_trace(1000, late_ps=300.0, until=400, error_ps=0.0), 1e9) == 400
    assert settled_cycle(flat_trace(1000, error_ps=300.0), 1e9) == 0


def test_a_frequency_error_inside_the_phase_window_is_seen():
    # The phase swings from 90 ps early to 90 ps late over the first microsecond (180 ppm), then returns
    trace = flat_trace(1000)
    late = np.interp(np.arange(1000), [0, 100, 150], [-90e-12, 90e-12, 0.0])
    trace.phase = list(np.asarray(trace.phase) + late * 1e9)
    settled = settled_cycle(trace, 1e9)
    print(f"settled at edge {settled}")
    assert 10 < settled < 50


def test_loss_of_lock_late_in_the_run_is_not_settled():
    trace = flat_trace(1000)
    phase = np.asarray(trace.phase)
    phase[900:] += 150e-12 * 1e9
    trace.phase = list(phase)
    assert settled_cycle(trace, 1e9) is None


@pytest.mark.parametrize("trace, channel", [
    (flat_trace(150), 1e9),
    (Trace([0] * 500, [False] * 500, [1] * 500, [np.nan] * 500, [1] * 500, [0] * 500, [0] * 500, [8] * 500), 1e9),
    (flat_trace(500), -1e9),
])
def test_garbled_runs_raise(trace, channel):
    with pytest.raises(ValueError):
        settled_cycle(trace, channel)


def test_channel_of_a_word_is_exact():
    assert abs(fcw_frequency(990.1e6) - (9 + 944767 / (1 << 20)) * 1e8) < 1e-3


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


# Ramp with the TDC over temperature

from model.plant import TdcLaw  # noqa: E402
from model.scenarios import ClosedLoop, ramp, ramp_phase_error  # noqa: E402


def test_plant_reads_the_line_at_its_own_temperature():
    def code_after(tdc, temperature):
        plant = LoopPlant(FLAT, tdc, temperature, coarse=0, fine=100)
        for _ in range(5):
            code, _ = plant.advance(Step(0, 100, 10, 0, 0, 0, 0, 8))
        return code

    lines = TdcLaw(-40.0, Tdc(20e-12), 125.0, Tdc(30e-12))
    codes = {temperature: code_after(lines, temperature) for temperature in (-40.0, 42.5, 125.0)}
    print(f"codes over temperature {codes}")
    assert codes[-40.0] == code_after(Tdc(20e-12), 27.0)
    assert codes[42.5] == code_after(Tdc(25e-12), 27.0)
    assert codes[125.0] == code_after(Tdc(30e-12), 27.0)
    assert codes[-40.0] > codes[42.5] > codes[125.0]


def test_ramp_phase_error_of_a_known_run():
    # 3.5 steps of 20 ps, and -2 steps of 30 ps
    assert ramp_phase_error([0, 224, -128, 64], [20e-12, 20e-12, 30e-12, 30e-12]) == pytest.approx(70e-12)
    assert ramp_phase_error([0, 128, -128], 25e-12) == pytest.approx(50e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_phase_error_weighs_each_error_by_its_own_step(order):
    # The larger code error on the shorter step is the smaller phase error, in either order
    error, steps = np.array([192, -160]), np.array([20e-12, 30e-12])
    assert ramp_phase_error(error[::order], steps[::order]) == pytest.approx(75e-12)


@pytest.mark.parametrize("error, steps", [
    ([], 25e-12),
    ([64, float("nan")], 25e-12),
    ([64, 128], [25e-12, 0.0]),
    ([64, 128], [25e-12, 25e-12, 25e-12]),
    ([[64, 128]], 25e-12),
])
def test_ramp_phase_error_refuses_garbled_input(error, steps):
    with pytest.raises(ValueError):
        ramp_phase_error(error, steps)


def test_ramp_refuses_a_loop_started_at_the_other_end():
    started = ClosedLoop(FLAT, Tdc(26e-12), 125.0)
    with pytest.raises(ValueError, match="not at -40"):
        ramp(FLAT, Tdc(26e-12), 500e6, True, started=started)
