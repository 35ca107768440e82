#!/usr/bin/env python3
"""ensclk model bench"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import dco_fit, divider_fit, ngspice, noise, tdc_fit  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import gains, plant, scenarios  # noqa: E402
from model.logic import LAW_A, LAW_R  # noqa: E402
from model.spectrum import SpectrumError  # noqa: E402

CHANNEL_HZ = 990.1e6
REFERENCE_PERIOD = 10e-9
TEMPERATURE_ENDS = (-40.0, 125.0)
STAGES = 80
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")

# TDC stops over two reference cycles: a clear at rest, then on the first cycle the rising front, a full
# line, the falling front and an empty line, and on the second cycle the rising front again. Each stop
# is held high and low for at least the flops' pulse window and settling time (up to 1.2 ns at ss).
REFERENCE_FALL = 2.5e-9
CLEAR_STOP = 0.2e-9
TDC_STOPS = (1.0e-9, 4.0e-9, 6.5e-9, 9.0e-9, 11.4e-9)
STOP_WIDTH = 1.2e-9
LAST_READ = 2.0e-9
SOURCE_EDGE = 50e-12
READ_MARGIN = 50e-12

# Divider and retimer on the channel: ratio 9 throughout, sel low for the first cycles and high after
DIVIDER_RATIO = 9
DIVIDER_CYCLES = 7
SELECT_AFTER = 3
RESTART_RELEASE = 3e-9
DCO_EDGE = 80e-12


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def conditions():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench needs {', '.join(missing)} from the sign-off command")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "folder": folder,
            "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"],
            "temperature": float(os.environ["SIGNOFF_TEMP"])}


def kit_cells(where, folder):
    path = folder / "kit_cells.spice"
    path.write_text(ngspice.kit_cells(KIT_CELLS, where["netlist"].read_text()))
    return path


# DCO law at both temperature ends

def fit_dco(where):
    points = []
    for temperature in TEMPERATURE_ENDS:
        folder = where["folder"] / f"dco_{temperature:+.0f}C"
        rows = dco_fit.simulate(where["header"], where["netlist"], plant.law_codes(), folder, temperature)
        measured = [(row["coarse"], row["fine"], 1 / row["frequency_hz"], row["duty"]) for row in rows]
        point, residual = plant.fit_law_point(temperature, measured)
        say(f"DCO law at {temperature:+.0f} C: unit {point.k * 1e15:.3f} fs, base {point.base:.1f}, weights "
            f"{', '.join(f'{weight:.1f}' for weight in point.weights)} fine units, curvature "
            f"{point.curvature:.3g} and {point.cubic:.3g}, duty error {point.duty_error * 1e12:.1f} ps, largest miss {residual:.2f} "
            "fine units")
        points.append(point)
    return plant.DcoLaw(*points)


# TDC transfer over the whole reference period

def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {level}" for time, level in points)


def stop_points():
    """Source of the stop pulses, low at rest"""
    points = [(0.0, "0")]
    for start in (CLEAR_STOP, *(REFERENCE_FALL + delay for delay in TDC_STOPS)):
        points += [(start, "0"), (start + SOURCE_EDGE, "{vdd}"), (start + STOP_WIDTH, "{vdd}"),
                   (start + STOP_WIDTH + SOURCE_EDGE, "0")]
    return points


def reference_points(cycles=2):
    """Source of the reference, which refbuf inverts: start rises on each fall"""
    points = [(0.0, "{vdd}")]
    for cycle in range(cycles):
        fall = REFERENCE_FALL + cycle * REFERENCE_PERIOD
        rise = fall + REFERENCE_PERIOD / 2
        points += [(fall, "{vdd}"), (fall + SOURCE_EDGE, "0"), (rise, "0"), (rise + SOURCE_EDGE, "{vdd}")]
    return points


def tdc_deck(header, netlist, cells, wave, temperature=None):
    reference = reference_points()
    stop = REFERENCE_FALL + TDC_STOPS[-1] + LAST_READ
    outputs = " ".join(f"q{bit}" for bit in reversed(range(STAGES)))
    nodes = " ".join(f'"xtdc.n[{stage}]"' for stage in range(1, STAGES + 1))
    bits = " ".join(f"q{bit}" for bit in range(STAGES))
    lines = [
        "TDC transfer over one reference period",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        ".options trtol=1 klu",
        *([] if temperature is None else [f".temp {temperature:g}"]),
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vref vdd_ref 0 {vdd}",
        "vtdc vdd_tdc 0 {vdd}",
        "",
        "* reference through a kit buffer and refbuf, with the logic's 50 fF clock tree on start",
        f"vsrc src 0 pwl({pwl(reference)})",
        "xsrc src 0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_2",
        "xrefbuf ref_in start vdd_ref 0 refbuf",
        "xtree start 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1",
        "",
        "* stop through a kit buffer",
        f"vstp stp 0 pwl({pwl(stop_points())})",
        "xstp stp 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2",
        "",
        "* TDC, each output loaded by a logic input and 10 fF of route (wire load estimate)",
        f"xtdc start stop {outputs} vdd_tdc 0 tdc",
    ]
    lines += [f"xload{bit} q{bit} 0 0 vdd vdd qb{bit} sky130_fd_sc_hd__inv_1" for bit in range(STAGES)]
    lines += [f"xwire{bit} q{bit} 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1" for bit in range(STAGES)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50p {stop * 1e9:.4f}n",
        f"wrdata {wave} ref_in start stop {nodes} {bits}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def line_front(levels, vdd):
    """Front in the line from the flop levels q[0]..q[K-1]: ('rising', code), ('full', K), ('falling', 0)
    or ('empty', 0). The decode reads a rising front as its number of ones."""
    levels = np.asarray(levels, float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise BenchError("the flop levels are not a finite line")
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BenchError("a flop output sits between the rails")
    ones = levels > 0.5 * vdd
    if ones.all():
        return "full", int(levels.size)
    if not ones.any():
        return "empty", 0
    if ones[0]:
        return "rising", int(ones.sum())
    return "falling", 0


def column(wave, name):
    for key in (name, f'"{name}"'):
        if key in wave:
            return wave[key]
    raise BenchError(f"waveform {name} is missing")


def analyse_tdc(wave, vdd):
    """Step, offset and high time of the line, and each read: (delay after the last reference edge, front, code)"""
    time_axis = column(wave, "time")
    start = column(wave, "start")
    rises = crossings(time_axis, start, 0.5 * vdd, True)
    falls = crossings(time_axis, start, 0.5 * vdd, False)
    stops = crossings(time_axis, column(wave, "stop"), 0.5 * vdd, True)
    if rises.size != 2 or falls.size < 1 or falls[0] < rises[0]:
        raise BenchError(f"start should rise twice and fall between, it rose {rises.size} and fell {falls.size} times")
    if stops.size != len(TDC_STOPS) + 1:
        raise BenchError(f"expected {len(TDC_STOPS) + 1} stop edges, found {stops.size}")

    # Fit the step on the stages passed before the first read on the front
    nodes = [start] + [column(wave, f"xtdc.n[{stage}]") for stage in range(1, STAGES + 1)]
    stage_times = tdc_fit.line_crossings(time_axis, nodes, rises[0]) - rises[0]
    undisturbed = int(np.count_nonzero(stage_times < stops[1] - rises[0]))
    if undisturbed < 20:
        raise BenchError(f"only {undisturbed} stages passed before the first read")
    step = tdc_fit.fit_step(stage_times[:undisturbed])

    # Read the flops just before each next stop edge
    reads = []
    for index, edge in enumerate(stops):
        read_time = stops[index + 1] - READ_MARGIN if index + 1 < stops.size else time_axis[-1]
        levels = [np.interp(read_time, time_axis, column(wave, f"q{bit}")) for bit in range(STAGES)]
        front, code = line_front(levels, vdd)
        earlier = rises[rises <= edge]
        reads.append((float(edge - (earlier[-1] if earlier.size else rises[0])), front, code))
    rising = [(delay, code) for delay, front, code in reads if front == "rising"]
    if len(rising) < 2:
        raise BenchError("fewer than two reads found a rising front")
    offset = tdc_fit.fit_offset([delay for delay, _ in rising], [code for _, code in rising], step)
    return {"step": float(step), "offset": float(offset), "high_time": float(falls[0] - rises[0]), "reads": reads,
            "stages_fitted": undisturbed}


def check_transfer(line, reads):
    """Compare every transistor read with the model's line; a rising code may differ by one"""
    for delay, front, code in reads:
        expected = line.code(delay)
        allowed = 1 if front == "rising" else 0
        say(f"TDC stop {delay * 1e9:6.3f} ns: {front} front, code {code}, model {expected}")
        if abs(code - expected) > allowed:
            raise BenchError(f"the TDC reads {code} ({front} front) {delay * 1e9:.3f} ns after ref, "
                             f"the model's line {expected}")


def fit_tdc(where, temperature=None):
    folder = where["folder"] / ("tdc" if temperature is None else f"tdc_{temperature:+.0f}C")
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "transfer.txt"
    wave.unlink(missing_ok=True)
    deck = folder / "tdc_period.sp"
    deck.write_text(tdc_deck(where["header"], where["netlist"], kit_cells(where, folder), wave.name, temperature))
    _, seconds = ngspice.run(deck)
    figures = analyse_tdc(read_wrdata(wave), where["vdd"])
    line = plant.Tdc.from_fit({"step_s": figures["step"], "offset_s": figures["offset"]}, REFERENCE_PERIOD,
                              figures["high_time"])
    label = "" if temperature is None else f" at {temperature:+.0f} C"
    say(f"TDC{label} step {figures['step'] * 1e12:.2f} ps over {figures['stages_fitted']} stages, code 1 from "
        f"{figures['offset'] * 1e12:.1f} ps, start high {figures['high_time'] * 1e9:.3f} ns, {seconds:.0f} s")
    check_transfer(line, figures["reads"])
    return line, seconds


def fit_tdc_ends(where, line):
    """TDC over temperature from lines at both ends, taking line at the end that is the corner's own"""
    cold, hot = (line if temperature == where["temperature"] else fit_tdc(where, temperature)[0]
                 for temperature in TEMPERATURE_ENDS)
    say(f"TDC step {cold.step * 1e12:.2f} ps at {TEMPERATURE_ENDS[0]:+.0f} C and {hot.step * 1e12:.2f} ps at "
        f"{TEMPERATURE_ENDS[1]:+.0f} C")
    return plant.TdcLaw(TEMPERATURE_ENDS[0], cold, TEMPERATURE_ENDS[1], hot)


# Divider and retimer on the channel

def divider_deck(header, netlist, cells, wave, frequency):
    period = 1 / frequency
    first = RESTART_RELEASE + 5 * period
    select = first + (SELECT_AFTER + 0.5) * DIVIDER_RATIO * period
    stop = first + (DIVIDER_CYCLES + 0.5) * DIVIDER_RATIO * period
    levels = {3: 1, 2: 0, 1: 0, 0: 1}
    lines = [
        "Divider and retimer on the channel",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        ".options klu",
        "",
        "* supplies",
        "vbench vbench 0 {vdd}",
        "vdiv vdiv 0 {vdd}",
        "vret vret 0 {vdd}",
        "",
        "* DCO net from a kit buffer with edges like the ring output",
        f"vdco dco_src 0 pulse(0 {{vdd}} 1n {DCO_EDGE * 1e12:.0f}p {DCO_EDGE * 1e12:.0f}p "
        f"{(period / 2 - DCO_EDGE) * 1e12:.1f}p {period * 1e12:.1f}p)",
        "xdco dco_src 0 0 vbench vbench dco sky130_fd_sc_hd__buf_2",
        "",
        "* restart released once, the ratio held at 9, sel raised in the middle of a divider cycle",
        f"vrestart restart_src 0 pwl(0 {{vdd}} {RESTART_RELEASE * 1e9:.4f}n {{vdd}} "
        f"{(RESTART_RELEASE + 0.1e-9) * 1e9:.4f}n 0)",
        "xrestart restart_src 0 0 vbench vbench restart sky130_fd_sc_hd__buf_2",
    ]
    for bit, level in levels.items():
        lines += [f"vmod{bit} mod{bit}_src 0 {'{vdd}' if level else '0'}",
                  f"xmod{bit} mod{bit}_src 0 0 vbench vbench mod{bit} sky130_fd_sc_hd__buf_2"]
    lines += [
        f"vsel sel_src 0 pwl(0 0 {select * 1e9:.4f}n 0 {(select + 0.1e-9) * 1e9:.4f}n {{vdd}})",
        "xsel sel_src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2",
        "",
        "xdivider dco mod3 mod2 mod1 mod0 restart divclk vdiv 0 divider",
        "xretimer dco divclk sel ckr vret 0 retimer",
        "* divclk route, and ckr into the TDC's stop stage and its route (about 30 fF with the wire estimate)",
        "xwire_divclk divclk 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
        "xstop ckr 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1",
        "* divclk to the logic's edge counter through its kit buffer, with the logic's route and clock pins",
        "xbuf_divclk divclk 0 0 vbench vbench divclk_logic sky130_fd_sc_hd__buf_2",
        "xwire_divclk_logic divclk_logic 0 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 50 * 1e12:.2f}p {stop * 1e9:.4f}n",
        f"wrdata {wave} dco divclk sel ckr",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def analyse_divider(wave, vdd):
    """Divider delay and the ckr delays of both retimer paths

    Each ckr edge is timed from the rising DCO edge after the one that launched its divclk edge, or
    from the falling edge after that one when sel was high. The two paths must agree within a quarter
    of a period, so that a ckr taken from the wrong edge shows as half a period between them. The
    delays may exceed half a DCO period (ss), so the last DCO edge before ckr does not tell the path.
    """
    time_axis = wave["time"]
    half = 0.5 * vdd
    dco_rises = crossings(time_axis, wave["dco"], half, True)
    dco_falls = crossings(time_axis, wave["dco"], half, False)
    divclk = crossings(time_axis, wave["divclk"], half, True)
    ckr = crossings(time_axis, wave["ckr"], half, True)
    if divclk.size < DIVIDER_CYCLES:
        raise BenchError(f"only {divclk.size} divclk edges")
    counts = divider_fit.cycle_counts(dco_rises, divclk[1:])
    if np.any(counts != DIVIDER_RATIO):
        raise BenchError(f"the divider counted {counts.tolist()} against {DIVIDER_RATIO}")
    launches = divider_fit.launch_index(dco_rises, divclk)
    period = float(np.median(np.diff(dco_rises)))
    paths = {False: [], True: []}
    for index in range(divclk.size - 1):
        inside = ckr[(ckr > divclk[index]) & (ckr <= divclk[index + 1])]
        if inside.size != 1 or launches[index] + 1 >= dco_rises.size:
            raise BenchError(f"divider edge {index} has {inside.size} ckr edges")
        rise = dco_rises[launches[index] + 1]
        select = bool(np.interp(divclk[index], time_axis, wave["sel"]) > half)
        edge = dco_falls[dco_falls > rise][0] if select else rise
        paths[select].append(float(inside[0] - edge))
    if not paths[False] or not paths[True]:
        raise BenchError("the run did not time both retimer paths")
    if min(paths[False] + paths[True]) <= 0:
        raise BenchError("a ckr edge comes before the DCO edge of its path, so it took the wrong edge")
    retimer = plant.fit_retimer(paths[False], paths[True])
    if abs(retimer.fall_delay - retimer.rise_delay) > period / 4:
        raise BenchError(f"ckr follows the rising path by {retimer.rise_delay * 1e12:.0f} ps and the falling path "
                         f"by {retimer.fall_delay * 1e12:.0f} ps, so one path takes the wrong DCO edge")
    delays = divclk - dco_rises[launches]
    return float(np.median(delays)), retimer


def fit_divider(where, frequency=CHANNEL_HZ):
    folder = where["folder"] / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / "divider.txt"
    wave.unlink(missing_ok=True)
    deck = folder / "divider_retimer.sp"
    deck.write_text(divider_deck(where["header"], where["netlist"], kit_cells(where, folder), wave.name, frequency))
    _, seconds = ngspice.run(deck)
    delay, retimer = analyse_divider(read_wrdata(wave), where["vdd"])
    say(f"divider {delay * 1e12:.1f} ps after its DCO edge, ckr {retimer.rise_delay * 1e12:.1f} ps after a rising "
        f"and {retimer.fall_delay * 1e12:.1f} ps after a falling DCO edge, {seconds:.0f} s")
    return plant.Divider(delay), retimer, seconds


# Model scenarios on the fitted plant

def plant_blocks(law, line, retimer, temperature):
    """Blocks of the model at the corner temperature on the 990.1 MHz channel"""
    point = law.point(temperature)
    duty_error = point.duty_error + retimer.fall_delay - retimer.rise_delay
    return scenarios.Blocks(frequency=CHANNEL_HZ, dco_gain=law.fine_gain(CHANNEL_HZ, temperature), tdc_step=line.step,
                            duty_error=duty_error, stages=line.stages, tdc_offset=line.offset,
                            reference_period=REFERENCE_PERIOD)


def jitter(where, law, blocks):
    coarse, fine = law.code_for(CHANNEL_HZ, where["temperature"])
    stages = noise.stages_at_lock(blocks)
    say(f"noise: DCO codes {coarse} and {fine:.1f} on the channel, and the start front crosses {stages:.1f} "
        "line stages at lock on average")
    design = noise.design_from_gains(gains.design(blocks.figures()), int(coarse), int(round(fine)), stages)
    return noise.jitter(where["header"], where["netlist"], where["folder"] / "noise", design)


def response_rows(loop):
    """Print bandwidth_mhz and peaking_db on the gains that the controller holds"""
    width, peak, rows = scenarios.response_sweep(loop)
    for channel, bandwidth, peaking in rows:
        say(f"gains held on {channel / 1e6:.1f} MHz: {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
    print(f"bandwidth_mhz = {width / 1e6:.3f}")
    print(f"peaking_db = {peak:.3f}")


def spur_rows(loop, blocks):
    """Print spur_dbc with the taps and gains that the controller sets on each channel"""
    rows = scenarios.spur_sweep(blocks, held=lambda channel: scenarios.held_taps(loop, channel))
    channel, position, tone, level = scenarios.worst_row(rows)
    say(f"worst spur over {len(rows)} runs of {scenarios.SPUR_CYCLES} cycles: {level:.1f} dBc at {tone / 1e3:.0f} kHz "
        f"on {channel / 1e6:.4f} MHz, DCO {position} LSB off its code")
    print(f"spur_dbc = {level:.2f}")


def lms_rows(blocks):
    """Print lms_converge_us, the time for both taps to come to the plant's own from their reset seeds"""
    cycles, run, true_g, true_d = scenarios.lms_convergence(blocks)
    say(f"LMS after {run.g.size} cycles: g {run.g[-1] / 256:.2f} against {true_g:.2f} and d {run.d[-1] / 64:.2f} "
        f"against {true_d:.2f} TDC steps")
    if cycles is None:
        say(f"the LMS taps did not come within {scenarios.G_TOLERANCE:.0%} and {scenarios.D_TOLERANCE} steps of the "
            "plant's own, so lms_converge_us is printed as the run length")
        cycles = run.g.size
    print(f"lms_converge_us = {cycles * REFERENCE_PERIOD * 1e6:.2f}")


def relock_and_ramp(where, law, line, divider, retimer, loop):
    """Print relock_us, ramp_slips and ramp_phase_error_ps; a cold start that ends without lock leaves
    its rows unprinted, since the loop then has no relock time or ramp to measure"""
    if loop is not None:
        rows = [(f"relock {before / 1e6:.2f} to {after / 1e6:.2f} MHz", seconds)
                for before, after, seconds in scenarios.relock_sweep(loop)]
        rows += [(f"relock {before / 1e6:.0f} to {after / 1e6:.0f} MHz after a ramp to {end:+.0f} C", seconds)
                 for end, before, after, seconds in scenarios.swing_sweep(loop)]
        for name, seconds in rows:
            say(f"{name}: {'did not settle within the run' if seconds is None else f'{seconds * 1e6:.2f} us'}")
        run_us = scenarios.RELOCK_CYCLES * REFERENCE_PERIOD * 1e6
        if any(seconds is None for _, seconds in rows):
            say(f"relock_us is printed as the run length, {run_us:.0f} us, which the worst change exceeds")
            print(f"relock_us = {run_us:.2f}")
        else:
            print(f"relock_us = {max(seconds for _, seconds in rows) * 1e6:.2f}")

    lines = fit_tdc_ends(where, line)
    try:
        rows = scenarios.ramp_sweep(law, lines, divider, retimer)
    except scenarios.ColdStartError as error:
        say(f"ramp: {error}, so ramp_slips and ramp_phase_error_ps are not printed")
        return
    for channel, heating, count, error, switches in rows:
        say(f"ramp {'heating' if heating else 'cooling'} on {channel / 1e6:.3f} MHz: {count} slips, "
            f"largest phase error {error * 1e12:.0f} ps, {switches} band switches")
    slips, worst = sum(row[2] for row in rows), scenarios.worst_row([row[:4] for row in rows])[-1]
    print(f"ramp_slips = {slips}")
    print(f"ramp_phase_error_ps = {worst * 1e12:.1f}")


def main():
    began = time.process_time()
    try:
        where = conditions()
        say(f"corner {where['corner']}, {where['vdd']} V, {where['temperature']:g} C")

        # Fit the plant
        law = fit_dco(where)
        line, _ = fit_tdc(where)
        divider, retimer, _ = fit_divider(where)
        blocks = plant_blocks(law, line, retimer, where["temperature"])
        say(f"K_DCO {blocks.dco_gain / 1e6:.3f} MHz/LSB at 990.1 MHz, duty error {blocks.duty_error * 1e12:.1f} ps "
            f"with the retimer paths, divider delay {divider.delay * 1e12:.0f} ps")

        # Cold start on the fitted plant
        try:
            loop = scenarios.cold_started(law, line, where["temperature"], divider, retimer)
        except scenarios.ColdStartError as error:
            say(f"cold start: {error}, so bandwidth_mhz, peaking_db, spur_dbc and relock_us are not printed")
            loop = None
        else:
            controller = loop.controller
            say(f"cold start: g {controller.g / 256:.2f} and d {controller.d / 64:.2f} TDC steps, law r "
                f"{controller.law[LAW_R]}, A {controller.law[LAW_A]}")
            response_rows(loop)
            spur_rows(loop, blocks)

        lms_rows(blocks)

        # Random jitter at the typical corner
        if where["corner"] == "tt":
            figures = jitter(where, law, blocks)
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")

        relock_and_ramp(where, law, line, divider, retimer, loop)
    except (BenchError, dco_fit.FitError, tdc_fit.FitError, divider_fit.MeasureError, WaveformError,
            ngspice.SimulationError, noise.NoiseError, plant.PlantError, SpectrumError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {time.process_time() - began + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    from benches import cpu
    cpu.print_at_exit()
    sys.exit(main())
