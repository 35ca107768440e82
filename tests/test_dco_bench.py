import math

import numpy as np
import pytest

from benches import dco_bench
from benches.dco_bench import BandError, PeriodLaw, Segment
from benches.waveform import WaveformError

UNIT = 1e-12
FIXED = 1500
BAND = 30
FINE = 64


def law_edges(weights=None, band=BAND):
    """Edges of a linear period law, with the binary bit weights in band steps unless weights is given"""
    weights = [2 ** bit for bit in range(7)] if weights is None else weights
    edges = {}
    for coarse in range(128):
        added = band * sum(weight for bit, weight in enumerate(weights) if coarse >> bit & 1)
        edges[coarse] = (1 / (UNIT * (FIXED + added)), 1 / (UNIT * (FIXED + added + FINE)))
    return edges


def test_binary_law_passes_with_its_overlap():
    figures = dco_bench.band_figures(law_edges())
    assert figures["f_high_ghz"] == pytest.approx(1 / (UNIT * FIXED) / 1e9)
    assert figures["f_low_ghz"] == pytest.approx(1 / (UNIT * (FIXED + 127 * BAND + FINE)) / 1e9)
    assert 45 < figures["overlap_pct"] < 54


def test_bit_weights_of_a_known_law():
    weights = dco_bench.bit_weights(law_edges())
    expected = [2 ** bit * BAND / FINE for bit in range(7)]
    assert weights == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("bit", [0, 3, 6])
def test_dead_bit_fails(bit):
    weights = [2 ** index for index in range(7)]
    weights[bit] = 0
    with pytest.raises(BandError, match=f"bit {bit} is dead"):
        dco_bench.check_bands(law_edges(weights))


def test_reversed_bit_fails():
    weights = [2 ** index for index in range(7)]
    weights[2] = -4
    with pytest.raises(BandError, match="bit 2 is dead or reversed"):
        dco_bench.check_bands(law_edges(weights))


@pytest.mark.parametrize("pair", [(0, 1), (40, 41), (126, 127)])
def test_swapped_band_pair_fails(pair):
    edges = law_edges()
    edges[pair[0]], edges[pair[1]] = edges[pair[1]], edges[pair[0]]
    with pytest.raises(BandError, match="is not below band"):
        dco_bench.check_bands(edges)


def test_swapped_bits_fail():
    weights = [2 ** index for index in range(7)]
    weights[4], weights[5] = weights[5], weights[4]
    with pytest.raises(BandError):
        dco_bench.check_bands(law_edges(weights))


def test_band_that_rises_with_the_fine_code_fails():
    edges = law_edges()
    edges[9] = edges[9][::-1]
    with pytest.raises(BandError, match="band 9 does not fall"):
        dco_bench.check_bands(edges)


def test_gap_is_a_figure_not_an_error():
    weights = [1.7] + [2 ** index for index in range(1, 7)]
    figures = dco_bench.band_figures(law_edges(weights, band=36))
    assert figures["overlap_pct"] == pytest.approx(100 * (1 - 1.7 * 36 / 64), abs=1)
    assert figures["least_overlap_band"] in (0, 2, 4)


def test_missing_band_fails():
    edges = law_edges()
    del edges[77]
    with pytest.raises(BandError, match="lacks"):
        dco_bench.check_bands(edges)


def test_sensitivity_code_is_the_band_centred_on_the_target():
    edges = law_edges()
    coarse = dco_bench.sensitivity_code(edges, target=1 / (UNIT * (FIXED + 20 * BAND + 32)))
    assert coarse == 20


def test_sideband_of_the_review_figure():
    # 0.69 GHz/V and 1 mV at 10 MHz give about -29 dBc
    assert dco_bench.sideband_dbc(0.69e9) == pytest.approx(-29.2, abs=0.1)
    assert dco_bench.sideband_dbc(-0.69e9) == pytest.approx(-29.2, abs=0.1)
    assert dco_bench.sideband_dbc(1.38e9) == pytest.approx(-29.2 + 20 * math.log10(2), abs=0.1)


def test_supply_figures_of_known_steps():
    print("pushing of a ring that moves 700 MHz/V with its drivers")
    step = dco_bench.SUPPLY_STEP_V
    nominal = 990e6
    frequencies = [nominal, nominal + 0.7e9 * step, nominal - 0.7e9 * step]
    figures = dco_bench.supply_figures(frequencies)
    assert figures["dco_pushing_mhz_per_v"] == pytest.approx(700)
    assert figures["dco_supply_frequency_mhz"] == pytest.approx(990)
    assert figures["dco_ripple_limit_mv"] == pytest.approx(2 * 10e6 * 10 ** (-32 / 20) / 0.7e9 * 1e3)
    swapped = dco_bench.supply_figures([nominal, nominal - 0.7e9 * step, nominal + 0.7e9 * step])
    assert swapped["dco_pushing_mhz_per_v"] == pytest.approx(-700)
    assert swapped["dco_ripple_limit_mv"] == pytest.approx(figures["dco_ripple_limit_mv"])
    with pytest.raises(ValueError):
        dco_bench.supply_figures(frequencies[:2])


def test_ripple_limit_of_the_datasheet_figure():
    # 926 MHz/V allows 0.54 mV at 10 MHz for -32 dBc, and the sideband of that ripple is the limit
    limit = dco_bench.ripple_limit_mv(926e6)
    assert limit == pytest.approx(0.5425, abs=0.001)
    assert dco_bench.sideband_dbc(926e6, ripple=limit * 1e-3) == pytest.approx(-32, abs=1e-9)
    assert dco_bench.ripple_limit_mv(463e6) == pytest.approx(2 * limit)


def clock_edges(period, start, stop):
    return np.arange(start, stop, period)


def test_segment_frequency_of_known_edges():
    edges = clock_edges(1e-9, 0, 20e-9)
    assert dco_bench.segment_frequency(edges, 3e-9, 9.5e-9) == pytest.approx(1e9)


def test_segment_with_too_few_edges_is_none():
    edges = clock_edges(1e-9, 0, 20e-9)
    assert dco_bench.segment_frequency(edges, 3.5e-9, 4.9e-9) is None


def test_unsteady_segment_fails():
    edges = np.concatenate([clock_edges(1e-9, 0, 5e-9), clock_edges(1.2e-9, 5e-9, 12e-9)])
    with pytest.raises(WaveformError):
        dco_bench.segment_frequency(edges, 0, 12e-9)


def square(segments, periods, vdd=1.8, points=1000):
    """Square wave that runs each segment at its own period"""
    times, stop = dco_bench.timeline(segments)
    edges = [0.0]
    bounds = times[1:] + [stop]
    for period, bound in zip(periods, bounds):
        while edges[-1] + period < bound:
            edges.append(edges[-1] + period)
    time = np.linspace(0, stop, int(points * stop / min(periods)))
    index = np.searchsorted(edges, time, side="right") - 1
    phase = (time - np.array(edges)[index]) / np.diff(edges + [stop])[index]
    return time, vdd * (phase < 0.5)


def test_frequencies_are_found_segment_by_segment():
    segments = [Segment(0, 0, 1e-9), Segment(0, 64, 1.1e-9), Segment(5, 0, 1.3e-9)]
    periods = [1e-9, 1.1e-9, 1.3e-9]
    time, volts = square(segments, periods)
    found = dco_bench.segment_frequencies(time, volts, segments, 1.8)
    assert found == pytest.approx([1 / period for period in periods], rel=2e-3)


def test_segments_swapped_in_time_give_swapped_frequencies():
    segments = [Segment(0, 0, 1.2e-9), Segment(0, 64, 1.2e-9)]
    time, volts = square(segments, [1.0e-9, 1.25e-9])
    low_first = dco_bench.segment_frequencies(time, volts, segments, 1.8)
    time, volts = square(segments, [1.25e-9, 1.0e-9])
    high_first = dco_bench.segment_frequencies(time, volts, segments, 1.8)
    assert low_first == pytest.approx(high_first[::-1], rel=2e-3)
    assert low_first[0] > low_first[1]


def test_slow_ring_leaves_short_segments():
    segments = [Segment(0, 0, 1e-9), Segment(0, 64, 1e-9)]
    time, volts = square(segments, [1e-9, 3e-9])
    found = dco_bench.segment_frequencies(time, volts, segments, 1.8)
    assert found[0] == pytest.approx(1e9, rel=2e-3) and found[1] is None


def test_pwl_ramps_up_then_holds_each_level_until_its_segment():
    text = dco_bench.pwl_points([0, 0, 1.8, 1.8, 0], [0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = [float(value) for value in text.split()]
    assert values[0::2] == pytest.approx([0, dco_bench.RAMP_S, 2e-9, 2.02e-9, 4e-9, 4.02e-9])
    assert values[1::2] == [0, 0, 0, 1.8, 1.8, 0]
    text = dco_bench.pwl_points([1.8, 0], [0, 3e-9])
    assert [float(value) for value in text.split()][:4] == pytest.approx([0, 0, dco_bench.RAMP_S, 1.8])


def test_source_levels_follow_the_codes():
    segments = [Segment(5, 0, 1e-9), Segment(64, 64, 1e-9), Segment(0, 32, 1e-9, ring_step=0.045)]
    levels = dco_bench.source_levels(segments, 1.8)
    assert len(levels) == len(dco_bench.SOURCES)
    assert [level[0] for level in levels[:7]] == [1.8, 0, 1.8, 0, 0, 0, 0]
    assert [level[1] for level in levels[:7]] == [0] * 6 + [1.8]
    assert [level[2] for level in levels[7:9]] == [1.8, 0]
    assert [level[1] for level in levels[7:9]] == [1.8, 1.8]
    assert levels[9] == pytest.approx([1.8, 1.8, 1.845])


def test_segments_start_after_power_up():
    times, stop = dco_bench.timeline([Segment(0, 0, 1e-9), Segment(0, 64, 1e-9)])
    assert times[0] == pytest.approx(dco_bench.POWER_UP_S + dco_bench.START_CYCLES * 1e-9)
    assert stop > times[1] > times[0]


def test_groups_keep_periods_within_their_spread():
    periods = [1.0, 1.1, 1.19, 1.25, 1.4, 1.45, 3.0]
    groups = dco_bench.groups_of([Segment(0, 0, period) for period in periods])
    assert [[segment.period for segment in group] for group in groups] == [[1.0, 1.1, 1.19], [1.25, 1.4, 1.45], [3.0]]


def test_deck_alters_every_source_between_transients():
    groups = [[Segment(0, 0, 0.5e-9), Segment(0, 64, 0.55e-9)], [Segment(64, 0, 2e-9)]]
    text = dco_bench.deck_text("h.spice", "n.spice", "b.spice", groups, "bands", 1.8)
    assert text.count("\ntran ") == 2 and text.count("wrdata bands") == 2
    for source in dco_bench.SOURCES:
        assert f"alter @{source}[pwl]" in text
    assert "klu" in text and "method=trap" in text
    assert " uic" not in text and "\n.ic" not in text
    assert "vdco vdd_dco 0 pwl(0 0 1e-09 1.8" in text and "vload vdd_load 0 pwl(0 0 1e-09 {vdd})" in text
    drivers = [line for line in text.splitlines() if line.startswith(("xcode", "xfine_"))]
    assert len(drivers) == 9 and all(" 0 0 vdd_dco vdd_dco " in line for line in drivers)
    ports = next(line for line in text.splitlines() if line.startswith("xdco ")).split()[1:]
    assert ports[:7] == [f"coarse{bit}" for bit in range(6, -1, -1)]
    assert ports[7:39] == ["fine_upper"] * 32 and ports[39:71] == ["fine_lower"] * 32


def test_fine_codes_are_the_halves_only():
    assert dco_bench.fine_halves(0) == (0, 0)
    assert dco_bench.fine_halves(32) == (1, 0)
    assert dco_bench.fine_halves(64) == (1, 1)
    with pytest.raises(BandError):
        dco_bench.fine_halves(31)


def test_period_law_through_its_probes():
    edges = law_edges()
    probe = {code: edges[code[0]][0 if code[1] == 0 else 1] for code in dco_bench.PROBE_CODES}
    law = PeriodLaw(probe)
    assert law(0, 0) == pytest.approx(UNIT * FIXED)
    assert law(64, 0) == pytest.approx(UNIT * (FIXED + 64 * BAND))
    assert law(100, 64) == pytest.approx(UNIT * (FIXED + 100 * BAND + FINE), rel=1e-6)


def test_probes_out_of_order_fail():
    edges = law_edges()
    probe = {code: edges[code[0]][0 if code[1] == 0 else 1] for code in dco_bench.PROBE_CODES}
    probe[(64, 0)], probe[(127, 64)] = probe[(127, 64)], probe[(64, 0)]
    with pytest.raises(BandError):
        PeriodLaw(probe)


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert dco_bench.main([]) == 1


def band_log(edges):
    return "".join(f"band {coarse:3d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz, 40.0% shared\n"
                   for coarse, (top, bottom) in sorted(edges.items()))


def test_band_lines_are_read_back():
    edges = law_edges()
    found = dco_bench.read_bands("probing\n" + band_log(edges) + "overlap_pct = 40\n")
    assert found[0] == pytest.approx(edges[0], rel=1e-4)
    assert found[127] == pytest.approx(edges[127], rel=1e-3)


def test_missing_or_repeated_band_lines_fail():
    edges = law_edges()
    text = band_log(edges)
    with pytest.raises(BandError):
        dco_bench.read_bands(text.replace("band  77:", "band 77 was lost:"))
    with pytest.raises(BandError):
        dco_bench.read_bands(text + text.splitlines()[5] + "\n")
    with pytest.raises(BandError):
        dco_bench.read_bands("")


def test_plot_of_two_logs(tmp_path):
    for name in ("cold", "hot"):
        (tmp_path / f"{name}.log").write_text(band_log(law_edges()))
    path = tmp_path / "tuning.png"
    status = dco_bench.main(["plot", str(tmp_path / "cold.log"), str(tmp_path / "hot.log"), "--label", "-40 C",
                             "--label", "125 C", "--out", str(path)])
    assert status == 0 and path.stat().st_size > 1000


def test_skipped_edges_leave_out_the_disturbed_period():
    edges = np.array([0.0, 0.8e-9, 1.8e-9, 2.8e-9, 3.8e-9])
    assert dco_bench.segment_frequency(edges, 0, 4e-9, skip=1) == pytest.approx(1e9)
    with pytest.raises(WaveformError):
        dco_bench.segment_frequency(edges, 0, 4e-9, skip=0)
    assert dco_bench.segment_frequency(edges, 0, 4e-9, skip=4) is None


def test_opened_bits_get_more_periods_to_settle():
    segments = [Segment(3, 64, 1e-9), Segment(4, 0, 1e-9), Segment(4, 64, 1e-9), Segment(5, 0, 1e-9)]
    skips = [segment.skip for segment in dco_bench.settled(segments)]
    assert skips == [dco_bench.SKIP_EDGES, dco_bench.OPENED_SKIP_EDGES, dco_bench.SKIP_EDGES, dco_bench.SKIP_EDGES]


@pytest.mark.parametrize("argv, mode", [([], "bench"), (["bench"], "bench"), (["top"], "top")])
def test_the_action_picks_the_run(monkeypatch, argv, mode):
    print(f"arguments {argv}")
    monkeypatch.setattr(dco_bench, "bench", lambda: "bench")
    monkeypatch.setattr(dco_bench, "top_band", lambda: "top")
    assert dco_bench.main(argv) == mode


@pytest.mark.parametrize("argv", [["high"], ["top", "extra.log"], ["top", "--label", "cold"], ["bench", "run.log"],
                                  ["top", "--corner", "tt"]])
def test_bad_arguments_are_refused(monkeypatch, argv):
    monkeypatch.setattr(dco_bench, "bench", lambda: pytest.fail("the full bench ran"))
    monkeypatch.setattr(dco_bench, "top_band", lambda: pytest.fail("the top band ran"))
    with pytest.raises(SystemExit) as stop:
        dco_bench.main(argv)
    assert stop.value.code != 0


def signoff_environment(monkeypatch, folder):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(folder)),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(dco_bench.dco_fit, "buffer_cells", lambda folder, counts: folder / "buffers.spice")


def test_top_band_runs_code_zero_on_the_probed_period(tmp_path, monkeypatch, capsys):
    print("top band through a stand-in ring at 2.2 and then 2.25 GHz")
    signoff_environment(monkeypatch, tmp_path)
    runs = []

    def measure(folder, name, header, netlist, cells, segments, vdd):
        runs.append((name, segments))
        return [2.2e9 if name == "probe" else 2.25e9], 30.0

    monkeypatch.setattr(dco_bench, "measure", measure)
    assert dco_bench.main(["top"]) == 0
    assert [name for name, _ in runs] == ["probe", "top"]
    probe, top = runs[0][1], runs[1][1]
    assert [(segment.coarse, segment.fine) for segment in probe + top] == [(0, 0), (0, 0)]
    assert top[0].period == pytest.approx(1 / 2.2e9) and top[0].cycles == 1
    output = capsys.readouterr().out
    assert "f_high_ghz = 2.25\n" in output and "cpu_minutes = 1\n" in output
    assert not dco_bench.BAND_LINE.search(output) and "overlap_pct" not in output


def test_top_band_that_fails_exits_non_zero(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)

    def measure(*arguments):
        raise BandError("too few cycles at codes [(0, 0)]")

    monkeypatch.setattr(dco_bench, "measure", measure)
    assert dco_bench.main(["top"]) == 1
    captured = capsys.readouterr()
    assert "f_high_ghz" not in captured.out and "too few cycles" in captured.err


def test_top_band_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert dco_bench.main(["top"]) == 1


# Band step after a carry

LSB = 0.7e-12
OLD_PERIOD = 1.13e-9
NEW_PERIOD = OLD_PERIOD + (30 - 64) * LSB


def carry_wave(drift_lsb=0.0, tau=40e-9, switch=20e-9, settled_s=60e-9, step=2e-12, falls=1, lsb=LSB):
    """Waveforms of one carry run: a ring whose new period drifts back by drift_lsb e^(-t/tau) after the switch"""
    fill = switch + settled_s
    stop = fill + 12 * NEW_PERIOD
    edges, now = [], 1e-9
    while now < stop:
        edges.append(now)
        if now < switch:
            period = OLD_PERIOD
        elif now < fill:
            period = NEW_PERIOD + drift_lsb * lsb * math.exp(-(now - switch) / tau)
        else:
            period = NEW_PERIOD + 64 * lsb
        now += period

    # Trapezoid edges of 20 ps, so that interpolated crossings land exactly on the edge times
    edges = np.array(edges)
    time = np.arange(0, stop, step)
    points, levels = [0.0], [0.0]
    for rise, after in zip(edges[:-1], edges[1:]):
        fall = (rise + after) / 2
        points += [rise - 10e-12, rise + 10e-12, fall - 10e-12, fall + 10e-12]
        levels += [0.0, 1.8, 1.8, 0.0]
    node = np.interp(time, points, levels)
    changes = [0.0, 0.5e-9, 0.52e-9, switch, switch + 20e-12]
    for count in range(1, falls):
        changes += [switch + count * 5e-9 - 2.5e-9, switch + count * 5e-9 - 2.48e-9, switch + count * 5e-9,
                    switch + count * 5e-9 + 20e-12]
    levels = [0.0, 0.0, 1.8, 1.8, 0.0] + [0.0, 1.8, 1.8, 0.0] * (falls - 1)
    driver = np.interp(time, changes, levels)
    return {"time": time, "v(xdco.n2)": node, "v(coarse4)": driver}


def test_settled_carry_has_no_difference():
    print("carry with no drift after the switch")
    case = dco_bench.carry_step(carry_wave(), 31, 1.8)
    assert case["lsb_s"] == pytest.approx(LSB, rel=1e-3)
    assert case["settled_lsb"] + 64 == pytest.approx(30, abs=0.01)
    assert case["difference_lsb"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("phase, level", [(0.25, 1.8), (0.75, 0.0)])
def test_node_level_at_the_switch_is_read(phase, level):
    print(f"switch {phase} of a period after a rise of n2, where n2 sits at {level} V")
    switch = 1e-9 + (17 + phase) * OLD_PERIOD
    case = dco_bench.carry_step(carry_wave(switch=switch), 31, 1.8)
    assert case["node_volts"] == pytest.approx(level, abs=0.05)


@pytest.mark.parametrize("drift", [0.5, -0.5, 2.0])
def test_drift_at_twenty_nanoseconds_is_read_with_its_sign(drift):
    print(f"carry whose period drifts by {drift} LSB with a 7 ns time constant")
    case = dco_bench.carry_step(carry_wave(drift_lsb=drift, tau=7e-9), 31, 1.8)
    expected = drift * (math.exp(-20 / 7) - math.exp(-55.7 / 7))
    assert case["difference_lsb"] == pytest.approx(expected, abs=0.005 + 0.01 * abs(drift))
    assert abs(case["difference_lsb"]) > 0.5 * abs(expected)
    assert case["read_lsb"] - case["settled_lsb"] == pytest.approx(case["difference_lsb"])


def test_settling_time_of_a_known_drift():
    print("settling time of a 2 LSB drift with a 6 ns time constant")
    case = dco_bench.carry_step(carry_wave(drift_lsb=2.0, tau=6e-9), 31, 1.8)
    assert case["settling_s"] == pytest.approx(6e-9 * math.log(2.0 / 0.1), abs=3e-9)
    assert dco_bench.carry_step(carry_wave(), 31, 1.8)["settling_s"] < 2e-9


@pytest.mark.parametrize("drift", [0.5, -0.5])
def test_step_still_moving_at_the_end_fails(drift):
    print(f"a {drift} LSB drift with a 40 ns time constant has not settled within the run")
    with pytest.raises(BandError, match="still moving"):
        dco_bench.carry_step(carry_wave(drift_lsb=drift, tau=40e-9), 31, 1.8)


def test_largest_difference_is_found_in_either_order():
    print("worst carry in both orders of the cases")
    cases = {(31, "high"): {"difference_lsb": 0.05}, (31, "low"): {"difference_lsb": -0.3},
             (63, "high"): {"difference_lsb": 0.2}, (63, "low"): {"difference_lsb": 0.1}}
    assert dco_bench.settling_figure(cases) == (pytest.approx(0.3), (31, "low"))
    reversed_cases = dict(reversed(list(cases.items())))
    assert dco_bench.settling_figure(reversed_cases) == (pytest.approx(0.3), (31, "low"))
    with pytest.raises(BandError):
        dco_bench.settling_figure({})


def test_garbled_carry_waveforms_fail():
    print("carry waveforms with a lost column, a driver that falls twice and a run cut short")
    wave = carry_wave()
    del wave["v(coarse4)"]
    with pytest.raises(WaveformError, match="lacks"):
        dco_bench.carry_step(wave, 31, 1.8)
    with pytest.raises(WaveformError, match="fall once"):
        dco_bench.carry_step(carry_wave(falls=2), 31, 1.8)
    wave = carry_wave()
    short = wave["time"] < 70e-9
    with pytest.raises(WaveformError):
        dco_bench.carry_step({name: column[short] for name, column in wave.items()}, 31, 1.8)
    with pytest.raises(BandError, match="did not slow"):
        dco_bench.carry_step(carry_wave(lsb=-LSB), 31, 1.8)


def test_opening_bits_of_the_carries():
    assert dco_bench.opening_top_bit(31) == 4 and dco_bench.opening_top_bit(63) == 5
    assert dco_bench.opening_top_bit(1) == 0
    for coarse in (0, 2, 127, -1):
        with pytest.raises(BandError):
            dco_bench.opening_top_bit(coarse)


def test_carry_levels_step_the_code_then_fill_the_fine_bank():
    levels = dco_bench.carry_levels(31, 1.8)
    assert [column[0] for column in levels[:7]] == [1.8] * 5 + [0, 0]
    assert [column[1] for column in levels[:7]] == [0] * 5 + [1.8, 0]
    assert [column[2] for column in levels[:7]] == [0] * 5 + [1.8, 0]
    assert [column for column in levels[7:]] == [[1.8, 0, 1.8], [1.8, 0, 1.8]]


def test_carry_deck_runs_every_case_in_one_process():
    text = dco_bench.carry_deck_text("h.spice", "n.spice", "b.spice", {31: (1.13e-9, 1.11e-9), 63: (1.84e-9, 1.8e-9)},
                                     1.8)
    assert f"tran {1.11e-9 / 50:.4g} " in text and f"tran {1.8e-9 / 50:.4g} " in text
    assert text.count("\ntran ") == 6
    assert text.count("wrdata carry_") == 4
    for coarse in dco_bench.CARRIES:
        for phase in dco_bench.PHASES:
            assert f"wrdata carry_{coarse}_{phase}.txt" in text
    assert text.count("meas tran rise when v(xdco.n2)=0.9 rise=last") == 2
    assert "v(coarse4)=0.9 fall=1" in text and "v(coarse5)=0.9 fall=1" in text
    assert " uic" not in text and "\n.ic" not in text
    assert "xcode0 code0 0 0 vdd_dco vdd_dco coarse0" in text
    assert "vdco vdd_dco 0 pwl(0 0 1e-09 1.8)" in text


def stand_in_measure(edges):
    """measure() of a ring that follows edges, with 700 MHz/V on its rail"""
    def measure(folder, name, header, netlist, cells, segments, vdd):
        found = []
        for segment in segments:
            top, bottom = edges[segment.coarse]
            found.append(top if segment.fine == 0 else bottom if segment.fine == 64 else 2 / (1 / top + 1 / bottom))
        if name == "supply":
            found = [found[0], found[0] + 0.7e9 * dco_bench.SUPPLY_STEP_V, found[0] - 0.7e9 * dco_bench.SUPPLY_STEP_V]
        return found, 6.0
    return measure


def test_bench_runs_the_carries_on_the_swept_periods(tmp_path, monkeypatch, capsys):
    print("whole bench through a stand-in ring on a binary law")
    signoff_environment(monkeypatch, tmp_path)
    edges = law_edges()
    calls = {}

    def run_carries(folder, header, netlist, cells, periods, vdd):
        calls["periods"] = periods
        return {(31, "high"): {"difference_lsb": 0.02}, (31, "low"): {"difference_lsb": -0.05},
                (63, "high"): {"difference_lsb": 0.12}, (63, "low"): {"difference_lsb": 0.01}}, 30.0

    monkeypatch.setattr(dco_bench, "measure", stand_in_measure(edges))
    monkeypatch.setattr(dco_bench, "run_carries", run_carries)
    assert dco_bench.main([]) == 0
    assert calls["periods"][31] == pytest.approx((1 / edges[31][1], 1 / edges[32][0]))
    assert calls["periods"][63] == pytest.approx((1 / edges[63][1], 1 / edges[64][0]))
    output = capsys.readouterr().out
    assert "band_step_settling_lsb = 0.12\n" in output and "carry_cpu_minutes = 0.5\n" in output
    assert "dco_pushing_mhz_per_v = 700\n" in output and "dco_ripple_limit_mv = " in output
    assert "largest difference at carry 63 to 64, high half of n2" in output


def test_bench_whose_carry_fails_exits_non_zero(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(dco_bench, "measure", stand_in_measure(law_edges()))

    def run_carries(*arguments):
        raise WaveformError("carry 63 at the low half of n2: the run ends before the fine bank fills")

    monkeypatch.setattr(dco_bench, "run_carries", run_carries)
    assert dco_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "band_step_settling_lsb" not in captured.out and "fine bank fills" in captured.err


def test_rail_that_does_not_move_the_ring_fails():
    with pytest.raises(BandError, match="did not move"):
        dco_bench.supply_figures([990e6, 990e6, 990e6])
