"""Divider and retimer measurements"""

import argparse
import os
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import ngspice, tdc_fit  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")


class MeasureError(RuntimeError):
    pass


def _edges(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges are not finite and increasing")
    return values


def launch_index(input_rises, times):
    """Index of the last input rising edge at or before each time."""
    input_rises = _edges(input_rises, "input")
    index = np.searchsorted(input_rises, np.asarray(times, float), side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before the first input edge")
    return index


def cycle_counts(input_rises, output_rises):
    """Input periods in each output cycle, from the edge that launched each output edge."""
    output_rises = _edges(output_rises, "output")
    if output_rises.size < 2:
        raise MeasureError("a count needs two output edges")
    return np.diff(launch_index(input_rises, output_rises))


def word_at(times, bits, threshold, guard=0.2):
    """Binary value of the bit waveforms (msb first, each (time, volts)) at the given times."""
    if not bits:
        raise MeasureError("no bits")
    values = np.zeros(len(times), int)
    for time_axis, volts in bits:
        level = np.interp(times, time_axis, volts)
        if np.any(np.abs(level - threshold) < guard * threshold):
            raise MeasureError("a word bit is between levels when it is latched")
        values = 2 * values + (level > threshold)
    return values


def retime_edges(dco_rises, dco_falls, divclk_rises, ckr_rises):
    """For every divider edge but the last: the DCO edge that the next ckr edge follows, and its delay.

    The edge is 'rise' for the DCO rising edge one period after the launching edge, 'fall' for the
    falling edge after that one, and 'wrong' otherwise. A cycle with other than one ckr edge raises."""
    dco_rises = _edges(dco_rises, "DCO rising")
    dco_falls = _edges(dco_falls, "DCO falling")
    divclk_rises = _edges(divclk_rises, "divclk")
    ckr_rises = _edges(ckr_rises, "ckr")
    launch = launch_index(dco_rises, divclk_rises)
    result = []
    for k in range(divclk_rises.size - 1):
        inside = ckr_rises[(ckr_rises > divclk_rises[k]) & (ckr_rises <= divclk_rises[k + 1])]
        if inside.size != 1:
            raise MeasureError(f"cycle {k} has {inside.size} ckr edges")
        if launch[k] + 1 >= dco_rises.size:
            raise MeasureError("the DCO record ends too early")
        rise = dco_rises[launch[k] + 1]
        later_falls = dco_falls[dco_falls > rise]
        if later_falls.size == 0:
            raise MeasureError("the DCO record ends too early")
        fall = later_falls[0]
        last_rise = dco_rises[dco_rises < inside[0]][-1]
        last_fall = dco_falls[dco_falls < inside[0]]
        last_fall = last_fall[-1] if last_fall.size else -np.inf
        if last_rise > last_fall:
            kind = "rise" if last_rise == rise else "wrong"
            result.append((kind, inside[0] - last_rise))
        else:
            kind = "fall" if last_fall == fall else "wrong"
            result.append((kind, inside[0] - last_fall))
    return result


def pulse_check(time_axis, volts, vdd, period, low=0.2, high=0.8):
    """Number of clean pulses; raises on a runt or a pulse far from one period wide."""
    low_rises = crossings(time_axis, volts, low * vdd)
    high_rises = crossings(time_axis, volts, high * vdd)
    high_falls = crossings(time_axis, volts, high * vdd, rising=False)
    if low_rises.size != high_rises.size:
        raise MeasureError(f"{low_rises.size - high_rises.size} runt pulses")
    widths = [high_falls[high_falls > edge][0] - edge for edge in high_rises if np.any(high_falls > edge)]
    if any(abs(width - period) > 0.25 * period for width in widths):
        raise MeasureError("a pulse is not one period wide")
    return high_rises.size


def restart_count(input_rises, release, first_output):
    """Input rising edges from the one that samples restart low to the first output edge."""
    input_rises = _edges(input_rises, "input")
    later = input_rises[input_rises > release]
    if later.size == 0 or first_output <= later[0]:
        raise MeasureError("no output edge after the release")
    return int(np.count_nonzero((input_rises > later[0]) & (input_rises <= first_output)))


def setup_boundary(arrivals, captured_late):
    """Latest arrival still captured on time and the earliest one that is not."""
    arrivals = np.asarray(arrivals, float)
    late = np.asarray(captured_late, bool)
    if arrivals.size == 0 or arrivals.size != late.size:
        raise MeasureError("arrivals and results do not match")
    order = np.argsort(arrivals)
    arrivals, late = arrivals[order], late[order]
    if not late.any() or late.all():
        raise MeasureError("the sweep does not cross the setup boundary")
    first_late = np.flatnonzero(late)[0]
    if not late[first_late:].all():
        raise MeasureError("the capture edge moves back and forth across the sweep")
    return arrivals[first_late - 1], arrivals[first_late]


def average_power(time_axis, current, vdd, start, stop):
    """Mean power drawn from a supply source between two times (ngspice source current sign)."""
    time_axis, current = np.asarray(time_axis, float), np.asarray(current, float)
    inside = (time_axis >= start) & (time_axis <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    return -vdd * np.trapezoid(current[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0])


def spread(values):
    """Largest minus smallest value."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def accumulator_sequence(integer, fraction, cycles):
    """Ratio of each divider cycle and select of each divider edge for a first-order accumulator."""
    residue = [(fraction * k) % 1.0 for k in range(cycles)]
    ratios = [integer + int(r + fraction >= 1.0 - 1e-9) for r in residue]
    selects = [int(r >= 0.5 - 1e-9) for r in residue]
    return ratios, selects


# Stage and run the decks

def stage(bench, run_dir, header, parameters, netlists=None):
    """Copy a deck and its inputs into run_dir; ckr is loaded by the stop stage cut from the TDC netlist."""
    netlists = netlists or {block: os.path.join(ROOT, "build", "xschem", f"{block}.spice")
                            for block in ("divider", "retimer", "tdc")}
    os.makedirs(run_dir, exist_ok=True)
    shutil.copy(header, os.path.join(run_dir, "corner.spice"))
    with open(os.path.join(run_dir, "stimulus.spice"), "w") as stream:
        stream.write("".join(f".param {name}={value}\n" for name, value in parameters.items()))
    try:
        cells = ngspice.kit_cells(KIT_CELLS)
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    with open(os.path.join(run_dir, "cells.spice"), "w") as stream:
        stream.write(cells)
    for block, netlist in netlists.items():
        if not os.path.exists(netlist):
            raise MeasureError(f"{netlist} is missing, run make first")
    for block in ("divider", "retimer"):
        shutil.copy(netlists[block], os.path.join(run_dir, f"{block}.spice"))
    with open(netlists["tdc"]) as stream:
        try:
            stop = tdc_fit.stop_stage(stream.read())
        except tdc_fit.FitError as error:
            raise MeasureError(str(error)) from None
    with open(os.path.join(run_dir, "tdc_stop.spice"), "w") as stream:
        stream.write(stop)
    shutil.copy(os.path.join(ROOT, "benches", f"{bench}.sp"), run_dir)


def simulate(bench, run_dir):
    start = time.time()
    for old in (f"{bench}.txt", f"{bench}.log"):
        if os.path.exists(os.path.join(run_dir, old)):
            os.remove(os.path.join(run_dir, old))
    try:
        _, cpu = ngspice.run(os.path.join(run_dir, f"{bench}.sp"))
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from None
    print(f"{bench}: transient done in {time.time() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)
    return read_wrdata(os.path.join(run_dir, f"{bench}.txt")), cpu


def word_bits(wave, prefix="mod"):
    return [(wave["time"], wave[f"v({prefix}{bit})"]) for bit in (3, 2, 1, 0)]


def measure_ratio(wave, vdd, period, restart_counts=True):
    half = vdd / 2
    t = wave["time"]
    dco_rises = crossings(t, wave["v(dco)"], half)
    divclk = crossings(t, wave["v(divclk)"], half)
    releases = crossings(t, wave["v(restart)"], half, rising=False)
    asserts = crossings(t, wave["v(restart)"], half)
    if releases.size == 0 or asserts.size != releases.size - 1 or np.any(asserts < releases[:-1]):
        raise MeasureError("restart does not alternate between releases and asserts")
    failures = 0

    # Count input edges from each release to the first divclk edge
    for release in releases:
        after = divclk[divclk > release]
        if after.size == 0:
            raise MeasureError(f"no divclk edge after the release at {release * 1e9:.3f} ns")
        count = restart_count(dco_rises, release, after[0])
        print(f"restart released at {release * 1e9:.3f} ns: first divclk edge on input edge {count}")
        failures += restart_counts and count != 4

    # Count every cycle between restarts against its word
    ends = np.append(asserts, np.inf)
    segments = [divclk[(divclk > release) & (divclk < end)] for release, end in zip(releases, ends)]
    tally = {}
    for segment in segments:
        counts = cycle_counts(dco_rises, segment)
        words = word_at(segment[:-1], word_bits(wave), half)
        for word, count in zip(words, counts):
            print(f"  cycle: word {word:2d} counted {count:2d}" + ("" if word == count else "  FAIL"))
            tally.setdefault(int(word), []).append(word == count)
    for word in sorted(tally):
        verdict = "pass" if all(tally[word]) else "FAIL"
        print(f"ratio {word:2d}: {len(tally[word])} cycles, {verdict}")
        failures += verdict != "pass"

    # Report the divclk delay and the DCO edge
    delays = divclk - dco_rises[launch_index(dco_rises, divclk)]
    rise_20 = crossings(t, wave["v(dco)"], 0.2 * vdd)
    rise_80 = crossings(t, wave["v(dco)"], 0.8 * vdd)
    size = min(rise_20.size, rise_80.size)
    print(f"divclk_delay_ps = {np.median(delays) * 1e12:.1f}")
    print(f"divclk_delay_spread_ps = {spread(delays) * 1e12:.2f}")
    print(f"dco_edge_20_80_ps = {np.median(rise_80[:size] - rise_20[:size]) * 1e12:.1f}")
    pulse_check(t, wave["v(divclk)"], vdd, period)
    return failures


def measure_power(wave, vdd, period):
    t = wave["time"]
    divclk = crossings(t, wave["v(divclk)"], vdd / 2)
    if divclk.size < 6:
        raise MeasureError("too few divclk edges for a power window")
    start, stop = divclk[2], divclk[-1]
    print(f"window: {divclk.size - 3} divider cycles, {(stop - start) / period:.1f} input periods")
    print(f"divider_power_mw = {average_power(t, wave['i(vdiv)'], vdd, start, stop) * 1e3:.3f}")
    print(f"retimer_power_mw = {average_power(t, wave['i(vret)'], vdd, start, stop) * 1e3:.3f}")
    return 0


def measure_setup(wave, vdd, period):
    half = vdd / 2
    t = wave["time"]
    dco_rises = crossings(t, wave["v(dco)"], half)
    divclk = crossings(t, wave["v(divclk)"], half)
    late = crossings(t, wave["v(late)"], half)
    sampled = crossings(t, wave["v(xswept.a)"], half)
    # The sweep lags run from 0.55 to 1.13 periods, so the launching edge is the last one at least half a
    # period before the pulse. Pulses are 1.5 periods wide, so one edge always catches them.
    launch = launch_index(dco_rises, late - 0.5 * period)
    arrivals = late - dco_rises[launch]
    captured_late = []
    for index, edge in zip(launch, late):
        after = sampled[sampled > edge]
        if after.size == 0:
            raise MeasureError("a swept pulse was never sampled")
        captured_late.append(launch_index(dco_rises, after[:1])[0] != index + 1)
    latest, earliest = setup_boundary(arrivals, captured_late)
    actual = np.median(divclk - dco_rises[launch_index(dco_rises, divclk)])
    print(f"latest on-time arrival {latest * 1e12:.1f} ps, first late arrival {earliest * 1e12:.1f} ps")
    print(f"divclk_delay_ps = {actual * 1e12:.1f}")
    print(f"setup_margin_ps = {(latest - actual) * 1e12:.1f}")
    return 0


def measure_r2(wave, vdd, period):
    half = vdd / 2
    t = wave["time"]
    dco_rises = crossings(t, wave["v(dco)"], half)
    dco_falls = crossings(t, wave["v(dco)"], half, rising=False)
    divclk = crossings(t, wave["v(divclk)"], half)
    ckr = crossings(t, wave["v(ckr)"], half)
    ref_falls = crossings(t, wave["v(ref)"], half, rising=False)
    ratios, selects = accumulator_sequence(5, 0.45, 20)
    if divclk.size < len(ratios) + 1:
        raise MeasureError(f"only {divclk.size} divclk edges")
    edges = divclk[:len(ratios) + 1]
    counts = cycle_counts(dco_rises, edges)
    words = word_at(edges[:-1], word_bits(wave), half)
    latched = word_at(edges[:-1], [(t, wave["v(sel)"])], half)
    retimed = retime_edges(dco_rises, dco_falls, edges, ckr)
    failures = 0

    # Time the launches against the reference and divclk
    launches = np.concatenate([crossings(t, wave[f"v(mod{bit})"], half, rising) for bit in range(4)
                               for rising in (True, False)] +
                              [crossings(t, wave["v(sel)"], half, rising) for rising in (True, False)])
    lags = [edge - ref_falls[ref_falls < edge][-1] for edge in launches if np.any(ref_falls < edge)]
    gaps = [np.min(np.abs(divclk - edge)) for edge in launches]
    print(f"mod and sel arrive {min(lags) * 1e9:.2f} to {max(lags) * 1e9:.2f} ns after the falling ref edge,"
          f" at least {min(gaps) * 1e9:.2f} ns from any divclk edge")

    # Check every cycle against the accumulator
    print(" cycle  commanded  latched  counted  sel  ckr from  delay_ps")
    delays = {"rise": [], "fall": []}
    for k, (ratio, select) in enumerate(zip(ratios, selects)):
        kind, delay = retimed[k]
        good = (words[k] == ratio == counts[k]) and latched[k] == select and kind == ("fall" if select else "rise")
        failures += not good
        if kind in delays:
            delays[kind].append(delay)
        print(f" {k:5d}  {ratio:9d}  {words[k]:7d}  {counts[k]:7d}  {latched[k]:3d}  {kind:8s}  {delay * 1e12:8.1f}"
              + ("" if good else "  FAIL"))
    count = pulse_check(t, wave["v(ckr)"], vdd, period)
    print(f"ckr pulses {count}, none runt or misshapen")
    print(f"cycles_wrong = {failures}")
    for kind in ("rise", "fall"):
        if delays[kind]:
            print(f"ckr_delay_{kind}_ps = {np.median(delays[kind]) * 1e12:.1f}")
    if delays["rise"] and delays["fall"]:
        print(f"ckr_path_difference_ps = {(np.median(delays['fall']) - np.median(delays['rise'])) * 1e12:.1f}")
    return failures


def highest_passing(run_at, low, high, steps):
    """Bisection for the highest frequency at which run_at passes, in a fixed number of runs."""
    if not run_at(low):
        raise MeasureError(f"fails already at {low / 1e9:.2f} GHz")
    if run_at(high):
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if run_at(middle):
            low = middle
        else:
            high = middle
    return low


MEASURES = {"divider_ratio": measure_ratio, "divider_toggle": measure_ratio, "divider_power": measure_power,
            "retimer_setup": measure_setup, "retimer_r2": measure_r2}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner model header")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fin", type=float, required=True, help="DCO frequency in Hz")
    parser.add_argument("--late", type=float, default=1e-9, help="source delay of the launches after ref falls")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--measure-only", action="store_true")
    parser.add_argument("--fmax", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="bisect for the highest passing DCO frequency between LOW and HIGH")
    parser.add_argument("--fmax-steps", type=int, default=4)
    args = parser.parse_args(argv)
    if not args.header or not os.path.exists(args.header):
        parser.error("a corner header is needed (--header or SIGNOFF_HEADER)")

    def run_at(frequency):
        print(f"{args.bench}: trying {frequency / 1e9:.3f} GHz", flush=True)
        try:
            stage(args.bench, args.dir, args.header, {"fin": frequency, "late": args.late})
            wave, _ = simulate(args.bench, args.dir)
            # Judge the counts alone, since near the top the release can fall inside the sampling window.
            return measure_ratio(wave, args.vdd, 1.0 / frequency, restart_counts=False) == 0
        except (MeasureError, WaveformError) as error:
            print(f"{args.bench}: {error}", flush=True)
            return False

    if args.fmax:
        try:
            best = highest_passing(run_at, *args.fmax, args.fmax_steps)
        except MeasureError as error:
            print(f"{args.bench}: {error}", file=sys.stderr)
            return 2
        print(f"toggle_fmax_ghz = {best / 1e9:.3f}")
        return 0

    try:
        if args.measure_only:
            wave = read_wrdata(os.path.join(args.dir, f"{args.bench}.txt"))
        else:
            print(f"{args.bench}: staging in {args.dir}", flush=True)
            stage(args.bench, args.dir, args.header, {"fin": args.fin, "late": args.late})
            wave, cpu = simulate(args.bench, args.dir)
            print(f"{args.bench}_cpu_s = {cpu:.0f}")
        failures = MEASURES[args.bench](wave, args.vdd, 1.0 / args.fin)
    except (MeasureError, WaveformError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 2
    print(f"{args.bench}: {'pass' if failures == 0 else f'{failures} failures'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
