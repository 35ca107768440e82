import copy
import random

import pytest

from model.logic import (CODES, CONTROL, FCW, GAINS, LMS, STATUS, TAPS, TARGET, ControlLogic, Controller,
                         ShiftAdd)


def test_reset_registers_read_back():
    controller = Controller()
    assert controller.read(FCW) == (9 << 20) | 944767
    assert controller.read(CONTROL) == 0b0101
    assert controller.read(CODES) == (32 << 8) | 64
    assert controller.read(GAINS) == (0x1B27 << 16) | 0x0922
    assert controller.read(TARGET) == (8 << 23) | (1536 << 8) | 66
    assert controller.read(LMS) == (3 << 28) | 10240
    assert controller.read(TAPS) == 10240
    assert controller.read(15) == 0


def test_datapath_follows_the_loop_model():
    controller = Controller()
    reference = ControlLogic(9, 944767, ShiftAdd(1, 2, 1, 4), ShiftAdd(1, 7, -1, 12), g=10240, mu_g=8, mu_d=1,
                             acquire_cycles=8)
    generator = random.Random(3)
    for edge in range(400):
        code = generator.choice([0, 80, *range(40, 80)])
        expected = reference.step(code)
        result = controller.step(code, 9)
        assert result.fine == expected.fine, f"edge {edge}"
        assert result.modulus == expected.modulus
        assert (controller.g, controller.d, controller.error) == (reference.g, reference.d, reference.error)
    print("controller datapath matches the loop model over 400 edges")


def test_write_lands_at_the_next_edge():
    controller = Controller()
    controller.write(CODES, (20 << 8) | 17)
    assert controller.read(CODES) == (32 << 8) | 64
    result = controller.step(66, 9)
    assert (result.coarse, controller.read(CODES)) == (64, (20 << 8) | 17)

    # Check that the coarse code follows one edge later, with the fine path
    assert controller.step(66, 9).coarse == 17

    # Check that open loop holds the new preset
    controller.write(CONTROL, 0b0111)
    controller.step(66, 9)
    assert controller.step(10, 9).fine == 20
    assert controller.read(STATUS) & 0x7F == 20


def test_channel_word_outside_the_divider_is_refused():
    controller = Controller()
    channel = controller.read(FCW)
    for integer in (4, 11):
        controller.write(FCW, integer << 20 | 0x12345)
        moduli = {controller.step(66, 1).modulus for _ in range(40)}
        print(f"integer part {integer}: FCW {controller.read(FCW):#x}, status {controller.read(STATUS):#x}")
        assert controller.read(FCW) == channel and controller.read(STATUS) >> 10 & 1
        assert moduli == {9, 10}

    # Take both ends of the range, which clears the flag
    for integer in (5, 10):
        controller.write(FCW, integer << 20)
        controller.step(66, 1)
        assert controller.read(FCW) == integer << 20 and not controller.read(STATUS) >> 10 & 1


def test_seed_write_reloads_the_taps_one_edge_later():
    controller = Controller()
    controller.write(LMS, (100 << 16) | 12000)
    controller.step(66, 9)
    assert controller.g != 12000
    controller.step(66, 9)
    assert (controller.g, controller.d) == (12000, 100)


@pytest.mark.parametrize("call", [
    lambda controller: controller.step(81, 9),
    lambda controller: controller.step(-1, 9),
    lambda controller: controller.step(40.0, 9),
    lambda controller: controller.step(40, None),
    lambda controller: controller.write(16, 0),
    lambda controller: controller.write(CODES, -1),
    lambda controller: Controller({FCW: 1 << 32}),
    lambda controller: Controller({FCW: 11 << 20}),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call(Controller())


# Sequencer around the plant

from benches.logic.plant_loop import sample_law, slow_law  # noqa: E402
from model.logic import ACQUIRE, FAIL, LAW_A, LAW_R, LAW_W0, NOMINAL, R_NOMINAL, START, TRACK, TRAIN, Step  # noqa: E402
from model.loop import LoopPlant  # noqa: E402
from model.plant import Tdc  # noqa: E402

CALIBRATE = 0b110101


def close(controller, plant, cycles, until):
    step = Step(controller.coarse, controller.fine, controller.modulus, controller.sel, 0, 0, 0, controller.state)
    for taken in range(cycles):
        step = controller.step(*plant.advance(step))
        if until(step):
            return taken + 1, step
    return None, step


@pytest.fixture(scope="module")
def cold_started():
    plant = LoopPlant(sample_law(), Tdc(26e-12), temperature=27.0)
    controller = Controller()
    controller.write(CONTROL, CALIBRATE)
    print("\ncold start of the controller model on 990.1 MHz", flush=True)
    cycles, step = close(controller, plant, 25000, lambda step: step.lock or step.cal_fail)
    return controller, plant, cycles, step


@pytest.fixture(scope="module")
def calibrated(cold_started):
    return copy.deepcopy(cold_started)


@pytest.fixture
def locked(cold_started):
    """A copy of the loop at its first locked cycle, for a test to disturb"""
    controller, plant, cycles, step = copy.deepcopy(cold_started)
    assert cycles is not None and step.lock
    return controller, plant, step


def test_cold_start_locks_with_the_plant_law(calibrated):
    controller, plant, cycles, step = calibrated
    assert cycles is not None and step.lock and not step.cal_fail and step.state == TRACK
    point = plant.law.point(27.0)
    law = controller.law
    print(f"locked after {cycles} cycles, law {law}")
    assert abs(law[LAW_R] / 16 * point.k / 10e-9 - 1) < 0.01
    assert abs(law[LAW_A] / 64 / point.base - 1) < 0.01
    for bit in range(7):
        assert abs(law[LAW_W0 + bit] / 64 / point.weights[bit] - 1) < 0.015, bit


def test_channel_change_relocks(calibrated):
    controller, plant, _, _ = calibrated
    for megahertz in (530.0, 1000.0, 990.1):
        controller.write(FCW, round(megahertz / 100 * (1 << 20)))
        close(controller, plant, 1, lambda step: False)
        cycles, step = close(controller, plant, 2000, lambda step: step.lock)
        print(f"{megahertz} MHz locked after {cycles} cycles on coarse {step.coarse}, fine {step.fine}")
        assert cycles is not None and cycles < 400
        assert 8 <= step.fine <= 56


def test_cold_start_on_700_mhz_measures_the_weights():
    plant = LoopPlant(sample_law(), Tdc(26e-12), temperature=27.0)
    controller = Controller({FCW: round(7.0 * (1 << 20))})
    controller.write(CONTROL, CALIBRATE)
    print("\ncold start of the controller model on 700 MHz", flush=True)
    cycles, step = close(controller, plant, 22000, lambda step: step.state == TRAIN or step.cal_fail)
    point = plant.law.point(27.0)
    measured = [controller.law[LAW_W0 + bit] / 64 for bit in range(7)]
    print(f"weights {[round(weight, 1) for weight in measured]} against {[round(w, 1) for w in point.weights]}")
    assert cycles is not None and step.state == TRAIN
    for bit in range(7):
        assert abs(measured[bit] / point.weights[bit] - 1) < 0.015, bit


def test_gain_far_from_nominal_fails_calibration():
    plant = LoopPlant(sample_law(), Tdc(26e-12), temperature=27.0)
    controller = Controller({NOMINAL: R_NOMINAL // 3})
    controller.write(CONTROL, CALIBRATE)
    cycles, step = close(controller, plant, 8000, lambda step: step.cal_fail or step.lock)
    assert cycles is not None and step.cal_fail and not step.lock and step.state == FAIL
    print(f"cal_fail after {cycles} cycles on coarse {step.coarse}")


def test_channel_outside_the_law_fails_on_the_nearest_band():
    plant = LoopPlant(slow_law(), Tdc(26e-12), temperature=27.0)
    controller = Controller({FCW: round(7.0 * (1 << 20))})
    controller.write(CONTROL, CALIBRATE)
    cycles, step = close(controller, plant, 30000, lambda step: step.lock or step.cal_fail)
    assert cycles is not None and step.lock, "calibration on 700 MHz must succeed"

    controller.write(FCW, round(10.0 * (1 << 20)))
    cycles, step = close(controller, plant, 200, lambda step: step.cal_fail)
    print(f"1 GHz on a ring that tops out near 0.95 GHz: cal_fail after {cycles} cycles, coarse {step.coarse}")
    assert cycles is not None and step.cal_fail and not step.lock and step.state == FAIL
    step = controller.step(*plant.advance(step))
    assert step.cal_fail and step.coarse == 0 and step.state == FAIL


@pytest.mark.xfail(strict=False, reason="the acquisition steps the band toward the channel and relocks before "
                                        "the 4,000-cycle limit, so the cold start is not run again")
def test_large_temperature_step_calibrates_again(locked):
    controller, plant, step = locked

    # Step the ring by 33 C at once, which moves it beyond the reach of its band
    plant.temperature = 60.0
    lost, step = close(controller, plant, 500, lambda step: not step.lock)
    restarted, step = close(controller, plant, 6000, lambda step: step.state == START)
    relocked, step = close(controller, plant, 30000, lambda step: step.lock)
    print(f"lock lost after {lost} cycles, calibration restarted after {restarted}, lock again after {relocked}")
    assert lost is not None and restarted is not None and relocked is not None


def test_acquisition_without_lock_calibrates_again(locked):
    controller, plant, step = locked

    # Read an empty line every 40 cycles after a channel change, so that the 64-cycle lock count never fills
    controller.write(FCW, round(7.4 * (1 << 20)))
    for taken in range(5000):
        code, count = plant.advance(step)
        step = controller.step(0 if taken % 40 == 0 else code, count)
        if step.state == START:
            break
    print(f"cold start run again {taken + 1} cycles after the channel change")
    assert step.state == START and 4000 < taken + 1 < 4100


def test_large_temperature_step_relocks_on_another_band(locked):
    controller, plant, step = locked
    before = step.coarse

    # Step the ring by 33 C at once, which moves it beyond the reach of its band
    plant.temperature = 60.0
    lost, step = close(controller, plant, 500, lambda step: not step.lock)
    relocked, step = close(controller, plant, 2000, lambda step: step.lock)
    print(f"lock lost after {lost} cycles, lock again after {relocked} on coarse {step.coarse} (was {before})")
    assert lost is not None and relocked is not None
    assert step.coarse < before and step.state == TRACK


def test_band_step_follows_the_slip_sign(locked):
    controller, plant, step = locked

    # Bend the law by two bands both ways and check that the preset band is walked back
    for error in (2, -2):
        start, bench = copy.deepcopy(controller), copy.deepcopy(plant)
        start.law[LAW_A] += error * controller.law[LAW_W0]
        start.write(FCW, round(7.4 * (1 << 20)))
        close(start, bench, 60, lambda step: False)
        solved = start.out["coarse"]
        relocked, step = close(start, bench, 2000, lambda step: step.lock)
        print(f"A off by {error} bands: law band {solved}, locked after {relocked} on coarse {step.coarse}")
        assert relocked is not None
        assert (step.coarse - solved) * error > 0


def test_band_step_keeps_the_channel_solution(locked):
    # A band step in acquisition only moves the band, so it closes the loop again within a few cycles
    controller, plant, step = locked
    g, kp, ki = controller.g, controller.out["kp"], controller.out["ki"]
    controller.state = ACQUIRE
    controller.step_band(step.coarse, step.coarse + 1)
    cycles, step = close(controller, plant, 100, lambda step: step.state == ACQUIRE)
    print(f"closed on coarse {step.coarse} after {cycles} cycles, g {controller.g} (was {g})")
    assert cycles is not None and cycles <= 8
    assert step.coarse == locked[2].coarse + 1
    assert controller.g == controller.rho * controller.g_reference >> 16
    assert abs(controller.g / g - 1) < 0.01 and (controller.out["kp"], controller.out["ki"]) == (kp, ki)


@pytest.mark.parametrize("heating", [0.005, -0.005])
def test_frozen_g_holds_while_r_follows_the_ring(locked, heating):
    controller, plant, step = locked

    # Change to the channel one step below 1.0 GHz, where 2F lies near an integer and g is frozen
    controller.write(FCW, (9 << 20) | ((1 << 20) - 1024))
    close(controller, plant, 1, lambda step: False)
    cycles, step = close(controller, plant, 2000, lambda step: step.lock and step.state == TRACK)
    assert cycles is not None and controller.freeze_g
    g, r = controller.g, controller.law[LAW_R]

    # Move the ring by 15 C over 3,000 cycles, about 45 tracking windows
    held = True
    for _ in range(3000):
        plant.temperature += heating
        step = controller.step(*plant.advance(step))
        held = held and step.lock
    print(f"{plant.temperature:.1f} C: g {g} to {controller.g}, r {r} to {controller.law[LAW_R]}, lock held {held}")
    assert held
    assert controller.g == g
    assert abs(controller.law[LAW_R] / r - 1) > 0.01


def band_step_outputs(controller, plant, cycles=100):
    """Restart and run of every edge from a band step until the loop closes on the new band"""
    seen = []
    taken, step = close(controller, plant, cycles,
                        lambda step: seen.append((step.restart, controller.out["run"])) or step.state == ACQUIRE)
    return taken, step, seen


@pytest.mark.parametrize("count", [1, 0])
def test_band_step_on_a_pinned_code_keeps_the_divider_counting(locked, count):
    # Pins while the phase slews keep the divider, since a restart would land the phase anew; slips restart it
    controller, plant, step = locked
    band = step.coarse
    controller.write(FCW, round(9.95 * (1 << 20)))
    cycles, step = close(controller, plant, 100, lambda step: step.state == ACQUIRE)
    assert cycles is not None
    for cycle in range(200):
        step = controller.step(0, count)
        if step.state != ACQUIRE:
            break
    print(f"count {count}: band step after {cycle + 1} cycles, total {controller.total}, pinned {controller.pinned}")
    taken, step, seen = band_step_outputs(controller, plant)
    print(f"band {band} -> {step.coarse} in {taken} cycles, restart and run {seen}")
    assert taken is not None and step.coarse != band
    if count:
        assert all(run and not restart for restart, run in seen)
    else:
        assert any(restart for restart, _ in seen)


def test_channel_change_restarts_the_divider(locked):
    controller, plant, step = locked
    controller.write(FCW, round(7.4 * (1 << 20)))
    seen = []
    cycles, step = close(controller, plant, 200, lambda step: seen.append(step.restart) or (
        len(seen) > 2 and step.state == ACQUIRE))
    print(f"channel change: restart in {sum(seen)} of {cycles} cycles")
    assert cycles is not None and any(seen)
