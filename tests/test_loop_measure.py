import numpy as np
import pytest

from benches import loop_measure as lm

PERIOD = 1 / 990.1e6
INTEGER, FRACTION = 9, 944767
STEP, OFFSET, STAGES, TARGET = 25e-12, 40e-12, 80, 66
RETIMER, DUTY = 120e-12, 15e-12


def synthetic_loop(errors, duty=DUTY, skip_count=None, retimer=RETIMER):
    """Ideal DCO and divider, with the feedback edge placed so that its cancelled delay carries the given errors."""
    cycles = len(errors)
    accumulator = (np.arange(1, cycles + 1) * FRACTION) % 2 ** 20
    carries = ((np.arange(1, cycles + 1) * FRACTION) >> 20) - ((np.arange(0, cycles) * FRACTION) >> 20)
    moduli = INTEGER + carries
    if skip_count is not None:
        moduli = moduli.copy()
        moduli[skip_count] += 1
    last = int(np.sum(moduli)) + 40
    dco = 5e-9 + np.arange(last) * PERIOD
    indices = 10 + np.concatenate([[0], np.cumsum(moduli)])
    divider = dco[indices] + 50e-12
    launches = [(divider[0] - 5e-9, INTEGER, 0)]
    launches += [(divider[k] - 5e-9, INTEGER + carries[k], accumulator[k]) for k in range(cycles)]
    residue = accumulator / 2 ** 20
    sel = (residue >= 0.5).astype(int)
    retimed = residue - sel / 2
    feedback = dco[indices[1:] + 1] + retimer + sel * (PERIOD / 2 + duty)
    lock = OFFSET + (TARGET + 0.5) * STEP
    reference = feedback + retimed * PERIOD - duty * sel - lock - np.asarray(errors)
    codes = np.clip(np.floor((feedback - reference - OFFSET) / STEP), 0, STAGES)
    code_log = np.column_stack([feedback + 2e-9, codes])
    return dco, divider, np.array(launches, float), reference, feedback, code_log, lock


def measured(errors, **options):
    dco, divider, launches, reference, feedback, code_log, lock = synthetic_loop(errors, **options)
    cycles = lm.divider_cycles(divider, dco, launches)
    lm.attach_edges(cycles, reference, feedback, code_log)
    duty = lm.duty_error(cycles, dco)
    point, step = lm.lock_point(cycles, TARGET, STAGES)
    return cycles, duty, point, step, lock, lm.phase_errors(cycles, duty, point)


def settling(cycles, start):
    return start * np.exp(-np.arange(cycles) / 6.0)


def test_phase_errors_of_a_known_step_are_recovered():
    errors = settling(60, 300e-12)
    cycles, duty, point, step, lock, found = measured(errors)
    assert len(cycles) == 60
    assert duty == pytest.approx(DUTY, abs=0.5e-12)
    assert step == pytest.approx(STEP, rel=0.05)
    assert point == pytest.approx(lock, abs=5e-12)
    assert np.max(np.abs(found - errors)) < 6e-12
    assert found[0] == pytest.approx(300e-12, abs=6e-12)


def test_a_late_start_reads_positive_and_an_early_one_negative():
    late = measured(settling(60, 250e-12))[-1]
    early = measured(settling(60, -250e-12))[-1]
    assert late[0] > 200e-12 and early[0] < -200e-12


def test_duty_error_holds_with_a_retimer_slower_than_half_a_period():
    cycles, duty, point, step, lock, found = measured(settling(60, 300e-12), retimer=0.7 * PERIOD)
    assert duty == pytest.approx(DUTY, abs=0.5e-12)
    assert found[0] == pytest.approx(300e-12, abs=6e-12)


def test_duty_error_keeps_its_sign():
    assert measured(settling(60, 100e-12), duty=-20e-12)[1] == pytest.approx(-20e-12, abs=0.5e-12)


def test_counts_are_compared_with_the_commanded_modulus():
    errors = np.zeros(40)
    cycles, *_, found = measured(errors, skip_count=30)
    flags = lm.locked_flags(cycles, found)
    assert not flags[30] and flags[29] and flags[31]
    assert cycles[30].count == cycles[30].commanded + 1


def test_locked_run_counts_from_the_end():
    assert lm.trailing_run([True, True, False, True, True, True]) == 3
    assert lm.trailing_run([True, True, True, False]) == 0
    assert lm.trailing_run([]) == 0


def test_errors_above_the_limit_are_not_locked():
    errors = np.array([150e-12, -150e-12, 99e-12, -99e-12])
    cycles = [lm.Cycle(0, 1, 9, 9, 0.1, 0) for _ in errors]
    assert list(lm.locked_flags(cycles, errors)) == [False, False, True, True]


def test_frequency_of_known_edges():
    edges = np.arange(100) / 990.1e6
    assert lm.mean_frequency(edges, 0, 1) == pytest.approx(990.1e6, rel=1e-9)
    assert lm.mean_frequency(edges, 10 / 990.1e6, 30 / 990.1e6) == pytest.approx(990.1e6, rel=1e-9)


def test_power_of_known_currents():
    time = np.linspace(0, 10e-9, 1001)
    one, two = np.full_like(time, 1e-3), np.full_like(time, 2e-3)
    assert lm.mean_power(time, [one, two], 1.8, 0, 10e-9) == pytest.approx(5.4e-3)
    assert lm.mean_power(time, [two, one], 1.8, 0, 10e-9) == pytest.approx(5.4e-3)
    ramp = np.where(time < 5e-9, 0.0, 4e-3)
    assert lm.mean_power(time, [ramp], 1.0, 5e-9, 10e-9) == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 3e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(lm.MeasureError):
        lm.divider_cycles(edges, np.arange(10) * 1e-9, [(0, 9, 0)])


@pytest.mark.parametrize("launches", [[], [(0, 9)], [(0, 9, np.nan)], [(0, 9, 2 ** 20)]])
def test_garbled_launches_fail(launches):
    with pytest.raises(lm.MeasureError):
        lm.divider_cycles(np.arange(1, 5) * 10e-9, np.arange(100) * 1e-9, launches)


def test_lock_point_needs_codes():
    cycles = lm.divider_cycles(np.arange(1, 5) * 10e-9, np.arange(100) * 0.5e-9, [(0, 9, 0)])
    with pytest.raises(lm.MeasureError):
        lm.lock_point(cycles, TARGET, STAGES)


def test_power_window_must_hold_points():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        lm.mean_power(time, [np.ones(11)], 1.8, 2e-9, 3e-9)
    with pytest.raises(lm.MeasureError):
        lm.mean_power(time, [np.ones(10)], 1.8, 0, 1e-9)


def test_lock_point_takes_the_codes_near_the_target_on_a_bent_line():
    dco, divider, launches, reference, feedback, code_log, lock = synthetic_loop(settling(60, 300e-12))
    # Stretch the steps far below the target, where a straight line over every code would bend
    delay = feedback - reference
    codes = code_log[:, 1]
    far = codes < TARGET - 14
    code_log = code_log.copy()
    code_log[far, 1] = np.floor((delay[far] - OFFSET) / STEP) - (TARGET - 14 - codes[far]) * 1.5
    cycles = lm.divider_cycles(divider, dco, launches)
    lm.attach_edges(cycles, reference, feedback, code_log)
    point, _ = lm.lock_point(cycles, TARGET, STAGES)
    assert point == pytest.approx(lock, abs=5e-12)


def window_cycles(first_period, last_period, cycles=30, modulus=9, change=10):
    """Divider cycles over DCO edges that run at first_period for change cycles and then at last_period."""
    periods = np.where(np.arange(cycles * modulus) < change * modulus, first_period, last_period)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    return edges, [lm.Cycle(edges[k * modulus], edges[(k + 1) * modulus], modulus, modulus, 0.0, 0)
                   for k in range(cycles)]


def test_frequency_window_is_the_last_twenty_cycles():
    edges, cycles = window_cycles(1 / 980e6, 1 / 990.1e6)
    assert lm.window_frequency(edges, cycles) == pytest.approx(990.1e6, rel=1e-9)
    print("frequency over the last 20 cycles:", lm.window_frequency(edges, cycles))


def test_frequency_window_does_not_reach_into_the_settling_cycles():
    edges, cycles = window_cycles(1 / 980e6, 1 / 990.1e6, cycles=25, change=5)
    assert lm.window_frequency(edges, cycles) == pytest.approx(990.1e6, rel=1e-9)
    assert lm.window_frequency(edges, cycles, 21) < 990.0e6


def test_frequency_window_needs_twenty_cycles():
    edges, cycles = window_cycles(1 / 990.1e6, 1 / 990.1e6, cycles=19)
    with pytest.raises(lm.MeasureError):
        lm.window_frequency(edges, cycles)


def clock(rise, fall, period=1e-9, cycles=12, step=1e-12, high=1.8):
    time = np.arange(0, cycles * period, step)
    phase = time % period
    volts = np.clip(np.where(phase < period / 2, phase / rise, (period - phase) / fall), 0, 1) * high
    return time, volts


def test_edge_times_of_a_known_clock():
    time, volts = clock(100e-12, 60e-12)
    rise, fall = lm.transition_times(time, volts, 0.0, 1.8)
    assert rise == pytest.approx(60e-12, abs=1e-12)
    assert fall == pytest.approx(36e-12, abs=1e-12)


def test_edge_times_keep_rise_and_fall_apart():
    time, volts = clock(60e-12, 100e-12)
    rise, fall = lm.transition_times(time, volts, 0.0, 1.8)
    assert rise < fall


def test_edge_times_need_a_swing():
    time, volts = clock(100e-12, 60e-12)
    with pytest.raises(lm.MeasureError):
        lm.transition_times(time, volts, 1.8, 1.8)
    with pytest.raises(lm.MeasureError):
        lm.transition_times(time, np.zeros_like(time), 0.0, 1.8)


def test_divider_delay_of_known_edges():
    dco = np.arange(200) * 1e-9
    divider = dco[5::9] + 300e-12
    assert lm.divider_delay(dco, divider, 9) == pytest.approx(300e-12)


def test_divider_delay_fails_on_a_wrong_count():
    dco = np.arange(200) * 1e-9
    with pytest.raises(lm.MeasureError):
        lm.divider_delay(dco, dco[5::10] + 300e-12, 9)


def test_unsteady_delay_fails():
    leading = np.arange(20) * 1e-9
    trailing = leading[2::4] + np.array([100e-12, 300e-12, 100e-12, 300e-12, 100e-12])
    with pytest.raises(lm.MeasureError):
        lm.follow_delay(leading, trailing)


def logged_codes(fines, first=3e-9):
    return np.array([(first + 10e-9 * index, 60, fine, 9194, -100) for index, fine in enumerate(fines)], float)


def test_preset_is_held_until_the_edge_before_the_first_changed_row():
    codes = logged_codes([43, 43, 43, 43, 41, 40])
    assert lm.held_until(codes, 43) == pytest.approx(33e-9)
    codes = logged_codes([43, 43, 45, 44])
    assert lm.held_until(codes, 43) == pytest.approx(13e-9)


def test_preset_never_left_is_held_to_the_last_row():
    assert lm.held_until(logged_codes([43] * 5), 43) == pytest.approx(43e-9)


@pytest.mark.parametrize("codes", [logged_codes([44, 43, 43]), logged_codes([43]), np.zeros((3, 2)),
                                   logged_codes([43, 43])[::-1], logged_codes([43, float("nan"), 43])])
def test_held_preset_needs_a_log_that_starts_on_it(codes):
    with pytest.raises(lm.MeasureError):
        lm.held_until(codes, 43)


def rippled_edges(period=1e-9, cycles=12, modulus=10, delay=300e-12):
    """DCO edges whose periods repeat a ripple every five edges, and the divider edges they clock."""
    ripple = np.array([0.6, 0.2, -0.4, -0.4, 0.0]) * 1e-12
    periods = period + np.resize(ripple, cycles * modulus + 5)
    dco = np.concatenate([[0.5e-9], 0.5e-9 + np.cumsum(periods)])
    return dco, dco[3:-5:modulus] + delay


def test_whole_cycle_frequency_averages_the_ripple_out():
    dco, divider = rippled_edges()
    assert lm.whole_cycle_frequency(dco, divider, 0.0, 200e-9) == pytest.approx(1e9, rel=1e-9)
    assert lm.whole_cycle_frequency(dco, divider, 20e-9, 70e-9) == pytest.approx(1e9, rel=1e-9)
    assert lm.whole_cycle_frequency(dco * 2, divider * 2, 0.0, 400e-9) == pytest.approx(0.5e9, rel=1e-9)


def test_whole_cycle_frequency_needs_two_divider_edges_in_its_window():
    dco, divider = rippled_edges()
    with pytest.raises(lm.MeasureError):
        lm.whole_cycle_frequency(dco, divider, 20e-9, 25e-9)
    with pytest.raises(lm.MeasureError):
        lm.whole_cycle_frequency(dco[::-1], divider, 0.0, 200e-9)


def test_fine_slope_of_a_known_ring():
    assert lm.fine_slope((28, 993.0e6), (36, 987.0e6)) == pytest.approx(-0.75e6)


def test_fine_slope_is_the_same_from_either_end():
    assert lm.fine_slope((36, 987.0e6), (28, 993.0e6)) == pytest.approx(
        lm.fine_slope((28, 993.0e6), (36, 987.0e6)))


def test_fine_slope_of_a_ring_that_speeds_up_fails():
    with pytest.raises(lm.MeasureError):
        lm.fine_slope((28, 987.0e6), (36, 993.0e6))


@pytest.mark.parametrize("low,high", [((28, 993.0e6), (28, 987.0e6)), ((28, float("nan")), (36, 987.0e6)),
                                      ((28, 0.0), (36, 987.0e6))])
def test_fine_slope_needs_two_real_points(low, high):
    with pytest.raises(lm.MeasureError):
        lm.fine_slope(low, high)


def stepped_ring(fines, base=990e6, gain=-0.6e6, interval=10e-9, first=3e-9):
    """DCO edges of a ring that takes each logged fine code from the edge before its row, with a five-period ripple."""
    codes = np.array([(first + interval * index, 60, fine, 0, 0) for index, fine in enumerate(fines)], float)
    ripple = np.array([0.6, 0.2, -0.4, -0.4, 0.0]) * 1e-12
    edges, time, index = [], 0.0, 0
    while time < codes[-1, 0]:
        row = min(np.searchsorted(codes[:, 0], time, side="right"), len(fines) - 1)
        edges.append(time)
        time += 1 / (base + gain * (codes[row, 2] - fines[0])) + ripple[index % 5]
        index += 1
    return np.array(edges), codes


def test_run_fine_gain_of_a_known_ring():
    edges, codes = stepped_ring([26, 26, 26, 26, 23, 20, 22, 24, 26, 25, 27])
    gain, count = lm.run_fine_gain(edges, codes, codes[3, 0])
    assert gain == pytest.approx(-0.6e6, rel=0.02) and count == 7


def test_run_fine_gain_reads_a_doubled_gain():
    edges, codes = stepped_ring([26, 26, 26, 26, 23, 20, 22, 24, 26, 25, 27], gain=-1.2e6)
    assert lm.run_fine_gain(edges, codes, codes[3, 0])[0] == pytest.approx(-1.2e6, rel=0.02)


def test_run_fine_gain_fails_on_a_ring_that_speeds_up_with_the_code():
    edges, codes = stepped_ring([26, 26, 26, 26, 23, 20, 22, 24, 26], gain=0.6e6)
    with pytest.raises(lm.MeasureError):
        lm.run_fine_gain(edges, codes, codes[3, 0])


def test_run_fine_gain_needs_two_codes_after_its_start():
    edges, codes = stepped_ring([26, 26, 26, 26, 23, 23, 23])
    with pytest.raises(lm.MeasureError):
        lm.run_fine_gain(edges, codes, codes[3, 0])
    with pytest.raises(lm.MeasureError):
        lm.run_fine_gain(edges, codes[::-1], codes[3, 0])
    with pytest.raises(lm.MeasureError):
        lm.run_fine_gain(edges, codes[:, :2], codes[3, 0])


def test_correction_floor_of_known_gains():
    assert lm.correction_floor(0.25, 0.0, 26e-12) == pytest.approx(65e-12)
    assert lm.correction_floor(0.5, 0.0, 26e-12) == pytest.approx(39e-12)


@pytest.mark.parametrize("gains", [(0.0, 0.01, 26e-12), (0.3, -0.01, 26e-12), (0.3, 0.01, 0.0)])
def test_correction_floor_needs_positive_figures(gains):
    with pytest.raises(lm.MeasureError):
        lm.correction_floor(*gains)


def test_step_agreement_is_the_largest_difference_over_the_start():
    measured = np.array([200e-12, 120e-12, 60e-12, 20e-12])
    modelled = np.array([200e-12, 100e-12, 70e-12, 20e-12])
    assert lm.step_agreement(measured, modelled, 200e-12) == pytest.approx(10.0)
    assert lm.step_agreement(measured, modelled, -200e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("tracks", [([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 2.0]), ([1.0], [1.0])])
def test_step_agreement_fails_on_bad_tracks(tracks):
    with pytest.raises(lm.MeasureError):
        lm.step_agreement(*tracks, 1.0)


def test_step_agreement_needs_a_start_error():
    with pytest.raises(lm.MeasureError):
        lm.step_agreement([0.0, 1.0], [0.0, 1.0], 0.0)


def test_worst_is_found_in_either_order():
    assert lm.worst({"settle": 12.0, "transistor": 31.0}) == ("transistor", 31.0)
    assert lm.worst({"transistor": 31.0, "settle": 12.0}) == ("transistor", 31.0)
    assert lm.worst({"settle": 31.0, "transistor": 12.0}) == ("settle", 31.0)


def test_worst_of_nothing_fails():
    with pytest.raises(lm.MeasureError):
        lm.worst({})
    with pytest.raises(lm.MeasureError):
        lm.worst({"settle": np.nan, "transistor": 1.0})


def test_duty_error_needs_both_paths():
    dco, divider, launches, reference, feedback, code_log, lock = synthetic_loop(settling(4, 100e-12))
    cycles = lm.divider_cycles(divider, dco, launches)
    lm.attach_edges(cycles, reference, feedback, code_log)
    for cycle in cycles:
        cycle.sel = 0
    with pytest.raises(lm.MeasureError):
        lm.duty_error(cycles, dco)


def test_lock_point_with_a_given_step_places_the_line_alone():
    cycles, duty, point, step, lock, found = measured(settling(12, 80e-12))
    fixed, given = lm.lock_point(cycles, TARGET, STAGES, step=STEP)
    assert given == STEP
    assert fixed == pytest.approx(lock, abs=4e-12)
    shifted, _ = lm.lock_point(cycles, TARGET, STAGES, step=1.1 * STEP)
    assert abs(shifted - lock) > 10e-12
    with pytest.raises(lm.MeasureError):
        lm.lock_point(cycles, TARGET, STAGES, step=0.0)
