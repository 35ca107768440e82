import pytest

from benches import loop
from model.logic import TARGET_CODE, ControlLogic, ShiftAdd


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
