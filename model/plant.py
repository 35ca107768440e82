"""Loop plant: DCO, TDC, divider and retimer"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

REFERENCE_PERIOD = 10e-9
COARSE_BITS = 7
FINE_MAX = 64
STAGES = 80

# Reference edges from the modulus that the logic issues to the edge that reads the divider
# cycle it set: launched on the falling ref edge, latched on the next divclk edge, counted in the
# cycle after, read one edge later.
PLANT_LATENCY = 3


class PlantError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise PlantError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _between(temperature, low, high, value_low, value_high):
    share = (temperature - low) / (high - low)
    return value_low + share * (value_high - value_low)


# DCO

@dataclass(frozen=True)
class Dco:
    """Period law T = k (base + n) over the fine code n, coarse code and temperature fixed

    duty_error is how late the falling edge comes after half a period (s).
    """

    k: float
    base: float
    duty_error: float = 0.0

    @classmethod
    def tuned(cls, frequency, gain, code, duty_error=0.0):
        """DCO running at frequency on fine code code, with K_DCO = gain (Hz per LSB, negative)"""
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"DCO frequency {frequency!r} must be positive")
        if not (math.isfinite(gain) and gain < 0):
            raise ValueError(f"K_DCO {gain!r} must be negative: more fine code lowers the frequency")
        k = -gain / frequency ** 2
        return cls(k, 1 / (frequency * k) - code, duty_error)

    def period(self, code):
        return self.k * (self.base + code)

    def frequency(self, code):
        return 1 / self.period(code)

    def gain(self, code):
        """K_DCO in Hz per fine LSB at code"""
        return -self.k * self.frequency(code) ** 2


@dataclass(frozen=True)
class LawPoint:
    """DCO law at one temperature: period = k u (1 + a u + b u^2) with u = base + sum c_i w_i + n in fine units

    The curvature terms a and b carry the ring's departure from a delay linear in its load over the
    whole coarse range. The logic's own law is linear, and it is accurate near the codes where it was
    measured.
    """

    temperature: float
    k: float
    base: float
    weights: tuple
    duty_error: float = 0.0
    curvature: float = 0.0
    cubic: float = 0.0

    def __post_init__(self):
        for name in ("temperature", "k", "base", "duty_error", "curvature", "cubic"):
            _finite(name, getattr(self, name))
        if self.k <= 0:
            raise PlantError(f"fine unit {self.k!r} s must be positive")
        if len(self.weights) != COARSE_BITS:
            raise PlantError(f"the law needs {COARSE_BITS} coarse weights, got {len(self.weights)}")
        for bit, weight in enumerate(self.weights):
            if _finite(f"weight {bit}", weight) <= 0:
                raise PlantError(f"coarse weight {bit} = {weight} must be positive")

    def units(self, coarse, fine):
        return self.base + sum(weight for bit, weight in enumerate(self.weights) if coarse >> bit & 1) + fine

    def period_of(self, units):
        return self.k * units * (1 + self.curvature * units + self.cubic * units ** 2)

    def period(self, coarse, fine):
        return self.period_of(self.units(coarse, fine))

    def slope(self, units):
        return self.k * (1 + 2 * self.curvature * units + 3 * self.cubic * units ** 2)

    def unit_period(self, coarse, fine):
        """Period step of one fine unit at the code (s)"""
        return self.slope(self.units(coarse, fine))

    def units_for(self, period):
        """Fine units u that give period"""
        ratio = period / self.k
        if abs(self.curvature) < 1e-15:
            units = ratio
        else:
            units = (math.sqrt(max(1 + 4 * self.curvature * ratio, 0.0)) - 1) / (2 * self.curvature)
        if self.cubic == 0.0:
            return units

        # Refine the quadratic root on the cubic law
        for _ in range(50):
            step = (self.period_of(units) - period) / self.slope(units)
            units -= step
            if abs(step) < 1e-9:
                return units
        raise PlantError(f"no code of the law gives a period of {period!r} s")


@dataclass(frozen=True)
class DcoLaw:
    """DCO law over coarse code, fine code and temperature

    k, the base and each coarse weight w_i move linearly between the two
    temperatures where they were fitted. Weights are in fine units at their
    own temperature, so the logic's scale s at temperature T is w_i(T_cal) / w_i(T).
    """

    cold: LawPoint
    hot: LawPoint

    def __post_init__(self):
        if not self.cold.temperature < self.hot.temperature:
            raise PlantError("the law's two temperatures must differ, cold first")

    def point(self, temperature):
        temperature = _finite("temperature", temperature)
        low, high = self.cold.temperature, self.hot.temperature

        def blend(name):
            return _between(temperature, low, high, getattr(self.cold, name), getattr(self.hot, name))

        weights = tuple(_between(temperature, low, high, a, b) for a, b in zip(self.cold.weights, self.hot.weights))
        return LawPoint(temperature, blend("k"), blend("base"), weights, blend("duty_error"), blend("curvature"),
                        blend("cubic"))

    def band(self, coarse, temperature):
        """Fine units of the coarse code at temperature"""
        if not isinstance(coarse, (int, np.integer)) or not 0 <= coarse < 1 << COARSE_BITS:
            raise PlantError(f"coarse code {coarse!r} is out of range")
        point = self.point(temperature)
        return sum(weight for bit, weight in enumerate(point.weights) if coarse >> bit & 1)

    def period(self, coarse, fine, temperature):
        return self.point(temperature).period(coarse, fine)

    def at(self, coarse, temperature):
        """Dco on one coarse code at one temperature, linear in the fine code around mid-range"""
        point = self.point(temperature)
        middle = FINE_MAX // 2
        k = point.unit_period(coarse, middle)
        return Dco(k, point.period(coarse, middle) / k - middle, point.duty_error)

    def fine_gain(self, frequency, temperature):
        """K_DCO (Hz per fine LSB, negative) where the law puts frequency"""
        coarse, fine = self.code_for(frequency, temperature)
        return -self.point(temperature).unit_period(coarse, fine) * frequency ** 2

    def code_for(self, frequency, temperature):
        """Coarse code that puts frequency nearest mid-range of the fine bank, and the fine code there"""
        point = self.point(temperature)
        units = point.units_for(1 / frequency) - point.base
        best = min(range(1 << COARSE_BITS), key=lambda code: abs(units - self.band(code, temperature) - FINE_MAX / 2))
        return best, units - self.band(best, temperature)


def fit_law_point(temperature, rows):
    """Least-squares law at one temperature from rows of (coarse, fine, period, duty), and its largest
    miss in fine units

    Without curvature, period = kA + sum c_i (k w_i) + k n is linear in kA, k w_i and k. Eleven codes
    or more also fit the curvature a, and thirteen or more the cubic term b, starting from the linear law.
    """
    rows = list(rows)
    if len(rows) < COARSE_BITS + 2:
        raise PlantError(f"a law fit needs at least {COARSE_BITS + 2} codes, got {len(rows)}")
    matrix, periods, duties = [], [], []
    for coarse, fine, period, duty in rows:
        if not 0 <= coarse < 1 << COARSE_BITS or not 0 <= fine <= FINE_MAX:
            raise PlantError(f"code ({coarse}, {fine}) is out of range")
        if not (_finite("period", period) > 0 and 0 < _finite("duty", duty) < 1):
            raise PlantError(f"code ({coarse}, {fine}) has period {period} and duty {duty}")
        matrix.append([1.0, *[(coarse >> bit) & 1 for bit in range(COARSE_BITS)], fine])
        periods.append(period)
        duties.append((duty - 0.5) * period)
    matrix, periods = np.array(matrix, float), np.array(periods)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise PlantError("the codes do not separate every coarse bit and the fine bank")
    solution, *_ = np.linalg.lstsq(matrix, periods, rcond=None)
    k = solution[-1]
    if k <= 0:
        raise PlantError("the period does not grow with the fine code")
    point = LawPoint(temperature, k, solution[0] / k, tuple(solution[1:-1] / k), float(np.mean(duties)))

    # Add the curvature terms where the codes leave a check
    terms = 2 if len(rows) >= COARSE_BITS + 6 else 1 if len(rows) >= COARSE_BITS + 4 else 0
    if terms:
        def miss(values):
            units = matrix @ np.r_[values[1:COARSE_BITS + 2], 1.0]
            shape = 1 + sum(term * units ** (power + 1) for power, term in enumerate(values[COARSE_BITS + 2:]))
            return (values[0] * units * shape - periods) / k

        start = np.r_[k, point.base, point.weights, np.zeros(terms)]
        scale = np.r_[k, np.abs(start[1:COARSE_BITS + 2]) + 1, [1e-5, 1e-9][:terms]]
        result = least_squares(miss, start, x_scale=scale, method="lm")
        if not result.success or result.x[0] <= 0:
            raise PlantError("the law's curvature does not fit")
        values = result.x
        point = LawPoint(temperature, values[0], values[1], tuple(values[2:COARSE_BITS + 2]), point.duty_error,
                         *values[COARSE_BITS + 2:])
    residual = max(abs(point.period(coarse, fine) - period) for (coarse, fine, period, _) in rows) / point.k
    return point, residual


LAW_CENTRE = 32


def law_codes(centre=LAW_CENTRE, curvature=True):
    """Codes that fit the law: both fine ends on the centre band, then the centre with each coarse bit
    flipped at mid-range, two codes more for the curvature and its check, and the two codes either
    side of the top bit's switch

    The centre lies in the middle of the bands that the channels use, so that the fine unit and the
    weights of the low bits are those around the channels (the law is linear in capacitance, and the
    ring is not exactly). The top bit is otherwise seen only at centre + 64, where a law of one
    curvature term set its weight about 50 fine units below the lower bits together and made the bank
    step back at codes 63 and 64, which the ring does not.
    """
    if not 0 <= centre < 1 << COARSE_BITS:
        raise PlantError(f"law centre {centre!r} is not a coarse code")
    codes = [(centre, 0), (centre, FINE_MAX)] + [(centre ^ 1 << bit, FINE_MAX // 2) for bit in range(COARSE_BITS)]
    if not curvature:
        return codes
    top = 1 << COARSE_BITS - 1
    return codes + [(centre // 2 + 5, 20), (centre + centre // 2 + 7, 44), (top - 1, FINE_MAX // 2),
                    (top, FINE_MAX // 2)]


# TDC

@dataclass(frozen=True)
class Tdc:
    """Delay line started by the reference, read by the retimed feedback edge

    Stage j (1..K) passes the rising front offset + j step after the reference
    edge, or at thresholds[j - 1] when a sampled line is given. Thresholds may
    lie before the reference edge, since the stop path to the flops is slower
    than the first stages. The line also carries the falling reference front,
    high_time later. The decode reads a rising front as its code, an empty
    line or a falling front as 0 and a full line as K.
    """

    step: float
    stages: int = STAGES
    offset: float = 0.0
    reference_period: float = REFERENCE_PERIOD
    high_time: float = None
    stage_delays: tuple = None
    thresholds: np.ndarray = field(init=False, repr=False, compare=False)
    window_start: float = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if not (math.isfinite(self.step) and self.step > 0):
            raise ValueError(f"TDC step {self.step!r} must be positive")
        if not math.isfinite(self.offset):
            raise ValueError("TDC offset must be finite")
        if not (isinstance(self.stages, int) and 2 <= self.stages <= 255):
            raise ValueError(f"TDC stages {self.stages!r} must be an integer in 2..255")
        if self.high_time is None:
            object.__setattr__(self, "high_time", self.reference_period / 2)
        if self.stage_delays is None:
            thresholds = self.offset + self.step * np.arange(1, self.stages + 1)
        else:
            thresholds = np.asarray(self.stage_delays, float)
            if thresholds.shape != (self.stages,) or not np.all(np.isfinite(thresholds)):
                raise ValueError(f"a sampled line needs {self.stages} finite stage delays")
            if np.any(np.diff(thresholds) <= 0):
                raise ValueError("stage delays must increase along the line")
        if thresholds[-1] >= self.high_time or self.high_time >= self.reference_period:
            raise ValueError("the TDC line is longer than the reference high time")

        # The stop path is slower than the first stages, so the line may start before the start edge,
        # but the falling front must leave it before the next start edge
        if thresholds[0] <= self.high_time - self.reference_period:
            raise ValueError("the TDC line starts before the reference low time")
        if thresholds[-1] + self.high_time >= thresholds[0] + self.reference_period:
            raise ValueError("the TDC line does not empty before the next start edge")
        object.__setattr__(self, "thresholds", thresholds)
        object.__setattr__(self, "window_start", min(0.0, float(thresholds[0])))

    @classmethod
    def sampled(cls, stage_delays, reference_period=REFERENCE_PERIOD, high_time=None):
        delays = np.asarray(stage_delays, float)
        step = float((delays[-1] - delays[0]) / (delays.size - 1)) if delays.size > 1 else float("nan")
        return cls(step, int(delays.size), float(delays[0] - step), reference_period, high_time, tuple(delays))

    @classmethod
    def from_fit(cls, figures, reference_period=REFERENCE_PERIOD, high_time=None):
        """Line from the TDC fit, whose code steps from 0 to 1 at offset_s"""
        step = _finite("TDC step", figures["step_s"])
        offset = _finite("TDC offset", figures["offset_s"])
        return cls(step, STAGES, offset - step, reference_period, high_time)

    def centre(self, code):
        """Stop delay in the middle of code, 0 < code < K"""
        if not 0 < code < self.stages:
            raise ValueError(f"code {code!r} has no middle inside the line")
        return float(self.thresholds[code - 1] + self.thresholds[code]) / 2

    def code(self, delay):
        """Code of a stop edge delay seconds after a reference edge, over the whole reference period"""
        if not math.isfinite(delay):
            raise ValueError(f"stop delay {delay!r} is not finite")
        delay = (delay - self.window_start) % self.reference_period + self.window_start
        rising = int(np.searchsorted(self.thresholds, delay, side="right"))
        falling = int(np.searchsorted(self.thresholds + self.high_time, delay, side="right"))
        if falling:
            return 0
        return rising

    def at(self, temperature):
        """The line at a temperature, which a line fitted at one temperature ignores"""
        return self


@dataclass(frozen=True)
class TdcLaw:
    """Uniform TDC line over temperature

    Step, offset and high time move linearly between the lines fitted at
    the two temperatures, as the DCO law does.
    """

    cold_temperature: float
    cold: Tdc
    hot_temperature: float
    hot: Tdc

    def __post_init__(self):
        if not _finite("cold temperature", self.cold_temperature) < _finite("hot temperature", self.hot_temperature):
            raise PlantError("the TDC's two temperatures must differ, cold first")
        if self.cold.stage_delays is not None or self.hot.stage_delays is not None:
            raise PlantError("a TDC over temperature needs uniform lines at both ends")
        if (self.cold.stages, self.cold.reference_period) != (self.hot.stages, self.hot.reference_period):
            raise PlantError("the TDC lines at both ends differ in stages or reference period")

    @property
    def stages(self):
        return self.cold.stages

    @property
    def reference_period(self):
        return self.cold.reference_period

    def at(self, temperature):
        temperature = _finite("temperature", temperature)
        low, high = self.cold_temperature, self.hot_temperature

        def blend(name):
            return _between(temperature, low, high, getattr(self.cold, name), getattr(self.hot, name))

        return Tdc(blend("step"), self.stages, blend("offset"), self.reference_period, blend("high_time"))


# Divider and retimer

@dataclass(frozen=True)
class Divider:
    """Delay from the launching DCO edge to the divclk edge"""

    delay: float = 0.3e-9

    def __post_init__(self):
        if _finite("divider delay", self.delay) <= 0:
            raise PlantError("the divider delay must be positive")


@dataclass(frozen=True)
class Retimer:
    """Delay from the retiming DCO edge to ckr, on the rising and on the falling path, and flop A's setup"""

    rise_delay: float = 0.15e-9
    fall_delay: float = 0.15e-9
    setup: float = 0.05e-9

    def __post_init__(self):
        for name in ("rise_delay", "fall_delay", "setup"):
            if _finite(name, getattr(self, name)) < 0:
                raise PlantError(f"retimer {name} must not be negative")

    def periods_late(self, divider, period):
        """Whole DCO periods by which a divclk edge misses the next rising DCO edge"""
        return max(0, math.ceil((divider.delay + self.setup) / period) - 1)


@dataclass(frozen=True)
class Plant:
    """Every block between the logic's outputs and the TDC code it reads"""

    dco: Dco
    tdc: Tdc
    divider: Divider = Divider()
    retimer: Retimer = Retimer()
    latency: int = PLANT_LATENCY

    def __post_init__(self):
        if not isinstance(self.latency, int) or not 2 <= self.latency <= 16:
            raise PlantError(f"plant latency {self.latency!r} must be 2..16 reference edges")

    @property
    def duty_error(self):
        """Lateness of the falling-edge path against half a period (s)"""
        return self.dco.duty_error + self.retimer.fall_delay - self.retimer.rise_delay


def fit_retimer(rise_delays, fall_delays, setup=0.05e-9):
    """Retimer from the median ckr delays of each path (s)"""
    rise, fall = np.asarray(rise_delays, float), np.asarray(fall_delays, float)
    if rise.size == 0 or fall.size == 0 or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise PlantError("a retimer fit needs finite ckr delays on both paths")
    return Retimer(float(np.median(rise)), float(np.median(fall)), setup)
