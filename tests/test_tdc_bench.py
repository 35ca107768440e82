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


def test_a_clean_sample_prints_its_spur(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    fake_model(monkeypatch, spur=-41.25)
    monkeypatch.setattr(tdc_fit, "run_deck", lambda *arguments: 61.0)
    thresholds = np.array(LINE)
    monkeypatch.setattr(tdc_fit, "analyse_thresholds", lambda folder: {
        "thresholds_s": thresholds, "step_s": 28e-12, "offset_s": 6e-12, "dnl_lsb": 0.0, "inl_lsb": 0.0,
        "delays_s": [3.2e-9, 1.33e-9], "codes": [80, 47]})
    assert tdc_bench.main() == 0
    out = capsys.readouterr().out
    assert "spur_dbc = -41.25" in out and "step_ps = 28.000" in out and "span_ns = 2.2400" in out
    assert (tmp_path / "stage_delays.txt").is_file()
