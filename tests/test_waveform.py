import numpy as np
import pytest

from benches.waveform import WaveformError, crossings, read_wrdata


def square(period, high_fraction, steps=2000, cycles=5):
    time = np.linspace(0, cycles * period, steps * cycles + 1)
    return time, np.where((time % period) < high_fraction * period, 1.8, 0.0)


def test_rising_edges_of_a_sine_fall_on_known_times():
    time = np.linspace(0, 10e-9, 100001)
    volts = 0.9 - 0.9 * np.cos(2 * np.pi * 1e9 * time)
    edges = crossings(time, volts, 0.9, rising=True)
    assert np.allclose(edges, (np.arange(10) + 0.25) * 1e-9, atol=1e-14)


def test_falling_edges_are_not_rising_ones():
    time, volts = square(1e-9, 0.3)
    rising, falling = crossings(time, volts, 0.9), crossings(time, volts, 0.9, rising=False)
    assert np.allclose(falling[1:5] - rising[:4], 0.3e-9, atol=2e-12)


def test_mismatched_or_short_input_fails():
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(WaveformError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_wrdata_is_read_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 0 1.8\n1e-9 1.8 0\n")
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(b)"][0] == 1.8


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1 2\n", "time v(a)\n0 nan\n", "time v(a)\n0 x\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")
