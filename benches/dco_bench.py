"""DCO band-edge bench"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import dco_fit, ngspice  # noqa: E402
from benches.dco_fit import COARSE_BITS, COARSE_TOP, FINE_BITS, band_overlaps, least_overlap  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

STEPS_PER_CYCLE = 50
SETTLE_S = 0.25e-9
START_CYCLES = 5
LENGTH_MARGIN = 1.06
STEADY_SPREAD = 0.03
SOURCE_EDGE_S = 20e-12

# The period that holds a code change, and the one after it, are off by up to 20%. A coarse bit
# that opens leaves its capacitor plate floating at ground, and the plate takes a few periods to
# find its level, so the ring drifts by up to 1% over the next three periods (the note on the
# settling of the coarse bank).
SKIP_EDGES = 1
OPENED_SKIP_EDGES = 3

# Each transient takes its time step from its fastest code, so a transient holds only codes
# whose predicted periods lie within GROUP_SPREAD of each other.
GROUP_SPREAD = 1.2

# The probe codes span the law: both fine ends of the top band, the middle band and the bottom band.
PROBE_CODES = [(0, 0), (0, FINE_BITS), (64, 0), (COARSE_TOP, FINE_BITS)]
PROBE_CYCLES = 2

TARGET_HZ = 990e6
SUPPLY_STEP_V = 0.045
SUPPLY_CYCLES = 4
SUPPLY_SKIP_EDGES = 2
RIPPLE_V = 1e-3
RIPPLE_HZ = 10e6

# A bit whose weight is below half its binary share of the bank is taken as dead.
DEAD_BIT_SHARE = 0.5

# The divider and the retimer are left off. Behind the DCO's own output stage they move the band
# edges by under 0.03%, but they cost 3.7 times the CPU time and ripple the period by up to 0.04%
# in step with the divider, which would need nine periods a code to average (the note on the load
# of the band-edge bench).
OUTPUT_LOAD = [
    "xout out tile vdd_load 0 outbuf",
    "xtile tile 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1",
    "xwire_out out 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1",
]

SOURCES = [f"vcode{bit}" for bit in range(COARSE_BITS)] + ["vfine_lower", "vfine_upper", "vdco", "vfine"]


class BandError(RuntimeError):
    pass


@dataclass
class Segment:
    coarse: int
    fine: int
    period: float
    ring_step: float = 0.0
    rail_step: float = 0.0
    cycles: int = 1
    skip: int = SKIP_EDGES
    stretch: float = 1.0

    @property
    def length(self):
        """Room for the settling time, a wait for the first edge, the skipped periods and the measured ones"""
        return SETTLE_S + self.stretch * LENGTH_MARGIN * (1 + self.skip + self.cycles) * self.period


def fine_halves(fine):
    """Levels of the lower and upper 32 fine bits; the bench drives each half from one scaled buf_2"""
    if fine not in (0, FINE_BITS // 2, FINE_BITS):
        raise BandError(f"fine code {fine} is not 0, {FINE_BITS // 2} or {FINE_BITS}")
    return int(fine >= FINE_BITS // 2), int(fine == FINE_BITS)


def timeline(segments):
    """Start time of each segment, after the ring has started up, and the stop time"""
    times, now = [], START_CYCLES * segments[0].period
    for segment in segments:
        times.append(now)
        now += segment.length
    return times, now


def pwl_points(levels, times):
    """PWL points that hold each level from its start time, with a source edge at each change"""
    points = [(0.0, levels[0])]
    for level, previous, time in zip(levels[1:], levels[:-1], times[1:]):
        if level != previous:
            points += [(time, previous), (time + SOURCE_EDGE_S, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def source_levels(segments, vdd):
    """Level of each PWL source in each segment, in the order of SOURCES"""
    levels = [[vdd * ((segment.coarse >> bit) & 1) for segment in segments] for bit in range(COARSE_BITS)]
    levels += [[vdd * fine_halves(segment.fine)[half] for segment in segments] for half in (0, 1)]
    levels += [[vdd + segment.ring_step for segment in segments], [vdd + segment.rail_step for segment in segments]]
    return levels


def settled(segments):
    """The segments with more periods skipped after a coarse bit opens"""
    longer = [segments[0]]
    for previous, segment in zip(segments[:-1], segments[1:]):
        opened = previous.coarse & ~segment.coarse
        longer.append(replace(segment, skip=max(segment.skip, OPENED_SKIP_EDGES)) if opened else segment)
    return longer


def groups_of(segments):
    """Split the segments, in order, into runs whose predicted periods lie within GROUP_SPREAD"""
    groups = []
    for segment in segments:
        if groups and max(segment.period, max(s.period for s in groups[-1])) <= \
                GROUP_SPREAD * min(segment.period, min(s.period for s in groups[-1])):
            groups[-1].append(segment)
        else:
            groups.append([segment])
    return groups


def deck_text(header, netlist, cells, groups, name, vdd):
    """One transient for each group of segments, codes and supplies set by PWL sources altered between them"""
    first = [pwl_points(levels, timeline(groups[0])[0]) for levels in source_levels(groups[0], vdd)]
    coarse_ports = " ".join(f"coarse{bit}" for bit in reversed(range(COARSE_BITS)))
    half = FINE_BITS // 2
    fine_ports = " ".join(["fine_upper"] * half + ["fine_lower"] * half)
    lines = [
        "dco band edges",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        # reltol 2e-3 moves a period by under 1e-4 and saves a fifth of the CPU time
        ".options method=trap klu reltol=2e-3",
        "",
        "* supplies, ring and fine rail stepped for the sensitivities",
        f"vdco vdd_dco 0 pwl({first[9]})",
        f"vfine vdd_fine 0 pwl({first[10]})",
        "vlogic vdd_logic 0 dc {vdd}",
        "vload vdd_load 0 dc {vdd}",
        "",
        "* oscillator, output buffer into the tile load, and the wire estimate of the dco net",
        f"xdco {coarse_ports} {fine_ports} out vdd_dco 0 dco",
        *OUTPUT_LOAD,
        "",
        "* code drivers",
    ]
    for bit in range(COARSE_BITS):
        lines += [f"vcode{bit} code{bit} 0 pwl({first[bit]})",
                  f"xcode{bit} code{bit} 0 0 vdd_logic vdd_logic coarse{bit} sky130_fd_sc_hd__buf_2"]
    for index, part in enumerate(("lower", "upper")):
        lines += [f"vfine_{part} fine_code_{part} 0 pwl({first[COARSE_BITS + index]})",
                  f"xfine_{part} fine_code_{part} 0 0 vdd_fine vdd_fine fine_{part} {dco_fit.scaled_buffer(half)}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    for index, group in enumerate(groups):
        times, stop = timeline(group)
        step = min(segment.period for segment in group) / STEPS_PER_CYCLE
        if index:
            lines += [f"alter @{source}[pwl] = [ {pwl_points(levels, times)} ]"
                      for source, levels in zip(SOURCES, source_levels(group, vdd))]
        lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic", f"wrdata {name}{index}.txt v(out)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def segment_frequency(edges, begin, end, skip=SKIP_EDGES, least=1):
    """Mean frequency over the rising edges inside [begin, end] less the first skip, or None when too few fall there"""
    inside = edges[(edges >= begin) & (edges <= end)][skip:]
    if inside.size < least + 1:
        return None
    periods = np.diff(inside)
    if periods.min() <= 0 or periods.max() > (1 + STEADY_SPREAD) * periods.min():
        raise WaveformError(f"the period is not steady between {begin:.4g} and {end:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def segment_frequencies(time, volts, segments, vdd):
    times, _ = timeline(segments)
    frequencies = []
    for segment, begin in zip(segments, times):
        edges = crossings(time, volts, (vdd + segment.ring_step) / 2, rising=True)
        try:
            frequencies.append(segment_frequency(edges, begin + SETTLE_S, begin + segment.length, segment.skip,
                                                 segment.cycles))
        except WaveformError as error:
            raise WaveformError(f"code ({segment.coarse}, {segment.fine}): {error}") from None
    return frequencies


def run_segments(folder, name, header, netlist, cells, segments, vdd):
    """Run every segment in one ngspice process, and return the frequency of each and the CPU seconds"""
    groups = [settled(group) for group in groups_of(segments)]
    deck = Path(folder) / f"{name}.sp"
    for index in range(len(groups)):
        (Path(folder) / f"{name}{index}.txt").unlink(missing_ok=True)
    deck.write_text(deck_text(header, netlist, cells, groups, name, vdd))
    _, seconds = ngspice.run(deck)
    frequencies = []
    for index, group in enumerate(groups):
        columns = read_wrdata(Path(folder) / f"{name}{index}.txt")
        if "v(out)" not in columns:
            raise WaveformError(f"{name}{index}.txt lacks v(out)")
        frequencies += segment_frequencies(columns["time"], columns["v(out)"], group, vdd)
    print(f"{name}: {len(segments)} segments in {len(groups)} transients, {seconds:.1f} s of CPU time", flush=True)
    return frequencies, seconds


class PeriodLaw:
    """Period over the codes, quadratic in the coarse code and linear in the fine code"""

    def __init__(self, probe):
        top, top_full, middle, bottom_full = (1 / probe[code] for code in PROBE_CODES)
        self.fine_step = (top_full - top) / FINE_BITS
        bottom = bottom_full - FINE_BITS * self.fine_step
        if self.fine_step <= 0 or not top < middle < bottom:
            raise BandError("the probe codes do not slow the ring in order")
        self.curve = np.polyfit([0, 64, COARSE_TOP], [top, middle, bottom], 2)

    def __call__(self, coarse, fine):
        return float(np.polyval(self.curve, coarse)) + fine * self.fine_step


def measure(folder, name, header, netlist, cells, segments, vdd, retry=True):
    """Frequency of every segment, running again with twice the room those that came out short"""
    frequencies, seconds = run_segments(folder, name, header, netlist, cells, segments, vdd)
    short = [index for index, frequency in enumerate(frequencies) if frequency is None]
    if short and retry:
        print(f"{len(short)} segments ran short, running them again with twice the room", flush=True)
        again = [replace(segments[index], stretch=2 * segments[index].stretch) for index in short]
        repeated, more = measure(folder, f"{name}_again", header, netlist, cells, again, vdd, retry=False)
        seconds += more
        for index, frequency in zip(short, repeated):
            frequencies[index] = frequency
    missing = [(segments[index].coarse, segments[index].fine) for index, frequency in enumerate(frequencies)
               if frequency is None]
    if missing:
        raise BandError(f"too few cycles at codes {missing}")
    return frequencies, seconds


def check_bands(edges):
    """Raise BandError on a band that does not fall with the fine code, a band out of order, or a dead bit"""
    codes = sorted(edges)
    if codes != list(range(COARSE_TOP + 1)):
        raise BandError("the sweep lacks some coarse codes")
    for coarse in codes:
        top, bottom = edges[coarse]
        if not bottom < top:
            raise BandError(f"band {coarse} does not fall in frequency with the fine code")
    weights = bit_weights(edges)
    unit = sum(weights) / COARSE_TOP
    for bit, weight in enumerate(weights):
        if weight < DEAD_BIT_SHARE * 2 ** bit * unit:
            raise BandError(f"coarse bit {bit} is dead or reversed: it moves {weight:.3g} fine ranges "
                            f"against {2 ** bit * unit:.3g} for its binary share")
    for coarse in codes[:-1]:
        if not (edges[coarse + 1][0] < edges[coarse][0] and edges[coarse + 1][1] < edges[coarse][1]):
            raise BandError(f"band {coarse + 1} is not below band {coarse}")


def bit_weights(edges):
    """Mean period step of each coarse bit, in fine ranges, over every pair of codes that differ in it alone"""
    weights = []
    for bit in range(COARSE_BITS):
        steps = []
        for coarse in range(COARSE_TOP + 1):
            if coarse & (1 << bit):
                continue
            upper, lower = edges[coarse], edges[coarse | (1 << bit)]
            span = (1 / upper[1] - 1 / upper[0] + 1 / lower[1] - 1 / lower[0]) / 2
            steps.append((1 / lower[0] - 1 / upper[0] + 1 / lower[1] - 1 / upper[1]) / 2 / span)
        weights.append(float(np.mean(steps)))
    return weights


def band_figures(edges):
    check_bands(edges)
    worst, share = least_overlap(edges)
    return {
        "f_high_ghz": edges[0][0] / 1e9,
        "f_low_ghz": edges[COARSE_TOP][1] / 1e9,
        "overlap_pct": 100 * share,
        "least_overlap_band": worst,
    }


def sensitivity_code(edges, target=TARGET_HZ):
    """Coarse code whose middle, in period, lies nearest target"""
    return min(edges, key=lambda coarse: abs(2 / (1 / edges[coarse][0] + 1 / edges[coarse][1]) - target))


def sideband_dbc(hz_per_volt, ripple=RIPPLE_V, rate=RIPPLE_HZ):
    """Level of each first sideband of a sine ripple on a supply, narrow-band FM"""
    return 20 * math.log10(abs(hz_per_volt) * ripple / (2 * rate))


def supply_segments(coarse, period):
    step = SUPPLY_STEP_V
    return [Segment(coarse, FINE_BITS // 2, period, ring, rail, SUPPLY_CYCLES, SUPPLY_SKIP_EDGES)
            for ring, rail in ((0, 0), (step, 0), (-step, 0), (0, step), (0, -step))]


def supply_figures(frequencies):
    nominal, ring_high, ring_low, rail_high, rail_low = frequencies
    ring = (ring_high - ring_low) / (2 * SUPPLY_STEP_V)
    rail = (rail_high - rail_low) / (2 * SUPPLY_STEP_V)
    return {
        "dco_supply_frequency_mhz": nominal / 1e6,
        "dco_supply_mhz_per_v": ring / 1e6,
        "dco_fine_rail_khz_per_mv": rail / 1e6,
        "dco_ripple_sideband_dbc": sideband_dbc(ring),
    }


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BandError(f"{', '.join(missing)} not set; run the bench through signoff")
    return (Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
            Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]))


BAND_LINE = re.compile(r"^band\s+(\d+): (\S+) to (\S+) GHz", re.M)


def read_bands(text):
    """Band edges, as {coarse: (top, bottom)} in Hz, from the band lines that the bench prints"""
    edges = {}
    for match in BAND_LINE.finditer(text):
        coarse, bottom, top = int(match[1]), float(match[2]) * 1e9, float(match[3]) * 1e9
        if coarse in edges:
            raise BandError(f"band {coarse} is printed twice")
        edges[coarse] = (top, bottom)
    if sorted(edges) != list(range(COARSE_TOP + 1)):
        raise BandError(f"the log holds {len(edges)} of the {COARSE_TOP + 1} bands")
    return edges


def plot(logs, labels, path, title):
    """Tuning curves of every band at both fine ends, one colour for each log"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    for log, label, colour in zip(logs, labels, ("tab:blue", "tab:red", "tab:green", "tab:orange")):
        edges = read_bands(Path(log).read_text())
        codes = np.arange(COARSE_TOP + 1)
        top = np.array([edges[code][0] for code in codes]) / 1e9
        bottom = np.array([edges[code][1] for code in codes]) / 1e9
        axes.fill_between(codes, bottom, top, color=colour, alpha=0.3, linewidth=0)
        axes.plot(codes, top, color=colour, linewidth=0.8, label=f"{label}, fine 0")
        axes.plot(codes, bottom, color=colour, linewidth=0.8, linestyle="--", label=f"{label}, fine 64")
    axes.axhspan(0.5, 1.0, color="grey", alpha=0.12, label="0.5 to 1.0 GHz")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, COARSE_TOP)
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "top", "plot"],
                        help="bench sweeps every band, top runs the top band (coarse 0, fine bank empty) alone")
    parser.add_argument("logs", nargs="*", help="bench logs to plot")
    parser.add_argument("--label", action="append", default=[], help="legend label of each log")
    parser.add_argument("--title", default="DCO tuning curves")
    parser.add_argument("--out", default="doc/figures/dco_tuning_tt.png")
    args = parser.parse_args(argv)
    if args.action == "plot":
        if not args.logs or len(args.label) != len(args.logs):
            parser.error("give one --label for each log")
        try:
            plot(args.logs, args.label, args.out, args.title)
        except (BandError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if args.logs or args.label:
        parser.error(f"{args.action} takes no logs or labels")
    return top_band() if args.action == "top" else bench()


def top_band():
    """Highest frequency alone: the top band with the fine bank empty, timed as the band sweep times it"""
    try:
        header, netlist, folder, vdd = environment()
        folder.mkdir(parents=True, exist_ok=True)
        cells = dco_fit.buffer_cells(folder, [FINE_BITS // 2])
        print(f"running the top band at {os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C",
              flush=True)

        # Probe the period, then run the code as one segment of the sweep
        probe = Segment(0, 0, dco_fit.period_guess(0, 0), cycles=PROBE_CYCLES)
        (frequency,), seconds = measure(folder, "probe", header, netlist, cells, [probe], vdd)
        (frequency,), used = measure(folder, "top", header, netlist, cells, [Segment(0, 0, 1 / frequency)], vdd)
        seconds += used
    except (BandError, dco_fit.FitError, ngspice.SimulationError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"f_high_ghz = {frequency / 1e9:.6g}")
    print(f"cpu_minutes = {seconds / 60:.6g}")
    return 0


def bench():
    try:
        header, netlist, folder, vdd = environment()
        folder.mkdir(parents=True, exist_ok=True)
        cells = dco_fit.buffer_cells(folder, [FINE_BITS // 2])
        where = f"{os.environ.get('SIGNOFF_CORNER', '?')}, {os.environ.get('SIGNOFF_TEMP', '?')} C, " \
                f"seed {os.environ.get('SIGNOFF_SEED', '?')}"
        seconds = 0.0

        # Probe the period law
        print(f"probing the period law at {where}", flush=True)
        probe = [Segment(coarse, fine, dco_fit.period_guess(coarse, fine), cycles=PROBE_CYCLES)
                 for coarse, fine in PROBE_CODES]
        frequencies, used = measure(folder, "probe", header, netlist, cells, probe, vdd)
        seconds += used
        law = PeriodLaw(dict(zip(PROBE_CODES, frequencies)))

        # Sweep both fine ends of every band
        codes = [(coarse, fine) for coarse in range(COARSE_TOP + 1) for fine in (0, FINE_BITS)]
        print(f"sweeping {len(codes)} band edges", flush=True)
        frequencies, used = measure(folder, "bands", header, netlist, cells,
                                    [Segment(coarse, fine, law(coarse, fine)) for coarse, fine in codes], vdd)
        seconds += used
        errors = [law(*code) * frequency - 1 for code, frequency in zip(codes, frequencies)]
        print(f"period law within {100 * min(errors):+.1f} to {100 * max(errors):+.1f}% of the sweep", flush=True)
        found = dict(zip(codes, frequencies))
        edges = {coarse: (found[(coarse, 0)], found[(coarse, FINE_BITS)]) for coarse in range(COARSE_TOP + 1)}
        overlaps = band_overlaps(edges)
        for coarse in sorted(edges):
            top, bottom = edges[coarse]
            shared = f", {100 * overlaps[coarse]:.1f}% shared with band {coarse + 1}" if coarse in overlaps else ""
            print(f"band {coarse:3d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz{shared}")
        weights = bit_weights(edges)
        print("coarse bit weights in fine ranges: " + " ".join(f"{weight:.3f}" for weight in weights))
        figures = band_figures(edges)

        # Step both rails near the target
        coarse = sensitivity_code(edges)
        print(f"stepping the ring supply and the fine rail at coarse {coarse}, fine {FINE_BITS // 2}", flush=True)
        frequencies, used = measure(folder, "supply", header, netlist, cells,
                                    supply_segments(coarse, (1 / edges[coarse][0] + 1 / edges[coarse][1]) / 2), vdd)
        seconds += used
        figures.update(supply_figures(frequencies))
        figures["cpu_minutes"] = seconds / 60
    except (BandError, dco_fit.FitError, ngspice.SimulationError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    from benches import cpu
    cpu.print_at_exit()
    sys.exit(main())
