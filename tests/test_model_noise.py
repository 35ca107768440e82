import numpy as np
import pytest

from benches import noise as bench
from benches.noise import NoiseError
from model import noise as equations
from model.logic import FINE_RESIDUE_BITS, FINE_RESIDUE_START, INTEGRATOR_FRACTION, ControlLogic

REFERENCE = 10e-9


def loop(**changes):
    values = dict(proportional=0.0998, integral=0.00242, latency=2, tdc_step=26e-12, fine_step=8.3e-4,
                  frequency=990.1e6)
    values.update(changes)
    return equations.Loop(**values)


def fine_jitter(**changes):
    grid = equations.band_grid()
    zero = np.zeros(grid.size)
    spectra = equations.output_spectra(grid, loop(), zero, zero, zero, **changes)
    return equations.jitter_by_source(grid, spectra)["fine"]


# Dithered fine code

def test_code_error_variances_split_the_quantisation_error():
    assert equations.code_error_variances(8) == pytest.approx(((1 - 2.0 ** -16) / 12, 2.0 ** -16 / 12))
    assert equations.code_error_variances(0) == pytest.approx((0.0, 1 / 12))
    assert sum(equations.code_error_variances(3)) == pytest.approx(1 / 12)


@pytest.mark.parametrize("bits", [-1, 17, 2.5, True, "8", None])
def test_code_error_variances_refuse_a_bad_width(bits):
    with pytest.raises(ValueError):
        equations.code_error_variances(bits)


def test_dither_shaping_at_half_the_reference_rate_has_its_closed_form():
    print("first-order error feedback with 16 bits, at half the reference rate")
    gains = (0.3, 0.0, 0, 0.0)
    nyquist = [0.5 / REFERENCE]
    plain = equations.code_shaping(nyquist, gains)[0]

    # |1 - 1/z|^2 is 4 at z = -1, and the truncation below 16 bits adds 4^-16 of the plain shaping
    expected = plain * (4 * (1 - 4.0 ** -16) + 4.0 ** -16)
    assert equations.fine_code_shaping(nyquist, gains, 16)[0] == pytest.approx(expected, rel=1e-12)
    assert equations.fine_code_shaping(nyquist, gains, 0)[0] == pytest.approx(plain, rel=1e-12)


def test_loop_default_is_the_logic_dither():
    assert loop().residue_bits == FINE_RESIDUE_BITS == 8
    assert fine_jitter() == pytest.approx(fine_jitter(residue_bits=8), rel=1e-12)


def test_dither_lowers_the_fine_jitter_by_the_expected_share():
    print("rounded against dithered fine code on the tt loop")
    rounded, dithered = fine_jitter(residue_bits=0), fine_jitter()
    assert rounded == pytest.approx(6.3e-12, rel=0.05)
    assert dithered == pytest.approx(2.5e-12, rel=0.05)
    assert dithered < rounded / 2


def test_wider_residue_only_trims_the_truncation():
    assert fine_jitter(residue_bits=16) < fine_jitter(residue_bits=8) < fine_jitter(residue_bits=4)
    assert fine_jitter(residue_bits=16) == pytest.approx(fine_jitter(residue_bits=8), rel=0.01)


def quantised_errors(levels):
    """Code errors in LSB of the logic's own quantiser, fed one filter level a cycle"""
    logic = ControlLogic.__new__(ControlLogic)
    logic.fine_residue = FINE_RESIDUE_START
    errors = []
    for level in levels:
        code, logic.fine_residue = ControlLogic.quantise(logic, int(level))
        errors.append(code - level / 2 ** INTEGRATOR_FRACTION)
    return np.array(errors)


def band_power(errors, low, high):
    spectrum = np.abs(np.fft.rfft(errors - errors.mean())) ** 2 / errors.size
    frequencies = np.fft.rfftfreq(errors.size)
    inside = (frequencies > low) & (frequencies <= high)
    return spectrum[inside].mean(), frequencies[inside]


def test_the_logic_quantiser_has_the_shaping_of_the_estimate():
    print("code error of the bit-true quantiser on random filter levels, against the estimate's spectrum")
    generator = np.random.default_rng(7)
    levels = generator.integers(20 << INTEGRATOR_FRACTION, 40 << INTEGRATOR_FRACTION, 1 << 16)
    errors = quantised_errors(levels)
    shaped, unshaped = equations.code_error_variances(FINE_RESIDUE_BITS)
    for low, high in ((0.002, 0.02), (0.2, 0.3), (0.45, 0.5)):
        measured, frequencies = band_power(errors, low, high)
        expected = np.mean(shaped * np.abs(1 - np.exp(-2j * np.pi * frequencies)) ** 2 + unshaped)
        assert measured == pytest.approx(expected, rel=0.1), (low, high)


def test_a_rounded_code_is_white():
    generator = np.random.default_rng(8)
    levels = generator.integers(20 << INTEGRATOR_FRACTION, 40 << INTEGRATOR_FRACTION, 1 << 16)
    errors = np.floor(levels / 2 ** INTEGRATOR_FRACTION + 0.5) - levels / 2 ** INTEGRATOR_FRACTION
    low, _ = band_power(errors, 0.002, 0.02)
    assert low == pytest.approx(1 / 12, rel=0.1)
    assert low > 100 * band_power(quantised_errors(levels), 0.002, 0.02)[0]


# Thermal jitter of the TDC line, its stop path and the retimer

def test_detector_jitter_equal_to_the_tdc_quantisation_gives_its_figure():
    print("white detector jitter of step / sqrt(12) a cycle against the TDC quantisation")
    grid = equations.band_grid()
    zero = np.zeros(grid.size)
    step = 26e-12
    detector = np.full(grid.size, equations.white_psd(step ** 2 / 12))
    parts = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(tdc_step=step), zero, zero,
                                                                      detector))
    assert parts["tdc_thermal"] == pytest.approx(parts["tdc"], rel=1e-9)
    doubled = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(tdc_step=step), zero, zero,
                                                                        4 * detector))
    assert doubled["tdc_thermal"] == pytest.approx(2 * parts["tdc_thermal"], rel=1e-9)


@pytest.mark.parametrize("detector", [np.zeros(5), -np.ones(1201), None])
def test_a_missing_or_bad_detector_spectrum_fails(detector):
    grid = equations.band_grid()
    zero = np.zeros(grid.size)
    if detector is not None and detector.size == 1201:
        detector = -np.ones(grid.size)
    with pytest.raises((ValueError, TypeError)):
        equations.output_spectra(grid, loop(), zero, zero, detector)


def test_line_shifts_take_each_segment_as_the_step_between_its_timed_nodes():
    added = bench.line_shifts([1e-12, 1e-12, 3e-12, 2e-12], [True, False, True, True])
    assert added == pytest.approx([1e-12, 0.0, 2e-12, -1e-12])


@pytest.mark.parametrize("shifts", [[1e-12, np.nan, 0.0], [1e-12, 0.0], []])
def test_line_shifts_fail_on_missing_or_garbled_edges(shifts):
    with pytest.raises(NoiseError):
        bench.line_shifts(shifts, [True, False, True])


def test_line_schedule_keeps_each_polarity_on_its_own_segments():
    windows = {0: np.arange(11.0), 1: np.arange(11.0)}
    schedule = bench.line_schedule(windows)
    for parity, slots in schedule.items():
        assert len(slots) == 11
        assert all(bench.LINE_SEGMENTS[segment][0] % 2 == parity for _, segment in slots)
        assert len(set(slots)) == len(slots)
    cycles = {cycle for slots in schedule.values() for cycle, _ in slots}
    assert cycles == set(range(4))


def test_line_segments_time_each_kick_before_the_next():
    for (kick, timed), (following, _) in zip(bench.LINE_SEGMENTS, bench.LINE_SEGMENTS[1:]):
        assert kick < timed < following
    assert {kick % 2 for kick, _ in bench.LINE_SEGMENTS} == {0, 1}


def test_kick_window_spans_the_transition():
    window = bench.kick_window(100e-12, 130e-12, 4)
    assert window == pytest.approx([85e-12, 110e-12, 135e-12, 160e-12])


def test_path_sensitivity_splits_the_shifts_in_kick_order():
    plan = {"a": np.zeros(2), "b": np.zeros(3)}
    found = bench.path_sensitivity(plan, [1e-12, -2e-12, 3e-12, 4e-12, 5e-12], 1e-15)
    assert found["a"] == pytest.approx([1e3, -2e3])
    assert found["b"] == pytest.approx([3e3, 4e3, 5e3])
    with pytest.raises(NoiseError):
        bench.path_sensitivity(plan, [1e-12] * 4, 1e-15)


def test_detector_parts_add_the_line_stages_and_the_paths():
    print("line of two polarities, unequal in both orders, and two paths")
    grid = np.ones(3)
    for first, second in ((1.0, 3.0), (3.0, 1.0)):
        parts = bench.detector_parts({"n[40]": first * grid, "n[41]": second * grid}, {"clk": 0.5 * grid},
                                     {"ckr": 0.25 * grid}, 10)
        assert parts["line"] == pytest.approx(20 * grid)
        assert parts["stop"] == pytest.approx(0.5 * grid)
        assert parts["retimer"] == pytest.approx(0.25 * grid)
    doubled = bench.detector_parts({"n[40]": grid, "n[41]": grid}, {"clk": grid}, {"ckr": grid}, 20)
    assert doubled["line"] == pytest.approx(20 * grid)


@pytest.mark.parametrize("stages", [0, 81, 56.4j, True, None])
def test_detector_parts_refuse_stages_off_the_line(stages):
    grid = np.ones(3)
    with pytest.raises(NoiseError):
        bench.detector_parts({"n[40]": grid}, {"clk": grid}, {"ckr": grid}, stages)


def test_detector_parts_refuse_an_empty_path():
    grid = np.ones(3)
    with pytest.raises(NoiseError):
        bench.detector_parts({}, {"clk": grid}, {"ckr": grid}, 10)


CELL = """* cells
.subckt gate a b out vdd vss
XP1 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XN1 out a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XC out vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
.ends
"""


def test_drivers_are_the_transistors_with_their_drain_on_the_node():
    assert [device[0] for device in bench.drivers(CELL, "gate", "out")] == ["XP1", "XN1"]
    assert [device[0] for device in bench.drivers(CELL, "gate", "mid")] == ["XN2"]
    with pytest.raises(NoiseError):
        bench.drivers(CELL, "gate", "a")
    with pytest.raises(NoiseError):
        bench.drivers(CELL, "tdc", "out")


def test_noise_deck_holds_a_stacked_source_at_its_volts():
    stacked = bench.drivers(CELL, "gate", "out")[1]
    text = bench.noise_deck("header.spice", [(stacked, 1.2, 0.9, 0.3)])
    assert "vsh0 sh0 0 dc 0.300000" in text
    assert "XN1_0 d0 g0 sh0 0 " in text
    with pytest.raises(NoiseError):
        bench.noise_deck("header.spice", [(stacked, 1.2, 0.9)])


def periodic_wave(period, cycles, drift=0.0):
    """Square wave with rising edges a period apart, each drift later than the one before"""
    points = []
    for cycle in range(cycles):
        edge = cycle * (period + drift) + 0.1 * period
        points += [(edge - 1e-12, 0.0), (edge + 1e-12, 1.8), (edge + 0.5 * period - 1e-12, 1.8),
                   (edge + 0.5 * period + 1e-12, 0.0)]
    time = np.linspace(0, cycles * period * 1.01, 20001)
    corners, levels = zip(*points)
    return {"time": time, "x": np.interp(time, corners, levels)}


def test_timed_edges_find_one_crossing_a_cycle():
    wave = periodic_wave(1e-9, 4, drift=1e-13)
    edges = bench.timed_edges(wave, "x", 1.8, 1e-9, 4, rising=True)
    assert np.diff(edges) == pytest.approx(np.full(3, 1e-9 + 1e-13), abs=1e-15)


def test_quiet_edge_fails_when_the_edge_drifts():
    with pytest.raises(NoiseError):
        bench.quiet_edge(periodic_wave(1e-9, 3, drift=1e-12), "x", 1.8, 1e-9)
    assert bench.quiet_edge(periodic_wave(1e-9, 3, drift=1e-14), "x", 1.8, 1e-9) > 2e-9


def test_timed_edges_fail_on_a_missing_node():
    with pytest.raises(NoiseError):
        bench.timed_edges(periodic_wave(1e-9, 3), "y", 1.8, 1e-9, 3)


@pytest.mark.parametrize("step", [26e-12, 13e-12])
def test_stages_at_lock_sit_a_quarter_period_below_the_target(step):
    print(f"bit-true lock on 990.1 MHz with a {step * 1e12:.0f} ps TDC step")
    from model.logic import TARGET_CODE
    from model.scenarios import Blocks

    # The residue lead averages a quarter of a DCO period, since the retimer halves its span
    expected = TARGET_CODE - 1 / (4 * 990.1e6 * step)
    assert bench.stages_at_lock(Blocks(dco_gain=-0.794e6, tdc_step=step)) == pytest.approx(expected, abs=0.6)
