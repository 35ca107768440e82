import math

import numpy as np
import pytest

from benches import noise as bench
from benches.noise import NoiseError, edge_offsets, held_devices, loop_of, read_noise, split_noise
from model import noise as equations

REFERENCE = 10e-9


def loop(**changes):
    values = dict(proportional=0.115, integral=0.0018, latency=2, tdc_step=26e-12, fine_step=8e-4,
                  frequency=990.1e6)
    values.update(changes)
    return equations.Loop(**values)


# Integration

def test_flat_spectrum_integrates_to_its_level_times_the_band():
    print("integrating a flat spectrum over 10 kHz to 50 MHz")
    grid = equations.band_grid()
    level = 3e-30
    assert equations.integrate(grid, np.full(grid.size, level)) == pytest.approx(level * (50e6 - 10e3), rel=1e-6)


def test_one_over_f_squared_integrates_to_the_closed_form():
    print("integrating A/f^2 over 10 kHz to 50 MHz")
    grid = equations.band_grid()
    scale = 2e-18
    expected = scale * (1 / 10e3 - 1 / 50e6)
    assert equations.integrate(grid, scale / grid ** 2) == pytest.approx(expected, rel=1e-4)


def test_integration_keeps_to_the_band_on_a_wider_grid():
    grid = np.logspace(2, 9, 3000)
    assert equations.integrate(grid, np.ones(grid.size), (1e4, 1e6)) == pytest.approx(1e6 - 1e4, rel=1e-5)


@pytest.mark.parametrize("frequencies, psd", [
    (np.logspace(5, 7, 50), np.ones(50)),
    (np.logspace(4, 8, 50), -np.ones(50)),
    (np.logspace(4, 8, 50), np.full(50, np.nan)),
    (np.logspace(8, 4, 50), np.ones(50)),
])
def test_integration_refuses_a_short_grid_or_a_bad_spectrum(frequencies, psd):
    with pytest.raises(ValueError):
        equations.integrate(frequencies, psd)


# Loop shaping

def test_shaping_at_half_the_reference_rate_has_its_closed_form():
    print("loop of one proportional path and no latency, at half the reference rate")
    gains = (0.3, 0.0, 0, 0.0)
    nyquist = [0.5 / REFERENCE]

    # D = z^-1 / (1 - z^-1) is -1/2 at z = -1, so G = -P/2
    assert equations.reference_shaping(nyquist, gains)[0] == pytest.approx((0.15 / 0.85) ** 2)
    assert equations.oscillator_shaping(nyquist, gains)[0] == pytest.approx((1 / 0.85) ** 2)
    assert equations.code_shaping(nyquist, gains)[0] == pytest.approx((0.5 / 0.85) ** 2)
    assert equations.code_shaping(nyquist, gains, noise_transfer=equations.first_order_dither)[0] == \
        pytest.approx((2 * 0.5 / 0.85) ** 2)


def test_the_loop_passes_slow_reference_noise_and_removes_slow_oscillator_noise():
    gains = loop().gains
    assert equations.reference_shaping([1e3], gains)[0] == pytest.approx(1, abs=1e-3)
    assert equations.oscillator_shaping([1e3], gains)[0] < 1e-6
    assert equations.oscillator_shaping([40e6], gains)[0] == pytest.approx(1, abs=0.3)


def test_doubling_the_tdc_step_doubles_its_jitter_and_leaves_the_rest():
    print("factor of 2 on the TDC step")
    grid = equations.band_grid()
    ssb = 1e-10 * (1e6 / grid) ** 2
    zero = np.zeros(grid.size)
    single = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(), ssb, zero, zero))
    double = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(tdc_step=52e-12), ssb, zero,
                                                                       zero))
    assert double["tdc"] == pytest.approx(2 * single["tdc"], rel=1e-9)
    assert double["dco"] == pytest.approx(single["dco"], rel=1e-9)
    assert single["total"] == pytest.approx(math.sqrt(sum(single[name] ** 2 for name in
                                                          ("dco", "tdc", "fine", "refbuf", "tdc_thermal"))))


def test_a_halved_fine_step_halves_its_jitter():
    grid = equations.band_grid()
    zero = np.zeros(grid.size)
    for bits in (0, 8):
        full = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(), zero, zero, zero,
                                                                         residue_bits=bits))
        half = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(), zero, zero, zero,
                                                                         fine_scale=0.5, residue_bits=bits))
        assert half["fine"] == pytest.approx(full["fine"] / 2, rel=1e-9)


def test_tdc_quantisation_through_the_loop_matches_the_plan():
    print("30 ps TDC step and 0.1% fine step, rounded, through a 2.8 MHz loop")
    grid = equations.band_grid()
    zero = np.zeros(grid.size)
    parts = equations.jitter_by_source(grid, equations.output_spectra(grid, loop(tdc_step=30e-12, fine_step=1e-3),
                                                                      zero, zero, zero, residue_bits=0))
    assert parts["tdc"] == pytest.approx(2.6e-12, rel=0.1)
    assert parts["fine"] == pytest.approx(6.6e-12, rel=0.15)


def test_white_phase_noise_of_a_dco_gives_its_closed_form_jitter():
    print("free-running -100 dBc/Hz at 1 MHz falling 20 dB a decade, loop switched off far below the band")
    grid = equations.band_grid()
    ssb = 1e-10 * (1e6 / grid) ** 2
    psd = equations.jitter_psd_from_phase_noise(ssb, 1e9)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 1e9)
    assert equations.rms(grid, psd) == pytest.approx(expected, rel=1e-4)


# Oscillator phase noise from the ISF

PHASES = (np.arange(16) + 0.5) / 16


def test_constant_sensitivity_and_white_noise_give_the_closed_form():
    offsets = np.array([1e5, 1e6])
    ssb = equations.device_phase_noise(offsets, PHASES, np.full(16, 2e12), np.full(16, 1e-22),
                                       np.zeros((16, 2)))
    expected = (2e12) ** 2 * 1e-22 / (2 * (2 * math.pi * offsets) ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_doubling_the_sensitivity_adds_6_db_and_doubling_the_noise_3_db():
    offsets = np.array([1e6])
    h = 1e12 * np.sin(2 * np.pi * PHASES)
    white = 1e-22 * (1 + PHASES)
    flicker = np.full((16, 1), 1e-21)
    base = equations.device_phase_noise(offsets, PHASES, h, white, flicker)
    assert equations.phase_noise_dbc(equations.device_phase_noise(offsets, PHASES, 2 * h, white, flicker)) - \
        equations.phase_noise_dbc(base) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert equations.phase_noise_dbc(equations.device_phase_noise(offsets, PHASES, h, 2 * white, 2 * flicker)) - \
        equations.phase_noise_dbc(base) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_flicker_counts_only_through_the_mean_sensitivity():
    offsets = np.array([1e5])
    flicker = np.full((16, 1), 1e-20)
    zero = np.zeros(16)
    balanced = equations.device_phase_noise(offsets, PHASES, 1e12 * np.sin(2 * np.pi * PHASES), zero, flicker)
    assert balanced[0] == pytest.approx(0, abs=1e-30)
    offset = equations.device_phase_noise(offsets, PHASES, np.full(16, 1e12), zero, flicker)
    assert offset[0] == pytest.approx(1e24 * 1e-20 / (2 * (2 * math.pi * 1e5) ** 2))


def test_cycle_mean_is_closed_around_the_cycle_in_either_order():
    phases = np.array([0.1, 0.4, 0.7])
    values = np.array([1.0, 2.0, 4.0])
    expected = 0.3 * 1.5 + 0.3 * 3.0 + 0.4 * 2.5
    assert equations.cycle_mean(phases, values) == pytest.approx(expected)
    assert equations.cycle_mean(phases[::-1], values[::-1]) == pytest.approx(expected)
    with pytest.raises(ValueError):
        equations.cycle_mean([0.1, 0.4, 1.2], values)


def test_edge_jitter_of_a_constant_window_has_its_closed_form():
    times = np.linspace(-100e-12, 0, 11)
    h = np.full(11, 1e3)
    psd = equations.edge_jitter_psd(times, h, np.full(11, 1e-22), np.zeros((11, 2)))
    variance = 1e6 * 1e-22 / 2 * 100e-12
    assert psd == pytest.approx(np.full(2, 2 * variance * REFERENCE))


# Edge fit of the kicked ring

def kicked_edges(shifts, period=1.01e-9, cycles=60, kick_phases=None, drift=0.0):
    """Rising and falling edges of two nodes, with a kick every four cycles"""
    kick_phases = np.full(len(shifts), 0.3) if kick_phases is None else np.asarray(kick_phases)
    kicks = np.array([(8 + 4 * index + phase) * period for index, phase in enumerate(kick_phases)])
    edges = {}
    for name, place in (("n1 rise", 0.0), ("n1 fall", 0.5), ("n2 rise", 0.33), ("n2 fall", 0.83)):
        cycle = np.arange(cycles)
        times = (cycle + place) * period + drift * cycle ** 2
        for kick, shift in zip(kicks, shifts):
            times = times + shift * (times > kick)
        edges[name] = times
    return edges, kicks


def test_edge_fit_recovers_known_shifts_and_phases():
    print("edges with kicks of known shift")
    shifts = [1.3e-12, -0.8e-12, 0.0, 2.1e-12, -1.7e-12]
    phases = [0.1, 0.3, 0.55, 0.8, 0.95]
    edges, kicks = kicked_edges(shifts, kick_phases=phases, drift=2e-18)
    found, found_phases, period, residual = edge_offsets(edges, kicks, 1e-9)
    assert found == pytest.approx(shifts, abs=1e-15)
    # each phase is counted from the reference edge as the kicks before it left it
    expected = np.array(phases) - np.cumsum([0.0] + shifts[:-1]) / 1.01e-9
    assert found_phases == pytest.approx(expected, abs=1e-4)
    assert period == pytest.approx(1.01e-9, rel=1e-3)
    assert residual < 1e-15


def test_edge_fit_keeps_the_sign_and_order_of_the_shifts():
    edges, kicks = kicked_edges([-2e-12, 1e-12])
    found, *_ = edge_offsets(edges, kicks, 1e-9)
    assert found == pytest.approx([-2e-12, 1e-12], abs=1e-15)


def test_edge_fit_fails_without_edges_after_a_kick():
    edges, kicks = kicked_edges([1e-12, 1e-12])
    edges = {name: times[times < kicks[1] + 0.5e-9] for name, times in edges.items()}
    with pytest.raises(NoiseError):
        edge_offsets(edges, kicks, 1e-9)


# Netlist and ngspice output

NETLIST = """* cells
.subckt ring a b vdd vss
XP1 n1 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 nf=4
+ ad=1 as=1
XN1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8.5 nf=2
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=15 nf=4
XS cl n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
XC n1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
"""


def test_held_devices_are_the_transistors_driving_the_named_nodes():
    devices = held_devices(NETLIST, "ring", ("n1", "n2"), ("n1", "n2", "n3"))
    assert [device[0] for device in devices] == ["XP1", "XN1", "XP2"]
    assert devices[0][6].endswith("ad=1 as=1")


def test_held_devices_fail_for_a_missing_node_or_cell():
    with pytest.raises(NoiseError):
        held_devices(NETLIST, "ring", ("n1", "n4"), ("n1", "n2", "n3"))
    with pytest.raises(NoiseError):
        held_devices(NETLIST, "dco", ("n1",), ("n3",))


def write_noise(path, densities, frequencies=(1e3, 1e6, 1e9)):
    rows = "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequencies, densities))
    path.write_text(" frequency onoise_spectrum\n" + rows + "\n")


def test_noise_output_is_read_as_squared_density(tmp_path):
    write_noise(tmp_path / "noise0.txt", [2e-11, 1e-11, 5e-12])
    frequencies, spectra = read_noise(tmp_path, 1)
    assert frequencies == pytest.approx([1e3, 1e6, 1e9])
    assert spectra[0] == pytest.approx([4e-22, 1e-22, 2.5e-23])


@pytest.mark.parametrize("text", [
    None,
    "",
    " frequency onoise_spectrum\n1e3 abc\n",
    " frequency inoise_spectrum\n1e3 1e-11\n1e6 1e-11\n1e9 1e-11\n",
    " frequency onoise_spectrum\n1e3 nan\n1e6 1e-11\n1e9 1e-11\n",
    " frequency onoise_spectrum\n1e3 -1e-11\n1e6 1e-11\n1e9 1e-11\n",
    " frequency onoise_spectrum\n1e3 1e-11\n1e6 1e-11\n",
])
def test_missing_or_garbled_noise_output_fails(tmp_path, text):
    write_noise(tmp_path / "noise0.txt", [2e-11, 1e-11, 5e-12])
    if text is not None:
        (tmp_path / "noise1.txt").write_text(text)
    with pytest.raises(NoiseError):
        read_noise(tmp_path, 2)


def test_noise_on_another_grid_fails(tmp_path):
    write_noise(tmp_path / "noise0.txt", [2e-11, 1e-11, 5e-12])
    write_noise(tmp_path / "noise1.txt", [2e-11, 1e-11, 5e-12], (1e3, 1e6, 1e10))
    with pytest.raises(NoiseError):
        read_noise(tmp_path, 2)


def test_split_noise_finds_white_level_and_flicker():
    frequencies = np.logspace(3, 10, 71)
    white, flicker_level = 5e-23, 5e-17
    spectra = np.array([white + flicker_level / frequencies])
    offsets = np.array([1e4, 1e6])
    found_white, found_flicker = split_noise(frequencies, spectra, offsets)
    assert found_white[0] == pytest.approx(white, rel=2e-3)
    assert found_flicker[0] == pytest.approx(flicker_level / offsets, rel=2e-3)


def test_split_noise_takes_a_device_held_off():
    frequencies = np.logspace(3, 10, 71)
    white, flicker = split_noise(frequencies, np.zeros((1, 71)), np.array([1e4]))
    assert white[0] < 1e-250 and flicker[0, 0] == 0


def test_split_noise_fails_on_a_short_sweep():
    frequencies = np.logspace(5, 8, 31)
    with pytest.raises(NoiseError):
        split_noise(frequencies, np.ones((1, 31)) * 1e-22, np.array([1e4]))


# Design mapping

DESIGN = dict(proportional=0.1, integral=0.002, latency=2, tdc_step=26e-12, fine_step=8e-4, residue_bits=8,
              coarse=21, fine=32, stages=56.4)


def test_design_needs_every_loop_figure():
    design = dict(DESIGN)
    assert loop_of(design).frequency == bench.CHANNEL
    assert loop_of(design).residue_bits == 8
    for key in ("proportional", "tdc_step", "fine_step", "residue_bits", "coarse", "stages"):
        with pytest.raises(NoiseError):
            loop_of({name: value for name, value in design.items() if name != key})
    for key, value in (("tdc_step", -1), ("residue_bits", 17), ("residue_bits", 2.5), ("residue_bits", True)):
        with pytest.raises(NoiseError):
            loop_of({**design, key: value})


def test_jitter_fails_on_a_missing_netlist(tmp_path):
    design = dict(DESIGN)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(NoiseError):
        bench.jitter(header, tmp_path / "cells.spice", tmp_path, design)


@pytest.mark.parametrize("coarse, fine", [(128, 32), (21, 65), (21.0, 32), (True, 32), (-1, 32)])
def test_jitter_fails_on_a_code_out_of_range(tmp_path, coarse, fine):
    design = {**DESIGN, "coarse": coarse, "fine": fine}
    with pytest.raises(NoiseError):
        bench.estimate(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, design)


def test_design_from_gains_carries_the_loop_gains():
    from model.gains import BlockFigures, design

    figures = BlockFigures(-822.5e3, 990.1e6, 26e-12)
    result = design(figures)
    mapping = bench.design_from_gains(result, 21, 32, 56.4)
    assert mapping["proportional"] == pytest.approx(figures.loop_gain * result.kp_code.value)
    assert mapping["residue_bits"] == 8 and mapping["stages"] == 56.4
    assert mapping["fine_step"] == pytest.approx(822.5e3 / 990.1e6)
    assert loop_of(mapping).latency == figures.latency


def test_ring_deck_starts_from_power_up(tmp_path):
    print("kicked ring deck: rails ramp from 0 V and the transient computes its own start")
    text = bench.ring_deck("h.spice", "n.spice", tmp_path, 23, 34, 1e-9, 30e-9, kicks=[(20e-9, "n1")])
    assert " uic" not in text and "\n.ic" not in text
    assert "vdco vdd_dco 0 pwl(0 0 1e-09 {vdd})" in text
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(30e-9)
    assert "ikick_n1 0 xdco.n1 pwl(" in text
