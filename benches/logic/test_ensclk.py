"""ensclk_ctrl closed around the plant, checked against the controller model"""

import json
import os

import cocotb
from cocotb.triggers import Timer

from benches.logic.plant_loop import sample_law
from model.logic import CONTROL, FAIL, FCW, LAW_A, NOMINAL, R_NOMINAL, START, TRACK, Controller, Step
from model.loop import LoopPlant
from model.plant import Tdc

STAGES = 80
TDC_STEP = 26e-12
AUTOMATIC = 0b010101
CALIBRATE = 0b110101
COLD_START_CYCLES = 24000
RELOCK_CYCLES = 1500
MISMATCHES_SHOWN = 5
COOLING_PER_CYCLE = 0.005
TRACK_SETTLE = 800


def channel_word(megahertz):
    return round(megahertz / 100 * (1 << 20))


def pattern(code, edge):
    """TDC flops for a code, with an empty line and a falling front taking turns for code 0"""
    if code == STAGES:
        return (1 << STAGES) - 1
    if code == 0:
        return 0 if edge % 2 else ((1 << STAGES) - 1) ^ ((1 << (2 + edge % 70)) - 1)
    return (1 << code) - 1


class Bench:
    """One reference cycle at a time on the RTL and on the model, side by side"""

    def __init__(self, dut, temperature=27.0):
        self.dut = dut
        self.plant = LoopPlant(sample_law(), Tdc(TDC_STEP, STAGES), temperature=temperature)
        self.model = Controller()
        self.code, self.count = 0, 0
        self.edge = 0
        self.mismatches = 0
        self.last = None
        self.history = []

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 1
        dut.clk.value = 0
        dut.divclk.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.tdc_q.value = 0
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await Timer(4, unit="ns")
        dut.rst_n.value = 1
        await Timer(4, unit="ns")

    def outputs(self):
        dut = self.dut
        values = [dut.coarse.value, dut.fine.value, dut.div_mod.value, dut.ret_sel.value, dut.div_restart.value,
                  dut.lock.value, dut.cal_fail.value, dut.sequencer.state_q.value]
        if not all(value.is_resolvable for value in values):
            return None
        coarse, fine, modulus, sel, restart, lock, cal_fail, state = (int(value) for value in values)
        return coarse, bin(fine).count("1"), modulus, sel, restart, lock, cal_fail, state

    async def cycle(self, writes=()):
        dut = self.dut

        # Present the code and the bus write, then clock the rising edge
        dut.tdc_q.value = pattern(self.code, self.edge)
        for address, data in writes:
            self.model.write(address, data)
        if writes:
            dut.addr.value, dut.wdata.value, dut.we.value = writes[0][0], writes[0][1], 1
        await Timer(200, unit="ps")
        dut.clk.value = 1
        expected = self.model.step(self.code, self.count)
        await Timer(5, unit="ns")
        dut.clk.value = 0
        dut.we.value = 0
        await Timer(1, unit="ns")

        # Compare every output after the falling edge, and drive the plant from the RTL
        found = self.outputs()
        if found != tuple(expected):
            self.mismatches += 1
            if self.mismatches <= MISMATCHES_SHOWN:
                dut._log.error("edge %d: RTL %s, model %s", self.edge, found, tuple(expected))
        step = expected if found is None else Step(*found)
        self.last = step

        # Run the plant to the next edge and send it its divclk edges
        self.code, self.count = self.plant.advance(step)
        for _ in range(self.count):
            dut.divclk.value = 1
            await Timer(100, unit="ps")
            dut.divclk.value = 0
            await Timer(100, unit="ps")
        await Timer(3800 - 200 * self.count, unit="ps")
        self.edge += 1
        self.history.append(step)
        return step

    async def run(self, cycles, until=None):
        """Run up to cycles edges, or stop at the first that satisfies until"""
        for taken in range(cycles):
            step = await self.cycle()
            if until is not None and until(step):
                return taken + 1
        return None


def record(dut, name, passed, detail):
    dut._log.info("case %s: %s (%s)", name, "pass" if passed else "FAIL", detail)
    results = os.environ.get("LOGIC_RESULTS")
    if results:
        with open(results, "a") as handle:
            handle.write(json.dumps({"case": name, "passed": bool(passed), "detail": detail}) + "\n")


async def cold_start(dut, bench, megahertz):
    await bench.reset()
    await bench.cycle([(FCW, channel_word(megahertz))])
    await bench.cycle([(CONTROL, CALIBRATE)])
    return await bench.run(COLD_START_CYCLES, until=lambda step: step.lock or step.cal_fail)


@cocotb.test()
async def closed_loop_cases(dut):
    """Cold start, channel changes both ways, temperature step, loss of lock"""
    bench = Bench(dut)

    # Cold start to lock on 990.1 MHz
    cycles = await cold_start(dut, bench, 990.1)
    record(dut, "cold_start", cycles is not None and bench.last.lock and bench.mismatches == 0,
           f"lock after {cycles} cycles, {bench.mismatches} mismatches, law {bench.model.law}")

    # Channel change down the range, then settle there so that A is solved from both periods
    await bench.run(TRACK_SETTLE)
    before = bench.mismatches
    base_before = bench.model.law[LAW_A]
    await bench.cycle([(FCW, channel_word(530.0))])
    cycles = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock)
    locked = cycles is not None
    await bench.run(TRACK_SETTLE)
    base = bench.model.law[LAW_A] / 64
    truth = bench.plant.law.point(bench.plant.temperature).base
    record(dut, "channel_down", locked and bench.last.lock and abs(base / truth - 1) < 0.005
           and bench.mismatches == before,
           f"530 MHz locked after {cycles} cycles on coarse {bench.last.coarse}, A from {base_before / 64:.1f} "
           f"to {base:.1f} against {truth:.1f} in the plant, {bench.mismatches - before} mismatches")

    # Channel change up to an integer channel at the top of the range
    before = bench.mismatches
    await bench.cycle([(FCW, channel_word(1000.0))])
    cycles = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock)
    record(dut, "channel_up", cycles is not None and bench.mismatches == before,
           f"1000 MHz locked after {cycles} cycles on coarse {bench.last.coarse}, "
           f"{bench.mismatches - before} mismatches")

    # Cool the DCO until the fine code leaves its range
    before = bench.mismatches
    start_coarse = bench.last.coarse
    switched = None
    for taken in range(5000):
        bench.plant.temperature -= COOLING_PER_CYCLE
        step = await bench.cycle()
        if step.coarse != start_coarse:
            switched = taken + 1
            break
    for _ in range(600):
        bench.plant.temperature -= COOLING_PER_CYCLE
        await bench.cycle()
    held = all(step.lock for step in bench.history[-600:])
    record(dut, "band_switch", switched is not None and held and bench.mismatches == before,
           f"coarse {start_coarse} to {bench.last.coarse} after {switched} cycles at "
           f"{bench.plant.temperature:.1f} C, lock held {held}, sigma {bench.model.law[9]}, "
           f"{bench.mismatches - before} mismatches")

    # Kick the DCO phase by half a reference period and relock
    before = bench.mismatches
    await bench.run(RELOCK_CYCLES, until=lambda step: step.lock)
    bench.plant.kick(4.7e-9)
    lost = await bench.run(400, until=lambda step: not step.lock)
    relocked = await bench.run(RELOCK_CYCLES, until=lambda step: step.lock) if lost else None
    record(dut, "loss_of_lock", lost is not None and relocked is not None and bench.mismatches == before,
           f"lock lost after {lost} cycles, regained after {relocked}, {bench.mismatches - before} mismatches")


    # Step the ring beyond the reach of its band, so that the sequencer steps the band or calibrates again
    before = bench.mismatches
    start_coarse = bench.last.coarse
    bench.plant.temperature += 33.0
    lost = await bench.run(500, until=lambda step: not step.lock)
    calibrated = False

    def relocked_in_track(step):
        nonlocal calibrated
        calibrated = calibrated or step.state == START
        return step.lock and step.state == TRACK

    relocked = await bench.run(COLD_START_CYCLES, until=relocked_in_track) if lost else None
    record(dut, "temperature_step", relocked is not None and bench.last.coarse != start_coarse
           and bench.mismatches == before,
           f"lock lost after {lost} cycles, lock again after {relocked} on coarse {bench.last.coarse} "
           f"(was {start_coarse}), cold start run again {calibrated}, "
           f"{bench.mismatches - before} mismatches")


@cocotb.test()
async def calibration_fails(dut):
    """A fine-bank gain far from nominal must end in cal_fail with LOCK low"""
    bench = Bench(dut)
    await bench.reset()
    await bench.cycle([(NOMINAL, R_NOMINAL // 3)])
    await bench.cycle([(CONTROL, CALIBRATE)])
    cycles = await bench.run(COLD_START_CYCLES, until=lambda step: step.cal_fail or step.lock)
    await bench.run(50)
    last = bench.last
    record(dut, "calibration_fails",
           cycles is not None and last.cal_fail and not last.lock and last.state == FAIL
           and bench.mismatches == 0,
           f"cal_fail after {cycles} cycles, lock {last.lock}, coarse {last.coarse}, "
           f"{bench.mismatches} mismatches")
