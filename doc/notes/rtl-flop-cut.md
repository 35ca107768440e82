# Flop cut of the loop logic

ensclk_ctrl now synthesises to 1,124 flops (374 free-running, 750 behind clock gates), down from 1,661 (392 and 1,269), and the deepest path out of the tracking window is 21 kit cells, down from 101. Both counts come from the logic bench (`signoff sim signoff/ensclk.toml logic --corner tt`, RTL synthesis in Yosys, no layout). The counts before the cut come from the same Yosys commands (`benches/logic/synthesis.py`) run on the RTL as it stood before the cut. The cut misses the budget of about 800 flops, for the reasons given at the end.

## Flops by block

The bench counts the flop bits of the coarse netlist by the clock that drives them and by the instance whose net they drive.

| Block | Before, free-running | Before, gated | After, free-running | After, gated |
|---|---|---|---|---|
| sequencer | 121 | 961 | 103 | 521 |
| divider in the sequencer | 0 | 151 | 0 | 72 |
| register block | 0 | 157 | 0 | 157 |
| loop filter (with the 64-bit fine code) | 103 | 0 | 103 | 0 |
| accumulator | 67 | 0 | 67 | 0 |
| cancellation | 34 | 0 | 34 | 0 |
| LMS | 28 | 0 | 28 | 0 |
| divclk count | 20 | 0 | 20 | 0 |
| ensclk_ctrl itself | 19 | 0 | 19 | 0 |
| total | 392 | 1,269 | 374 | 750 |

The sequencer's gated flops are now the law (163), one shared scratch register (120), the words kept through a calibration or between tracked channels (63), the product (51), its channel, preset and gains to the loop (57), g and the gain scale (40), the integrator offset (15), the drift (11) and one flag.

## What was cut

The law words are held at their own widths (20, 18, 13 to 18 and 14 bits), which removes the 77 bits that were always zero. The product keeps 51 bits, which hold every product of words in range, and the weight measurement keeps its product of counts in place of the two counts instead of in a 62-bit word. The divider compares a 42-bit divisor, shifts its quotient in behind the numerator's low half, and takes the divisor from the product register, which no step reads while a division runs. A simulation check in the divider stops the run if the divisor moves.

The words that only the solve, the tracking updates or the calibration counts use share one gated register, and the calibration words share another with the settled point of the last channel. The acquisition and tracking counters share one free-running register. Several words are derived instead of stored: the solve's reciprocal stays in the divider, the learned scale is read from the law, the weight codes come from the searched band, the lock window from g, the solve's target is the loop's channel outside the solve, and the g that a solve or a g update loads is formed in the cycle of the load from the product or quotient that still holds it. The band's base is written into A when it is counted, so A reads back the base during calibration. Every gated word loads on a strobe set by the state that writes it, in place of a comparison of its value with its output.

## Tracking path

Before the cut, the window decision added the fine code to the window's total, compared the level with the re-centring limits, summed seven 24-bit weights in 64 bits and multiplied the sum by σ into the product register, all in one reference cycle (101 cells). The decision now writes only the state, the level and the drift. The weights of the band step, or of the band, are summed one a cycle over the next seven cycles, and the sum is multiplied by σ in a cycle of its own. The settled jump of a band switch is registered before it is multiplied. The deepest path from the window's total is then 21 cells. The bench maps the cone of logic reached from the total (up to every flop and clock-gate input) to sky130_fd_sc_hd cells with the typical library and counts the cells on its longest path.

The model takes the same cycles, so the logic bench still matches it on every edge. The sequencer now steps the coarse code nine reference cycles after the window instead of one, and the scale is learned one cycle later.

The model bench was run at tt on the cut logic. `signoff sim signoff/ensclk.toml model --corner tt` stopped at its 20-minute time-out in the noise estimate on a loaded machine, so the figures below come from `python3 benches/model.py` run alone with the header and netlist that signoff wrote for that run (model, 26.8 CPU minutes). The column before the cut holds the figures of the clean-clone CI run.

| Figure | Before the cut | After the cut |
|---|---|---|
| Worst relock | 2.06 µs | 2.45 µs |
| Cycle slips through the ramp | 0 | 0 |
| Largest phase error through the ramp | 56 ps | 83.9 ps |
| Random jitter on 990.1 MHz | 3.73 ps | 3.73 ps |
| Worst fractional spur after LMS trim | −39.7 dBc | −39.69 dBc |
| Bandwidth after gain trim | 3.52 MHz | 3.518 MHz |
| Peaking after gain trim | 1.37 dB | 1.366 dB |
| LMS convergence from cold start | 1.17 µs | 1.17 µs |

The relock and ramp figures moved, but not with the cut. The relock sweep and the four ramps were run on the controller model before and after the cut, on the DCO law and TDC step that this model bench printed and with the scenarios' default blocks. Both gave a worst relock of 2.64 µs (990.1 to 500 MHz), no slip and a largest ramp error of 83.9 ps (cooling on 500 and 1,000 MHz), and they differed by 0.01 µs on one change. The same sweep on the logic bench's sample law agreed to 0.01 µs too. The change from the CI run therefore does not come from the cut. The last change before the cut moved the cold start's training channel after that CI run, and the fit of this run can differ from that run's, but which of the two moves the figures was not run.

## The budget of about 800 flops

The budget is not reached. The register block (157), the law (163), the product (51), the divider (72) and the loop datapath outside the sequencer (271, of which 64 are the registered fine code) already hold 714 flops. The rest of the sequencer (410) holds its state, counters, outputs and the words that span several cycles of a step. A further cut of this size would change the architecture, for example a smaller register map, or a serial multiplier in the divider's registers, which takes 25 cycles a product and adds about 3 µs to a relock. The first pass (widths, strobes and shared scratch) gave 1,194 flops, the second (derived words, the divisor in the product register and the shared counters) gave 1,140, and forming g in the cycle of its load gave 1,124.

The acquisition's band step still sums the weights of the two codes in one cycle to preset the fine code. No product follows that sum, and it runs only while the loop acquires.
