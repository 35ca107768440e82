"""DCO block fit and band sweep"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import ngspice  # noqa: E402
from benches.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

COARSE_BITS = 7
FINE_BITS = 64
COARSE_TOP = 2 ** COARSE_BITS - 1

# Rough law for the run length only. It errs on the slow side, so the fast corners get extra cycles.
GUESS_PERIOD_S = 0.75e-9
GUESS_FIXED_UNITS = 600.0
GUESS_BAND_UNITS = 32.0

# Each deck starts from power-up: every rail and code level ramps from 0 V over RAMP_S, and the
# ring runs POWER_UP_S before its settling cycles. Every open plate then starts with no charge on
# its capacitor, the level that its tie holds.
RAMP_S = 1e-9
POWER_UP_S = 5e-9
SETTLE_CYCLES = 3
MEASURED_CYCLES = 8
STEPS_PER_CYCLE = 100
RUN_ATTEMPTS = 3
RUN_MARGIN = 1.25

# Pairs with each carry of the binary bank, the two ends, and plain steps of bit 0 with bit 1 off,
# where the step is largest because bits 0 and 1 share n2
BAND_PAIRS = [0, 1, 3, 7, 15, 16, 31, 63, 64, 95, 112, 124, 126]

# Loads of the ring as in the analog top level: wire estimates (MIM side in um) and the divider word
WIRE_LOADS = (("out", 4), ("divclk", 3), ("ckr", 4))
LOAD_MODULUS = 9


class FitError(RuntimeError):
    pass


def period_guess(coarse, fine):
    return GUESS_PERIOD_S * (1 + (GUESS_BAND_UNITS * coarse + fine) / GUESS_FIXED_UNITS)


def scaled_buffer(count):
    return f"buf_2_times{count}"


def buffer_cells(folder, counts=range(1, FINE_BITS + 1)):
    """Write the kit's buf_2 into folder, with a copy scaled by n for every n in counts, and return the path."""
    cell = ngspice.kit_cells(["sky130_fd_sc_hd__buf_2"]).strip()
    cells = [cell]
    for count in counts:
        scaled = re.sub(r"^(X\S+ .*)$", rf"\1 m={count}", cell, flags=re.M)
        cells.append(scaled.replace("sky130_fd_sc_hd__buf_2 ", f"{scaled_buffer(count)} ", 1))
    path = Path(folder) / "buffers.spice"
    path.write_text("\n\n".join(cells) + "\n")
    return path


def bit_levels(coarse, fine):
    if not 0 <= coarse <= COARSE_TOP or not 0 <= fine <= FINE_BITS:
        raise FitError(f"code ({coarse}, {fine}) is out of range")
    coarse_bits = [(coarse >> bit) & 1 for bit in range(COARSE_BITS)]
    fine_bits = [1 if bit < fine else 0 for bit in range(FINE_BITS)]
    return coarse_bits, fine_bits


def load_lines(rail):
    """What the ring output drives in the loop, on vdd_load, with its control inputs through kit buffers"""
    return [
        "xout out tile vdd_load 0 outbuf",
        "xtile tile 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1",
        f"xdivider out {' '.join(f'mod{bit}' for bit in reversed(range(4)))} restart divclk vdd_load 0 divider",
        "xretimer out divclk sel ckr vdd_load 0 retimer",
        *(f"xwire_{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1 m=1" for node, side in WIRE_LOADS),
        "* divclk to the logic's edge counter through its kit buffer, with the logic's route and clock pins",
        "xbuf_divclk divclk 0 0 vdd_logic vdd_logic divclk_logic sky130_fd_sc_hd__buf_2",
        "xwire_divclk_logic divclk_logic 0 sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75 MF=1 m=1",
        "",
        "* divider word of the main channel, restart and sel low, through kit buffers as in the loop",
        *(f"xmod{bit} {rail[(LOAD_MODULUS >> bit) & 1]} 0 0 vdd_logic vdd_logic mod{bit} sky130_fd_sc_hd__buf_2"
          for bit in range(4)),
        "xrestart 0 0 0 vdd_logic vdd_logic restart sky130_fd_sc_hd__buf_2",
        "xsel 0 0 0 vdd_logic vdd_logic sel sky130_fd_sc_hd__buf_2",
    ]


def deck_text(header, netlist, buffers, coarse, fine, wave, temperature=None, seed=1, period=None):
    """Deck for one code, with the code's buffer inputs tied to the rails."""
    coarse_bits, fine_bits = bit_levels(coarse, fine)
    rail = {0: "0", 1: "vdd_logic"}
    coarse_ports = " ".join(f"bc{bit}" for bit in reversed(range(COARSE_BITS)))
    fine_ports = " ".join("fine_high" if fine_bits[bit] else "fine_low" for bit in reversed(range(FINE_BITS)))
    period = period_guess(coarse, fine) if period is None else period
    stop = POWER_UP_S + (SETTLE_CYCLES + MEASURED_CYCLES + 1) * period
    step = period / STEPS_PER_CYCLE
    lines = [
        f"dco fit at coarse {coarse} fine {fine}",
        f".include {header}",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [
        f".include {netlist}",
        f".include {buffers}",
        ".csparam supply={vdd}",
        f".options method=trap klu seed={seed}",
        "",
        "* supplies from power-up, joined outside as on the tile",
        *(f"v{rail} vdd_{rail} 0 pwl(0 0 {RAMP_S:.6g} {{vdd}})" for rail in ("dco", "logic", "load")),
        "",
        "* oscillator and what it drives in the loop",
        f"xdco {coarse_ports} {fine_ports} out vdd_dco 0 dco",
        *load_lines(rail),
    ]

    # Drivers go last: their number changes with the code, and the mismatch draws of the
    # oscillator must not shift with it.
    lines += ["", "* code drivers on the ring rail"]
    for bit, level in enumerate(coarse_bits):
        lines.append(f"xc{bit} {rail[level]} 0 0 vdd_dco vdd_dco bc{bit} sky130_fd_sc_hd__buf_2")
    # Fine bits at one level share a buf_2 scaled by their count. The lines are identical, so each one
    # sees the impedance of its own buf_2, and the deck runs several times faster.
    for level, count in ((1, fine), (0, FINE_BITS - fine)):
        if count:
            net = "fine_high" if level else "fine_low"
            lines.append(f"xf{level} {rail[level]} 0 0 vdd_dco vdd_dco {net} buf_2_times{count}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) i(vdco)",
        "print supply",
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {wave} v(out) i(vdco)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cycle_figures(time_s, volts, supply, settle_cycles=SETTLE_CYCLES, start=0.0):
    """Frequency and duty of a rail-to-rail clock, from the edges after start and settle_cycles periods."""
    level = supply / 2
    rising = crossings(time_s, volts, level, rising=True)
    falling = crossings(time_s, volts, level, rising=False)
    rising = rising[rising >= start][settle_cycles:]
    if rising.size < 3:
        raise WaveformError(f"only {rising.size} rising edges after settling")
    periods = np.diff(rising)
    if np.any(periods <= 0) or periods.max() > 1.1 * periods.min():
        raise WaveformError("the clock period is not steady")
    frequency = (rising.size - 1) / (rising[-1] - rising[0])
    high = []
    for start, stop in zip(rising[:-1], rising[1:]):
        falls = falling[(falling > start) & (falling < stop)]
        if falls.size != 1:
            raise WaveformError("the clock does not fall exactly once a period")
        high.append((falls[0] - start) / (stop - start))
    return frequency, float(np.mean(high)), (rising[0], rising[-1])


def supply_power(time_s, current, supply, window):
    start, stop = window
    inside = (time_s >= start) & (time_s <= stop)
    if inside.sum() < 2:
        raise WaveformError("no current samples inside the measured cycles")
    time_s, current = time_s[inside], current[inside]
    charge = np.sum(np.diff(time_s) * (current[1:] + current[:-1]) / 2)
    return -supply * charge / (time_s[-1] - time_s[0])


def run_code(folder, name, deck):
    """Run one deck and measure its clock, with its ngspice CPU seconds"""
    wave = folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        log, seconds = ngspice.run(path)
    except ngspice.SimulationError as error:
        raise FitError(str(error)) from None
    match = re.search(r"^supply = (\S+)", log, re.M)
    if not match:
        raise FitError(f"ngspice printed no supply on {path}")
    supply = float(match.group(1))
    columns = read_wrdata(wave)
    if "v(out)" not in columns or "i(vdco)" not in columns:
        raise FitError(f"{wave} lacks v(out) or i(vdco)")
    frequency, duty, window = cycle_figures(columns["time"], columns["v(out)"], supply, start=POWER_UP_S)
    power = supply_power(columns["time"], columns["i(vdco)"], supply, window)
    return {"frequency_hz": frequency, "duty": duty, "power_w": power}, seconds


def simulate(header, netlist, codes, folder, temperature=None, seed=None):
    """Run every code and return a dict for each: coarse, fine, frequency_hz, duty, power_w."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1) if seed is None else seed
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    buffers = buffer_cells(folder)

    results = []
    seconds = 0.0
    scale = 1.0
    for index, (coarse, fine) in enumerate(codes):
        name = f"code{index:03d}_{coarse}_{fine}"
        for attempt in range(RUN_ATTEMPTS):
            period = scale * period_guess(coarse, fine)
            try:
                row, used = run_code(folder, name, deck_text(header, netlist, buffers, coarse, fine,
                                                             folder / f"{name}.txt", temperature, seed, period))
                seconds += used
                break
            except WaveformError as error:
                if attempt == RUN_ATTEMPTS - 1:
                    raise FitError(f"code ({coarse}, {fine}): {error}") from None
                scale *= 2
                print(f"code {coarse},{fine}: {error}, running again twice as long", flush=True)

        # Later runs follow the measured speed with some margin, so a fast corner runs no extra cycles.
        scale = RUN_MARGIN / (row["frequency_hz"] * period_guess(coarse, fine))
        results.append({"coarse": coarse, "fine": fine, **row})
        print(f"code {coarse},{fine}: {row['frequency_hz'] / 1e6:.3f} MHz, duty {100 * row['duty']:.1f}%, "
              f"{1e3 * row['power_w']:.3f} mW", flush=True)
    print(f"ran {len(codes)} codes in {seconds:.1f} s of ngspice CPU time", flush=True)
    return results


def measure(header_path, netlist_path, codes, folder, temperature=None):
    """Frequency and duty for each (coarse, fine_count) in codes."""
    return [(row["frequency_hz"], row["duty"]) for row in simulate(header_path, netlist_path, codes, folder, temperature)]


def band_overlaps(edges):
    """Overlap of each adjacent band pair as a share of the wider band's fine range.

    edges maps a coarse code to (frequency at fine 0, frequency at fine 64). A pair is taken where
    both codes are present. A negative share is a gap between the bands.
    """
    overlaps = {}
    for coarse in sorted(edges):
        if coarse + 1 not in edges:
            continue
        upper_top, upper_bottom = edges[coarse]
        lower_top, lower_bottom = edges[coarse + 1]
        ranges = (upper_top - upper_bottom, lower_top - lower_bottom)
        if min(ranges) <= 0:
            raise FitError(f"band {coarse} or {coarse + 1} does not fall in frequency with the fine code")
        shared = min(upper_top, lower_top) - max(upper_bottom, lower_bottom)
        overlaps[coarse] = shared / max(ranges)
    if not overlaps:
        raise FitError("no adjacent band pair to compare")
    return overlaps


def least_overlap(edges):
    """The band pair that shares least, as (upper band's coarse code, share)."""
    overlaps = band_overlaps(edges)
    worst = min(overlaps, key=overlaps.get)
    return worst, overlaps[worst]


def band_sweep(header, netlist, folder, temperature=None, every=False):
    coarse_codes = range(COARSE_TOP + 1) if every else sorted({c for pair in BAND_PAIRS for c in (pair, pair + 1)})
    codes = [(coarse, fine) for coarse in coarse_codes for fine in (0, FINE_BITS)]
    rows = simulate(header, netlist, codes, folder, temperature)
    edges = {}
    for row in rows:
        top, bottom = edges.get(row["coarse"], (None, None))
        if row["fine"] == 0:
            top = row["frequency_hz"]
        else:
            bottom = row["frequency_hz"]
        edges[row["coarse"]] = (top, bottom)
    worst, share = least_overlap(edges)
    figures = {
        "f_high_ghz": edges[0][0] / 1e9,
        "f_low_ghz": edges[COARSE_TOP][1] / 1e9,
        "overlap_pct": 100 * share,
    }
    return figures, edges, band_overlaps(edges)


def tune(header, netlist, target_hz, folder, temperature=None):
    """Coarse and fine code nearest target_hz with the fine code near mid-range, and the fine-bank gain there."""
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            measured[(coarse, fine)] = simulate(header, netlist, [(coarse, fine)], folder, temperature)[0]
        return measured[(coarse, fine)]["frequency_hz"]

    # find the band whose middle is nearest the target
    low, high = 0, COARSE_TOP
    while low < high:
        middle = (low + high) // 2
        if frequency(middle, FINE_BITS // 2) > target_hz:
            low = middle + 1
        else:
            high = middle
    coarse = min({max(low - 1, 0), low}, key=lambda code: abs(frequency(code, FINE_BITS // 2) - target_hz))

    # interpolate the fine code in period, then correct once
    top, bottom = frequency(coarse, 0), frequency(coarse, FINE_BITS)
    step_s = (1 / bottom - 1 / top) / FINE_BITS
    fine = int(np.clip(round((1 / target_hz - 1 / top) / step_s), 0, FINE_BITS))
    fine = int(np.clip(round(fine + (1 / target_hz - 1 / frequency(coarse, fine)) / step_s), 0, FINE_BITS))

    # take the gain over eight steps around the code
    below, above = max(fine - 4, 0), min(fine + 4, FINE_BITS)
    gain = (frequency(coarse, above) - frequency(coarse, below)) / (above - below)
    row = measured[(coarse, fine)] if (coarse, fine) in measured else simulate(
        header, netlist, [(coarse, fine)], folder, temperature)[0]
    return {
        "coarse": coarse,
        "fine": fine,
        "frequency_mhz": row["frequency_hz"] / 1e6,
        "k_dco_khz": gain / 1e3,
        "fine_step_pct": -100 * gain / row["frequency_hz"],
        "duty_pct": 100 * row["duty"],
        "power_mw": 1e3 * row["power_w"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["bands", "tune", "point"])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, action="append", help="temperature, repeat for several")
    parser.add_argument("--every", action="store_true", help="sweep every coarse code")
    parser.add_argument("--target", type=float, default=990.1e6, help="frequency in Hz for action tune")
    parser.add_argument("--code", action="append", default=[], help="coarse,fine for action point")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")

    temperatures = args.temp or [None]
    try:
        for temperature in temperatures:
            folder = Path(args.folder) / ("header" if temperature is None else f"t{temperature:g}")
            where = "the header's temperature" if temperature is None else f"{temperature:g} C"
            if args.action == "bands":
                print(f"sweeping band edges at {where}", flush=True)
                figures, edges, overlaps = band_sweep(args.header, args.netlist, folder, temperature, args.every)
                for coarse in sorted(edges):
                    top, bottom = edges[coarse]
                    shared = f", {100 * overlaps[coarse]:.1f}% shared with band {coarse + 1}" if coarse in overlaps else ""
                    print(f"band {coarse:3d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz{shared}")
                for name, value in figures.items():
                    print(f"{name} = {value:.4g}")
            elif args.action == "tune":
                print(f"tuning to {args.target / 1e6:.3f} MHz at {where}", flush=True)
                for name, value in tune(args.header, args.netlist, args.target, folder, temperature).items():
                    print(f"{name} = {value:.6g}")
            else:
                codes = [tuple(int(part) for part in text.split(",")) for text in args.code]
                print(f"measuring {len(codes)} codes at {where}", flush=True)
                simulate(args.header, args.netlist, codes, folder, temperature)
    except (FitError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
