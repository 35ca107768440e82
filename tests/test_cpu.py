"""Bench CPU report tests"""

import pytest

from benches import cpu


def log(folder, configuration, bench, where, text, fault=None):
    base = folder / configuration if fault is None else folder / configuration / "faults" / fault / "run"
    path = base / "spec" / bench / where / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sums_each_run(tmp_path, capsys):
    print("three bench runs in two configurations")
    log(tmp_path, "ensclk", "loop", "tt", "locked_cycles = 25\nbench_cpu_minutes = 40.5\n")
    log(tmp_path, "ensclk", "loop", "ss", "bench_cpu_minutes = 20.25\n")
    log(tmp_path, "dco", "dco", "tt", "f_low_ghz = 0.3\nbench_cpu_minutes = 2\n")
    assert cpu.report(tmp_path) == pytest.approx(62.75)
    output = capsys.readouterr().out
    assert "bench ensclk/loop: 60.8 CPU minutes" in output and "bench dco/dco: 2.0 CPU minutes" in output
    assert "benches 62.8, faults 0.0, total 62.8 CPU minutes over 3 runs" in output


def test_fault_reruns_are_counted(tmp_path, capsys):
    print("one bench run and the reruns of two faults")
    log(tmp_path, "ensclk", "dco", "tt_temp_-40", "bench_cpu_minutes = 3\n")
    log(tmp_path, "ensclk", "logic", "tt", "failures = 1\nbench_cpu_minutes = 1.5\n", fault="logic_recentre_direction")
    log(tmp_path, "ensclk", "dco", "ss_temp_125", "bench_cpu_minutes = 2.25\n", fault="dco_bit0_capacitor")
    log(tmp_path, "ensclk", "dco", "ff_temp_-40", "bench_cpu_minutes = 4\n", fault="dco_bit0_capacitor")
    assert cpu.report(tmp_path) == pytest.approx(10.75)
    output = capsys.readouterr().out
    assert "fault ensclk/dco_bit0_capacitor: 6.2 CPU minutes" in output
    assert "fault ensclk/logic_recentre_direction: 1.5 CPU minutes" in output
    assert "benches 3.0, faults 7.8, total 10.8 CPU minutes over 4 runs" in output


def test_last_figure_wins():
    assert cpu.bench_minutes("bench_cpu_minutes = 1\nbench_cpu_minutes = 3\n") == 3


@pytest.mark.parametrize("fault", [None, "model_fine_unit_length"])
def test_missing_figure_fails(tmp_path, capsys, fault):
    print(f"a run without its CPU figure, fault {fault}")
    log(tmp_path, "ensclk", "loop", "tt", "bench_cpu_minutes = 4\n")
    log(tmp_path, "ensclk", "model", "tt", "rj_ps = 3.7\n", fault=fault)
    with pytest.raises(cpu.ReportError, match="1 of 2 bench runs printed no bench_cpu_minutes"):
        cpu.report(tmp_path)
    assert "not printed" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["bench_cpu_minutes = 1.5.2\n", "bench_cpu_minutes = nan\n",
                                  "bench_cpu_minutes = -2\n", "bench_cpu_minutes = inf\n"])
def test_garbled_figure_in_a_log_fails(tmp_path, text):
    log(tmp_path, "ensclk", "loop", "tt", "bench_cpu_minutes = 4\n")
    log(tmp_path, "ensclk", "logic", "tt", text, fault="logic_recentre_direction")
    with pytest.raises(cpu.ReportError, match="logic_recentre_direction"):
        cpu.report(tmp_path)


def test_garbled_figure_fails():
    with pytest.raises(cpu.ReportError):
        cpu.bench_minutes("bench_cpu_minutes = nan\n")
    with pytest.raises(cpu.ReportError):
        cpu.bench_minutes("bench_cpu_minutes = -2\n")


def test_no_logs_fails(tmp_path):
    with pytest.raises(cpu.ReportError):
        cpu.report(tmp_path)


def test_own_minutes_grow():
    before = cpu.minutes()
    sum(index * index for index in range(200000))
    assert cpu.minutes() >= before >= 0


def test_printed_at_exit_of_a_failing_bench(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]
    script = "import sys; sys.path.insert(0, sys.argv[1]); from benches import cpu; cpu.print_at_exit(); sys.exit(3)"
    result = subprocess.run([sys.executable, "-c", script, str(root)], capture_output=True, text=True)
    assert result.returncode == 3
    assert cpu.bench_minutes(result.stdout) is not None


def test_the_command_exits_non_zero_on_a_missing_figure(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    log(tmp_path, "ensclk", "tdc", "tt_sample_1", "spur_dbc = -35\n")
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "benches.cpu", str(tmp_path)], cwd=root, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "printed no bench_cpu_minutes" in result.stderr and "tt_sample_1" in result.stderr
