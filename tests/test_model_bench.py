import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model as bench
from model import scenarios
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


# TDC at both temperature ends

def test_tdc_deck_takes_its_temperature():
    plain = bench.tdc_deck("header.spice", "cells.spice", "kit.spice", "wave.txt")
    cold = bench.tdc_deck("header.spice", "cells.spice", "kit.spice", "wave.txt", -40.0)
    assert ".temp" not in plain
    assert ".temp -40" in cold.splitlines()
    assert cold.replace(".temp -40\n", "") == plain


def test_tdc_deck_loads_every_output_with_a_logic_input_and_its_route():
    print("model TDC deck: a kit inv_1 and a route on each of the 80 codes")
    lines = bench.tdc_deck("header.spice", "cells.spice", "kit.spice", "wave.txt").splitlines()
    inputs = [line.split()[1] for line in lines if line.startswith("xload") and line.endswith("sky130_fd_sc_hd__inv_1")]
    routes = [line.split()[1] for line in lines if line.startswith("xwire") and "cap_mim_m3_1" in line]
    expected = [f"q{bit}" for bit in range(80)]
    assert inputs == expected and routes == expected


@pytest.mark.parametrize("corner_temperature, fitted", [(27.0, [-40.0, 125.0]), (125.0, [-40.0]), (-40.0, [125.0])])
def test_tdc_ends_fit_only_the_ends_the_corner_does_not_cover(monkeypatch, corner_temperature, fitted):
    runs = []

    def fit_tdc(where, temperature=None):
        runs.append(temperature)
        return Tdc(20e-12 if temperature < 0 else 30e-12), 1.0

    monkeypatch.setattr(bench, "fit_tdc", fit_tdc)
    corner = Tdc(25e-12)
    lines = bench.fit_tdc_ends({"temperature": corner_temperature}, corner)
    assert runs == fitted
    expected = {-40.0: 20e-12, 125.0: 30e-12, corner_temperature: 25e-12}
    assert lines.at(-40.0).step == pytest.approx(expected[-40.0])
    assert lines.at(125.0).step == pytest.approx(expected[125.0])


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


# Rows of the scenarios

def figures(text):
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M))


@pytest.mark.parametrize("rows", [
    [(990.1e6, 2.9e6, 1.2), (500e6, 2.2e6, 1.7), (1000e6, 3.1e6, 1.4)],
    [(1000e6, 3.1e6, 1.4), (500e6, 2.2e6, 1.7), (990.1e6, 2.9e6, 1.2)],
])
def test_response_rows_print_the_worst_held_gains(monkeypatch, capsys, rows):
    monkeypatch.setattr(bench.scenarios, "response_sweep",
                        lambda loop: (scenarios.worst_bandwidth([row[1] for row in rows]), max(row[2] for row in rows),
                                      rows))
    bench.response_rows(None)
    found = figures(capsys.readouterr().out)
    assert found == {"bandwidth_mhz": 2.2, "peaking_db": 1.7}


@pytest.mark.parametrize("rows", [
    [(900e6, 0.25, 97.6e3, -30.5), (700.1e6, 0.5, 5e6, -44.0)],
    [(700.1e6, 0.5, 5e6, -44.0), (900e6, 0.25, 97.6e3, -30.5)],
])
def test_spur_rows_print_the_worst_run_and_pass_the_held_taps(monkeypatch, capsys, rows):
    seen = {}

    def sweep(blocks, held):
        seen["taps"] = held(500e6)
        return rows

    monkeypatch.setattr(bench.scenarios, "spur_sweep", sweep)
    monkeypatch.setattr(bench.scenarios, "held_taps", lambda loop, channel: ((loop, channel), None))
    bench.spur_rows("loop", None)
    assert figures(capsys.readouterr().out) == {"spur_dbc": -30.5}
    assert seen["taps"] == (("loop", 500e6), None)


@pytest.mark.parametrize("cycles, expected", [(150, 1.5), (None, 60.0)])
def test_lms_row_is_the_time_to_the_plant_taps_or_the_run_length(monkeypatch, capsys, cycles, expected):
    run = SimpleNamespace(g=np.full(6000, 40 * 256), d=np.zeros(6000))
    monkeypatch.setattr(bench.scenarios, "lms_convergence", lambda blocks: (cycles, run, 40.0, 0.0))
    bench.lms_rows(None)
    assert figures(capsys.readouterr().out) == {"lms_converge_us": expected}


@pytest.mark.parametrize("sweep, swing, expected", [
    ([(990.1e6, 500e6, 2.1e-6), (500e6, 1000e6, 1.2e-6)], [(125.0, 1000e6, 500e6, 3.5e-6)], 3.5),
    ([(990.1e6, 500e6, 3.5e-6), (500e6, 1000e6, 1.2e-6)], [(125.0, 1000e6, 500e6, 2.1e-6)], 3.5),
    ([(990.1e6, 500e6, 2.1e-6)], [(-40.0, 500e6, 1000e6, None)], 10.0),
])
def test_relock_is_the_worst_change_with_the_swings(monkeypatch, capsys, sweep, swing, expected):
    monkeypatch.setattr(bench.scenarios, "relock_sweep", lambda loop: sweep)
    monkeypatch.setattr(bench.scenarios, "swing_sweep", lambda loop: swing)
    monkeypatch.setattr(bench, "fit_tdc_ends", lambda where, line: line)

    # Leave the ramps out, since this case is about the relock rows alone
    def no_ramp(*arguments):
        raise bench.scenarios.ColdStartError("ramps left out of this case")

    monkeypatch.setattr(bench.scenarios, "ramp_sweep", no_ramp)
    bench.relock_and_ramp(None, None, None, None, None, "loop")
    found = figures(capsys.readouterr().out)
    assert found["relock_us"] == expected
