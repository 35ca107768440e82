"""Random jitter from device noise"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.dco_fit import buffer_cells, deck_text  # noqa: E402
from benches.ngspice import SimulationError, run, write_kit_cells  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import noise as equations  # noqa: E402
from model.gains import BlockFigures, design  # noqa: E402
from model.plant import REFERENCE_PERIOD  # noqa: E402

CHANNEL = 990.1e6

# Ring nodes of the DCO schematic, in the order that the edge travels
RING = ("n1", "n2", "n3")

# Kicks on the ring, each node at KICK_PHASES phases, one kick every KICK_SPACING cycles.
# The ring has recovered its amplitude KICK_RECOVERY cycles after a kick.
KICK_PHASES = 12
KICK_SPACING = 2
KICK_RECOVERY = 1
KICK_CHARGE = 3e-15
KICK_HALF_WIDTH = 10e-12
SETTLE_CYCLES = 12
STEPS_PER_CYCLE = 200
FIT_LIMIT = 0.3e-12

# Kicks on the reference buffer output, one a reference cycle, from before its input edge to
# just after its output crossing
EDGE_KICK_TIMES = np.linspace(-300e-12, 20e-12, 17)
EDGE_KICK_CHARGE = 1e-15
EDGE_STEP = 2e-12
REFERENCE_EDGE = 2e-9

# Drain current noise of each held device; flicker is read at the offsets, white far above them
NOISE_SWEEP = (1e3, 1e10, 10)
WHITE_FREQUENCY = 1e9

# Run .noise on the Sparse solver, because KLU gives wrong noise results
NOISE_OPTIONS = ".options sparse"


class NoiseError(RuntimeError):
    pass


# Netlist reading

def subcircuit(text, name):
    """Ports and instance lines of one subcircuit, continuation lines joined"""
    match = re.search(rf"(?mis)^\.subckt\s+{name}\s(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"the netlist holds no subcircuit {name}")
    body = re.sub(r"\n\+", " ", match[1])
    lines = body.splitlines()
    ports = lines[0].split()
    return ports, [line for line in lines[1:] if line.strip() and line[0] not in "*."]


def held_devices(text, name, drains, gates):
    """Transistors of a subcircuit whose drain is one of drains and whose gate is one of gates

    Each is (instance, drain, gate, source, bulk, model, parameters).
    """
    _, lines = subcircuit(text, name)
    devices = []
    for line in lines:
        fields = line.split(None, 6)
        if len(fields) < 7 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
            continue
        if fields[1] in drains and fields[2] in gates:
            devices.append(tuple(fields))
    missing = set(drains) - {device[1] for device in devices}
    if missing:
        raise NoiseError(f"no transistor of {name} drives {', '.join(sorted(missing))}")
    return devices


# Edge fitting

def edge_offsets(edges, kicks, period_guess, recovery=KICK_RECOVERY, lead_cycles=6):
    """Shift in s that each kick gave the edges, and the phase of each kick

    edges maps an edge name to its crossing times, the first name being the
    phase reference. Every edge is fitted as t0 + n T + b n^2 + c_edge plus
    one offset for each stretch between kicks, using only edges that follow
    a kick by recovery cycles. Returns shifts, phases in [0, 1) after the
    reference edge, the period and the rms residual.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must rise")
    names = list(edges)
    reference = np.asarray(edges[names[0]], float)
    lead = reference[(reference < kicks[0]) & (reference > kicks[0] - lead_cycles * period_guess)]
    if lead.size < 3:
        raise NoiseError("too few edges before the first kick")
    period = float(np.mean(np.diff(lead)))
    anchor = lead[0]

    # Number every usable edge by its cycle
    rows, times = [], []
    bounds = np.r_[-np.inf, kicks, np.inf]
    for index, name in enumerate(names):
        series = np.asarray(edges[name], float)
        first = series[series >= anchor]
        if first.size == 0:
            raise NoiseError(f"no {name} edge after the anchor")
        place = ((first[0] - anchor) / period) % 1
        for time in series:
            stretch = int(np.searchsorted(kicks, time))
            start = kicks[stretch - 1] + recovery * period if stretch else anchor - 0.01 * period
            if not start <= time < bounds[stretch + 1] - 0.05 * period:
                continue
            cycle = round((time - anchor) / period - place)
            rows.append((cycle, index, stretch))
            times.append(time)
    if not rows:
        raise NoiseError("no edge to fit")
    cycles, kinds, stretches = (np.array(column) for column in zip(*rows))
    missing = set(range(kicks.size + 1)) - set(stretches.tolist())
    if missing:
        raise NoiseError(f"no recovered edge after kick {min(missing) - 1}")

    # Solve t = t0 + n T + b n^2 + c_kind + offset_stretch
    scale = max(cycles.max(), 1)
    columns = [np.ones(cycles.size), cycles / scale, (cycles / scale) ** 2]
    columns += [(kinds == kind).astype(float) for kind in range(1, len(names))]
    columns += [(stretches == stretch).astype(float) for stretch in range(1, kicks.size + 1)]
    matrix = np.column_stack(columns)
    times = np.asarray(times)
    solution, *_ = np.linalg.lstsq(matrix, times - anchor, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - (times - anchor)) ** 2)))
    offsets = np.r_[0.0, solution[-kicks.size:]]
    shifts = np.diff(offsets)

    # Phase of each kick after the reference edge before it
    phases = []
    for stretch, kick in enumerate(kicks):
        cycle = math.floor((kick - anchor - offsets[stretch]) / period)
        phases.append((kick - anchor - offsets[stretch] - cycle * period) / period)
    return shifts, np.asarray(phases) % 1, period, residual


# Decks

def ring_deck(header, netlist, folder, coarse, fine, period, stop, kicks=None):
    """The DCO deck of the block fit, with its load and drivers, and charge kicks on the ring"""
    buffers = buffer_cells(folder)
    text = deck_text(header, netlist, buffers, coarse, fine, folder / "unused.txt")
    circuit = text.split("\n.control")[0]
    lines = [circuit, ""]
    if kicks:
        lines.append("* charge kicks into the ring nodes")
        for node in RING:
            points = ["0 0"]
            for time, kicked in kicks:
                if kicked == node:
                    points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {KICK_CHARGE / KICK_HALF_WIDTH:.6e}",
                               f"{time + KICK_HALF_WIDTH:.6e} 0"]
            lines.append(f"ikick_{node} 0 xdco.{node} pwl({' '.join(points)})")
    step = period / STEPS_PER_CYCLE
    probes = " ".join(f"v(xdco.{node})" for node in RING)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {probes}",
        "print supply",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g} uic",
        f"wrdata ring.txt {probes}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_deck(header, netlist, cells, stop, kicks=()):
    """refbuf driven as in the loop, loaded by its wire, the TDC start stage and the logic clock tree"""
    points = ["0 0"]
    for time in kicks:
        points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {EDGE_KICK_CHARGE / KICK_HALF_WIDTH:.6e}",
                   f"{time + KICK_HALF_WIDTH:.6e} 0"]
    half = REFERENCE_PERIOD / 2
    return "\n".join([
        "refbuf edge sensitivity",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        ".csparam supply={vdd}",
        ".options method=trap",
        "",
        "vsource vdd_source 0 dc {vdd}",
        "vref vdd_ref 0 dc {vdd}",
        "",
        "* reference through a kit driver; refbuf inverts, so its input falls for the reference edge",
        f"vpulse ref_pulse 0 pulse({{vdd}} 0 {REFERENCE_EDGE:.6g} 100p 100p {half - 100e-12:.6g} {REFERENCE_PERIOD:.6g})",
        "xsource ref_pulse 0 0 vdd_source vdd_source ref_in sky130_fd_sc_hd__buf_4",
        "xrefbuf ref_in ref vdd_ref 0 refbuf",
        "",
        "* loads: wire, TDC start stage and logic clock tree",
        "xwire ref 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1",
        "xstart ref 0 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1",
        "xtree ref 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1",
        "",
        f"ikick 0 ref pwl({' '.join(points)})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref_in) v(ref)",
        "print supply",
        f"tran {EDGE_STEP:.4g} {stop:.4g} 0 {EDGE_STEP:.4g}",
        "wrdata edge.txt v(ref_in) v(ref)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, copies):
    """Every device copy held at its bias, with its drain current sensed as a voltage on 1 ohm

    copies is a list of (device, gate volts, drain volts). A current-controlled
    source reads the drain current, so the probe adds no noise.
    """
    lines = ["drain current noise at held bias points", f".include {header}", NOISE_OPTIONS, "",
             "vhold hold_vdd 0 dc {vdd}"]
    rails = {"vdd": "hold_vdd", "vss": "0", "0": "0"}
    for index, (device, gate, drain) in enumerate(copies):
        name, _, _, source, bulk, model, parameters = device
        if source not in rails or bulk not in rails:
            raise NoiseError(f"{name} has its source or bulk off the rails")
        lines += [
            f"vg{index} g{index} 0 dc {gate:.6f} ac 1",
            f"vh{index} h{index} 0 dc {drain:.6f}",
            f"vs{index} h{index} d{index} dc 0",
            f"hs{index} s{index} 0 vs{index} 1",
            f"{name}_{index} d{index} g{index} {rails[source]} {rails[bulk]} {model} {parameters}",
        ]
    low, high, per_decade = NOISE_SWEEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index in range(len(copies)):
        lines += [f"noise v(s{index}) vg{index} dec {per_decade} {low:g} {high:g}",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata noise{index}.txt onoise_spectrum"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Runs

def supply_of(log):
    match = re.search(r"(?m)^supply = (\S+)", log)
    if not match:
        raise NoiseError("the deck did not print its supply")
    return float(match[1])


def simulate(folder, name, text, wave=None):
    if wave:
        (folder / wave).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log, seconds = run(deck)
    print(f"{folder.name}/{name}: {seconds:.1f} s of ngspice CPU time", flush=True)
    return log, seconds


def drain_noise(folder, header, copies):
    """Drain current noise of each copy: frequencies and one-sided PSD rows (A^2/Hz)"""
    for stale in folder.glob("noise*.txt"):
        stale.unlink()
    _, seconds = simulate(folder, "noise", noise_deck(header, copies))
    frequencies, spectra = read_noise(folder, len(copies))
    return frequencies, spectra, seconds


def read_noise(folder, count):
    """The count spectra that the noise deck wrote, squared from V/sqrt(Hz) on the 1 ohm probe"""
    spectra = []
    frequencies = None
    for index in range(count):
        try:
            columns = read_wrdata(Path(folder) / f"noise{index}.txt")
        except WaveformError as error:
            raise NoiseError(str(error)) from None
        if "frequency" not in columns or "onoise_spectrum" not in columns:
            raise NoiseError(f"noise{index}.txt lacks frequency or onoise_spectrum")
        if frequencies is None:
            frequencies = columns["frequency"]
        elif columns["frequency"].shape != frequencies.shape or np.any(columns["frequency"] != frequencies):
            raise NoiseError(f"noise{index}.txt has another frequency grid")
        if np.any(columns["onoise_spectrum"] < 0):
            raise NoiseError(f"noise{index}.txt holds a negative density")
        spectra.append(columns["onoise_spectrum"] ** 2)
    return frequencies, np.array(spectra)


def split_noise(frequencies, spectra, offsets):
    """White level and the flicker excess at each offset, from drain noise spectra"""
    frequencies = np.asarray(frequencies, float)
    if frequencies[0] > min(offsets) or frequencies[-1] < WHITE_FREQUENCY:
        raise NoiseError("the noise sweep does not cover the offsets and the white level")
    if np.any(spectra < 0) or not np.all(np.isfinite(spectra)):
        raise NoiseError("a noise spectrum is negative or not finite")

    # Floor the spectra of a device held fully off, so that their logarithm exists
    spectra = np.maximum(spectra, 1e-300)
    log_f = np.log(frequencies)
    white = np.exp([np.interp(math.log(WHITE_FREQUENCY), log_f, np.log(row)) for row in spectra])
    total = np.exp([np.interp(np.log(offsets), log_f, np.log(row)) for row in spectra])
    return white, np.maximum(total - white[:, None], 0.0)


def oscillator_noise(header, netlist, folder, coarse, fine, offsets, frequency=CHANNEL):
    """Free-running DCO phase noise from kicks and held-bias noise, with what it was made from"""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    seconds = 0.0

    # Settle the ring and find its period and the phase of its reference edge
    guess = 1 / frequency
    log, used = simulate(folder, "settle", ring_deck(header, netlist, folder, coarse, fine, guess,
                                                     SETTLE_CYCLES * guess), "ring.txt")
    seconds += used
    supply = supply_of(log)
    settle = read_ring(folder / "ring.txt")
    rising = crossings(settle["time"], settle[f"v(xdco.{RING[0]})"], supply / 2)
    if rising.size < 8:
        raise NoiseError(f"the ring gave {rising.size} cycles in {SETTLE_CYCLES} guessed periods")
    period = float(np.mean(np.diff(rising[-5:])))
    reference = rising[-1]

    # Kick every node at every phase, nodes interleaved
    planned = [(node, (step + 0.5) / KICK_PHASES) for step in range(KICK_PHASES) for node in RING]
    kicks = [(reference + (1 + KICK_SPACING * index + phase) * period, node)
             for index, (node, phase) in enumerate(planned)]
    stop = kicks[-1][0] + (KICK_SPACING + 0.5) * period
    log, used = simulate(folder, "kicks", ring_deck(header, netlist, folder, coarse, fine, period, stop, kicks),
                         "ring.txt")
    seconds += used
    wave = read_ring(folder / "ring.txt")
    edges = {}
    for node in RING:
        edges[f"{node} rise"] = crossings(wave["time"], wave[f"v(xdco.{node})"], supply / 2, True)
        edges[f"{node} fall"] = crossings(wave["time"], wave[f"v(xdco.{node})"], supply / 2, False)
    shifts, phases, period, residual = edge_offsets(edges, [time for time, _ in kicks], period)
    if residual > FIT_LIMIT:
        raise NoiseError(f"edges fit the kicked ring to {residual * 1e12:.3f} ps rms, above "
                         f"{FIT_LIMIT * 1e12:.1f} ps: the ring has not recovered between kicks")
    sensitivity = -2 * math.pi * shifts / (period * KICK_CHARGE)

    # Bias of every ring device at the phases of its own node's kicks, from the settled cycle
    start = rising[-2]

    def volts(node, phase):
        return float(np.interp(start + phase * period, settle["time"], settle[f"v(xdco.{node})"]))

    devices = held_devices(text, "dco", RING, RING)
    copies, owners = [], []
    for device in devices:
        chosen = [index for index, (_, node) in enumerate(kicks) if node == device[1]]
        for index in chosen:
            copies.append((device, volts(device[2], phases[index]), volts(device[1], phases[index])))
        owners.append(chosen)
    frequencies, spectra, used = drain_noise(folder, header, copies)
    seconds += used
    white, flicker = split_noise(frequencies, spectra, offsets)

    # Sum the devices
    ssb, thermal = np.zeros(len(offsets)), np.zeros(len(offsets))
    row = 0
    for chosen in owners:
        rows = slice(row, row + len(chosen))
        ssb += equations.device_phase_noise(offsets, phases[chosen], sensitivity[chosen], white[rows],
                                            flicker[rows])
        thermal += equations.device_phase_noise(offsets, phases[chosen], sensitivity[chosen], white[rows],
                                                np.zeros_like(flicker[rows]))
        row += len(chosen)
    return {
        "ssb": ssb,
        "ssb_thermal": thermal,
        "period": period,
        "phases": phases,
        "nodes": [node for _, node in kicks],
        "sensitivity": sensitivity,
        "fit_residual": residual,
        "devices": [device[0] for device in devices],
        "seconds": seconds,
    }


def read_ring(path):
    try:
        columns = read_wrdata(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    for node in RING:
        if f"v(xdco.{node})" not in columns:
            raise NoiseError(f"{path} lacks v(xdco.{node})")
    return columns


def reference_noise(header, netlist, folder, offsets):
    """Edge jitter PSD of the reference buffer (s^2/Hz on offsets), from kicks and held-bias noise"""
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_kit_cells(folder, ["sky130_fd_sc_hd__buf_4"])
    seconds = 0.0

    # Find the output crossing of a quiet edge
    log, used = simulate(folder, "edge", reference_deck(header, netlist, cells, REFERENCE_EDGE + 1e-9),
                         "edge.txt")
    seconds += used
    supply = supply_of(log)
    quiet = read_edge(folder / "edge.txt")
    crossing = first_rise(quiet, supply, REFERENCE_EDGE)

    # Kick one edge a cycle at each time around the crossing
    count = EDGE_KICK_TIMES.size
    kick_times = [crossing + (index + 1) * REFERENCE_PERIOD + offset for index, offset in enumerate(EDGE_KICK_TIMES)]
    log, used = simulate(folder, "edge", reference_deck(header, netlist, cells,
                                                        crossing + (count + 1) * REFERENCE_PERIOD, kick_times),
                         "edge.txt")
    seconds += used
    wave = read_edge(folder / "edge.txt")
    shifts = np.array([first_rise(wave, supply, REFERENCE_EDGE + (index + 1) * REFERENCE_PERIOD)
                       - crossing - (index + 1) * REFERENCE_PERIOD for index in range(count)])
    sensitivity = shifts / EDGE_KICK_CHARGE

    # Held-bias noise of refbuf's output devices along the quiet edge
    devices = held_devices(Path(netlist).read_text(), "refbuf", ("out",), ("in",))
    copies = []
    for device in devices:
        for offset in EDGE_KICK_TIMES:
            time = crossing + offset
            copies.append((device, float(np.interp(time, quiet["time"], quiet["v(ref_in)"])),
                           float(np.interp(time, quiet["time"], quiet["v(ref)"]))))
    frequencies, spectra, used = drain_noise(folder, header, copies)
    seconds += used
    white, flicker = split_noise(frequencies, spectra, offsets)
    psd = np.zeros(len(offsets))
    for index in range(len(devices)):
        rows = slice(index * count, (index + 1) * count)
        psd += equations.edge_jitter_psd(EDGE_KICK_TIMES, sensitivity, white[rows], flicker[rows])
    return {"psd": psd, "sensitivity": sensitivity, "seconds": seconds, "crossing": crossing}


def read_edge(path):
    try:
        columns = read_wrdata(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None
    if "v(ref)" not in columns or "v(ref_in)" not in columns:
        raise NoiseError(f"{path} lacks v(ref) or v(ref_in)")
    return columns


def first_rise(wave, supply, after):
    edges = crossings(wave["time"], wave["v(ref)"], supply / 2, True)
    edges = edges[edges > after]
    if edges.size == 0:
        raise NoiseError(f"refbuf gave no rising edge after {after * 1e9:.2f} ns")
    return float(edges[0])


# The estimate

def loop_of(design):
    """model.noise.Loop from the design mapping that jitter() takes"""
    required = ("proportional", "integral", "latency", "tdc_step", "fine_step", "coarse", "fine")
    missing = [key for key in required if key not in design]
    if missing:
        raise NoiseError(f"the design lacks {', '.join(missing)}")
    try:
        return equations.Loop(
            proportional=design["proportional"], integral=design["integral"], latency=design["latency"],
            tdc_step=design["tdc_step"], fine_step=design["fine_step"],
            frequency=design.get("frequency", CHANNEL), alpha=design.get("alpha", 0.0),
            reference_period=design.get("reference_period", REFERENCE_PERIOD))
    except ValueError as error:
        raise NoiseError(f"the design is not usable: {error}") from None


def design_from_gains(result, coarse, fine):
    """The design mapping of a model.gains.Design, with the DCO codes of the channel"""
    figures = result.figures
    return {
        "proportional": figures.loop_gain * result.kp_code.value,
        "integral": figures.loop_gain * result.ki_code.value,
        "latency": figures.latency,
        "alpha": figures.alpha,
        "tdc_step": figures.tdc_step,
        "fine_step": -figures.dco_gain / figures.frequency,
        "frequency": figures.frequency,
        "reference_period": figures.reference_period,
        "coarse": coarse,
        "fine": fine,
    }


def estimate(header, netlist, folder, design):
    """Everything behind jitter(): spectra by source on the offset grid, the jitter and the run's figures"""
    loop = loop_of(design)
    coarse, fine = design["coarse"], design["fine"]
    whole = all(isinstance(code, (int, np.integer)) and not isinstance(code, bool) for code in (coarse, fine))
    if not (whole and 0 <= coarse <= 127 and 0 <= fine <= 64):
        raise NoiseError(f"DCO code ({coarse!r}, {fine!r}) is out of range")
    coarse, fine = int(coarse), int(fine)
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path} does not exist")
    offsets = equations.band_grid()

    oscillator = oscillator_noise(header, netlist, folder / "dco", coarse, fine, offsets, loop.frequency)
    reference = reference_noise(header, netlist, folder / "refbuf", offsets)
    spectra = equations.output_spectra(offsets, loop, oscillator["ssb"], reference["psd"])
    parts = equations.jitter_by_source(offsets, spectra)
    halved = equations.jitter_by_source(
        offsets, equations.output_spectra(offsets, loop, oscillator["ssb"], reference["psd"], fine_scale=0.5))
    dithered = equations.jitter_by_source(
        offsets, equations.output_spectra(offsets, loop, oscillator["ssb"], reference["psd"], dither=True))
    def at_1mhz(ssb):
        return float(np.interp(0.0, np.log(offsets / 1e6), equations.phase_noise_dbc(ssb)))

    figures = {
        "rj_ps": parts["total"] * 1e12,
        **{f"rj_{name}_ps": parts[name] * 1e12 for name in spectra},
        "rj_halved_step_ps": halved["total"] * 1e12,
        "rj_dithered_ps": dithered["total"] * 1e12,
        "dco_phase_noise_1mhz_dbc": at_1mhz(oscillator["ssb"]),
        "dco_thermal_noise_1mhz_dbc": at_1mhz(oscillator["ssb_thermal"]),
        "dco_frequency_mhz": 1e-6 / oscillator["period"],
        "noise_cpu_s": oscillator["seconds"] + reference["seconds"],
    }
    return figures, offsets, spectra, oscillator, reference


def jitter(header, netlist, folder, design):
    """Integrated random jitter (10 kHz to 50 MHz) on the channel, estimated from device noise

    header and netlist are the corner's model header and the cells' netlist,
    as $SIGNOFF_HEADER and $SIGNOFF_NETLIST. folder is a scratch folder for
    the decks. design is a mapping with:

    proportional, integral  loop gains per reference cycle (model.response terms: Kv kp, Kv ki)
    latency                 cycles from a TDC code to the fine code that answers it
    alpha                   share of a cycle from a code update to the sample that first sees it (default 0)
    tdc_step                TDC step in s
    fine_step               period change of one fine LSB as a share of the period (|K_DCO| / f)
    coarse, fine            DCO codes of the channel at this corner
    frequency               channel in Hz (default 990.1e6)
    reference_period        in s (default 10e-9)

    design_from_gains(result, coarse, fine) builds it from a model.gains.Design.

    Returns a dict of floats: rj_ps, one rj_<source>_ps for each source
    (dco, tdc, fine, refbuf), rj_halved_step_ps and rj_dithered_ps for the two
    ways to a finer code, dco_phase_noise_1mhz_dbc of the free-running DCO
    and dco_thermal_noise_1mhz_dbc of its thermal part alone,
    dco_frequency_mhz of the kicked ring and noise_cpu_s of ngspice. Raises
    NoiseError or SimulationError when any part cannot be measured.
    """
    figures, *_ = estimate(header, netlist, folder, design)
    return figures


# Script use

def plot(path, offsets, spectra, oscillator, frequency, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def dbc(psd):
        return 10 * np.log10(np.maximum(psd, 1e-40) * (2 * math.pi * frequency) ** 2 / 2)

    figure, axis = plt.subplots(figsize=(7, 4))
    axis.semilogx(offsets, equations.phase_noise_dbc(oscillator["ssb"]), "k:", label="DCO free-running")
    for name, psd in spectra.items():
        axis.semilogx(offsets, dbc(psd), label=f"{name} in the loop")
    axis.semilogx(offsets, dbc(sum(spectra.values())), "k", lw=2, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(-170, -60)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random jitter of the locked loop from device noise")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--coarse", type=int, required=True, help="coarse code of the channel")
    parser.add_argument("--fine", type=int, required=True, help="fine code of the channel")
    parser.add_argument("--dco-gain", type=float, required=True, help="K_DCO in Hz per LSB (negative)")
    parser.add_argument("--tdc-step", type=float, required=True, help="TDC step in s")
    parser.add_argument("--frequency", type=float, default=CHANNEL)
    parser.add_argument("--figure", type=Path, help="PNG of the phase noise by source")
    parser.add_argument("--title", default="phase noise by source, model on schematic sensitivities")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")

    try:
        gains = design(BlockFigures(args.dco_gain, args.frequency, args.tdc_step))
        loop = design_from_gains(gains, args.coarse, args.fine)
        print(f"loop: proportional {loop['proportional']:.4f}, integral {loop['integral']:.5f} a cycle, "
              f"fine step {100 * loop['fine_step']:.4f}%, TDC step {loop['tdc_step'] * 1e12:.1f} ps", flush=True)
        print("kicking the ring and the reference buffer, then .noise at their bias points", flush=True)
        figures, offsets, spectra, oscillator, reference = estimate(args.header, args.netlist, args.folder, loop)
    except (NoiseError, SimulationError, WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ISF from {oscillator['phases'].size} kicks, edge fit residual {oscillator['fit_residual'] * 1e15:.1f} fs")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if args.figure:
        plot(args.figure, offsets, spectra, oscillator, args.frequency, args.title)
        print(f"wrote {args.figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
