"""Random jitter from device noise"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.dco_fit import POWER_UP_S, buffer_cells, deck_text  # noqa: E402
from benches.ngspice import SimulationError, run, write_kit_cells  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import noise as equations  # noqa: E402
from model import scenarios  # noqa: E402
from model.gains import BlockFigures, design  # noqa: E402
from model.logic import FINE_RESIDUE_BITS  # noqa: E402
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

# Bit-true lock on the channel, from which the line stages crossed are averaged
LOCK_CYCLES = 3000
LOCK_SETTLE = 1000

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
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata ring.txt {probes}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def preamble(title, header, netlist, cells, rails):
    """Title, includes and supplies of a kicked deck: the kit drivers' supply and one per block rail"""
    return [title, f".include {header}", f".include {netlist}", f".include {cells}", ".csparam supply={vdd}",
            ".options method=trap klu", "", "vsource vdd_source 0 dc {vdd}",
            *(f"v{rail} vdd_{rail} 0 dc {{vdd}}" for rail in rails), ""]


def reference_deck(header, netlist, cells, stop, kicks=()):
    """refbuf driven as in the loop, loaded by its wire, the TDC start stage and the logic clock tree"""
    points = ["0 0"]
    for time in kicks:
        points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {EDGE_KICK_CHARGE / KICK_HALF_WIDTH:.6e}",
                   f"{time + KICK_HALF_WIDTH:.6e} 0"]
    half = REFERENCE_PERIOD / 2
    return "\n".join([
        *preamble("refbuf edge sensitivity", header, netlist, cells, ("ref",)),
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

    copies is a list of (device, gate volts, drain volts) or (device, gate
    volts, drain volts, source volts), the last for a device whose source is
    off the rails. A current-controlled source reads the drain current, so the
    probe adds no noise.
    """
    lines = ["drain current noise at held bias points", f".include {header}", NOISE_OPTIONS, "",
             "vhold hold_vdd 0 dc {vdd}"]
    rails = {"vdd": "hold_vdd", "vss": "0", "0": "0"}
    for index, (device, gate, drain, *source_volts) in enumerate(copies):
        name, _, _, source, bulk, model, parameters = device
        if bulk not in rails or (source not in rails and not source_volts):
            raise NoiseError(f"{name} has its source or bulk off the rails")
        source_node = rails.get(source)
        if source_volts:
            source_node = f"sh{index}"
            lines.append(f"vsh{index} sh{index} 0 dc {source_volts[0]:.6f}")
        lines += [
            f"vg{index} g{index} 0 dc {gate:.6f} ac 1",
            f"vh{index} h{index} 0 dc {drain:.6f}",
            f"vs{index} h{index} d{index} dc 0",
            f"hs{index} s{index} 0 vs{index} 1",
            f"{name}_{index} d{index} g{index} {source_node} {rails[bulk]} {model} {parameters}",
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

    # Settle the ring from power-up and find its period and the phase of its reference edge
    guess = 1 / frequency
    log, used = simulate(folder, "settle", ring_deck(header, netlist, folder, coarse, fine, guess,
                                                     POWER_UP_S + SETTLE_CYCLES * guess), "ring.txt")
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


# Edge paths of the detector
#
# Each path carries one edge through a cell to a timed crossing. Every node on
# it is kicked at count times around its own transition, one kick a cycle, and
# the shift of the timed crossing gives the node's edge sensitivity. The
# devices that drive the node are then held along the quiet edge for .noise.

@dataclass(frozen=True)
class EdgePath:
    """Nodes of one cell that an edge passes, in order, and the crossing that times it

    before is the node that drives the first kicked node, and every name is
    local to the cell, whose instance in the deck is instance.
    """

    name: str
    cell: str
    instance: str
    before: str
    kicked: tuple
    timed: str
    rising: bool
    charge: float
    half_width: float
    ports: tuple = ()

    def node(self, local):
        return local if local in self.ports else f"{self.instance}.{local}"


# The stop edge onto the flops' clock; the delay chain only ends the pulse
STOP_PATH = EdgePath("stop", "tdc", "xtdc", "stop", ("clock_b", "clk"), "clk", True, 10e-15, 5e-12,
                     ("start", "stop"))

# The rising DCO edge through sampler A, the mux and the driver onto ckr, with sel low
RETIMER_PATH = EdgePath("retimer", "retimer", "xretimer", "dco",
                        ("dco_b", "ck", "a", "gate_a", "ckr_pre", "ckr_b", "ckr"), "ckr", True, 1e-15, 5e-12,
                        ("dco", "divclk", "sel", "ckr"))

# Line stages kicked on one rising start front, each timed a few stages on. A shift carries down a
# uniform line unchanged, so each kick is the step in shift between its own timed node and the one
# before. Even nodes rise with the front and odd nodes fall.
LINE_SEGMENTS = ((8, 13), (17, 22), (26, 31), (35, 40), (44, 49), (53, 56))
LINE_SAMPLES = (40, 41)
LINE_CHARGE = 2e-15
LINE_HALF_WIDTH = 3e-12

PATH_KICKS = 11
CHAIN_KICKS = 5
QUIET_CYCLES = 3
PERIODIC_LIMIT = 0.5e-12
LINE_PERIOD = 4e-9
LINE_STOP = 2.4e-9
STOP_WIDTH = 1.2e-9
RETIMER_RATIO = 4


def drivers(text, cell, node):
    """Transistors of a cell whose drain is node, as held_devices gives them"""
    _, lines = subcircuit(text, cell)
    devices = []
    for line in lines:
        fields = line.split(None, 6)
        if len(fields) == 7 and fields[0].upper().startswith("X") and "fet" in fields[5] and fields[1] == node:
            devices.append(tuple(fields))
    if not devices:
        raise NoiseError(f"no transistor of {cell} drives {node}")
    return devices


def kick_sources(kicks):
    """Current sources of triangular charge kicks, (time, node, charge, half width), one source a node"""
    by_node = {}
    for time, node, charge, half_width in sorted(kicks):
        by_node.setdefault(node, []).extend([f"{time - half_width:.6e} 0", f"{time:.6e} {charge / half_width:.6e}",
                                             f"{time + half_width:.6e} 0"])
    return [f"ikick{index} 0 {node} pwl(0 0 {' '.join(points)})" for index, (node, points) in
            enumerate(sorted(by_node.items()))]


def control(saved, stop, step, wave):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        "print supply",
        f"tran {step:.4g} {stop:.4g}",
        f"wrdata {wave} {' '.join(saved)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]


def line_deck(header, netlist, cells, cycles, saved, kicks=()):
    """TDC driven as in the loop: start through refbuf, stop from a kit buffer late in each cycle

    The start period is shorter than the reference so that the run stays short; the front has
    left the line well before each next edge.
    """
    half = LINE_PERIOD / 2
    stop_points = ["0 0"]
    for cycle in range(cycles):
        rise = cycle * LINE_PERIOD + REFERENCE_EDGE + LINE_STOP
        stop_points += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {{vdd}}", f"{rise + STOP_WIDTH:.6e} {{vdd}}",
                        f"{rise + STOP_WIDTH + 50e-12:.6e} 0"]
    outputs = " ".join(f"q{bit}" for bit in reversed(range(80)))
    lines = [
        *preamble("TDC line and stop path edge sensitivity", header, netlist, cells, ("ref", "tdc")),
        "* reference through a kit driver and refbuf, with the logic's clock tree on start",
        f"vpulse ref_pulse 0 pulse({{vdd}} 0 {REFERENCE_EDGE:.6g} 100p 100p {half - 100e-12:.6g} {LINE_PERIOD:.6g})",
        "xsource ref_pulse 0 0 vdd_source vdd_source ref_in sky130_fd_sc_hd__buf_4",
        "xrefbuf ref_in start vdd_ref 0 refbuf",
        "xtree start 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1",
        "",
        "* stop through a kit buffer",
        f"vstop stop_pulse 0 pwl({' '.join(stop_points)})",
        "xstop stop_pulse 0 0 vdd_source vdd_source stop sky130_fd_sc_hd__buf_2",
        "",
        "* TDC, each output loaded by a logic input and 10 fF of route (wire load estimate)",
        f"xtdc start stop {outputs} vdd_tdc 0 tdc",
    ]
    lines += [f"xload{bit} q{bit} 0 0 vdd_source vdd_source qb{bit} sky130_fd_sc_hd__inv_1" for bit in range(80)]
    lines += [f"xwire{bit} q{bit} 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1" for bit in range(80)]
    lines += ["", *kick_sources(kicks), ""]
    stop = cycles * LINE_PERIOD + REFERENCE_EDGE
    return "\n".join(lines + control(saved, stop, 20e-12, "paths.txt"))


def retimer_deck(header, netlist, cells, cycles, saved, kicks=(), frequency=CHANNEL):
    """Retimer on a DCO-like clock from a kit buffer, with divclk every RETIMER_RATIO periods and sel low"""
    period = 1 / frequency
    divider = RETIMER_RATIO * period
    first = REFERENCE_EDGE + 0.5 * period
    lines = [
        *preamble("retimer edge sensitivity", header, netlist, cells, ("ret",)),
        "* DCO net with edges like the ring output, divclk half a period off its rising edges",
        f"vdco dco_pulse 0 pulse(0 {{vdd}} {REFERENCE_EDGE:.6g} 80p 80p {period / 2 - 80e-12:.6g} {period:.6g})",
        "xdco dco_pulse 0 0 vdd_source vdd_source dco sky130_fd_sc_hd__buf_2",
        f"vdiv div_pulse 0 pulse(0 {{vdd}} {first:.6g} 80p 80p {divider / 2 - 80e-12:.6g} {divider:.6g})",
        "xdiv div_pulse 0 0 vdd_source vdd_source divclk sky130_fd_sc_hd__buf_2",
        "xsel 0 0 0 vdd_source vdd_source sel sky130_fd_sc_hd__buf_2",
        "",
        "xretimer dco divclk sel ckr vdd_ret 0 retimer",
        "* divclk route, and ckr into the TDC's stop stage and its route",
        "xwire_divclk divclk 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1",
        "xstop ckr 0 sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1 m=1",
        "",
        *kick_sources(kicks),
        "",
    ]
    stop = first + cycles * divider
    return "\n".join(lines + control(saved, stop, 20e-12, "paths.txt")), divider


def path_column(wave, name):
    for key in (name, f'"{name}"', f"v({name})"):
        if key in wave:
            return wave[key]
    raise NoiseError(f"the run lacks {name}")


def timed_edges(wave, name, supply, period, cycles, rising=True):
    """Crossing of a node in each cycle; a cycle without exactly one crossing in its window fails"""
    times = crossings(wave["time"], path_column(wave, name), supply / 2, rising)
    if times.size == 0:
        raise NoiseError(f"{name} never crosses")
    edges = []
    for cycle in range(cycles):
        expected = times[0] + cycle * period
        inside = times[np.abs(times - expected) < period / 2]
        if inside.size != 1:
            raise NoiseError(f"cycle {cycle} has {inside.size} crossings of {name}")
        edges.append(float(inside[0]))
    return np.array(edges)


def quiet_edge(wave, name, supply, period, rising=True):
    """Crossing in the last quiet cycle, after checking that it repeats from the cycle before"""
    edges = timed_edges(wave, name, supply, period, QUIET_CYCLES, rising)
    drift = edges[-1] - edges[-2] - period
    if abs(drift) > PERIODIC_LIMIT:
        raise NoiseError(f"the quiet {name} edge moves by {drift * 1e15:.0f} fs from cycle to cycle")
    return edges[-1]


def node_crossing(wave, name, supply, before, window):
    """Last crossing of a node, either way, within window before a time"""
    time = wave["time"]
    volts = path_column(wave, name)
    both = np.r_[crossings(time, volts, supply / 2, True), crossings(time, volts, supply / 2, False)]
    inside = both[(both <= before) & (both > before - window)]
    if inside.size == 0:
        raise NoiseError(f"{name} does not cross in the {window * 1e12:.0f} ps before {before * 1e9:.3f} ns")
    return float(inside.max())


def kick_window(driver, own, count):
    """Kick times from half a stage before the driving node crosses to a whole stage after the node's own
    crossing, so that they cover the node's whole transition"""
    stage = max(own - driver, 10e-12)
    return np.linspace(driver - 0.5 * stage, own + stage, count)


def path_sensitivity(plan, shifts, charge):
    """Sensitivity in s/C of each node at its kick offsets, from shifts in kick order"""
    shifts = np.asarray(shifts, float)
    count = sum(offsets.size for offsets in plan.values())
    if shifts.shape != (count,) or not np.all(np.isfinite(shifts)):
        raise NoiseError(f"{shifts.size} shifts for {count} kicks")
    result, start = {}, 0
    for local, offsets in plan.items():
        result[local] = shifts[start:start + offsets.size] / charge
        start += offsets.size
    return result


def line_shifts(timed_shifts, kicked):
    """Shift that each kicked segment added, from the shifts of every timed node of one cycle

    timed_shifts holds one shift for each segment's timed node in line order, and kicked marks
    the segments that had a kick; a segment without a kick must add nothing.
    """
    timed_shifts = np.asarray(timed_shifts, float)
    if timed_shifts.ndim != 1 or timed_shifts.size != len(kicked) or not np.all(np.isfinite(timed_shifts)):
        raise NoiseError("one finite shift is needed for each timed node")
    return np.diff(np.r_[0.0, timed_shifts])


def devices_noise(folder, header, copies, owners, offsets, windows, sensitivities):
    """Edge jitter PSD of each node from its held drivers; owners maps a node to its rows in copies"""
    frequencies, spectra, seconds = drain_noise(folder, header, copies)
    white, flicker = split_noise(frequencies, spectra, offsets)
    psd = {}
    for node, rows in owners.items():
        total = np.zeros(len(offsets))
        for device_rows in rows:
            total += equations.edge_jitter_psd(windows[node], sensitivities[node], white[device_rows],
                                               flicker[device_rows])
        psd[node] = total
    return psd, seconds


def held_copies(text, cell, nodes, moments, quiet, name_of, supply):
    """Copies of the drivers of each node held at the quiet voltages of its moments, and their rows"""
    rails = {"vdd": supply, "vss": 0.0, "0": 0.0}
    copies, owners = [], {}
    for node in nodes:
        owners[node] = []
        for device in drivers(text, cell, node):
            rows = []
            for moment in moments[node]:
                def volts(local):
                    if local in rails:
                        return rails[local]
                    return float(np.interp(moment, quiet["time"], path_column(quiet, name_of(local))))

                copy = (device, volts(device[2]), volts(device[1]))
                if device[3] not in rails:
                    copy += (volts(device[3]),)
                rows.append(len(copies))
                copies.append(copy)
            owners[node].append(rows)
    return copies, owners


def saved_nodes(text, cell, name_of, locals_):
    """Deck names of the nodes and of their drivers' gates and sources"""
    names = set(locals_)
    for local in locals_:
        try:
            devices = drivers(text, cell, local)
        except NoiseError:
            continue
        for device in devices:
            names |= {device[2], device[3]}
    names -= {"vdd", "vss", "0"}

    # Quote names with brackets, which ngspice would read as vector indices
    return [f'"{name_of(name)}"' if "[" in name else name_of(name) for name in sorted(names)]


def line_nodes():
    kicked = [kick for kick, _ in LINE_SEGMENTS]
    timed = [time for _, time in LINE_SEGMENTS]
    samples = [node for sample in LINE_SAMPLES for node in (sample - 1, sample)]
    return [f"n[{index}]" for index in sorted({1, *kicked, *(kick - 1 for kick in kicked), *timed, *samples})]


def line_schedule(windows):
    """Cycle and segment of every line kick: each polarity's kicks fill its segments cycle after cycle"""
    schedule = {}
    for parity, offsets in windows.items():
        segments = [index for index, (kick, _) in enumerate(LINE_SEGMENTS) if kick % 2 == parity]
        schedule[parity] = [(position // len(segments), segments[position % len(segments)])
                            for position in range(len(offsets))]
    return schedule


def measure_detector(folder, header, netlist, cells, offsets):
    """Edge jitter PSD of one line stage of each polarity and of each stop-path node, from one TDC deck"""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    path = STOP_PATH
    saved = saved_nodes(text, "tdc", path.node, [*line_nodes(), path.before, *path.kicked])
    seconds = 0.0

    def name_of(local):
        return path.node(local)

    # Find the quiet edges and plan the kicks around them
    log, used = simulate(folder, "quiet", line_deck(header, netlist, cells, QUIET_CYCLES, saved), "paths.txt")
    seconds += used
    supply = supply_of(log)
    quiet = read_paths(folder / "paths.txt")
    rising = quiet_edge(quiet, name_of("n[1]"), supply, LINE_PERIOD, rising=False)

    # The rising front must reach the last timed node before the falling one enters the line
    front = 0.45 * LINE_PERIOD

    def line_crossing(index):
        return node_crossing(quiet, name_of(f"n[{index}]"), supply, rising + front, front)

    line_windows, line_crossings = {}, {}
    for sample in LINE_SAMPLES:
        driver, own = line_crossing(sample - 1), line_crossing(sample)
        line_windows[sample % 2] = kick_window(driver, own, PATH_KICKS) - own
        line_crossings[sample % 2] = own
    schedule = line_schedule(line_windows)
    crossing_of = {}
    for kick, timed in LINE_SEGMENTS:
        crossing_of[kick], crossing_of[timed] = line_crossing(kick), line_crossing(timed)
        if not rising < crossing_of[kick] < crossing_of[timed]:
            raise NoiseError(f"the front does not pass n[{kick}] and then n[{timed}]")
    clock = quiet_edge(quiet, name_of(path.timed), supply, LINE_PERIOD, path.rising)
    stop_plan, previous = {}, node_crossing(quiet, name_of(path.before), supply, clock, LINE_PERIOD / 2)
    for local in path.kicked:
        own = node_crossing(quiet, name_of(local), supply, clock + 1e-15, LINE_PERIOD / 2)
        stop_plan[local] = kick_window(previous, own, CHAIN_KICKS) - clock
        previous = own

    # Kick the line on several segments a cycle and the stop path once a cycle
    stop_schedule = [(local, offset) for local, kicks in stop_plan.items() for offset in kicks]
    line_cycles = max(cycle for slots in schedule.values() for cycle, _ in slots) + 1
    cycles = QUIET_CYCLES + max(line_cycles, len(stop_schedule))
    kicks = []
    for parity, slots in schedule.items():
        for (cycle, segment), offset in zip(slots, line_windows[parity]):
            kick = LINE_SEGMENTS[segment][0]
            moment = crossing_of[kick] + (cycle + 1) * LINE_PERIOD + offset
            kicks.append((moment, name_of(f"n[{kick}]"), LINE_CHARGE, LINE_HALF_WIDTH))
    for index, (local, offset) in enumerate(stop_schedule):
        kicks.append((clock + (index + 1) * LINE_PERIOD + offset, name_of(local), path.charge, path.half_width))
    log, used = simulate(folder, "kicks", line_deck(header, netlist, cells, cycles, saved, kicks), "paths.txt")
    seconds += used
    wave = read_paths(folder / "paths.txt")

    # Shifts of the timed edges against the last quiet cycle
    def shifts(name, rising_edge, count):
        edges = timed_edges(wave, name, supply, LINE_PERIOD, cycles, rising_edge)
        return edges[QUIET_CYCLES:QUIET_CYCLES + count] - edges[QUIET_CYCLES - 1] \
            - LINE_PERIOD * np.arange(1, count + 1)

    timed_shifts = np.array([shifts(name_of(f"n[{timed}]"), timed % 2 == 0, line_cycles)
                             for _, timed in LINE_SEGMENTS]).T
    line_sensitivity = {parity: np.zeros(len(offsets_)) for parity, offsets_ in line_windows.items()}
    for parity, slots in schedule.items():
        for position, (cycle, segment) in enumerate(slots):
            kicked = [index in [seg for cyc, seg in slots if cyc == cycle] for index in range(len(LINE_SEGMENTS))]
            added = line_shifts(timed_shifts[cycle], kicked)
            line_sensitivity[parity][position] = added[segment] / LINE_CHARGE
    stop_sensitivity = path_sensitivity(stop_plan, shifts(name_of(path.timed), path.rising, len(stop_schedule)),
                                        path.charge)

    # Hold the drivers along the quiet edges
    nodes = {f"n[{sample}]": sample % 2 for sample in LINE_SAMPLES}
    moments = {node: line_crossings[parity] + line_windows[parity] for node, parity in nodes.items()}
    moments.update({local: clock + window for local, window in stop_plan.items()})
    copies, owners = held_copies(text, "tdc", [*nodes, *path.kicked], moments, quiet, name_of, supply)
    windows = {**{node: line_windows[parity] for node, parity in nodes.items()}, **stop_plan}
    sensitivities = {**{node: line_sensitivity[parity] for node, parity in nodes.items()}, **stop_sensitivity}
    psd, used = devices_noise(folder, header, copies, owners, offsets, windows, sensitivities)
    seconds += used
    return {"line": {node: psd[node] for node in nodes}, "stop": {local: psd[local] for local in path.kicked},
            "windows": windows, "sensitivity": sensitivities, "seconds": seconds}


def measure_retimer(folder, header, netlist, cells, offsets, frequency=CHANNEL):
    """Edge jitter PSD of each node on the retimer's path to ckr"""
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    path = RETIMER_PATH
    saved = saved_nodes(text, path.cell, path.node, [path.before, *path.kicked])
    _, period = retimer_deck(header, netlist, cells, 1, saved, (), frequency)
    seconds = 0.0

    # Find the quiet edges and plan the kicks around them
    log, used = simulate(folder, "quiet", retimer_deck(header, netlist, cells, QUIET_CYCLES, saved, (),
                                                       frequency)[0], "paths.txt")
    seconds += used
    supply = supply_of(log)
    quiet = read_paths(folder / "paths.txt")
    timed = quiet_edge(quiet, path.node(path.timed), supply, period, path.rising)
    plan, previous = {}, node_crossing(quiet, path.node(path.before), supply, timed, period / 2)
    for local in path.kicked:
        own = node_crossing(quiet, path.node(local), supply, timed + 1e-15, period / 2)
        plan[local] = kick_window(previous, own, PATH_KICKS) - timed
        previous = own

    # Kick once a cycle
    schedule = [(local, offset) for local, kicks in plan.items() for offset in kicks]
    cycles = QUIET_CYCLES + len(schedule)
    kicks = [(timed + (index + 1) * period + offset, path.node(local), path.charge, path.half_width)
             for index, (local, offset) in enumerate(schedule)]
    log, used = simulate(folder, "kicks", retimer_deck(header, netlist, cells, cycles, saved, kicks, frequency)[0],
                         "paths.txt")
    seconds += used
    wave = read_paths(folder / "paths.txt")
    edges = timed_edges(wave, path.node(path.timed), supply, period, cycles, path.rising)
    shifts = edges[QUIET_CYCLES:] - edges[QUIET_CYCLES - 1] - period * np.arange(1, len(schedule) + 1)
    sensitivity = path_sensitivity(plan, shifts, path.charge)

    # Hold the drivers along the quiet edge
    moments = {local: timed + window for local, window in plan.items()}
    copies, owners = held_copies(text, path.cell, path.kicked, moments, quiet, path.node, supply)
    psd, used = devices_noise(folder, header, copies, owners, offsets, plan, sensitivity)
    seconds += used
    return {"retimer": psd, "windows": plan, "sensitivity": sensitivity, "seconds": seconds}


def read_paths(path):
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None


def detector_parts(line, stop, retimer, stages):
    """Edge jitter PSD of the line over stages, of the stop path and of the retimer, from their nodes' PSDs

    Each line stage adds the mean of the two polarities, and the nodes of each path add.
    """
    if isinstance(stages, bool) or not isinstance(stages, (int, float)) or not 1 <= stages <= 80:
        raise NoiseError(f"stages = {stages!r} must lie in 1..80")
    if not (line and stop and retimer):
        raise NoiseError("a path of the detector has no measured node")
    return {
        "line": stages * sum(line.values()) / len(line),
        "stop": sum(stop.values()),
        "retimer": sum(retimer.values()),
    }


def detector_noise(header, netlist, folder, offsets, stages, frequency=CHANNEL):
    """Edge jitter PSD (s^2/Hz on offsets) of the interval that the TDC measures, with its parts

    stages is the mean number of line stages that the start front crosses at lock, and each
    stage adds the mean of the two polarities.
    """
    if isinstance(stages, bool) or not isinstance(stages, (int, float)) or not 1 <= stages <= 80:
        raise NoiseError(f"stages = {stages!r} must lie in 1..80")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_kit_cells(folder, ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"])
    tdc = measure_detector(folder / "tdc", header, netlist, cells, offsets)
    retimer = measure_retimer(folder / "retimer", header, netlist, cells, offsets, frequency)
    parts = detector_parts(tdc["line"], tdc["stop"], retimer["retimer"], stages)
    return {"psd": sum(parts.values()), "parts": parts, "stages": stages, "tdc": tdc, "retimer": retimer,
            "seconds": tdc["seconds"] + retimer["seconds"]}


# The estimate

def loop_of(design):
    """model.noise.Loop from the design mapping that jitter() takes"""
    required = ("proportional", "integral", "latency", "tdc_step", "fine_step", "residue_bits", "coarse", "fine",
                "stages")
    missing = [key for key in required if key not in design]
    if missing:
        raise NoiseError(f"the design lacks {', '.join(missing)}")
    try:
        return equations.Loop(
            proportional=design["proportional"], integral=design["integral"], latency=design["latency"],
            tdc_step=design["tdc_step"], fine_step=design["fine_step"],
            frequency=design.get("frequency", CHANNEL), alpha=design.get("alpha", 0.0),
            reference_period=design.get("reference_period", REFERENCE_PERIOD), residue_bits=design["residue_bits"])
    except ValueError as error:
        raise NoiseError(f"the design is not usable: {error}") from None


def design_from_gains(result, coarse, fine, stages):
    """The design mapping of a model.gains.Design, with the DCO codes of the channel and the line
    stages crossed at lock"""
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
        "residue_bits": FINE_RESIDUE_BITS,
        "coarse": coarse,
        "fine": fine,
        "stages": stages,
    }


def stages_at_lock(blocks, cycles=LOCK_CYCLES, settle=LOCK_SETTLE):
    """Mean number of line stages that the start front crosses at lock, from the bit-true loop on blocks"""
    run = scenarios.lock(cycles, blocks)
    codes = np.asarray(run.code[settle:], float)
    if codes.size == 0 or np.any(codes <= 0) or np.any(codes >= blocks.stages):
        raise NoiseError("the locked loop drove the TDC to an end of its line")
    return float(codes.mean())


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
    detector = detector_noise(header, netlist, folder / "detector", offsets, design["stages"], loop.frequency)

    # Jitter of the loop's own fine code, and of the rounded code with the drawn and a halved step
    sources = (offsets, loop, oscillator["ssb"], reference["psd"], detector["psd"])
    spectra = equations.output_spectra(*sources)
    parts = equations.jitter_by_source(offsets, spectra)
    rounded = equations.jitter_by_source(offsets, equations.output_spectra(*sources, residue_bits=0))
    halved = equations.jitter_by_source(offsets, equations.output_spectra(*sources, fine_scale=0.5, residue_bits=0))

    def at_1mhz(ssb):
        return float(np.interp(0.0, np.log(offsets / 1e6), equations.phase_noise_dbc(ssb)))

    def per_edge_fs(psd):
        return math.sqrt(psd[-1] / 2 / loop.reference_period) * 1e15

    figures = {
        "rj_ps": parts["total"] * 1e12,
        **{f"rj_{name}_ps": parts[name] * 1e12 for name in spectra},
        "rj_rounded_ps": rounded["total"] * 1e12,
        "rj_halved_step_ps": halved["total"] * 1e12,
        "tdc_stages_at_lock": detector["stages"],
        **{f"{name}_edge_jitter_fs": per_edge_fs(psd) for name, psd in detector["parts"].items()},
        "dco_phase_noise_1mhz_dbc": at_1mhz(oscillator["ssb"]),
        "dco_thermal_noise_1mhz_dbc": at_1mhz(oscillator["ssb_thermal"]),
        "dco_frequency_mhz": 1e-6 / oscillator["period"],
        "noise_cpu_s": oscillator["seconds"] + reference["seconds"] + detector["seconds"],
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
    residue_bits            bits below the fine LSB that the loop filter carries (0 for a rounded code)
    coarse, fine            DCO codes of the channel at this corner
    stages                  mean line stages that the start front crosses at lock
    frequency               channel in Hz (default 990.1e6)
    reference_period        in s (default 10e-9)

    design_from_gains(result, coarse, fine, stages) builds it from a
    model.gains.Design, and stages_at_lock(blocks) gives the stages.

    Returns a dict of floats: rj_ps, one rj_<source>_ps for each source
    (dco, tdc, fine, refbuf, tdc_thermal), rj_rounded_ps for a rounded fine
    code and rj_halved_step_ps for a rounded code of half the step,
    tdc_stages_at_lock, the white edge jitter of the line, the stop path and
    the retimer in fs a reference cycle, dco_phase_noise_1mhz_dbc of the
    free-running DCO and dco_thermal_noise_1mhz_dbc of its thermal part
    alone, dco_frequency_mhz of the kicked ring and noise_cpu_s of ngspice.
    Raises NoiseError or SimulationError when any part cannot be measured.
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

    labels = {"dco": "DCO", "tdc": "TDC quantisation", "fine": "fine code, dithered", "refbuf": "refbuf",
              "tdc_thermal": "TDC line, stop path and retimer"}
    figure, axis = plt.subplots(figsize=(9.5, 4))
    axis.semilogx(offsets, equations.phase_noise_dbc(oscillator["ssb"]), "k:", label="DCO free-running")
    for name, psd in spectra.items():
        axis.semilogx(offsets, dbc(psd), label=f"{labels.get(name, name)} in the loop")
    axis.semilogx(offsets, dbc(sum(spectra.values())), "k", lw=2, label="total")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(-170, -60)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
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
    parser.add_argument("--title", default="phase noise by source on 990.1 MHz at tt, "
                                           "model on schematic sensitivities (benches/noise.py)")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")

    try:
        gains = design(BlockFigures(args.dco_gain, args.frequency, args.tdc_step))
        blocks = scenarios.Blocks(frequency=args.frequency, dco_gain=args.dco_gain, tdc_step=args.tdc_step)
        loop = design_from_gains(gains, args.coarse, args.fine, stages_at_lock(blocks))
        print(f"loop: proportional {loop['proportional']:.4f}, integral {loop['integral']:.5f} a cycle, "
              f"fine step {100 * loop['fine_step']:.4f}%, TDC step {loop['tdc_step'] * 1e12:.1f} ps, "
              f"{loop['stages']:.1f} line stages at lock", flush=True)
        print("kicking the ring, the reference buffer, the TDC and the retimer, then .noise at their bias points",
              flush=True)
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
