"""ngspice runner tests"""

import pytest

from benches import ngspice


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_divider_known_answer(tmp_path):
    deck = write(tmp_path, "divider.sp", "divider\nv1 a 0 dc 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\n"
                 "print v(b)\n.endc\n.end\n")
    text, seconds = ngspice.run(deck)
    value = float(text.split("v(b) =")[1].split()[0])
    assert value == pytest.approx(0.45, rel=1e-6)
    assert seconds >= 0


def test_failed_measure_raises(tmp_path):
    deck = write(tmp_path, "measure.sp", "measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n"
                 ".control\ntran 0.1n 20n\nmeas tran late when v(a)=5 rise=1\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)


def test_error_line_raises(tmp_path):
    deck = write(tmp_path, "broken.sp", "broken\nv1 a 0 dc 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)


def test_ignored_lines_pass(tmp_path):
    deck = write(tmp_path, "echo.sp", "echo\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho Error: harmless\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)
    ngspice.run(deck, ignore=r"(?m)^Error: harmless$")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(tmp_path / "absent.sp")


def test_kit_cells():
    text = ngspice.kit_cells(["sky130_fd_sc_hd__buf_2"])
    assert text.lower().startswith(".subckt sky130_fd_sc_hd__buf_2")
    assert ngspice.kit_cells(["sky130_fd_sc_hd__buf_2"], present=text) == ""
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_cells(["sky130_fd_sc_hd__nokit_9"])


def test_co_simulation_without_its_image_raises(tmp_path):
    deck = write(tmp_path, "cosim.sp", "cosim\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n"
                 "echo /run/logic/ensclk_cosim.vvp: Unable to open input file.\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck)
