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


# Register map of ensclk_ctrl
FCW, CONTROL, CODES, GAINS, TARGET, LMS, STATUS, TAPS = range(8)

RESET_REGISTERS = {
    FCW: (9 << 20) | 944767,
    CONTROL: 0b0101,
    CODES: (32 << 8) | 64,
    GAINS: (0x0AA8 << 16) | 0x09A2,
    TARGET: (E_SAT << 8) | TARGET_CODE,
    LMS: 40 << G_FRACTION,
}


def field(word, low, width):
    return (word >> low) & ((1 << width) - 1)


def signed_field(word, low, width):
    value = field(word, low, width)
    return value - (1 << width) if value >> (width - 1) else value


def gain_from_field(word):
    """ShiftAdd of a 13-bit gain field"""
    second = 0 if not field(word, 11, 1) else (-1 if field(word, 12, 1) else 1)
    return ShiftAdd(field(word, 5, 1), field(word, 0, 5), second, field(word, 6, 5))


class Step(NamedTuple):
    coarse: int
    fine: int
    modulus: int
    sel: int
    restart: int
    lock: int
    cal_fail: int
    state: int


class Controller(ControlLogic):
    """ensclk_ctrl at its pins, one rising reference edge per step

    step(code, count) takes the TDC code read at this edge and the number
    of divclk rising edges in the reference cycle just ended. A write()
    takes effect at the next edge, as a bus write with we high does, and
    read() returns what rdata shows now. The outputs returned are those
    after the falling edge that follows.
    """

    def __init__(self, registers=None, delay=3, stages=STAGES):
        self.registers = dict(RESET_REGISTERS)
        for address, value in (registers or {}).items():
            self.check_write(address, value)
            self.registers[address] = value
        super().__init__(5, 0, ShiftAdd(0, 0, 0, 0), ShiftAdd(0, 0, 0, 0), g=G_LIMITS[0],
                         delay=delay, stages=stages)
        self.pending = []
        self.reload = False
        self.carry = 0
        self.select_next = 0
        self.load_registers()
        self.g, self.d = self.g_seed, self.d_seed
        self.modulus, self.sel = self.integer, 0
        preset = min(self.preset, FINE_MAX)
        self.integrator, self.fine = preset << INTEGRATOR_FRACTION, preset
        self.count = 0
        self.state = 0

    @staticmethod
    def check_write(address, value):
        if not isinstance(address, int) or isinstance(address, bool) or not 0 <= address <= 15:
            raise ValueError(f"register address {address!r} is not in 0..15")
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << 32:
            raise ValueError(f"register value {value!r} is not a 32-bit word")

    def load_registers(self):
        """Decode the register words into the datapath fields"""
        words = self.registers
        self.integer, self.fraction = field(words[FCW], 20, 4), field(words[FCW], 0, 20)
        control = words[CONTROL]
        self.enable, self.open_loop = field(control, 0, 1), field(control, 1, 1)
        self.lms_enable, self.restart = field(control, 2, 1), field(control, 3, 1)
        self.coarse_manual, self.preset = field(words[CODES], 0, 7), field(words[CODES], 8, 7)
        self.kp, self.ki = gain_from_field(field(words[GAINS], 0, 13)), gain_from_field(field(words[GAINS], 16, 13))
        self.target, self.saturation = field(words[TARGET], 0, 8), field(words[TARGET], 8, 15)
        self.acquire_cycles = field(words[TARGET], 23, 8)
        self.g_seed, self.d_seed = field(words[LMS], 0, 16), signed_field(words[LMS], 16, 12)
        self.mu_g, self.mu_d = 1 << field(words[LMS], 28, 2), 1 << field(words[LMS], 30, 2)
        self.freeze_g = near_integer((2 * self.fraction) % MODULUS)
        self.freeze_d = near_integer(self.fraction)

    def write(self, address, data):
        self.check_write(address, data)
        self.pending.append((address, data))

    def read(self, address):
        words = self.registers
        if address in (FCW, CONTROL, CODES, GAINS, TARGET, LMS):
            masks = {FCW: 0xFFFFFF, CONTROL: 0xF, CODES: 0x7F7F, GAINS: 0x1FFF1FFF, TARGET: 0x7FFFFFFF,
                     LMS: 0xFFFFFFFF}
            return words[address] & masks[address]
        if address == STATUS:
            return ((self.error & 0xFFFF) << 16) | (int(self.saturated) << 7) | self.fine
        if address == TAPS:
            return ((self.d & 0xFFF) << 16) | self.g
        return 0

    def step(self, code, count):
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= self.stages:
            raise ValueError(f"TDC code {code!r} is not an integer in 0..{self.stages}")
        if not isinstance(count, int) or isinstance(count, bool) or not 0 <= count <= 255:
            raise ValueError(f"divclk count {count!r} is not an integer in 0..255")
        run = self.enable and not self.restart
        closed = run and not self.open_loop
        preset = min(self.preset, FINE_MAX)

        # Split the residues of this code and the next
        residue = self.history[-1]
        ahead = self.history[-2] if self.delay > 2 else self.phase
        lead, sel = residue & (HALF - 1), residue >> (FRACTION_BITS - 1)

        # Evaluate every register from the old state
        error = self.cancel(code, sel)
        cancel_term = self.residue_term(ahead & (HALF - 1))
        if not self.lms_enable or self.reload:
            g, d = self.g_seed, self.d_seed
        elif run:
            g, d = self.train()
        else:
            g, d = self.g, self.d
        if closed:
            integrator, fine = self.filter()
        else:
            integrator, fine = preset << INTEGRATOR_FRACTION, preset
        if not closed:
            acquire_count = 0
        elif not self.closed_last:
            acquire_count = self.acquire_cycles
        else:
            acquire_count = max(self.acquire_count - 1, 0)
        if run:
            total = self.phase + self.fraction
            carry, phase, select_next = total >> FRACTION_BITS, total & (MODULUS - 1), self.phase >> (FRACTION_BITS - 1)
        else:
            carry, phase, select_next = 0, 0, 0
        reload = any(address == LMS for address, _ in self.pending)

        # Clock them
        self.history = [self.phase] + self.history[:-1]
        self.phase, self.carry, self.select_next = phase, carry, select_next
        self.cancel_term = cancel_term
        self.error = error
        self.saturated = code in (0, self.stages)
        self.regressor = sign(lead - QUARTER)
        self.error_select = sel
        self.g, self.d = g, d
        self.integrator, self.fine = integrator, fine
        self.closed_last, self.acquire_count = closed, acquire_count
        self.count = count
        for address, data in self.pending:
            if address in RESET_REGISTERS:
                self.registers[address] = data
        self.pending = []
        self.reload = reload
        self.load_registers()

        # Launch on the falling edge
        self.modulus = self.integer + self.carry
        self.sel = self.select_next
        return Step(self.coarse_manual, self.fine, self.modulus, self.sel, self.restart, 0, 0, self.state)
