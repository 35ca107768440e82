"""ensclk_ctrl closed around the plant, checked against the controller model"""

import json
import os
from collections import Counter

import cocotb
from cocotb.triggers import Timer

from benches.logic.plant_loop import CachedLaw, sample_law, slow_law
from model.logic import (ACQUIRE, ACQUIRE_LIMIT, CONTROL, FAIL, FCW, GAIN, LAW_A, LAW_BITS, LAW_DATA, LAW_INDEX,
                         LOSS_SATURATED, NOMINAL, R_NOMINAL, SLIP_LIMIT, SOLVE, START, STATUS, TRACK,
                         WRITABLE, Controller, Step)
from model.loop import LoopPlant
from model.plant import Tdc
from model.scenarios import RELOCK_CHANNELS, RELOCK_KICKS
from model.scenarios import channel_word as scenario_word

STAGES = 80
TDC_STEP = 26e-12
CALIBRATE = 0b110101
COLD_START_CYCLES = 24000
RELOCK_CYCLES = 1500
MISMATCHES_SHOWN = 5
RAMP_PER_CYCLE = 165.0 / 20000
TRACK_SETTLE = 400
LAW_SETTLE = 400
SWITCH_HOLD = 300
REGISTERS = 16
FCW_REFUSED = 1 << 10
CHECK_CYCLES = 1024
GLITCH_INTERVAL = 40
PINNED_COOLING_PER_CYCLE = 0.03
RECALIBRATION_CYCLES = 5000


def channel_word(megahertz):
    return round(megahertz / 100 * (1 << 20))


def pattern(code, edge):
    """TDC flops for a code, with an empty line and a falling front taking turns for code 0"""
    if code == STAGES:
        return (1 << STAGES) - 1
    if code == 0:
        return 0 if edge % 2 else ((1 << STAGES) - 1) ^ ((1 << (2 + edge % 70)) - 1)
    return (1 << code) - 1


def unpack(word):
    """Step fields of the bench top's outputs, and rdata"""
    fields = []
    for width in (7, 7, 4, 1, 1, 1, 1, 4):
        fields.append(word & ((1 << width) - 1))
        word >>= width
    return tuple(fields), (word >> 6) & 0xFFFFFFFF


class Bench:
    """One reference cycle at a time on the RTL and on the model, side by side

    Each cycle compares the outputs and the rdata of one address, which steps through the map on
    cycles without a write. Sequencer transitions are counted by branch, with their cause read from
    the model, whose state is compared with the RTL every cycle.
    """

    def __init__(self, dut, law=None, temperature=27.0):
        self.dut = dut
        self.plant = LoopPlant(CachedLaw(law or sample_law()), Tdc(TDC_STEP, STAGES), temperature=temperature)
        self.model = Controller()
        self.code, self.count = 0, 0
        self.edge = 0
        self.toggle = 0
        self.mismatches = 0
        self.reads = Counter()
        self.branches = Counter()
        self.last = Step(64, 32, 9, 0, 0, 0, 0, 0)
        self.rdata = None
        self.history = []

    async def reset(self):
        dut = self.dut
        dut.stimulus.value = 0
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await Timer(4, unit="ns")
        dut.rst_n.value = 1
        await Timer(4, unit="ns")

    async def cycle(self, write=None, read=None, code=None, extra_edges=0):
        """One reference cycle with an optional bus write or read, and optionally a TDC code in place
        of the plant's or extra divclk edges"""
        dut, model = self.dut, self.model
        code = self.code if code is None else code
        count = self.count + extra_edges
        before = (model.state, model.target_phi)

        # Step the model and send the divclk edges, the code and the bus ahead of the rising edge
        if write is None:
            address, data, we = self.edge % REGISTERS if read is None else read, 0, 0
        else:
            (address, data), we = write, 1
            model.write(address, data)
        expected = model.step(code, count)
        self.toggle ^= 1
        dut.stimulus.value = (self.toggle << 121 | we << 120 | address << 116 | data << 84 | count << 80
                              | pattern(code, self.edge))
        await Timer(10, unit="ns")

        # Compare the outputs and the register read after the falling edge
        value = dut.observed.value
        found, rdata = unpack(int(value)) if value.is_resolvable else (None, None)
        expected_rdata = model.read(address)
        self.reads[address] += 1
        if found != tuple(expected) or rdata != expected_rdata:
            self.mismatches += 1
            if self.mismatches <= MISMATCHES_SHOWN:
                dut._log.error("edge %d: RTL %s, model %s, rdata at %d RTL %s, model %s", self.edge, found,
                               tuple(expected), address, rdata, expected_rdata)
        step = expected if found is None else Step(*found)
        self.count_branch(before, step)
        self.last, self.rdata = step, rdata

        # Run the plant to the next edge
        self.code, self.count = self.plant.advance(step)
        self.edge += 1
        self.history.append(step)
        return step

    def count_branch(self, before, step):
        """Count the sequencer branch taken at this edge, if any"""
        model, last = self.model, self.last
        state, target = before
        if state == ACQUIRE and step.state == SOLVE and model.target_phi == target and model.forced:
            cause = "slip" if abs(model.total) >= SLIP_LIMIT else "pinned"
            direction = "up" if model.forced_code > last.coarse else "down"
            self.branches[f"band_step_{cause}_{direction}"] += 1
        elif state == TRACK and step.state == SOLVE and model.target_phi == target:
            cause = "saturation" if model.saturated_count >= LOSS_SATURATED else "divclk_count"
            self.branches[f"lock_lost_{cause}"] += 1
        elif state in (ACQUIRE, TRACK) and step.state == SOLVE:
            self.branches["channel_change"] += 1
        elif state == ACQUIRE and step.state == START:
            self.branches["recalibration"] += 1
        elif state == SOLVE and step.state == FAIL:
            self.branches["solve_fails"] += 1
        elif state == FAIL and step.state == SOLVE:
            self.branches["fail_recovered"] += 1
        elif state == TRACK and step.state == TRACK and step.coarse != last.coarse:
            self.branches["band_switch_up" if step.coarse > last.coarse else "band_switch_down"] += 1

    async def run(self, cycles, until=None, glitch=0, ramp=0.0):
        """Run up to cycles edges, or stop at the first that satisfies until. With glitch, every
        glitch-th code reads as an empty line, and ramp moves the temperature each cycle."""
        for taken in range(cycles):
            self.plant.temperature += ramp
            code = 0 if glitch and self.edge % glitch == 0 else None
            step = await self.cycle(code=code)
            if until is not None and until(step):
                return taken + 1
        return None

    async def read(self, address):
        await self.cycle(read=address)
        return self.rdata

    async def change_channel(self, word, cycles=RELOCK_CYCLES):
        """Write a channel, leave tracking and run until the loop tracks in lock again"""
        await self.cycle((FCW, word))
        await self.run(4, until=lambda step: step.state != TRACK)
        return await self.run(cycles, until=lambda step: step.lock and step.state == TRACK)

    async def cold_start(self, megahertz):
        await self.cycle((FCW, channel_word(megahertz)))
        await self.cycle((CONTROL, CALIBRATE))
        return await self.run(COLD_START_CYCLES, until=lambda step: step.lock or step.cal_fail)


class Case:
    """Mismatches and branches of one case, counted from its start"""

    def __init__(self, dut, bench, name):
        self.dut, self.bench, self.name = dut, bench, name
        self.mismatches = bench.mismatches
        self.branches = Counter(bench.branches)

    def taken(self, name):
        return self.bench.branches[name] - self.branches[name]

    def record(self, passed, detail, branches=()):
        """Write the result, which also needs every named branch taken and no mismatch"""
        bench = self.bench
        missing = [name for name in branches if not self.taken(name)]
        mismatches = bench.mismatches - self.mismatches
        new = bench.branches - self.branches
        taken = ", ".join(f"{name} {count}" for name, count in sorted(new.items())) or "none"
        passed = bool(passed) and not missing and mismatches == 0
        detail += f"; branches {taken}" + (f", not taken {', '.join(missing)}" if missing else "")
        detail += f"; {mismatches} mismatches"
        self.dut._log.info("case %s: %s (%s)", self.name, "pass" if passed else "FAIL", detail)
        results = os.environ.get("LOGIC_RESULTS")
        if results:
            with open(results, "a") as handle:
                handle.write(json.dumps({"case": self.name, "passed": passed, "detail": detail}) + "\n")


async def band_switch(dut, bench, name, per_cycle, branch):
    """Ramp the ring's temperature until the re-centring switches band, then hold lock on the ramp"""
    case = Case(dut, bench, name)
    start = bench.last.coarse
    switched = await bench.run(6000, until=lambda step: step.coarse != start, ramp=per_cycle)
    await bench.run(SWITCH_HOLD, ramp=per_cycle)
    held = all(step.lock for step in bench.history[-SWITCH_HOLD:])
    case.record(switched is not None and held,
                f"coarse {start} to {bench.last.coarse} after {switched} cycles at {bench.plant.temperature:.1f} C, "
                f"lock held {held}, sigma {bench.model.law[9]}", [branch])


async def temperature_step(dut, bench, name, degrees, branch):
    """Settle, so that the law follows the temperature, then step the ring beyond the reach of its band"""
    await bench.run(LAW_SETTLE)
    case = Case(dut, bench, name)
    start = bench.last.coarse
    bench.plant.temperature += degrees
    lost = await bench.run(500, until=lambda step: not step.lock)
    relocked = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock and step.state == TRACK) if lost else None
    case.record(relocked is not None,
                f"{degrees:+.0f} C: lock lost after {lost} cycles, lock again after {relocked} on coarse "
                f"{bench.last.coarse} (was {start})", [branch])


@cocotb.test()
async def register_cases(dut):
    """Every register written and read back in manual mode, and the channel word's integer part"""
    bench = Bench(dut)
    await bench.reset()

    # Write each writable register with two patterns and read it back
    case = Case(dut, bench, "register_readback")
    wrong = []
    for address, mask in sorted(WRITABLE.items()):
        for value in (0x5A5A5A5A, 0xA5A5A5A5):
            data = (value & 0xFFFFF) | 7 << 20 if address == FCW else value
            await bench.cycle((address, data))
            if bench.rdata != data & mask:
                wrong.append(f"{address}: {bench.rdata} for {data & mask}")

    # Write each law word in manual mode and read it back through the index
    for index, (width, _) in enumerate(LAW_BITS):
        word = (0x3C3C3 + index) & ((1 << width) - 1)
        await bench.cycle((LAW_INDEX, index))
        await bench.cycle((LAW_DATA, word))
        if await bench.read(LAW_DATA) != word:
            wrong.append(f"law word {index}: {bench.rdata} for {word}")
    await bench.run(2 * REGISTERS)
    unread = [address for address in range(REGISTERS) if not bench.reads[address]]
    case.record(not wrong and not unread,
                f"read-back errors {wrong or 'none'}, addresses never read {unread or 'none'}")

    # Refuse integer parts 4 and 11, keeping the channel, and clear the flag on the next channel
    case = Case(dut, bench, "channel_word_integer")
    await bench.cycle((CONTROL, 0b000101))
    await bench.cycle((FCW, channel_word(990.1)))
    await bench.run(REGISTERS)
    refused = []
    for integer in (4, 11):
        start = len(bench.history)
        await bench.cycle((FCW, integer << 20 | 0x12345))
        flagged = await bench.read(STATUS) & FCW_REFUSED
        kept = await bench.read(FCW) == channel_word(990.1)
        await bench.run(REGISTERS)
        moduli = {step.modulus for step in bench.history[start:]}
        refused.append(bool(flagged) and kept and moduli == {9, 10})
    await bench.cycle((FCW, channel_word(990.1)))
    cleared = not await bench.read(STATUS) & FCW_REFUSED
    case.record(all(refused) and cleared, f"4 and 11 refused with the channel kept {refused}, flag cleared {cleared}")


@cocotb.test()
async def closed_loop_cases(dut):
    """Cold start, channel changes, band switches, loss of lock and band steps, then a forced recalibration"""
    bench = Bench(dut)
    await bench.reset()

    # Cold start to lock on 990.1 MHz
    case = Case(dut, bench, "cold_start")
    cycles = await bench.cold_start(990.1)
    case.record(cycles is not None and bench.last.lock, f"lock after {cycles} cycles, law {bench.model.law}")

    # Change down the range, then settle there so that A is solved from both periods
    await bench.run(TRACK_SETTLE)
    case = Case(dut, bench, "channel_down")
    base_before = bench.model.law[LAW_A]
    cycles = await bench.change_channel(channel_word(530.0))
    await bench.run(TRACK_SETTLE)
    base = bench.model.law[LAW_A] / 64
    truth = bench.plant.law.point(bench.plant.temperature).base
    case.record(cycles is not None and bench.last.lock and abs(base / truth - 1) < 0.005,
                f"530 MHz locked after {cycles} cycles on coarse {bench.last.coarse}, A from {base_before / 64:.1f} "
                f"to {base:.1f} against {truth:.1f} in the plant", ["channel_change"])

    # Change up to an integer channel at the top of the range
    case = Case(dut, bench, "channel_up")
    cycles = await bench.change_channel(channel_word(1000.0))
    case.record(cycles is not None, f"1000 MHz locked after {cycles} cycles on coarse {bench.last.coarse}",
                ["channel_change"])

    # Refuse integer parts 4 and 11 while locked
    case = Case(dut, bench, "channel_word_refused")
    held = []
    for integer in (4, 11):
        await bench.cycle((FCW, integer << 20 | 0x12345))
        flagged = await bench.read(STATUS) & FCW_REFUSED
        await bench.run(2 * REGISTERS)
        steps = bench.history[-2 * REGISTERS - 1:]
        held.append(bool(flagged) and all(step.lock and step.state == TRACK and step.modulus == 10 for step in steps))
    await bench.cycle((FCW, channel_word(1000.0)))
    cleared = not await bench.read(STATUS) & FCW_REFUSED
    await bench.run(2 * REGISTERS)
    held.append(all(step.lock and step.state == TRACK for step in bench.history[-2 * REGISTERS:]))
    case.record(all(held) and cleared, f"lock and channel held {held}, flag cleared by the same channel {cleared}")

    # Run the model's relock channel set, each change after a kick of the ring
    case = Case(dut, bench, "relock_set")
    times = []
    for channel, kick in zip(RELOCK_CHANNELS, RELOCK_KICKS):
        bench.plant.kick(kick)
        times.append(await bench.change_channel(scenario_word(channel), cycles=1000))
    case.record(None not in times, "cycles to lock on " + ", ".join(
        f"{channel / 1e6:.2f} MHz {cycles}" for channel, cycles in zip(RELOCK_CHANNELS, times)),
        ["channel_change"])

    # Cool, then heat, the ring until the fine code leaves its range
    await band_switch(dut, bench, "band_switch_cooling", -RAMP_PER_CYCLE, "band_switch_up")
    await band_switch(dut, bench, "band_switch_heating", RAMP_PER_CYCLE, "band_switch_down")

    # Kick the DCO phase by half a reference period and relock
    case = Case(dut, bench, "loss_of_lock")
    await bench.run(RELOCK_CYCLES, until=lambda step: step.lock)
    bench.plant.kick(4.7e-9)
    lost = await bench.run(400, until=lambda step: not step.lock)
    relocked = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock) if lost else None
    case.record(lost is not None and relocked is not None, f"lock lost after {lost} cycles, regained after {relocked}",
                ["lock_lost_saturation"])

    # Send two extra divclk edges in one cycle, which the count check must catch within its 1,024 cycles
    case = Case(dut, bench, "loss_of_lock_count")
    await bench.run(TRACK_SETTLE)
    await bench.cycle(extra_edges=2)
    lost = await bench.run(CHECK_CYCLES + 64, until=lambda step: not step.lock)
    relocked = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock and step.state == TRACK) if lost else None
    case.record(lost is not None and relocked is not None,
                f"lock lost {lost} cycles after the glitch, regained after {relocked}", ["lock_lost_divclk_count"])

    # Step the temperature well beyond the reach of the band, so that the loop slips and the band steps
    await temperature_step(dut, bench, "band_step_slip_down", 50.0, "band_step_slip_down")
    await temperature_step(dut, bench, "band_step_slip_up", -50.0, "band_step_slip_up")

    # Cool the ring slowly while an empty line every 40 cycles keeps the loop acquiring, until the
    # fine code rests at its top and the band steps up
    await bench.run(LAW_SETTLE)
    case = Case(dut, bench, "band_step_pinned")
    await bench.cycle((FCW, channel_word(1000.0)))
    start = bench.model.out["coarse"]
    stepped = await bench.run(ACQUIRE_LIMIT - 100, until=lambda step: case.taken("band_step_pinned_up"),
                              glitch=GLITCH_INTERVAL, ramp=-PINNED_COOLING_PER_CYCLE)
    relocked = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock and step.state == TRACK)
    case.record(stepped is not None and relocked is not None,
                f"band stepped after {stepped} cycles at {bench.plant.temperature:.1f} C from the solved coarse "
                f"{start}, lock after {relocked} on coarse {bench.last.coarse}", ["band_step_pinned_up"])

    # Read an empty line every 40 cycles after a channel change, so that lock never comes and the
    # cold start runs again after 4,000 cycles, then run it through the band search
    await bench.run(LAW_SETTLE)
    case = Case(dut, bench, "recalibration")
    await bench.cycle((FCW, channel_word(743.17)))
    started = await bench.run(RECALIBRATION_CYCLES, until=lambda step: step.state == START, glitch=GLITCH_INTERVAL)
    searched = await bench.run(COLD_START_CYCLES, until=lambda step: step.state in (GAIN, FAIL)) if started else None
    case.record(started is not None and searched is not None and bench.last.state == GAIN,
                f"cold start again after {started} cycles, band {bench.model.search_coarse} found after {searched} "
                f"more", ["recalibration"])


@cocotb.test()
async def calibration_fails(dut):
    """A fine-bank gain far from nominal must end in cal_fail with LOCK low"""
    bench = Bench(dut)
    await bench.reset()
    case = Case(dut, bench, "calibration_fails")
    await bench.cycle((NOMINAL, R_NOMINAL // 3))
    await bench.cycle((CONTROL, CALIBRATE))
    cycles = await bench.run(COLD_START_CYCLES, until=lambda step: step.cal_fail or step.lock)
    await bench.run(50)
    last = bench.last
    case.record(cycles is not None and last.cal_fail and not last.lock and last.state == FAIL,
                f"cal_fail after {cycles} cycles, lock {last.lock}, coarse {last.coarse}")


@cocotb.test()
async def channel_outside_the_law(dut):
    """A channel above the top band fails in the solve, and the next channel recovers"""
    bench = Bench(dut, law=slow_law())
    await bench.reset()
    cycles = await bench.cold_start(700.0)

    # Ask for 1 GHz from a ring that tops out near 0.95 GHz
    case = Case(dut, bench, "channel_outside_law")
    await bench.cycle((FCW, channel_word(1000.0)))
    failed = await bench.run(200, until=lambda step: step.cal_fail)
    await bench.run(50)
    last = bench.last
    case.record(cycles is not None and failed is not None and last.cal_fail and not last.lock
                and last.state == FAIL and last.coarse == 0,
                f"cold start on 700 MHz locked after {cycles} cycles, cal_fail {failed} cycles after 1 GHz, "
                f"coarse {last.coarse}", ["solve_fails"])

    # Recover on the next channel change
    case = Case(dut, bench, "recovery_after_fail")
    relocked = await bench.change_channel(channel_word(700.1))
    case.record(relocked is not None and not bench.last.cal_fail,
                f"700.1 MHz locked after {relocked} cycles, cal_fail {bench.last.cal_fail}", ["fail_recovered"])
