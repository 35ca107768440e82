"""ensclk_ctrl testbenches in Icarus and the synthesis check in Yosys."""

import functools
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import synthesis as logic_synthesis

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))

CHECKS = {
    "accumulator": ["accumulator_phase_and_carry", "accumulator_carry_count", "accumulator_div_mod_ret_sel",
                    "accumulator_residue_pipeline", "accumulator_falling_edge_launch"],
    "decode": ["decode_popcount_bubbles", "decode_status_readback", "decode_saturated_early",
               "decode_saturated_late", "decode_falling_front_early", "decode_falling_front_low",
               "decode_falling_front_high", "decode_edge_codes_unsaturated", "decode_edge_codes_unsaturated_top",
               "decode_saturation_register", "decode_lms_seed_load", "decode_lms_holds_on_saturation",
               "decode_lms_trains_unsaturated"],
    "cancel": ["cancel_within_one_step", "cancel_lms_sign", "cancel_lms_g_converges", "cancel_lms_d_converges"],
    "pipeline": ["pipeline_error_value", "pipeline_error_one_clock", "pipeline_fine_two_clocks",
                 "pipeline_fine_value"],
    "loop_filter": ["filter_proportional_late_lowers", "filter_proportional_early_raises",
                    "filter_integral_late_lowers", "filter_clamp_low", "filter_no_windup_low",
                    "filter_integral_early_raises", "filter_clamp_high", "filter_no_windup_high",
                    "filter_open_loop_preset", "filter_closes_from_preset", "filter_dither_whole_code_holds",
                    "filter_dither_mean", "filter_dither_two_codes", "filter_acquire_field",
                    "filter_acquire_doubles_proportional", "filter_acquire_zero_off", "filter_thermometer_shape"],
    "closed_loop": ["closed_fine_holds_lock_code", "closed_error_within_one_step", "closed_g_stays_near_true",
                    "closed_d_trains"],
    "reset": ["reset_known_outputs"],
    "divclk": ["divclk_count_exact", "divclk_count_total"],
    "freeze": ["freeze_integer_channel", "freeze_half_channel", "freeze_near_integer_channel",
               "freeze_fractional_channel_trains"],
    "channel_word": ["fcw_integer_4_flagged", "fcw_integer_4_channel_kept", "fcw_integer_4_div_mod_held",
                     "fcw_integer_11_flagged", "fcw_integer_11_channel_kept", "fcw_integer_11_div_mod_held",
                     "fcw_flag_cleared", "fcw_integer_5_taken", "fcw_integer_10_taken"],
}


@functools.cache
def bench_results(name, folder):
    """Compile and run one testbench once, and return its PASS and FAIL lines by check name."""
    image = Path(folder) / f"tb_{name}.vvp"
    print(f"\ncompiling tb_{name}", flush=True)
    # Put the bench first so that its timescale covers the RTL
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s", f"tb_{name}", "-o", str(image),
                    str(BENCHES / f"tb_{name}.sv"), *map(str, SOURCES)], check=True)
    print(f"running tb_{name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    sys.stdout.write(result.stdout)
    assert re.search(r"^DONE \d+ failures$", result.stdout, re.MULTILINE), f"tb_{name} did not finish"
    return {found.group(2): (found.group(1), found.group(3) or "")
            for found in re.finditer(r"^(PASS|FAIL) (\w+)(?::\s*(.*))?$", result.stdout, re.MULTILINE)}


@pytest.fixture(scope="session")
def build_folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("rtl"))


@pytest.mark.parametrize("bench,check", [(bench, check) for bench, names in CHECKS.items() for check in names])
def test_bench_check(build_folder, bench, check):
    results = bench_results(bench, build_folder)
    assert check in results, f"tb_{bench} printed no line for {check}"
    verdict, detail = results[check]
    assert verdict == "PASS", detail


def test_benches_print_only_known_checks(build_folder):
    for bench, names in CHECKS.items():
        assert set(bench_results(bench, build_folder)) == set(names), f"tb_{bench} checks differ from the list"


def test_reset_command_prints_count():
    result = subprocess.run([sys.executable, str(BENCHES / "reset_test.py")], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^reset_unknown_outputs = 0$", result.stdout, re.MULTILINE)


FREE_RUNNING_BUDGET = 400


@functools.cache
def synthesis(folder):
    """Coarse netlist of ensclk_ctrl with the kit's clock gate, and the Yosys log"""
    netlist, _ = logic_synthesis.synthesise(Path(folder) / "yosys")
    return logic_synthesis.read_netlist(netlist), (Path(folder) / "yosys" / "yosys.log").read_text()


def test_synthesis_has_no_latch(build_folder):
    netlist, log = synthesis(build_folder)
    assert "Latch inferred" not in log
    cells = netlist["modules"]["ensclk_ctrl"]["cells"]
    assert len(cells) > 1000, "synthesis left too little logic"
    print(f"synthesised to {len(cells)} coarse cells", flush=True)


def test_flop_count(build_folder):
    free_running, gated = logic_synthesis.count_flops(synthesis(build_folder)[0])
    print(f"flops: {free_running} free-running, {gated} behind clock gates", flush=True)
    assert free_running > 200 and gated > 200, "the flop count lost one of its groups"


def test_free_running_flops_within_budget(build_folder):
    free_running, _ = logic_synthesis.count_flops(synthesis(build_folder)[0])
    assert free_running <= FREE_RUNNING_BUDGET, f"{free_running} free-running flops"
