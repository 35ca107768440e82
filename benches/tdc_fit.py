"""TDC lean fit"""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

STAGES = 80
REFERENCE_PERIOD = 10e-9
BENCHES = Path(__file__).resolve().parent
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")
FIT_READS = ("fit_first.txt", "fit_second.txt")
THRESHOLD_READS = ("thresholds_second.txt", "thresholds_third.txt")
SWEEP_CODES = (65, 66)

# The stop edge is bisected onto each threshold of the swept codes until two reads at most
# BISECT_LIMIT steps apart bracket it. The deck aims at BISECT_AIM of it, because the delays taken at
# the TDC ports differ from the source edges that the deck places by a small share of a step. A
# bracket starts BISECT_HALF steps either side of the threshold that the line run predicts, so three
# halvings reach the aim, or BISECT_NEAR either side where a threshold of the same parity has been
# placed, since the flops of one parity share their offset from the stage crossing.
BISECT_LIMIT = 0.1
BISECT_AIM = 0.95
BISECT_HALF = 0.37
BISECT_NEAR = 0.15
BISECT_MOST = 24
MINIMUM_FIT_STAGES = 20
STOP_PATH_GATES = ("stop", "d[1]", "d[2]", "d[3]", "clock_b", "clock_c")
STOP_PATH_SIGNALS = (*STOP_PATH_GATES, "nand", "clk", "clkb")
STOP_PATH_NETS = (*STOP_PATH_SIGNALS, "vdd", "vss")


class FitError(RuntimeError):
    pass


def _column(columns, name):
    for key in (name, f'"{name}"'):
        if key in columns:
            return columns[key]
    raise FitError(f"waveform {name} is missing")


def line_crossings(time, nodes, after):
    """Time at which each stage's input and output cross, first after `after`.

    nodes holds v(start), v(n[1]) ... v(n[K]). A rising start edge makes the
    even nodes rise and the odd ones fall, so stage i is passed when its input
    and output swap sides, which is also where its sense amplifier decides.
    """
    if len(nodes) < 2:
        raise FitError("a line needs at least two nodes")
    result = []
    for stage in range(len(nodes) - 1):
        difference = np.asarray(nodes[stage], float) - np.asarray(nodes[stage + 1], float)
        edges = crossings(time, difference, 0.0, rising=(stage % 2 == 0))
        edges = edges[edges > after]
        if edges.size == 0:
            raise FitError(f"the start edge never passed stage {stage}")
        result.append(edges[0])
    result = np.array(result)
    if np.any(np.diff(result) <= 0):
        raise FitError("the start edge does not pass the stages in order")
    return result


def fit_step(stage_times):
    """Mean stage delay, as the least-squares slope of stage time against stage index."""
    stage_times = np.asarray(stage_times, float)
    if stage_times.size < 2 or not np.all(np.isfinite(stage_times)):
        raise FitError("a step fit needs at least two finite stage times")
    slope = np.polyfit(np.arange(stage_times.size), stage_times, 1)[0]
    if slope <= 0:
        raise FitError("stage times do not increase along the line")
    return slope


def read_code(time, bits, read_time, vdd):
    """Number of ones in q at read_time, and the number of bubbles in it.

    Every bit must sit within 20% of a rail, otherwise the flops have not
    resolved and the read fails.
    """
    time = np.asarray(time, float)
    if not time[0] <= read_time <= time[-1]:
        raise FitError(f"read time {read_time:.3e} s is outside the waveform")
    levels = np.array([np.interp(read_time, time, np.asarray(bit, float)) for bit in bits])
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise FitError("q holds no finite values")
    unsettled = np.flatnonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd))
    if unsettled.size:
        raise FitError(f"q[{unsettled[0]}] sits at {levels[unsettled[0]]:.2f} V, between the rails")
    ones = levels > 0.5 * vdd
    bubbles = int(np.count_nonzero(~ones[:-1] & ones[1:]))
    return int(np.count_nonzero(ones)), bubbles


def fit_offset(delays, codes, step, stages=STAGES):
    """Start-to-stop delay at which the code steps from 0 to 1.

    The line model is code = floor((delay - offset) / step) + 1, so each
    unsaturated code places the offset within one step. The mean of the
    centres of those intervals is returned.
    """
    delays, codes = np.asarray(delays, float), np.asarray(codes, float)
    if delays.shape != codes.shape or delays.size == 0:
        raise FitError("an offset fit needs equal, non-empty lists of delays and codes")
    if step <= 0:
        raise FitError("the step must be positive")
    inside = (codes > 0) & (codes < stages)
    if not np.any(inside):
        raise FitError("every code is saturated, so the offset is not defined")
    return float(np.mean(delays[inside] - (codes[inside] - 0.5) * step))


def settle_time(time, bits, stop_time, read_time, vdd):
    """Latest crossing of mid-supply by any q between a stop edge and the read."""
    latest = 0.0
    for bit in bits:
        for rising in (True, False):
            edges = crossings(time, bit, 0.5 * vdd, rising)
            edges = edges[(edges > stop_time) & (edges < read_time)]
            if edges.size:
                latest = max(latest, edges.max() - stop_time)
    return latest


def edge_time(time, volts, vdd, rising, after=0.0):
    """20-80% transition time of the first edge after `after`."""
    low = crossings(time, volts, 0.2 * vdd, rising)
    high = crossings(time, volts, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    first = first[first > after]
    if first.size == 0:
        raise FitError("no edge found")
    second = second[second > first[0]]
    if second.size == 0:
        raise FitError("an edge does not complete")
    return second[0] - first[0]


def run_deck(deck, header_path, netlist_paths, folder, includes=None):
    """Run one bench deck in folder with the corner header and the cell netlists; return its CPU seconds.

    includes maps the names of further files that the deck includes to their text.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(netlist_paths, (str, Path)):
        netlist_paths = [netlist_paths]

    # Read the inputs first, since they may lie in the run folder
    try:
        netlists = "\n".join(Path(path).read_text() for path in netlist_paths)
        header = Path(header_path).read_text()
        kit = ngspice.kit_cells(STANDARD_CELLS, netlists)
    except OSError as error:
        raise FitError(f"cannot read an input: {error}") from None
    except ngspice.SimulationError as error:
        raise FitError(str(error)) from None

    # Clear old results so that a failed run cannot pass on stale data
    inputs = {Path(path).resolve() for path in [header_path, *netlist_paths]}
    for old in [*folder.glob("*.txt"), *folder.glob("*.spice"), folder / deck]:
        if old.resolve() not in inputs:
            old.unlink(missing_ok=True)

    # Write the inputs under the names that the decks include
    (folder / "corner.spice").write_text(header)
    (folder / "stdcells.spice").write_text(kit)
    (folder / "cells.spice").write_text(netlists)
    shutil.copyfile(BENCHES / deck, folder / deck)
    for name, text in (includes or {}).items():
        (folder / name).write_text(text)

    print(f"running {deck} in {folder}", flush=True)
    try:
        _, seconds = ngspice.run(folder / deck)
    except ngspice.SimulationError as error:
        raise FitError(str(error)) from None
    return seconds


def stop_stage(netlist_text):
    """The TDC's own stop stage as a subcircuit tdc_stop (stop, vdd, vss), taken from its netlist.

    It holds every device of subcircuit tdc on the path from stop to the flop clock: the pulse
    generator, its NAND, the clock drivers of both flop types and their spine wires. The flops' clock
    inputs hang on clk and clkb behind the clock drivers and are left out, since they do not load stop.
    """
    match = re.search(r"(?mis)^\.subckt\s+tdc\s(.*?)^\.ends", netlist_text)
    if not match:
        raise FitError("the netlist holds no subcircuit tdc")
    lines = re.sub(r"\n\+", " ", match[1]).splitlines()
    ports = lines[0].split()
    if not {"stop", "vdd", "vss"} <= set(ports):
        raise FitError("subcircuit tdc has no ports stop, vdd and vss")

    # Keep the transistors gated by the stop path and the capacitors on its nets
    kept, gated_by_stop = [], 0
    for line in lines[1:]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if "sky130_fd_pr__" in word), "")
        if "fet" in model and len(words) > 5 and words[2] in STOP_PATH_GATES:
            nets = words[1:5]
            gated_by_stop += words[2] == "stop"
        elif "cap_mim" in model and len(words) > 3 and words[1] in STOP_PATH_SIGNALS:
            nets = words[1:3]
        else:
            continue
        strays = [net for net in nets if net not in STOP_PATH_NETS]
        if strays:
            raise FitError(f"{words[0]} on the stop path also reaches {strays[0]}")
        kept.append(line)
    if not gated_by_stop:
        raise FitError("no device of subcircuit tdc is gated by stop")
    return "* stop stage of tdc, generated by benches/tdc_fit.py from its netlist\n" \
           ".subckt tdc_stop stop vdd vss\n" + "\n".join(kept) + "\n.ends\n"


def read_waveforms(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise FitError(str(error)) from None


def measure(header_path, netlist_path, folder):
    """Step, offset and span of the TDC, and the reference buffer's edges, at one corner.

    Delays are taken between the rising edges of start and stop at the TDC
    ports. The transfer is code = floor((delay - offset_s) / step_s) + 1,
    held within 0 to 80, so a straight line through the middle of the steps
    is code = (delay - offset_s) / step_s + 1/2. span_s is 80 steps.
    """
    seconds = run_deck("tdc_fit.sp", header_path, netlist_path, folder)
    return dict(analyse_fit(folder), cpu_s=seconds)


def line_run(path):
    """Waveforms of a line run, its supply, its one start edge and each stage's crossing after it"""
    line = read_waveforms(path)
    time = line["time"]
    vdd = float(np.max(_column(line, "start")))
    if vdd < 1.0:
        raise FitError("start never rises, so the supply or the reference buffer is broken")
    start_edge = crossings(time, _column(line, "start"), 0.5 * vdd, True)
    if start_edge.size != 1:
        raise FitError(f"expected one start edge, found {start_edge.size}")
    nodes = [_column(line, "start")] + [_column(line, f"xtdc.n[{stage}]") for stage in range(1, STAGES + 1)]
    return line, time, vdd, start_edge, line_crossings(time, nodes, start_edge[0]) - start_edge[0]


def analyse_fit(folder):
    """Figures of measure() from the waveforms of a finished tdc_fit.sp run."""
    folder = Path(folder)

    # Find the stage crossings and the step
    line, time, vdd, start_edge, stage_times = line_run(folder / "fit_line.txt")

    # Fit only the stages passed before the flops fire, which load the line differently afterwards
    sample = crossings(time, _column(line, "stop"), 0.5 * vdd, True)[-1] - start_edge[0]
    undisturbed = int(np.count_nonzero(stage_times < sample))
    if undisturbed < MINIMUM_FIT_STAGES:
        raise FitError(f"only {undisturbed} stages were passed before the first sample")
    step = fit_step(stage_times[:undisturbed])

    # Read the code at each stop delay
    delays, codes, bubbles, settles = [], [], [], []
    for name in FIT_READS:
        read = read_waveforms(folder / name)
        start = crossings(read["time"], _column(read, "start"), 0.5 * vdd, True)
        stop = crossings(read["time"], _column(read, "stop"), 0.5 * vdd, True)
        if start.size != 1 or stop.size != 2:
            raise FitError(f"{name} needs one start edge, and two stop edges that clear and then sample")
        bits = [_column(read, f"q{bit}") for bit in range(STAGES)]
        code, bubble = read_code(read["time"], bits, read["time"][-1], vdd)
        delays.append(stop[1] - start[0])
        codes.append(code)
        bubbles.append(bubble)
        settles.append(settle_time(read["time"], bits, stop[1], read["time"][-1], vdd))
    offset = fit_offset(delays, codes, step)

    # Time the reference buffer, which inverts
    reference = _column(line, "ref_in")
    reference_fall = crossings(time, reference, 0.5 * vdd, False)
    if reference_fall.size != 1:
        raise FitError("expected one falling edge on ref_in")
    return {
        "step_s": step,
        "offset_s": offset,
        "span_s": STAGES * step,
        "first_stage_s": stage_times[0],
        "fitted_stages": undisturbed,
        "delays_s": delays,
        "codes": codes,
        "bubbles": int(sum(bubbles)),
        "settle_s": max(settles),
        "refbuf_delay_s": start_edge[0] - reference_fall[0],
        "refbuf_rise_s": edge_time(time, _column(line, "start"), vdd, True),
    }


def cleared_read(wave, name, vdd):
    """Stop delay and code of a read whose first stop edge clears the flops and whose second samples"""
    start = crossings(wave["time"], _column(wave, "start"), 0.5 * vdd, True)
    stop = crossings(wave["time"], _column(wave, "stop"), 0.5 * vdd, True)
    if start.size != 1 or stop.size != 2:
        raise FitError(f"{name} needs one start edge, and two stop edges that clear and then sample")
    bits = [_column(wave, f"q{bit}") for bit in range(STAGES)]
    return stop[1] - start[0], read_code(wave["time"], bits, wave["time"][-1], vdd)[0]


def analyse_thresholds(folder):
    """Threshold delay of every stage from a finished tdc_thresholds.sp run.

    The first transient samples after the start edge has passed the whole line, so every stage
    crossing is timed before the flops fire and the read must be full. The codes of the other
    reads place the thresholds against the crossings, with code = number of thresholds at or
    below the stop delay. Delays are taken between the start and stop edges at the TDC ports.
    """
    folder = Path(folder)
    line, time, vdd, start_edge, stage_times = line_run(folder / "thresholds_line.txt")

    # Read every code, the first of them full
    delays, codes = [], []
    for name in ("thresholds_first.txt", *THRESHOLD_READS):
        delay, code = cleared_read(read_waveforms(folder / name), name, vdd)
        delays.append(delay)
        codes.append(code)
    if codes[0] != STAGES or stage_times[-1] >= delays[0]:
        raise FitError(f"the first read gave {codes[0]} of {STAGES}, so the line was not passed before the sample")

    # Let the reads miss one constant by less than a first bracket, since the two flop types keep their
    # own constants and the bisection places both. At ss, -40 C they once crossed by 0.9 ps.
    offset = threshold_offset(stage_times, delays, codes, BISECT_HALF * fit_step(stage_times))
    thresholds = stage_times + offset
    step = fit_step(thresholds)
    dnl, inl = line_errors(thresholds, step)
    return {
        "thresholds_s": thresholds,
        "stage_times_s": stage_times,
        "step_s": step,
        "offset_s": offset,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "delays_s": delays,
        "codes": codes,
    }


def threshold_offset(stage_times, delays, codes, slack=0.0):
    """Constant from stage crossing to flop threshold that agrees with every read.

    A read of code c at delay D puts the thresholds of stages c - 1 and c on either side of D, which
    bounds the constant. The middle of the bounds that all reads share is returned. The bounds may
    cross by less than slack, since the flops of the two parities have their own constants: the
    middle then lies between them.
    """
    stage_times = np.asarray(stage_times, float)
    if len(delays) != len(codes) or not len(delays):
        raise FitError("the reads need one code for each delay")
    low, high = -np.inf, np.inf
    for delay, code in zip(delays, codes):
        if not 0 <= code <= stage_times.size:
            raise FitError(f"code {code} lies outside the line")
        if code < stage_times.size:
            low = max(low, delay - stage_times[code])
        if code > 0:
            high = min(high, delay - stage_times[code - 1])
    if not np.isfinite(low) or not np.isfinite(high):
        raise FitError("the reads do not bound the thresholds on both sides")
    if low - high >= slack:
        raise FitError(f"the reads disagree with the stage crossings by {(low - high) * 1e12:.1f} ps")
    return 0.5 * (low + high)


def source_lag(folder):
    """Delay of the stop path less that of the start path, from their sources to the TDC ports.

    Taken from the second threshold read, which also records src and stp. A stop source edge placed
    delay - lag after the source's fall then reaches the TDC delay after start.
    """
    read = read_waveforms(Path(folder) / THRESHOLD_READS[0])
    vdd = float(np.max(_column(read, "start")))
    start = crossings(read["time"], _column(read, "start"), 0.5 * vdd, True)
    stop = crossings(read["time"], _column(read, "stop"), 0.5 * vdd, True)
    source = crossings(read["time"], _column(read, "src"), 0.5 * vdd, False)
    stop_source = crossings(read["time"], _column(read, "stp"), 0.5 * vdd, True)
    if start.size != 1 or source.size != 1 or stop.size != 2 or stop_source.size != 2:
        raise FitError(f"{THRESHOLD_READS[0]} needs one edge on src and start, and two on stp and stop")
    return (stop[1] - stop_source[1]) - (start[0] - source[0])


def bisect_targets(thresholds, step, lag, codes=SWEEP_CODES):
    """Include file of tdc_bisect.sp: for each threshold of the codes, its flop, the centre and half
    width of its first bracket as stop source edges after the fall of the source of start, and the
    earlier target of the same parity whose offset it follows"""
    thresholds = np.asarray(thresholds, float)
    stages = list(range(codes[0] - 1, codes[-1] + 1))
    if step <= 0 or len(stages) != 3 or not 0 < stages[0] < stages[-1] < thresholds.size:
        raise FitError("the bisection needs a positive step and two neighbouring codes inside the line")
    lines = [f".csparam bisect_limit={BISECT_AIM * BISECT_LIMIT * step:.6e}", f".csparam bisect_most={BISECT_MOST}"]
    for index, stage in enumerate(stages):
        follow = index - 2 if index >= 2 else -1
        half = BISECT_NEAR if follow >= 0 else BISECT_HALF
        lines += [f".csparam bit_{index}={stage}", f".csparam centre_{index}={thresholds[stage] - lag:.6e}",
                  f".csparam half_{index}={half * step:.6e}", f".csparam follow_{index}={follow}"]
    return "\n".join(lines) + "\n"


def bisected_reads(folder):
    """Number of reads that a finished tdc_bisect.sp run wrote, which must be numbered from 0 without a gap"""
    numbers = sorted(int(path.stem.split("_")[1]) for path in Path(folder).glob("sweep_*.txt"))
    if not numbers:
        raise FitError("the bisection wrote no reads")
    if numbers != list(range(len(numbers))):
        raise FitError(f"the bisection's reads are numbered {numbers[0]} to {numbers[-1]} with gaps")
    return len(numbers)


def brackets(delays, codes, stages):
    """Gap between the two reads that bracket each threshold: the latest read below it and the earliest above"""
    delays, codes = np.asarray(delays, float), np.asarray(codes)
    gaps = {}
    for stage in stages:
        below, above = delays[codes <= stage], delays[codes > stage]
        if not below.size or not above.size:
            raise FitError(f"threshold {stage} is not bracketed by the reads")
        gaps[stage] = float(above.min() - below.max())
        if gaps[stage] <= 0:
            raise FitError(f"the reads around threshold {stage} disagree")
    return gaps


def analyse_sweep(folder, reads):
    """Stop delay and code of every read of a finished tdc_bisect.sp run, in the order run."""
    folder = Path(folder)
    delays, codes = [], []
    for index in range(reads):
        path = folder / f"sweep_{index}.txt"
        if not path.is_file():
            raise FitError(f"read {index} of {reads} is missing from the sweep")
        wave = read_waveforms(path)
        delay, code = cleared_read(wave, path.name, float(np.max(_column(wave, "start"))))
        delays.append(delay)
        codes.append(code)
    return delays, codes


def code_widths(delays, codes, step, measured=None):
    """Thresholds that a stop-delay sweep brackets, and the width of every code between two of them.

    Where the code steps from a to b between two neighbouring reads, the thresholds of stages a to
    b - 1 lie between their delays and are spread evenly over that gap. A code is measured only when
    both of its thresholds lie inside the sweep. Where measured names the codes, only those codes and
    their thresholds are kept, and each must be bracketed. Widths are in seconds; the narrowest and
    widest also in steps.
    """
    delays, codes = np.asarray(delays, float), np.asarray(codes)
    if delays.ndim != 1 or delays.shape != codes.shape or delays.size < 3:
        raise FitError("a sweep needs at least three reads, each with one delay and one code")
    if not np.all(np.isfinite(delays)) or not step > 0:
        raise FitError("the sweep holds a delay that is not finite, or the step is not positive")
    if not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes > STAGES)):
        raise FitError("the sweep holds a code outside the line")

    # Sort by delay; a code must never fall as the delay grows
    order = np.argsort(delays, kind="stable")
    delays, codes = delays[order], codes[order]
    if np.any(np.diff(codes) < 0):
        raise FitError("the code falls as the stop delay grows")
    if np.any((np.diff(delays) <= 0) & (np.diff(codes) != 0)):
        raise FitError("two reads at one delay give different codes")

    # Place each threshold inside the gap that brackets it
    located = {}
    for index in np.flatnonzero(np.diff(codes)):
        low, high = int(codes[index]), int(codes[index + 1])
        for stage in range(low, high):
            share = (stage - low + 1) / (high - low + 1)
            located[stage] = delays[index] + share * (delays[index + 1] - delays[index])
    widths = {code: located[code] - located[code - 1] for code in range(int(codes[0]) + 1, int(codes[-1]))}
    if measured is not None:
        missing = [code for code in measured if code not in widths]
        if missing:
            raise FitError(f"the reads do not bracket code {missing[0]}")
        widths = {code: widths[code] for code in measured}
        located = {stage: located[stage] for stage in range(min(measured) - 1, max(measured) + 1)}
    if not widths:
        raise FitError(f"the sweep from code {codes[0]} to {codes[-1]} brackets no whole code")

    narrowest = min(widths, key=widths.get)
    widest = max(widths, key=widths.get)
    return {"thresholds": located, "widths": widths,
            "narrowest_code": narrowest, "narrowest_lsb": widths[narrowest] / step,
            "widest_code": widest, "widest_lsb": widths[widest] / step}


def swept_thresholds(stage_times, offset, located):
    """Threshold of every stage, with the swept ones where the sweep found them.

    Even stages compare a rising node with the falling one behind it, odd stages the reverse, so
    each parity keeps its own constant from crossing to threshold. Outside the sweep a stage takes
    the mean constant of the swept stages of its parity, or offset where the sweep found none.
    """
    stage_times = np.asarray(stage_times, float)
    thresholds = stage_times + offset
    for parity in (0, 1):
        swept = [stage for stage in located if stage % 2 == parity]
        if swept:
            shift = np.mean([located[stage] - stage_times[stage] for stage in swept])
            thresholds[parity::2] = stage_times[parity::2] + shift
    for stage, delay in located.items():
        if not 0 <= stage < stage_times.size:
            raise FitError(f"swept stage {stage} lies outside the line")
        thresholds[stage] = delay
    if np.any(np.diff(thresholds) <= 0):
        raise FitError("the swept thresholds do not increase along the line")
    return thresholds


def odd_lead(stage_times, located):
    """How much earlier the odd flops decide after stop than the even ones, from the swept thresholds.

    A flop that samples d after stop reads one when its stage crossing comes at most d after the stop
    edge, so its threshold less its crossing is -d. The mean of that constant over the swept odd stages,
    less the mean over the swept even stages, is the lead of the odd flops, positive when they decide
    first. Taking it against the crossings leaves out the alternation of the line's own stage delays.
    """
    stage_times = np.asarray(stage_times, float)
    if stage_times.ndim != 1 or not np.all(np.isfinite(stage_times)):
        raise FitError("the stage crossings must be a list of finite times")
    constants = {0: [], 1: []}
    for stage, delay in located.items():
        if int(stage) != stage or not 0 <= stage < stage_times.size:
            raise FitError(f"swept stage {stage} lies outside the line")
        if not np.isfinite(delay):
            raise FitError(f"the threshold of stage {stage} is not a number")
        constants[int(stage) % 2].append(delay - stage_times[int(stage)])
    if not constants[0] or not constants[1]:
        raise FitError("the lead of the odd flops needs a swept threshold of each parity")
    return float(np.mean(constants[1]) - np.mean(constants[0]))


def line_errors(thresholds, step):
    """Worst DNL and INL of a set of thresholds, in steps."""
    thresholds = np.asarray(thresholds, float)
    index = np.arange(thresholds.size)
    residual = thresholds - np.polyval(np.polyfit(index, thresholds, 1), index)
    return float(np.max(np.abs(np.diff(thresholds) / step - 1))), float(np.max(np.abs(residual)) / step)


def _checked_thresholds(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty list of finite delays")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must increase along the line")
    return values


def line_bits(delay, thresholds, period=REFERENCE_PERIOD, high_time=None, fall_thresholds=None):
    """Flop outputs q[0] to q[K-1] for a stop edge delay seconds after a rising start edge.

    start is the reference, a clock of the given period that stays high for high_time (half the
    period unless given). The rising front passes stage k at thresholds[k] after the rising edge
    and the falling front at fall_thresholds[k] (the same delays unless given) after the falling
    edge. A flop reads one once the rising front has passed its stage and the falling front has not.
    """
    rising = _checked_thresholds(thresholds, "thresholds")
    falling = rising if fall_thresholds is None else _checked_thresholds(fall_thresholds, "fall_thresholds")
    high_time = 0.5 * period if high_time is None else high_time
    if falling.size != rising.size:
        raise ValueError("the rising and falling thresholds differ in number")
    if not 0 < high_time < period:
        raise ValueError("start must be high for part of the period")
    if rising[-1] >= high_time or falling[-1] >= period - high_time:
        raise ValueError("a front must leave the line before the next edge of start")
    phase = delay % period
    return ((rising <= phase) & ~(falling <= phase - high_time)).astype(int)


def transfer_code(delay, thresholds, period=REFERENCE_PERIOD, high_time=None, fall_thresholds=None):
    """TDC code for a stop edge delay seconds after a rising start edge, over the whole reference period.

    A rising front in the line gives its number of ones, a full line gives K, and an empty line
    or a falling front (q[0] low) gives 0. Arguments as for line_bits.
    """
    bits = line_bits(delay, thresholds, period, high_time, fall_thresholds)
    return int(bits.sum()) if bits[0] else 0


def _mean_power(time, current, vdd, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise FitError("the power window holds too few points")
    charge = np.sum(np.diff(time[inside]) * 0.5 * (current[inside][1:] + current[inside][:-1]))
    return -vdd * charge / (time[inside][-1] - time[inside][0])


def analyse_transfer(folder):
    """Codes, settle and recovery times and power from a finished tdc_transfer.sp run."""
    wave = read_waveforms(Path(folder) / "transfer.txt")
    time = wave["time"]
    start = _column(wave, "start")
    vdd = float(np.max(start))
    starts = crossings(time, start, 0.5 * vdd, True)
    falls = crossings(time, start, 0.5 * vdd, False)
    stops = crossings(time, _column(wave, "stop"), 0.5 * vdd, True)
    if starts.size < 2:
        raise FitError("the transfer run needs at least two start edges")
    period = float(np.median(np.diff(starts)))
    bits = [_column(wave, f"q{bit}") for bit in range(STAGES)]

    # Pair each start with its nearest stop
    delays, codes, bubbles, settles = [], [], [], []
    for cycle, edge in enumerate(starts):
        near = stops[np.abs(stops - edge) < 0.5 * period]
        if near.size == 0:
            raise FitError(f"cycle {cycle} has no stop edge")
        stop = near[np.argmin(np.abs(near - edge))]
        later = stops[stops > stop]
        read = later[0] - 50e-12 if later.size else time[-1]
        code, bubble = read_code(time, bits, read, vdd)
        delays.append(stop - edge)
        codes.append(code)
        bubbles.append(bubble)
        settles.append(settle_time(time, bits, stop, read, vdd))

    # Time the line's return to rest after each falling start edge
    last_node = crossings(time, _column(wave, "xtdc.n[80]"), 0.5 * vdd, False)
    recoveries = []
    for fall in falls:
        returned = last_node[last_node > fall]
        if returned.size == 0:
            raise FitError("the line does not return to rest after start falls")
        recoveries.append(returned[0] - fall)

    # Average the power over whole cycles
    begin, end = starts[0] - 0.5e-9, starts[-1] - 0.5e-9
    return {
        "delays_s": delays,
        "codes": codes,
        "bubbles": bubbles,
        "settle_s": max(settles),
        "recovery_s": max(recoveries),
        "tdc_power_w": _mean_power(time, _column(wave, "i(vtdc)"), vdd, begin, end),
        "refbuf_power_w": _mean_power(time, _column(wave, "i(vref)"), vdd, begin, end),
        "refbuf_fall_s": edge_time(time, start, vdd, False),
    }


def held_settle(time, bit, sample, release, read, vdd, name="q"):
    """Time from a sampling stop edge until a flop output reaches, for good, the rail it holds at the next one.

    The output must sit within 20% of a rail at the next stop edge (read). It may swing while its
    flop decides, but from the falling edge of the sampling stop pulse (release) on it must stay
    at that rail, since the conversion is over by then.
    """
    time, bit = np.asarray(time, float), np.asarray(bit, float)
    if not time[0] < sample < release < read <= time[-1]:
        raise FitError(f"{name}: the stop edges do not fall inside the waveform in order")
    level = float(np.interp(read, time, bit))
    if not np.isfinite(level) or 0.2 * vdd < level < 0.8 * vdd:
        raise FitError(f"{name} sits at {level:.2f} V at the next stop edge, so its flop did not settle")
    window = (time > sample) & (time <= read)
    if np.count_nonzero(window) < 2:
        raise FitError(f"{name}: too few points between the stop edges")
    away = bit[window] < 0.8 * vdd if level >= 0.8 * vdd else bit[window] > 0.2 * vdd
    if not away.any():
        return 0.0
    last = float(time[window][np.flatnonzero(away)[-1]])
    if last > release:
        raise FitError(f"{name} leaves its rail {(last - release) * 1e9:.2f} ns after the stop pulse, "
                       "so its flop does not hold")
    return last - sample


def analyse_resolve(folder, stage=40):
    """Bisection rounds of a finished tdc_resolve.sp run: stop delay, decision, settle time and hold.

    Each round has one start edge and three stop edges: one that clears the flops, the sample,
    and the next stop one reference period later. q must have settled by the next stop and held
    its rail from the end of the sampling stop pulse.
    """
    rounds = sorted(Path(folder).glob("resolve_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if not rounds:
        raise FitError("no bisection rounds found")
    results = []
    for path in rounds:
        wave = read_waveforms(path)
        time = wave["time"]
        vdd = float(np.max(_column(wave, "start")))
        start = crossings(time, _column(wave, "start"), 0.5 * vdd, True)
        stop = crossings(time, _column(wave, "stop"), 0.5 * vdd, True)
        if start.size != 1 or stop.size != 3:
            raise FitError(f"{path.name} needs one start edge and three stop edges (clear, sample, next)")
        releases = crossings(time, _column(wave, "stop"), 0.5 * vdd, False)
        releases = releases[(releases > stop[1]) & (releases < stop[2])]
        if releases.size != 1:
            raise FitError(f"{path.name} needs the sampling stop pulse to end before the next stop edge")
        bit = _column(wave, f"q{stage}")
        rail = held_settle(time, bit, stop[1], releases[0], stop[2], vdd, f"q{stage} in {path.name}")
        results.append({
            "delay_s": stop[1] - start[0],
            "passed": float(np.interp(stop[2], time, bit)) > 0.5 * vdd,
            "settle_s": settle_time(time, [bit], stop[1], stop[2], vdd),
            "rail_s": rail,
        })
    passed = [result["delay_s"] for result in results if result["passed"]]
    held = [result["delay_s"] for result in results if not result["passed"]]
    if not passed or not held or min(passed) <= max(held):
        raise FitError("the bisection did not bracket the threshold")
    return {"rounds": results, "bracket_s": min(passed) - max(held),
            "worst_settle_s": max(result["settle_s"] for result in results),
            "worst_rail_s": max(result["rail_s"] for result in results)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="corner header (models, .temp, .param vdd)")
    parser.add_argument("netlist", nargs="+", help="netlists holding the tdc and refbuf subcircuits")
    parser.add_argument("folder", help="run folder for the decks and waveforms")
    parser.add_argument("--transfer", action="store_true", help="run eight reference cycles instead of the fit")
    parser.add_argument("--resolve", action="store_true", help="bisect a stop edge onto a flop threshold instead")
    parser.add_argument("--stage", type=int, default=40, help="flop that --resolve bisects onto (40 unless given)")
    arguments = parser.parse_args()
    try:
        if arguments.transfer:
            seconds = run_deck("tdc_transfer.sp", arguments.header, arguments.netlist, arguments.folder)
            return print_transfer(analyse_transfer(arguments.folder), seconds)
        if arguments.resolve:
            if not 0 <= arguments.stage < STAGES:
                raise FitError(f"stage {arguments.stage} lies outside the line")
            seconds = run_deck("tdc_resolve.sp", arguments.header, arguments.netlist, arguments.folder,
                               includes={"resolve_stage.spice": f".csparam stage={arguments.stage}\n"})
            return print_resolve(analyse_resolve(arguments.folder, arguments.stage), seconds)
        result = measure(arguments.header, arguments.netlist, arguments.folder)
    except (FitError, WaveformError) as error:
        print(f"tdc_fit: {error}", file=sys.stderr)
        return 1
    print(f"step_ps = {result['step_s'] * 1e12:.2f}")
    print(f"offset_ps = {result['offset_s'] * 1e12:.1f}")
    print(f"span_ns = {result['span_s'] * 1e9:.3f}")
    for delay, code in zip(result["delays_s"], result["codes"]):
        print(f"code_at_{delay * 1e12:.0f}ps = {code}")
    print(f"bubbles = {result['bubbles']}")
    print(f"settle_ps = {result['settle_s'] * 1e12:.0f}")
    print(f"refbuf_delay_ps = {result['refbuf_delay_s'] * 1e12:.1f}")
    print(f"refbuf_rise_ps = {result['refbuf_rise_s'] * 1e12:.1f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


def print_transfer(result, seconds):
    for delay, code, bubble in zip(result["delays_s"], result["codes"], result["bubbles"]):
        print(f"delay_ps = {delay * 1e12:8.1f}   code = {code:2d}   bubbles = {bubble}")
    print(f"settle_ps = {result['settle_s'] * 1e12:.0f}")
    print(f"recovery_ns = {result['recovery_s'] * 1e9:.3f}")
    print(f"tdc_power_mw = {result['tdc_power_w'] * 1e3:.3f}")
    print(f"refbuf_power_mw = {result['refbuf_power_w'] * 1e3:.4f}")
    print(f"refbuf_fall_ps = {result['refbuf_fall_s'] * 1e12:.1f}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


def print_resolve(result, seconds):
    for number, item in enumerate(result["rounds"], 1):
        print(f"round {number:2d}: delay_ps = {item['delay_s'] * 1e12:.3f}   passed = {int(item['passed'])}"
              f"   settle_ps = {item['settle_s'] * 1e12:.0f}   rail_ps = {item['rail_s'] * 1e12:.0f}")
    print(f"bracket_ps = {result['bracket_s'] * 1e12:.4f}")
    print(f"worst_settle_ps = {result['worst_settle_s'] * 1e12:.0f}")
    print(f"worst_rail_ps = {result['worst_rail_s'] * 1e12:.0f}")
    print(f"cpu_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
