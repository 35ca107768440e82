"""TDC mismatch bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import dco_bench, dco_fit, ngspice, tdc_fit  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

DECK = "tdc_thresholds.sp"
SWEEP_DECK = "tdc_bisect.sp"
NARROWEST_LSB = 0.5
CHANNEL_HZ = 990.1e6
GAIN_SPAN = 4


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"tdc: {text}", flush=True)


def conditions(environment=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"the bench needs {', '.join(missing)} from the sign-off command")
    return {"header": Path(environment["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(environment["SIGNOFF_NETLIST"]).resolve(),
            "folder": Path(environment["SIGNOFF_DIR"]).resolve(),
            "corner": environment.get("SIGNOFF_CORNER", "unnamed"),
            "seed": environment.get("SIGNOFF_SEED", "none"),
            "vdd": float(environment["SIGNOFF_VDD"])}


def channel_code(probe, frequency=CHANNEL_HZ):
    """Coarse and fine code that the probed period law puts nearest frequency, the fine code kept GAIN_SPAN
    from either end so that the gain can be taken across it"""
    law = dco_bench.PeriodLaw(probe)
    coarse = min(range(dco_fit.COARSE_TOP + 1),
                 key=lambda code: abs(law(code, dco_fit.FINE_BITS // 2) - 1 / frequency))
    fine = round((1 / frequency - law(coarse, 0)) / law.fine_step)
    return coarse, int(min(max(fine, GAIN_SPAN), dco_fit.FINE_BITS - GAIN_SPAN))


def dco_figures(rows, frequency=CHANNEL_HZ):
    """K_DCO on the channel (Hz per fine LSB) and the duty error (s, falling edge late of half a period)
    from dco_fit rows at two fine codes of one band

    The gain is taken between the two codes and moved to the channel as K_DCO = k f^2.
    """
    if len(rows) != 2 or rows[0]["coarse"] != rows[1]["coarse"] or rows[0]["fine"] >= rows[1]["fine"]:
        raise BenchError("the DCO gain needs two rising fine codes of one band")
    for row in rows:
        if not (np.isfinite(row["frequency_hz"]) and row["frequency_hz"] > 0 and 0 < row["duty"] < 1):
            raise BenchError(f"code ({row['coarse']}, {row['fine']}) gave {row['frequency_hz']} Hz at duty {row['duty']}")
    low, high = rows
    unit = (1 / high["frequency_hz"] - 1 / low["frequency_hz"]) / (high["fine"] - low["fine"])
    if unit <= 0:
        raise BenchError("the DCO does not slow down as fine capacitors are added")
    duty_error = np.mean([(row["duty"] - 0.5) / row["frequency_hz"] for row in rows])
    return -unit * frequency ** 2, float(duty_error)


def fit_dco(where):
    """K_DCO and duty error of the DCO at the corner, on the 990.1 MHz channel"""
    folder = where["folder"] / "dco"
    folder.mkdir(parents=True, exist_ok=True)

    # Probe the period law, which places the channel
    cells = dco_fit.buffer_cells(folder, [dco_fit.FINE_BITS // 2])
    probe = [dco_bench.Segment(coarse, fine, dco_fit.period_guess(coarse, fine), cycles=dco_bench.PROBE_CYCLES)
             for coarse, fine in dco_bench.PROBE_CODES]
    frequencies, seconds = dco_bench.measure(folder, "probe", where["header"], where["netlist"], cells, probe,
                                             where["vdd"])
    coarse, fine = channel_code(dict(zip(dco_bench.PROBE_CODES, frequencies)))

    # Fit the gain and duty either side of the channel's code
    rows = dco_fit.simulate(where["header"], where["netlist"], [(coarse, fine - GAIN_SPAN), (coarse, fine + GAIN_SPAN)],
                            folder)
    gain, duty_error = dco_figures(rows)
    say(f"DCO at coarse {coarse}, fine {fine} +/- {GAIN_SPAN}: K_DCO {gain / 1e6:.3f} MHz/LSB on the channel, "
        f"duty error {duty_error * 1e12:.1f} ps")
    return gain, duty_error


def write_delays(path, thresholds):
    """Write the stage threshold delays, one a line in ps, for the record of the sample."""
    lines = ["# stage threshold_ps"] + [f"{stage} {delay * 1e12:.4f}" for stage, delay in enumerate(thresholds)]
    Path(path).write_text("\n".join(lines) + "\n")


def worst_spur(step, thresholds, dco_gain, duty_error):
    """Worst fractional spur of the model loop with this TDC line and the DCO fitted at the corner, in dBc."""
    try:
        from model import scenarios
    except ImportError as error:
        raise BenchError(f"cannot import the model: {error}") from None
    worst = getattr(scenarios, "worst_spur_dbc", None)
    if worst is None:
        raise BenchError("the model has no worst_spur_dbc, so the spur of this line cannot be computed")
    blocks = scenarios.Blocks().changed(tdc_step=step, stages=len(thresholds), tdc_offset=thresholds[0] - step,
                                        frequency=CHANNEL_HZ, dco_gain=dco_gain, duty_error=duty_error)
    spur = float(worst(blocks, stage_delays=list(thresholds)))
    if not np.isfinite(spur):
        raise BenchError(f"the model gave a spur of {spur}")
    return spur


def main():
    try:
        where = conditions()
        say(f"corner {where['corner']}, seed {where['seed']}, folder {where['folder']}")

        # Time every stage of this sample's line
        line = where["folder"] / "line"
        seconds = tdc_fit.run_deck(DECK, where["header"], where["netlist"], line)
        result = tdc_fit.analyse_thresholds(line)
        step = result["step_s"]
        say(f"reads {result['codes']} at {', '.join(f'{delay * 1e12:.0f}' for delay in result['delays_s'])} ps")

        # Bisect the stop edge onto the thresholds of the codes around lock
        codes = tdc_fit.SWEEP_CODES
        targets = tdc_fit.bisect_targets(result["thresholds_s"], step, tdc_fit.source_lag(line), codes)
        sweep = where["folder"] / "sweep"
        sweep_seconds = tdc_fit.run_deck(SWEEP_DECK, where["header"], where["netlist"], sweep,
                                         includes={"bisect_targets.spice": targets})
        delays, read_codes = tdc_fit.analyse_sweep(sweep, tdc_fit.bisected_reads(sweep))
        say(f"{len(delays)} reads: " + ", ".join(f"{code} at {delay * 1e12:.1f}" for delay, code in
                                                 zip(delays, read_codes)) + " ps")
        widths = tdc_fit.code_widths(delays, read_codes, step, codes)
        gaps = tdc_fit.brackets(delays, read_codes, widths["thresholds"])
        resolution = max(gaps.values()) / step
        if resolution > tdc_fit.BISECT_LIMIT:
            raise BenchError(f"after {len(delays)} reads a threshold is bracketed only to {resolution:.2f} steps, "
                             f"wider than {tdc_fit.BISECT_LIMIT}")
        say("code widths " + ", ".join(f"{code}: {width * 1e12:.1f}" for code, width in widths["widths"].items())
            + f" ps, each threshold bracketed to {resolution:.3f} steps or better")

        # Place the swept thresholds, and the rest by the constant of their parity
        thresholds = tdc_fit.swept_thresholds(result["stage_times_s"], result["offset_s"], widths["thresholds"])
        lead = tdc_fit.odd_lead(result["stage_times_s"], widths["thresholds"])
        dnl, inl = tdc_fit.line_errors(thresholds, step)
        write_delays(where["folder"] / "stage_delays.txt", thresholds)
        print(f"step_ps = {step * 1e12:.3f}")
        print(f"span_ns = {(thresholds[-1] - thresholds[0] + step) * 1e9:.4f}")
        print(f"first_threshold_ps = {thresholds[0] * 1e12:.2f}")
        print(f"narrowest_code = {widths['narrowest_code']}")
        print(f"narrowest_code_lsb = {widths['narrowest_lsb']:.3f}")
        print(f"code_resolution_lsb = {resolution:.3f}")
        print(f"widest_code_lsb = {widths['widest_lsb']:.3f}")
        print(f"odd_flop_lead_ps = {lead * 1e12:.2f}")
        print(f"odd_flop_lead_lsb = {lead / step:.3f}")
        print(f"dnl_lsb = {dnl:.4f}")
        print(f"inl_lsb = {inl:.4f}")
        print(f"line_cpu_s = {seconds:.1f}")
        print(f"sweep_cpu_s = {sweep_seconds:.1f}")

        # Run the model's spur sweep on the sampled line and the DCO of the corner
        dco_gain, duty_error = fit_dco(where)
        print(f"dco_gain_mhz_per_lsb = {dco_gain / 1e6:.4f}")
        print(f"duty_error_ps = {duty_error * 1e12:.2f}")
        spur = worst_spur(step, thresholds, dco_gain, duty_error)
        print(f"spur_dbc = {spur:.2f}")
        if widths["narrowest_lsb"] < NARROWEST_LSB:
            raise BenchError(f"code {widths['narrowest_code']} is {widths['narrowest_lsb']:.2f} steps wide, "
                             f"narrower than {NARROWEST_LSB} of a step")
    except (BenchError, tdc_fit.FitError, dco_fit.FitError, dco_bench.BandError, ngspice.SimulationError, WaveformError,
            ValueError, OSError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from benches import cpu
    cpu.print_at_exit()
    sys.exit(main())
