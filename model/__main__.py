"""Gain design and lock run"""

import argparse
from pathlib import Path

import numpy as np

from model.gains import design, trim_spread
from model.loop import settling_cycle
from model.scenarios import Blocks, lock


def print_design(blocks):
    result = design(blocks.figures())
    low, high, worst = trim_spread(result)
    print(f"TDC step {blocks.tdc_step * 1e12:.0f} ps, K_DCO {blocks.dco_gain / 1e6:.2f} MHz/LSB, "
          f"{blocks.frequency / 1e6:.1f} MHz")
    print(f"  kp {result.kp:.5f} -> {result.kp_code.fields} = {result.kp_code.value:.5f}")
    print(f"  ki {result.ki:.6f} -> {result.ki_code.fields} = {result.ki_code.value:.6f}")
    print(f"  bandwidth {result.exact_bandwidth / 1e6:.3f} MHz exact, {result.bandwidth / 1e6:.3f} MHz encoded")
    print(f"  peaking {result.exact_peaking:.2f} dB exact, {result.peaking:.2f} dB encoded")
    print(f"  after trim {low / 1e6:.2f} to {high / 1e6:.2f} MHz, peaking up to {worst:.2f} dB")


def main():
    parser = argparse.ArgumentParser(description="Design the loop gains and run the model lock")
    parser.add_argument("--frequency", type=float, default=990.1e6)
    parser.add_argument("--tdc-step", type=float, default=25e-12)
    parser.add_argument("--dco-gain", type=float, default=-1e6)
    parser.add_argument("--start-error", type=float, default=300e-12)
    parser.add_argument("--frequency-error", type=float, default=0.0)
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--plot", type=Path, help="folder for a PNG of the phase error")
    arguments = parser.parse_args()

    blocks = Blocks(frequency=arguments.frequency, tdc_step=arguments.tdc_step, dco_gain=arguments.dco_gain)
    print_design(blocks)

    # Run the lock and list it edge by edge
    run = lock(arguments.cycles, blocks, arguments.start_error, arguments.frequency_error)
    print("edge  code  e/64   fine  phase error (ps)")
    for j in range(arguments.cycles):
        print(f"{j:4d}  {run.code[j]:4d}  {run.error[j] / 64:6.2f}  {run.fine[j]:4d}  {run.phase_error[j] * 1e12:8.1f}")
    settled = settling_cycle(run.phase_error, 100e-12)
    print(f"below 100 ps from edge {settled}" if settled is not None else "never settles below 100 ps")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        arguments.plot.mkdir(parents=True, exist_ok=True)
        figure, axis = plt.subplots(figsize=(7, 3.5))
        axis.plot(np.arange(arguments.cycles), run.phase_error * 1e12, ".-")
        axis.axhline(100, color="grey", lw=0.5)
        axis.axhline(-100, color="grey", lw=0.5)
        axis.set_xlabel("feedback edge")
        axis.set_ylabel("cancelled phase error (ps)")
        figure.tight_layout()
        path = arguments.plot / "lock.png"
        figure.savefig(path, dpi=120)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
