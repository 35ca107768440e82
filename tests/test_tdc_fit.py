import os
from pathlib import Path

import numpy as np
import pytest

from benches import tdc_fit
from benches.tdc_fit import (FitError, analyse_fit, analyse_resolve, analyse_thresholds, analyse_transfer, edge_time,
                             fit_offset, fit_step, held_settle, line_bits, line_crossings, read_code, settle_time,
                             stop_stage, threshold_offset, transfer_code)
from benches.waveform import read_wrdata

VDD = 1.8
STEP = 27e-12
OFFSET = -300e-12
START = 1.0e-9


def ramp(time, centre, width, rising=True):
    volts = VDD * np.clip((time - centre) / width + 0.5, 0.0, 1.0)
    return volts if rising else VDD - volts


def synthetic_line(time, stages=80, step=STEP, width=60e-12):
    """Start and line nodes with node k switching at START + k * step, even nodes rising."""
    return [ramp(time, START + node * step, width, rising=(node % 2 == 0)) for node in range(stages + 1)]


def code_for(delay, stages=80):
    return int(np.clip(np.floor((delay - OFFSET) / STEP) + 1, 0, stages))


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def write_read(path, time, stop_time, code, stages=80):
    clear = ramp(time, 0.1e-9, 50e-12) - ramp(time, 0.3e-9, 50e-12)
    columns = {"time": time, "start": ramp(time, START, 60e-12), "stop": clear + ramp(time, stop_time, 60e-12)}
    for bit in range(stages):
        columns[f"q{bit}"] = ramp(time, stop_time + 300e-12 + bit * 1e-12, 80e-12, rising=bit < code)
    write_wrdata(path, columns)


def write_fit_folder(folder, delays=(1400e-12, 935e-12)):
    time = np.arange(0, 5e-9, 1e-12)
    nodes = synthetic_line(time)
    columns = {"time": time, "ref_in": ramp(time, START - 100e-12, 100e-12, rising=False),
               "start": nodes[0], "stop": ramp(time, START + delays[0], 60e-12)}
    for node in range(1, 81):
        columns[f'"xtdc.n[{node}]"'] = nodes[node]
    write_wrdata(folder / "fit_line.txt", columns)
    for name, delay in zip(tdc_fit.FIT_READS, delays):
        write_read(folder / name, time, START + delay, code_for(delay))


def test_line_crossings_fall_between_neighbouring_nodes():
    print("stage crossings of a synthetic line")
    time = np.arange(0, 4e-9, 0.5e-12)
    stage_times = line_crossings(time, synthetic_line(time), 0.0) - START
    assert np.allclose(stage_times, (np.arange(80) + 0.5) * STEP, atol=0.05e-12)
    assert fit_step(stage_times) == pytest.approx(STEP, rel=1e-3)


def test_a_line_started_by_a_falling_edge_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    inverted = [VDD - node for node in synthetic_line(time)]
    with pytest.raises(FitError):
        line_crossings(time, inverted, 0.0)


def test_a_read_without_the_clearing_stop_fails(tmp_path):
    write_fit_folder(tmp_path)
    time = np.arange(0, 5e-9, 1e-12)
    columns = read_wrdata(tmp_path / tdc_fit.FIT_READS[0])
    columns["stop"] = ramp(time, START + 1400e-12, 60e-12)
    write_wrdata(tmp_path / tdc_fit.FIT_READS[0], columns)
    with pytest.raises(FitError):
        analyse_fit(tmp_path)


def test_a_line_that_stops_halfway_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    nodes = synthetic_line(time)
    nodes[41] = np.full_like(time, VDD * (41 % 2 == 1))
    with pytest.raises(FitError):
        line_crossings(time, nodes, 0.0)


def test_step_fit_rejects_a_falling_or_short_series():
    with pytest.raises(FitError):
        fit_step([3e-12, 2e-12, 1e-12])
    with pytest.raises(FitError):
        fit_step([1e-12])
    with pytest.raises(FitError):
        fit_step([1e-12, np.nan, 3e-12])


def test_code_counts_ones_and_bubbles():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full_like(time, VDD)] * 10 + [np.zeros_like(time)] + [np.full_like(time, VDD)] + [np.zeros_like(time)] * 68
    assert read_code(time, bits, 0.5e-9, VDD) == (11, 1)


def test_an_unresolved_bit_fails():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full_like(time, VDD)] * 10 + [np.full_like(time, 0.9)] + [np.zeros_like(time)] * 69
    with pytest.raises(FitError):
        read_code(time, bits, 0.5e-9, VDD)


def test_a_read_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(FitError):
        read_code(time, [np.zeros_like(time)] * 80, 2e-9, VDD)


def test_offset_is_exact_at_the_centre_of_a_step():
    delay = OFFSET + 10.5 * STEP
    assert code_for(delay) == 11
    assert fit_offset([delay], [11], STEP) == pytest.approx(OFFSET, abs=1e-15)


def test_offset_from_many_delays_is_within_a_tenth_of_a_step():
    delays = np.random.default_rng(7).uniform(-0.2e-9, 1.8e-9, 60)
    codes = [code_for(delay) for delay in delays]
    assert fit_offset(delays, codes, STEP) == pytest.approx(OFFSET, abs=0.1 * STEP)


def test_saturated_codes_are_left_out_of_the_offset():
    delays = [OFFSET + 10.5 * STEP, OFFSET - 5 * STEP, OFFSET + 200 * STEP]
    assert fit_offset(delays, [11, 0, 80], STEP) == pytest.approx(OFFSET, abs=1e-15)
    with pytest.raises(FitError):
        fit_offset(delays[1:], [0, 80], STEP)


@pytest.mark.parametrize("delays, codes, step", [([1e-10], [1, 2], STEP), ([], [], STEP), ([1e-10], [3], -STEP)])
def test_garbled_offset_input_fails(delays, codes, step):
    with pytest.raises(FitError):
        fit_offset(delays, codes, step)


@pytest.mark.parametrize("late_first", [False, True])
def test_settle_time_is_the_latest_edge_in_either_order(late_first):
    time = np.arange(0, 3e-9, 1e-12)
    early = ramp(time, 1.3e-9, 50e-12)
    late = ramp(time, 1.9e-9, 50e-12, rising=False)
    bits = [late, early] if late_first else [early, late]
    assert settle_time(time, bits, 1.0e-9, 2.9e-9, VDD) == pytest.approx(0.9e-9, abs=1e-12)


def test_settle_time_counts_the_last_edge_of_a_glitch():
    time = np.arange(0, 3e-9, 1e-12)
    glitch = ramp(time, 1.2e-9, 50e-12) - ramp(time, 1.4e-9, 50e-12) + ramp(time, 1.7e-9, 50e-12)
    assert settle_time(time, [glitch], 1.0e-9, 2.9e-9, VDD) == pytest.approx(0.7e-9, abs=1e-12)


def test_edge_time_measures_twenty_to_eighty_percent():
    time = np.arange(0, 2e-9, 0.5e-12)
    assert edge_time(time, ramp(time, 1e-9, 100e-12), VDD, True) == pytest.approx(60e-12, abs=1e-13)
    assert edge_time(time, ramp(time, 1e-9, 200e-12, rising=False), VDD, False) == pytest.approx(120e-12, abs=1e-13)
    with pytest.raises(FitError):
        edge_time(time, ramp(time, 1e-9, 100e-12, rising=False), VDD, True)


def test_fit_of_a_synthetic_run(tmp_path):
    print("fit of a synthetic run folder")
    write_fit_folder(tmp_path)
    result = analyse_fit(tmp_path)
    assert result["step_s"] == pytest.approx(STEP, rel=1e-3)
    assert result["span_s"] == pytest.approx(80 * STEP, rel=1e-3)
    assert result["codes"] == [code_for(1400e-12), code_for(935e-12)]
    assert result["fitted_stages"] == int(np.ceil((1400e-12 - 0.5 * STEP) / STEP))
    assert abs(result["offset_s"] - OFFSET) <= 0.5 * STEP
    assert result["refbuf_delay_s"] == pytest.approx(100e-12, abs=0.5e-12)
    assert result["settle_s"] == pytest.approx(300e-12 + 79e-12, abs=2e-12)


def test_a_first_sample_too_early_for_the_step_fails(tmp_path):
    write_fit_folder(tmp_path, delays=(300e-12, 935e-12))
    with pytest.raises(FitError):
        analyse_fit(tmp_path)


def test_stages_passed_after_the_flops_fire_are_left_out_of_the_step(tmp_path):
    write_fit_folder(tmp_path)
    path = tmp_path / "fit_line.txt"
    columns = read_wrdata(path)
    time = columns["time"]
    for node in range(60, 81):
        columns[f'"xtdc.n[{node}]"'] = ramp(time, START + 59 * STEP + (node - 59) * 2 * STEP, 60e-12,
                                            rising=(node % 2 == 0))
    write_wrdata(path, columns)
    assert analyse_fit(tmp_path)["step_s"] == pytest.approx(STEP, rel=1e-3)


def test_a_run_without_output_fails(tmp_path):
    with pytest.raises(FitError):
        analyse_fit(tmp_path)


def test_a_garbled_read_fails(tmp_path):
    write_fit_folder(tmp_path)
    (tmp_path / tdc_fit.FIT_READS[1]).write_text("time start stop q0\n0 0 0\n")
    with pytest.raises(FitError):
        analyse_fit(tmp_path)


def test_a_read_with_a_missing_bit_fails(tmp_path):
    write_fit_folder(tmp_path)
    path = tmp_path / tdc_fit.FIT_READS[0]
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [column for column, name in enumerate(names) if name != "q40"]
    path.write_text("\n".join(" ".join(line.split()[column] for column in keep) for line in lines) + "\n")
    with pytest.raises(FitError):
        analyse_fit(tmp_path)


def write_transfer(path, delays, period=10e-9, tdc_current=-0.4e-3, recovery=2.5e-9):
    time = np.arange(0, len(delays) * period + 1e-9, 2e-12)
    starts = [1.5e-9 + cycle * period for cycle in range(len(delays))]
    start = sum(ramp(time, edge, 80e-12) - ramp(time, edge + 0.5 * period, 80e-12) for edge in starts)
    last = sum(ramp(time, edge + 2e-9, 40e-12) - ramp(time, edge + 0.5 * period + recovery, 40e-12)
               for edge in starts)
    stop = ramp(time, 0.2e-9, 50e-12) - ramp(time, 0.6e-9, 50e-12)
    codes = [code_for(delay) for delay in delays]
    bits = np.zeros((80, time.size))
    for edge, delay, code in zip(starts, delays, codes):
        stop += ramp(time, edge + delay, 50e-12) - ramp(time, edge + delay + 4e-9, 50e-12)
        settled = time > edge + delay + 400e-12
        bits[:code, settled] = VDD
        bits[code:, settled] = 0.0
    columns = {"time": time, "ref_in": VDD - start, "start": start, "stop": stop, '"xtdc.n[80]"': last,
               "i(vref)": np.full_like(time, -0.02e-3), "i(vtdc)": np.full_like(time, tdc_current)}
    columns.update({f"q{bit}": bits[bit] for bit in range(80)})
    write_wrdata(path / "transfer.txt", columns)
    return codes


def test_transfer_reads_each_cycle_and_the_power(tmp_path):
    print("transfer of a synthetic four-cycle run")
    delays = [-0.45e-9, 0.31e-9, 1.2e-9, 0.05e-9]
    codes = write_transfer(tmp_path, delays)
    result = analyse_transfer(tmp_path)
    assert result["codes"] == codes
    assert np.allclose(result["delays_s"], delays, atol=1e-12)
    assert result["tdc_power_w"] == pytest.approx(VDD * 0.4e-3, rel=1e-6)
    assert result["refbuf_power_w"] == pytest.approx(VDD * 0.02e-3, rel=1e-6)
    assert result["recovery_s"] == pytest.approx(2.5e-9, abs=2e-12)
    assert result["settle_s"] == pytest.approx(400e-12, abs=4e-12)


def test_a_line_that_never_recovers_fails(tmp_path):
    write_transfer(tmp_path, [0.3e-9, 0.6e-9], recovery=20e-9)
    with pytest.raises(FitError):
        analyse_transfer(tmp_path)


def write_round(path, number, delay, passed, settle=500e-12, bit=None):
    time = np.arange(0, 12e-9, 2e-12)
    stop = (ramp(time, 0.2e-9, 50e-12) - ramp(time, 0.6e-9, 50e-12) + ramp(time, START + delay, 50e-12)
            - ramp(time, START + delay + 2e-9, 50e-12) + ramp(time, START + delay + 10e-9, 50e-12))
    if bit is None:
        bit = ramp(time, START + delay + settle, 50e-12) if passed else np.zeros_like(time)
    write_wrdata(path / f"resolve_{number}.txt", {"time": time, "start": ramp(time, START, 60e-12), "stop": stop,
                                                  "q40": bit(time) if callable(bit) else bit})


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_resolve_finds_the_bracket_and_the_slowest_round(tmp_path, order):
    rounds = {1: (800e-12, True, 450e-12), 2: (700e-12, False, 0.0), 3: (750e-12, True, 900e-12)}
    for number, key in zip(order, (1, 2, 3)):
        delay, passed, settle = rounds[key]
        write_round(tmp_path, number, delay, passed, settle)
    result = analyse_resolve(tmp_path)
    assert result["bracket_s"] == pytest.approx(50e-12, abs=1e-12)
    assert result["worst_settle_s"] == pytest.approx(900e-12, abs=2e-12)


def test_resolve_without_a_bracket_fails(tmp_path):
    write_round(tmp_path, 1, 800e-12, False)
    write_round(tmp_path, 2, 700e-12, True)
    with pytest.raises(FitError):
        analyse_resolve(tmp_path)
    with pytest.raises(FitError):
        analyse_resolve(tmp_path / "absent")


def fake_inputs(tmp_path, monkeypatch, log="", status=0):
    library = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(".subckt tdc a\n.ends\n")

    # Stand in for ngspice with a script that prints a log and exits
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice.txt").write_text(log)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat {folder / 'ngspice.txt'}\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "header.spice", tmp_path / "cells.spice"


@pytest.mark.parametrize("status, log", [(1, "simulation interrupted\n"), (0, "Error: unknown subckt: tdc\n"),
                                         (0, "doAnalyses: TRAN:  Timestep too small\n")])
def test_a_failing_simulator_fails(tmp_path, monkeypatch, status, log):
    header, cells = fake_inputs(tmp_path, monkeypatch, log, status)
    with pytest.raises(FitError):
        tdc_fit.measure(header, cells, tmp_path / "run")


def test_a_silent_simulator_fails_even_over_an_earlier_run(tmp_path, monkeypatch):
    header, cells = fake_inputs(tmp_path, monkeypatch)
    (tmp_path / "run").mkdir()
    write_fit_folder(tmp_path / "run")
    with pytest.raises(FitError):
        tdc_fit.measure(header, cells, tmp_path / "run")


def test_a_clean_run_returns_its_cpu_time(tmp_path, monkeypatch):
    header, cells = fake_inputs(tmp_path, monkeypatch, "Simulation done\n")
    seconds = tdc_fit.run_deck("tdc_fit.sp", header, cells, tmp_path / "run")
    assert 0 <= seconds < 5
    assert (tmp_path / "run" / "tdc_fit.sp").is_file()


def test_kit_cells_come_from_the_kit_unless_the_netlist_has_them(tmp_path, monkeypatch):
    header, _ = fake_inputs(tmp_path, monkeypatch, "Simulation done\n")
    cells = tmp_path / "own.spice"
    cells.write_text(".subckt tdc a\n.ends\n.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    tdc_fit.run_deck("tdc_fit.sp", header, cells, tmp_path / "run")
    written = (tmp_path / "run" / "stdcells.spice").read_text()
    assert "sky130_fd_sc_hd__buf_2" in written and "inv_1" not in written
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(FitError):
        tdc_fit.run_deck("tdc_fit.sp", header, tmp_path / "cells.spice", tmp_path / "run")


def test_resolve_fails_on_a_flop_that_has_not_settled_at_the_next_stop(tmp_path):
    print("resolve with a synthetic flop stuck between the rails")
    write_round(tmp_path, 1, 800e-12, True)
    write_round(tmp_path, 2, 700e-12, False, bit=lambda time: np.full_like(time, 0.5 * VDD))
    with pytest.raises(FitError, match="did not settle"):
        analyse_resolve(tmp_path)


def test_resolve_fails_on_a_flop_that_drops_its_one_before_the_next_stop(tmp_path):
    write_round(tmp_path, 1, 700e-12, False)
    write_round(tmp_path, 2, 800e-12, True, bit=lambda time: ramp(time, START + 1.3e-9, 50e-12)
                - ramp(time, START + 4e-9, 50e-12) + ramp(time, START + 6e-9, 50e-12))
    with pytest.raises(FitError, match="does not hold"):
        analyse_resolve(tmp_path)


@pytest.mark.parametrize("rising", [True, False])
def test_held_settle_times_the_arrival_at_either_rail(rising):
    time = np.arange(0, 12e-9, 2e-12)
    bit = ramp(time, 2.0e-9, 100e-12, rising=rising)
    assert held_settle(time, bit, 1.0e-9, 3.0e-9, 11e-9, VDD) == pytest.approx(1.03e-9, abs=3e-12)


def test_held_settle_allows_a_runt_while_the_flop_decides():
    time = np.arange(0, 12e-9, 2e-12)
    runt = 0.6 * (ramp(time, 1.8e-9, 50e-12) - ramp(time, 2.0e-9, 50e-12))
    assert held_settle(time, runt, 1.0e-9, 3.0e-9, 11e-9, VDD) == pytest.approx(1.008e-9, abs=3e-12)


@pytest.mark.parametrize("depth", [0.4, 1.2])
def test_held_settle_fails_on_a_sag_or_a_flip_after_the_stop_pulse(depth):
    time = np.arange(0, 12e-9, 2e-12)
    sag = ramp(time, 2.0e-9, 100e-12) - depth * (ramp(time, 5e-9, 50e-12) - ramp(time, 6e-9, 50e-12))
    with pytest.raises(FitError, match="does not hold"):
        held_settle(time, sag, 1.0e-9, 3.0e-9, 11e-9, VDD)


def test_held_settle_fails_on_stop_edges_outside_the_waveform_or_out_of_order():
    time = np.arange(0, 5e-9, 2e-12)
    with pytest.raises(FitError):
        held_settle(time, np.zeros_like(time), 1.0e-9, 3.0e-9, 11e-9, VDD)
    with pytest.raises(FitError):
        held_settle(time, np.zeros_like(time), 3.0e-9, 2.0e-9, 4.0e-9, VDD)


STOP_NETLIST = """** sch_path: tdc.sch
.subckt tdc start stop q[1] q[0] vdd vss
*.ipin start
XMLP[1] n[2] n[1] vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.0 nf=2
XMDLP[1] d[1] stop vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
XMDLN[1] d[1] stop vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMDLP[2] d[2] d[1] vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1
XMGP1 clock_b stop vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=2
XMGN1 clock_b stop nand vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.0
+ nf=2
XMCP clk clock_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28.0 nf=4
XCWC clk vss sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0 MF=1 m=1
XCW[1] n[1] vss sky130_fd_pr__cap_mim_m3_1 W=0.92 L=0.92 MF=1 m=1
XMTE[0] tail[0] clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1
.ends
.end
"""


def test_stop_stage_keeps_the_stop_path_and_nothing_else():
    print("stop stage of a synthetic TDC netlist")
    text = stop_stage(STOP_NETLIST)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names == ["XMDLP[1]", "XMDLN[1]", "XMDLP[2]", "XMGP1", "XMGN1", "XMCP", "XCWC"]
    assert ".subckt tdc_stop stop vdd vss" in text and "nf=2" in text.split("XMGN1")[1].splitlines()[0]


def test_stop_stage_fails_without_a_tdc_or_a_stop_device():
    with pytest.raises(FitError):
        stop_stage(STOP_NETLIST.replace(".subckt tdc ", ".subckt dco "))
    with pytest.raises(FitError):
        stop_stage("\n".join(line for line in STOP_NETLIST.splitlines() if " stop " not in line[3:]))


def test_stop_stage_fails_on_a_stop_device_that_reaches_another_net():
    with pytest.raises(FitError, match="reaches"):
        stop_stage(STOP_NETLIST.replace("XMDLN[1] d[1] stop vss", "XMDLN[1] q[0] stop vss"))


def write_threshold_folder(folder, switches, offset, delays=(3.2e-9, 1.33e-9, 0.87e-9)):
    """Line whose node k switches at START + switches[k]; stage k is passed midway between its nodes."""
    time = np.arange(0, 5e-9, 1e-12)
    stage_times = 0.5 * (switches[:-1] + switches[1:])
    thresholds = stage_times + offset
    nodes = [ramp(time, START + switch, 60e-12, rising=(node % 2 == 0)) for node, switch in enumerate(switches)]
    columns = {"time": time, "ref_in": VDD - nodes[0], "start": nodes[0], "stop": ramp(time, START + delays[0], 60e-12)}
    for node in range(1, len(switches)):
        columns[f'"xtdc.n[{node}]"'] = nodes[node]
    write_wrdata(folder / "thresholds_line.txt", columns)
    for name, delay in zip(("thresholds_first.txt", *tdc_fit.THRESHOLD_READS), delays):
        write_read(folder / name, time, START + delay, int(np.count_nonzero(thresholds <= delay)))
    return stage_times


def uneven_switches():
    steps = 28e-12 * (1 + 0.05 * np.random.default_rng(3).standard_normal(80))
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_thresholds_of_a_synthetic_uneven_line(tmp_path):
    print("thresholds of a synthetic line with uneven stages")
    stage_times = write_threshold_folder(tmp_path, uneven_switches(), -150e-12)
    result = analyse_thresholds(tmp_path)
    assert result["codes"][0] == 80
    assert np.allclose(np.diff(result["thresholds_s"]), np.diff(stage_times), atol=0.2e-12)
    assert result["offset_s"] == pytest.approx(-150e-12, abs=28e-12)
    assert result["step_s"] == pytest.approx(np.polyfit(np.arange(80), stage_times, 1)[0], rel=1e-3)
    assert 0.05 < result["dnl_lsb"] < 0.3


def test_thresholds_fail_when_the_first_read_is_not_full(tmp_path):
    write_threshold_folder(tmp_path, uneven_switches(), -150e-12, delays=(1.8e-9, 1.33e-9, 0.87e-9))
    with pytest.raises(FitError):
        analyse_thresholds(tmp_path)


def test_thresholds_fail_on_a_missing_read(tmp_path):
    write_threshold_folder(tmp_path, uneven_switches(), -150e-12)
    (tmp_path / tdc_fit.THRESHOLD_READS[1]).unlink()
    with pytest.raises(FitError):
        analyse_thresholds(tmp_path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_threshold_offset_is_the_middle_of_the_shared_bounds(order):
    stage_times = np.arange(80) * 10e-12
    reads = [(305e-12, 31), (512e-12, 52)]
    delays, codes = zip(*[reads[index] for index in order])
    # 305 ps with 31 ones bounds the offset to (-5, 5] ps, 512 ps with 52 ones to (-8, 2] ps
    assert threshold_offset(stage_times, delays, codes) == pytest.approx(-1.5e-12, abs=1e-16)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_threshold_offset_allows_bounds_that_cross_by_less_than_the_slack(order):
    print("reads bounding the constant to (-5, 5] and (7, 17] ps, 2 ps apart")
    stage_times = np.arange(80) * 10e-12
    reads = [(305e-12, 31), (527e-12, 52)]
    delays, codes = zip(*[reads[index] for index in order])
    assert threshold_offset(stage_times, delays, codes, slack=3.7e-12) == pytest.approx(6e-12, abs=1e-16)
    with pytest.raises(FitError, match="by 2.0 ps"):
        threshold_offset(stage_times, delays, codes, slack=1.5e-12)
    with pytest.raises(FitError):
        threshold_offset(stage_times, delays, codes)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_read_two_stages_off_fails_despite_the_slack(order):
    print("a read of 54 where the line gives 52, bounds crossing by 13 ps")
    stage_times = np.arange(80) * 10e-12
    reads = [(305e-12, 31), (512e-12, 54)]
    delays, codes = zip(*[reads[index] for index in order])
    with pytest.raises(FitError, match="disagree"):
        threshold_offset(stage_times, delays, codes, slack=3.7e-12)


@pytest.mark.parametrize("delays, codes", [([305e-12, 512e-12], [31, 40]), ([305e-12], [0]), ([305e-12], [1, 2]),
                                           ([305e-12], [90])])
def test_threshold_offset_fails_on_reads_that_disagree_or_do_not_bound(delays, codes):
    with pytest.raises(FitError):
        threshold_offset(np.arange(80) * 10e-12, delays, codes)


LINE = np.arange(80) * 28e-12 + 20e-12


@pytest.mark.parametrize("delay, code", [(10e-12, 0), (20e-12, 1), (47e-12, 1), (49e-12, 2), (1.0e-9, 36),
                                         (2.3e-9, 80), (5.0e-9, 80), (5.05e-9, 0), (7.5e-9, 0), (9.99e-9, 0),
                                         (-0.5e-9, 0), (10.05e-9, 2), (-9.95e-9, 2)])
def test_transfer_over_the_whole_reference_period(delay, code):
    assert transfer_code(delay, LINE) == code


def test_a_falling_front_reads_zero_though_the_line_holds_ones():
    bits = line_bits(6.0e-9, LINE)
    assert bits[0] == 0 and bits.sum() == 80 - 36
    assert transfer_code(6.0e-9, LINE) == 0


def test_transfer_follows_its_own_falling_thresholds_and_high_time():
    fall = LINE + 100e-12
    assert transfer_code(4.1e-9, LINE, high_time=4e-9, fall_thresholds=fall) == 80
    assert transfer_code(4.13e-9, LINE, high_time=4e-9, fall_thresholds=fall) == 0
    assert line_bits(4.2e-9, LINE, high_time=4e-9, fall_thresholds=fall).sum() == 80 - 3


def test_transfer_reads_an_uneven_line_stage_by_stage():
    line = LINE.copy()
    line[10:] += 14e-12
    assert transfer_code(line[10] - 1e-12, line) == 10
    assert transfer_code(line[9] + 1e-12, line) == 10
    assert transfer_code(line[10] + 1e-12, line) == 11


@pytest.mark.parametrize("thresholds", [LINE[::-1], [], [20e-12, np.nan], np.arange(80) * 70e-12])
def test_transfer_fails_on_garbled_thresholds(thresholds):
    with pytest.raises(ValueError):
        transfer_code(1e-9, thresholds)


def test_transfer_fails_on_unequal_falling_thresholds_or_a_bad_high_time():
    with pytest.raises(ValueError):
        transfer_code(1e-9, LINE, fall_thresholds=LINE[:40])
    with pytest.raises(ValueError):
        transfer_code(1e-9, LINE, high_time=11e-9)


def test_transfer_agrees_with_the_model_line_over_the_whole_period():
    from model.plant import Tdc

    line = 20e-12 + np.cumsum(28e-12 * (1 + 0.05 * np.random.default_rng(5).standard_normal(80)))
    model = Tdc.sampled(line)
    delays = np.linspace(-10e-9, 20e-9, 3001) + 0.37e-12
    assert [transfer_code(delay, line) for delay in delays] == [model.code(delay) for delay in delays]


def test_inputs_inside_the_run_folder_survive_the_clean_up(tmp_path, monkeypatch):
    fake_inputs(tmp_path, monkeypatch, "Simulation done\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* corner of the sign-off run\n")
    (folder / "cells.spice").write_text(".subckt tdc a\n.ends\n.subckt refbuf a\n.ends\n")
    (folder / "fit_line.txt").write_text("stale\n")
    tdc_fit.run_deck("tdc_fit.sp", folder / "header.spice", folder / "cells.spice", folder)
    assert "refbuf" in (folder / "cells.spice").read_text()
    assert (folder / "corner.spice").read_text() == "* corner of the sign-off run\n"
    assert not (folder / "fit_line.txt").exists()


@pytest.mark.parametrize("deck", ["tdc_thresholds.sp", "tdc_bisect.sp", "tdc_fit.sp", "tdc_resolve.sp", "tdc_transfer.sp"])
def test_deck_loads_every_output_with_a_logic_input_and_its_route(deck):
    print(f"{deck}: a kit inv_1 and a route on each of the 80 codes")
    lines = (Path(__file__).resolve().parents[1] / "benches" / deck).read_text().splitlines()
    inputs = [line.split()[1] for line in lines if line.startswith("XL") and line.endswith("sky130_fd_sc_hd__inv_1")]
    routes = [line.split()[1] for line in lines if line.startswith("Xwire") and "cap_mim_m3_1" in line]
    expected = [f"q{bit}" for bit in range(80)]
    assert inputs == expected and routes == expected
