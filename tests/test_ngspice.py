"""ngspice runner tests"""

import math
import re
import shutil
import time
from pathlib import Path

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


CASES = Path(__file__).resolve().parent / "cases"


def progress_log(path, values, tail=""):
    path.write_bytes("".join(f" Reference value : {value:12.5e}\r" for value in values).encode() + tail.encode())


def polled(path, chunks, polls=3):
    """Stall verdict after each chunk of reported simulated times is added to the log"""
    progress, written, verdicts = ngspice.Progress(path, polls=polls), [], []
    for chunk in chunks:
        written += chunk
        progress_log(path, written)
        verdicts.append(progress.poll())
    return verdicts, progress.latest


def test_a_run_that_advances_is_not_stalled(tmp_path):
    print("simulated time rising 1 ns a poll")
    verdicts, latest = polled(tmp_path / "run.log", [[index * 1e-9, (index + 0.5) * 1e-9] for index in range(8)])
    assert not any(verdicts) and latest == pytest.approx(7.5e-9)


def test_a_run_that_stops_advancing_is_stalled(tmp_path):
    print("simulated time held at 6.8 ns from the third poll on")
    verdicts, latest = polled(tmp_path / "run.log", [[1e-9], [3e-9], [6.8e-9], [6.8e-9], [6.8e-9], [6.8e-9 + 1e-15],
                                                     []])
    assert verdicts == [False, False, False, False, False, True, True]
    assert latest == pytest.approx(6.8e-9 + 1e-15)


def test_the_next_analysis_is_progress(tmp_path):
    print("a second transient starts from zero")
    verdicts, _ = polled(tmp_path / "run.log", [[5e-9], [5e-9], [5e-9], [0.0], [0.0], [0.0], [0.0]])
    assert verdicts == [False, False, False, False, False, False, True]


def test_a_run_that_prints_no_time_is_stalled(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: parsing\n")
    progress = ngspice.Progress(tmp_path / "run.log", polls=2)
    assert [progress.poll() for _ in range(4)] == [False, False, True, True]
    assert progress.latest is None


def test_a_value_cut_at_the_end_of_the_log_is_read_whole(tmp_path):
    path = tmp_path / "run.log"
    progress = ngspice.Progress(path, polls=2)
    path.write_bytes(b" Reference value :  1.00000e-09\r Reference value :  2.3")
    progress.poll()
    assert progress.latest == pytest.approx(1e-9)
    with open(path, "ab") as stream:
        stream.write(b"0000e-09\r")
    progress.poll()
    assert progress.latest == pytest.approx(2.3e-9)


def test_a_deck_that_cannot_advance_fails_quickly(tmp_path):
    print("running the stalled case with polls 0.2 s apart")
    deck = tmp_path / "ngspice_stall.sp"
    shutil.copyfile(CASES / deck.name, deck)
    began = time.monotonic()
    with pytest.raises(ngspice.SimulationError, match=r"stalled on ngspice_stall.sp at \S+ s of simulated time") as error:
        ngspice.run(deck, poll=0.2, polls=5)
    assert time.monotonic() - began < 30
    latest = float(re.search(r"at (\S+) s of simulated time", str(error.value))[1])
    assert 0 < latest < 1e-9
    print(error.value)


def test_a_short_deck_passes_under_the_same_watch(tmp_path):
    print("running the short case with polls 0.2 s apart")
    deck = tmp_path / "ngspice_short.sp"
    shutil.copyfile(CASES / deck.name, deck)
    text, seconds = ngspice.run(deck, poll=0.2, polls=5)
    settled = float(re.search(r"(?m)^settled\s*=\s*(\S+)", text)[1])
    assert settled == pytest.approx(1.8 * (1 - math.exp(-4.85)), rel=0.01)
    assert seconds < 30
