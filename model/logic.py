"""Loop logic datapath, bit-true"""

from dataclasses import dataclass
from typing import NamedTuple

FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
HALF = MODULUS >> 1
QUARTER = MODULUS >> 2

FINE_MAX = 64
INTEGRATOR_FRACTION = 16
ERROR_FRACTION = 6
STAGES = 80
TARGET_CODE = 66
E_SAT = 24 << ERROR_FRACTION

G_FRACTION = 8
G_LIMITS = (1 << G_FRACTION, (1 << 16) - 1)
D_LIMITS = (-(1 << 11), (1 << 11) - 1)
ERROR_LIMITS = (-(1 << 15), (1 << 15) - 1)
FREEZE_DISTANCE = MODULUS // 16


def clamp(value, low, high):
    return min(max(value, low), high)


def sign(value):
    return (value > 0) - (value < 0)


def round_shift(value, shift):
    """Right shift that rounds half up (arithmetic on negatives)"""
    return (value + (1 << (shift - 1))) >> shift if shift else value


def near_integer(fraction):
    """True when a 20-bit fraction lies within 1/16 of 0 or 1"""
    return fraction < FREEZE_DISTANCE or fraction > MODULUS - FREEZE_DISTANCE


@dataclass(frozen=True)
class ShiftAdd:
    """Gain s0 2^-a0 + s1 2^-a1, as held in a gain register"""

    s0: int
    a0: int
    s1: int
    a1: int

    def __post_init__(self):
        fields = (self.s0, self.a0, self.s1, self.a1)
        if not all(isinstance(field, int) and not isinstance(field, bool) for field in fields):
            raise ValueError(f"gain fields must be integers, got {fields}")
        if self.s0 not in (0, 1) or self.s1 not in (-1, 0, 1):
            raise ValueError(f"gain signs out of range: s0 = {self.s0}, s1 = {self.s1}")
        if not (0 <= self.a0 <= 31 and 0 <= self.a1 <= 31):
            raise ValueError(f"gain shifts out of range: a0 = {self.a0}, a1 = {self.a1}")

    @property
    def value(self):
        return self.s0 * 2.0 ** -self.a0 + self.s1 * 2.0 ** -self.a1

    @property
    def fields(self):
        return (self.s0, self.a0, self.s1, self.a1)

    def times(self, x):
        # Each term is an arithmetic shift, so it floors.
        return self.s0 * (x >> self.a0) + self.s1 * (x >> self.a1)


class Outputs(NamedTuple):
    fine: int
    modulus: int
    sel: int


class ControlLogic:
    """ensclk_ctrl loop datapath at one rising reference edge per step

    Registers follow the RTL: the residue term is scaled one cycle ahead of
    its code with the tap value of that cycle, and the taps train one cycle
    after the error is registered.
    """

    def __init__(self, integer, fraction, kp, ki, g, d=0, preset=32, mu_g=8, mu_d=1,
                 delay=3, target=TARGET_CODE, stages=STAGES, saturation=E_SAT, acquire_cycles=0):
        checks = {
            "integer part": (integer, 5, 10),
            "fraction": (fraction, 0, MODULUS - 1),
            "g": (g, *G_LIMITS),
            "d": (d, *D_LIMITS),
            "preset": (preset, 0, FINE_MAX),
            "mu_g": (mu_g, 0, G_LIMITS[1]),
            "mu_d": (mu_d, 0, D_LIMITS[1]),
            "delay": (delay, 2, 16),
            "stages": (stages, 2, 255),
            "target": (target, 1, stages - 1),
            "saturation": (saturation, 0, (1 << 15) - 1),
            "acquire_cycles": (acquire_cycles, 0, 255),
        }
        for name, (value, low, high) in checks.items():
            if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
                raise ValueError(f"{name} = {value!r} is not an integer in {low}..{high}")
        if not (isinstance(kp, ShiftAdd) and isinstance(ki, ShiftAdd)):
            raise ValueError("kp and ki must be ShiftAdd gains")

        self.integer, self.fraction = integer, fraction
        self.kp, self.ki = kp, ki
        self.mu_g, self.mu_d = mu_g, mu_d
        self.delay, self.target, self.stages, self.saturation = delay, target, stages, saturation
        self.acquire_cycles = acquire_cycles
        self.freeze_g = near_integer((2 * fraction) % MODULUS)
        self.freeze_d = near_integer(fraction)

        # Reset state
        self.phase = 0
        self.history = [0] * (delay - 1)
        self.cancel_term = 0
        self.error = 0
        self.saturated = False
        self.regressor = 0
        self.error_select = 0
        self.g, self.d = g, d
        self.integrator = preset << INTEGRATOR_FRACTION
        self.fine = preset
        self.closed_last = False
        self.acquire_count = 0

    def residue_term(self, residue):
        """g r' in units of 1/64 TDC step"""
        return round_shift(self.g * residue, FRACTION_BITS + G_FRACTION - ERROR_FRACTION)

    def cancel(self, q, sel):
        """Stage one: cancelled error e of one TDC code"""
        if q == 0:
            return -self.saturation
        if q == self.stages:
            return self.saturation
        error = ((q - self.target) << ERROR_FRACTION) + self.cancel_term - self.d * sel
        return clamp(error, *ERROR_LIMITS)

    def train(self):
        """Sign-LMS step of both taps from the registered error"""
        if self.saturated:
            return self.g, self.d
        direction = sign(self.error)
        g, d = self.g, self.d
        if not self.freeze_g:
            g = clamp(g - self.mu_g * direction * self.regressor, *G_LIMITS)
        if not self.freeze_d:
            d = clamp(d + self.mu_d * direction * (1 if self.error_select else -1), *D_LIMITS)
        return g, d

    def filter(self):
        """Stage two: integrator and fine code from the registered error"""
        scaled = self.error << 10
        integrator = clamp(self.integrator - self.ki.times(scaled), 0, FINE_MAX << INTEGRATOR_FRACTION)
        proportional = self.kp.times(scaled)
        if self.acquire_count:
            proportional *= 2
        level = round_shift(integrator - proportional, INTEGRATOR_FRACTION)
        return integrator, clamp(level, 0, FINE_MAX)

    def step(self, q):
        if not isinstance(q, int) or isinstance(q, bool) or not 0 <= q <= self.stages:
            raise ValueError(f"TDC code {q!r} is not an integer in 0..{self.stages}")

        # Split the residues of this code and the next
        residue = self.history[-1]
        ahead = self.history[-2] if self.delay > 2 else self.phase
        lead, sel = residue & (HALF - 1), residue >> (FRACTION_BITS - 1)

        # Evaluate every register from the old state
        error = self.cancel(q, sel)
        cancel_term = self.residue_term(ahead & (HALF - 1))
        g, d = self.train()
        integrator, fine = self.filter()
        if not self.closed_last:
            acquire_count = self.acquire_cycles
        else:
            acquire_count = max(self.acquire_count - 1, 0)
        total = self.phase + self.fraction
        carry, phase = total >> FRACTION_BITS, total & (MODULUS - 1)

        # Clock them
        self.history = [self.phase] + self.history[:-1]
        self.phase = phase
        self.cancel_term = cancel_term
        self.error = error
        self.saturated = q in (0, self.stages)
        self.regressor = sign(lead - QUARTER)
        self.error_select = sel
        self.g, self.d = g, d
        self.integrator, self.fine = integrator, fine
        self.closed_last, self.acquire_count = True, acquire_count
        return Outputs(fine, self.integer + carry, phase >> (FRACTION_BITS - 1))
