import math

import numpy as np
import pytest

from model.plant import (
    Dco, DcoLaw, Divider, LawPoint, Plant, PlantError, Retimer, Tdc, TdcLaw, fit_law_point, fit_retimer,
    law_codes)

COLD = LawPoint(-40.0, 1.2e-12, 700.0, (29.0, 58.5, 117.0, 235.0, 468.0, 940.0, 1875.0), 8e-12)
HOT = LawPoint(125.0, 1.5e-12, 690.0, (25.0, 50.0, 101.0, 202.0, 404.0, 808.0, 1615.0), 14e-12)
LAW = DcoLaw(COLD, HOT)


def law_rows(law, temperature, codes=None):
    rows = []
    for coarse, fine in codes or law_codes():
        period = law.period(coarse, fine, temperature)
        duty = 0.5 + law.point(temperature).duty_error / period
        rows.append((coarse, fine, period, duty))
    return rows


# TDC transfer over the whole reference period

def test_rising_front_gives_its_code():
    tdc = Tdc(25e-12)
    assert tdc.code(1.0e-9 + 1e-13) == 40
    assert tdc.code(0.5e-9 + 1e-13) == 20
    assert tdc.code(10e-12) == 0


def test_full_line_reads_the_top_code():
    tdc = Tdc(25e-12)
    for delay in (2.01e-9, 2.5e-9, 4.9e-9):
        assert tdc.code(delay) == 80


@pytest.mark.parametrize("delay", [6.0e-9, 5.5e-9, 7.5e-9, 9.9e-9])
def test_falling_front_or_empty_line_reads_zero(delay):
    assert Tdc(25e-12).code(delay) == 0


def test_transfer_wraps_on_the_reference_period():
    tdc = Tdc(25e-12)
    assert tdc.code(10.5e-9 + 1e-13) == 20
    assert tdc.code(-0.5e-9) == 0
    assert tdc.code(-7.5e-9) == 80
    assert tdc.code(-8.5e-9 + 1e-13) == 60


def test_falling_front_follows_the_reference_high_time():
    late_fall = Tdc(25e-12, high_time=6.5e-9)
    assert late_fall.code(6.0e-9) == 80
    assert late_fall.code(7.5e-9) == 0


def test_sampled_line_counts_its_own_thresholds():
    delays = np.cumsum(np.r_[30e-12, np.tile([20e-12, 30e-12], 40)[:79]])
    tdc = Tdc.sampled(delays)
    assert tdc.code(delays[9] - 1e-13) == 9
    assert tdc.code(delays[9] + 1e-13) == 10
    assert tdc.code(delays[10] + 1e-13) == 11
    assert tdc.code(delays[-1] + 1e-13) == 80
    assert abs(tdc.centre(10) - (delays[9] + delays[10]) / 2) < 1e-18


def test_fit_offset_is_where_the_code_leaves_zero():
    tdc = Tdc.from_fit({"step_s": 26e-12, "offset_s": 150e-12})
    assert tdc.code(150e-12 - 13e-12) == 0
    assert tdc.code(150e-12 + 13e-12) == 1
    assert tdc.code(150e-12 + 26e-12 * 40 + 13e-12) == 41


@pytest.mark.parametrize("arguments", [
    {"step": -25e-12}, {"step": float("nan")}, {"step": 100e-12}, {"step": 25e-12, "stages": 1},
    {"step": 25e-12, "stage_delays": (1e-12, 2e-12)},
    {"step": 25e-12, "stages": 3, "stage_delays": (3e-12, 2e-12, 4e-12)},
])
def test_garbled_tdc_raises(arguments):
    with pytest.raises(ValueError):
        Tdc(**arguments)


def test_garbled_stop_delay_raises():
    with pytest.raises(ValueError):
        Tdc(25e-12).code(float("nan"))


# DCO law

# TDC line over temperature

def test_line_over_temperature_moves_between_its_ends():
    lines = TdcLaw(-40.0, Tdc(20e-12, offset=-50e-12, high_time=4.9e-9), 125.0,
                   Tdc(30e-12, offset=-20e-12, high_time=5.1e-9))
    middle = lines.at(42.5)
    assert middle.step == pytest.approx(25e-12)
    assert middle.offset == pytest.approx(-35e-12)
    assert middle.high_time == pytest.approx(5.0e-9)
    assert lines.at(-40.0).step == pytest.approx(20e-12) and lines.at(125.0).step == pytest.approx(30e-12)

    # A stop 1 ns after ref reads fewer codes on the slower, hotter line
    assert lines.at(-40.0).code(1e-9) == 52 and lines.at(125.0).code(1e-9) == 34


def test_line_of_one_temperature_ignores_temperature():
    line = Tdc(25e-12)
    assert line.at(-40.0) is line and line.at(125.0) is line


@pytest.mark.parametrize("arguments", [
    (125.0, Tdc(20e-12), -40.0, Tdc(30e-12)),
    (-40.0, Tdc(20e-12), -40.0, Tdc(30e-12)),
    (-40.0, Tdc(20e-12, stages=60), 125.0, Tdc(30e-12)),
    (-40.0, Tdc.sampled(25e-12 * np.arange(1, 81)), 125.0, Tdc(30e-12)),
    (float("nan"), Tdc(20e-12), 125.0, Tdc(30e-12)),
])
def test_garbled_line_over_temperature_raises(arguments):
    with pytest.raises(PlantError):
        TdcLaw(*arguments)


def test_line_over_temperature_refuses_a_garbled_temperature():
    with pytest.raises(PlantError):
        TdcLaw(-40.0, Tdc(20e-12), 125.0, Tdc(30e-12)).at(float("nan"))


def test_law_adds_the_weights_of_the_set_bits():
    assert LAW.band(5, -40) == 29.0 + 117.0
    assert math.isclose(LAW.period(5, 10, -40), 1.2e-12 * (700 + 146 + 10))
    middle = LAW.point(42.5)
    assert math.isclose(middle.k, 1.35e-12) and math.isclose(middle.weights[0], 27.0)


def test_law_fit_returns_the_law_at_both_ends():
    for point in (COLD, HOT):
        fitted, residual = fit_law_point(point.temperature, law_rows(LAW, point.temperature))
        print(f"{point.temperature:g} C: k {fitted.k * 1e15:.2f} fs, base {fitted.base:.2f}, residual {residual:.1e}")
        assert math.isclose(fitted.k, point.k, rel_tol=1e-9)
        assert math.isclose(fitted.base, point.base, rel_tol=1e-9)
        assert np.allclose(fitted.weights, point.weights, rtol=1e-9)
        assert math.isclose(fitted.duty_error, point.duty_error, rel_tol=1e-6)


def test_law_fit_tells_bits_apart():
    swapped = LawPoint(27.0, 1.3e-12, 700.0, (58.5, 29.0, 117.0, 235.0, 468.0, 940.0, 1875.0))
    law = DcoLaw(swapped, LawPoint(28.0, *list(vars(swapped).values())[1:]))
    fitted, _ = fit_law_point(27.0, law_rows(law, 27.0))
    assert fitted.weights[0] > fitted.weights[1]


def test_code_for_lands_near_mid_range():
    frequency = 1 / LAW.period(37, 30, 27)
    coarse, fine = LAW.code_for(frequency, 27)
    print(f"code for {frequency / 1e6:.1f} MHz: coarse {coarse}, fine {fine:.2f}")
    assert math.isclose(LAW.period(coarse, fine, 27), 1 / frequency, rel_tol=1e-12)
    assert abs(fine - 32) < 0.6 * max(LAW.point(27).weights[0], 1)


def test_dco_from_the_law_matches_the_law():
    dco = LAW.at(37, 125)
    assert math.isclose(dco.period(20), LAW.period(37, 20, 125))
    assert dco.duty_error == HOT.duty_error


@pytest.mark.parametrize("rows", [
    lambda: law_rows(LAW, -40)[:8],
    lambda: [(0, 0, float("nan"), 0.5)] + law_rows(LAW, -40)[1:],
    lambda: [(0, 0, 1e-9, 1.2)] + law_rows(LAW, -40)[1:],
    lambda: law_rows(LAW, -40, [(0, 0), (0, 64), (1, 32), (1, 10), (3, 32), (3, 0), (0, 32), (1, 0), (3, 64)]),
    lambda: [(128, 0, 1e-9, 0.5)] + law_rows(LAW, -40)[1:],
])
def test_garbled_law_rows_raise(rows):
    with pytest.raises(PlantError):
        fit_law_point(-40, rows())


def test_law_needs_two_temperatures_in_order():
    with pytest.raises(PlantError):
        DcoLaw(HOT, COLD)


# Divider, retimer and duty error

def test_slow_divider_misses_the_next_dco_edge():
    retimer = Retimer(setup=50e-12)
    assert retimer.periods_late(Divider(300e-12), 1e-9) == 0
    assert retimer.periods_late(Divider(300e-12), 0.3e-9) == 1
    assert retimer.periods_late(Divider(700e-12), 0.3e-9) == 2


def test_falling_path_adds_to_the_duty_error():
    plant = Plant(Dco(1e-12, 1000, 10e-12), Tdc(25e-12), Divider(), Retimer(150e-12, 170e-12))
    assert math.isclose(plant.duty_error, 30e-12)
    swapped = Plant(Dco(1e-12, 1000, 10e-12), Tdc(25e-12), Divider(), Retimer(170e-12, 150e-12))
    assert math.isclose(swapped.duty_error, -10e-12)


def test_retimer_fit_takes_the_median_of_each_path():
    retimer = fit_retimer([150e-12, 151e-12, 400e-12], [180e-12, 181e-12, 182e-12])
    assert math.isclose(retimer.rise_delay, 151e-12) and math.isclose(retimer.fall_delay, 181e-12)


@pytest.mark.parametrize("call", [
    lambda: fit_retimer([], [1e-10]),
    lambda: fit_retimer([float("nan")], [1e-10]),
    lambda: Divider(-1e-12),
    lambda: Retimer(float("inf")),
    lambda: Plant(Dco(1e-12, 1000), Tdc(25e-12), latency=1),
])
def test_garbled_blocks_raise(call):
    with pytest.raises(PlantError):
        call()


# Curvature of the law

CURVED = DcoLaw(LawPoint(-40.0, 0.68e-12, 660.0, (34.0, 67.0, 129.0, 258.0, 517.0, 983.0, 2080.0), -17e-12, 2e-5),
                LawPoint(125.0, 0.95e-12, 610.0, (28.0, 55.0, 106.0, 212.0, 424.0, 810.0, 1710.0), -6e-12, 3e-5))


BENT = DcoLaw(LawPoint(-40.0, 0.58e-12, 740.0, (28.0, 57.0, 111.0, 225.0, 447.0, 901.0, 1800.0), -37e-12, 1.2e-4,
                       -1.5e-8),
              LawPoint(125.0, 0.86e-12, 640.0, (22.0, 46.0, 88.0, 178.0, 353.0, 712.0, 1420.0), -27e-12, 1.4e-4,
                       -1.8e-8))


@pytest.mark.parametrize("law", [CURVED, BENT], ids=["curved", "bent"])
def test_law_fit_recovers_its_terms_and_the_top_bit(law):
    for temperature in (-40.0, 125.0):
        point = law.point(temperature)
        fitted, residual = fit_law_point(temperature, law_rows(law, temperature))
        print(f"{temperature:g} C: terms {fitted.curvature:.3g}, {fitted.cubic:.3g} against {point.curvature:.3g}, "
              f"{point.cubic:.3g}, residual {residual:.2e} fine units")
        assert math.isclose(fitted.curvature, point.curvature, rel_tol=1e-4)
        assert math.isclose(fitted.cubic, point.cubic, rel_tol=1e-3, abs_tol=1e-15)
        assert math.isclose(fitted.k, point.k, rel_tol=1e-6)
        assert math.isclose(fitted.weights[6], point.weights[6], rel_tol=1e-5)
        assert residual < 1e-3


def test_one_term_fit_of_a_bent_ring_steps_back_at_the_top_bit():
    rows = law_rows(BENT, -40.0)
    one_term, _ = fit_law_point(-40.0, rows[:11])
    assert one_term.cubic == 0.0
    step = one_term.period(64, 32) - one_term.period(63, 32)
    truth = BENT.period(64, 32, -40.0) - BENT.period(63, 32, -40.0)
    print(f"step from code 63 to 64: {step * 1e12:.1f} ps on one term against {truth * 1e12:.1f} ps")
    assert truth > 0 and step < truth / 2


def test_units_for_inverts_the_cubic_law():
    point = BENT.point(27.0)
    for units in (800.0, 2500.0, 4000.0):
        assert math.isclose(point.units_for(point.period_of(units)), units, rel_tol=1e-9)


def test_linear_fit_of_a_curved_ring_misses_far_codes():
    rows = law_rows(CURVED, -40.0)
    linear, _ = fit_law_point(-40.0, rows[:9])
    coarse, fine, period, _ = rows[9]
    miss = (linear.period(coarse, fine) - period) / linear.k
    print(f"linear law over a curved ring: {miss:.1f} fine units off at code {coarse},{fine}")
    assert abs(miss) > 5


def test_fine_gain_is_the_local_slope():
    frequency = 990.1e6
    coarse, fine = CURVED.code_for(frequency, 27.0)
    slope = (CURVED.period(coarse, fine + 0.5, 27.0) - CURVED.period(coarse, fine - 0.5, 27.0))
    assert math.isclose(CURVED.fine_gain(frequency, 27.0), -slope * frequency ** 2, rel_tol=1e-6)
    assert math.isclose(CURVED.period(coarse, fine, 27.0), 1 / frequency, rel_tol=1e-9)


def test_dco_of_a_curved_law_matches_it_at_mid_range():
    dco = CURVED.at(40, 27.0)
    assert math.isclose(dco.period(32), CURVED.period(40, 32, 27.0), rel_tol=1e-12)
    assert abs(dco.period(0) / CURVED.period(40, 0, 27.0) - 1) < 1e-3
