import os

import numpy as np
import pytest

from benches.divider_fit import (MeasureError, accumulator_sequence, average_power, cycle_counts, highest_passing,
                                 launch_index, main, measure_ratio, pulse_check, restart_count, retime_edges,
                                 setup_boundary, simulate, spread, stage, word_at)
from benches.waveform import WaveformError

PERIOD = 1e-9


def dco_edges(count=60, duty=0.5):
    rises = np.arange(count) * PERIOD
    return rises, rises + duty * PERIOD


def test_counts_follow_the_launching_edge():
    rises, _ = dco_edges()
    # output edges launched by input edges 3, 8, 14 and 25, each 0.7 period late
    outputs = rises[[3, 8, 14, 25]] + 0.7 * PERIOD
    assert list(cycle_counts(rises, outputs)) == [5, 6, 11]


def test_counts_do_not_double_on_a_half_rate_input():
    rises, _ = dco_edges()
    outputs = rises[[2, 12, 22]] + 0.1 * PERIOD
    assert list(cycle_counts(rises[::2], outputs)) == [5, 5]


@pytest.mark.parametrize("outputs", [[], [3.2e-9], [3.2e-9, 2.1e-9], [-1e-9, 5.1e-9], [np.nan, 5.1e-9]])
def test_counts_reject_missing_or_garbled_edges(outputs):
    rises, _ = dco_edges()
    with pytest.raises(MeasureError):
        cycle_counts(rises, outputs)


def test_counts_reject_an_empty_input():
    with pytest.raises(MeasureError):
        cycle_counts([], [1e-9, 2e-9])


def test_launch_index_picks_the_edge_before():
    rises, _ = dco_edges()
    assert list(launch_index(rises, [4.99e-9, 5.0e-9, 5.01e-9])) == [4, 5, 5]


def test_word_reads_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    bits = [(time, high), (time, low), (time, high), (time, high)]
    assert list(word_at([0.5], bits, 0.9)) == [11]
    assert list(word_at([0.5], bits[::-1], 0.9)) == [13]


def test_word_between_levels_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        word_at([0.5], [(time, np.array([0.0, 1.8]))], 0.9)
    with pytest.raises(MeasureError):
        word_at([0.5], [], 0.9)


def test_retimed_edges_name_the_dco_edge_and_delay():
    rises, falls = dco_edges(duty=0.45)
    divclk = rises[[2, 7, 13]] + 0.3 * PERIOD
    # first edge retimed on rise 3, second on the fall after rise 8
    ckr = np.array([rises[3] + 0.4 * PERIOD, falls[8] + 0.2 * PERIOD])
    result = retime_edges(rises, falls, divclk, ckr)
    assert [kind for kind, _ in result] == ["rise", "fall"]
    assert np.allclose([delay for _, delay in result], [0.4 * PERIOD, 0.2 * PERIOD])


def test_retimed_edge_one_period_late_is_wrong():
    rises, falls = dco_edges()
    divclk = rises[[2, 7]] + 0.3 * PERIOD
    ckr = np.array([rises[4] + 0.4 * PERIOD])
    assert retime_edges(rises, falls, divclk, ckr)[0][0] == "wrong"
    ckr = np.array([falls[2] + 0.4 * PERIOD])
    assert retime_edges(rises, falls, divclk, ckr)[0][0] == "wrong"


@pytest.mark.parametrize("ckr", [[], [3.4e-9, 3.9e-9], [1.0e-9]])
def test_retiming_with_a_missing_or_extra_edge_fails(ckr):
    rises, falls = dco_edges()
    divclk = rises[[2, 7]] + 0.3 * PERIOD
    with pytest.raises(MeasureError):
        retime_edges(rises, falls, divclk, ckr)


def square(edges, width, stop, vdd=1.8, steps=20001):
    time = np.linspace(0, stop, steps)
    volts = np.zeros_like(time)
    for edge in edges:
        volts[(time >= edge) & (time < edge + width)] = vdd
    return time, volts


def test_pulse_check_counts_clean_pulses():
    time, volts = square([1e-9, 6e-9, 11e-9], PERIOD, 20e-9)
    assert pulse_check(time, volts, 1.8, PERIOD) == 3


def test_pulse_check_rejects_a_runt_and_a_wide_pulse():
    time, volts = square([1e-9, 6e-9], PERIOD, 20e-9)
    runt = volts.copy()
    runt[(time > 9e-9) & (time < 9.3e-9)] = 0.8
    with pytest.raises(MeasureError):
        pulse_check(time, runt, 1.8, PERIOD)
    time, wide = square([1e-9, 6e-9], 2 * PERIOD, 20e-9)
    with pytest.raises(MeasureError):
        pulse_check(time, wide, 1.8, PERIOD)


def test_restart_counts_from_the_sampling_edge():
    rises, _ = dco_edges()
    # released in period 10, sampled on rise 11, first output edge launched by rise 15
    first = rises[15] + 0.3 * PERIOD
    assert restart_count(rises, 10.2e-9, first) == 4
    assert restart_count(rises, 11.1e-9, first) == 3


def test_restart_without_an_output_edge_fails():
    rises, _ = dco_edges()
    with pytest.raises(MeasureError):
        restart_count(rises, 10.2e-9, 10.9e-9)
    with pytest.raises(MeasureError):
        restart_count([], 10.2e-9, 15.3e-9)


def test_setup_boundary_in_any_order():
    arrivals = [0.5, 0.6, 0.7, 0.8, 0.9]
    late = [False, False, False, True, True]
    assert setup_boundary(arrivals, late) == (0.7, 0.8)
    assert setup_boundary(arrivals[::-1], late[::-1]) == (0.7, 0.8)


@pytest.mark.parametrize("late", [[False] * 4, [True] * 4, [False, True, False, True], [False, True]])
def test_setup_boundary_needs_one_clean_crossing(late):
    with pytest.raises(MeasureError):
        setup_boundary([0.5, 0.6, 0.7, 0.8], late)


def test_power_of_a_constant_draw():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -1e-3)
    assert average_power(time, current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(1.8e-3)
    assert average_power(time, -current, 1.8, 0.1e-6, 0.9e-6) == pytest.approx(-1.8e-3)


def test_power_without_a_window_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        average_power(time, np.zeros_like(time), 1.8, 0.5e-6, 0.4e-6)


def test_spread_in_both_orders():
    assert spread([3.0, 1.0, 2.0]) == 2.0
    assert spread([1.0, 3.0, 2.0]) == 2.0
    with pytest.raises(MeasureError):
        spread([])


def test_accumulator_at_545_mhz():
    ratios, selects = accumulator_sequence(5, 0.45, 20)
    assert ratios[:5] == [5, 5, 6, 5, 6]
    assert selects[:5] == [0, 0, 1, 0, 1]
    assert sum(ratios) == 109
    assert ratios[10:12] == [5, 6] and selects[10:12] == [1, 1]


def test_command_line_fails_on_a_missing_waveform(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* empty\n")
    assert main(["divider_ratio", "--header", str(header), "--vdd", "1.8", "--fin", "1.6e9",
                 "--dir", str(tmp_path), "--measure-only"]) != 0


def test_bisection_finds_the_threshold_in_a_fixed_number_of_runs():
    tried = []

    def run_at(frequency):
        tried.append(frequency)
        return frequency <= 2.3e9

    best = highest_passing(run_at, 1.6e9, 3.2e9, 4)
    assert 2.2e9 <= best <= 2.3e9
    assert len(tried) == 6


def test_bisection_reports_a_top_that_passes_and_a_bottom_that_fails():
    assert highest_passing(lambda frequency: True, 1.6e9, 3.2e9, 4) == 3.2e9
    with pytest.raises(MeasureError):
        highest_passing(lambda frequency: False, 1.6e9, 3.2e9, 4)


def test_ratio_measurement_without_divider_edges_fails():
    time = np.linspace(0, 40e-9, 40001)
    dco = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    restart = np.where(time < 10.2e-9, 1.8, 0.0)
    wave = {"time": time, "v(dco)": dco, "v(divclk)": np.zeros_like(time), "v(restart)": restart}
    wave.update({f"v(mod{bit})": np.zeros_like(time) for bit in range(4)})
    with pytest.raises(MeasureError):
        measure_ratio(wave, 1.8, PERIOD)


TDC_NETLIST = """.subckt tdc start stop q[0] vdd vss
XMDLN[1] d[1] stop vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMGP1 clock_b stop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=2
XMLN[0] n[1] start vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.0 nf=2
.ends
"""


def fake_kit(tmp_path, monkeypatch, log="", status=0):
    library = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
        ".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    netlists = {}
    for block, text in (("divider", ".subckt divider a\n.ends\n"), ("retimer", ".subckt retimer a\n.ends\n"),
                        ("tdc", TDC_NETLIST)):
        netlists[block] = str(tmp_path / f"{block}.spice")
        (tmp_path / f"{block}.spice").write_text(text)
    (tmp_path / "corner.spice").write_text("* corner\n")

    # Stand in for ngspice with a script that prints a log and exits
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "log.txt").write_text(log)
    (folder / "ngspice").write_text(f"#!/bin/sh\ncat {folder / 'log.txt'}\nexit {status}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return netlists


def test_stage_loads_ckr_with_the_stop_stage_of_the_tdc(tmp_path, monkeypatch):
    print("staging a retimer deck with the stop stage cut from a TDC netlist")
    netlists = fake_kit(tmp_path, monkeypatch)
    stage("retimer_r2", tmp_path / "run", tmp_path / "corner.spice", {"fin": 545e6}, netlists)
    stop = (tmp_path / "run" / "tdc_stop.spice").read_text()
    assert "XMDLN[1]" in stop and "XMGP1" in stop and "XMLN[0]" not in stop
    assert "sky130_fd_sc_hd__clkbuf_4" in (tmp_path / "run" / "cells.spice").read_text()
    deck = (tmp_path / "run" / "retimer_r2.sp").read_text()
    assert "Xstop ckr vstop 0 tdc_stop" in deck and ".include tdc_stop.spice" in deck
    assert ".param fin=545000000.0" in (tmp_path / "run" / "stimulus.spice").read_text()


def test_stage_fails_on_a_missing_netlist_or_a_tdc_without_a_stop_path(tmp_path, monkeypatch):
    netlists = fake_kit(tmp_path, monkeypatch)
    with pytest.raises(MeasureError):
        stage("retimer_r2", tmp_path / "run", tmp_path / "corner.spice", {"fin": 545e6},
              dict(netlists, tdc=str(tmp_path / "absent.spice")))
    (tmp_path / "tdc.spice").write_text(".subckt tdc start stop vdd vss\n.ends\n")
    with pytest.raises(MeasureError):
        stage("retimer_r2", tmp_path / "run", tmp_path / "corner.spice", {"fin": 545e6}, netlists)


@pytest.mark.parametrize("status, log", [(1, "interrupted\n"), (0, "Error: no such vector v(ckr)\n"),
                                         (0, "Simulation done\n")])
def test_a_failing_or_silent_simulator_fails(tmp_path, monkeypatch, status, log):
    netlists = fake_kit(tmp_path, monkeypatch, log, status)
    stage("divider_ratio", tmp_path / "run", tmp_path / "corner.spice", {"fin": 1.6e9}, netlists)
    (tmp_path / "run" / "divider_ratio.txt").write_text("time v(dco)\n0 0\n1e-9 1.8\n")
    with pytest.raises((MeasureError, WaveformError)):
        wave, _ = simulate("divider_ratio", tmp_path / "run")
        measure_ratio(wave, 1.8, 1 / 1.6e9)
