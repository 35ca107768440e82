"""TDC mismatch bench"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import tdc_fit  # noqa: E402
from benches.waveform import WaveformError  # noqa: E402

DECK = "tdc_thresholds.sp"
SWEEP_DECK = "tdc_sweep.sp"
NARROWEST_LSB = 0.5


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"tdc: {text}", flush=True)


def conditions(environment=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"the bench needs {', '.join(missing)} from the sign-off command")
    return {"header": Path(environment["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(environment["SIGNOFF_NETLIST"]).resolve(),
            "folder": Path(environment["SIGNOFF_DIR"]).resolve(),
            "corner": environment.get("SIGNOFF_CORNER", "unnamed"),
            "seed": environment.get("SIGNOFF_SEED", "none")}


def write_delays(path, thresholds):
    """Write the stage threshold delays, one a line in ps, for the record of the sample."""
    lines = ["# stage threshold_ps"] + [f"{stage} {delay * 1e12:.4f}" for stage, delay in enumerate(thresholds)]
    Path(path).write_text("\n".join(lines) + "\n")


def worst_spur(step, thresholds):
    """Worst fractional spur of the model loop with this TDC line, in dBc."""
    try:
        from model import scenarios
    except ImportError as error:
        raise BenchError(f"cannot import the model: {error}") from None
    worst = getattr(scenarios, "worst_spur_dbc", None)
    if worst is None:
        raise BenchError("the model has no worst_spur_dbc, so the spur of this line cannot be computed")
    blocks = scenarios.Blocks().changed(tdc_step=step, stages=len(thresholds), tdc_offset=thresholds[0] - step)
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

        # Sweep the stop edge over the codes around lock
        first, spacing = tdc_fit.sweep_window(result["thresholds_s"], step, tdc_fit.SWEEP_CODES, tdc_fit.SWEEP_READS)
        lag = tdc_fit.source_lag(line)
        window = tdc_fit.window_text(first - lag, spacing, tdc_fit.SWEEP_READS)
        sweep = where["folder"] / "sweep"
        sweep_seconds = tdc_fit.run_deck(SWEEP_DECK, where["header"], where["netlist"], sweep,
                                         includes={"sweep_window.spice": window})
        delays, codes = tdc_fit.analyse_sweep(sweep, tdc_fit.SWEEP_READS)
        say("sweep reads " + ", ".join(f"{code} at {delay * 1e12:.1f}" for delay, code in zip(delays, codes)) + " ps")
        widths = tdc_fit.code_widths(delays, codes, step)
        say("code widths " + ", ".join(f"{code}: {width * 1e12:.1f}" for code, width in widths["widths"].items())
            + " ps")

        # Place the swept thresholds, and the rest by the constant of their parity
        thresholds = tdc_fit.swept_thresholds(result["stage_times_s"], result["offset_s"], widths["thresholds"])
        dnl, inl = tdc_fit.line_errors(thresholds, step)
        write_delays(where["folder"] / "stage_delays.txt", thresholds)
        print(f"step_ps = {step * 1e12:.3f}")
        print(f"span_ns = {(thresholds[-1] - thresholds[0] + step) * 1e9:.4f}")
        print(f"first_threshold_ps = {thresholds[0] * 1e12:.2f}")
        print(f"narrowest_code_lsb = {widths['narrowest_lsb']:.3f}")
        print(f"widest_code_lsb = {widths['widest_lsb']:.3f}")
        print(f"dnl_lsb = {dnl:.4f}")
        print(f"inl_lsb = {inl:.4f}")
        print(f"line_cpu_s = {seconds:.1f}")
        print(f"sweep_cpu_s = {sweep_seconds:.1f}")

        # Run the model's spur sweep on the sampled line
        spur = worst_spur(step, thresholds)
        print(f"spur_dbc = {spur:.2f}")
        if widths["narrowest_lsb"] < NARROWEST_LSB:
            raise BenchError(f"code {widths['narrowest_code']} is {widths['narrowest_lsb']:.2f} steps wide, "
                             f"narrower than {NARROWEST_LSB} of a step")
    except (BenchError, tdc_fit.FitError, WaveformError, ValueError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from benches import cpu
    cpu.print_at_exit()
    sys.exit(main())
