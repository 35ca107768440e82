# The divider output had no pin on the analog top

## Failure

`ensclk_analog` brought out `ref`, `tdc_q[79:0]`, the code inputs and the rails, but not the divider's output. `divclk` was an internal net loaded only by the retimer and its wire estimate, so a chip team that joins the analog top to ensclk_ctrl had nothing to connect to the logic's `divclk` input. An unconnected input reads low, and every count of the sequencer then sees no edge. The bit-true model of ensclk_ctrl, cold-started with the datasheet's writes on the logic bench's sample law at 27 °C with a 28.3 ps TDC step and its divclk count held at 0, raised `cal_fail` after 5,978 reference cycles on coarse 0 and never locked. The same run with the count connected locked after 20,714 cycles on coarse 20.

## Cause

The transistor decks run the logic in manual mode, where the divclk count feeds only the sequencer, so the co-simulation wrapper tied the logic's `divclk` input to 0. The logic and model benches close the logic around the model's divider, which feeds the count directly. No deck joined the pins of the analog top to the logic.

## Fix

- The divider's own output is now the internal net `div_out`, which clocks the retimer and drives a sky130_fd_sc_hd__buf_2 on `vdd_buf`. The buffer's output is the pin `divclk`, loaded by 10 fF of route and the clock pins of four kit flops (17 fF, wire load estimate). The buf_2's 1.7 fF input is all the divider sees of it.
- The edge fit, the model's divider deck and the divider block decks load the divider with the same buffer and load.
- The co-simulated logic takes `divclk` from that pin in the step and ten-cycle runs, and from the behavioural divider in the settling run. Its code log carries the logic's count of each cycle.
- `tests/test_top_pins.py` fails when an input of ensclk_ctrl other than its clock, reset and register bus has no pin of the same name on `ensclk_analog`. It failed on `divclk` before the pin was added. The co-simulation smoke test drives `divclk` at 250 MHz and checks that the logic counts 2 and 3 edges in alternate reference cycles.

The loop bench at tt on the buffered pin (`signoff sim signoff/ensclk.toml loop --corner tt`, schematic) met every loop row. Its figures against the clean-clone CI run of 8e197ca:

| Figure | Before | With the pin |
|---|---|---|
| Settling run start, locked cycles, mean frequency | 237.4 ps, 30, 990.124 MHz | 233.7 ps, 30, 990.125 MHz |
| Step run start | −307.2 ps (−11.0 codes) | −303.0 ps (−10.8 codes) |
| Step agreement with the model | 3.4% | 3.0% |
| Ten-cycle run start, floor | 72.8 ps, 57.6 ps | 72.9 ps, 57.6 ps |
| Locked cycles, right counts, sign of the ten-cycle run | 10, 10, +1 | 10, 10, +1 |
| Analog power | 5.57 mW | 5.58 mW |
| Kit buffers on `vdd_buf` | 0.001 mW | 0.009 mW |

The loop bench at ss and ff on the same tree (3287134) met every loop row as well. At ss the settling run started at 245.2 ps and ended on 990.139 MHz, the step run at −424.8 ps (−11.3 codes) with 3.9% agreement, and the ten-cycle run at 89.2 ps above a floor of 77.2 ps, with 4.54 mW. At ff they gave 241.1 ps and 990.127 MHz, −233.0 ps (−10.8 codes) with 5.0%, and 72.9 ps above 39.0 ps, with 6.98 mW. The kit buffers on `vdd_buf` drew 0.009 mW at ss and 0.008 mW at ff.
