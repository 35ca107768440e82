"""Loop figures from transistor edge times"""

import dataclasses

import numpy as np

from benches.waveform import WaveformError, crossings

FRACTION_BITS = 20
LOCK_REACH = 12


class MeasureError(RuntimeError):
    pass


@dataclasses.dataclass
class Cycle:
    """One divider cycle, from the divider edge that starts it to the feedback edge that ends it."""

    start: float
    end: float
    count: int
    commanded: int
    residue: float
    sel: int
    reference: float = np.nan
    feedback: float = np.nan
    period: float = np.nan
    code: float = np.nan
    code_time: float = np.nan


def _need(name, values, least=2):
    array = np.asarray(values, float)
    if array.ndim != 1 or array.size < least or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} needs at least {least} finite times")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return array


def divider_cycles(divider_edges, dco_rising, launches, setup=0.3e-9):
    """Divider cycles with the count of DCO edges and what the logic had launched for them.

    launches holds rows (time, modulus, accumulator) in launch order. The divider latches the launch
    that was on its inputs at its own rising edge, and that launch sets the cycle after the edge.
    """
    divider_edges, dco_rising = _need("divider edges", divider_edges), _need("DCO edges", dco_rising)
    launches = np.asarray(launches, float)
    if launches.ndim != 2 or launches.shape[1] != 3 or launches.shape[0] < 1 or not np.all(np.isfinite(launches)):
        raise MeasureError("launches need rows of time, modulus and accumulator")
    cycles = []
    for start, end in zip(divider_edges[:-1], divider_edges[1:]):
        before = np.flatnonzero(launches[:, 0] < start - setup)
        if before.size == 0:
            continue
        _, modulus, accumulator = launches[before[-1]]
        inside = dco_rising[(dco_rising > start) & (dco_rising <= end)]
        residue = accumulator / 2 ** FRACTION_BITS
        if not 0 <= residue < 1:
            raise MeasureError(f"accumulator {accumulator:g} lies outside its {FRACTION_BITS} bits")
        cycle = Cycle(start, end, inside.size, int(modulus), residue, int(residue >= 0.5))
        if inside.size >= 2:
            cycle.period = (inside[-1] - inside[0]) / (inside.size - 1)
        cycles.append(cycle)
    if not cycles:
        raise MeasureError("no divider cycle has a launch before it")
    return cycles


def attach_edges(cycles, reference_edges, feedback_edges, code_log):
    """Give each cycle its feedback edge, the reference edge before it and the TDC code read after it.

    code_log holds rows (time, code): the code that the logic read at that rising reference edge.
    """
    reference_edges, feedback_edges = _need("reference edges", reference_edges), _need("feedback edges", feedback_edges)
    code_log = np.asarray(code_log, float)
    if code_log.ndim != 2 or code_log.shape[1] != 2 or code_log.shape[0] < 1:
        raise MeasureError("the code log needs rows of time and code")
    for cycle in cycles:
        after = feedback_edges[feedback_edges > cycle.end]
        if after.size == 0:
            continue
        cycle.feedback = after[0]
        earlier = reference_edges[reference_edges < cycle.feedback]
        if earlier.size:
            cycle.reference = earlier[-1]
        later = np.flatnonzero(code_log[:, 0] > cycle.feedback)
        if later.size:
            cycle.code_time, cycle.code = code_log[later[0]]
    return cycles


def duty_error(cycles, dco_rising):
    """Extra delay of the falling-edge path beyond half a period, from the feedback edges.

    Both paths start at the first rising DCO edge after the divider edge. The retimer's own delay
    can exceed half a period at the slow corner, so the DCO edge just before the feedback edge is
    not always that one.
    """
    dco_rising = _need("DCO edges", dco_rising)
    delays = {0: [], 1: []}
    for cycle in cycles:
        if np.isfinite(cycle.feedback) and np.isfinite(cycle.period):
            launch = dco_rising[dco_rising > cycle.end]
            if launch.size and launch[0] < cycle.feedback:
                delays[cycle.sel].append(cycle.feedback - launch[0] - cycle.sel * cycle.period / 2)
    if not delays[0] or not delays[1]:
        raise MeasureError("the duty error needs feedback edges from both retimer paths")
    return float(np.median(delays[1]) - np.median(delays[0]))


def lock_point(cycles, target_code, stages, reach=LOCK_REACH, step=None):
    """The cancelled delay at which the loop holds the target code, from the TDC transfer fitted on raw delays.

    Only codes within reach of the target enter the straight line, because the line bends over the
    20 codes that the residue spans and the loop only cares where it reads the target. A given step
    fixes the slope, so that a short run only places the line.
    """
    rows = [(cycle.feedback - cycle.reference, cycle.code) for cycle in cycles
            if np.isfinite(cycle.code) and 0 < cycle.code < stages and np.isfinite(cycle.reference)
            and abs(cycle.code - target_code) <= reach]
    if len(rows) < 4:
        raise MeasureError(f"the lock point needs at least four unsaturated codes within {reach} of {target_code}")
    delay, code = np.array(rows).T
    if step is not None:
        if not step > 0:
            raise MeasureError("the TDC step must be positive")
        return target_code * step - np.mean(code * step - delay), step
    if np.ptp(delay) <= 0:
        raise MeasureError("the codes were read at one delay only, so the TDC step is unknown")
    slope, offset = np.polyfit(delay, code, 1)
    if slope <= 0:
        raise MeasureError("the TDC code falls as the delay grows")
    return (target_code - offset) / slope, 1 / slope


def cancelled_delay(cycle, duty):
    """Reference-to-feedback delay with the known lead of the divider edge added back."""
    retimed = cycle.residue - cycle.sel / 2
    return cycle.feedback - cycle.reference + retimed * cycle.period - duty * cycle.sel


def phase_errors(cycles, duty, lock):
    return np.array([cancelled_delay(cycle, duty) - lock for cycle in cycles])


def locked_flags(cycles, errors, limit=100e-12):
    return np.array([cycle.count == cycle.commanded and np.isfinite(error) and abs(error) < limit
                     for cycle, error in zip(cycles, errors)])


def trailing_run(flags):
    """How many flags at the end are true in a row."""
    count = 0
    for flag in reversed(list(flags)):
        if not flag:
            break
        count += 1
    return count


def mean_frequency(dco_rising, start, end):
    edges = _need("DCO edges", dco_rising)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < 3:
        raise MeasureError("the frequency needs at least three DCO edges in its window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def mean_power(time, currents, volts, start, end):
    """Mean power drawn from the supplies in a window; currents flow into the circuit."""
    time = np.asarray(time, float)
    if end <= start or time.size < 2:
        raise MeasureError("the power window is empty")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the power window holds fewer than two points")
    total = 0.0
    for current in currents:
        current = np.asarray(current, float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasureError("a supply current does not match its time axis")
        total += np.trapezoid(current[inside], time[inside]) * volts
    return total / (time[inside][-1] - time[inside][0])


def window_frequency(dco_rising, cycles, count=20):
    """Mean DCO frequency over the last count divider cycles."""
    if count < 1 or len(cycles) < count:
        raise MeasureError(f"the frequency window needs {count} cycles, the run has {len(cycles)}")
    return mean_frequency(dco_rising, cycles[-count].start, cycles[-1].end)


def transition_times(time, volts, low, high, skip=3):
    """Mean 20-80% rise and fall times of a clock swinging from low to high, after skip edges."""
    if not high > low:
        raise MeasureError("the clock needs a high level above its low level")
    swing = high - low
    times = []
    for rising in (True, False):
        first = np.asarray(_crossings(time, volts, low + (0.2 if rising else 0.8) * swing, rising))[skip:]
        second = np.asarray(_crossings(time, volts, low + (0.8 if rising else 0.2) * swing, rising))
        edges = []
        for start in first:
            after = second[second > start]
            if after.size:
                edges.append(after[0] - start)
        if len(edges) < 2:
            raise MeasureError(f"fewer than two complete {'rising' if rising else 'falling'} edges")
        times.append(float(np.mean(edges)))
    return tuple(times)


def _crossings(time, volts, level, rising):
    try:
        return crossings(time, volts, level, rising)
    except WaveformError as error:
        raise MeasureError(str(error)) from None


def divider_delay(dco_rising, divider_rising, modulus, skip=1):
    """Delay from the DCO edge that clocks the divider to its output edge, and check its count."""
    dco_rising = _need("DCO edges", dco_rising)
    divider_rising = _need("divider edges", divider_rising, least=skip + 3)[skip:]
    counts = [np.count_nonzero((dco_rising > start) & (dco_rising <= end))
              for start, end in zip(divider_rising[:-1], divider_rising[1:])]
    if any(count != modulus for count in counts):
        raise MeasureError(f"the divider counted {counts} DCO edges a cycle, not {modulus}")
    return follow_delay(dco_rising, divider_rising)


def follow_delay(leading, trailing, spread=0.1):
    """Median delay from the last leading edge to each trailing edge, which must hold within spread of a period."""
    leading, trailing = _need("leading edges", leading), _need("trailing edges", trailing)
    delays = []
    for edge in trailing:
        before = leading[leading < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise MeasureError("fewer than two edges follow a leading edge")
    if np.ptp(delays) > spread * np.median(np.diff(leading)):
        raise MeasureError("the delay between the edges is not steady")
    return float(np.median(delays))


def held_until(codes, preset):
    """Time of the logic edge that launches the first fine code other than the preset.

    codes holds rows (time, code, fine, ...) logged at each logic edge, and each row shows the fine
    code set at the edge before it. A run that never leaves its preset holds it to its last row.
    """
    codes = np.asarray(codes, float)
    if codes.ndim != 2 or codes.shape[0] < 2 or codes.shape[1] < 3 or not np.all(np.isfinite(codes[:, :3])):
        raise MeasureError("the code log needs at least two rows of time, code and fine code")
    if np.any(np.diff(codes[:, 0]) <= 0):
        raise MeasureError("the code log's times must rise strictly")
    if codes[0, 2] != preset:
        raise MeasureError(f"the run starts on fine {codes[0, 2]:.0f}, not on its preset {preset}")
    moved = np.flatnonzero(codes[:, 2] != preset)
    return float(codes[moved[0] - 1, 0] if moved.size else codes[-1, 0])


def whole_cycle_frequency(dco_rising, divider_rising, start, end):
    """Mean DCO frequency over the whole divider cycles between start and end.

    Each divider edge is timed back to the DCO edge that clocked it, so the window holds whole
    divider cycles and any ripple that repeats within a cycle averages out.
    """
    dco_rising, divider_rising = _need("DCO edges", dco_rising), _need("divider edges", divider_rising)
    inside = divider_rising[(divider_rising >= start) & (divider_rising <= end)]
    if inside.size < 2:
        raise MeasureError("the frequency needs two divider edges in its window")
    clocking = np.searchsorted(dco_rising, inside) - 1
    if clocking[0] < 0:
        raise MeasureError("a divider edge comes before the first DCO edge")
    periods = clocking[-1] - clocking[0]
    return periods / (dco_rising[clocking[-1]] - dco_rising[clocking[0]])


def fine_slope(low, high):
    """Frequency step of one fine LSB between two (code, frequency) points of the ring.

    Every fine unit adds load, so the frequency must fall as the code rises.
    """
    (low_code, low_hz), (high_code, high_hz) = low, high
    if not all(np.isfinite([low_code, low_hz, high_code, high_hz])) or min(low_hz, high_hz) <= 0:
        raise MeasureError("the fine slope needs finite codes and positive frequencies")
    if high_code == low_code:
        raise MeasureError("the fine slope needs two different codes")
    gain = (high_hz - low_hz) / (high_code - low_code)
    if not gain < 0:
        raise MeasureError(f"the ring runs {gain / 1e6:+.3f} MHz an LSB, not slower with more fine units")
    return gain


def run_fine_gain(dco_rising, codes, start, settling=1e-9, repeat=5):
    """Frequency step of one fine LSB read from a closed-loop run, and the number of intervals it rests on.

    codes holds rows (time, code, fine, ...) logged at each logic edge, and each row shows the fine
    code set at the edge before it. Every interval between logic edges from start on gives the mean
    DCO frequency on its fine code, over a whole number of repeat periods once settling has passed,
    since the loaded ring's period ripples with that repeat. The gain is the straight-line slope.
    """
    dco_rising = _need("DCO edges", dco_rising)
    codes = np.asarray(codes, float)
    if codes.ndim != 2 or codes.shape[0] < 2 or codes.shape[1] < 3 or not np.all(np.isfinite(codes[:, :3])):
        raise MeasureError("the code log needs at least two rows of time, code and fine code")
    if np.any(np.diff(codes[:, 0]) <= 0):
        raise MeasureError("the code log's times must rise strictly")
    rows = []
    for (begin, _, _), (end, _, fine) in zip(codes[:-1, :3], codes[1:, :3]):
        if begin < start:
            continue
        inside = dco_rising[(dco_rising > begin + settling) & (dco_rising <= end)]
        periods = (inside.size - 1) // repeat * repeat
        if periods >= repeat:
            rows.append((fine, periods / (inside[periods] - inside[0])))
    if len({fine for fine, _ in rows}) < 2:
        raise MeasureError("the run's fine gain needs intervals on at least two fine codes")
    fines, frequencies = np.array(rows).T
    gain = float(np.polyfit(fines, frequencies, 1)[0])
    if not gain < 0:
        raise MeasureError(f"the ring runs {gain / 1e6:+.3f} MHz an LSB in the run, not slower with more fine units")
    return gain, len(rows)


def correction_floor(kp, ki, step):
    """Smallest start error whose first correction moves the fine code.

    The code moves once (P + I) e reaches half an LSB, and the TDC adds up to half a step.
    """
    if not (kp > 0 and ki >= 0 and step > 0):
        raise MeasureError("the floor needs positive gains and TDC step")
    return (0.5 / (kp + ki) + 0.5) * step


def step_agreement(measured, modelled, start):
    """Largest difference between two phase-error tracks as a percentage of the start error."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.shape != modelled.shape or measured.ndim != 1 or measured.size < 2:
        raise MeasureError("the tracks to compare need the same length of at least two cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and np.isfinite(start) and start != 0):
        raise MeasureError("the tracks and the start error must be finite, and the start error non-zero")
    return float(100 * np.max(np.abs(measured - modelled)) / abs(start))


def worst(values):
    """The largest of named figures, and its name."""
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("the worst of no values, or of values that are not finite")
    name = max(values, key=values.get)
    return name, values[name]
