#!/usr/bin/env python3
"""Icarus reset test of ensclk_ctrl: counts output bits that are unknown after reset."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"


def run(folder):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    image = Path(folder) / "tb_reset.vvp"
    print(f"compiling {len(sources)} RTL files with the reset testbench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-I", str(BENCH.parent), "-s", "tb_reset", "-o", str(image),
                    str(BENCH), *map(str, sources)], check=True)
    print("running tb_reset", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if not found:
        raise RuntimeError("tb_reset printed no count of unknown outputs:\n" + result.stdout)
    return int(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="folder for the compiled bench (a temporary one by default)")
    folder = parser.parse_args().folder
    try:
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            count = run(folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                count = run(scratch)
    except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
