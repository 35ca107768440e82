# Divider timing

The divider (xschem/divider.sch) is a Vaucher chain of three 2/3 cells built from TSPC flops. Cell 0 runs on the gated input clock, cell 1 on q0 and cell 2 on q1. Each cell divides by 3 once per output cycle when its program bit is high and its mod-in line is active, so the ratio is 8 + 4·p2 + 2·p1 + p0. With p3 low, cell 2 is held still and cell 1 closes the chain, which gives 4 + 2·p1 + p0. The ratio therefore equals the binary value of mod, and the loop uses 5 to 11. out is modout0 through two inverters, one input period wide, and its rising edge follows a rising edge of in by a fixed delay.

## Ports

| Port | Direction | Function |
|---|---|---|
| in | input | DCO output, rail to rail, 0.45 to 2 GHz |
| mod[3:0] | input | division ratio, from a sky130_fd_sc_hd__buf_2 |
| restart | input | holds the divider while high, from a buf_2 |
| out | output | divclk, to the retimer |
| vdd, vss | supply | 1.8 V |

## Division word

mod is captured on the rising edge of modout0, which is the rising edge of out one driver delay (0.1 to 0.25 ns) earlier, and sets the ratio of the cycle that ends with the next rising edge of out. Bit 0 passes a latch that is closed while modout0 is high, and bits 3 to 1 pass flops, as explained in divider-word-timing.md. mod must not change from 0.5 ns before to 0.5 ns after the rising edge of out. The logic launches mod on the falling edge of ref, which keeps it at least 1.28 ns away from any divclk edge in lock (see retimer-r2.md).

## Restart

restart is sampled on the rising edge of in. While it is high, the clock of cell 0 is held low and every cell flop is preset. The first rising edge of out after a release follows the 4th rising edge of in after the edge that samples restart low. Since restart comes from the reference domain, out rises 4 to 5 input periods after restart falls, plus the out delay. If restart rises while out is high, the pulse in flight is cut short, so the TDC code of that cycle must be discarded.

## Measured

The results are from the schematic with junction areas and wire load estimates, driven by buf_2 cells and loaded by the retimer, 9 fF of divclk wire and the retimer's stop load. `benches/divider_fit.py` runs each deck and prints the figures.

| Corner | Input | Ratios checked | Result | Highest toggle frequency | out delay from in | First edge after restart |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 1.6 GHz | 5 to 11 | pass | 2.9 GHz | 317.6 ps | 4th input edge |
| ss, 1.71 V, 125 °C | 1.7 GHz | 5 to 11 | pass | 2.2 GHz | 419.4 ps | 4th input edge |
| ff, 1.89 V, −40 °C | 2.0 GHz | 5 to 11 | pass | 3.875 GHz | 246.1 ps | 4th input edge |
| ss, 1.71 V, −40 °C | 1.7 GHz | 5 to 8, 10, 11 | pass | between 1.98 and 2.07 GHz, see the note on the block crossings | 415.1 ps | 4th input edge |
| ff, 1.71 V, 125 °C | 2.0 GHz | 5 to 8, 10, 11 | pass | at least 2.43 GHz | 304.5 ps | 4th input edge |
| ss, 1.71 V, 125 °C | 0.45 GHz | 5 to 8, 10, 11 | pass | | 424.6 ps | 4th input edge |
| ff, 1.89 V, −40 °C | 0.45 GHz | 5 to 8, 10, 11 | pass | | 251.3 ps | 4th input edge |

The ratio runs (`benches/divider_ratio.sp`) step through every ratio twice and through changes across the range switch, and restart twice. The toggle runs (`benches/divider_toggle.sp`) cover 5, 6, 7, 8, 10 and 11 and the range switch, and the highest toggle frequency is the last passing point of a bisection on the counts, within 0.125 GHz. Near the highest frequency the release of restart in that deck falls inside the sampling window, so the first edge can come one input period later. The out delay varies by less than 1.6 ps with ratio and history. At 990.1 MHz, tt and ratio 10 the divider draws 0.237 mW (`benches/divider_power.sp`).

The schematic has 190 transistors and 7 wire load capacitors. A ratio run takes 180 to 200 s of CPU time, a toggle run 55 to 80 s, and the power run 90 s.
