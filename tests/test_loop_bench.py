import numpy as np
import pytest

from benches import loop, loop_measure
from model.logic import ERROR_FRACTION, TARGET_CODE, ControlLogic, ShiftAdd
from model.plant import PLANT_LATENCY


def test_late_edge_and_lower_code_is_the_right_correction():
    assert loop.correction_sign(120e-12, -2) == 1
    assert loop.correction_sign(-120e-12, 3) == 1


def test_correction_with_the_error_is_the_wrong_sign():
    assert loop.correction_sign(120e-12, 2) == -1
    assert loop.correction_sign(-120e-12, -3) == -1


def test_no_move_is_no_correction():
    assert loop.correction_sign(120e-12, 0) == 0


def test_correction_needs_finite_inputs():
    with pytest.raises(loop.BenchError):
        loop.correction_sign(float("nan"), 1)


def test_reversals_are_counted_and_the_largest_is_found():
    text = ("Error: time reversal (3.515e-09->3.514208434e-09) in Icarus Shim VPI!\n"
            "Reference value :  1.0e-09\n"
            "Error: time reversal (1.614e-08->1.613302534e-08) in Icarus Shim VPI!\n")
    count, largest = loop.reversals(text)
    assert count == 2
    assert largest == pytest.approx(6.97466e-12, rel=1e-4)
    assert loop.reversals("no such lines\n") == (0, 0.0)


def test_largest_reversal_is_found_when_it_comes_first():
    text = ("Error: time reversal (1.614e-08->1.613302534e-08) in Icarus Shim VPI!\n"
            "Error: time reversal (3.515e-09->3.514208434e-09) in Icarus Shim VPI!\n")
    assert loop.reversals(text) == (2, pytest.approx(6.97466e-12, rel=1e-4))


def test_logic_log_is_read_as_integers(tmp_path):
    path = tmp_path / "codes.log"
    path.write_text("8391 0 32 10007 -27\n18400 80 32 10007 -26\n")
    rows = loop.read_log(path, 5)
    assert rows.shape == (2, 5) and rows[1, 1] == 80 and rows[0, 4] == -27


@pytest.mark.parametrize("text", ["", "8391 0 32\n", "8391 0 32 x -27\n", "8391 0 32 1.5 -27\n"])
def test_garbled_logic_log_fails(tmp_path, text):
    path = tmp_path / "codes.log"
    path.write_text(text)
    with pytest.raises(loop.BenchError):
        loop.read_log(path, 5)


def test_port_names_become_plain_nodes():
    assert loop.plain("tdc_q[79]") == "tdc_q79"
    assert loop.logic_node("fine63") == "fine_d63"
    assert loop.logic_node("div_mod0") == "mod_d0"
    assert loop.logic_node("clk") == "ref"
    assert loop.logic_node("tdc_q5") == "tdc_q5"


def test_bench_needs_the_sign_off_conditions(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(loop.BenchError):
        loop.conditions()


def fine_codes(acquire_cycles, code, steps=10):
    logic = ControlLogic(9, 0, ShiftAdd(1, 1, 0, 0), ShiftAdd(0, 0, 0, 0), g=10342, mu_g=0, mu_d=0,
                         acquire_cycles=acquire_cycles)
    return [logic.step(code).fine for _ in range(steps)]


def test_acquisition_doubles_the_proportional_step_for_its_count():
    assert fine_codes(4, TARGET_CODE + 2) == [32, 30, 30, 30, 30, 31, 31, 31, 31, 31]
    assert fine_codes(4, TARGET_CODE - 2) == [32, 34, 34, 34, 34, 33, 33, 33, 33, 33]


def test_no_acquisition_keeps_the_single_step():
    assert fine_codes(0, TARGET_CODE + 2) == [32] + [31] * 9


def test_acquisition_count_out_of_range_fails():
    with pytest.raises(ValueError):
        fine_codes(256, TARGET_CODE)


def code_rows(fines, first=6e-9):
    return np.array([(first + 10e-9 * index, 66, fine, 10342, 0) for index, fine in enumerate(fines)], float)


def test_first_move_after_closing_is_the_correction():
    codes = code_rows([32, 32, 32, 31, 30, 29, 33])
    assert loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32) == -1
    codes = code_rows([32, 32, 32, 33, 31, 30, 29])
    assert loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32) == 1


def test_moves_before_closing_are_not_the_correction():
    codes = code_rows([40, 25, 32, 32, 31])
    assert loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32) == -1


def test_no_move_reads_zero():
    codes = code_rows([32] * 6)
    assert loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32) == 0
    assert loop.correction_sign(80e-12, loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32)) == 0


def test_carried_move_is_read_two_edges_after_the_closing_cycle_code():
    codes = code_rows([32, 32, 32, 32, 34, 29, 28])
    assert loop.carried_move(codes, 32) == -3
    assert loop.correction_sign(80e-12, loop.carried_move(codes, 32)) == 1
    assert loop.correction_sign(80e-12, loop.first_move(codes, codes[loop.CLOSE_AFTER, 0], 32)) == -1


def test_carried_move_of_an_early_start_raises_the_code():
    codes = code_rows([32, 32, 32, 32, 30, 35, 36])
    assert loop.carried_move(codes, 32) == 3
    assert loop.correction_sign(-80e-12, loop.carried_move(codes, 32)) == 1
    assert loop.correction_sign(80e-12, loop.carried_move(codes, 32)) == -1


def test_carried_move_needs_the_answer_logged():
    with pytest.raises(loop.BenchError):
        loop.carried_move(code_rows([32] * 5), 32)


def test_closing_cycle_is_the_one_read_after_the_closing_edge():
    codes = code_rows([32] * 6)
    cycles = [loop_measure.Cycle(0, 1, 9, 9, 0.0, 0, code_time=time) for time in codes[1:, 0]]
    assert loop.closing_cycle(cycles, codes) == loop.CLOSE_AFTER
    cycles = [loop_measure.Cycle(0, 1, 9, 9, 0.0, 0, code_time=time) for time in codes[3:, 0]]
    assert loop.closing_cycle(cycles, codes) == 0


def test_closing_cycle_must_exist():
    codes = code_rows([32] * 6)
    cycles = [loop_measure.Cycle(0, 1, 9, 9, 0.0, 0, code_time=time) for time in codes[4:, 0]]
    with pytest.raises(loop.BenchError):
        loop.closing_cycle(cycles, codes)
    with pytest.raises(loop.BenchError):
        loop.closing_cycle(cycles, codes[:loop.CLOSE_AFTER + 1])


def test_supply_power_counts_current_drawn_from_the_source():
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time, "i(vvdd_dco)": np.full_like(time, -2e-3), "i(vvdd_tdc)": np.full_like(time, -1e-3)}
    power = loop.supply_power(wave, ("vdd_dco", "vdd_tdc"), 1.8, 0, 10e-9)
    assert power == {"vdd_dco": pytest.approx(3.6e-3), "vdd_tdc": pytest.approx(1.8e-3)}


def test_supply_power_needs_every_supply():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(KeyError):
        loop.supply_power({"time": time}, ("vdd_dco",), 1.8, 0, 10e-9)


@pytest.mark.parametrize("error,floor,count", [(80e-12, 50e-12, 0), (55e-12, 60e-12, 1), (80e-12, 90e-12, 1),
                                               (120e-12, 50e-12, 0), (-80e-12, 50e-12, 0), (-40e-12, 50e-12, 1)])
def test_transistor_start_must_clear_its_floor(error, floor, count):
    assert len(loop.start_failures(error, floor)) == count


def test_edge_deck_runs_longer_from_the_loop_start_and_saves_the_divider():
    text = ("title\n.options method=trap seed=3\n.control\nsave v(out) i(vdco)\ntran 1p 12n 0 1p uic\n"
            "wrdata a.txt v(out) i(vdco)\n.endc\n")
    deck = loop.edge_deck(text, "edges.txt", 1e-9)
    assert "save v(out) v(divclk)" in deck and "wrdata edges.txt v(out) v(divclk)" in deck
    assert ".options method=trap seed=3 klu\n" in deck
    assert loop.edge_deck(deck, "edges.txt", 1e-9).count("klu") == 1
    assert f"{loop.EDGE_CYCLES * 1e-9:.4g} 0" in deck and "uic" not in deck
    assert ".ic" not in deck


def linear_bands(visited):
    """Fine position of each coarse band on a law where one coarse code spans 26 fine codes."""
    def position(code):
        visited.append(code)
        fine = 33.7 + (23 - code) * 26.3
        if fine < 0:
            return None, -1
        if fine > 64:
            return None, 1
        return fine, 1 if fine > 32 else -1
    return position


@pytest.mark.parametrize("guess", [21, 22, 23, 24, 25])
def test_band_walk_finds_the_band_nearest_mid_bank(guess):
    visited = []
    code, fine = loop.nearest_band(linear_bands(visited), guess)
    print(f"from {guess}: bands {visited}")
    assert (code, fine) == (23, pytest.approx(33.7))
    assert len(visited) <= 4 and len(set(visited)) == len(visited)


def test_band_walk_fails_without_a_band_on_the_channel():
    with pytest.raises(loop.BenchError):
        loop.nearest_band(lambda code: (None, 1), 23)
    with pytest.raises(loop.BenchError):
        loop.nearest_band(linear_bands([]), 60)


def test_rails_ramp_from_zero_at_power_up():
    assert loop.power_up("vvdd_dco", "vdd_dco") == "vvdd_dco vdd_dco 0 pwl(0 0 1e-09 {vdd})"


def test_edge_deck_needs_its_lines():
    with pytest.raises(loop.BenchError):
        loop.edge_deck("title\ntran 1p 12n\n", "edges.txt", 1e-9)


@pytest.fixture(scope="module")
def typical():
    dco = {"gain": -0.79e6, "period": 1 / loop.CHANNEL_HZ, "duty": 0.48, "fine": 32}
    tdc = {"step": 26e-12}
    return dco, tdc, loop.loop_design(dco, tdc)


def test_gear_count_brings_the_model_into_frequency(typical):
    dco, tdc, design = typical
    blocks = loop.model_blocks(dco, tdc["step"], -20e-12)
    count, miss = loop.acquisition_cycles(blocks, design)
    print(f"gear of {count} cycles, {miss:.0f} ppm")
    assert 2 <= count <= 12 and miss <= loop.ACQUIRE_PPM
    for start in (loop.SETTLE_START_AIM, -loop.SETTLE_START_AIM):
        errors = loop.model_run(blocks, design, loop.SETTLE_CYCLES, start, count).phase_error
        assert abs(loop.window_ppm(errors)) <= miss
        assert abs(loop.window_ppm(loop.model_run(blocks, design, loop.SETTLE_CYCLES, start, 0).phase_error)) > 100


def test_model_starts_from_the_given_error(typical):
    dco, tdc, design = typical
    blocks = loop.model_blocks(dco, tdc["step"], -20e-12)
    errors = loop.model_run(blocks, design, 6, 80e-12, 0).phase_error
    assert errors[0] == pytest.approx(80e-12, abs=1e-12)
    assert errors[-1] < errors[0]


def closing_logic():
    return ControlLogic(9, 944767, ShiftAdd(1, 1, 0, 0), ShiftAdd(0, 0, 0, 0), g=10342, preset=30, mu_g=0, mu_d=0)


def test_closing_state_registers_the_run_code_at_the_model_first_read():
    for code, moved in ((TARGET_CODE + 6, 6 << ERROR_FRACTION), (TARGET_CODE - 3, -3 << ERROR_FRACTION)):
        logic = closing_logic()
        logic.error, logic.fine, logic.integrator, logic.acquire_count, logic.closed_last = 40, 35, 35 << 16, 5, True
        hook = loop.closing_state(30, code)
        hook(PLANT_LATENCY - 1, logic)
        assert logic.error == 40 and logic.fine == 35
        hook(PLANT_LATENCY, logic)
        assert logic.error == 40 + moved and not logic.saturated
        assert (logic.fine, logic.integrator, logic.acquire_count, logic.closed_last) == (30, 30 << 16, 0, False)


@pytest.mark.parametrize("code,sign", [(0, -1), (loop.STAGES, 1)])
def test_closing_state_saturates_at_the_line_ends(code, sign):
    logic = closing_logic()
    loop.closing_state(30, code)(PLANT_LATENCY, logic)
    assert logic.error == sign * logic.saturation and logic.saturated


@pytest.mark.parametrize("code", [-1, loop.STAGES + 1, 66.5, float("nan"), True])
def test_closing_state_needs_a_tdc_code(code):
    with pytest.raises(loop.BenchError):
        loop.closing_state(30, code)


def test_model_first_move_follows_the_run_closing_code(typical):
    dco, tdc, design = typical
    blocks = loop.model_blocks(dco, tdc["step"], -20e-12)

    def first_fine(code):
        run = loop.model_run(blocks, design, 4, 80e-12, 0, preset=32, before_edge=loop.closing_state(32, code))
        return run.fine[0]

    assert first_fine(TARGET_CODE + 8) < first_fine(TARGET_CODE + 3) < 32
    assert first_fine(TARGET_CODE - 8) > first_fine(TARGET_CODE - 3) > 32
    assert first_fine(TARGET_CODE) == 32


def test_lms_steps_are_the_shifts_the_logic_takes():
    assert loop.lms_steps({"mu_g": 3, "mu_d": 0}) == (8, 1)
    assert loop.lms_steps({"mu_g": 0, "mu_d": 3}) == (1, 8)
    assert loop.lms_steps({"mu_g": 3, "mu_d": 0, "lms": False}) == (0, 0)


@pytest.mark.parametrize("values", [{"mu_g": 4, "mu_d": 0}, {"mu_g": 3, "mu_d": -1}, {"mu_g": 1.0, "mu_d": 0}, {"mu_g": 3}])
def test_lms_steps_need_two_bit_shifts(values):
    with pytest.raises(loop.BenchError):
        loop.lms_steps(values)


def model_as_run(typical, code, cycles=10, start=80e-12):
    dco, tdc, design = typical
    duty = -20e-12
    blocks = loop.model_blocks(dco, tdc["step"], duty)
    values = {"g": blocks.figures().g, "d": duty / tdc["step"], "fine": 32, "mu_g": loop.MU_G, "mu_d": 0}
    errors = loop.model_run(blocks, design, cycles, start, 4, 1e-4, preset=32, before_edge=loop.closing_state(32, code),
                            mu_g=1 << loop.MU_G, mu_d=1).phase_error
    codes = np.array([(6e-9 + 10e-9 * index, code, 32, 0, 0) for index in range(cycles)], float)
    run = {"closing": 0, "errors": errors, "codes": codes}
    return run, blocks, design, values


def test_model_agrees_with_a_run_it_made(typical):
    run, blocks, design, values = model_as_run(typical, TARGET_CODE + 5)
    assert loop.agreement(run, blocks, design, 4, values, 1e-4)[0] < 0.5


def test_agreement_sees_a_run_one_cycle_late(typical):
    run, blocks, design, values = model_as_run(typical, TARGET_CODE + 5, cycles=11)
    late = {**run, "errors": run["errors"][1:], "codes": run["codes"][:10]}
    print(f"one cycle late: {loop.agreement(late, blocks, design, 4, values, 1e-4)[0]:.1f}%")
    assert loop.agreement(late, blocks, design, 4, values, 1e-4)[0] > 5


def test_agreement_sees_another_closing_code(typical):
    run, blocks, design, values = model_as_run(typical, TARGET_CODE + 5)
    run["codes"][loop.CLOSE_AFTER, 1] = TARGET_CODE - 5
    print(f"closing code swapped about the target: {loop.agreement(run, blocks, design, 4, values, 1e-4)[0]:.1f}%")
    assert loop.agreement(run, blocks, design, 4, values, 1e-4)[0] > 5


def step_as_run(typical):
    """The model's own response to an early start of eleven codes, as the step run gives it"""
    dco, tdc, design = typical
    start = loop.step_aim(tdc["step"])
    return model_as_run(typical, TARGET_CODE + round(start / tdc["step"]), start=start)


def test_step_agreement_passes_on_the_true_figures(typical):
    run, blocks, design, values = step_as_run(typical)
    assert loop.agreement(run, blocks, design, 4, values, 1e-4)[0] < 1


@pytest.mark.parametrize("change", [{"dco_gain": 2.0}, {"dco_gain": 0.5}, {"tdc_step": 2.0}])
def test_step_agreement_fails_on_a_wrong_gain_or_step(typical, change):
    run, blocks, design, values = step_as_run(typical)
    name, factor = next(iter(change.items()))
    wrong = blocks.changed(**{name: getattr(blocks, name) * factor})
    score = loop.agreement(run, wrong, design, 4, values, 1e-4)[0]
    print(f"{name} times {factor}: {score:.1f}%")
    assert score > 20


def test_step_aim_is_early_by_eleven_codes_or_more_than_the_least_step():
    assert loop.step_aim(25e-12) == pytest.approx(-275e-12)
    assert loop.step_aim(15e-12) == pytest.approx(-230e-12)
    with pytest.raises(loop.BenchError):
        loop.step_aim(0.0)


@pytest.mark.parametrize("error, step, count", [(-275e-12, 25e-12, 0), (-199e-12, 20e-12, 1), (210e-12, 30e-12, 1),
                                                 (250e-12, 30e-12, 0), (-240e-12, 30e-12, 0)])
def test_step_run_must_start_eight_codes_and_200_ps_out(error, step, count):
    assert len(loop.step_failures(error, step)) == count


@pytest.mark.parametrize("codes, count", [([52, 54, 58, 61, 66], 0), ([80, 80, 80, 60, 59], 1), ([0, 12, 30], 1)])
def test_step_run_must_read_its_codes_on_the_line(codes, count):
    assert len(loop.step_failures(-300e-12, 25e-12, codes)) == count


@pytest.mark.parametrize("error, count", [(80e-12, 0), (100e-12, 0), (100.1e-12, 1), (59e-12, 1), (-80e-12, 1)])
def test_ten_cycle_run_must_start_inside_its_window(error, count):
    assert len(loop.window_failures(error)) == count


def test_ring_duty_error_takes_back_half_the_ramp_difference():
    # Settling probe, edge fit and ten-cycle run of the loop bench at ff in the clean-clone CI run of 3354423
    assert loop.ring_duty_error(-54.8e-12, 98.5e-12, 53.0e-12) == pytest.approx(-16.9e-12, abs=0.1e-12)
    assert loop.ring_duty_error(-54.8e-12, 53.0e-12, 98.5e-12) == pytest.approx(-92.7e-12, abs=0.1e-12)


@pytest.mark.parametrize("duty, rise, fall", [(float("nan"), 98e-12, 53e-12), (-50e-12, 0.0, 53e-12)])
def test_ring_duty_error_needs_finite_figures(duty, rise, fall):
    with pytest.raises(loop.BenchError):
        loop.ring_duty_error(duty, rise, fall)


def test_window_drift_of_a_slow_loop_reads_low():
    errors = np.linspace(0, 20e-12, 30)
    assert loop.window_ppm(errors) == pytest.approx(-20e-12 * 20 / 29 / 200e-9 * 1e6)


def test_transistor_aim_stays_near_eighty_above_a_low_floor():
    assert loop.transistor_aim(50e-12) == pytest.approx(80e-12)


def test_transistor_aim_clears_a_high_floor():
    assert loop.transistor_aim(55e-12) == pytest.approx(80e-12)
    assert loop.transistor_aim(77.2e-12) == pytest.approx(80e-12)


def test_transistor_aim_keeps_its_margin_below_the_window_end():
    print("a floor of 81 ps leaves no start 20 ps below 100 ps")
    with pytest.raises(loop.BenchError, match="80 ps"):
        loop.transistor_aim(81e-12)
    assert loop.transistor_aim(50e-12, top=5e-12, aim=85e-12) == pytest.approx(85e-12)
    assert loop.transistor_aim(75e-12, top=5e-12) == pytest.approx(87.5e-12)


def test_transistor_aim_fails_without_room():
    with pytest.raises(loop.BenchError):
        loop.transistor_aim(100e-12)


def test_logic_include_names_the_image_relative_to_the_deck(tmp_path):
    logic = tmp_path / "Capital" / "logic_settle"
    logic.mkdir(parents=True)
    deck_folder = tmp_path / "Capital" / "settle"
    deck_folder.mkdir()
    cosim = logic / "ensclk_settle_cosim.spice"
    cosim.write_text(f'.model ensclk_logic d_cosim simulation="ivlng" sim_args=["{logic}/ensclk_cosim.vvp"]\n')
    text = loop.logic_include(cosim, deck_folder).read_text()
    assert 'sim_args=["../logic_settle/ensclk_cosim.vvp"]' in text


def test_logic_include_needs_one_image(tmp_path):
    cosim = tmp_path / "cosim.spice"
    cosim.write_text(".model ensclk_logic d_cosim simulation=\"ivlng\"\n")
    with pytest.raises(loop.BenchError):
        loop.logic_include(cosim, tmp_path)


def test_cpu_phases_print_each_phase_and_the_rest(capsys):
    loop.cpu_phases({"settle": 120.0, "trial": 60.0}, 200.0)
    lines = capsys.readouterr().out.splitlines()
    assert "cpu_settle_s = 120.0" in lines and "cpu_trial_s = 60.0" in lines and "cpu_other_s = 20.0" in lines
    assert lines[-1].endswith("settle 2.0, trial 1.0, logic builds and measurement 0.3, total 3.3")


def linear_dco(monkeypatch, base=0.5e-9):
    """DCO fit on a law where one coarse code adds 21 ps and one fine code 0.8 ps, logging each deck."""
    decks = []

    def measure(header, netlist, codes, folder, temperature=None):
        decks.extend(codes)
        return [(1 / (base + coarse * 21e-12 + fine * 0.8e-12), 0.47) for coarse, fine in codes]

    monkeypatch.setattr(loop.dco_fit, "measure", measure)
    return decks


def test_tune_picks_the_band_nearest_mid_bank(monkeypatch, tmp_path):
    decks = linear_dco(monkeypatch)
    band = loop.tune_dco({"header": "h", "netlist": "n", "folder": tmp_path})
    period = 0.5e-9 + 23 * 21e-12 + band["fine"] * 0.8e-12
    assert band["coarse"] == 23 and abs(1 / period - loop.CHANNEL_HZ) < 0.5 * 0.8e-12 * loop.CHANNEL_HZ ** 2
    assert len(decks) <= 10


def edge_figures(fine, period=1 / 992e6, gain=-0.8e6):
    return {"period": period, "ring_gain": gain, "duty": 0.47, "fine": fine}


def test_channel_law_moves_the_preset_onto_the_channel_with_the_edge_gain():
    law = loop.channel_law({"coarse": 23, "fine": 30}, edge_figures(30))
    frequency = 1 / (1 / 992e6) + (law["fine"] - 30) * -0.8e6
    assert law["fine"] == 32 and abs(frequency - loop.CHANNEL_HZ) < 0.5 * 0.8e6
    assert 1 / law["period"] == pytest.approx(992e6 - 2 * 0.8e6, rel=1e-5)
    assert law["gain"] == -0.8e6 and law["fine_step"] == pytest.approx(0.8e6 / 992e6 ** 2)


def test_channel_law_with_a_slow_ring_moves_the_other_way():
    law = loop.channel_law({"coarse": 23, "fine": 30}, edge_figures(30, period=1 / 988e6))
    assert law["fine"] == 27


def test_channel_law_fails_off_the_bank():
    with pytest.raises(loop.BenchError, match="outside the bank"):
        loop.channel_law({"coarse": 23, "fine": 62}, edge_figures(62, period=1 / 995e6))


def test_gain_spread_passes_within_ten_percent_in_either_order():
    assert loop.gain_spread({"edge fit": -0.80e6, "run": -0.86e6})[1] == []
    assert loop.gain_spread({"run": -0.86e6, "edge fit": -0.80e6})[1] == []


def test_gain_spread_names_the_pair_that_differs_in_either_order():
    ratio, failures = loop.gain_spread({"edge fit": -0.602e6, "fit": -0.413e6, "run": -0.62e6})
    assert ratio == pytest.approx(0.62 / 0.413) and "run" in failures[0] and "fit" in failures[0]
    ratio, failures = loop.gain_spread({"run": -0.62e6, "fit": -0.413e6, "edge fit": -0.602e6})
    assert ratio == pytest.approx(0.62 / 0.413) and "run" in failures[0]


@pytest.mark.parametrize("figures", [{"edge fit": -0.8e6}, {"edge fit": -0.8e6, "run": 0.8e6},
                                     {"edge fit": -0.8e6, "run": float("nan")}])
def test_gain_spread_needs_two_negative_gains(figures):
    with pytest.raises(loop.BenchError):
        loop.gain_spread(figures)


def test_tune_fails_when_the_probes_miss_the_channel(monkeypatch, tmp_path):
    linear_dco(monkeypatch, base=1.2e-9)
    with pytest.raises(loop.BenchError, match="bracket"):
        loop.tune_dco({"header": "h", "netlist": "n", "folder": tmp_path})


def test_logic_errors_cancel_the_residue_and_the_falling_path():
    codes = np.array([(10e-9, 60, 32, 36 * 256, -3 * 64), (20e-9, 50, 32, 36 * 256, -3 * 64)], float)
    cycles = [loop_measure.Cycle(0, 1, 10, 10, 1 / 6, 0, code=60, code_time=10e-9),
              loop_measure.Cycle(0, 1, 10, 10, 0.5 + 1 / 4, 1, code=50, code_time=20e-9)]
    errors = loop.logic_errors(cycles, codes)
    assert errors[0] == pytest.approx(60 - 66 + 36 / 6)
    assert errors[1] == pytest.approx(50 - 66 + 36 / 4 + 3)


def test_logic_errors_need_the_code_row_of_each_cycle():
    codes = np.array([(10e-9, 60, 32, 36 * 256, 0)], float)
    cycles = [loop_measure.Cycle(0, 1, 10, 10, 0.2, 0, code=60, code_time=11e-9)]
    with pytest.raises(loop.BenchError):
        loop.logic_errors(cycles, codes)


# Aim on the run's own start

PERIOD = 1e-9


def sawtooth_timeline(**changes):
    """A ring of 1 ns from 1 ns on, whose divider first follows its fourth edge and divides by 10, once by 9.

    The logic launches 0.7 ns after each of its edges rather than half a reference period, so its second
    launch, the 9, meets a divider edge near a start error of zero, and crossing it moves the count by
    one period.
    """
    dco = 1e-9 + PERIOD * np.arange(90)
    codes = 4.6e-9 + 10e-9 * np.arange(8)
    moduli = [10, 9, 10, 10, 10, 10, 10, 10]
    figures = {"dco": dco, "divider": [dco[3] + 0.3e-9],
               "launches": np.array([[code + 0.7e-9, modulus, 0] for code, modulus in zip(codes, moduli)]),
               "code_times": codes, "references": codes - 10e-12, "retimer": 0.2e-9, "duty": 0.0, "modulus": 10}
    return loop.timeline_from(**(figures | changes))


LOCK = 1e-9


def test_a_linear_aim_on_a_sawtooth_lands_one_period_off():
    timeline = sawtooth_timeline()
    probe, target = -1.6e-9, -400e-12
    start, clearance = loop.predict_start(timeline, probe, LOCK)
    print(f"probe at {probe * 1e12:.0f} ps starts {start * 1e12:.1f} ps, {clearance * 1e12:.0f} ps clear")
    linear = probe + start - target
    landed, _ = loop.predict_start(timeline, linear, LOCK)
    print(f"linear aim at {linear * 1e12:.0f} ps lands at {landed * 1e12:.1f} ps against {target * 1e12:.0f} ps")
    assert landed - target == pytest.approx(PERIOD, abs=2e-12)


def test_the_aim_lands_on_a_sawtooth_with_its_launches_clear():
    timeline = sawtooth_timeline()
    delay, start, clearance = loop.aim_delay(timeline, LOCK, -400e-12, -450e-12, -350e-12)
    print(f"aim at {delay * 1e12:.0f} ps starts {start * 1e12:.1f} ps, launches {clearance * 1e12:.0f} ps clear")
    assert start == pytest.approx(-400e-12, abs=2e-12) and clearance >= loop.LAUNCH_CLEARANCE
    assert loop.predict_start(timeline, delay, LOCK)[0] == pytest.approx(start)


@pytest.mark.parametrize("side, delay", [("before", -1.35e-9), ("after", -0.95e-9)])
def test_a_launch_near_a_divider_edge_is_passed_over_on_either_side(side, delay):
    timeline = sawtooth_timeline()
    start, clearance = loop.predict_start(timeline, delay, LOCK)
    print(f"launch {side} the divider edge: start {start * 1e12:.1f} ps, {clearance * 1e12:.0f} ps clear")
    assert clearance == pytest.approx(50e-12, abs=1e-12)
    chosen, landed, clear = loop.aim_delay(timeline, LOCK, start, start - 50e-12, start + 50e-12)
    print(f"aim for the same start moves the reference to {chosen * 1e12:.0f} ps, {clear * 1e12:.0f} ps clear")
    assert landed == pytest.approx(start, abs=2e-12) and clear >= loop.LAUNCH_CLEARANCE
    assert abs(chosen - delay) == pytest.approx(PERIOD, abs=0.1e-9)


def test_the_count_differs_by_a_period_across_a_divider_edge():
    timeline = sawtooth_timeline()
    before, _ = loop.predict_start(timeline, -1.35e-9, LOCK)
    after, _ = loop.predict_start(timeline, -0.95e-9, LOCK)
    assert after - before == pytest.approx(PERIOD - 0.4e-9, abs=1e-12)


def test_the_aim_fails_without_a_clear_delay_in_range():
    timeline = sawtooth_timeline()
    with pytest.raises(loop.BenchError):
        loop.aim_delay(timeline, LOCK, -40e-12, -45e-12, -35e-12, delays=(-1.4e-9, -0.9e-9))
    with pytest.raises(loop.BenchError):
        loop.aim_delay(timeline, LOCK, 0.0, 10e-12, 20e-12)


def test_a_slower_ring_starts_later():
    timeline = sawtooth_timeline()
    start, _ = loop.predict_start(timeline, 0.0, LOCK)
    slower, _ = loop.predict_start(loop.scaled(timeline, 1.001), 0.0, LOCK)
    # The closing feedback edge is 24 periods after the ring's first edge
    assert slower - start == pytest.approx(24 * PERIOD * 0.001, abs=0.1e-12)
    with pytest.raises(loop.BenchError):
        loop.scaled(timeline, 2.0)


@pytest.mark.parametrize("change", [{"dco": [1e-9]}, {"dco": [2e-9, 1e-9, 3e-9]}, {"dco": [1e-9, float("nan"), 3e-9]},
                                    {"divider": []}, {"divider": [0.5e-9]}, {"launches": np.zeros((0, 3))},
                                    {"launches": np.zeros((4, 2))}, {"code_times": [4.6e-9, 14.6e-9]},
                                    {"retimer": 0.0}, {"duty": float("nan")}, {"modulus": True}, {"modulus": 9.5}])
def test_a_missing_or_garbled_timeline_fails(change):
    with pytest.raises(loop.BenchError):
        sawtooth_timeline(**change)


@pytest.mark.parametrize("text", ["", "8914 9\n", "8914 9 x\n", "8914.5 9 944767\n"])
def test_garbled_launch_log_fails(tmp_path, text):
    (tmp_path / "launches.log").write_text(text)
    with pytest.raises(loop.BenchError):
        loop.launches_of(tmp_path / "run.sp")


def test_launch_log_is_read_in_seconds(tmp_path):
    (tmp_path / "launches.log").write_text("8914 9 944767\n18913 10 840958\n")
    rows = loop.launches_of(tmp_path / "run.sp")
    assert rows[1, 0] == pytest.approx(18.913e-9) and rows[1, 1] == 10 and rows[0, 2] == 944767


def test_retimer_delay_takes_the_rising_path_only():
    dco = np.arange(1, 40) * 1e-9
    cycles = [loop_measure.Cycle(start=0, end=end, count=10, commanded=10, residue=0.0, sel=sel,
                                 feedback=edge + delay)
              for end, edge, sel, delay in ((9.3e-9, 10e-9, 0, 0.4e-9), (19.3e-9, 20e-9, 1, 0.9e-9),
                                            (29.3e-9, 30e-9, 0, 0.42e-9))]
    assert loop.retimer_delay(cycles, dco) == pytest.approx(0.41e-9)
    with pytest.raises(loop.BenchError):
        loop.retimer_delay([cycle for cycle in cycles if cycle.sel], dco)


def test_divider_start_skips_the_power_up_glitch():
    assert loop.divider_start([1.44e-9, 2.42e-9], [0.97e-9, 5.71e-9, 14.8e-9]) == pytest.approx(5.71e-9)
    with pytest.raises(loop.BenchError):
        loop.divider_start([1.44e-9, 2.42e-9], [0.97e-9])
    with pytest.raises(loop.BenchError):
        loop.divider_start([float("nan")], [5.71e-9])


@pytest.mark.parametrize("measured, count", [(5.71e-9, 0), (5.95e-9, 0), (13.81e-9, 1), (4.70e-9, 1)])
def test_divider_started_off_its_prediction_fails_either_way(measured, count):
    # Step run at ff whose divider first gave an edge at 13.81 ns, where the edge fit put it at 5.71 ns
    failures = loop.start_failures_of_divider("step run", measured, 5.71e-9, 1.01e-9)
    print(failures)
    assert len(failures) == count


def test_divider_start_check_needs_finite_figures():
    with pytest.raises(loop.BenchError):
        loop.start_failures_of_divider("step run", float("nan"), 5.71e-9, 1.01e-9)
    with pytest.raises(loop.BenchError):
        loop.start_failures_of_divider("step run", 5.71e-9, 5.71e-9, 0.0)


# Logic load on the TDC outputs

LAW = {"period": 1.01e-9, "fine": 32, "fine_step": 1.3e-12, "duty": 0.47, "rise": 40e-12, "fall": 35e-12,
       "tdivider": 300e-12}


def loaded_bits(lines, prefix):
    return sorted(int(line.split()[1][len(prefix):].strip("[]")) for line in lines
                  if line.startswith("xwire_tdc_q") and "cap_mim" in line)


def test_settling_deck_loads_every_tdc_output_with_the_logic():
    print("settling deck with the TDC: a route and input load on each of the 80 codes")
    lines, _ = loop.settle_lines(loop.ROOT / "benches/cosim/ensclk_settle_cosim.spice", True, LAW)
    assert loaded_bits(lines, "tdc_q") == list(range(loop.STAGES))


def test_settling_probe_without_the_tdc_holds_the_codes_and_loads_nothing():
    print("settling probe without the TDC: codes held by sources, no logic load")
    lines, _ = loop.settle_lines(loop.ROOT / "benches/cosim/ensclk_settle_cosim.spice", False, LAW)
    assert loaded_bits(lines, "tdc_q") == []
    assert sum(line.startswith("vcode") for line in lines) == loop.STAGES


def test_analog_top_loads_every_tdc_output_with_the_logic():
    print("analog top: a route and input load on each tdc_q port")
    text = (loop.ROOT / "spice/ensclk_analog.spice").read_text().splitlines()
    assert loaded_bits(text, "tdc_q") == list(range(loop.STAGES))
    ports = loop.ports(loop.ROOT / "spice/ensclk_analog.spice", "ensclk_analog")
    assert all(f"tdc_q[{bit}]" in ports for bit in range(loop.STAGES))


def test_transistor_deck_feeds_the_divclk_pin_to_the_logic(tmp_path):
    print("transistor deck: the logic's divclk input on the analog top's divclk pin")
    lines, probes = loop.transistor_lines(tmp_path, loop.ROOT / "benches/cosim/ensclk_ctrl_cosim.spice", True)
    analog = next(line for line in lines if line.startswith("xana ")).split()
    logic = next(line for line in lines if line.startswith("xctrl ")).split()
    analog_ports = loop.ports(loop.ROOT / "spice/ensclk_analog.spice", "ensclk_analog")
    logic_ports = loop.ports(loop.ROOT / "benches/cosim/ensclk_ctrl_cosim.spice", "ensclk_ctrl_cosim")
    assert analog[1 + analog_ports.index("divclk")] == logic[1 + logic_ports.index("divclk")] == "divclk"
    assert probes["divider"] == "v(xana.div_out)"
    assert not any(line.split()[0].startswith("v") and " divclk " in f" {line} " for line in lines)
