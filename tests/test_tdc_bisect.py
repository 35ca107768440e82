"""Stop-edge bisection of tdc_bisect.sp on an ideal line"""

from pathlib import Path

import numpy as np
import pytest

from benches import tdc_bench, tdc_fit

CASES = Path(__file__).resolve().parent / "cases"
STEP = 28e-12
FIRST = 0.1e-9


def ideal_tdc(thresholds):
    """Subcircuit tdc whose flop k reads one when stop rises at least thresholds[k] after start"""
    ports = " ".join(f"q{stage}" for stage in reversed(range(len(thresholds))))
    lines = [f".subckt tdc start stop {ports} vdd vss",
             "* time from the rise of start to the rise of stop, 1 V a nanosecond, integrated over linear",
             "* edges whose corners are time points, so that it does not depend on the time step",
             "bheld vss held i = 1e-3 * v(start, vss) / v(vdd, vss) * (1 - v(stop, vss) / v(vdd, vss))",
             "cheld held vss 1p",
             "rheld held vss 1e12"]
    for stage, threshold in enumerate(thresholds):
        lines.append(f"bq{stage} q{stage} vss v = 0.9 * (1 + tanh(1e6 * (v(held, vss) - {threshold * 1e9:.9f})))")
    return "\n".join(lines + [".ends", ""])


def skewed_line(odd_shift, offset=0.037):
    """A line of STEP whose odd thresholds lie odd_shift steps after their place on it

    The offset keeps a read from landing exactly on a threshold, where an ideal flop reads half the supply.
    """
    line = FIRST + STEP * (np.arange(tdc_fit.STAGES) + offset)
    line[1::2] += odd_shift * STEP
    return line


def bisect(tmp_path, line, predicted):
    """Run the deck on an ideal line; return the reads, the widths of the swept codes and the brackets in steps"""
    cells = tmp_path / "ideal_cells.spice"
    cells.write_text((CASES / "tdc_ideal_cells.spice").read_text() + ideal_tdc(line))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    folder = tmp_path / "run"
    targets = tdc_fit.bisect_targets(predicted, STEP, 0.0)
    tdc_fit.run_deck("tdc_bisect.sp", header, cells, folder, includes={"bisect_targets.spice": targets})
    delays, codes = tdc_fit.analyse_sweep(folder, tdc_fit.bisected_reads(folder))
    widths = tdc_fit.code_widths(delays, codes, STEP, tdc_fit.SWEEP_CODES)
    gaps = tdc_fit.brackets(delays, codes, widths["thresholds"])
    print(f"{len(delays)} reads: " + ", ".join(f"{code} at {delay * 1e12:.2f} ps" for delay, code in zip(delays, codes)))
    return (delays, codes), {code: width / STEP for code, width in widths["widths"].items()}, \
        {stage: gap / STEP for stage, gap in gaps.items()}


@pytest.mark.parametrize("odd_shift, most", [(0.2, 9), (-0.3, 9), (-0.85, 13), (0.7, 13)])
def test_odd_thresholds_are_placed_inside_or_outside_their_first_bracket(tmp_path, odd_shift, most):
    print(f"odd thresholds {odd_shift} steps off the predicted line")
    (delays, _), widths, gaps = bisect(tmp_path, skewed_line(odd_shift), skewed_line(0.0, 0.0))
    assert widths[65] == pytest.approx(1 + odd_shift, abs=0.1)
    assert widths[66] == pytest.approx(1 - odd_shift, abs=0.1)
    assert max(gaps.values()) <= tdc_fit.BISECT_LIMIT

    # A grid 0.1 of a step apart over the same 2.6 steps takes 26 reads
    assert len(delays) <= most


def test_the_even_offset_carries_to_the_next_even_threshold(tmp_path):
    print("whole line 0.3 steps late of its prediction")
    line = skewed_line(0.0, 0.3)
    (delays, _), widths, gaps = bisect(tmp_path, line, skewed_line(0.0, 0.0))
    assert widths[65] == pytest.approx(1.0, abs=0.1) and widths[66] == pytest.approx(1.0, abs=0.1)
    assert max(gaps.values()) <= tdc_fit.BISECT_LIMIT
    assert len(delays) <= 12


def test_targets_of_the_two_codes():
    line = skewed_line(0.0, 0.0)
    text = tdc_fit.bisect_targets(line, STEP, 40e-12)
    values = dict(entry.split("=") for entry in text.replace(".csparam ", "").split())
    assert [int(values[f"bit_{index}"]) for index in range(3)] == [64, 65, 66]
    assert [int(values[f"follow_{index}"]) for index in range(3)] == [-1, -1, 0]
    assert float(values["centre_1"]) == pytest.approx(line[65] - 40e-12, rel=1e-6)
    assert float(values["half_0"]) == pytest.approx(0.37 * STEP, rel=1e-6)
    assert float(values["half_2"]) == pytest.approx(0.15 * STEP, rel=1e-6)
    assert float(values["bisect_limit"]) == pytest.approx(0.095 * STEP, rel=1e-6)


@pytest.mark.parametrize("step, codes", [(0.0, (65, 66)), (STEP, (79, 80)), (STEP, (65, 66, 67)), (STEP, (0, 1))])
def test_bad_targets_fail(step, codes):
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bisect_targets(skewed_line(0.0), step, 0.0, codes)


def test_reads_must_be_numbered_without_gaps(tmp_path):
    with pytest.raises(tdc_fit.FitError):
        tdc_fit.bisected_reads(tmp_path)
    for index in (0, 1, 3):
        (tmp_path / f"sweep_{index}.txt").write_text("time\n")
    with pytest.raises(tdc_fit.FitError, match="gaps"):
        tdc_fit.bisected_reads(tmp_path)
    (tmp_path / "sweep_2.txt").write_text("time\n")
    assert tdc_fit.bisected_reads(tmp_path) == 4


@pytest.mark.parametrize("reverse", [False, True])
def test_brackets_are_the_nearest_reads_either_side(reverse):
    delays = np.array([1.0, 1.2, 1.25, 1.5, 1.52, 2.0]) * 1e-9
    codes = np.array([63, 64, 64, 65, 66, 67])
    if reverse:
        delays, codes = delays[::-1], codes[::-1]
    gaps = tdc_fit.brackets(delays, codes, (63, 64, 65, 66))
    assert gaps[63] == pytest.approx(0.2e-9) and gaps[64] == pytest.approx(0.25e-9)
    assert gaps[65] == pytest.approx(0.02e-9) and gaps[66] == pytest.approx(0.48e-9)


def test_an_unbracketed_or_disordered_threshold_fails():
    with pytest.raises(tdc_fit.FitError, match="not bracketed"):
        tdc_fit.brackets([1e-9, 2e-9], [64, 65], (65,))
    with pytest.raises(tdc_fit.FitError, match="disagree"):
        tdc_fit.brackets([1e-9, 2e-9], [66, 64], (64,))


@pytest.mark.parametrize("narrow", [0.10, 0.15])
def test_the_odd_codes_of_the_old_tdc_are_found_narrow(tmp_path, narrow):
    print(f"odd codes {narrow} of a step wide, as the TDC read before its odd flops were mended")
    (delays, _), widths, gaps = bisect(tmp_path, skewed_line(narrow - 1), skewed_line(0.0, 0.0))
    assert widths[65] == pytest.approx(narrow, abs=0.1) and widths[65] < tdc_bench.NARROWEST_LSB
    assert max(gaps.values()) <= tdc_fit.BISECT_LIMIT
