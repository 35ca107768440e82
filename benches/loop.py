#!/usr/bin/env python3
"""ensclk transistor loop bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import dco_fit, loop_measure, tdc_fit  # noqa: E402
from benches.cosim import presets as cosim_presets  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import gains  # noqa: E402

CHANNEL_HZ = 990.1e6
REFERENCE_PERIOD = 10e-9
TARGET_CODE = 66
STAGES = 80
RUN_TIME = 0.5e-6
TIME_STEP = 20e-12
START_ERROR_AIM = 350e-12
PROBE_TIME = 45e-9
PROBE_TRIES = 3
FIRST_REFERENCE_EDGE = 6e-9
SUPPLIES = ("vdd_ref", "vdd_dco", "vdd_div", "vdd_ret", "vdd_tdc", "vdd_out", "vdd_buf")
COARSE_PROBES = (0, 16, 32, 48, 64, 80, 96, 112, 127)


class BenchError(RuntimeError):
    pass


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


# Block fit

def tune_dco(where):
    """Coarse and fine codes for the channel, and the DCO gain there, from short DCO transients."""
    folder = where["folder"] / "dco"
    probes = dco_fit.measure(where["header"], where["netlist"], [(code, 32) for code in COARSE_PROBES], folder)
    frequencies = np.array([frequency for frequency, _ in probes])
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("the DCO frequency does not fall with the coarse code")
    periods = 1 / frequencies
    guess = int(round(np.interp(1 / CHANNEL_HZ, periods, COARSE_PROBES)))
    candidates = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 127]
    rows = dco_fit.measure(where["header"], where["netlist"], [(code, fine) for code in candidates for fine in (0, 32, 64)],
                           folder)
    best = None
    for index, code in enumerate(candidates):
        empty, middle, full = (rows[3 * index + offset][0] for offset in range(3))
        if not full < CHANNEL_HZ < empty:
            continue
        fine = np.interp(1 / CHANNEL_HZ, [1 / empty, 1 / middle, 1 / full], [0, 32, 64])
        if best is None or abs(fine - 32) < abs(best[1] - 32):
            best = (code, fine)
    if best is None:
        raise BenchError(f"no coarse code near {guess} holds {CHANNEL_HZ / 1e6:.1f} MHz inside its fine range")
    coarse, fine = best[0], int(round(best[1]))
    around = dco_fit.measure(where["header"], where["netlist"], [(coarse, fine - 4), (coarse, fine), (coarse, fine + 4)], folder)
    gain = (around[2][0] - around[0][0]) / 8
    if not gain < 0:
        raise BenchError("the fine bank does not lower the frequency")
    fine = int(round(fine + (CHANNEL_HZ - around[1][0]) / gain))
    say(f"DCO preset coarse {coarse} fine {fine}, {around[1][0] / 1e6:.2f} MHz at fine {best[1]:.1f}, gain {gain / 1e6:.3f} MHz/LSB")
    return {"coarse": coarse, "fine": fine, "gain": gain, "duty": around[1][1]}


def fit_tdc(where):
    figures = tdc_fit.measure(where["header"], where["netlist"], where["folder"] / "tdc")
    step, offset = figures["step_s"], figures["offset_s"]
    if not 5e-12 < step < 100e-12:
        raise BenchError(f"TDC step {step * 1e12:.1f} ps is not a credible step")
    say(f"TDC step {step * 1e12:.2f} ps, offset {offset * 1e12:.1f} ps")
    return {"step": step, "offset": offset}


def loop_presets(dco, tdc, frequency=CHANNEL_HZ):
    figures = gains.BlockFigures(dco_gain=dco["gain"], frequency=frequency, tdc_step=tdc["step"])
    fields = gains.register_fields(figures)
    period_steps = 1 / frequency / tdc["step"]

    def shifts(field):
        first, first_shift, second, second_shift = field
        return (first_shift if first else None, second, second_shift)

    return {"frequency_hz": frequency, "coarse": dco["coarse"], "fine": dco["fine"], "kp": shifts(fields["kp"]),
            "ki": shifts(fields["ki"]), "q0": TARGET_CODE, "g": period_steps, "d": 0.0}


# Deck

def ports(path, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} has no .subckt {name}")
    return match[1].replace("\n+", " ").split()


def kit_cells(folder, names):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    text = (library / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = [re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text) for name in names]
    if not all(found):
        raise BenchError("a kit cell is missing from sky130_fd_sc_hd.spice")
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(match[0] for match in found) + "\n")
    return path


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


def deck(where, cosim, stop, reference_delay, name):
    logic = [logic_node(port) for port in ports(cosim, "ensclk_ctrl_cosim")]
    analog = ["0" if port == "vss" else plain(port) for port in ports(ROOT / "spice/ensclk_analog.spice", "ensclk_analog")]
    falling = FIRST_REFERENCE_EDGE + reference_delay
    lines = [
        f"ensclk loop {name}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {kit_cells(where['folder'], ['sky130_fd_sc_hd__buf_4', 'sky130_fd_sc_hd__buf_2'])}",
        f".include {ROOT / 'spice/ensclk_analog.spice'}",
        f".include {cosim}",
        ".options method=trap",
        "",
        "* supplies, one a block for the power breakdown",
        *(f"v{supply} {supply} 0 dc {{vdd}}" for supply in SUPPLIES),
        "vlogic vdd_logic 0 dc {vdd}",
        "vsource vdd_source 0 dc {vdd}",
        "",
        "* reference through a kit driver; refbuf inverts, so its falling edge is the reference edge",
        f"vpulse ref_pulse 0 pulse({{vdd}} 0 {falling:.6g} 100p 100p {REFERENCE_PERIOD / 2 - 100e-12:.6g} {REFERENCE_PERIOD:.6g})",
        "xsource ref_pulse 0 0 vdd_source vdd_source ref_in sky130_fd_sc_hd__buf_4",
        "",
        "* loop",
        "xana " + " ".join(analog) + " ensclk_analog",
        "xctrl " + " ".join(logic) + " ensclk_ctrl_cosim vsupply={vdd} tlogic=10p tedge=50p",
        "",
        "* tile clock load",
        "xtile clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1",
        "",
        "* ring start",
        ".ic v(xana.xdco.ring0)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(xana.ckr) v(xana.dco) v(xana.divclk) " + " ".join(f"i(v{supply})" for supply in SUPPLIES),
        f"tran {TIME_STEP / 4:.3g} {stop:.6g} 0 {TIME_STEP:.3g}",
        f"wrdata {name}.txt v(ref) v(xana.ckr) v(xana.dco) v(xana.divclk) " + " ".join(f"i(v{supply})" for supply in SUPPLIES),
        "quit",
        ".endc",
        ".end",
    ]
    path = where["folder"] / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def build_logic(where, values):
    folder = where["folder"] / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "presets.vh").write_text(cosim_presets.presets(**values))
    run = subprocess.run(["bash", str(ROOT / "benches/cosim/build.sh"), str(folder), str(folder / "presets.vh")],
                         capture_output=True, text=True)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the logic did not compile, see {folder / 'build.log'}")
    return folder / "ensclk_ctrl_cosim.spice"


def simulate(where, path):
    (where["folder"] / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(where["folder"]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", path.name], cwd=where["folder"], capture_output=True, text=True, env=environment)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = path.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"(?m)^(Error|ERROR)|simulation\(s\) aborted|Timestep too small", run.stdout + run.stderr):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    return read_wrdata(path.with_suffix(".txt")), seconds


# Measurement

def edges(wave, vdd):
    level = vdd / 2
    return {"reference": crossings(wave["time"], wave["v(ref)"], level),
            "feedback": crossings(wave["time"], wave["v(xana.ckr)"], level),
            "dco": crossings(wave["time"], wave["v(xana.dco)"], level),
            "divider": crossings(wave["time"], wave["v(xana.divclk)"], level)}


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


def cycles_of(where, wave, vdd):
    found = edges(wave, vdd)
    launches = read_log(where["folder"] / "launches.log", 3)
    launches[:, 0] *= 1e-12
    codes = read_log(where["folder"] / "codes.log", 2)
    codes[:, 0] *= 1e-12
    cycles = loop_measure.divider_cycles(found["divider"], found["dco"], launches)
    loop_measure.attach_edges(cycles, found["reference"], found["feedback"], codes)
    cycles = [cycle for cycle in cycles if np.isfinite(cycle.reference) and np.isfinite(cycle.feedback) and np.isfinite(cycle.period)]
    if len(cycles) < 4:
        raise BenchError("fewer than four complete divider cycles")
    return cycles, found


def start_error(where, cycles, found, tdc):
    """Phase error of the first complete cycle, from the TDC fit's lock point."""
    lock = tdc["offset"] + (TARGET_CODE + 0.5) * tdc["step"]
    try:
        duty = loop_measure.duty_error(cycles, found["dco"])
    except loop_measure.MeasureError:
        duty = 0.0
    return loop_measure.phase_errors(cycles[:1], duty, lock)[0]


def aim_reference(where, cosim, tdc):
    """Shift the reference so that the run starts about START_ERROR_AIM late of the lock point."""
    delay = 0.0
    for attempt in range(PROBE_TRIES):
        wave, seconds = simulate(where, deck(where, cosim, PROBE_TIME, delay, f"probe{attempt}"))
        cycles, found = cycles_of(where, wave, where["vdd"])
        error = start_error(where, cycles, found, tdc)
        say(f"probe {attempt}: reference delay {delay * 1e9:.3f} ns gives a start error of {error * 1e12:.0f} ps ({seconds:.0f} s)")
        if 0.7 * START_ERROR_AIM < error < 1.5 * START_ERROR_AIM:
            return delay
        delay = (delay - (START_ERROR_AIM - error)) % REFERENCE_PERIOD
        if delay > REFERENCE_PERIOD / 2:
            delay -= REFERENCE_PERIOD
    return delay


def figures(where, wave, cycles, found):
    duty = loop_measure.duty_error(cycles, found["dco"])
    lock, step = loop_measure.lock_point(cycles, TARGET_CODE, STAGES)
    errors = loop_measure.phase_errors(cycles, duty, lock)
    flags = loop_measure.locked_flags(cycles, errors)
    locked = loop_measure.trailing_run(flags)
    values = {"locked_cycles": locked, "start_phase_error_ps": abs(errors[0]) * 1e12, "duty_error_ps": duty * 1e12,
              "tdc_step_in_loop_ps": step * 1e12, "final_phase_error_rms_ps": float(np.sqrt(np.mean(errors[-20:] ** 2))) * 1e12}
    if locked >= 2:
        start, end = cycles[-locked].start, cycles[-1].end
        values["frequency_mhz"] = loop_measure.mean_frequency(found["dco"], start, end) / 1e6
        currents = [-wave[f"i(v{supply})"] for supply in SUPPLIES]
        values["analog_power_mw"] = loop_measure.mean_power(wave["time"], currents, where["vdd"], start, end) * 1e3
        for supply, current in zip(SUPPLIES, currents):
            block = supply.removeprefix("vdd_")
            values[f"power_{block}_mw"] = loop_measure.mean_power(wave["time"], [current], where["vdd"], start, end) * 1e3
    else:
        values["frequency_mhz"] = math.nan
        values["analog_power_mw"] = math.nan
    return values, errors, flags


def plot(where, cycles, errors, flags):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = np.array([cycle.feedback for cycle in cycles]) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, errors * 1e12, "o-", markersize=3, label="phase error")
    axis.plot(times[flags], errors[flags] * 1e12, "o", markersize=3, color="tab:green", label="locked cycle")
    axis.axhspan(-100, 100, color="0.9")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("cancelled phase error (ps)")
    axis.set_title(f"ensclk transistor loop, 990.1 MHz, corner {where['corner']}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(where["folder"] / "lock.png")
    plt.close(figure)


def main():
    where = conditions()
    say(f"corner {where['corner']}, folder {where['folder']}")

    # Fit the blocks at this corner
    dco = tune_dco(where)
    tdc = fit_tdc(where)
    values = loop_presets(dco, tdc)
    say(f"gains kp {values['kp']} ki {values['ki']}, g {values['g']:.2f} steps")
    cosim = build_logic(where, values)

    # Aim the start, then run the loop
    delay = aim_reference(where, cosim, tdc)
    wave, seconds = simulate(where, deck(where, cosim, RUN_TIME, delay, "loop"))
    say(f"transistor loop run took {seconds / 60:.1f} minutes of CPU time")

    # Measure
    cycles, found = cycles_of(where, wave, where["vdd"])
    results, errors, flags = figures(where, wave, cycles, found)
    for index, (cycle, error, flag) in enumerate(zip(cycles, errors, flags)):
        say(f"cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count}/{cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps" + ", locked" * bool(flag))
    plot(where, cycles, errors, flags)
    results["loop_cpu_minutes"] = seconds / 60
    results["reference_delay_ns"] = delay * 1e9
    results["preset_coarse"] = dco["coarse"]
    results["preset_fine"] = dco["fine"]
    results["dco_gain_mhz_per_lsb"] = dco["gain"] / 1e6
    results["tdc_step_ps"] = tdc["step"] * 1e12
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dco_fit.FitError, tdc_fit.FitError if hasattr(tdc_fit, "FitError") else BenchError,
            loop_measure.MeasureError, WaveformError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
