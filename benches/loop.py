#!/usr/bin/env python3
"""ensclk loop bench"""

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

from benches import dco_fit, loop_measure, tdc_fit  # noqa: E402
from benches.cosim import presets as cosim_presets  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402
from model import gains  # noqa: E402

CHANNEL_HZ = 990.1e6
REFERENCE_PERIOD = 10e-9
TARGET_CODE = 66
STAGES = 80
SETTLE_CYCLES = 34
TRANSISTOR_CYCLES = 10
TIME_STEP = 20e-12
SETTLE_START_AIM = 320e-12
TRANSISTOR_START_AIM = 150e-12
PROBE_TIME = 40e-9
PROBE_TRIES = 3
CLOSE_AFTER = 2
FIRST_REFERENCE_EDGE = 6e-9
TRANSISTOR_OPTIONS = "method=trap klu reltol=2e-3"
SETTLE_OPTIONS = "method=trap klu reltol=4e-3"
SUPPLIES = ("vdd_ref", "vdd_dco", "vdd_div", "vdd_ret", "vdd_tdc", "vdd_out", "vdd_buf")
COARSE_PROBES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
WIRE_LOADS = (("ref", 4), ("dco", 4), ("divclk", 3), ("ckr", 4))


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
    """Coarse and fine codes for the channel, and the period law around them, from short DCO transients."""
    folder = where["folder"] / "dco"
    probes = dco_fit.measure(where["header"], where["netlist"], [(code, 32) for code in COARSE_PROBES], folder)
    frequencies = np.array([frequency for frequency, _ in probes])
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("the DCO frequency does not fall with the coarse code")
    guess = int(round(np.interp(1 / CHANNEL_HZ, 1 / frequencies, COARSE_PROBES)))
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
            best = (code, fine, index)
    if best is None:
        raise BenchError(f"no coarse code near {guess} holds {CHANNEL_HZ / 1e6:.1f} MHz inside its fine range")
    coarse, fine = best[0], int(round(best[1]))
    around = dco_fit.measure(where["header"], where["netlist"], [(coarse, fine - 4), (coarse, fine), (coarse, fine + 4)], folder)
    gain = (around[2][0] - around[0][0]) / 8
    if not gain < 0:
        raise BenchError("the fine bank does not lower the frequency")
    fine = int(round(fine + (CHANNEL_HZ - around[1][0]) / gain))
    if not 0 <= fine <= 64:
        raise BenchError(f"fine code {fine} for the channel lies outside the bank")
    period = 1 / around[1][0] + (fine - int(round(best[1]))) * (1 / around[2][0] - 1 / around[0][0]) / 8
    band = [1 / rows[3 * best[2] + 1][0]]
    if best[2] + 1 < len(candidates):
        band.append(1 / rows[3 * (best[2] + 1) + 1][0])
    elif best[2] > 0:
        band.insert(0, 1 / rows[3 * (best[2] - 1) + 1][0])
    say(f"DCO preset coarse {coarse} fine {fine}, gain {gain / 1e6:.3f} MHz/LSB, duty {around[1][1]:.3f}")
    return {"coarse": coarse, "fine": fine, "gain": gain, "duty": around[1][1], "period": period,
            "fine_step": (1 / around[2][0] - 1 / around[0][0]) / 8, "band_step": abs(band[1] - band[0])}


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

    def shifts(field):
        first, first_shift, second, second_shift = field
        return (first_shift if first else None, second, second_shift)

    duty_steps = (dco["duty"] - 0.5) * dco["period"] / tdc["step"]
    return {"frequency_hz": frequency, "coarse": dco["coarse"], "fine": dco["fine"], "kp": shifts(fields["kp"]),
            "ki": shifts(fields["ki"]), "q0": TARGET_CODE, "g": dco["period"] / tdc["step"], "d": duty_steps,
            "mu_g": 3, "mu_d": 0}


# Decks

def ports(path, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)\n(?!\+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} has no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word and word.lower() != "params:"]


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
             "xctrl " + " ".join(logic) + " ensclk_ctrl_cosim vsupply={vdd} tlogic=10p tedge=50p",
             "* ring start", ".ic v(xana.xdco.n1)=0"]
    if not with_tdc:
        lines.append("* codes held low without the detector")
        lines += [f"vcode{index} tdc_q{index} 0 dc 0" for index in range(STAGES)]
    return lines, {"ref": "v(ref)", "feedback": "v(xana.ckr)", "dco": "v(xana.dco)", "divider": "v(xana.divclk)"}


def settle_lines(folder, cosim, with_tdc, law):
    """The loop with the behavioural DCO and divider, every other block on transistors."""
    logic = [logic_node(port) for port in ports(cosim, "ensclk_settle_cosim")]
    codes = list(range(65))
    frequencies = [1 / (law["period"] + (code - law["fine"]) * law["fine_step"]) for code in codes]
    fine_sum = " + ".join(f"v(fine_d{index})" for index in range(64))
    lines = [
        "* behavioural DCO on the period law fitted at this corner",
        f"bcontrol control 0 v = {{({fine_sum}) / vdd}}",
        "aoscillator control dco_state dco_law",
        f".model dco_law d_osc cntl_array=[{' '.join(map(str, codes))}]",
        f"+ freq_array=[{' '.join(f'{frequency:.9e}' for frequency in frequencies)}]",
        f"+ duty_cycle={law['duty']:.5f} init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "adco [ dco_state ] [ dco ] dco_edge",
        ".model dco_edge dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p",
        "",
        "* blocks of the loop on transistors; outbuf is left out, since it only loads the DCO",
        "xrefbuf ref_in ref vdd_ref 0 refbuf",
        f"xtdc ref ckr {tdc_nodes()} vdd_tdc 0 tdc" if with_tdc else "* detector left out of the aiming probe",
        "xretimer dco divclk sel ckr vdd_ret 0 retimer",
        "xbuf_sel sel_d 0 0 vdd_buf vdd_buf sel sky130_fd_sc_hd__buf_2",
        *(f"xwire_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1 m=1" for node, side in WIRE_LOADS),
        "xctrl " + " ".join(logic) + " ensclk_settle_cosim vsupply={vdd} tlogic=10p tedge=50p",
    ]
    if not with_tdc:
        lines.append("* codes held low without the detector")
        lines += [f"vcode{index} tdc_q{index} 0 dc 0" for index in range(STAGES)]
    return lines, {"ref": "v(ref)", "feedback": "v(ckr)", "dco": "v(dco)", "divider": "v(divclk)"}


def deck(where, kind, cosim, stop, reference_delay, name, with_tdc=True, law=None):
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    if kind == "transistor":
        body, probes = transistor_lines(folder, cosim, with_tdc)
    else:
        body, probes = settle_lines(folder, cosim, with_tdc, law)
    if kind == "transistor":
        supplies, options = SUPPLIES, TRANSISTOR_OPTIONS
    else:
        supplies, options = tuple(supply for supply in SUPPLIES if supply not in ("vdd_dco", "vdd_div", "vdd_out")), SETTLE_OPTIONS
    saved = " ".join([*probes.values(), *(f"i(v{supply})" for supply in supplies)])
    lines = [
        f"ensclk loop {name}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {kit_cells(folder, ['sky130_fd_sc_hd__buf_4', 'sky130_fd_sc_hd__buf_2'])}",
        f".include {cosim}",
        f".options {options}",
        "",
        "* supplies, one a block for the power breakdown",
        *(f"v{supply} {supply} 0 dc {{vdd}}" for supply in supplies),
        "vlogic vdd_logic 0 dc {vdd}",
        "vsource vdd_source 0 dc {vdd}",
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


def start(path):
    folder = path.parent
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log = open(path.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)


REVERSAL = re.compile(r"Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 50e-12


def reversals(text):
    """Steps that ngspice took back after Icarus had run past them, and the largest of them.

    The logic then sees its next input up to that much late. It acts only on clk and on codes that
    have settled nanoseconds before clk, so a step of a few picoseconds changes nothing.
    """
    gaps = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    return len(gaps), max(gaps, default=0.0)


def finish(path, process):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = path.with_suffix(".log")
    text = log.read_text()
    count, largest = reversals(text)
    if largest > REVERSAL_LIMIT:
        raise BenchError(f"ngspice took back {largest * 1e12:.0f} ps after the logic had run past it in {path.name}")
    if process.returncode or re.search(r"(?m)^(Error|ERROR)|simulation\(s\) aborted|Timestep too small", REVERSAL.sub("", text)):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    if count:
        say(f"{path.name}: {count} steps taken back behind the logic, the largest {largest * 1e12:.1f} ps")
    return read_wrdata(path.with_suffix(".txt")), usage.ru_utime + usage.ru_stime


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
    codes = read_log(path.parent / "codes.log", 5)
    codes[:, 0] *= 1e-12
    cycles = loop_measure.divider_cycles(found["divider"], found["dco"], launches)
    loop_measure.attach_edges(cycles, found["ref"], found["feedback"], codes[:, :2])
    cycles = [cycle for cycle in cycles if np.isfinite(cycle.reference) and np.isfinite(cycle.feedback) and np.isfinite(cycle.period)]
    if len(cycles) < 2:
        raise BenchError(f"{path.name} gave fewer than two complete divider cycles")
    return cycles, found, codes


def fit_lock(tdc):
    return tdc["offset"] + (TARGET_CODE - 0.5) * tdc["step"]


def duty_or_zero(cycles, found):
    try:
        return loop_measure.duty_error(cycles, found["dco"])
    except loop_measure.MeasureError:
        return 0.0


def aim(where, kind, cosim, tdc, target, law=None, window=(0.8, 1.4)):
    """Shift the reference so that the first complete cycle starts about target late of the lock point."""
    delay = 0.0
    for attempt in range(PROBE_TRIES):
        path, probes, _ = deck(where, kind, cosim, PROBE_TIME, delay, f"{kind}_probe{attempt}", with_tdc=False, law=law)
        wave, seconds = simulate(path)
        cycles, found, _ = cycles_of(path, wave, probes, where["vdd"])
        error = loop_measure.phase_errors(cycles[:1], duty_or_zero(cycles, found), fit_lock(tdc))[0]
        say(f"{kind} probe {attempt}: reference delay {delay * 1e9:.3f} ns, start error {error * 1e12:.0f} ps ({seconds:.0f} s)")
        if window[0] * target < error < window[1] * target:
            return delay
        delay = (delay - (target - error)) % REFERENCE_PERIOD
        if delay > REFERENCE_PERIOD / 2:
            delay -= REFERENCE_PERIOD
    return delay


def settle_figures(path, wave, probes, vdd):
    cycles, found, codes = cycles_of(path, wave, probes, vdd)
    duty = loop_measure.duty_error(cycles, found["dco"])
    lock, step = loop_measure.lock_point(cycles, TARGET_CODE, STAGES)
    errors = loop_measure.phase_errors(cycles, duty, lock)
    flags = loop_measure.locked_flags(cycles, errors)
    locked = loop_measure.trailing_run(flags)
    values = {"locked_cycles": locked, "start_phase_error_ps": abs(errors[0]) * 1e12,
              "settle_duty_error_ps": duty * 1e12, "settle_tdc_step_ps": step * 1e12,
              "settle_final_error_rms_ps": float(np.sqrt(np.mean(errors[-20:] ** 2))) * 1e12,
              "settle_final_fine": codes[-1, 2], "settle_final_g": codes[-1, 3] / 256, "settle_final_d": codes[-1, 4] / 64}
    if locked >= 2:
        values["frequency_mhz"] = loop_measure.mean_frequency(found["dco"], cycles[-locked].start, cycles[-1].end) / 1e6
    else:
        values["frequency_mhz"] = math.nan
    return values, cycles, errors, flags


def correction_sign(error, fine_move):
    """+1 when the fine code moved against the phase error (a late edge lowers it), -1 when with it, 0 for no move."""
    if not (math.isfinite(error) and math.isfinite(fine_move)):
        raise BenchError("the correction sign needs a finite error and fine-code move")
    if error == 0 or fine_move == 0:
        return 0
    return 1 if (fine_move < 0) == (error > 0) else -1


def transistor_figures(path, wave, probes, supplies, vdd, lock, preset):
    cycles, found, codes = cycles_of(path, wave, probes, vdd)
    duty = duty_or_zero(cycles, found)
    errors = loop_measure.phase_errors(cycles, duty, lock)
    counted = cycles[1:]
    right = sum(cycle.count == cycle.commanded for cycle in counted)
    after = codes[codes[:, 0] > cycles[0].feedback + 2 * REFERENCE_PERIOD]
    moved = (after[0, 2] - preset) if after.size else 0
    sign = correction_sign(errors[0], moved)
    currents = [-wave[f"i(v{supply})"] for supply in supplies]
    start, end = counted[0].start, counted[-1].end
    values = {"transistor_cycles": len(counted), "transistor_counts_right": right, "transistor_correction_sign": sign,
              "transistor_start_error_ps": errors[0] * 1e12, "transistor_last_error_ps": errors[-1] * 1e12,
              "transistor_fine_step": moved,
              "analog_power_mw": loop_measure.mean_power(wave["time"], currents, vdd, start, end) * 1e3}
    for supply, current in zip(supplies, currents):
        values[f"power_{supply.removeprefix('vdd_')}_mw"] = loop_measure.mean_power(wave["time"], [current], vdd, start, end) * 1e3
    return values, cycles, errors


def plot(where, cycles, errors, flags):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times = np.array([cycle.feedback for cycle in cycles]) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(-100, 100, color="0.9", label="lock window")
    axis.plot(times, errors * 1e12, "o-", markersize=3, label="phase error")
    axis.plot(times[flags], errors[flags] * 1e12, "o", markersize=3, color="tab:green", label="locked cycle")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("cancelled phase error (ps)")
    axis.set_title(f"ensclk settling run, 990.1 MHz, corner {where['corner']}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(where["folder"] / "lock.png")
    plt.close(figure)


def main():
    where = conditions()
    say(f"corner {where['corner']}, folder {where['folder']}")

    # Fit the DCO and the TDC at this corner, side by side
    with ThreadPoolExecutor(2) as pool:
        dco_fit_run, tdc_fit_run = pool.submit(tune_dco, where), pool.submit(fit_tdc, where)
        dco, tdc = dco_fit_run.result(), tdc_fit_run.result()
    values = loop_presets(dco, tdc)
    say(f"gains kp {values['kp']} ki {values['ki']}, g {values['g']:.2f} steps, d {values['d']:.2f} steps")

    # Aim and start the settling run, then aim and run the transistor run beside it
    run_values = values | {"close_after": CLOSE_AFTER}
    settle_logic = build_logic(where, run_values, "settle")
    transistor_logic = build_logic(where, run_values, "transistor")
    probe_values = values | {"open_loop": True}
    settle_delay = aim(where, "settle", build_logic(where, probe_values, "settle_probe"), tdc, SETTLE_START_AIM, dco,
                       window=(0.9, 1.3))
    settle_stop = FIRST_REFERENCE_EDGE + settle_delay + (SETTLE_CYCLES + 1) * REFERENCE_PERIOD
    settle_path, settle_probes, _ = deck(where, "settle", settle_logic, settle_stop, settle_delay, "settle", law=dco)
    began = time.time()
    settling = start(settle_path)
    transistor_delay = aim(where, "transistor", build_logic(where, probe_values, "transistor_probe"), tdc,
                           TRANSISTOR_START_AIM)
    stop = FIRST_REFERENCE_EDGE + transistor_delay + (TRANSISTOR_CYCLES + 3) * REFERENCE_PERIOD
    transistor_path, transistor_probes, transistor_supplies = deck(where, "transistor", transistor_logic, stop,
                                                                    transistor_delay, "transistor")
    transistor_wave, transistor_seconds = simulate(transistor_path)
    settle_wave, settle_seconds = finish(settle_path, settling)
    say(f"settling run {settle_seconds / 60:.1f} min and transistor run {transistor_seconds / 60:.1f} min of CPU time, "
        f"{(time.time() - began) / 60:.1f} min of wall time side by side")

    # Measure the settling run
    results, cycles, errors, flags = settle_figures(settle_path, settle_wave, settle_probes, where["vdd"])
    for index, (cycle, error, flag) in enumerate(zip(cycles, errors, flags)):
        say(f"settling cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count} of {cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps" + ", locked" * bool(flag))
    plot(where, cycles, errors, flags)

    # Measure the transistor run
    lock, _ = loop_measure.lock_point(cycles, TARGET_CODE, STAGES)
    measured, cycles, errors = transistor_figures(transistor_path, transistor_wave, transistor_probes, transistor_supplies,
                                                  where["vdd"], fit_lock(tdc), values["fine"])
    for index, (cycle, error) in enumerate(zip(cycles, errors)):
        say(f"transistor cycle {index:2d} at {cycle.feedback * 1e9:7.2f} ns: count {cycle.count} of {cycle.commanded}, "
            f"sel {cycle.sel}, code {cycle.code:4.0f}, phase error {error * 1e12:7.1f} ps")
    results |= measured
    results |= {"settle_cpu_minutes": settle_seconds / 60, "transistor_cpu_minutes": transistor_seconds / 60,
                "preset_coarse": dco["coarse"], "preset_fine": dco["fine"], "dco_gain_mhz_per_lsb": dco["gain"] / 1e6,
                "tdc_step_ps": tdc["step"] * 1e12, "settle_lock_point_ps": lock * 1e12, "fit_lock_point_ps": fit_lock(tdc) * 1e12}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dco_fit.FitError, tdc_fit.FitError, loop_measure.MeasureError, WaveformError, ValueError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
