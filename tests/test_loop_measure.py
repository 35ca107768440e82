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
