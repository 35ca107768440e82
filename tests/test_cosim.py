"""Co-simulation of ensclk_ctrl in ngspice through d_cosim and Icarus."""

import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from benches.cosim.presets import channel, gain_field, presets
from benches.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "benches" / "cosim"
SIMULATED_US = 1.0
PRESET_FINE = 40
# The loop bench costs about 22 minutes for 0.5 us, and the co-simulation must stay
# within a twentieth of that.
LIMIT_S_PER_US = 0.05 * 22 * 60 / 0.5


def test_channel_of_the_main_channel():
    assert channel(990.1e6) == (9, 944767)
    assert channel(500e6) == (5, 0)


@pytest.mark.parametrize("frequency_hz", [450e6, 1.2e9])
def test_channel_outside_the_divider_fails(frequency_hz):
    with pytest.raises(ValueError):
        channel(frequency_hz)


def test_gain_fields_match_the_rtl_defaults():
    assert gain_field(2, 1, 6) == 0x09a2
    assert gain_field(8, 1, 10) == 0x0aa8
    assert gain_field(1, -1, 4) == 0x1921
    assert gain_field(None, 1, 3) == 3 << 6 | 1 << 11


def test_acquisition_count_is_written():
    assert "`define ACQUIRE_CYCLES_RESET 8'd12\n" in presets(acquire_cycles=12)
    assert "`define ACQUIRE_CYCLES_RESET 8'd0\n" in presets()


@pytest.mark.parametrize("values", [{"g": 0.5}, {"d": 40.0}, {"fine": 65}, {"q0": 80}, {"kp": (1, 2, 3)},
                                    {"acquire_cycles": 256}, {"acquire_cycles": -1}])
def test_presets_out_of_range_fail(values):
    with pytest.raises(ValueError):
        presets(**values)


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    (folder / "run.vh").write_text(presets(fine=PRESET_FINE))
    print("\nbuilding the co-simulation image", flush=True)
    subprocess.run(["bash", str(COSIM / "build.sh"), str(folder), str(folder / "run.vh")], check=True)
    shutil.copy(COSIM / "smoke.sp", folder)
    print(f"running smoke.sp for {SIMULATED_US} us", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "smoke.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    wall = time.monotonic() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    print(f"cosim_wall_s_per_us = {wall / SIMULATED_US:.1f}", flush=True)
    return read_wrdata(folder / "smoke.txt"), wall, folder


def samples(columns, cycles):
    """Logic outputs 1 ns before each rising ref edge (edges at 5 ns + k 10 ns)."""
    time_points = columns["time"]
    rows = [int(np.argmin(abs(time_points - (4e-9 + 10e-9 * k)))) for k in range(cycles)]
    high = {name: values[rows] > 0.9 for name, values in columns.items() if name != "time"}
    div_mod = sum(high[f"v(div_mod{bit})"].astype(int) << bit for bit in range(4))
    fine = sum(high[f"v(fine{bit})"].astype(int) for bit in range(64))
    return div_mod, high["v(ret_sel)"].astype(int), fine


def test_divider_modulus_follows_the_carries(smoke):
    columns = smoke[0]
    cycles = int(SIMULATED_US * 100) - 1
    div_mod, ret_sel, _ = samples(columns, cycles)
    integer, fraction = channel(990.1e6)
    phase = np.arange(cycles, dtype=np.int64) * fraction
    carry = np.where(np.arange(cycles) > 0, (phase >> 20) - ((phase - fraction) >> 20), 0)
    assert set(div_mod[1:]) == {9, 10}
    assert np.array_equal(div_mod, integer + carry)
    # The select of a residue goes out one reference cycle after its modulus
    assert np.array_equal(ret_sel[1:], (phase[:-1] % 2**20) >> 19)


def test_fine_code_falls_on_a_late_code(smoke):
    columns = smoke[0]
    _, _, fine = samples(columns, int(SIMULATED_US * 100) - 1)
    print(f"fine code every 10 cycles: {fine[::10].tolist()}")
    assert fine[0] == PRESET_FINE
    assert np.all(fine <= PRESET_FINE)
    assert fine[-10:].mean() < PRESET_FINE - 5


def test_logic_counts_the_divider_pin(smoke):
    """smoke.sp drives divclk every 4 ns, five rising edges in each two reference cycles."""
    codes = np.loadtxt(smoke[2] / "codes.log", ndmin=2)
    assert codes.shape[1] == 6
    counts = codes[4:, 5].astype(int)
    print(f"divclk counts of the first cycles: {counts[:8].tolist()}")
    assert len(counts) > 90
    assert set(counts) == {2, 3}
    assert np.all(counts[1:] + counts[:-1] == 5)


def test_cosim_time_is_small(smoke):
    wall = smoke[1]
    assert wall / SIMULATED_US < LIMIT_S_PER_US


def test_subcircuits_are_those_that_their_script_writes():
    from benches.cosim import write_subckts

    for name, text in write_subckts.texts().items():
        assert (ROOT / "benches" / "cosim" / name).read_text() == text, f"{name} differs from write_subckts.py"


@pytest.mark.parametrize("name", ["ensclk_ctrl_cosim.spice", "ensclk_settle_cosim.spice"])
def test_every_logic_output_follows_the_logic_supply(name):
    from benches.cosim import write_subckts

    text = write_subckts.texts()[name]
    bridge = text.split("aoutputs [", 1)[1].split("ensclk_dac", 1)[0]
    shares = [token for token in bridge.split() if token.endswith("_share")]
    print(f"{name}: {len(shares)} outputs")
    assert len(shares) in (66, 77)
    for share in shares:
        node = share.removesuffix("_share")
        assert f"\nb{node} {node} vss v=v({share})*v(vdd,vss)\n" in text, node
    assert "out_high=1 out_undef=0.5" in text
