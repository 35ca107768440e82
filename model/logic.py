"""Loop logic datapath, bit-true"""

from dataclasses import dataclass
from typing import NamedTuple

FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
HALF = MODULUS >> 1
QUARTER = MODULUS >> 2

FINE_MAX = 64
INTEGRATOR_FRACTION = 16
FINE_RESIDUE_BITS = 8
FINE_RESIDUE_START = 1 << (FINE_RESIDUE_BITS - 1)
ERROR_FRACTION = 6
STAGES = 80
TARGET_CODE = 66
E_SAT = 24 << ERROR_FRACTION

# Reference cycles of doubled proportional gain after the loop closes. Eight settle a 320 ps,
# 0.05% start within 6 cycles at every corner step, six take 7 to 8, and longer gears gain nothing.
ACQUIRE_RESET = 8

# g step of 8 LSB a cycle, so the 2,048 training cycles can move g by 64 TDC steps from its seed
MU_G_RESET = 3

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
        self.fine_residue = FINE_RESIDUE_START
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

    def quantise(self, level):
        """Fine code of a filter level with first-order error feedback, and the top FINE_RESIDUE_BITS
        below one LSB that it carries to the next cycle; a clamped code keeps the residue"""
        below = INTEGRATOR_FRACTION - FINE_RESIDUE_BITS
        total = level + (self.fine_residue << below)
        if total < 0:
            return 0, self.fine_residue
        if total >> INTEGRATOR_FRACTION > FINE_MAX:
            return FINE_MAX, self.fine_residue
        return total >> INTEGRATOR_FRACTION, (total >> below) & ((1 << FINE_RESIDUE_BITS) - 1)

    def filter(self):
        """Stage two: integrator, fine code and residue from the registered error"""
        scaled = self.error << 10
        integrator = clamp(self.integrator - self.ki.times(scaled), 0, FINE_MAX << INTEGRATOR_FRACTION)
        proportional = self.kp.times(scaled)
        if self.acquire_count:
            proportional *= 2
        return (integrator, *self.quantise(integrator - proportional))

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
        integrator, fine, fine_residue = self.filter()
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
        self.integrator, self.fine, self.fine_residue = integrator, fine, fine_residue
        self.closed_last, self.acquire_count = True, acquire_count
        return Outputs(fine, self.integer + carry, phase >> (FRACTION_BITS - 1))


# Register map of ensclk_ctrl
FCW, CONTROL, CODES, GAINS, TARGET, LMS, STATUS, TAPS, NOMINAL, LAW_INDEX, LAW_DATA, SEQUENCE = range(12)
WRITABLE = {FCW: 0xFFFFFF, CONTROL: 0x3F, CODES: 0x7F7F, GAINS: 0x1FFF1FFF, TARGET: 0x7FFFFFFF,
            LMS: 0xFFFFFFFF, NOMINAL: 0xFFFFF, LAW_INDEX: 0xF}

R_NOMINAL = 198541
CHANNEL_INTEGERS = range(5, 11)
RESET_REGISTERS = {
    FCW: (9 << 20) | 944767,
    CONTROL: 0b0101,
    CODES: (32 << 8) | 64,
    GAINS: (0x1B27 << 16) | 0x0922,
    TARGET: (ACQUIRE_RESET << 23) | (E_SAT << 8) | TARGET_CODE,
    LMS: (MU_G_RESET << 28) | (40 << G_FRACTION),
    NOMINAL: R_NOMINAL,
    LAW_INDEX: 0,
}

# Sequencer states
IDLE, START, SEARCH, GAIN, WEIGHT, TRAIN, SOLVE, ACQUIRE, TRACK, FAIL = range(10)

# Law words: r, A, w0..w6, sigma
LAW_R, LAW_A, LAW_W0, LAW_SIGMA = 0, 1, 2, 9
LAW_BITS = [(20, False), (18, True), (13, False), (14, False), (15, False), (16, False), (17, False),
            (18, False), (18, False), (14, False)]
SIGMA_ONE = 1 << 12

# Sequence timing in reference cycles
COUNT_LAG = 4
SEARCH_WINDOW = 256
GAIN_WINDOW = 2048
SETTLE_CYCLES = 256
AVERAGE_CYCLES = 256
TRAIN_CYCLES = 2048
TRACK_WINDOW = 64
CHECK_WINDOWS = 16
DIVIDE_CYCLES = 25
LOCK_CYCLES = 64
LOSS_SATURATED = 8
STEP_SATURATED = 16
SLIP_LIMIT = 2
PIN_CYCLES = 16
CLOSE_DELAY = 3
ACQUIRE_LIMIT = 4000

TRAIN_FRACTION = 316000
TRAIN_INTEGER_MAX = 9
FINE_LOW, FINE_HIGH = 410, 3686
QUOTIENT_MAX = (1 << 24) - 1
DIVISOR_BITS = 42
COUNT_MODULUS = 16

# Doubled proportional gain after a band switch, in multiples of the acquisition gear (a shift)
SWITCH_GEAR_SHIFT = 2

# Tracking parts that sum the weights of a band step and of the present band, one weight a cycle
SUM_STEP, SUM_BAND = 11, 12

# Tracking part that scales the settled jump of a band switch by sigma
LEARN = 13

# A level slope of one unit a window is 16 integrator units a cycle
DRIFT_SHIFT = 4
DRIFT_LIMIT = 1023


def field(word, low, width):
    return (word >> low) & ((1 << width) - 1)


def signed_field(word, low, width):
    value = field(word, low, width)
    return value - (1 << width) if value >> (width - 1) else value


def gain_from_field(word):
    """ShiftAdd of a 13-bit gain field"""
    second = 0 if not field(word, 11, 1) else (-1 if field(word, 12, 1) else 1)
    return ShiftAdd(field(word, 5, 1), field(word, 0, 5), second, field(word, 6, 5))


def divide(numerator, denominator):
    """Quotient of the serial divider, all ones when it would not fit in 24 bits"""
    numerator &= (1 << 48) - 1
    denominator &= (1 << DIVISOR_BITS) - 1
    if denominator == 0 or numerator >> 24 >= denominator:
        return QUOTIENT_MAX
    return numerator // denominator


def gain_value(word):
    """Gain of a 13-bit field with 32 fraction bits"""
    gain = gain_from_field(word)
    return gain.s0 * (1 << 32 >> gain.a0) + gain.s1 * (1 << 32 >> gain.a1)


def nearest_power(value):
    """Exponent of the power of two nearest to value > 0, rounding up above 1.5"""
    power = value.bit_length() - 1
    return power + 1 if 2 * value > 3 << power else power


def encode_gain(value):
    """13-bit field of the two-term gain nearest to value (32 fraction bits)"""
    if value <= 0:
        return 0
    top = min(value.bit_length() - 1, 32)

    # Add a second term below the first, or take it from the power above
    candidates = []
    for first, sign_bit in ((top, 0), (top + 1, 1)):
        rest = abs(value - (1 << first))
        if rest == 0:
            candidates.append((0, first, 0, 0))
            continue
        second = nearest_power(rest)
        candidates.append((abs(rest - (1 << second)), first, second, sign_bit))
    error, first, second, sign_bit = min(candidates, key=lambda candidate: candidate[0])

    # Drop a term that falls below the field
    shift0, shift1 = 32 - first, 32 - second
    word = (shift0 & 31) | (1 << 5) if 0 <= shift0 <= 31 else 0
    if error != abs(value - (1 << first)) and 0 <= shift1 <= 31:
        word |= (shift1 << 6) | (1 << 11) | (sign_bit << 12)
    return word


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

    step(code, count) takes the TDC code read at this edge (a falling front
    reads 0) and the number of divclk rising edges in the reference cycle
    just ended. A write() takes effect at the next edge, as a bus write with
    we high does, and read() returns what rdata shows now. The outputs
    returned are those after the falling edge that follows.
    """

    def __init__(self, registers=None, delay=3, stages=STAGES):
        self.registers = dict(RESET_REGISTERS)
        for address, value in (registers or {}).items():
            self.check_write(address, value)
            if address == FCW and field(value, FRACTION_BITS, 4) not in CHANNEL_INTEGERS:
                raise ValueError(f"channel word {value:#x} has an integer part outside 5 to 10")
            self.registers[address] = value & WRITABLE.get(address, 0)
        super().__init__(5, 0, ShiftAdd(0, 0, 0, 0), ShiftAdd(0, 0, 0, 0), g=G_LIMITS[0],
                         delay=delay, stages=stages)
        self.pending = []
        self.reload = False
        self.fcw_refused = 0
        self.carry = 0
        self.select_next = 0
        self.load_registers()
        self.g, self.d = self.g_seed, self.d_seed
        self.modulus, self.sel = self.integer, 0
        preset = min(self.preset, FINE_MAX)
        self.integrator, self.fine = preset << INTEGRATOR_FRACTION, preset
        self.synchronised = [0, 0, 0]
        self.reset_sequencer()
        self.law = [0] * 10
        self.law[LAW_SIGMA] = SIGMA_ONE
        self.calibrate_last = 0
        self.select_datapath()
        self.coarse = self.coarse_now

    def idle(self):
        self.state, self.part, self.timer, self.bit = IDLE, 0, 0, 0
        self.out = dict(coarse=64, phi=5 << FRACTION_BITS, run=0, closed=0, preset=32, offset=0, gear=0,
                        kp=0, ki=0, set_g=0, g=G_LIMITS[0], train=0, restart=0, lock=0, cal_fail=0)

    def reset_sequencer(self):
        self.idle()
        self.window = 0
        self.solve_bit = 0
        self.calibrated = 0
        self.code_a = self.code_b = 0
        self.forced_code, self.forced_preset, self.resume_phase = 0, 0, 0
        self.sample = self.sample_before = self.drift = 0
        self.fine_total = self.first_window = self.walked = self.windows = 0
        self.point_phi = self.point_units = self.point_valid = self.negative = 0
        self.product = self.held = self.settled = self.wait = self.kp_hold = self.ki_hold = 0
        self.total = 0
        self.code = 0
        self.target_phi = 0
        self.forced = 0
        self.after = IDLE
        self.quotient = 0
        self.rho = self.units = self.remainder = self.scale = 0
        self.search_coarse = self.count_high = self.count_low = 0
        self.level_a = self.guess = 0
        self.g_reference = self.g_start = self.units_start = self.scale_word = self.error_limit = 0
        self.lock_count = self.saturated_count = self.pinned = 0
        self.pending_switch = 0
        self.band_sum = self.jump = 0
        self.predicted = 0
        self.sigma_used = 0

    @staticmethod
    def check_write(address, value):
        if not isinstance(address, int) or isinstance(address, bool) or not 0 <= address <= 15:
            raise ValueError(f"register address {address!r} is not in 0..15")
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < 1 << 32:
            raise ValueError(f"register value {value!r} is not a 32-bit word")

    def load_registers(self):
        """Decode the register words into the datapath fields"""
        words = self.registers
        self.phi_register = words[FCW]
        control = words[CONTROL]
        self.enable, self.open_loop = field(control, 0, 1), field(control, 1, 1)
        self.lms_enable, self.restart = field(control, 2, 1), field(control, 3, 1)
        self.auto, self.calibrate = field(control, 4, 1), field(control, 5, 1)
        self.coarse_manual, self.preset = field(words[CODES], 0, 7), field(words[CODES], 8, 7)
        self.kp_word, self.ki_word = field(words[GAINS], 0, 13), field(words[GAINS], 16, 13)
        self.target, self.saturation = field(words[TARGET], 0, 8), field(words[TARGET], 8, 15)
        self.acquire_cycles = field(words[TARGET], 23, 8)
        self.g_seed, self.d_seed = field(words[LMS], 0, 16), signed_field(words[LMS], 16, 12)
        self.mu_g, self.mu_d = 1 << field(words[LMS], 28, 2), 1 << field(words[LMS], 30, 2)
        self.r_nominal = words[NOMINAL]

    def select_datapath(self):
        """Point the datapath at the registers or at the sequencer"""
        out = self.out
        if self.auto:
            phi, kp, ki = out["phi"], out["kp"], out["ki"]
            self.run_now, self.closed_now = out["run"], out["closed"]
            self.preset_now, self.coarse_now, self.restart_now = out["preset"], out["coarse"], out["restart"]
            self.train_now = out["train"] and self.lms_enable
        else:
            phi, kp, ki = self.phi_register, self.kp_word, self.ki_word
            self.run_now = self.enable and not self.restart
            self.closed_now = self.run_now and not self.open_loop
            self.preset_now, self.coarse_now, self.restart_now = self.preset, self.coarse_manual, self.restart
            self.train_now = self.run_now
        self.integer, self.fraction = phi >> FRACTION_BITS, phi & (MODULUS - 1)
        self.kp, self.ki = gain_from_field(kp), gain_from_field(ki)
        self.freeze_g = near_integer((2 * self.fraction) % MODULUS)
        self.freeze_d = near_integer(self.fraction)

    def write(self, address, data):
        self.check_write(address, data)
        self.pending.append((address, data))

    def read(self, address):
        if address in WRITABLE:
            return self.registers[address]
        if address == STATUS:
            return ((self.error & 0xFFFF) << 16) | (self.fcw_refused << 10) | (self.out["cal_fail"] << 9) \
                | (self.out["lock"] << 8) | (int(self.saturated) << 7) | self.fine
        if address == TAPS:
            return ((self.d & 0xFFF) << 16) | self.g
        if address == LAW_DATA:
            index = self.registers[LAW_INDEX]
            return self.law[index] & ((1 << LAW_BITS[index][0]) - 1) if index < 10 else 0
        if address == SEQUENCE:
            return (self.out["coarse"] << 8) | self.state
        return 0

    # Sequencer

    def store(self, index, value):
        """Write a law word, cut to its register width"""
        width, signed = LAW_BITS[index]
        value &= (1 << width) - 1
        self.law[index] = value - (1 << width) if signed and value >> (width - 1) else value

    def filter(self, offset=0):
        """Stage two with an integrator offset from the sequencer"""
        scaled = self.error << 10
        proportional = self.kp.times(scaled)
        if self.acquire_count:
            proportional *= 2
        integrator = clamp(self.integrator - self.ki.times(scaled) + offset, 0, FINE_MAX << INTEGRATOR_FRACTION)
        return (integrator, *self.quantise(integrator - proportional))

    def start_solve(self, phi, after, forced=None, preset=32):
        """Solve the law for channel phi, or set it up on a forced coarse code"""
        self.state, self.part, self.timer = SOLVE, 0, DIVIDE_CYCLES
        self.target_phi, self.after = phi, after
        self.drift = 0
        self.forced = forced is not None
        self.forced_code, self.forced_preset = (forced or 0), preset
        self.keep_divider = False
        self.quotient = divide(1 << 40, phi)
        self.out["lock"] = 0

    def start_window(self, coarse, preset, length):
        self.out.update(coarse=coarse, phi=5 << FRACTION_BITS, run=1, closed=0, preset=preset, train=0)
        self.timer, self.total, self.window = 0, 0, length

    def counting(self, count):
        """Sum the counts of a window, true at its last cycle"""
        if self.timer >= COUNT_LAG:
            self.total += count
        self.timer += 1
        return self.timer == COUNT_LAG + self.window

    def band(self, code):
        """Fine units of a coarse code at the present scale"""
        total = sum(self.law[LAW_W0 + bit] for bit in range(7) if code >> bit & 1)
        return total * self.law[LAW_SIGMA] >> 12

    def fail(self):
        self.state = FAIL
        self.out.update(cal_fail=1, lock=0, closed=0, run=1, restart=0, train=0)

    def multiply(self, a, b):
        """Issue a product to the shared multiplier, read back at the next edge"""
        self.product = a * b

    def sequence(self, count, fine, error, saturated):
        self.run_sequence(count, fine, error, saturated)
        if self.state == TRACK:
            self.out["offset"] += self.drift << DRIFT_SHIFT

    def run_sequence(self, count, fine, error, saturated):
        out, law = self.out, self.law
        out["offset"], out["set_g"], out["gear"] = 0, 0, 0
        started = self.auto and self.calibrate and not self.calibrate_last
        self.calibrate_last = self.calibrate

        if not self.auto:
            self.idle()
            return
        if started:
            self.begin_calibration()
            return

        state = self.state
        if state in (START, TRAIN):
            # Find the gain scale and error limit, at the design point in START and at the trained g in TRAIN
            starting = state == START
            if self.part == 0:
                self.timer -= 1
                if self.timer == 0:
                    if starting:
                        self.multiply(self.quotient, self.r_nominal)
                    else:
                        self.multiply(self.target_phi, self.g)
                    self.part = 1
            elif self.part == 1:
                if starting:
                    self.units_start = self.product >> 18
                    self.multiply(RESET_REGISTERS[FCW], self.g_seed)
                else:
                    self.g_reference = self.product >> 24
                    self.multiply(self.units_start, self.g_reference)
                self.part = 2
            elif self.part == 2:
                if starting:
                    self.g_start = self.g_reference = self.product >> 24
                    self.quotient = divide(1 << 32, self.units_start)
                else:
                    self.quotient = divide(self.g_start << 32, self.product)
                self.part, self.timer = 3, DIVIDE_CYCLES
            else:
                self.timer -= 1
                if self.timer:
                    return
                self.scale_word = self.quotient
                self.error_limit = (self.g_reference * 41) >> 11
                if starting:
                    self.state, self.bit, self.code = SEARCH, 6, 0
                    self.start_window(1 << 6, 32, SEARCH_WINDOW)
                else:
                    self.start_solve(self.phi_register, ACQUIRE)

        elif state == SEARCH:
            # Keep a bit while the band stays at or above the channel
            if not self.counting(count):
                return
            trial = self.code | 1 << self.bit
            if 5 * self.total << 12 >= self.phi_register:
                self.code = trial
            if self.bit:
                self.bit -= 1
                self.start_window(self.code | 1 << self.bit, 32, SEARCH_WINDOW)
            else:
                self.search_coarse = self.code
                self.state, self.part = GAIN, 0
                self.start_window(self.code, 8, GAIN_WINDOW)

        elif state == GAIN:
            # Count at fine codes 8 and 56, then divide for r and the base
            if self.part == 0:
                if self.counting(count):
                    self.count_high = self.total
                    self.part = 1
                    self.start_window(self.search_coarse, 56, GAIN_WINDOW)
                return
            if self.part == 1:
                if self.counting(count):
                    self.count_low = self.total
                    if self.count_high <= self.count_low:
                        self.fail()
                        return
                    self.multiply(self.count_high, self.count_low)
                    self.part = 4
                return
            spread = self.count_high - self.count_low
            if self.part == 4:
                self.quotient = divide(15 * self.product, 8 * spread)
                self.part, self.timer = 2, DIVIDE_CYCLES
                return
            self.timer -= 1
            if self.timer:
                return
            if self.part == 2:
                self.store(LAW_R, self.quotient)
                self.quotient = divide(3072 * self.count_low, spread)
                self.part, self.timer = 3, DIVIDE_CYCLES
                return
            self.store(LAW_A, self.quotient - (8 << 6))
            if not self.r_nominal >> 1 <= law[LAW_R] <= self.r_nominal << 1:
                self.fail()
                return
            self.state, self.bit, self.guess = WEIGHT, 0, 32 << 6
            self.weight_count()

        elif state == WEIGHT:
            self.weigh(count, fine)

        elif state == SOLVE:
            self.solve()

        elif state in (ACQUIRE, TRACK):
            self.track(count, fine, error, saturated)

        elif state == FAIL and self.calibrated and self.phi_register != self.target_phi:
            out["cal_fail"] = 0
            self.start_solve(self.phi_register, ACQUIRE)

    def begin_calibration(self):
        self.idle()
        self.calibrated, self.point_valid = 0, 0
        self.store(LAW_SIGMA, SIGMA_ONE)
        self.state, self.part, self.timer = START, 0, DIVIDE_CYCLES
        self.quotient = divide(1 << 40, RESET_REGISTERS[FCW])

    def weight_count(self):
        """Count the lower code of bit i with its lower bits all set"""
        upper = self.search_coarse >> (self.bit + 1) << (self.bit + 1)
        self.code_a, self.code_b = upper | ((1 << self.bit) - 1), upper | 1 << self.bit
        self.part = 0
        self.start_window(self.code_a, 56, SEARCH_WINDOW)

    def weigh(self, count, fine):
        law = self.law
        if self.part == 0:
            # Lock on the lower code near fine code 56
            if not self.counting(count):
                return
            phi = self.total * 20480
            if 5 <= phi >> FRACTION_BITS <= 10:
                self.start_solve(phi, WEIGHT, forced=self.code_a, preset=56)
                self.resume_phase = 1
            else:
                # Count both codes where the divider can't follow the band
                self.part = 3
                self.start_window(self.code_a, 56, GAIN_WINDOW)
            return

        if self.part >= 3:
            if self.part == 3:
                if self.counting(count):
                    self.count_high = self.total
                    self.part = 4
                    self.start_window(self.code_b, 56, GAIN_WINDOW)
            elif self.part == 4:
                if self.counting(count):
                    self.count_low = self.total
                    self.multiply(max(self.count_high - self.count_low, 0), law[LAW_R])
                    self.part = 6
            elif self.part == 6:
                self.held = self.product << 13
                self.multiply(self.count_high, self.count_low)
                self.part = 7
            elif self.part == 7:
                self.quotient = divide(self.held, 5 * self.product)
                self.part, self.timer = 5, DIVIDE_CYCLES
            else:
                self.timer -= 1
                if self.timer == 0:
                    self.weighed(self.quotient)
            return

        # Settle, then average the fine code
        self.timer += 1
        if self.timer > SETTLE_CYCLES:
            self.total += fine
        if self.timer < SETTLE_CYCLES + AVERAGE_CYCLES:
            return
        level = self.total >> 2
        self.timer, self.total = 0, 0
        if self.part == 1:
            self.level_a = level
            self.out["coarse"] = self.code_b
            self.out["offset"] = -(self.guess << 10)
            self.part = 2
            return
        self.weighed(self.level_a - level)

    def weighed(self, step):
        """Store weight i from its step over the lower bits, then go on"""
        law = self.law
        self.store(LAW_W0 + self.bit, step + sum(law[LAW_W0:LAW_W0 + self.bit]))
        self.guess = clamp(step, -(FINE_MAX << 6), FINE_MAX << 6)
        if self.bit < 6:
            self.bit += 1
            self.weight_count()
            return

        # Refer the base to coarse code 0 and train on a safe fraction, one integer lower on 1.0 GHz
        self.store(LAW_A, law[LAW_A] - sum(law[LAW_W0 + bit] for bit in range(7) if self.search_coarse >> bit & 1))
        self.calibrated = 1
        integer = min(self.phi_register >> FRACTION_BITS, TRAIN_INTEGER_MAX)
        self.start_solve(integer << FRACTION_BITS | TRAIN_FRACTION, TRAIN)

    def solve(self):
        law, out = self.law, self.out
        part = self.part
        if part == 0:
            self.timer -= 1
            if self.timer:
                return
            self.rho = self.quotient
            self.multiply(self.quotient, law[LAW_R])
            self.part = 1
        elif part == 1:
            self.units = self.product >> 18
            self.remainder = self.units - law[LAW_A] - (16 << 6)
            self.multiply(self.units, self.scale_word)
            self.part = 2
        elif part == 2:
            self.scale = min(self.product >> 20, 0xFFFF)
            self.code, self.solve_bit = 0, 6
            self.multiply(law[LAW_W0 + 6], law[LAW_SIGMA])
            self.part = 3
        elif part == 3:
            # Take each coarse bit that still fits, from the top
            weight = self.product >> 12
            if self.remainder >= weight:
                self.code |= 1 << self.solve_bit
                self.remainder -= weight
            if self.solve_bit:
                self.solve_bit -= 1
                self.multiply(law[LAW_W0 + self.solve_bit], law[LAW_SIGMA])
            else:
                self.multiply(gain_value(self.kp_word), self.scale)
                self.part = 4
        elif part == 4:
            self.kp_hold = encode_gain(self.product >> 12)
            self.multiply(gain_value(self.ki_word), self.scale)
            self.part = 5
        elif part == 5:
            self.ki_hold = encode_gain(self.product >> 12)
            self.multiply(self.rho, self.g_reference)
            self.part = 6
        elif part == 6:
            # Preset the codes and gains, and restart the divider on a new channel
            level = self.remainder + (16 << 6)
            if self.forced:
                code, preset = self.forced_code, self.forced_preset
            else:
                code, preset = self.code, clamp((level + 32) >> 6, 0, FINE_MAX)
            # A band step on a pinned fine code keeps the divider counting, since the phase is slewing toward
            # the line and a restart would land it anew. After slips the phase means nothing, so it restarts
            keep = self.forced and self.after == ACQUIRE and self.keep_divider
            out.update(coarse=code, phi=self.target_phi, run=int(keep), closed=0, preset=preset, restart=int(not keep), train=0,
                       kp=self.kp_hold, ki=self.ki_hold, set_g=1, g=clamp(self.product >> 16, *G_LIMITS))
            if not self.forced and not 0 <= level <= FINE_MAX << 6:
                self.fail()
                return
            self.part, self.timer = 7, CLOSE_DELAY
        elif part == 7:
            out.update(restart=0, run=1)
            self.part = 8
        else:
            # Close the loop once the first feedback code is read
            self.timer -= 1
            if self.timer:
                return
            out["closed"] = 1
            self.lock_count = self.saturated_count = self.walked = self.pinned = 0
            self.state, self.timer, self.total = self.after, 0, 0
            if self.after == WEIGHT:
                self.part = self.resume_phase
            elif self.after == TRAIN:
                self.part, self.timer = 0, TRAIN_CYCLES
                out["train"] = 1
            else:
                out["train"] = 1
                self.part = 0

    def track(self, count, fine, error, saturated):
        law, out = self.law, self.out
        if self.phi_register != self.target_phi:
            self.start_solve(self.phi_register, ACQUIRE)
            return

        # Count good and saturated codes
        self.saturated_count = min(self.saturated_count + 1, 31) if saturated else 0
        good = not saturated and abs(error) < self.error_limit
        self.lock_count = min(self.lock_count + 1, LOCK_CYCLES) if good else 0

        if self.state == ACQUIRE:
            # Count slipped cycles and cycles with the fine code held at an end
            self.total += count - 1
            if fine == FINE_MAX:
                self.pinned = min(max(self.pinned, 0) + 1, PIN_CYCLES)
            elif fine == 0:
                self.pinned = max(min(self.pinned, 0) - 1, -PIN_CYCLES)
            else:
                self.pinned = 0

            # Step one band toward the channel when the law picked the wrong one
            if self.total <= -SLIP_LIMIT or self.pinned <= -PIN_CYCLES:
                direction = -1
            elif self.total >= SLIP_LIMIT or self.pinned >= PIN_CYCLES:
                direction = 1
            else:
                direction = 0
            code = out["coarse"]
            if direction and 0 <= code + direction <= 127:
                self.step_band(code, code + direction, keep_divider=abs(self.total) < SLIP_LIMIT)
                return

            # Walk the fine code out of a long saturation, then take the walk back
            if self.saturated_count >= STEP_SATURATED:
                direction = -1 if error > 0 else 1
                self.walked = clamp(self.walked + direction, -63, 63)
                out["offset"] = direction << 16
            elif not saturated and self.walked:
                out["offset"] = -self.walked << 16
                self.walked = 0
            if self.lock_count == LOCK_CYCLES:
                out["lock"] = 1
                self.state, self.part, self.timer, self.total, self.fine_total = TRACK, 0, 0, 0, 0
                self.windows = self.wait = 0
                self.pending_switch = self.drift = 0
                self.first_window = 1
                return

            # Calibrate again when the law no longer finds lock
            self.timer += 1
            if self.timer == ACQUIRE_LIMIT:
                self.begin_calibration()
            return

        if self.saturated_count >= LOSS_SATURATED:
            self.start_solve(self.phi_register, ACQUIRE)
            return

        self.timer += 1
        self.total += count - 1
        self.fine_total += fine
        self.update_law()
        if self.timer < TRACK_WINDOW:
            return

        # Check that every reference cycle saw one divclk edge, to one in 1,024
        self.windows = (self.windows + 1) % CHECK_WINDOWS
        if self.windows == 0:
            if abs(self.total) > 1:
                self.start_solve(self.phi_register, ACQUIRE)
                return
            self.total = 0
        level = self.fine_total
        self.timer, self.fine_total = 0, 0
        previous, self.sample = self.sample, level
        code = out["coarse"]

        if self.first_window:
            # Take a first level before the slope means anything
            self.first_window = 0
        elif self.pending_switch == 2:
            # Skip the window the step settles in, keeping the level that the slope would have reached
            self.sample_before = 3 * previous - 2 * self.sample_before
            self.pending_switch = 1
        elif self.pending_switch:
            # Learn the scale from the settled jump, net of the slope
            jump = -(level - self.sample_before)
            self.pending_switch = 0
            if jump * self.predicted > 0:
                self.jump = abs(jump)
                self.part = LEARN
        else:
            # Feed the fine level's slope forward to the integrator
            self.drift = clamp(level - previous, -DRIFT_LIMIT, DRIFT_LIMIT)
            # Sum the weights of the band step, or of the band, over the next cycles
            self.band_sum, self.bit = 0, 0
            if level < FINE_LOW and code > 0 or level > FINE_HIGH and code < 127:
                self.sample_before = previous
                self.part = SUM_STEP
            else:
                self.part = SUM_BAND

    def step_band(self, code, new, keep_divider=False):
        """Solve again on the next band, with the fine code preset where the last band ran out"""
        difference = self.band_difference(code, new)
        end = FINE_MAX if new > code else 0
        self.start_solve(self.phi_register, ACQUIRE, forced=new,
                         preset=clamp(end - ((difference + 32) >> 6), 0, FINE_MAX))
        self.keep_divider = keep_divider

        # Keep the channel's divide, gains and g product, since only the band changes
        self.part = 6
        self.multiply(self.rho, self.g_reference)

    def band_difference(self, code, new):
        """Law units of coarse code new less those of code, in 1/64 fine LSB and unscaled"""
        difference = 0
        for bit in range(7):
            if new >> bit & 1 and not code >> bit & 1:
                difference += self.law[LAW_W0 + bit]
            elif code >> bit & 1 and not new >> bit & 1:
                difference -= self.law[LAW_W0 + bit]
        return difference

    def update_law(self):
        """Steps of the tracking updates after a window, one product a cycle"""
        law, out = self.law, self.out
        part = self.part
        if self.wait:
            # Finish a scale or base update that is dividing
            self.wait -= 1
            if self.wait:
                return
            if part == 1:
                self.store(LAW_SIGMA, clamp(self.quotient, SIGMA_ONE >> 1, SIGMA_ONE << 1))
            elif part == 3:
                self.store(LAW_A, -self.quotient if self.negative else self.quotient)
            self.part = 0
        elif part == LEARN:
            self.multiply(self.sigma_used, self.jump)
            self.part = 4
        elif part == 4:
            self.quotient = divide(self.product, abs(self.predicted))
            self.part, self.wait = 1, DIVIDE_CYCLES
        elif part in (SUM_STEP, SUM_BAND):
            # Add one weight a cycle, then scale the sum by sigma
            code = out["coarse"]
            if self.bit == 7:
                self.multiply(self.band_sum, law[LAW_SIGMA])
                self.part = 5 if part == SUM_STEP else 6
                return
            if part == SUM_STEP:
                new = code - 1 if self.sample < FINE_LOW else code + 1
                self.band_sum += self.band_difference(code & 1 << self.bit, new & 1 << self.bit)
            else:
                self.band_sum += law[LAW_W0 + self.bit] if code >> self.bit & 1 else 0
            self.bit += 1
        elif part == 5:
            code = out["coarse"]
            self.predicted = clamp(self.product >> 12, -(FINE_MAX << 6), FINE_MAX << 6)
            out["coarse"] = code - 1 if self.sample < FINE_LOW else code + 1
            out["offset"] = -(self.predicted << 10)
            out["gear"] = 1
            self.sigma_used = law[LAW_SIGMA]
            self.pending_switch = 2
            self.part = 0
        elif part == 6:
            self.settled = (self.product >> 12) + self.sample
            spread = self.point_phi - self.target_phi
            if self.point_valid and abs(spread) > self.target_phi >> 2:
                # Solve A from this period and a well-separated one
                self.multiply(self.settled, self.target_phi)
                self.part = 7
            else:
                # Follow temperature with r alone on this channel
                self.multiply(law[LAW_A] + self.settled, self.target_phi)
                self.part = 9
        elif part == 7:
            self.held = self.product
            self.multiply(self.point_units, self.point_phi)
            self.part = 8
        elif part == 8:
            numerator = self.held - self.product
            spread = self.point_phi - self.target_phi
            self.negative = (numerator < 0) != (spread < 0)
            self.quotient = divide(abs(numerator), abs(spread))
            self.point_phi, self.point_units, self.point_valid = self.target_phi, self.settled, 1
            self.part, self.wait = 3, DIVIDE_CYCLES
        elif part == 9:
            # A frozen g is not scaled with r, because the TDC step moves far less with temperature than
            # the fine unit that r follows, and no law word follows the step more closely
            r = (self.product >> 22) & ((1 << LAW_BITS[LAW_R][0]) - 1)
            self.point_phi, self.point_units, self.point_valid = self.target_phi, self.settled, 1
            self.store(LAW_R, r)
            self.part = 0

    def step(self, code, count):
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= self.stages:
            raise ValueError(f"TDC code {code!r} is not an integer in 0..{self.stages}")
        if not isinstance(count, int) or isinstance(count, bool) or not 0 <= count < COUNT_MODULUS:
            raise ValueError(f"divclk count {count!r} is not an integer in 0..{COUNT_MODULUS - 1}")
        self.select_datapath()
        run, closed = self.run_now, self.closed_now
        preset = min(self.preset_now, FINE_MAX)
        out = self.out

        # Split the residues of this code and the next
        residue = self.history[-1]
        ahead = self.history[-2] if self.delay > 2 else self.phase
        lead, sel = residue & (HALF - 1), residue >> (FRACTION_BITS - 1)

        # Evaluate every register from the old state
        error = self.cancel(code, sel)
        cancel_term = self.residue_term(ahead & (HALF - 1))
        if not self.auto and (not self.lms_enable or self.reload):
            g, d = self.g_seed, self.d_seed
        elif self.auto and out["set_g"]:
            g, d = out["g"], self.d
        elif self.train_now:
            g, d = self.train()
        else:
            g, d = self.g, self.d
        if closed:
            integrator, fine, fine_residue = self.filter(out["offset"] if self.auto else 0)
        else:
            integrator, fine, fine_residue = preset << INTEGRATOR_FRACTION, preset, FINE_RESIDUE_START
        if not closed:
            acquire_count = 0
        elif not self.closed_last:
            acquire_count = self.acquire_cycles
        elif self.auto and out["gear"]:
            acquire_count = self.acquire_cycles << SWITCH_GEAR_SHIFT
        else:
            acquire_count = max(self.acquire_count - 1, 0)
        if run:
            total = self.phase + self.fraction
            carry, phase, select_next = total >> FRACTION_BITS, total & (MODULUS - 1), self.phase >> (FRACTION_BITS - 1)
        else:
            carry, phase, select_next = 0, 0, 0
        reload = any(address == LMS for address, _ in self.pending)
        counted = self.synchronised[-1]
        self.sequence(counted, self.fine, self.error, self.saturated)

        # Clock them
        self.synchronised = [count] + self.synchronised[:-1]
        self.history = [self.phase] + self.history[:-1]
        self.phase, self.carry, self.select_next = phase, carry, select_next
        self.cancel_term = cancel_term
        self.error = error
        self.saturated = code in (0, self.stages)
        self.regressor = sign(lead - QUARTER)
        self.error_select = sel
        self.g, self.d = g, d
        self.integrator, self.fine, self.fine_residue = integrator, fine, fine_residue
        self.closed_last, self.acquire_count = closed, acquire_count
        self.coarse = self.coarse_now
        for address, data in self.pending:
            if address == FCW:
                # Refuse an integer part that the divider can't take, keeping the channel
                self.fcw_refused = int(field(data, FRACTION_BITS, 4) not in CHANNEL_INTEGERS)
                if self.fcw_refused:
                    continue
            if address in WRITABLE:
                self.registers[address] = data & WRITABLE[address]
            elif address == LAW_DATA and self.registers[LAW_INDEX] < 10 and not self.auto:
                self.store(self.registers[LAW_INDEX], data)
        self.pending = []
        self.reload = reload
        self.load_registers()
        self.select_datapath()

        # Launch on the falling edge
        self.modulus = self.integer + self.carry
        self.sel = self.select_next
        return Step(self.coarse, self.fine, self.modulus, self.sel, self.restart_now, out["lock"],
                    out["cal_fail"], self.state)
