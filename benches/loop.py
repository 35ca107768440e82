#!/usr/bin/env python3
"""ensclk loop bench"""

import dataclasses
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cpu, dco_fit, loop_measure, ngspice, tdc_fit  # noqa: E402
from benches.cosim import presets as cosim_presets  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import gains, scenarios  # noqa: E402
from model.logic import ERROR_FRACTION, ERROR_LIMITS, FINE_RESIDUE_START, INTEGRATOR_FRACTION, MU_G_RESET  # noqa: E402
from model.plant import PLANT_LATENCY  # noqa: E402

CHANNEL_HZ = 990.1e6
REFERENCE_PERIOD = 10e-9
TARGET_CODE = 66
STAGES = 80
RESIDUE_DELAY = 3
MU_G = MU_G_RESET
SETTLE_CYCLES = 34
TRANSISTOR_CYCLES = 10
FREQUENCY_CYCLES = 20
LOCK_LIMIT = 100e-12
TIME_STEP = 20e-12
SETTLE_START_AIM = 230e-12
SETTLE_START_LEAST = 200e-12
TRANSISTOR_START_AIM = 80e-12
STEP_LEAST = 200e-12
STEP_LEAST_CODES = 8
STEP_AIM_CODES = 11
TRANSISTOR_WINDOW = (60e-12, 100e-12)
TRANSISTOR_FLOOR_MARGIN = 20e-12
# The ten-cycle run has landed up to 12.5 ps above its aim at ss, where the step run's lock point scatters,
# and 7.6 ps above it there with the lock point of every code, so the aim keeps 20 ps below the window's end
TRANSISTOR_TOP_MARGIN = 20e-12
SETTLE_PROBE_CYCLES = 7
CLOSE_AFTER = 2
LOGIC_LATENCY = 2
FIRST_REFERENCE_EDGE = 6e-9
EDGE_CYCLES = 40
EDGE_SIDE_CYCLES = 25
EDGE_SETTLING_PERIODS = 12
EDGE_FINE_SPAN = 4
POWER_UP_RAMP = 1e-9
RING_SETTLING = 3e-9
ACQUIRE_CHOICES = range(0, 17)
ACQUIRE_PPM = 50
GAIN_SPREAD = 0.10
REFERENCE_DELAYS = (-4e-9, 6e-9)
DELAY_GRID = 2e-12
LAUNCH_SETUP = 0.3e-9
LAUNCH_CLEARANCE = 0.2e-9
STEP_AIM_SPREAD = 2
# The settling loop read its target code 9 to 33 ps later than the step run in the loop bench runs of 862bc4b
# and the clean-clone CI run of 3354423, so its aim against the step run's lock point is raised by about the middle
SETTLE_LOCK_ALLOWANCE = 25e-12
TRANSISTOR_OPTIONS = "method=trap klu reltol=2e-3"
SETTLE_OPTIONS = "method=trap klu reltol=4e-3"
SUPPLIES = ("vdd_ref", "vdd_dco", "vdd_div", "vdd_ret", "vdd_tdc", "vdd_out", "vdd_buf")
COARSE_PROBES = (0, 16, 32, 64)
COARSE_WALK = 4
WIRE_LOADS = (("ref", 4), ("dco", 4), ("divclk", 3), ("ckr", 4))
KIT_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_2")

# Input bridge, logic and half the output edge of the co-simulated divider
BRIDGE_DELAY = 10e-12 + 10e-12 + 25e-12
# A linear ramp spends 60% of its time between 20% and 80%
RAMP_SHARE = 0.6


class BenchError(RuntimeError):
    pass


class UnclosedError(BenchError):
    """A run whose logic edges hold no feedback edge where its loop closes."""


def say(text):
    print(f"loop: {text}", flush=True)


def conditions():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench needs {', '.join(missing)} from the sign-off command")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(), "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            "folder": folder, "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"]}


# Block fits

def band_position(where, code, folder):
    """Fine code that puts one coarse band on the channel, or the direction of the band that holds it."""
    rows = dco_fit.measure(where["header"], where["netlist"], [(code, fine) for fine in (0, 32, 64)], folder)
    empty, middle, full = (frequency for frequency, _ in rows)
    if CHANNEL_HZ >= empty:
        return None, -1
    if CHANNEL_HZ <= full:
        return None, 1
    fine = float(np.interp(1 / CHANNEL_HZ, [1 / empty, 1 / middle, 1 / full], [0, 32, 64]))
    return fine, 1 if fine > 32 else -1


def nearest_band(position, guess, steps=COARSE_WALK):
    """Coarse code whose band holds the channel nearest mid-bank, and its fine position, walked to from a guess.

    The fine position falls as the coarse code rises, so the walk stops at the first band that lies no nearer.
    """
    code, best, seen = guess, None, set()
    for _ in range(steps):
        if code in seen or not 0 <= code <= 127:
            break
        seen.add(code)
        fine, direction = position(code)
        if fine is not None:
            if best is not None and abs(fine - 32) >= abs(best[1] - 32):
                break
            best = (code, fine)
        elif best is not None:
            break
        code += direction
    if best is None:
        raise BenchError(f"no coarse code within {steps} of {guess} holds {CHANNEL_HZ / 1e6:.1f} MHz inside its fine range")
    return best


def tune_dco(where):
    """Coarse and fine codes for the channel, and the period law around them, from short DCO transients."""
    folder = where["folder"] / "dco"
    probes = dco_fit.measure(where["header"], where["netlist"], [(code, 32) for code in COARSE_PROBES], folder)
    frequencies = np.array([frequency for frequency, _ in probes])
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("the DCO frequency does not fall with the coarse code")
    if not frequencies[-1] < CHANNEL_HZ < frequencies[0]:
        raise BenchError(f"coarse codes {COARSE_PROBES[0]} to {COARSE_PROBES[-1]} do not bracket the channel")
    guess = int(round(np.interp(1 / CHANNEL_HZ, 1 / frequencies, COARSE_PROBES)))

    # Walk to the band nearest mid-bank
    coarse, fine = nearest_band(lambda code: band_position(where, code, folder), guess)
    say(f"DCO band coarse {coarse}, channel near fine {fine:.1f}")
    return {"coarse": coarse, "fine": int(round(fine))}


def channel_law(dco, edges):
    """Preset and period law of the ring on the channel, from the edge fit started like the loop.

    The short decks started with every node at 0 V gave a fine gain 30% low at ff, so the loop's gain,
    preset and the settling run's law all come from the edge fit.
    """
    gain, period = edges["ring_gain"], edges["period"]
    fine = int(round(dco["fine"] + (CHANNEL_HZ - 1 / period) / gain))
    if not 0 <= fine <= 64:
        raise BenchError(f"the ring runs at {1e-6 / period:.3f} MHz from the loop's start on fine {dco['fine']}, "
                         f"and fine code {fine} for the channel lies outside the bank")
    fine_step = -gain * period ** 2
    return {"coarse": dco["coarse"], "fine": fine, "gain": gain, "duty": edges["duty"],
            "period": period + (fine - dco["fine"]) * fine_step, "fine_step": fine_step}


def gain_spread(figures, limit=GAIN_SPREAD):
    """Why the fine gains that the bench holds disagree, if they do: the largest over the smallest magnitude."""
    if len(figures) < 2 or not all(math.isfinite(value) and value < 0 for value in figures.values()):
        raise BenchError(f"the fine gains {figures} are not two or more negative figures")
    magnitudes = {name: abs(value) for name, value in figures.items()}
    high, low = max(magnitudes, key=magnitudes.get), min(magnitudes, key=magnitudes.get)
    ratio = magnitudes[high] / magnitudes[low]
    if ratio > 1 + limit:
        return ratio, [f"the fine gain of the {high} is {ratio:.3f} times that of the {low}, more than "
                       f"{1 + limit:.2f}"]
    return ratio, []


def power_up(name, node):
    """A rail that ramps from 0 V at the start of a run, as the tile's supply does at power-up.

    The ring then starts as silicon starts, with its open plates at the level their ties hold.
    """
    return f"{name} {node} 0 pwl(0 0 {POWER_UP_RAMP:.3g} {{vdd}})"


def edge_deck(text, wave, period, cycles=EDGE_CYCLES):
    """A DCO fit deck that starts like the loop and runs for several divider cycles."""
    changes = ((r"(?m)^\.options .*$", lambda line: line[0] + " klu" * ("klu" not in line[0].split())),
               (r"(?m)^save .*$", "save v(out) v(divclk)"),
               (r"(?m)^tran .*$", f"tran {period / 100:.4g} {cycles * period:.4g} 0 {period / 100:.4g}"),
               (r"(?m)^wrdata .*$", f"wrdata {wave} v(out) v(divclk)"))
    for pattern, line in changes:
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise BenchError(f"the DCO fit deck has {count} lines matching {pattern}")
    return text


def edge_run(where, coarse, fine, folder, cycles=EDGE_CYCLES):
    """Waveforms of the loaded ring at one code, started like the loop, and their CPU seconds."""
    period = 1 / CHANNEL_HZ
    wave = folder / f"edges_{fine}.txt"
    text = dco_fit.deck_text(where["header"], where["netlist"], dco_fit.buffer_cells(folder), coarse, fine, wave,
                             period=period)
    path = folder / f"edges_{fine}.sp"
    path.write_text(edge_deck(text, wave, period, cycles))
    try:
        _, seconds = ngspice.run(path)
        return read_wrdata(wave), seconds
    except (ngspice.SimulationError, WaveformError) as error:
        raise BenchError(f"edge fit at fine {fine}: {error}") from None


def settled_frequency(columns, vdd):
    time_s = columns["time"]
    start = EDGE_SETTLING_PERIODS / CHANNEL_HZ
    return loop_measure.mean_frequency(crossings(time_s, columns["v(out)"], vdd / 2), start, time_s[-1])


def fit_edges(where, dco):
    """Edge times, divider delay and fine gain of the loaded ring around its preset, started like the loop."""
    folder = where["folder"] / "edges"
    folder.mkdir(parents=True, exist_ok=True)
    columns, seconds = edge_run(where, dco["coarse"], dco["fine"], folder)

    time_s, out = columns["time"], columns["v(out)"]
    settled = time_s > EDGE_SETTLING_PERIODS / CHANNEL_HZ
    rise, fall = loop_measure.transition_times(time_s[settled], out[settled], float(out[settled].min()),
                                               float(out[settled].max()))
    dco_rising = crossings(time_s, out, where["vdd"] / 2)
    divider_rising = crossings(time_s, columns["v(divclk)"], where["vdd"] / 2)
    delay = loop_measure.divider_delay(dco_rising, divider_rising, dco_fit.LOAD_MODULUS)
    frequency = settled_frequency(columns, where["vdd"])
    try:
        _, duty, _ = dco_fit.cycle_figures(time_s[settled], out[settled], where["vdd"], settle_cycles=0)
    except WaveformError as error:
        raise BenchError(f"edge fit: {error}") from None

    # Fit the fine gain on the same start, one span either side of the preset. These runs are cut short,
    # because they give only a frequency and the ring settles within its first twelve periods.
    sides = []
    for fine in (max(dco["fine"] - EDGE_FINE_SPAN, 0), min(dco["fine"] + EDGE_FINE_SPAN, 64)):
        side, side_seconds = edge_run(where, dco["coarse"], fine, folder, EDGE_SIDE_CYCLES)
        sides.append((fine, settled_frequency(side, where["vdd"])))
        seconds += side_seconds
    gain = loop_measure.fine_slope(*sides)
    say(f"DCO at coarse {dco['coarse']} fine {dco['fine']} from the loop's start: {frequency / 1e6:.3f} MHz settled, "
        f"gain {gain / 1e6:.3f} MHz/LSB over fine {sides[0][0]} to {sides[1][0]}, "
        f"edges {rise * 1e12:.1f} ps rising and {fall * 1e12:.1f} ps falling (20-80%), divider delay "
        f"{delay * 1e12:.1f} ps ({seconds:.0f} s)")
    return {"rise": rise, "fall": fall, "divider_delay": delay, "period": 1 / frequency, "duty": duty, "cpu_s": seconds,
            "ring_gain": gain, "dco_rising": dco_rising, "divider_rising": divider_rising}


def fit_tdc(where):
    figures = tdc_fit.measure(where["header"], where["netlist"], where["folder"] / "tdc")
    step, offset = figures["step_s"], figures["offset_s"]
    if not 5e-12 < step < 100e-12:
        raise BenchError(f"TDC step {step * 1e12:.1f} ps is not a credible step")
    say(f"TDC step {step * 1e12:.2f} ps, offset {offset * 1e12:.1f} ps ({figures['cpu_s']:.0f} s)")
    return {"step": step, "offset": offset, "cpu_s": figures["cpu_s"]}


def fit_lock(tdc):
    return tdc["offset"] + (TARGET_CODE - 0.5) * tdc["step"]


# Loop design

def loop_design(dco, tdc):
    figures = gains.BlockFigures(dco_gain=dco["gain"], frequency=CHANNEL_HZ, tdc_step=tdc["step"])
    return gains.design(figures)


def model_blocks(dco, step, duty_error):
    return scenarios.Blocks(frequency=CHANNEL_HZ, dco_gain=dco["gain"], tdc_step=step, duty_error=duty_error,
                            stages=STAGES)


def close_at_first_action(m, logic):
    """Close the model's logic where the bench closes the loop, one edge after the first real code."""
    if m == PLANT_LATENCY + 1:
        logic.acquire_count = 0
        logic.closed_last = False


def closing_state(preset, code, stages=STAGES):
    """Hook that gives the model's logic the state of the run's logic where the run's loop closes.

    The run's logic holds its preset until the closing edge and first acts, one edge later, on the
    code read at that edge. That code times the cycle set by the divider's power-up state, which the
    logic cancels with an empty residue history, so it is not the phase error of the cycle. The model's
    first edge is the run's closing cycle, whose code it reads at edge PLANT_LATENCY. Ahead of that
    edge the hook clears the filter to the preset, restarts the gear and registers the error of the
    run's code in place of the target code that the model read before its first edge.
    """
    if isinstance(code, bool) or not float(code).is_integer() or not 0 <= code <= stages:
        raise BenchError(f"the code read where the loop closes, {code!r}, is not a TDC code")
    if CLOSE_AFTER + 1 != PLANT_LATENCY:
        raise BenchError(f"the run closes at edge {CLOSE_AFTER}, so its closing cycle is not the model's first edge")
    code = int(code)

    def hook(m, logic):
        if m != PLANT_LATENCY:
            return
        logic.closed_last, logic.acquire_count = False, 0
        logic.integrator, logic.fine, logic.fine_residue = preset << INTEGRATOR_FRACTION, preset, FINE_RESIDUE_START
        logic.saturated = code in (0, stages)
        if code == 0:
            logic.error = -logic.saturation
        elif code == stages:
            logic.error = logic.saturation
        else:
            moved = logic.error + ((code - logic.target) << ERROR_FRACTION)
            logic.error = min(max(moved, ERROR_LIMITS[0]), ERROR_LIMITS[1])

    return hook


def model_run(blocks, design, cycles, start, acquire_cycles, frequency_error=0.0, g_scale=1.0, d_offset=0.0,
              preset=32, before_edge=close_at_first_action, mu_g=MU_G, mu_d=0):
    return scenarios.lock(cycles, blocks, start_phase_error=start, frequency_error=frequency_error, preset=preset,
                          g_scale=g_scale, d_offset=d_offset, mu_g=mu_g, mu_d=mu_d, delay=RESIDUE_DELAY, gains=design,
                          acquire=acquire_cycles, before_edge=before_edge)


def window_ppm(phase_error, cycles=FREQUENCY_CYCLES):
    """Mean frequency error over the last cycles from the drift of the phase error (late is slow)."""
    return -(phase_error[-1] - phase_error[-1 - cycles]) / (cycles * REFERENCE_PERIOD) * 1e6


def acquisition_cycles(blocks, design, cycles=SETTLE_CYCLES):
    """Gear cycles that bring the model's last-window frequency nearest the channel from either sign of start.

    The fewest cycles win a tie. A count whose window leaves the lock window is never taken.
    """
    misses = {}
    for count in ACQUIRE_CHOICES:
        worst = 0.0
        for start in (SETTLE_START_AIM, -SETTLE_START_AIM):
            errors = model_run(blocks, design, cycles, start, count).phase_error
            if np.any(np.abs(errors[-FREQUENCY_CYCLES - 1:]) >= LOCK_LIMIT):
                worst = math.inf
            worst = max(worst, abs(window_ppm(errors)))
        misses[count] = worst
    best = min(misses, key=lambda count: (misses[count], count))
    if not misses[best] <= ACQUIRE_PPM:
        say(f"the model misses the channel by {misses[best]:.0f} ppm over its last {FREQUENCY_CYCLES} cycles at best")
    return best, misses[best]


def loop_presets(dco, tdc, design, acquire_cycles, frequency=CHANNEL_HZ):
    def shifts(code):
        first, first_shift, second, second_shift = code.fields
        return (first_shift if first else None, second, second_shift)

    duty_steps = (dco["duty"] - 0.5) * dco["period"] / tdc["step"]
    return {"frequency_hz": frequency, "coarse": dco["coarse"], "fine": dco["fine"], "kp": shifts(design.kp_code),
            "ki": shifts(design.ki_code), "q0": TARGET_CODE, "g": dco["period"] / tdc["step"], "d": duty_steps,
            "mu_g": MU_G, "mu_d": 0, "residue_delay": RESIDUE_DELAY, "acquire_cycles": acquire_cycles}


# Decks

def ports(path, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} has no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word and word.lower() != "params:"]


def plain(port):
    """Top-level node of a port. XSPICE vectors take no brackets, so tdc_q[79] becomes tdc_q79."""
    return re.sub(r"\[(\d+)\]$", r"\1", port)


LOGIC_NODES = {"clk": "ref", "vdd": "vdd_logic", "vss": "0", "div_restart": "restart_d", "ret_sel": "sel_d"}
LOGIC_BUSES = (("fine", "fine_d"), ("coarse", "coarse_d"), ("div_mod", "mod_d"))


def logic_node(port):
    if port in LOGIC_NODES:
        return LOGIC_NODES[port]
    for bus, node in LOGIC_BUSES:
        match = re.fullmatch(rf"{bus}(\d+)", port)
        if match:
            return f"{node}{match[1]}"
    return plain(port)


def tdc_nodes():
    return " ".join(f"tdc_q{index}" for index in range(STAGES - 1, -1, -1))


def reference_lines(reference_delay):
    falling = FIRST_REFERENCE_EDGE + reference_delay
    return [
        "* reference through a kit driver; refbuf inverts, so its falling edge is the reference edge",
        f"vpulse ref_pulse 0 pulse({{vdd}} 0 {falling:.6g} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6g} {REFERENCE_PERIOD:.6g})",
        "xsource ref_pulse 0 0 vdd_source vdd_source ref_in sky130_fd_sc_hd__buf_4",
    ]


def transistor_lines(folder, cosim, with_tdc):
    """The whole loop on transistors, with the logic co-simulated."""
    logic = [logic_node(port) for port in ports(cosim, "ensclk_ctrl_cosim")]
    top = ROOT / "spice/ensclk_analog.spice"
    analog = ["0" if port == "vss" else plain(port) for port in ports(top, "ensclk_analog")]
    if not with_tdc:
        # Replace the detector by its input load, so the aiming probe runs several times faster
        text = re.sub(r"(?m)^xtdc .*$", "xtdc_start ref vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1\n"
                      "xtdc_stop ckr vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1", top.read_text())
        top = folder / "ensclk_analog_probe.spice"
        top.write_text(text)
    lines = [f".include {top}", "xana " + " ".join(analog) + " ensclk_analog",
             "* tile clock load", "xtile clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1",
             "xctrl " + " ".join(logic) + " ensclk_ctrl_cosim vsupply={vdd} tlogic=10p tedge=50p"]
    if not with_tdc:
        lines.append("* codes held low without the detector")
        lines += [f"vcode{index} tdc_q{index} 0 dc 0" for index in range(STAGES)]
    return lines, {"ref": "v(ref)", "feedback": "v(xana.ckr)", "dco": "v(xana.dco)", "divider": "v(xana.div_out)"}


def settle_lines(cosim, with_tdc, law):
    """The loop with the behavioural DCO and divider, every other block on transistors."""
    logic = [logic_node(port) for port in ports(cosim, "ensclk_settle_cosim")]
    codes = list(range(65))
    frequencies = [1 / (law["period"] + (code - law["fine"]) * law["fine_step"]) for code in codes]
    fine_sum = " + ".join(f"v(fine_d{index})" for index in range(64))
    lines = [
        "* behavioural DCO on the period law and edges fitted at this corner",
        f"bcontrol control 0 v = {{({fine_sum}) / vdd}}",
        "aoscillator control dco_state dco_law",
        f".model dco_law d_osc cntl_array=[{' '.join(map(str, codes))}]",
        f"+ freq_array=[{' '.join(f'{frequency:.9e}' for frequency in frequencies)}]",
        f"+ duty_cycle={law['duty']:.5f} init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "adco [ dco_state ] [ dco ] dco_edge",
        f".model dco_edge dac_bridge out_low=0 out_high={{vdd}} t_rise={law['rise'] / RAMP_SHARE:.4g} "
        f"t_fall={law['fall'] / RAMP_SHARE:.4g}",
        "",
        "* blocks of the loop on transistors; outbuf is left out, since it only loads the DCO",
        "xrefbuf ref_in ref vdd_ref 0 refbuf",
        f"xtdc ref ckr {tdc_nodes()} vdd_tdc 0 tdc" if with_tdc else "* detector left out of the aiming probe",
        "xretimer dco divclk sel ckr vdd_ret 0 retimer",
        *(f"xwire_tdc_q{index} tdc_q{index} 0 sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25 MF=1 m=1"
          for index in range(STAGES) if with_tdc),
        "xbuf_sel sel_d 0 0 vdd_buf vdd_buf sel sky130_fd_sc_hd__buf_2",
        *(f"xwire_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1 m=1" for node, side in WIRE_LOADS),
        "xctrl " + " ".join(logic) + f" ensclk_settle_cosim vsupply={{vdd}} tlogic=10p tedge=50p "
        f"tdivider={law['tdivider']:.4g}",
    ]
    if not with_tdc:
        lines.append("* codes held low without the detector")
        lines += [f"vcode{index} tdc_q{index} 0 dc 0" for index in range(STAGES)]
    return lines, {"ref": "v(ref)", "feedback": "v(ckr)", "dco": "v(dco)", "divider": "v(divclk)"}


def logic_include(cosim, folder):
    """Copy of the co-simulation subcircuit that names its Icarus image relative to the deck's folder

    ngspice lowercases the strings of a model card, so an absolute path with capitals would not be
    found. The run folders below the bench's own folder have lowercase names.
    """
    text = Path(cosim).read_text()
    found = re.findall(r'sim_args=\["([^"]+)"\]', text)
    if len(found) != 1:
        raise BenchError(f"{cosim} does not name one Icarus image")
    relative = os.path.relpath(Path(cosim).parent / found[0], folder)
    if relative != relative.lower():
        raise BenchError(f"the Icarus image {relative} has capitals, which ngspice would lowercase")
    path = Path(folder) / "logic.spice"
    path.write_text(text.replace(f'sim_args=["{found[0]}"]', f'sim_args=["{relative}"]'))
    return path


def deck(where, kind, cosim, stop, reference_delay, name, with_tdc=True, law=None):
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "transistor":
        body, probes = transistor_lines(folder, cosim, with_tdc)
        supplies, options = SUPPLIES, TRANSISTOR_OPTIONS
    else:
        body, probes = settle_lines(cosim, with_tdc, law)
        supplies = tuple(supply for supply in SUPPLIES if supply not in ("vdd_dco", "vdd_div", "vdd_out"))
        options = SETTLE_OPTIONS
    saved = " ".join([*probes.values(), *(f"i(v{supply})" for supply in supplies)])
    cells = ngspice.write_kit_cells(folder, KIT_CELLS)
    lines = [
        f"ensclk loop {name}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {cells}",
        f".include {logic_include(cosim, folder)}",
        f".options {options}",
        "",
        "* supplies, one a block for the power breakdown",
        *(power_up(f"v{supply}", supply) for supply in supplies),
        power_up("vlogic", "vdd_logic"),
        power_up("vsource", "vdd_source"),
        "",
        *reference_lines(reference_delay),
        "",
        *body,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {TIME_STEP / 4:.3g} {stop:.6g} 0 {TIME_STEP:.3g}",
        f"wrdata {name}.txt {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, probes, supplies


def build_logic(where, values, kind):
    folder = where["folder"] / f"logic_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "presets.vh").write_text(cosim_presets.presets(**values))
    command = ["bash", str(ROOT / "benches/cosim/build.sh"), str(folder), str(folder / "presets.vh")]
    run = subprocess.run(command + ["settle"] * kind.startswith("settle"), capture_output=True, text=True)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the logic did not compile, see {folder / 'build.log'}")
    return folder / ("ensclk_settle_cosim.spice" if kind.startswith("settle") else "ensclk_ctrl_cosim.spice")


def stop_time(delay, cycles):
    """End of a run that reads the codes of cycles feedback edges from the closing one on."""
    return FIRST_REFERENCE_EDGE + delay + (CLOSE_AFTER + cycles + 0.5) * REFERENCE_PERIOD


# Running

REVERSAL = re.compile(r"Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 50e-12


def reversals(text):
    """Steps that ngspice took back after Icarus had run past them, and the largest of them.

    The logic then sees its next input up to that much late. It acts only on clk and on codes that
    have settled nanoseconds before clk, so a step of a few picoseconds changes nothing.
    """
    gaps = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    return len(gaps), max(gaps, default=0.0)


def start(path):
    try:
        return ngspice.start(path)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def finish(path, process):
    """Wait for a co-simulation, check it, and return its waveforms and CPU seconds."""
    try:
        text, seconds = ngspice.finish(path, process, ignore=REVERSAL.pattern)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    count, largest = reversals(text)
    if largest > REVERSAL_LIMIT:
        raise BenchError(f"ngspice took back {largest * 1e12:.0f} ps after the logic had run past it in {path.name}")
    if count:
        say(f"{path.name}: {count} steps taken back behind the logic, the largest {largest * 1e12:.1f} ps")
    return read_wrdata(path.with_suffix(".txt")), seconds


def simulate(path):
    return finish(path, start(path))


# Measurement

def read_log(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != columns or not all(re.fullmatch(r"-?\d+", word) for word in words):
            raise BenchError(f"{path}: unreadable line {line!r}")
        rows.append([int(word) for word in words])
    if not rows:
        raise BenchError(f"{path} is empty")
    return np.array(rows, float)


def cycles_of(path, wave, probes, vdd):
    level = vdd / 2
    found = {name: crossings(wave["time"], wave[probe], level) for name, probe in probes.items()}
    launches = read_log(path.parent / "launches.log", 3)
    launches[:, 0] *= 1e-12
    codes = read_log(path.parent / "codes.log", 6)
    codes[:, 0] *= 1e-12
    cycles = loop_measure.divider_cycles(found["divider"], found["dco"], launches)
    loop_measure.attach_edges(cycles, found["ref"], found["feedback"], codes[:, :2])
    cycles = [cycle for cycle in cycles if np.isfinite(cycle.reference) and np.isfinite(cycle.feedback) and np.isfinite(cycle.period)]
    if len(cycles) < 2:
        raise BenchError(f"{path.name} gave fewer than two complete divider cycles")
    return cycles, found, codes


def closing_cycle(cycles, codes):
    """Index of the first cycle whose code is read after the edge that closes the loop.

    The loop first acts on the code read at that edge, whose cycle was set by the divider's own start
    and has no launch to measure it by. The cycle after it still runs on the preset, so the runs
    start from it.
    """
    if codes.shape[0] <= CLOSE_AFTER + 1:
        raise BenchError(f"the logic read {codes.shape[0]} codes, too few to close the loop")
    read, following = codes[CLOSE_AFTER, 0], codes[CLOSE_AFTER + 1, 0]
    found = [index for index, cycle in enumerate(cycles) if abs(cycle.code_time - following) < 1e-12]
    if len(found) != 1 or any(cycle.code_time <= read for cycle in cycles[found[0]:]):
        raise BenchError(f"no single cycle has its code read at {following * 1e9:.3f} ns, after the loop closes")
    return found[0]


def first_move(codes, closing, preset):
    """First change of the fine code from its preset after the closing edge, or 0."""
    after = codes[codes[:, 0] > closing]
    moved = after[after[:, 2] != preset]
    return float(moved[0, 2] - preset) if moved.size else 0.0


def carried_move(codes, preset, latency=LOGIC_LATENCY):
    """Move of the fine code from its preset once the logic has acted on the closing cycle's code.

    The logic's first move answers the code read at the closing edge, whose cycle the divider's start
    set and whose residue history was empty, so its sign need not be the start error's. The closing
    cycle's code, the next one, is the first that carries the start error, and the fine code logged
    latency edges after it holds the answer to it.
    """
    row = CLOSE_AFTER + 1 + latency
    if codes.shape[0] <= row:
        raise BenchError(f"the logic logged {codes.shape[0]} codes, too few to see its answer to the start error")
    return float(codes[row, 2] - preset)


def correction_sign(error, fine_move):
    """+1 when the fine code moved against the phase error (a late edge lowers it), -1 when with it, 0 for no move."""
    if not (math.isfinite(error) and math.isfinite(fine_move)):
        raise BenchError("the correction sign needs a finite error and fine-code move")
    if error == 0 or fine_move == 0:
        return 0
    return 1 if (fine_move < 0) == (error > 0) else -1


def start_failures(error, floor):
    """Why a transistor-run start cannot show its first correction, if it cannot.

    A start outside the lock window is printed and left to its row, so that the other rows of the
    run are still measured.
    """
    if not abs(error) > floor:
        return [f"the transistor run starts {error * 1e12:.1f} ps from lock, inside the "
                f"{floor * 1e12:.1f} ps below which its first correction rounds to no move"]
    return []


def supply_power(wave, supplies, vdd, begin, end):
    """Mean power of each supply over a window. ngspice gives a source's current flowing into its + node."""
    return {supply: loop_measure.mean_power(wave["time"], [-wave[f"i(v{supply})"]], vdd, begin, end)
            for supply in supplies}


def probe_state(path, wave, probes, vdd):
    """Cycles of an open-loop probe, the index of its closing cycle and its DCO edges."""
    cycles, found, codes = cycles_of(path, wave, probes, vdd)
    return {"cycles": cycles, "found": found, "codes": codes, "closing": closing_cycle(cycles, codes)}


def step_aim(step, least=STEP_LEAST, codes=STEP_AIM_CODES):
    """Start error of the step run: early by enough codes that a miss of a few still leaves a step of eight.

    The early side has 66 codes of line below the lock point and the late side only 14, so the step is
    taken early.
    """
    if not step > 0:
        raise BenchError("the step run's aim needs a positive TDC step")
    return -max(least + 2 * step, codes * step)


def step_failures(error, step, codes=None, least=STEP_LEAST, count=STEP_LEAST_CODES, stages=STAGES):
    """Why the step run's start cannot judge the model, if it cannot: too small, or read at an end of the line."""
    size = max(least, count * step)
    failures = []
    if not abs(error) >= size:
        failures.append(f"the step run starts {error * 1e12:.1f} ps from lock, less than {size * 1e12:.0f} ps "
                        f"({count} codes of {step * 1e12:.1f} ps, and at least {least * 1e12:.0f} ps)")
    ends = [] if codes is None else [code for code in codes if not 0 < code < stages]
    if ends:
        failures.append(f"the step run read {len(ends)} saturated codes in its tracked cycles, so its start is "
                        f"not on the line")
    return failures


def transistor_aim(floor, window=TRANSISTOR_WINDOW, aim=TRANSISTOR_START_AIM, margin=TRANSISTOR_FLOOR_MARGIN,
                   top=TRANSISTOR_TOP_MARGIN):
    """Start error to aim the transistor run at: near aim, clear of the floor where the floor is high, and
    top below the window's end."""
    target = max(aim, min(floor + margin, (floor + window[1]) / 2, window[1] - top))
    if not window[0] <= target <= window[1] - top or target <= floor:
        raise BenchError(f"no start between the floor of {floor * 1e12:.1f} ps and {(window[1] - top) * 1e12:.0f} ps")
    return target


def window_failures(error, window=TRANSISTOR_WINDOW):
    """Why the ten-cycle run's start lies outside its window, if it does."""
    if not window[0] <= error <= window[1]:
        return [f"the ten-cycle run starts {error * 1e12:.1f} ps from lock, outside {window[0] * 1e12:.0f} to "
                f"{window[1] * 1e12:.0f} ps"]
    return []


def ring_duty_error(settle_duty, rise, fall, share=RAMP_SHARE):
    """Duty error of the loop on transistors, from the settling probe's and the ring's own edges.

    The behavioural DCO's linear ramps cross mid-supply half a ramp after their edges, and the rising
    ramp is the longer, so the settling loop's falling path reads (t_rise - t_fall) / 2 early against
    the ring's.
    """
    if not all(math.isfinite(value) for value in (settle_duty, rise, fall)) or min(rise, fall) <= 0:
        raise BenchError("the ring's duty error needs a finite probe figure and positive edge times")
    return settle_duty + (rise - fall) / (2 * share)


# Aim

@dataclasses.dataclass
class Timeline:
    """What fixes the closing cycle of a run before its loop acts.

    dco holds the rising DCO edges and first the index of the one that the divider's first edge
    follows, by divider_delay. launches holds rows (time, modulus, accumulator), and code_times and
    references the logic's and the reference's rising edges, all at the run's own reference delay.
    retimer is the delay from the DCO edge after a divider edge to the feedback edge on the rising
    path, and modulus the divide before the logic's first launch.
    """

    dco: np.ndarray
    first: int
    divider_delay: float
    launches: np.ndarray
    code_times: np.ndarray
    references: np.ndarray
    retimer: float
    duty: float
    modulus: int


def timeline_from(dco, divider, launches, code_times, references, retimer, duty, modulus):
    """A timeline from edge times, checked, with the divider's first edge after the first DCO edge.

    The divider's output glitches while the rails ramp, before the ring's first edge, so that edge
    does not start a count.
    """
    def edges(name, values, least=2):
        array = np.asarray(values, float)
        if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
            raise BenchError(f"the aim needs at least {least} rising {name} times")
        return array

    dco, divider = edges("DCO edge", dco), edges("divider edge", divider, 1)
    code_times, references = edges("logic edge", code_times, CLOSE_AFTER + 2), edges("reference edge", references)
    launches = np.asarray(launches, float)
    if launches.ndim != 2 or launches.shape[1] != 3 or launches.shape[0] < 1 or not np.all(np.isfinite(launches)):
        raise BenchError("the aim needs launch rows of time, modulus and accumulator")
    if not (math.isfinite(retimer) and retimer > 0 and math.isfinite(duty)):
        raise BenchError("the aim needs a positive retimer delay and a finite duty error")
    if isinstance(modulus, bool) or not float(modulus).is_integer() or not 2 <= modulus <= 16:
        raise BenchError(f"the first divide {modulus!r} is not a divider ratio")
    started = divider[divider > dco[0]]
    if started.size == 0:
        raise BenchError("no divider edge follows the first DCO edge")
    first = int(np.searchsorted(dco, started[0]) - 1)
    return Timeline(dco, first, float(started[0] - dco[first]), launches, code_times, references, float(retimer),
                    float(duty), int(modulus))


def scaled(timeline, ratio):
    """The timeline of a ring whose period is ratio times longer, started at the same edge."""
    if not (math.isfinite(ratio) and 0.9 < ratio < 1.1):
        raise BenchError(f"a period ratio of {ratio!r} is no fine-code change")
    dco = timeline.dco[0] + (timeline.dco - timeline.dco[0]) * ratio
    return dataclasses.replace(timeline, dco=dco)


def extended(dco, end, count=10):
    """DCO edges carried on past end with the mean period of the last count edges."""
    period = float(np.mean(np.diff(dco[-count:])))
    if not period > 0:
        raise BenchError("the DCO edges have no period to carry on with")
    if dco[-1] >= end:
        return dco
    more = int(math.ceil((end - dco[-1]) / period)) + 1
    return np.concatenate([dco, dco[-1] + period * np.arange(1, more + 1)])


def predict_start(timeline, delay, lock, close_after=CLOSE_AFTER, setup=LAUNCH_SETUP):
    """Start error of a run moved by delay, and the least clearance between a launch and a divider edge.

    Moving the reference moves the logic's launches and code edges, while the divider counts from its
    own first edge. Each divider edge takes the launch that arrived setup before it, so a launch that
    crosses a divider edge moves every later edge by a DCO period. The feedback edge, its reference and
    its code follow the measurement's own rules, and the error is the cancelled delay against lock.
    """
    launches = timeline.launches + [delay, 0.0, 0.0]
    code_times, references = timeline.code_times + delay, timeline.references + delay
    closing_code = code_times[close_after + 1]
    dco = extended(timeline.dco, closing_code + 2 * REFERENCE_PERIOD)
    index, clearance = timeline.first, math.inf
    while True:
        edge = dco[index] + timeline.divider_delay
        for launch in launches[:, 0]:
            # Measure a launch against the window from setup before the edge to the edge itself
            if launch < edge - setup:
                clearance = min(clearance, edge - setup - launch)
            elif launch > edge:
                clearance = min(clearance, launch - edge)
            else:
                clearance = 0.0
        arrived = np.flatnonzero(launches[:, 0] < edge - setup)
        latched = launches[arrived[-1]] if arrived.size else None
        following = index + (int(latched[1]) if latched is not None else timeline.modulus)
        if following + 1 >= dco.size:
            raise BenchError("the DCO edges end before the closing cycle")
        if latched is not None:
            residue = latched[2] / 2 ** loop_measure.FRACTION_BITS
            sel = int(residue >= 0.5)
            end = dco[following] + timeline.divider_delay
            launch = dco[np.searchsorted(dco, end, side="right")]
            period = float(np.mean(np.diff(dco[index + 1:following + 1])))
            feedback = launch + timeline.retimer + sel * (period / 2 + timeline.duty)
            if feedback > closing_code:
                raise UnclosedError(f"no feedback edge of the run moved by {delay * 1e12:.0f} ps falls before "
                                 f"its logic edge at {closing_code * 1e9:.3f} ns")
            if feedback > code_times[close_after]:
                earlier = references[references < feedback]
                if earlier.size == 0:
                    raise BenchError(f"no reference edge comes before the feedback edge at {feedback * 1e9:.3f} ns")
                reference = earlier[-1]
                error = feedback - reference + (residue - sel / 2) * period - timeline.duty * sel - lock
                return float(error), float(clearance)
        index = following


def aim_delay(timeline, lock, target, low, high, delays=REFERENCE_DELAYS, grid=DELAY_GRID,
              clearance=LAUNCH_CLEARANCE):
    """Reference delay whose start lies nearest target within low to high, every launch clear of the divider.

    The search runs over a whole reference period of delays, so that a start one DCO period off, where a
    launch has crossed a divider edge, is found and passed over.
    """
    if not low <= target <= high:
        raise BenchError(f"the aim {target * 1e12:.1f} ps lies outside {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    best = None
    for delay in np.arange(delays[0], delays[1], grid):
        try:
            error, clear = predict_start(timeline, delay, lock)
        except UnclosedError:
            continue
        if low <= error <= high and clear >= clearance:
            miss = abs(error - target)
            if best is None or miss < best[0]:
                best = (miss, float(delay), error, clear)
    if best is None:
        raise BenchError(f"no reference delay from {delays[0] * 1e9:.1f} to {delays[1] * 1e9:.1f} ns starts the run "
                         f"between {low * 1e12:.1f} and {high * 1e12:.1f} ps with every launch "
                         f"{clearance * 1e12:.0f} ps clear of the divider's edges")
    return best[1:]


def divider_start(dco, divider):
    """Time of the divider's first edge after the ring's first edge."""
    dco, divider = np.asarray(dco, float), np.asarray(divider, float)
    if dco.size < 1 or not np.all(np.isfinite(dco)) or not np.all(np.isfinite(divider)):
        raise BenchError("the divider's start needs finite DCO and divider edges")
    started = divider[divider > dco[0]]
    if started.size == 0:
        raise BenchError("no divider edge follows the first DCO edge")
    return float(started[0])


def start_failures_of_divider(name, measured, predicted, period):
    """Why a run's divider started away from where the aim put it, if it did, in DCO periods."""
    if not all(math.isfinite(value) for value in (measured, predicted, period)) or period <= 0:
        raise BenchError("the divider's start needs finite times and a positive period")
    if abs(measured - predicted) > period / 2:
        return [f"the {name}'s divider first gave an edge at {measured * 1e9:.2f} ns, where the aim put it at "
                f"{predicted * 1e9:.2f} ns, {(measured - predicted) / period:+.1f} DCO periods off"]
    return []


def probe_timeline(state, launches, retimer, duty, modulus):
    """Timeline of a run from its own waveforms and logs."""
    found = state["found"]
    return timeline_from(found["dco"], found["divider"], launches, state["codes"][:, 0], found["ref"], retimer, duty,
                         modulus)


def retimer_delay(cycles, dco_rising):
    """Median delay from the DCO edge after a divider edge to the feedback edge, over the rising-path cycles."""
    delays = []
    for cycle in cycles:
        launch = dco_rising[dco_rising > cycle.end]
        if cycle.sel == 0 and np.isfinite(cycle.feedback) and launch.size and launch[0] < cycle.feedback:
            delays.append(cycle.feedback - launch[0])
    if not delays:
        raise BenchError("no rising-path cycle gives the retimer's delay")
    return float(np.median(delays))


def launches_of(path):
    """Launch rows of a run, in seconds."""
    rows = read_log(Path(path).parent / "launches.log", 3)
    rows[:, 0] *= 1e-12
    return rows


def run_figures(path, wave, probes, vdd, step=None):
    """Cycles, errors against the run's own lock point, and what they rest on."""
    cycles, found, codes = cycles_of(path, wave, probes, vdd)
    closing = closing_cycle(cycles, codes)
    duty = loop_measure.duty_error(cycles, found["dco"])
    lock, step = loop_measure.lock_point(cycles[closing:], TARGET_CODE, STAGES, step=step)
    errors = loop_measure.phase_errors(cycles, duty, lock)
    flags = loop_measure.locked_flags(cycles, errors, LOCK_LIMIT)
    return {"cycles": cycles, "found": found, "codes": codes, "closing": closing, "duty": duty, "lock": lock,
            "step": step, "errors": errors, "flags": flags}


def preset_figures(run, preset):
    """When a closed run first moved off its preset, the ring's frequency until then, and its fine gain after."""
    codes, found = run["codes"], run["found"]
    held = loop_measure.held_until(codes, preset)
    frequency = loop_measure.whole_cycle_frequency(found["dco"], found["divider"], max(codes[0, 0], RING_SETTLING), held)
    gain, intervals = loop_measure.run_fine_gain(found["dco"], codes, held)
    return {"held": held, "frequency": frequency, "gain": gain, "intervals": intervals}


def logic_errors(cycles, codes, target=TARGET_CODE):
    """The logic's own cancelled error of each cycle in TDC steps, (q - q0) + g r' - d sel, from its code log.

    g and d are the taps logged with each cycle's code, in 1/256 and 1/64 of a step.
    """
    errors = []
    for cycle in cycles:
        rows = np.flatnonzero(np.abs(codes[:, 0] - cycle.code_time) < 1e-12)
        if len(rows) != 1 or not np.isfinite(cycle.code):
            raise BenchError(f"no single code row was logged at {cycle.code_time * 1e9:.3f} ns")
        g, d = codes[rows[0], 3] / 256, codes[rows[0], 4] / 64
        errors.append(cycle.code - target + g * (cycle.residue - cycle.sel / 2) - d * cycle.sel)
    return np.array(errors)


def lms_steps(values):
    """Steps of g and d in register units that the logic takes from the preset shifts, or none with LMS off."""
    if not values.get("lms", True):
        return 0, 0
    shifts = (values.get("mu_g"), values.get("mu_d"))
    if not all(isinstance(shift, int) and not isinstance(shift, bool) and 0 <= shift <= 3 for shift in shifts):
        raise BenchError(f"LMS step shifts {shifts} are not 2-bit fields")
    return 1 << shifts[0], 1 << shifts[1]


def agreement(run, blocks, design, acquire_cycles, values, frequency_error):
    """The model started from the run's state at its closing cycle, against the run's own errors.

    blocks hold the DCO gain, TDC step and duty error of the block fits, never figures read off the run
    that the model is compared with.
    """
    closing, errors = run["closing"], run["errors"]
    tracked = errors[closing:]
    g_scale = values["g"] / blocks.figures().g
    d_offset = values["d"] - blocks.duty_error / blocks.tdc_step

    # Start the model on the closing cycle with the error that the run's logic registered before it
    hook = closing_state(values["fine"], run["codes"][CLOSE_AFTER, 1])
    mu_g, mu_d = lms_steps(values)
    model = model_run(blocks, design, len(tracked), tracked[0], acquire_cycles, frequency_error, g_scale, d_offset,
                      values["fine"], before_edge=hook, mu_g=mu_g, mu_d=mu_d).phase_error
    return loop_measure.step_agreement(tracked, model, tracked[0]), model


def plot(where, run, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles, errors, flags = run["cycles"], run["errors"], run["flags"]
    times = np.array([cycle.feedback for cycle in cycles]) * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(-LOCK_LIMIT * 1e12, LOCK_LIMIT * 1e12, color="0.9", label="lock window")
    axis.axvline(times[run["closing"]], color="0.5", linestyle=":", label="loop closed")
    axis.plot(times, errors * 1e12, "o-", markersize=3, label="phase error")
    axis.plot(times[flags], errors[flags] * 1e12, "o", markersize=3, color="tab:green", label="locked cycle")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("cancelled phase error (ps)")
    axis.set_title(f"Settling run of the loop bench at {where['corner']}, 990.1 MHz\n"
                   "schematic, behavioural DCO and divider", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(where["folder"] / name)
    plt.close(figure)


def cpu_phases(seconds, total):
    """Print the CPU seconds of each phase, and what the phases leave out of the bench's total."""
    other = total - sum(seconds.values())
    for name, value in (seconds | {"other": other}).items():
        print(f"cpu_{name}_s = {value:.1f}")
    say("CPU minutes by phase: " + ", ".join(f"{name} {value / 60:.1f}" for name, value in seconds.items())
        + f", logic builds and measurement {other / 60:.1f}, total {total / 60:.1f}")


def main():
    where = conditions()
    say(f"corner {where['corner']}, folder {where['folder']}")
    failures = []

    # Fit the DCO, its edges and the TDC at this corner, side by side
    with ThreadPoolExecutor(2) as pool:
        tdc_run = pool.submit(fit_tdc, where)
        band = tune_dco(where)
        edges = fit_edges(where, band)
        tdc = tdc_run.result()
    dco = channel_law(band, edges)
    say(f"DCO preset coarse {dco['coarse']} fine {dco['fine']}, {1e-6 / dco['period']:.3f} MHz, gain "
        f"{dco['gain'] / 1e6:.3f} MHz/LSB and duty {dco['duty']:.3f} from the edge fit")
    fit_seconds = cpu.minutes() * 60
    phases = {"dco_fit": fit_seconds - tdc["cpu_s"] - edges["cpu_s"], "edge_fit": edges["cpu_s"], "tdc_fit": tdc["cpu_s"]}

    # Design the gains and the gear with the model
    design = loop_design(dco, tdc)
    peaking = gains.trim_spread(design)[2]
    began = time.process_time()
    acquire, model_ppm = acquisition_cycles(model_blocks(dco, tdc["step"], (dco["duty"] - 0.5) * dco["period"]), design)
    phases["model"] = time.process_time() - began
    values = loop_presets(dco, tdc, design, acquire)
    floor = loop_measure.correction_floor(design.kp_code.value, design.ki_code.value, tdc["step"])
    say(f"gains kp {design.kp_code.value:.5g} ki {design.ki_code.value:.5g} at damping {gains.TARGET_DAMPING}, "
        f"{design.bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB after trim, gear {acquire} cycles "
        f"({model_ppm:.0f} ppm in the model), "
        f"g {values['g']:.2f} steps, first-correction floor {floor * 1e12:.1f} ps")
    if peaking >= 2.0:
        raise BenchError(f"the gains peak {peaking:.2f} dB after trim")

    # Probe the settling loop open without the detector, for its duty error, divider delay and start
    law = edges | dco | {"tdivider": edges["divider_delay"] - BRIDGE_DELAY}
    if law["tdivider"] <= 0:
        raise BenchError(f"the divider delay {edges['divider_delay'] * 1e12:.0f} ps is below the bridges' own")
    probe_values = values | {"open_loop": True, "lms": False}
    settle_probe, settle_probes, _ = deck(where, "settle", build_logic(where, probe_values, "settle_probe"),
                                         stop_time(0.0, SETTLE_PROBE_CYCLES), 0.0, "settle_probe", with_tdc=False, law=law)
    settle_wave, settle_seconds = simulate(settle_probe)
    settle_state = probe_state(settle_probe, settle_wave, settle_probes, where["vdd"])
    duty = loop_measure.duty_error(settle_state["cycles"], settle_state["found"]["dco"])
    realized = loop_measure.follow_delay(settle_state["found"]["dco"], settle_state["found"]["divider"])
    law["tdivider"] += edges["divider_delay"] - realized
    say(f"settling probe: duty error {duty * 1e12:.1f} ps, divider delay {realized * 1e12:.1f} ps against "
        f"{edges['divider_delay'] * 1e12:.1f} ps fitted, so the run's digital delay is {law['tdivider'] * 1e12:.1f} ps "
        f"({settle_seconds:.0f} s)")
    phases["settle_probe"] = settle_seconds

    # Aim the step run on the ring's own start from the edge fit, with the probe's launches, logic edges and
    # retimer, since the divider of a closed run counts from power-up whatever the reference delay
    first_modulus = cosim_presets.channel(CHANNEL_HZ)[0]
    probe_launches = launches_of(settle_probe)
    retimer = retimer_delay(settle_state["cycles"], settle_state["found"]["dco"])
    ring_duty = ring_duty_error(duty, edges["rise"], edges["fall"])
    ring_start = timeline_from(edges["dco_rising"], edges["divider_rising"], probe_launches,
                               settle_state["codes"][:, 0], settle_state["found"]["ref"], retimer, ring_duty,
                               first_modulus)
    step_target = step_aim(tdc["step"])
    aim_spread = STEP_AIM_SPREAD * tdc["step"]
    step_delay, step_predicted, step_clearance = aim_delay(scaled(ring_start, dco["period"] / edges["period"]),
                                                           fit_lock(tdc), step_target, step_target - aim_spread,
                                                           step_target + aim_spread)
    fit_floor = loop_measure.correction_floor(design.kp_code.value, design.ki_code.value, tdc["step"])
    say(f"step run: aimed at {step_target * 1e12:.1f} ps on fine {values['fine']} with a ring duty error of "
        f"{ring_duty * 1e12:.1f} ps, reference moved {step_delay * 1e12:+.0f} ps for a start of "
        f"{step_predicted * 1e12:.1f} ps against the TDC fit's lock point, launches {step_clearance * 1e9:.2f} ns clear "
        f"of the divider's edges")
    run_values = values | {"close_after": CLOSE_AFTER, "d": duty / tdc["step"]}
    step_values = run_values | {"d": ring_duty / tdc["step"]}
    step_path, step_probes, _ = deck(where, "transistor", build_logic(where, step_values, "transistor_step"),
                                     stop_time(step_delay, TRANSISTOR_CYCLES), step_delay, "transistor_step")
    began = time.time()
    step_wave, step_seconds = simulate(step_path)

    # Stop when the step run's divider started off the edge fit's, since every later aim rests on it
    step_ring = scaled(ring_start, dco["period"] / edges["period"])
    step_divider = divider_start(crossings(step_wave["time"], step_wave[step_probes["dco"]], where["vdd"] / 2),
                                 crossings(step_wave["time"], step_wave[step_probes["divider"]], where["vdd"] / 2))
    divider_failures = start_failures_of_divider("step run", step_divider,
                                                 step_ring.dco[step_ring.first] + step_ring.divider_delay, dco["period"])
    if divider_failures:
        raise BenchError(divider_failures[0])

    # Measure the step run against its own lock point, placed with the line's step, since a slope fitted on a
    # few codes scatters by a quarter at ss
    stepped = run_figures(step_path, step_wave, step_probes, where["vdd"], tdc["step"])
    step_closing = stepped["closing"]
    if len(stepped["cycles"]) < step_closing + TRANSISTOR_CYCLES:
        raise BenchError(f"the step run has {len(stepped['cycles']) - step_closing} cycles from its closing one, "
                         f"not {TRANSISTOR_CYCLES}")
    step_error = stepped["errors"][step_closing]
    step_codes = [cycle.code for cycle in stepped["cycles"][step_closing:step_closing + TRANSISTOR_CYCLES]]
    for index, (cycle, error) in enumerate(zip(stepped["cycles"], stepped["errors"])):
        say(f"step cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count} of {cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps"
            + ", loop closes" * (index == step_closing))
    stepped_preset = preset_figures(stepped, values["fine"])
    step_held, step_frequency = stepped_preset["held"], stepped_preset["frequency"]
    transistor_fine = int(round(values["fine"] + (CHANNEL_HZ - step_frequency) / edges["ring_gain"]))
    say(f"step run: start {step_error * 1e12:.1f} ps ({step_error / tdc['step']:+.1f} codes, predicted "
        f"{step_predicted * 1e12:.1f} ps against the TDC fit's lock point) against its own lock point "
        f"{stepped['lock'] * 1e12:.1f} ps ({(stepped['lock'] - fit_lock(tdc)) * 1e12:+.1f} ps from the TDC fit's), "
        f"duty error {stepped['duty'] * 1e12:.1f} ps, ring at {step_frequency / 1e6:.3f} MHz on fine {values['fine']}, "
        f"so the ten-cycle run takes fine {transistor_fine} ({step_seconds:.0f} s)")
    failures += step_failures(step_error, tdc["step"], step_codes)
    if not 0 <= transistor_fine <= 64:
        raise BenchError(f"the ten-cycle run's fine preset {transistor_fine} lies outside the bank")

    # Aim the ten-cycle run on the step run's own start, with its ring moved to the new preset. The lock point
    # of the aim takes every unsaturated code of the step run's ten cycles, because the few within 12 of 66
    # placed it 20 ps after the ten-cycle run's own at ss, where each code scatters by up to a step about the line.
    step_start = probe_timeline(stepped, launches_of(step_path),
                                retimer_delay(stepped["cycles"], stepped["found"]["dco"]), stepped["duty"],
                                first_modulus)
    step_start = dataclasses.replace(step_start, dco=step_start.dco[step_start.dco <= step_held])
    aim_lock, _ = loop_measure.lock_point(stepped["cycles"][step_closing:step_closing + TRANSISTOR_CYCLES], TARGET_CODE,
                                          STAGES, reach=STAGES, step=tdc["step"])
    base, _ = predict_start(step_start, 0.0, stepped["lock"])
    preset_frequency_aim = step_frequency + (transistor_fine - values["fine"]) * edges["ring_gain"]
    target = transistor_aim(fit_floor)
    shift, transistor_predicted, transistor_clearance = aim_delay(
        scaled(step_start, step_frequency / preset_frequency_aim), aim_lock - (step_error - base), target,
        max(TRANSISTOR_WINDOW[0], fit_floor), TRANSISTOR_WINDOW[1], delays=(REFERENCE_DELAYS[0] - step_delay,
                                                                           REFERENCE_DELAYS[1] - step_delay))
    transistor_delay = step_delay + shift
    transistor_values = run_values | {"fine": transistor_fine, "d": stepped["duty"] / tdc["step"]}
    say(f"ten-cycle run: aimed at {target * 1e12:.1f} ps against the step run's lock point from every code, "
        f"{aim_lock * 1e12:.1f} ps, reference moved {shift * 1e12:+.1f} ps from the step run's "
        f"for a start of {transistor_predicted * 1e12:.1f} ps, launches {transistor_clearance * 1e9:.2f} ns clear of "
        f"the divider's edges")

    # Aim the settling run on the probe's own start against the step run's lock point
    settle_lock = stepped["lock"] + SETTLE_LOCK_ALLOWANCE
    settle_start = probe_timeline(settle_state, probe_launches, retimer, duty, first_modulus)
    settle_delay, settle_predicted, settle_clearance = aim_delay(settle_start, settle_lock, SETTLE_START_AIM,
                                                                 SETTLE_START_LEAST, SETTLE_START_AIM + aim_spread)
    say(f"settling run: aimed at {SETTLE_START_AIM * 1e12:.0f} ps against the step run's lock point and "
        f"{SETTLE_LOCK_ALLOWANCE * 1e12:.0f} ps, reference moved {settle_delay * 1e12:+.0f} ps for a start of "
        f"{settle_predicted * 1e12:.1f} ps, launches {settle_clearance * 1e9:.2f} ns clear of the divider's edges")

    # Run the settling and ten-cycle runs side by side
    settle_path, settle_probes, _ = deck(where, "settle", build_logic(where, run_values, "settle"),
                                         stop_time(settle_delay, SETTLE_CYCLES), settle_delay, "settle", law=law)
    transistor_path, transistor_probes, supplies = deck(where, "transistor", build_logic(where, transistor_values, "transistor"),
                                                        stop_time(transistor_delay, TRANSISTOR_CYCLES), transistor_delay,
                                                        "transistor")
    settle_process, transistor_process = start(settle_path), start(transistor_path)
    transistor_wave, transistor_seconds = finish(transistor_path, transistor_process)
    settle_wave, settle_seconds = finish(settle_path, settle_process)
    say(f"step run {step_seconds / 60:.1f} min, settling run {settle_seconds / 60:.1f} min and ten-cycle run "
        f"{transistor_seconds / 60:.1f} min of CPU time, {(time.time() - began) / 60:.1f} min of wall time from the "
        f"step run's start")

    # Measure the settling run against its own lock point
    settle = run_figures(settle_path, settle_wave, settle_probes, where["vdd"])
    for index, (cycle, error, flag) in enumerate(zip(settle["cycles"], settle["errors"], settle["flags"])):
        say(f"settling cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count} of {cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps" + ", locked" * bool(flag)
            + ", loop closes" * (index == settle["closing"]))
    plot(where, settle, "lock.png")
    found = settle["found"]
    results = {
        "locked_cycles": loop_measure.trailing_run(settle["flags"]),
        "start_phase_error_ps": abs(settle["errors"][settle["closing"]]) * 1e12,
        "frequency_mhz": loop_measure.window_frequency(found["dco"], settle["cycles"], FREQUENCY_CYCLES) / 1e6,
        "settle_duty_error_ps": settle["duty"] * 1e12,
        "settle_tdc_step_ps": settle["step"] * 1e12,
        "settle_lock_point_ps": settle["lock"] * 1e12,
        "settle_final_error_ps": settle["errors"][-1] * 1e12,
        "settle_last20_mean_error_ps": float(np.mean(settle["errors"][-FREQUENCY_CYCLES:])) * 1e12,
        "settle_last20_logic_error_steps": float(np.mean(logic_errors(
            [cycle for cycle in settle["cycles"] if np.isfinite(cycle.code)][-FREQUENCY_CYCLES:], settle["codes"]))),
        "settle_divider_delay_ps": loop_measure.follow_delay(found["dco"], found["divider"]) * 1e12,
        "settle_final_fine": settle["codes"][-1, 2],
        "settle_final_g": settle["codes"][-1, 3] / 256,
        "settle_final_d": settle["codes"][-1, 4] / 64,
    }
    if results["start_phase_error_ps"] < SETTLE_START_LEAST * 1e12:
        failures.append(f"the settling run starts {results['start_phase_error_ps']:.0f} ps from lock, "
                        f"below {SETTLE_START_LEAST * 1e12:.0f} ps")

    # Measure the ten transistor cycles from the closing one against their own lock point
    transistor = run_figures(transistor_path, transistor_wave, transistor_probes, where["vdd"], tdc["step"])
    closing = transistor["closing"]
    ten = slice(closing, closing + TRANSISTOR_CYCLES)
    if len(transistor["cycles"]) < closing + TRANSISTOR_CYCLES:
        raise BenchError(f"the transistor run has {len(transistor['cycles']) - closing} cycles from its closing one, "
                         f"not {TRANSISTOR_CYCLES}")
    for index, (cycle, error) in enumerate(zip(transistor["cycles"], transistor["errors"])):
        say(f"transistor cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count} of {cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps"
            + ", loop closes" * (index == closing))
    counted = transistor["cycles"][ten]
    start_error = transistor["errors"][closing]
    moved = first_move(transistor["codes"], transistor["codes"][CLOSE_AFTER, 0], transistor_fine)
    carried = carried_move(transistor["codes"], transistor_fine)

    # Time the ring on its preset, from its settled start to the edge that launches the first correction
    transistor_preset = preset_figures(transistor, transistor_fine)
    held, preset_frequency, run_gain = (transistor_preset[name] for name in ("held", "frequency", "gain"))
    step_gain = stepped_preset["gain"]
    spread, spread_failures = gain_spread({"edge fit": edges["ring_gain"], "ten-cycle run": run_gain,
                                           "step run": step_gain})
    say(f"fine gains: {edges['ring_gain'] / 1e6:.3f} MHz/LSB from the edge fit started like the loop, "
        f"{run_gain / 1e6:.3f} over {transistor_preset['intervals']} cycles of the ten-cycle run and {step_gain / 1e6:.3f} over "
        f"{stepped_preset['intervals']} cycles of the step run from their first corrections, spread {spread:.3f}")
    failures += spread_failures
    power = supply_power(transistor_wave, supplies, where["vdd"], counted[0].start, counted[-1].end)
    results |= {
        "transistor_start_phase_error_ps": start_error * 1e12,
        "transistor_locked_cycles": int(np.count_nonzero(transistor["flags"][ten])),
        "transistor_counts_right": sum(cycle.count == cycle.commanded for cycle in counted),
        "transistor_correction_sign": correction_sign(start_error, carried),
        "transistor_fine_move": moved,
        "transistor_carried_move": carried,
        "transistor_floor_ps": fit_floor * 1e12,
        "transistor_last_error_ps": transistor["errors"][ten][-1] * 1e12,
        "transistor_lock_point_ps": transistor["lock"] * 1e12,
        "transistor_duty_error_ps": transistor["duty"] * 1e12,
        "transistor_preset_frequency_mhz": preset_frequency / 1e6,
        "transistor_held_until_ns": held * 1e9,
        "transistor_run_gain_mhz_per_lsb": run_gain / 1e6,
        "transistor_predicted_start_ps": transistor_predicted * 1e12,
        "step_start_phase_error_ps": step_error * 1e12,
        "step_start_codes": step_error / tdc["step"],
        "step_lock_point_ps": stepped["lock"] * 1e12,
        "step_aim_lock_point_ps": aim_lock * 1e12,
        "step_duty_error_ps": stepped["duty"] * 1e12,
        "step_aim_ps": step_target * 1e12,
        "step_predicted_start_ps": step_predicted * 1e12,
        "step_preset_fine": values["fine"],
        "transistor_aim_ps": target * 1e12,
        "transistor_preset_fine": transistor_fine,
        "settle_predicted_start_ps": settle_predicted * 1e12,
        "launch_clearance_ns": min(step_clearance, transistor_clearance, settle_clearance) * 1e9,
        "analog_power_mw": sum(power.values()) * 1e3,
        **{f"power_{supply.removeprefix('vdd_')}_mw": value * 1e3 for supply, value in power.items()},
    }
    failures += start_failures(start_error, fit_floor)
    failures += window_failures(start_error)
    failures += start_failures_of_divider("ten-cycle run", divider_start(transistor["found"]["dco"],
                                                                         transistor["found"]["divider"]),
                                          divider_start(stepped["found"]["dco"], stepped["found"]["divider"]),
                                          1 / step_frequency)

    # Start the model from the state of each run, with the DCO gain and TDC step of the block fits, and judge
    # it on the step run
    began = time.process_time()
    step_agreement, step_model = agreement(
        {**stepped, "errors": stepped["errors"][:step_closing + TRANSISTOR_CYCLES]},
        model_blocks(dco, tdc["step"], ring_duty), design, acquire, step_values, step_frequency / CHANNEL_HZ - 1)
    for index, (measured, modelled) in enumerate(zip(stepped["errors"][step_closing:], step_model)):
        say(f"step cycle {index:2d} from closing: run {measured * 1e12:7.1f} ps, model {modelled * 1e12:7.1f} ps")
    settle_agreement, _ = agreement(settle, model_blocks(dco, tdc["step"], duty), design, acquire, run_values,
                                    1 / (dco["period"] * CHANNEL_HZ) - 1)
    transistor_agreement, _ = agreement({**transistor, "errors": transistor["errors"][:closing + TRANSISTOR_CYCLES]},
                                        model_blocks(dco, tdc["step"], ring_duty), design, acquire,
                                        transistor_values, preset_frequency / CHANNEL_HZ - 1)
    phases["model"] += time.process_time() - began
    phases |= {"step": step_seconds, "settle": settle_seconds, "transistor": transistor_seconds}
    results |= {
        "step_agreement_pct": step_agreement,
        "settle_agreement_pct": settle_agreement,
        "transistor_agreement_pct": transistor_agreement,
        "step_preset_frequency_mhz": step_frequency / 1e6,
        "acquire_cycles": acquire,
        "damping": gains.TARGET_DAMPING,
        "peaking_after_trim_db": peaking,
        "preset_coarse": dco["coarse"],
        "preset_fine": values["fine"],
        "band_fine": band["fine"],
        "preset_law_frequency_mhz": 1e-6 / dco["period"],
        "band_fine_frequency_mhz": 1e-6 / edges["period"],
        "ring_gain_mhz_per_lsb": edges["ring_gain"] / 1e6,
        "step_run_gain_mhz_per_lsb": step_gain / 1e6,
        "gain_spread": spread,
        "dco_rise_ps": edges["rise"] * 1e12,
        "dco_fall_ps": edges["fall"] * 1e12,
        "divider_delay_ps": edges["divider_delay"] * 1e12,
        "tdc_step_ps": tdc["step"] * 1e12,
        "fit_lock_point_ps": fit_lock(tdc) * 1e12,
        "settle_probe_duty_error_ps": duty * 1e12,
        "ring_duty_error_ps": ring_duty * 1e12,
        "retimer_delay_ps": retimer * 1e12,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    cpu_phases(phases, cpu.minutes() * 60)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    cpu.print_at_exit()
    try:
        main()
    except (BenchError, dco_fit.FitError, tdc_fit.FitError, loop_measure.MeasureError, WaveformError, ValueError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
