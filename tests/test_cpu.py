"""Bench CPU report tests"""

import pytest

from benches import cpu


def log(folder, configuration, bench, where, text):
    path = folder / configuration / "spec" / bench / where / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sums_each_run(tmp_path, capsys):
    log(tmp_path, "ensclk", "loop", "tt", "locked_cycles = 25\nbench_cpu_minutes = 40.5\n")
    log(tmp_path, "ensclk", "loop", "ss", "bench_cpu_minutes = 20.25\n")
    log(tmp_path, "dco", "dco", "tt", "f_low_ghz = 0.3\nbench_cpu_minutes = 2\n")
    assert cpu.report(tmp_path) == pytest.approx(62.75)
    assert "total CPU minutes of the benches: 62.8 over 3 runs" in capsys.readouterr().out


def test_last_figure_wins():
    assert cpu.bench_minutes("bench_cpu_minutes = 1\nbench_cpu_minutes = 3\n") == 3


def test_missing_figure_is_listed(tmp_path, capsys):
    log(tmp_path, "ensclk", "logic", "tt", "failures = 0\n")
    log(tmp_path, "ensclk", "loop", "tt", "bench_cpu_minutes = 4\n")
    assert cpu.report(tmp_path) == 4
    output = capsys.readouterr().out
    assert "not printed" in output and "1 runs without a CPU figure" in output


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
