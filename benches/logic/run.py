#!/usr/bin/env python3
"""Logic bench: cocotb cases of ensclk_ctrl around the plant, the Icarus reset test and the Yosys figures"""

import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import synthesis  # noqa: E402

CASES = ["register_readback", "channel_word_integer", "cold_start", "channel_down", "channel_up",
         "channel_word_refused", "relock_set", "band_switch_cooling", "band_switch_heating", "loss_of_lock",
         "loss_of_lock_count", "band_step_slip_down", "band_step_slip_up", "band_step_pinned", "recalibration",
         "calibration_fails", "channel_outside_law", "recovery_after_fail"]


def run_cases(folder):
    """Build and run the cocotb cases, and return the result of each by name"""
    from cocotb_tools.runner import get_runner

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    print("building ensclk_ctrl for cocotb", flush=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "logic" / "ensclk_bench.sv"]
    runner.build(sources=sources, hdl_toplevel="ensclk_bench", build_dir=folder / "build",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    print("running the closed-loop cases", flush=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="benches.logic.test_ensclk", hdl_toplevel="ensclk_bench", build_dir=folder / "build",
                test_dir=folder, results_xml=str(folder / "results.xml"),
                extra_env={"LOGIC_RESULTS": str(results)})
    return read_results(results)


def read_results(path):
    """Results of the cases by name, from the lines that the cocotb module appends"""
    found = {}
    if not Path(path).exists():
        return found
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            name, passed, detail = entry["case"], entry["passed"], entry["detail"]
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path}:{number}: unreadable case result {line!r}") from error
        if not isinstance(name, str) or not isinstance(passed, bool) or not isinstance(detail, str):
            raise ValueError(f"{path}:{number}: case result of the wrong types {line!r}")
        found[name] = entry
    return found


def tally(found, names=CASES):
    """Failed cases, counting a case that left no result as failed"""
    failures = 0
    for name in names:
        entry = found.get(name)
        if entry is None:
            print(f"case {name}: no result")
            failures += 1
        else:
            print(f"case {name}: {'pass' if entry['passed'] else 'FAIL'} ({entry['detail']})")
            failures += not entry["passed"]
    return failures


def reset_count(folder):
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "rtl" / "reset_test.py"), "--folder", str(folder)],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode or not found:
        raise RuntimeError("the reset test did not run: " + result.stderr)
    return int(found.group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    try:
        found = run_cases(folder)
        unknown = reset_count(folder / "reset")
        synthesised = synthesis.figures(folder / "synthesis", sorted((ROOT / "rtl").glob("*.sv")))
    except Exception as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failures = tally(found)
    children = os.times()
    print(f"cpu_minutes = {(time.process_time() - start + children.children_user + children.children_system) / 60:.2f}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"reset_unknown_outputs = {unknown}")
    for name, value in synthesised.items():
        print(f"{name} = {value}")

    # Fail the run when a case left no result, since its simulation did not finish
    missing = [name for name in CASES if name not in found]
    if missing:
        print(f"logic bench: no result from {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from benches import cpu
    cpu.print_at_exit()
    sys.exit(main())
