import numpy as np
import pytest

from benches import tdc_fit
from benches.tdc_fit import FitError, analyse_sweep, code_widths, line_errors, odd_lead, source_lag, swept_thresholds

STEP = 22e-12
VDD = 1.8


def ramp(time, centre, width=50e-12, rising=True):
    volts = VDD * np.clip((time - centre) / width + 0.5, 0.0, 1.0)
    return volts if rising else VDD - volts


def sweep_of(thresholds, first, spacing, reads):
    delays = first + spacing * np.arange(reads)
    codes = np.array([int(np.count_nonzero(np.asarray(thresholds) <= delay)) for delay in delays])
    return delays, codes


def uniform_line(step=STEP, first=-120e-12, stages=80):
    return first + step * np.arange(stages)


def alternating_line(narrow, step=STEP, first=-120e-12, stages=80):
    """Odd stages placed narrow steps after the even stage before them."""
    line = uniform_line(step, first, stages)
    line[1::2] = line[0::2] + narrow * step
    return line


def test_uniform_codes_are_one_step_wide():
    print("sweep of a uniform line")
    line = uniform_line()
    delays, codes = sweep_of(line, line[64] - 6e-12, 1e-12, 80)
    result = code_widths(delays, codes, STEP)
    assert set(result["widths"]) >= {65, 66, 67}
    assert result["narrowest_lsb"] == pytest.approx(1.0, abs=0.06)
    assert result["widest_lsb"] == pytest.approx(1.0, abs=0.06)
    assert result["thresholds"][66] == pytest.approx(line[66], abs=1e-12)


@pytest.mark.parametrize("narrow", [0.2, 0.8])
def test_the_narrow_code_is_found_in_either_parity(narrow):
    print(f"odd stages {narrow} of a step after the even ones")
    line = alternating_line(narrow)
    delays, codes = sweep_of(line, line[64] - 3e-12, 1e-12, 90)
    result = code_widths(delays, codes, STEP)
    small, large = min(narrow, 2 - narrow), max(narrow, 2 - narrow)
    assert result["narrowest_lsb"] == pytest.approx(small, abs=0.1)
    assert result["widest_lsb"] == pytest.approx(large, abs=0.1)
    assert result["narrowest_code"] % 2 == (1 if narrow < 1 else 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_one_narrow_code_is_picked_whatever_the_order_of_the_reads(reverse):
    print(f"one narrow code, reads reversed: {reverse}")
    line = uniform_line()
    line[66] += 0.7 * STEP
    delays, codes = sweep_of(line, line[63] - 2e-12, 2e-12, 60)
    if reverse:
        delays, codes = delays[::-1], codes[::-1]
    result = code_widths(delays, codes, STEP)
    assert result["narrowest_code"] == 67 and result["narrowest_lsb"] == pytest.approx(0.3, abs=0.15)
    assert result["widest_code"] == 66 and result["widest_lsb"] == pytest.approx(1.7, abs=0.15)


def test_a_skipped_code_is_narrower_than_the_spacing():
    print("a code that no read hits")
    line = alternating_line(0.1)
    delays, codes = sweep_of(line, line[64] - 3e-12, 5e-12, 20)
    result = code_widths(delays, codes, STEP)
    assert result["narrowest_lsb"] < 5e-12 / STEP
    assert result["narrowest_code"] % 2 == 1


@pytest.mark.parametrize("delays, codes", [
    ([], []),
    ([1e-9, 1.01e-9], [65, 66]),
    ([1e-9, 1.01e-9, 1.02e-9], [65, 66]),
    ([1e-9, np.nan, 1.02e-9], [65, 66, 67]),
    ([1e-9, 1.01e-9, 1.02e-9], [66, 65, 67]),
    ([1e-9, 1.01e-9, 1.01e-9, 1.02e-9], [65, 66, 67, 68]),
    ([1e-9, 1.01e-9, 1.02e-9], [65, 66, 81]),
    ([1e-9, 1.01e-9, 1.02e-9], [65.5, 66, 67]),
    ([1e-9, 1.01e-9, 1.02e-9, 1.03e-9], [65, 65, 66, 66]),
])
def test_a_garbled_or_empty_sweep_fails(delays, codes):
    with pytest.raises(FitError):
        code_widths(delays, codes, STEP)


def test_swept_thresholds_take_the_parity_constant_outside_the_sweep():
    print("thresholds of an alternating line from a sweep over three codes")
    crossings = uniform_line(first=100e-12)
    line = crossings - 200e-12
    line[1::2] -= 0.8 * STEP
    delays, codes = sweep_of(line, line[64] - 3e-12, 1e-12, 90)
    result = code_widths(delays, codes, STEP)
    thresholds = swept_thresholds(crossings, -200e-12 - 0.4 * STEP, result["thresholds"])
    assert np.allclose(thresholds, line, atol=1e-12)
    dnl, inl = line_errors(thresholds, STEP)
    assert dnl == pytest.approx(0.8, abs=0.05) and inl < 0.5


def test_swept_thresholds_that_do_not_increase_fail():
    with pytest.raises(FitError):
        swept_thresholds(uniform_line(), 0.0, {10: 0.0, 11: -1e-9})


def uneven_crossings(first=100e-12, stages=80):
    """Stage crossings of a line whose even and odd stages take 25.5 and 30.8 ps, as the line does at tt"""
    delays = np.where(np.arange(stages) % 2, 30.8e-12, 25.5e-12)
    return first + np.concatenate([[0.0], np.cumsum(delays[:-1])])


@pytest.mark.parametrize("lead", [14e-12, -3e-12])
def test_odd_lead_of_a_swept_uneven_line(lead):
    print(f"odd flops deciding {lead * 1e12:.0f} ps before the even ones on an uneven line")
    crossings = uneven_crossings()
    line = crossings - 200e-12
    line[1::2] += lead
    delays, codes = sweep_of(line, line[64] - 3e-12, 0.25e-12, 300)
    result = code_widths(delays, codes, STEP, measured=(65, 66))
    assert odd_lead(crossings, result["thresholds"]) == pytest.approx(lead, abs=0.3e-12)
    assert result["widths"][65] == pytest.approx(crossings[65] - crossings[64] + lead, abs=0.5e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_odd_lead_takes_the_mean_of_unequal_even_constants_in_either_order(reverse):
    print(f"even constants -204 and -196 ps, odd -190 ps, stages reversed: {reverse}")
    crossings = uneven_crossings()
    located = {64: crossings[64] - 204e-12, 65: crossings[65] - 190e-12, 66: crossings[66] - 196e-12}
    if reverse:
        located = dict(reversed(list(located.items())))
    assert odd_lead(crossings, located) == pytest.approx(10e-12, abs=1e-15)


@pytest.mark.parametrize("located", [
    {64: 1.0e-9, 66: 1.05e-9},
    {65: 1.0e-9},
    {},
    {64: 1.0e-9, 65: np.nan, 66: 1.05e-9},
    {64: 1.0e-9, 65: 1.02e-9, 80: 1.05e-9},
    {64: 1.0e-9, 65.5: 1.02e-9},
])
def test_odd_lead_of_garbled_thresholds_fails(located):
    with pytest.raises(FitError):
        odd_lead(uneven_crossings(), located)


def test_odd_lead_of_garbled_crossings_fails():
    crossings = uneven_crossings()
    crossings[65] = np.nan
    with pytest.raises(FitError):
        odd_lead(crossings, {64: 1.0e-9, 65: 1.02e-9})


def test_only_the_measured_codes_are_kept():
    print("reads from code 62 to 68, codes 65 and 66 measured")
    line = alternating_line(0.6)
    delays, codes = sweep_of(line, line[61] + 3e-12, 1e-12, 180)
    result = code_widths(delays, codes, STEP, measured=(65, 66))
    assert sorted(result["widths"]) == [65, 66] and sorted(result["thresholds"]) == [64, 65, 66]
    assert result["narrowest_code"] == 65 and result["narrowest_lsb"] == pytest.approx(0.6, abs=0.05)
    with pytest.raises(FitError, match="do not bracket code"):
        code_widths(delays[:70], codes[:70], STEP, measured=(66, 67))


def write_sweep_read(path, stop_delay, code, start=3.1e-9):
    time = np.arange(0, start + stop_delay + 2e-9, 2e-12)
    stop = ramp(time, 0.3e-9) - ramp(time, 0.6e-9) + ramp(time, start + stop_delay)
    columns = {"time": time, "start": ramp(time, start), "stop": stop}
    for bit in range(80):
        columns[f"q{bit}"] = ramp(time, start + stop_delay + 0.5e-9, rising=bit < code)
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.9e")


def test_sweep_reads_are_read_in_the_order_run(tmp_path):
    print("three synthetic sweep reads")
    for index, (delay, code) in enumerate([(1.30e-9, 66), (1.25e-9, 65), (1.35e-9, 67)]):
        write_sweep_read(tmp_path / f"sweep_{index}.txt", delay, code)
    delays, codes = analyse_sweep(tmp_path, 3)
    assert codes == [66, 65, 67]
    assert np.allclose(delays, [1.30e-9, 1.25e-9, 1.35e-9], atol=0.5e-12)


def test_a_missing_or_garbled_sweep_read_fails(tmp_path):
    write_sweep_read(tmp_path / "sweep_0.txt", 1.3e-9, 66)
    with pytest.raises(FitError):
        analyse_sweep(tmp_path, 2)
    (tmp_path / "sweep_1.txt").write_text("time start stop\n1 2\n")
    with pytest.raises(FitError):
        analyse_sweep(tmp_path, 2)


@pytest.mark.parametrize("stop_lag, start_lag", [(180e-12, 120e-12), (90e-12, 140e-12)])
def test_source_lag_is_stop_path_less_start_path(tmp_path, stop_lag, start_lag):
    time = np.arange(0, 9e-9, 2e-12)
    columns = {"time": time,
               "start": ramp(time, 6e-9 + start_lag),
               "stop": ramp(time, 0.15e-9 + stop_lag) - ramp(time, 0.65e-9 + stop_lag) + ramp(time, 7.465e-9 + stop_lag),
               "src": ramp(time, 6e-9, rising=False),
               "stp": ramp(time, 0.15e-9) - ramp(time, 0.65e-9) + ramp(time, 7.465e-9)}
    with open(tmp_path / tdc_fit.THRESHOLD_READS[0], "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.9e")
    assert source_lag(tmp_path) == pytest.approx(stop_lag - start_lag, abs=0.2e-12)


def test_source_lag_without_the_source_columns_fails(tmp_path):
    time = np.arange(0, 9e-9, 2e-12)
    with open(tmp_path / tdc_fit.THRESHOLD_READS[0], "w") as stream:
        stream.write("time start stop\n")
        np.savetxt(stream, np.column_stack([time, ramp(time, 6e-9), ramp(time, 7e-9)]), fmt="%.9e")
    with pytest.raises(FitError):
        source_lag(tmp_path)
