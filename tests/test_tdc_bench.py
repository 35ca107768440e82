import importlib
import sys
import types

import numpy as np
import pytest

from benches import tdc_bench, tdc_fit
from benches.tdc_bench import BenchError, conditions, worst_spur, write_delays

LINE = list(np.arange(80) * 28e-12 + 20e-12)


def fake_model(monkeypatch, spur=-40.0, with_function=True):
    calls = []

    class Blocks:
        def __init__(self, **fields):
            self.fields = {"tdc_step": 25e-12, "stages": 80, "tdc_offset": 0.0, **fields}

        def changed(self, **changes):
            return Blocks(**{**self.fields, **changes})

    def worst_spur_dbc(blocks, stage_delays=None):
        calls.append((blocks.fields, stage_delays))
        return spur

    scenarios = types.ModuleType("model.scenarios")
    scenarios.Blocks = Blocks
    if with_function:
        scenarios.worst_spur_dbc = worst_spur_dbc
    monkeypatch.setitem(sys.modules, "model.scenarios", scenarios)
    monkeypatch.setattr(importlib.import_module("model"), "scenarios", scenarios, raising=False)
    return calls


def test_spur_comes_from_the_model_on_the_sampled_line(monkeypatch):
    print("spur of a line through a stand-in model")
    calls = fake_model(monkeypatch, spur=-37.5)
    assert worst_spur(28e-12, LINE) == -37.5
    fields, delays = calls[0]
    assert delays == LINE
    assert fields["tdc_step"] == 28e-12 and fields["stages"] == 80
    assert fields["tdc_offset"] == pytest.approx(-8e-12)


def test_a_model_without_the_spur_sweep_fails(monkeypatch):
    fake_model(monkeypatch, with_function=False)
    with pytest.raises(BenchError):
        worst_spur(28e-12, LINE)


def test_a_spur_that_is_not_a_number_fails(monkeypatch):
    fake_model(monkeypatch, spur=float("nan"))
    with pytest.raises(BenchError):
        worst_spur(28e-12, LINE)


def test_the_bench_needs_the_sign_off_variables(tmp_path):
    with pytest.raises(BenchError):
        conditions({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_DIR": str(tmp_path)})
    where = conditions({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_SEED": "3"})
    assert where["seed"] == "3" and where["folder"] == tmp_path.resolve()


def test_delays_are_written_in_stage_order(tmp_path):
    write_delays(tmp_path / "delays.txt", [20e-12, 48.5e-12])
    assert (tmp_path / "delays.txt").read_text().splitlines()[1:] == ["0 20.0000", "1 48.5000"]


def test_a_failed_simulation_makes_the_bench_exit_non_zero(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)

    def failing_run(*arguments):
        raise tdc_fit.FitError("ngspice reported 'Error: unknown subckt'")

    monkeypatch.setattr(tdc_fit, "run_deck", failing_run)
    assert tdc_bench.main() != 0
    assert "spur_dbc" not in capsys.readouterr().out


def fake_runs(tmp_path, monkeypatch, sweep_line):
    """Stand-ins for both decks: a uniform line of crossings, and a sweep read off sweep_line."""
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    decks = []
    monkeypatch.setattr(tdc_fit, "run_deck", lambda deck, *arguments, **options: decks.append((deck, options)) or 61.0)
    crossings = np.array(LINE) - 6e-12
    monkeypatch.setattr(tdc_fit, "analyse_thresholds", lambda folder: {
        "thresholds_s": crossings + 6e-12, "stage_times_s": crossings, "step_s": 28e-12, "offset_s": 6e-12,
        "dnl_lsb": 0.0, "inl_lsb": 0.0, "delays_s": [3.2e-9, 1.33e-9], "codes": [80, 47]})
    monkeypatch.setattr(tdc_fit, "source_lag", lambda folder: 65e-12)

    def sweep(folder, reads):
        delays = LINE[64] - 8e-12 + 2e-12 * np.arange(reads)
        return list(delays), [int(np.count_nonzero(np.asarray(sweep_line) <= delay)) for delay in delays]

    monkeypatch.setattr(tdc_fit, "SWEEP_READS", 60)
    monkeypatch.setattr(tdc_fit, "analyse_sweep", sweep)
    return decks


def test_a_clean_sample_prints_its_spur(tmp_path, monkeypatch, capsys):
    print("a uniform line through stand-in decks and model")
    fake_model(monkeypatch, spur=-41.25)
    decks = fake_runs(tmp_path, monkeypatch, LINE)
    assert tdc_bench.main() == 0
    out = capsys.readouterr().out
    assert "spur_dbc = -41.25" in out and "step_ps = 28.000" in out and "span_ns = 2.2400" in out
    assert "narrowest_code_lsb = 1.0" in out or "narrowest_code_lsb = 0.9" in out
    assert (tmp_path / "stage_delays.txt").is_file()
    assert [deck for deck, _ in decks] == ["tdc_thresholds.sp", "tdc_sweep.sp"]
    window = decks[1][1]["includes"]["sweep_window.spice"]
    assert "sweep_count=60" in window
    first = float(window.split("sweep_first=")[1].split()[0])
    assert first == pytest.approx(LINE[64] - 0.3 * 28e-12 - 65e-12, abs=0.01e-12)


def test_a_narrow_code_makes_the_bench_exit_non_zero(tmp_path, monkeypatch, capsys):
    print("odd codes a fifth of a step wide")
    calls = fake_model(monkeypatch, spur=-38.0)
    line = np.array(LINE)
    line[1::2] = line[0::2] + 0.2 * 28e-12
    fake_runs(tmp_path, monkeypatch, line)
    assert tdc_bench.main() != 0
    captured = capsys.readouterr()
    assert "narrowest_code_lsb = 0.2" in captured.out and "spur_dbc = -38.00" in captured.out
    assert "narrower than" in captured.err
    assert calls[0][1][67] == pytest.approx(line[67], abs=1.5e-12)
