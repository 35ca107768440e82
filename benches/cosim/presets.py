"""Reset values of ensclk_ctrl for a co-simulation run, written as the Verilog defines of presets.vh."""

import argparse

REFERENCE_HZ = 100e6
FRACTION_BITS = 20


def channel(frequency_hz):
    """Integer part N and 20-bit fraction F of the frequency control word."""
    word = round(frequency_hz / REFERENCE_HZ * 2**FRACTION_BITS)
    integer, fraction = divmod(word, 2**FRACTION_BITS)
    if not 5 <= integer <= 10:
        raise ValueError(f"{frequency_hz / 1e6:.4f} MHz needs an integer part of {integer}, outside 5 to 10")
    return integer, fraction


def gain_field(first_shift, second_sign=0, second_shift=0):
    """Gain 2^-first_shift + second_sign 2^-second_shift, or only the second term when first_shift is None."""
    if second_sign not in (-1, 0, 1):
        raise ValueError("the second term takes a sign of -1, 0 or +1")
    for shift in (first_shift, second_shift):
        if shift is not None and not 0 <= shift <= 31:
            raise ValueError(f"shift {shift} outside 0 to 31")
    field = (first_shift or 0) | (first_shift is not None) << 5
    return field | second_shift << 6 | (second_sign != 0) << 11 | (second_sign < 0) << 12


def _checked(name, value, low, high):
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} outside {low} to {high}")
    return value


def presets(frequency_hz=990.1e6, coarse=64, fine=32, kp=(2, 1, 6), ki=(8, 1, 10), q0=66, e_sat=24.0,
            g=40.0, d=0.0, mu_g=0, mu_d=0, enable=True, open_loop=False, lms=True, residue_delay=3,
            reset_release_ps=1000, close_after=None, acquire_cycles=0):
    """Text of presets.vh. g, d and e_sat are in TDC steps, kp and ki are gain_field arguments."""
    integer, fraction = channel(frequency_hz)
    g_word = _checked("g * 256", round(g * 256), 256, 65535)
    d_word = _checked("d * 64", round(d * 64), -2048, 2047)
    control = int(enable) | int(open_loop) << 1 | int(lms) << 2
    values = {
        "RESIDUE_DELAY": str(_checked("residue_delay", residue_delay, 2, 16)),
        "FCW_RESET": f"{{4'd{integer}, 20'd{fraction}}}",
        "CONTROL_RESET": f"4'b{control:04b}",
        "COARSE_RESET": f"7'd{_checked('coarse', coarse, 0, 127)}",
        "FINE_RESET": f"7'd{_checked('fine', fine, 0, 64)}",
        "KP_RESET": f"13'h{gain_field(*kp):04x}",
        "KI_RESET": f"13'h{gain_field(*ki):04x}",
        "Q0_RESET": f"8'd{_checked('q0', q0, 1, 79)}",
        "E_SAT_RESET": f"15'd{_checked('e_sat * 64', round(e_sat * 64), 0, 32767)}",
        "ACQUIRE_CYCLES_RESET": f"8'd{_checked('acquire_cycles', acquire_cycles, 0, 255)}",
        "G_RESET": f"16'd{g_word}",
        "D_RESET": f"12'h{d_word & 0xfff:03x}",
        "MU_G_RESET": f"2'd{_checked('mu_g', mu_g, 0, 3)}",
        "MU_D_RESET": f"2'd{_checked('mu_d', mu_d, 0, 3)}",
        "RESET_RELEASE_PS": str(_checked("reset_release_ps", reset_release_ps, 2, 10**6)),
    }
    if close_after is not None:
        # Start open without training, and close with the LMS on after close_after rising edges
        values["CONTROL_RESET"] = f"4'b{int(enable) | 1 << 1:04b}"
        values["CLOSE_AFTER_CYCLES"] = str(_checked("close_after", close_after, 1, 1000))
        values["CLOSE_CONTROL"] = f"4'b{control & ~0b10:04b}"
    return "".join(f"`define {name} {value}\n" for name, value in values.items())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="presets.vh to write")
    parser.add_argument("--frequency-mhz", type=float, default=990.1)
    parser.add_argument("--coarse", type=int, default=64)
    parser.add_argument("--fine", type=int, default=32)
    parser.add_argument("--q0", type=int, default=66)
    parser.add_argument("--g", type=float, default=40.0, help="DCO period in TDC steps")
    parser.add_argument("--d", type=float, default=0.0, help="duty-cycle error in TDC steps")
    parser.add_argument("--open-loop", action="store_true")
    parser.add_argument("--no-lms", action="store_true")
    arguments = parser.parse_args()
    text = presets(frequency_hz=arguments.frequency_mhz * 1e6, coarse=arguments.coarse, fine=arguments.fine,
                   q0=arguments.q0, g=arguments.g, d=arguments.d, open_loop=arguments.open_loop,
                   lms=not arguments.no_lms)
    with open(arguments.output, "w") as stream:
        stream.write(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
