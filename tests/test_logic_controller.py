import random

import pytest

from model.logic import (CODES, CONTROL, FCW, GAINS, LMS, STATUS, TAPS, TARGET, ControlLogic, Controller,
                         ShiftAdd)


def test_reset_registers_read_back():
    controller = Controller()
    assert controller.read(FCW) == (9 << 20) | 944767
    assert controller.read(CONTROL) == 0b0101
    assert controller.read(CODES) == (32 << 8) | 64
    assert controller.read(GAINS) == (0x0AA8 << 16) | 0x09A2
    assert controller.read(TARGET) == (1536 << 8) | 66
    assert controller.read(TAPS) == 10240
    assert controller.read(15) == 0


def test_datapath_follows_the_loop_model():
    controller = Controller()
    reference = ControlLogic(9, 944767, ShiftAdd(1, 2, 1, 6), ShiftAdd(1, 8, 1, 10), g=10240, mu_g=1, mu_d=1)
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
    assert (result.coarse, controller.read(CODES)) == (17, (20 << 8) | 17)

    # Check that open loop holds the new preset
    controller.write(CONTROL, 0b0111)
    controller.step(66, 9)
    assert controller.step(10, 9).fine == 20
    assert controller.read(STATUS) & 0x7F == 20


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
])
def test_garbled_inputs_fail(call):
    with pytest.raises(ValueError):
        call(Controller())
