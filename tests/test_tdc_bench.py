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
    assert worst_spur(28e-12, LINE, -0.794e6, -37.6e-12) == -37.5
    fields, delays = calls[0]
    assert delays == LINE
    assert fields["tdc_step"] == 28e-12 and fields["stages"] == 80
    assert fields["tdc_offset"] == pytest.approx(-8e-12)
    assert fields["dco_gain"] == -0.794e6 and fields["duty_error"] == -37.6e-12 and fields["frequency"] == 990.1e6


def test_a_model_without_the_spur_sweep_fails(monkeypatch):
    fake_model(monkeypatch, with_function=False)
    with pytest.raises(BenchError):
        worst_spur(28e-12, LINE, -0.794e6, -37.6e-12)


def test_a_spur_that_is_not_a_number_fails(monkeypatch):
    fake_model(monkeypatch, spur=float("nan"))
    with pytest.raises(BenchError):
        worst_spur(28e-12, LINE, -0.794e6, -37.6e-12)


def row(fine, frequency, duty=0.5, coarse=24):
    return {"coarse": coarse, "fine": fine, "frequency_hz": frequency, "duty": duty, "power_w": 3e-3}


def test_dco_figures_of_a_known_ring():
    print("a ring whose period grows 1 ps a fine LSB, with the falling edge 3% early")
    low, high = 1 / 1.005e-9, 1 / 1.013e-9
    gain, duty_error = tdc_bench.dco_figures([row(20, low, 0.47), row(28, high, 0.47)])
    assert gain == pytest.approx(-1e-12 * 990.1e6 ** 2, rel=1e-9)
    assert duty_error == pytest.approx(-0.03 * (1.005e-9 + 1.013e-9) / 2, rel=1e-9)
    doubled, _ = tdc_bench.dco_figures([row(20, 1 / 1.005e-9), row(28, 1 / 1.021e-9)])
    assert doubled == pytest.approx(2 * gain, rel=1e-9)
    _, late = tdc_bench.dco_figures([row(20, low, 0.53), row(28, high, 0.53)])
    assert late == pytest.approx(-duty_error, rel=1e-9)


@pytest.mark.parametrize("rows", [
    [row(20, 1e9)],
    [row(28, 0.99e9), row(20, 1e9)],
    [row(20, 1e9), row(28, 0.99e9, coarse=25)],
    [row(20, 0.99e9), row(28, 1e9)],
    [row(20, 1e9), row(28, float("nan"))],
    [row(20, 1e9, duty=1.2), row(28, 0.99e9)],
])
def test_garbled_dco_rows_fail(rows):
    with pytest.raises(BenchError):
        tdc_bench.dco_figures(rows)


def probe_of(top=2.2e9, unit=1e-12, band=30e-12, fixed=450e-12):
    """Probe frequencies of a ring whose period is fixed + band * coarse + unit * fine"""
    return {(coarse, fine): 1 / (fixed + band * coarse + unit * fine) for coarse, fine in tdc_bench.dco_bench.PROBE_CODES}


def test_channel_code_of_a_linear_ring():
    print("990.1 MHz on a ring of 30 ps bands and 1 ps fine steps")
    coarse, fine = tdc_bench.channel_code(probe_of())
    period = 1 / 990.1e6
    assert coarse == round((period - 450e-12 - 32e-12) / 30e-12)
    assert fine == round((period - 450e-12 - 30e-12 * coarse) / 1e-12)


def test_channel_code_keeps_room_for_the_gain():
    print("channels beyond either end of the ring")
    assert tdc_bench.channel_code(probe_of(), frequency=1 / 440e-12) == (0, tdc_bench.GAIN_SPAN)
    slowest = 450e-12 + 30e-12 * 127 + 64e-12
    assert tdc_bench.channel_code(probe_of(), frequency=1 / (slowest + 5e-12)) == (127, 64 - tdc_bench.GAIN_SPAN)


def test_the_bench_needs_the_sign_off_variables(tmp_path):
    with pytest.raises(BenchError):
        conditions({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(BenchError):
        conditions({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path)})
    where = conditions({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.71", "SIGNOFF_SEED": "3"})
    assert where["seed"] == "3" and where["folder"] == tmp_path.resolve() and where["vdd"] == 1.71


def test_delays_are_written_in_stage_order(tmp_path):
    write_delays(tmp_path / "delays.txt", [20e-12, 48.5e-12])
    assert (tmp_path / "delays.txt").read_text().splitlines()[1:] == ["0 20.0000", "1 48.5000"]


def test_a_failed_simulation_makes_the_bench_exit_non_zero(tmp_path, monkeypatch, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)

    def failing_run(*arguments):
        raise tdc_fit.FitError("ngspice reported 'Error: unknown subckt'")

    monkeypatch.setattr(tdc_fit, "run_deck", failing_run)
    assert tdc_bench.main() != 0
    assert "spur_dbc" not in capsys.readouterr().out


def fake_runs(tmp_path, monkeypatch, sweep_line, reads=60):
    """Stand-ins for both decks: a uniform line of crossings, and reads 2 ps apart off sweep_line."""
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    decks = []
    monkeypatch.setattr(tdc_fit, "run_deck", lambda deck, *arguments, **options: decks.append((deck, options)) or 61.0)
    monkeypatch.setattr(tdc_bench, "fit_dco", lambda where: (-0.794e6, -37.6e-12))
    crossings = np.array(LINE) - 6e-12
    monkeypatch.setattr(tdc_fit, "analyse_thresholds", lambda folder: {
        "thresholds_s": crossings + 6e-12, "stage_times_s": crossings, "step_s": 28e-12, "offset_s": 6e-12,
        "dnl_lsb": 0.0, "inl_lsb": 0.0, "delays_s": [3.2e-9, 1.33e-9], "codes": [80, 47]})
    monkeypatch.setattr(tdc_fit, "source_lag", lambda folder: 65e-12)

    def sweep(folder, reads):
        delays = LINE[64] - 8e-12 + 2e-12 * np.arange(reads)
        return list(delays), [int(np.count_nonzero(np.asarray(sweep_line) <= delay)) for delay in delays]

    monkeypatch.setattr(tdc_fit, "bisected_reads", lambda folder: reads)
    monkeypatch.setattr(tdc_fit, "analyse_sweep", sweep)
    return decks


def test_a_clean_sample_prints_its_spur(tmp_path, monkeypatch, capsys):
    print("a uniform line through stand-in decks and model")
    fake_model(monkeypatch, spur=-41.25)
    decks = fake_runs(tmp_path, monkeypatch, LINE)
    assert tdc_bench.main() == 0
    out = capsys.readouterr().out
    assert "spur_dbc = -41.25" in out and "step_ps = 28.000" in out and "span_ns = 2.2400" in out
    assert "dco_gain_mhz_per_lsb = -0.7940" in out and "duty_error_ps = -37.60" in out
    assert "narrowest_code_lsb = 1.0" in out or "narrowest_code_lsb = 0.9" in out
    assert (tmp_path / "stage_delays.txt").is_file()
    assert "narrowest_code = " in out and "code_resolution_lsb = 0.071" in out
    assert abs(float(out.split("odd_flop_lead_ps = ")[1].split()[0])) < 1.5
    assert [deck for deck, _ in decks] == ["tdc_thresholds.sp", "tdc_bisect.sp"]
    targets = decks[1][1]["includes"]["bisect_targets.spice"]
    centre = float(targets.split("centre_0=")[1].split()[0])
    assert centre == pytest.approx(LINE[64] - 65e-12, abs=0.01e-12)


@pytest.mark.parametrize("narrow", [0.10, 0.15, 0.2, 0.45])
def test_a_narrow_code_makes_the_bench_exit_non_zero(tmp_path, monkeypatch, capsys, narrow):
    print(f"odd codes {narrow} of a step wide, as the TDC read before its odd flops were mended")
    calls = fake_model(monkeypatch, spur=-38.0)
    line = np.array(LINE)
    line[1::2] = line[0::2] + narrow * 28e-12
    fake_runs(tmp_path, monkeypatch, line, reads=140)
    monkeypatch.setattr(tdc_fit, "analyse_sweep", lambda folder, reads: (
        list(LINE[64] - 8e-12 + 0.5e-12 * np.arange(reads)),
        [int(np.count_nonzero(line <= LINE[64] - 8e-12 + 0.5e-12 * index)) for index in range(reads)]))
    assert tdc_bench.main() != 0
    captured = capsys.readouterr()
    assert float(captured.out.split("narrowest_code_lsb = ")[1].split()[0]) == pytest.approx(narrow, abs=0.03)
    assert float(captured.out.split("odd_flop_lead_lsb = ")[1].split()[0]) == pytest.approx(narrow - 1, abs=0.03)
    assert "spur_dbc = -38.00" in captured.out
    assert "narrowest_code = 65" in captured.out and "narrower than" in captured.err
    assert calls[0][1][67] == pytest.approx(line[67], abs=1.5e-12)


def test_a_code_of_half_a_step_passes_the_gate(tmp_path, monkeypatch, capsys):
    fake_model(monkeypatch, spur=-38.0)
    line = np.array(LINE)
    line[1::2] = line[0::2] + 0.55 * 28e-12
    fake_runs(tmp_path, monkeypatch, line, reads=140)
    monkeypatch.setattr(tdc_fit, "analyse_sweep", lambda folder, reads: (
        list(LINE[64] - 8e-12 + 0.5e-12 * np.arange(reads)),
        [int(np.count_nonzero(line <= LINE[64] - 8e-12 + 0.5e-12 * index)) for index in range(reads)]))
    assert tdc_bench.main() == 0
    output = capsys.readouterr().out
    assert float(output.split("narrowest_code_lsb = ")[1].split()[0]) == pytest.approx(0.55, abs=0.03)


def test_reads_too_far_apart_fail_the_bench(tmp_path, monkeypatch, capsys):
    print("reads 4 ps apart, a seventh of a step")
    fake_model(monkeypatch)
    fake_runs(tmp_path, monkeypatch, LINE)
    monkeypatch.setattr(tdc_fit, "analyse_sweep", lambda folder, reads: (
        list(LINE[64] - 8e-12 + 4e-12 * np.arange(30)),
        [int(np.count_nonzero(np.asarray(LINE) <= LINE[64] - 8e-12 + 4e-12 * index)) for index in range(30)]))
    assert tdc_bench.main() != 0
    assert "30 reads a threshold is bracketed only to 0.14 steps" in capsys.readouterr().err
