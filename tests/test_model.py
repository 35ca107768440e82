import math
import re
from pathlib import Path

import numpy as np
import pytest

from model.gains import (
    RESET_FIGURES, TARGET_DAMPING, BlockFigures, design, encode, g_register, gain_word, register_fields, reset_words,
    response, trim_spread)
from model.logic import (
    ACQUIRE_RESET, E_SAT, FCW, GAINS, LMS, MODULUS, NOMINAL as NOMINAL_GAIN, RESET_REGISTERS, TARGET, TARGET_CODE,
    ControlLogic, ShiftAdd)
from model.loop import fcw, settling_cycle
from model.plant import Dco, Tdc
from model.response import bandwidth, peaking, phase_step_response
from model.scenarios import Blocks, lock

NOMINAL = Blocks()
PERIOD = 1 / NOMINAL.frequency


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


class FlippedLogic(ControlLogic):
    """Copy of the datapath with the sign of the g r' term flipped"""

    def residue_term(self, residue):
        return -super().residue_term(residue)


# Logic arithmetic

def test_channel_word_of_990_1_mhz():
    assert fcw(990.1e6) == (9, 944767)


def test_shift_add_terms_floor():
    gain = ShiftAdd(1, 2, -1, 4)
    assert gain.value == 0.1875
    assert gain.times(100) == 25 - 6
    assert gain.times(-100) == -25 + 7


def test_nearest_encoding():
    assert encode(0.25).fields == (1, 2, 0, 0)
    assert encode(0.3).fields == (1, 2, 1, 4)
    assert encode(0.0048).fields == (1, 8, 1, 10)
    for value in (0.0031, 0.017, 0.19, 0.73):
        assert abs(encode(value).value / value - 1) < 0.07


def test_residue_reaches_the_code_delay_edges_later():
    kp = ki = ShiftAdd(0, 0, 0, 0)
    for delay in (2, 3, 5):
        g = 10342
        logic = ControlLogic(9, 944767, kp, ki, g=g, mu_g=0, mu_d=0, delay=delay)
        for m in range(40):
            logic.step(66)
            k = m - delay
            residue = (k + 1) * 944767 % MODULUS if k >= 0 else 0
            lead, sel = residue % (MODULUS // 2), residue >= MODULUS // 2
            expected = (g * lead + (1 << 21)) >> 22
            assert logic.error == expected, f"delay {delay}, edge {m}"
            assert logic.error_select == sel
    print("residue pipeline: checked delays 2, 3 and 5")


def test_filter_step_by_hand():
    logic = ControlLogic(9, 944767, ShiftAdd(1, 2, 0, 0), ShiftAdd(1, 8, 0, 0), g=10342, mu_g=0, mu_d=0)
    logic.error = 3 * 64
    integrator, fine, _ = logic.filter()
    assert integrator == (32 << 16) - 768
    assert fine == 31


def test_saturated_codes_carry_their_sign_and_freeze_the_taps():
    logic = ControlLogic(9, 944767, ShiftAdd(1, 2, 0, 0), ShiftAdd(1, 8, 0, 0), g=10342, d=26)
    logic.step(80)
    assert logic.error == E_SAT and logic.saturated
    logic.step(0)
    assert logic.error == -E_SAT
    logic.step(0)
    assert (logic.g, logic.d) == (10342, 26)


def test_taps_freeze_where_their_regressor_repeats_slowly():
    gain = ShiftAdd(1, 2, 0, 0)
    integer_channel = ControlLogic(10, 0, gain, gain, g=10342)
    half_channel = ControlLogic(9, MODULUS // 2, gain, gain, g=10342)
    fractional = ControlLogic(9, 944767, gain, gain, g=10342)
    assert integer_channel.freeze_g and integer_channel.freeze_d
    assert half_channel.freeze_g and not half_channel.freeze_d
    assert not fractional.freeze_g and not fractional.freeze_d


# Cancellation sign on a fractional channel

def test_cancellation_sign_locks():
    run = lock(2000, NOMINAL, 300e-12, frequency_error=3e-4)
    settled = run.phase_error[200:]
    worst_error = np.abs(run.error[200:]).max() / 64
    print(f"right sign: {rms(settled) * 1e12:.1f} ps rms, largest |e| {worst_error:.2f} TDC steps")
    assert rms(settled) < 20e-12
    assert worst_error < 3


def test_flipped_cancellation_does_not_lock():
    run = lock(2000, NOMINAL, 300e-12, frequency_error=3e-4, logic_class=FlippedLogic)
    settled = run.phase_error[200:]
    print(f"flipped sign: {rms(settled) * 1e12:.0f} ps rms, median |error| "
          f"{np.median(np.abs(settled)) * 1e12:.0f} ps, T/2 = {PERIOD / 2 * 1e12:.0f} ps")
    assert np.median(np.abs(settled)) > PERIOD / 4
    assert rms(settled) > 300e-12


@pytest.mark.parametrize("g_scale", [0.8, 1.2])
def test_lms_moves_g_to_the_period(g_scale):
    true_g = g_register(NOMINAL.figures()) / 256
    run = lock(2000, NOMINAL, 0.0, frequency_error=3e-4, g_scale=g_scale)
    final = run.g[-500:].mean() / 256
    print(f"g from {g_scale:.1f}x: {run.g[0] / 256:.2f} -> {final:.2f} TDC steps, true {true_g:.2f}")
    assert abs(final - true_g) < 0.02 * true_g
    assert abs(final - true_g) < abs(run.g[0] / 256 - true_g) / 5


@pytest.mark.parametrize("offset", [-0.6, 1.0])
def test_lms_moves_d_to_the_duty_error(offset):
    true_d = NOMINAL.duty_error / NOMINAL.tdc_step
    run = lock(3000, NOMINAL, 0.0, frequency_error=3e-4, d_offset=offset)
    final = run.d[-1000:].mean() / 64
    print(f"d from {offset:+.1f} steps off: {run.d[0] / 64:.2f} -> {final:.2f} TDC steps, true {true_d:.2f}")
    assert abs(final - true_d) < 0.15
    assert abs(final - true_d) < abs(run.d[0] / 64 - true_d) / 4


@pytest.mark.parametrize("latency", [3, 4])
def test_residue_delay_matching_the_plant_locks(latency):
    run = lock(1500, NOMINAL, 300e-12, frequency_error=3e-4, delay=latency, latency=latency)
    settled = run.phase_error[300:]
    print(f"plant latency {latency}, residue delay {latency}: {rms(settled) * 1e12:.1f} ps rms")
    assert rms(settled) < 20e-12
    assert np.abs(settled).max() < 50e-12


@pytest.mark.parametrize("latency", [3, 4])
@pytest.mark.parametrize("slip", [-1, 1])
def test_residue_delay_one_cycle_off_the_plant_fails(latency, slip):
    run = lock(1500, NOMINAL, 300e-12, frequency_error=3e-4, delay=latency + slip, latency=latency)
    settled = run.phase_error[300:]
    print(f"plant latency {latency}, residue delay {latency + slip}: {rms(settled) * 1e12:.1f} ps rms, "
          f"largest {np.abs(settled).max() * 1e12:.0f} ps")
    assert np.abs(settled).max() > 100e-12


# Gain design

CORNER_STEPS = {"ff": 21e-12, "tt": 26e-12, "ss": 34e-12}
RTL = Path(__file__).resolve().parents[1] / "rtl" / "ensclk_ctrl.sv"


def test_nominal_gain_design():
    result = design(NOMINAL.figures())
    print(f"kp {result.kp:.4f} -> {result.kp_code.fields}, ki {result.ki:.5f} -> {result.ki_code.fields}, "
          f"{result.bandwidth / 1e6:.2f} MHz, {result.peaking:.2f} dB")
    assert abs(result.exact_bandwidth - 2.8e6) < 1e3
    assert 2.5e6 <= result.bandwidth <= 3.1e6
    assert abs(result.peaking - result.exact_peaking) < 0.15


GRID_MISS = pytest.mark.xfail(strict=False, reason="at the ss step the nearest two-term pair leaves the peaking "
                                                   "0.18 to 0.19 dB off, see model-gain-trim")


@pytest.mark.parametrize("frequency", [500e6, 990.1e6])
@pytest.mark.parametrize("corner", ["ff", "tt", pytest.param("ss", marks=GRID_MISS)])
def test_encoded_gains_hold_the_design(corner, frequency):
    result = design(NOMINAL.changed(tdc_step=CORNER_STEPS[corner]).at(frequency).figures())
    print(f"{corner} {frequency / 1e6:.1f} MHz: {result.exact_peaking:.2f} dB exact, {result.peaking:.2f} dB encoded, "
          f"{result.bandwidth / 1e6:.2f} MHz")
    assert abs(result.peaking - result.exact_peaking) < 0.16
    assert abs(result.bandwidth / result.exact_bandwidth - 1) < 0.1


@pytest.mark.parametrize("frequency", [500e6, 990.1e6])
@pytest.mark.parametrize("corner", sorted(CORNER_STEPS))
def test_trim_spread_holds_the_specification(corner, frequency):
    result = design(NOMINAL.changed(tdc_step=CORNER_STEPS[corner]).at(frequency).figures())
    low, high, worst = trim_spread(result)
    print(f"{corner} {frequency / 1e6:.1f} MHz: {low / 1e6:.2f} to {high / 1e6:.2f} MHz, peaking up to {worst:.2f} dB")
    assert 2e6 <= low < result.bandwidth < high <= 4e6
    assert worst < 2


@pytest.mark.xfail(strict=False, reason="at damping 1.05 the exact loop peaks at 1.42 dB, and the two-term gains "
                                        "leave the ss step at 2.33 to 2.75 MHz on 500 MHz, see model-gain-trim")
@pytest.mark.parametrize("frequency", [500e6, 990.1e6])
@pytest.mark.parametrize("corner", sorted(CORNER_STEPS))
def test_trim_spread_holds_the_plan_budget(corner, frequency):
    low, high, worst = trim_spread(design(NOMINAL.changed(tdc_step=CORNER_STEPS[corner]).at(frequency).figures()))
    assert 2.5e6 <= low and high <= 3.1e6
    assert worst < 1.4


def test_damping_is_near_one_with_peaking_under_2_db_after_trim():
    worst = max(trim_spread(design(NOMINAL.changed(tdc_step=step).at(frequency).figures()))[2]
                for step in CORNER_STEPS.values() for frequency in (500e6, 700e6, 990.1e6))
    print(f"damping {TARGET_DAMPING}: worst peaking after trim {worst:.2f} dB")
    assert 0.95 <= TARGET_DAMPING <= 1.05
    assert worst < 2


def test_lower_damping_peaks_more():
    figures = NOMINAL.figures()
    assert design(figures, damping=0.8).exact_peaking > design(figures, damping=1.0).exact_peaking + 0.3
    assert design(figures, damping=1.2).exact_peaking < design(figures, damping=1.0).exact_peaking - 0.3


def test_gain_word_of_the_register_map_example():
    assert gain_word(ShiftAdd(1, 2, 1, 6)) == 0x09a2
    assert gain_word(ShiftAdd(1, 8, 1, 10)) == 0x0aa8
    assert gain_word(ShiftAdd(1, 2, -1, 6)) == 0x19a2
    with pytest.raises(ValueError):
        gain_word((1, 2, 1, 6))


def test_reset_gains_are_the_nominal_design():
    result = design(RESET_FIGURES)
    words = reset_words()
    print(f"reset kp {words['kp']:#06x}, ki {words['ki']:#06x}, {result.bandwidth / 1e6:.2f} MHz, "
          f"{result.peaking:.2f} dB")
    assert words == {"kp": gain_word(result.kp_code), "ki": gain_word(result.ki_code)}
    assert reset_words(damping=1.2) == {"kp": 0x0922, "ki": 0x0a68}


def test_logic_reset_gains_match_the_model():
    found = dict(re.findall(r"(KP|KI)_RESET\s*=\s*13'h([0-9a-fA-F]+)", RTL.read_text()))
    words = reset_words()
    print(f"RTL reset kp {found.get('KP')}, ki {found.get('KI')}")
    assert {name: int(value, 16) for name, value in found.items()} == {"KP": words["kp"], "KI": words["ki"]}
    assert RESET_REGISTERS[GAINS] == words["ki"] << 16 | words["kp"]


def test_reset_gains_nominal_gain_and_g_seed_share_one_set_of_figures():
    # r nominal is the fine units in one reference period with 4 fraction bits, and the g seed the DCO
    # period in TDC steps with 8, both on the reset channel
    channel = RESET_FIGURES.frequency
    r = 16 * 10e-9 * channel ** 2 / -RESET_FIGURES.dco_gain
    print(f"reset figures {RESET_FIGURES.dco_gain / 1e6:.4f} MHz/LSB, {RESET_FIGURES.tdc_step * 1e12:.3f} ps on "
          f"{channel / 1e6:.3f} MHz: r {r:.1f}, g seed {g_register(RESET_FIGURES)}")
    assert abs(channel - ((RESET_REGISTERS[FCW] >> 20) + (RESET_REGISTERS[FCW] & 0xFFFFF) / MODULUS) * 1e8) < 1
    assert round(r) == RESET_REGISTERS[NOMINAL_GAIN]
    assert g_register(RESET_FIGURES) == RESET_REGISTERS[LMS] & 0xFFFF
    assert RESET_REGISTERS[GAINS] == reset_words()["ki"] << 16 | reset_words()["kp"]


def test_logic_reset_seed_and_nominal_gain_match_the_model():
    found = dict(re.findall(r"\b(G_RESET|R_NOMINAL_RESET)\s*=\s*\d+'d(\d+)", RTL.read_text()))
    print(f"RTL g seed {found.get('G_RESET')}, r nominal {found.get('R_NOMINAL_RESET')}")
    assert {name: int(value) for name, value in found.items()} == {
        "G_RESET": RESET_REGISTERS[LMS] & 0xFFFF, "R_NOMINAL_RESET": RESET_REGISTERS[NOMINAL_GAIN]}


def test_logic_reset_lms_step_and_gear_match_the_model():
    # The datasheet's cold start writes only FCW and CONTROL, so these resets are the design's values
    found = dict(re.findall(r"\b(MU_G_RESET|MU_D_RESET|ACQUIRE_CYCLES_RESET)\s*=\s*\d+'d(\d+)", RTL.read_text()))
    print(f"RTL resets {found}")
    assert {name: int(value) for name, value in found.items()} == {
        "MU_G_RESET": RESET_REGISTERS[LMS] >> 28 & 3, "MU_D_RESET": RESET_REGISTERS[LMS] >> 30 & 3,
        "ACQUIRE_CYCLES_RESET": RESET_REGISTERS[TARGET] >> 23 & 0xFF}
    assert RESET_REGISTERS[LMS] >> 28 & 3 == 3 and RESET_REGISTERS[TARGET] >> 23 == ACQUIRE_RESET == 8


@pytest.mark.parametrize("estimate_scale", [2.0, 0.5])
def test_a_factor_of_2_in_k_dco_is_caught(estimate_scale):
    true_figures = NOMINAL.figures()
    wrong = design(NOMINAL.changed(dco_gain=NOMINAL.dco_gain * estimate_scale).figures())
    width, _ = response(true_figures, wrong.kp_code.value, wrong.ki_code.value)
    print(f"K_DCO estimated {estimate_scale}x: {width / 1e6:.2f} MHz")
    assert not 2e6 <= width <= 4e6


def test_register_fields_decode_to_the_design():
    fields = register_fields(NOMINAL.figures())
    result = design(NOMINAL.figures())
    assert ShiftAdd(*fields["kp"]).value == result.kp_code.value
    assert ShiftAdd(*fields["ki"]).value == result.ki_code.value


@pytest.mark.parametrize("start", [300e-12, -300e-12])
def test_edge_model_follows_the_z_domain_loop(start):
    figures = NOMINAL.figures()
    result = design(figures)
    alpha = ((TARGET_CODE + 0.5) * NOMINAL.tdc_step - PERIOD / 4) / NOMINAL.reference_period
    linear = start * phase_step_response(16, figures.loop_gain * result.kp_code.value,
                                         figures.loop_gain * result.ki_code.value, 2, alpha)
    run = lock(16, NOMINAL, start)
    difference = np.abs(run.phase_error - linear).max()
    print(f"step {start * 1e12:+.0f} ps: edge model within {difference * 1e12:.1f} ps of the z-domain loop")
    assert difference < 15e-12


# Lock from a phase and frequency error

@pytest.mark.parametrize("start", [300e-12, -300e-12])
@pytest.mark.parametrize("frequency_error", [5e-4, -5e-4])
def test_lock_from_the_nearest_fine_code(start, frequency_error):
    run = lock(200, NOMINAL, start, frequency_error, acquire=ACQUIRE_RESET)
    cycles = settling_cycle(run.phase_error, 100e-12)
    print(f"{start * 1e12:+.0f} ps, {frequency_error * 100:+.2f} %: below 100 ps from edge {cycles}")
    assert cycles is not None and cycles <= 25


@pytest.mark.parametrize("corner", sorted(CORNER_STEPS))
def test_acquisition_gear_shortens_settling(corner):
    blocks = NOMINAL.changed(tdc_step=CORNER_STEPS[corner])
    worst = {}
    for gear in (0, ACQUIRE_RESET):
        cycles = []
        for start in (320e-12, -320e-12):
            for frequency_error in (5e-4, -5e-4):
                run = lock(200, blocks, start, frequency_error, acquire=gear)
                cycles.append(settling_cycle(run.phase_error, 100e-12))
        assert None not in cycles
        worst[gear] = max(cycles)
    print(f"{corner}: settles within {worst[0]} edges without the gear, {worst[ACQUIRE_RESET]} with it")
    assert worst[ACQUIRE_RESET] <= 8
    assert worst[ACQUIRE_RESET] <= worst[0]


@pytest.mark.xfail(strict=True, reason="a 0.2 % preset error settles in 35 to 73 edges, see model-preset-settling")
def test_lock_from_300_ps_and_0_2_percent_within_25_cycles():
    results = {}
    for start in (300e-12, -300e-12):
        for frequency_error in (2e-3, -2e-3):
            run = lock(300, NOMINAL, start, frequency_error)
            results[(start, frequency_error)] = settling_cycle(run.phase_error, 100e-12)
            print(f"{start * 1e12:+.0f} ps, {frequency_error * 100:+.1f} %: below 100 ps from edge "
                  f"{results[(start, frequency_error)]}")
    assert all(cycles is not None and cycles <= 25 for cycles in results.values())


# Measurements

def test_bandwidth_of_a_known_low_pass():
    frequencies = np.logspace(4, 8, 2000)
    for corner in (1e6, 2e6):
        gain_db = -10 * np.log10(1 + (frequencies / corner) ** 2)
        expected = corner * math.sqrt(10 ** 0.3 - 1)
        assert abs(bandwidth(frequencies, gain_db) / expected - 1) < 1e-4


def test_peaking_of_a_known_resonance():
    ratio = np.linspace(0.01, 3, 30001)
    damping = 0.3
    gain_db = -10 * np.log10((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)
    expected = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    assert abs(peaking(gain_db) - expected) < 1e-3
    assert peaking([-1.0, -3.0, -6.0]) == 0


def test_settling_cycle_of_known_series():
    assert settling_cycle([300, 150, 90, 120, 80, 50, 20], 100) == 4
    assert settling_cycle([20, 50, 80, 120, 90, 150, 300], 100) is None
    assert settling_cycle([50, -150, 20, -30], 100) == 2
    assert settling_cycle([10, 20], 100) == 0
    assert settling_cycle([10, 200], 100) is None


# Garbled inputs

@pytest.mark.parametrize("changes", [
    {"tdc_step": -25e-12}, {"tdc_step": 0.0}, {"dco_gain": float("nan")}, {"dco_gain": 1e6},
    {"frequency": 0.0}, {"frequency": float("inf")}, {"frequency": None}, {"latency": 2.5},
    {"sample_delay": -1e-9}, {"reference_period": 0.0},
])
def test_garbled_figures_raise(changes):
    values = {"dco_gain": -1e6, "frequency": 990.1e6, "tdc_step": 25e-12}
    values.update(changes)
    with pytest.raises(ValueError):
        BlockFigures(**values)


def test_missing_figures_raise():
    with pytest.raises(TypeError):
        BlockFigures(-1e6, 990.1e6)


@pytest.mark.parametrize("call", [
    lambda: encode(float("nan")),
    lambda: encode(-0.1),
    lambda: encode(None),
    lambda: design(NOMINAL.figures(), target_bandwidth=float("nan")),
    lambda: design(NOMINAL.figures(), damping=0.0),
    lambda: design(None),
    lambda: response(NOMINAL.figures(), float("nan"), 0.005),
    lambda: bandwidth([1, 2, 3], [0, -1]),
    lambda: bandwidth([1, 2, 3], [0, float("nan"), -6]),
    lambda: bandwidth([1, 2, 3], [0, -1, -2]),
    lambda: peaking([]),
    lambda: settling_cycle([], 100),
    lambda: settling_cycle([1, float("nan")], 100),
    lambda: settling_cycle([1, 2], -1),
    lambda: fcw(0.0),
    lambda: fcw(1.5e9),
    lambda: Tdc(-25e-12),
    lambda: Dco.tuned(990e6, 1e6, 32),
    lambda: Dco.tuned(0.0, -1e6, 32),
    lambda: ShiftAdd(2, 0, 0, 0),
    lambda: ShiftAdd(1, 32, 0, 0),
    lambda: ControlLogic(9, 944767, 0.25, 0.005, g=10342),
    lambda: ControlLogic(9, 944767, ShiftAdd(1, 2, 0, 0), ShiftAdd(1, 8, 0, 0), g=100),
    lambda: ControlLogic(9, 944767, ShiftAdd(1, 2, 0, 0), ShiftAdd(1, 8, 0, 0), g=10342).step(81),
    lambda: ControlLogic(9, 944767, ShiftAdd(1, 2, 0, 0), ShiftAdd(1, 8, 0, 0), g=10342).step(-1),
    lambda: lock(0),
    lambda: lock(10, NOMINAL.changed(tdc_step=200e-12)),
])
def test_garbled_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
