"""Edge-by-edge plant around ensclk_ctrl"""

from dataclasses import dataclass

from model.plant import REFERENCE_PERIOD, DcoLaw, Divider, LawPoint, Retimer

CODE_DELAY = 0.3e-9


def sample_law(seed_weights=(1.0, 1.004, 0.997, 1.003, 0.998, 1.002, 1.0)):
    """DCO law near the range and fine-bank gain of the first DCO schematic at tt, at -40 and 125 C"""
    def point(temperature, k, base, step, duty):
        weights = tuple(step * (1 << bit) * share for bit, share in enumerate(seed_weights))
        return LawPoint(temperature, k, base, weights, duty)
    return DcoLaw(point(-40.0, 0.70e-12, 690.0, 32.0, 8e-12), point(125.0, 0.92e-12, 610.0, 27.0, 12e-12))


@dataclass
class Outputs:
    coarse: int
    fine: int
    modulus: int
    sel: int
    restart: int


class LoopPlant:
    """DCO, divider, retimer and TDC, advanced one reference cycle at a time

    advance() takes the controller outputs after reference edge m and returns
    the TDC code read at edge m + 1 and the divclk rising edges in between.
    """

    def __init__(self, law, tdc, temperature=27.0, divider=Divider(), retimer=Retimer(), coarse=64, fine=32,
                 modulus=9, start_time=1.3e-9):
        self.law, self.tdc, self.temperature = law, tdc, temperature
        self.divider, self.retimer = divider, retimer
        self.edge = 0
        self.period = law.period(coarse, fine, temperature)
        self.next_rise = start_time
        self.modulus = self.next_modulus = modulus
        self.sel = self.next_sel = 0
        self.remaining = modulus
        self.held = False
        self.divclk = []
        self.stops = []
        self.code = 0

    def duty(self):
        return self.law.point(self.temperature).duty_error

    def advance(self, outputs):
        start = self.edge * REFERENCE_PERIOD
        end = start + REFERENCE_PERIOD
        launch = start + REFERENCE_PERIOD / 2
        retune = start + CODE_DELAY

        # Hold the divider while restart is high, and release it on the next edge
        if outputs.restart:
            self.held = True
        elif self.held:
            self.held = False
            self.remaining = self.modulus = outputs.modulus
            self.next_rise = max(self.next_rise, start)

        period = self.law.period(outputs.coarse, outputs.fine, self.temperature)
        retuned = False
        while True:
            # Retune the ring mid-cycle, keeping its phase
            if not retuned and self.next_rise >= retune:
                share = 1 - (self.next_rise - retune) / self.period
                self.next_rise = retune + (1 - share) * period
                self.period, retuned = period, True
            if self.next_rise >= end:
                break
            rise = self.next_rise
            self.next_rise += self.period
            if self.held:
                continue

            # Count down the divider on every rising DCO edge
            self.remaining -= 1
            if self.remaining:
                continue
            divclk = rise + self.divider.delay
            if divclk >= launch:
                self.modulus_now, self.sel_now = outputs.modulus, outputs.sel
            else:
                self.modulus_now, self.sel_now = self.modulus, self.sel
            self.remaining = self.modulus_now
            self.divclk.append(divclk)

            # Retime on the next rising edge, or the falling edge after it
            late = self.retimer.periods_late(self.divider, self.period)
            retimed = rise + (1 + late) * self.period
            if self.sel_now:
                stop = retimed + self.period / 2 + self.duty() + self.retimer.fall_delay
            else:
                stop = retimed + self.retimer.rise_delay
            self.stops.append(stop)
        self.modulus, self.sel = outputs.modulus, outputs.sel

        # Read the last stop of the cycle, or hold the flops
        count = sum(1 for time in self.divclk if start < time <= end)
        self.divclk = [time for time in self.divclk if time > end]
        inside = [time for time in self.stops if start < time <= end]
        self.stops = [time for time in self.stops if time > end]
        if inside:
            self.code = self.tdc.code(inside[-1] - start)
        self.edge += 1
        return self.code, count
