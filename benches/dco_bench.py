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

# Every transient starts from power-up: all rails and code levels ramp from 0 V together, as the
# tile's joined supply comes up with the logic's codes applied. Every node then starts at 0 V, and
# each open plate follows its ring node up with no charge on its capacitor, which is the level its
# tie holds. The ring's period shows no trend from 2 ns after the ramp on.
RAMP_S = 1e-9
POWER_UP_S = 5e-9
LENGTH_MARGIN = 1.06
STEADY_SPREAD = 0.03
SOURCE_EDGE_S = 20e-12

# The period that holds a code change, and the one after it, are off by up to 20%. A coarse bit
# that opens while its ring node is high pulls its plate below ground on the next fall, and the
# plate's tie brings it back over the next few nanoseconds, so three periods are dropped after a
# change that opens a bit. The carry case reads what is left of that drift (the note on the
# floating coarse plates).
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
SPUR_LIMIT_DBC = -32

# Band step after a carry: the ring runs (c, 64), the code goes to (c + 1, 0) at the middle of
# the high and then the low half of n2, where bits 0 and 1 hang, and (c + 1, 64) follows once
# the step has settled, which gives the fine LSB of the settled law.
CARRIES = (31, 63)
PHASES = ("high", "low")
CARRY_READ_S = 20e-9
CARRY_SETTLED_S = 60e-9
CARRY_OLD_PERIODS = 8
CARRY_READ_PERIODS = 8
CARRY_SETTLED_PERIODS = 8
CARRY_FINE_SKIP = 2
CARRY_FINE_PERIODS = 6
CARRY_PROBE_TAIL_S = 1e-9
CARRY_GUARD_S = 0.3e-9
CARRY_FILL_GUARD_S = 1e-9
CARRY_STEPS_PER_CYCLE = 50
CARRY_OPTIONS = ".options method=trap klu reltol=2e-3"
SETTLED_WITHIN_LSB = 0.1

# A step that is still moving 25 ns after the change gives no settled value by 60 ns. The plates of
# the untied bank crept for over a microsecond, and their 60 ns reading lay 0.5 to 1 LSB from the
# step at 1 us, so such a run fails instead of giving a figure.
CARRY_SETTLED_BY_S = 25e-9
PHASE_NODE = "xdco.n2"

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

SOURCES = [f"vcode{bit}" for bit in range(COARSE_BITS)] + ["vfine_lower", "vfine_upper", "vdco"]


class BandError(RuntimeError):
    pass


@dataclass
class Segment:
    coarse: int
    fine: int
    period: float
    ring_step: float = 0.0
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
    times, now = [], POWER_UP_S + START_CYCLES * segments[0].period
    for segment in segments:
        times.append(now)
        now += segment.length
    return times, now


def pwl_points(levels, times):
    """PWL points that ramp up to the first level, then hold each level from its start time"""
    points = [(0.0, 0.0), (RAMP_S, levels[0])]
    for level, previous, time in zip(levels[1:], levels[:-1], times[1:]):
        if level != previous:
            points += [(time, previous), (time + SOURCE_EDGE_S, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def source_levels(segments, vdd):
    """Level of each PWL source in each segment, in the order of SOURCES"""
    levels = [[vdd * ((segment.coarse >> bit) & 1) for segment in segments] for bit in range(COARSE_BITS)]
    levels += [[vdd * fine_halves(segment.fine)[half] for segment in segments] for half in (0, 1)]
    levels += [[vdd + segment.ring_step for segment in segments]]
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


def circuit_lines(header, netlist, cells, first, vdd, title, options=".options method=trap klu reltol=2e-3"):
    """Ring, load and code drivers, every source as PWL from power-up, in the order of SOURCES"""
    coarse_ports = " ".join(f"coarse{bit}" for bit in reversed(range(COARSE_BITS)))
    half = FINE_BITS // 2
    fine_ports = " ".join(["fine_upper"] * half + ["fine_lower"] * half)
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        # reltol 2e-3 moves a period by under 1e-4 and saves a fifth of the CPU time
        options,
        "",
        "* supplies from power-up, the ring rail stepped for its pushing",
        f"vdco vdd_dco 0 pwl({first[COARSE_BITS + 2]})",
        f"vload vdd_load 0 pwl(0 0 {RAMP_S:.6g} {{vdd}})",
        "",
        "* oscillator, output buffer into the tile load, and the wire estimate of the dco net",
        f"xdco {coarse_ports} {fine_ports} out vdd_dco 0 dco",
        *OUTPUT_LOAD,
        "",
        "* code drivers on the ring rail",
    ]
    for bit in range(COARSE_BITS):
        lines += [f"vcode{bit} code{bit} 0 pwl({first[bit]})",
                  f"xcode{bit} code{bit} 0 0 vdd_dco vdd_dco coarse{bit} sky130_fd_sc_hd__buf_2"]
    for index, part in enumerate(("lower", "upper")):
        lines += [f"vfine_{part} fine_code_{part} 0 pwl({first[COARSE_BITS + index]})",
                  f"xfine_{part} fine_code_{part} 0 0 vdd_dco vdd_dco fine_{part} {dco_fit.scaled_buffer(half)}"]
    return lines


def deck_text(header, netlist, cells, groups, name, vdd):
    """One transient for each group of segments, codes and supplies set by PWL sources altered between them"""
    first = [pwl_points(levels, timeline(groups[0])[0]) for levels in source_levels(groups[0], vdd)]
    lines = circuit_lines(header, netlist, cells, first, vdd, "dco band edges")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out)"]
    for index, group in enumerate(groups):
        times, stop = timeline(group)
        step = min(segment.period for segment in group) / STEPS_PER_CYCLE
        if index:
            lines += [f"alter @{source}[pwl] = [ {pwl_points(levels, times)} ]"
                      for source, levels in zip(SOURCES, source_levels(group, vdd))]
        lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}{index}.txt v(out)", "destroy all"]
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


def opening_top_bit(coarse):
    """Highest coarse bit that opens when coarse steps to coarse + 1"""
    opened = coarse & ~(coarse + 1)
    if not 0 <= coarse < COARSE_TOP or not opened:
        raise BandError(f"coarse {coarse} to {coarse + 1} opens no bit")
    return opened.bit_length() - 1


def carry_levels(coarse, vdd):
    """Levels of every code source before the change, after it, and after the fine bank fills"""
    codes = [(coarse, FINE_BITS), (coarse + 1, 0), (coarse + 1, FINE_BITS)]
    return [[vdd * level for level in column]
            for column in zip(*[[(code >> bit) & 1 for bit in range(COARSE_BITS)] + list(fine_halves(fine))
                                for code, fine in codes])]


def carry_pwl(levels, change, change_edge, fill, fill_edge):
    """PWL of one code source from power-up, with its two changes given as times or ngspice variables"""
    before, after, filled = levels
    points = [("0", 0.0), (f"{RAMP_S:.6g}", before), (change, before), (change_edge, after),
              (fill, after), (fill_edge, filled)]
    return " ".join(f"{time} {value:.6g}" for time, value in points)


def carry_change_time(period):
    """Time of the probe's change: power-up, the start cycles and the periods read before the change"""
    return POWER_UP_S + (START_CYCLES + CARRY_OLD_PERIODS) * period


def carry_deck_text(header, netlist, cells, periods, vdd, settled_s=CARRY_SETTLED_S):
    """Every carry of CARRIES at both phases of n2, in one ngspice process.

    periods maps each carry's coarse code to the periods of (coarse, 64) and (coarse + 1, 0). A probe
    transient finds the phase of n2 and the delay of the top opening bit's driver, and the two runs
    that follow start alike and change the code at the middle of the high and of the low half of n2.
    """
    half = vdd / 2
    first = CARRIES[0]
    change = carry_change_time(periods[first][0])
    probe_levels = [carry_pwl(levels, f"{change:.6g}", f"{change + SOURCE_EDGE_S:.6g}", "1", "1")
                    for levels in carry_levels(first, vdd)]
    lines = circuit_lines(header, netlist, cells, probe_levels + [f"0 0 {RAMP_S:.6g} {vdd:.6g}"], vdd,
                          "dco band step after a carry", CARRY_OPTIONS)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for coarse in CARRIES:
        period, new_period = periods[coarse]
        change = carry_change_time(period)
        top = opening_top_bit(coarse)
        step = new_period / CARRY_STEPS_PER_CYCLE
        levels = carry_levels(coarse, vdd)
        lines += [f"* carry {coarse}: probe the phase of n2 and the delay of the coarse{top} driver"]
        if coarse != first:
            lines += [f"alter @{source}[pwl] = [ {carry_pwl(column, f'{change:.6g}', f'{change + SOURCE_EDGE_S:.6g}', '1', '1')} ]"
                      for source, column in zip(SOURCES, levels)]
        lines += [
            f"save v({PHASE_NODE}) v(coarse{top})",
            f"tran {step:.4g} {change + CARRY_PROBE_TAIL_S:.6g} 0 {step:.4g}",
            f"meas tran rise when v({PHASE_NODE})={half:.6g} rise=last to={change:.6g}",
            f"meas tran fall when v({PHASE_NODE})={half:.6g} fall=last to={change:.6g}",
            f"meas tran drive when v(coarse{top})={half:.6g} fall=1 from={change:.6g}",
            "let high = fall - rise",
            "if high < 0",
            f"  let high = high + {period:.6g}",
            "end",
            f"let delay = drive - {change:.6g}",
            f"let aim_high = rise + high / 2 + {2 * period:.6g} - delay",
            f"let aim_low = rise + ({period:.6g} + high) / 2 + {2 * period:.6g} - delay",
        ]
        for phase in PHASES:
            lines += [
                f"let edge_{phase} = aim_{phase} + {SOURCE_EDGE_S:.6g}",
                f"let fill_{phase} = aim_{phase} + {settled_s:.6g}",
                f"let filled_{phase} = fill_{phase} + {SOURCE_EDGE_S:.6g}",
                f"let stop_{phase} = fill_{phase} + {(CARRY_FINE_SKIP + CARRY_FINE_PERIODS + 1.5) * period:.6g}",
                *(f"set {name}_{phase} = $&{name}_{phase}" for name in ("aim", "edge", "fill", "filled", "stop")),
            ]
        lines += ["set delay = $&delay", f'echo "carry {coarse}: driver delay $delay s"', "destroy all"]
        for phase in PHASES:
            lines += [f"* carry {coarse} at the {phase} half of n2"]
            lines += [f"alter @{source}[pwl] = [ {carry_pwl(column, f'$aim_{phase}', f'$edge_{phase}', f'$fill_{phase}', f'$filled_{phase}')} ]"
                      for source, column in zip(SOURCES, levels)]
            lines += [f"save v({PHASE_NODE}) v(coarse{top})",
                      f"tran {step:.4g} $stop_{phase} 0 {step:.4g}",
                      f"wrdata carry_{coarse}_{phase}.txt v({PHASE_NODE}) v(coarse{top})",
                      "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def mean_period(edges, begin, count, end=None):
    """Mean period of the count periods that start at the first edge after begin, or end at the last before end"""
    if end is None:
        inside = edges[edges >= begin][:count + 1]
    else:
        inside = edges[(edges >= begin) & (edges <= end)][-(count + 1):]
    if inside.size < count + 1:
        raise WaveformError(f"fewer than {count} periods between {begin:.4g} and {end if end else edges[-1]:.4g} s")
    return (inside[-1] - inside[0]) / count


def settling_time(edges, switch, settled, lsb, window=CARRY_READ_PERIODS, within=SETTLED_WITHIN_LSB):
    """Time after switch, at the middle of a window of periods, from which every window's mean period stays
    within `within` LSB of settled"""
    after = edges[edges > switch]
    if after.size < window + 2:
        raise WaveformError("too few periods after the change to see it settle")
    means = (after[window:] - after[:-window]) / window
    centres = (after[window:] + after[:-window]) / 2
    outside = np.flatnonzero(np.abs(means - settled) > within * abs(lsb))
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= means.size:
        return float(centres[-1] - switch)
    return float(centres[outside[-1] + 1] - switch)


def carry_step(columns, coarse, vdd, read_s=CARRY_READ_S, settled_s=CARRY_SETTLED_S):
    """Band step of one carry 20 ns after the change and settled, in fine LSB of the settled law"""
    top = opening_top_bit(coarse)
    names = ("time", f"v({PHASE_NODE})", f"v(coarse{top})")
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveformError(f"the carry waveform lacks {', '.join(missing)}")
    # Time the ring on n2 rather than on the output: its slower edges leave a quarter of the output's
    # crossing error between time points, 10 to 25 fs over eight periods against 35 to 130 fs.
    time = columns["time"]
    edges = crossings(time, columns[f"v({PHASE_NODE})"], vdd / 2, rising=True)
    drops = crossings(time, columns[f"v(coarse{top})"], vdd / 2, rising=False)
    rises = crossings(time, columns[f"v(coarse{top})"], vdd / 2, rising=True)
    if drops.size != 1 or rises.size != 1:
        raise WaveformError(f"coarse{top} should rise once at power-up and fall once, not {rises.size} and {drops.size}")
    switch = float(drops[0])
    old = mean_period(edges, 0.0, CARRY_OLD_PERIODS, end=switch - CARRY_GUARD_S)
    # The fine bank fills settled_s after the code change's source edge, which leads the switch by
    # the driver's delay, so the settled periods end a guard time before the switch's settled_s.
    fill = switch + settled_s
    settled = mean_period(edges, switch, CARRY_SETTLED_PERIODS, end=fill - CARRY_GUARD_S - CARRY_FILL_GUARD_S)
    read = mean_period(edges, switch + read_s - CARRY_READ_PERIODS * settled / 2, CARRY_READ_PERIODS)
    filled_start = edges[edges > fill]
    if filled_start.size < CARRY_FINE_SKIP + 1:
        raise WaveformError("the run ends before the fine bank fills")
    filled = mean_period(edges, filled_start[CARRY_FINE_SKIP], CARRY_FINE_PERIODS)
    lsb = (filled - settled) / FINE_BITS
    if not lsb > 0:
        raise BandError(f"filling the fine bank of band {coarse + 1} did not slow the ring")
    settling = settling_time(edges[edges < fill - CARRY_GUARD_S - CARRY_FILL_GUARD_S], switch, settled, lsb)
    if settling > CARRY_SETTLED_BY_S:
        raise BandError(f"the band step of carry {coarse} to {coarse + 1} was still moving {settling * 1e9:.1f} ns "
                        f"after the change, so {settled_s * 1e9:.0f} ns gives no settled step")
    return {
        "node_volts": float(np.interp(switch, time, columns[f"v({PHASE_NODE})"])),
        "lsb_s": lsb,
        "read_lsb": (read - old) / lsb,
        "settled_lsb": (settled - old) / lsb,
        "difference_lsb": (read - settled) / lsb,
        "settling_s": settling,
    }


def settling_figure(steps):
    """Largest difference, read against settled, over the carries and phases; its case and sign"""
    if not steps:
        raise BandError("no carry was measured")
    worst = max(steps, key=lambda case: abs(steps[case]["difference_lsb"]))
    return abs(steps[worst]["difference_lsb"]), worst


def run_carries(folder, header, netlist, cells, periods, vdd, settled_s=CARRY_SETTLED_S):
    """Band step of every carry at both phases, in one ngspice process, and its CPU seconds"""
    deck = Path(folder) / "carry.sp"
    for coarse in CARRIES:
        for phase in PHASES:
            (Path(folder) / f"carry_{coarse}_{phase}.txt").unlink(missing_ok=True)
    deck.write_text(carry_deck_text(header, netlist, cells, periods, vdd, settled_s))
    _, seconds = ngspice.run(deck)
    steps = {}
    for coarse in CARRIES:
        for phase in PHASES:
            columns = read_wrdata(Path(folder) / f"carry_{coarse}_{phase}.txt")
            try:
                steps[(coarse, phase)] = case = carry_step(columns, coarse, vdd, settled_s=settled_s)
            except (WaveformError, BandError) as error:
                raise type(error)(f"carry {coarse} at the {phase} half of n2: {error}") from None
            print(f"carry {coarse} to {coarse + 1}, {phase} half of n2 ({case['node_volts']:.2f} V as "
                  f"coarse{opening_top_bit(coarse)} opened): band step {case['read_lsb'] + FINE_BITS:.2f} LSB at "
                  f"{CARRY_READ_S * 1e9:.0f} ns, {case['settled_lsb'] + FINE_BITS:.2f} settled, difference "
                  f"{case['difference_lsb']:+.3f} LSB, within {SETTLED_WITHIN_LSB} LSB after "
                  f"{case['settling_s'] * 1e9:.1f} ns (LSB {case['lsb_s'] * 1e15:.0f} fs)", flush=True)
    print(f"carries: {len(steps)} runs and {len(CARRIES)} probes in one process, {seconds:.1f} s of CPU time",
          flush=True)
    return steps, seconds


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


def ripple_limit_mv(hz_per_volt, limit=SPUR_LIMIT_DBC, rate=RIPPLE_HZ):
    """Sine ripple amplitude at rate whose first sidebands reach limit"""
    return 1e3 * 2 * rate * 10 ** (limit / 20) / abs(hz_per_volt)


def supply_segments(coarse, period):
    step = SUPPLY_STEP_V
    return [Segment(coarse, FINE_BITS // 2, period, ring, SUPPLY_CYCLES, SUPPLY_SKIP_EDGES) for ring in (0, step, -step)]


def supply_figures(frequencies):
    """Pushing of the ring rail, which feeds the ring and its code drivers, and the ripple it allows"""
    nominal, high, low = frequencies
    pushing = (high - low) / (2 * SUPPLY_STEP_V)
    if pushing == 0:
        raise BandError("stepping the ring rail did not move the ring")
    return {
        "dco_supply_frequency_mhz": nominal / 1e6,
        "dco_pushing_mhz_per_v": pushing / 1e6,
        "dco_ripple_sideband_dbc": sideband_dbc(pushing),
        "dco_ripple_limit_mv": ripple_limit_mv(pushing),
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
        print(f"stepping the ring rail with its code drivers at coarse {coarse}, fine {FINE_BITS // 2}", flush=True)
        frequencies, used = measure(folder, "supply", header, netlist, cells,
                                    supply_segments(coarse, (1 / edges[coarse][0] + 1 / edges[coarse][1]) / 2), vdd)
        seconds += used
        figures.update(supply_figures(frequencies))

        # Open a minor and a major carry at both phases of n2
        print(f"opening carries {' and '.join(f'{c} to {c + 1}' for c in CARRIES)} at both halves of n2", flush=True)
        periods = {c: (1 / edges[c][1], 1 / edges[c + 1][0]) for c in CARRIES}
        steps, used = run_carries(folder, header, netlist, cells, periods, vdd)
        seconds += used
        figures["band_step_settling_lsb"], (coarse, phase) = settling_figure(steps)
        print(f"largest difference at carry {coarse} to {coarse + 1}, {phase} half of n2", flush=True)
        figures["carry_cpu_minutes"] = used / 60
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
