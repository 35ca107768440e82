import numpy as np
import pytest

from benches import model as bench
from model.plant import DcoLaw, LawPoint, Retimer, Tdc

VDD = 1.8
STEP = 26e-12
START = 2.6e-9
HIGH = 5.0e-9


def line_wave(step=STEP, first=40e-12, high=HIGH, stops=None, flip=False):
    """Waveforms of the period deck for a line of known step, with the flops read as the line says"""
    time_axis = np.arange(0, 18e-9, 2e-12)

    def ramp(at, rising):
        level = np.clip((time_axis - at) / 20e-12 + 0.5, 0, 1)
        return VDD * (level if rising else 1 - level)

    # Start rises twice, 10 ns apart, and falls high ns after the first rise
    wave = {"time": time_axis, "ref_in": ramp(START - 0.1e-9, False)}
    wave["start"] = np.minimum(ramp(START, True), ramp(START + high, False)) + ramp(START + 10e-9, True)
    passes = first + step * np.arange(80)
    for stage in range(1, 81):
        wave[f"xtdc.n[{stage}]"] = ramp(START + passes[stage - 1], stage % 2 == 0)

    # Stops and the bits each one leaves in the flops
    stops = [START - 2.3e-9] + [START + delay for delay in bench.TDC_STOPS] if stops is None else stops
    stop_wave = np.zeros_like(time_axis)
    bits = np.zeros((80, time_axis.size))
    for edge in stops:
        stop_wave += VDD * ((time_axis >= edge) & (time_axis < edge + 1.0e-9))
        after = time_axis >= edge + 0.3e-9
        delay = (edge - START) % 10e-9
        ones = (passes <= delay) & ~(passes + high <= delay)
        if flip:
            ones = ones[::-1]
        bits[:, after] = VDD * ones[:, None]
    wave["stop"] = stop_wave
    for bit in range(80):
        wave[f"q{bit}"] = bits[bit]
    return wave


# Line fronts

def test_front_of_each_kind():
    high, low = [VDD] * 3, [0.0] * 3
    assert bench.line_front(high + low, VDD) == ("rising", 3)
    assert bench.line_front(low + high, VDD) == ("falling", 0)
    assert bench.line_front(high + high, VDD) == ("full", 6)
    assert bench.line_front(low + low, VDD) == ("empty", 0)


@pytest.mark.parametrize("levels", [[VDD, 0.9, 0.0], [], [VDD, float("nan")]])
def test_garbled_or_unsettled_flops_fail(levels):
    with pytest.raises(bench.BenchError):
        bench.line_front(levels, VDD)


# TDC transfer

def test_transfer_of_a_known_line():
    figures = bench.analyse_tdc(line_wave(), VDD)
    fronts = [front for _, front, _ in figures["reads"]]
    print(f"step {figures['step'] * 1e12:.2f} ps, offset {figures['offset'] * 1e12:.1f} ps, fronts {fronts}")
    assert abs(figures["step"] - STEP) < 0.2e-12
    assert abs(figures["high_time"] - HIGH) < 5e-12
    assert fronts == ["empty", "rising", "full", "falling", "empty", "rising"]
    codes = [code for _, _, code in figures["reads"]]
    assert codes[1] == int((1.0e-9 - 40e-12) // STEP) + 1
    assert codes[5] == int((1.4e-9 - 40e-12) // STEP) + 1
    line = Tdc.from_fit({"step_s": figures["step"], "offset_s": figures["offset"]}, high_time=figures["high_time"])
    bench.check_transfer(line, figures["reads"])


def test_a_model_line_of_twice_the_step_is_caught():
    figures = bench.analyse_tdc(line_wave(), VDD)
    wrong = Tdc.from_fit({"step_s": 2 * figures["step"], "offset_s": figures["offset"]}, high_time=figures["high_time"])
    with pytest.raises(bench.BenchError):
        bench.check_transfer(wrong, figures["reads"])


def test_a_slow_line_leaves_too_few_stages_before_the_first_read():
    with pytest.raises(bench.BenchError):
        bench.analyse_tdc(line_wave(step=3 * STEP), VDD)


def test_a_line_read_backwards_fails_the_transfer():
    with pytest.raises(bench.BenchError):
        figures = bench.analyse_tdc(line_wave(flip=True), VDD)
        line = Tdc.from_fit({"step_s": STEP, "offset_s": 40e-12}, high_time=HIGH)
        bench.check_transfer(line, figures["reads"])


def test_model_that_reads_a_falling_front_as_its_code_is_caught():
    class Unwrapped(Tdc):
        def code(self, delay):
            return int(np.searchsorted(self.thresholds, delay, side="right"))

    figures = bench.analyse_tdc(line_wave(), VDD)
    line = Unwrapped(figures["step"], 80, figures["offset"] - figures["step"], high_time=figures["high_time"])
    with pytest.raises(bench.BenchError):
        bench.check_transfer(line, figures["reads"])


def test_missing_stop_fails():
    wave = line_wave(stops=[START - 2.3e-9, START + 1.0e-9])
    with pytest.raises(bench.BenchError):
        bench.analyse_tdc(wave, VDD)


def test_stops_rise_in_order_and_clear_of_each_other():
    times = [time for time, _ in bench.stop_points()]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    edges = [bench.CLEAR_STOP - bench.REFERENCE_FALL, *bench.TDC_STOPS]
    assert min(np.diff(edges)) >= 2 * bench.STOP_WIDTH
    assert bench.TDC_STOPS[3] < 10e-9 < bench.TDC_STOPS[4]


# Divider and retimer

def divider_wave(frequency=990.1e6, divider_delay=300e-12, rise=150e-12, fall=180e-12, wrong_path=False):
    """Waveforms of the divider deck with known delays; wrong_path takes the other DCO edge when sel is high"""
    period = 1 / frequency
    time_axis = np.arange(0, 90e-9, 5e-12)
    dco = VDD * ((((time_axis - 1e-9) % period) < period / 2) & (time_axis >= 1e-9))
    launches = 1e-9 + period * (5 + bench.DIVIDER_RATIO * np.arange(9))
    divclk = np.zeros_like(time_axis)
    ckr = np.zeros_like(time_axis)
    select_at = launches[0] + divider_delay + (bench.SELECT_AFTER + 0.5) * bench.DIVIDER_RATIO * period
    for launch in launches:
        edge = launch + divider_delay
        divclk += VDD * ((time_axis >= edge) & (time_axis < edge + 2 * period))
        falling = (edge > select_at) != wrong_path
        retimed = launch + period + (period / 2 + fall if falling else rise)
        ckr += VDD * ((time_axis >= retimed) & (time_axis < retimed + period))
    sel = VDD * (time_axis >= select_at)
    return {"time": time_axis, "dco": dco, "divclk": divclk, "sel": sel, "ckr": ckr}


def test_divider_and_retimer_delays_of_a_known_run():
    delay, retimer = bench.analyse_divider(divider_wave(), VDD)
    print(f"divider {delay * 1e12:.1f} ps, ckr {retimer.rise_delay * 1e12:.1f} and {retimer.fall_delay * 1e12:.1f} ps")
    assert abs(delay - 300e-12) < 6e-12
    assert abs(retimer.rise_delay - 150e-12) < 6e-12
    assert abs(retimer.fall_delay - 180e-12) < 6e-12


def test_delays_longer_than_half_a_period_are_timed_from_their_own_edge():
    delay, retimer = bench.analyse_divider(divider_wave(rise=620e-12, fall=640e-12), VDD)
    assert abs(retimer.rise_delay - 620e-12) < 6e-12
    assert abs(retimer.fall_delay - 640e-12) < 6e-12


def test_swapped_retimer_paths_fail():
    with pytest.raises(bench.BenchError):
        bench.analyse_divider(divider_wave(wrong_path=True), VDD)


def test_wrong_divider_count_fails():
    wave = divider_wave()
    wave["divclk"] = divider_wave(frequency=990.1e6 * 10 / 9)["divclk"]
    with pytest.raises(Exception):
        bench.analyse_divider(wave, VDD)


# Plant to model

def test_blocks_take_the_law_at_the_corner_temperature():
    cold = LawPoint(-40.0, 1.0e-12, 900.0, (30.0,) * 7, 5e-12)
    hot = LawPoint(125.0, 1.3e-12, 900.0, (25.0,) * 7, 15e-12)
    line = Tdc(26e-12, offset=-150e-12)
    blocks = bench.plant_blocks(DcoLaw(cold, hot), line, Retimer(150e-12, 170e-12), 125.0)
    assert np.isclose(blocks.dco_gain, -1.3e-12 * 990.1e6 ** 2, rtol=1e-9)
    assert np.isclose(blocks.duty_error, 35e-12)
    assert blocks.tdc_step == 26e-12 and blocks.tdc_offset == -150e-12
    colder = bench.plant_blocks(DcoLaw(cold, hot), line, Retimer(170e-12, 150e-12), -40.0)
    assert np.isclose(colder.dco_gain, -1.0e-12 * 990.1e6 ** 2)
    assert np.isclose(colder.duty_error, -15e-12)


def test_bench_without_its_conditions_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
