"""Pins of the analog top that the loop logic's inputs need."""

import re
from pathlib import Path

import pytest

from benches.loop import BenchError, ports

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "ensclk_ctrl.sv"
TOP = ROOT / "spice" / "ensclk_analog.spice"

# Inputs that come from the chip rather than from the analog blocks
CHIP_INPUTS = {"clk", "rst_n", "addr", "wdata", "we"}


def parameters(text):
    return {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}


def logic_inputs(text):
    """Each input of the module as its name and its list of bit names."""
    values = parameters(text)
    header = text.split(");", 1)[0]
    found = re.findall(r"input\s+logic\s*(?:\[([^:\]]+):([^\]]+)\])?\s*(\w+)", header)
    if not found:
        raise ValueError("no input ports found")
    inputs = {}
    for high, low, name in found:
        if not high:
            inputs[name] = [name]
            continue
        top, bottom = (eval(bound, {"__builtins__": {}}, values) for bound in (high, low))
        inputs[name] = [f"{name}[{bit}]" for bit in range(top, bottom - 1, -1)]
    return inputs


def missing_pins(logic_text, top_path):
    inputs = logic_inputs(logic_text)
    pins = set(ports(top_path, "ensclk_analog"))
    return sorted(bit for name, bits in inputs.items() if name not in CHIP_INPUTS for bit in bits if bit not in pins)


def test_every_block_input_of_the_logic_has_a_pin_on_the_analog_top():
    missing = missing_pins(LOGIC.read_text(), TOP)
    print(f"logic inputs without a pin on ensclk_analog: {missing}")
    assert missing == []


LOGIC_CASE = """module m #(parameter int K = 4) (
    input  logic         clk,
    input  logic [K-1:0] tdc_q,
    input  logic         divclk,
    input  logic [3:0]   addr,
    output logic         lock
);
endmodule
"""


def top_file(folder, text):
    path = folder / "top.spice"
    path.write_text(text)
    return path


def test_a_missing_bit_and_a_missing_pin_are_found(tmp_path):
    top = top_file(tmp_path, ".subckt ensclk_analog ref tdc_q[3] tdc_q[2]\n+ tdc_q[0] vss\n.ends\n")
    assert missing_pins(LOGIC_CASE, top) == ["divclk", "tdc_q[1]"]


def test_all_pins_present_pass(tmp_path):
    top = top_file(tmp_path, ".subckt ensclk_analog tdc_q[3] tdc_q[2] tdc_q[1]\n+ tdc_q[0] divclk vss\n.ends\n")
    assert missing_pins(LOGIC_CASE, top) == []


def test_an_internal_net_is_no_pin(tmp_path):
    text = ".subckt ensclk_analog tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0] vss\nxbuf a vss divclk buf\n.ends\n"
    top = top_file(tmp_path, text)
    assert missing_pins(LOGIC_CASE, top) == ["divclk"]


def test_a_logic_without_inputs_fails(tmp_path):
    with pytest.raises(ValueError):
        missing_pins("module m (output logic y);\nendmodule\n", top_file(tmp_path, ".subckt ensclk_analog a\n.ends\n"))


def test_a_top_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(BenchError):
        missing_pins(LOGIC_CASE, top_file(tmp_path, ".subckt other a\n.ends\n"))
