import numpy as np
import pytest

from benches import dco_fit, ngspice
from benches.dco_fit import FitError, band_overlaps, cycle_figures, least_overlap, supply_power
from benches.waveform import WaveformError

SUPPLY = 1.8


def clock(frequency, duty, cycles=16, points=400, edge=0.05):
    """Trapezoid clock starting low, with edges of edge periods."""
    period = 1 / frequency
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty) / edge, 0, 1)
    return time, SUPPLY * (rise - fall)


@pytest.mark.parametrize("frequency, duty", [(990.1e6, 0.3), (450e6, 0.7), (1.3e9, 0.5)])
def test_frequency_and_duty_of_a_known_clock(frequency, duty):
    time, volts = clock(frequency, duty)
    measured, high, _ = cycle_figures(time, volts, SUPPLY)
    assert measured == pytest.approx(frequency, rel=1e-6)
    assert high == pytest.approx(duty, abs=1e-3)


def test_inverted_clock_gives_the_complement_duty():
    time, volts = clock(1e9, 0.3)
    _, high, _ = cycle_figures(time, SUPPLY - volts, SUPPLY)
    assert high == pytest.approx(0.7, abs=1e-3)


def test_settling_cycles_are_left_out():
    time, volts = clock(1e9, 0.5, cycles=20)
    volts[time < 3e-9] = 0.0
    volts[(time > 0.7e-9) & (time < 1.2e-9)] = SUPPLY
    measured, _, window = cycle_figures(time, volts, SUPPLY)
    assert measured == pytest.approx(1e9, rel=1e-6)
    assert window[0] > 3e-9


def test_clock_that_stops_or_drifts_fails():
    time, volts = clock(1e9, 0.5)
    with pytest.raises(WaveformError):
        cycle_figures(time, np.zeros_like(volts), SUPPLY)
    chirp = SUPPLY * (np.sin(2 * np.pi * 1e9 * time * (1 + time / 8e-9)) > 0)
    with pytest.raises(WaveformError):
        cycle_figures(time, chirp, SUPPLY)


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * 1e9 * time))
    assert supply_power(time, current, SUPPLY, (1e-9, 9e-9)) == pytest.approx(1.8e-3, rel=1e-3)
    with pytest.raises(WaveformError):
        supply_power(time, current, SUPPLY, (20e-9, 30e-9))


def test_overlap_of_equal_bands():
    edges = {0: (1.00e9, 0.90e9), 1: (0.95e9, 0.85e9)}
    assert band_overlaps(edges) == {0: pytest.approx(0.5)}


def test_overlap_is_a_share_of_the_wider_band():
    edges = {4: (1.00e9, 0.90e9), 5: (0.96e9, 0.88e9)}
    assert band_overlaps(edges)[4] == pytest.approx(0.06 / 0.10)


def test_gap_between_bands_is_negative():
    edges = {0: (1.00e9, 0.90e9), 1: (0.88e9, 0.80e9)}
    assert band_overlaps(edges)[0] == pytest.approx(-0.2)


@pytest.mark.parametrize("shares", [(0.4, 0.6), (0.6, 0.4)])
def test_least_overlap_is_found_in_either_order(shares):
    top, edges = 1.0e9, {}
    for code, share in enumerate(shares):
        edges[code] = (top, top - 0.1e9)
        top -= 0.1e9 * (1 - share)
    edges[len(shares)] = (top, top - 0.1e9)
    code, share = least_overlap(edges)
    assert share == pytest.approx(0.4)
    assert code == shares.index(0.4)


@pytest.mark.parametrize("edges", [{}, {0: (1e9, 0.9e9)}, {0: (1e9, 0.9e9), 2: (0.9e9, 0.8e9)},
                                   {0: (1e9, 0.9e9), 1: (0.9e9, 0.95e9)}])
def test_missing_or_garbled_bands_fail(edges):
    with pytest.raises(FitError):
        band_overlaps(edges)


def test_code_bits_follow_the_interface():
    coarse, fine = dco_fit.bit_levels(5, 3)
    assert coarse == [1, 0, 1, 0, 0, 0, 0]
    assert fine == [1, 1, 1] + [0] * 61
    for code in [(128, 0), (0, 65), (-1, 0)]:
        with pytest.raises(FitError):
            dco_fit.bit_levels(*code)


def test_deck_wires_the_low_fine_bits_high(tmp_path):
    text = dco_fit.deck_text("h.spice", "n.spice", "b.spice", 5, 3, tmp_path / "w.txt")
    ports = next(line for line in text.splitlines() if line.startswith("xdco ")).split()[1:]
    assert ports[:7] == [f"bc{bit}" for bit in range(6, -1, -1)]
    fine = ports[7:71]
    assert fine[-3:] == ["fine_high"] * 3 and set(fine[:-3]) == {"fine_low"}
    assert "xc0 vdd_logic 0 0 vdd_dco vdd_dco bc0 " in text and "xc1 0 " in text and "xc2 vdd_logic " in text
    assert "xf1 vdd_logic 0 0 vdd_dco vdd_dco fine_high " in text and "xf0 0 0 0 vdd_dco vdd_dco fine_low " in text


def test_deck_starts_from_power_up(tmp_path):
    print("every rail ramps from 0 V, and the transient computes its own start")
    text = dco_fit.deck_text("h.spice", "n.spice", "b.spice", 21, 32, tmp_path / "w.txt", period=1e-9)
    for rail in ("dco", "logic", "load"):
        assert f"v{rail} vdd_{rail} 0 pwl(0 0 1e-09 {{vdd}})" in text
    assert " uic" not in text and "\n.ic" not in text and " dc {vdd}" not in text
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(dco_fit.POWER_UP_S + 12e-9)


def test_cycles_before_the_power_up_wait_are_left_out():
    print("a ring at 0.5 GHz for 20 ns, then at 1 GHz")
    time = np.linspace(0, 40e-9, 40001)
    period = np.where(time < 20e-9, 2e-9, 1e-9)
    volts = SUPPLY * (((time % period) / period) < 0.5)
    with pytest.raises(WaveformError):
        cycle_figures(time, volts, SUPPLY)
    measured, high, window = cycle_figures(time, volts, SUPPLY, start=20e-9)
    assert measured == pytest.approx(1e9, rel=1e-3) and high == pytest.approx(0.5, abs=0.01)
    assert window[0] >= 20e-9
