# ensclk_ctrl co-simulation

The loop logic runs inside ngspice through the XSPICE d_cosim model, with Icarus Verilog as the simulator. ensclk_cosim wraps ensclk_ctrl with its reset values taken from a presets.vh file, pulses reset within the first nanosecond and ties off the register bus, so the loop is already running at the first rising edge of the reference. The wrapper is bench code and is never synthesised.

## Building

You build one image for each set of presets:

```
python3 benches/cosim/presets.py RUN/presets.vh --frequency-mhz 990.1 --coarse 70 --fine 30 --g 41.5
bash benches/cosim/build.sh RUN RUN/presets.vh
```

build.sh writes `RUN/ensclk_cosim.vvp` and a copy of the subcircuit, `RUN/ensclk_ctrl_cosim.spice`, whose model points at that image by its absolute path. Without a presets file the RTL defaults are used. From Python, `benches.cosim.presets.presets()` returns the text of presets.vh and takes every reset value below.

| Define | Parameter of ensclk_ctrl | presets() argument |
|---|---|---|
| `FCW_RESET` | N and F | frequency_hz |
| `CONTROL_RESET` | enable, open loop, LMS enable | enable, open_loop, lms |
| `COARSE_RESET`, `FINE_RESET` | coarse code, fine preset | coarse, fine |
| `KP_RESET`, `KI_RESET` | gains | kp, ki (gain_field arguments) |
| `Q0_RESET`, `E_SAT_RESET` | lock code, saturation error | q0, e_sat (TDC steps) |
| `ACQUIRE_CYCLES_RESET` | reference cycles of doubled proportional gain after the loop closes | acquire_cycles |
| `G_RESET`, `D_RESET` | LMS seeds | g, d (TDC steps) |
| `MU_G_RESET`, `MU_D_RESET` | LMS steps | mu_g, mu_d |
| `RESIDUE_DELAY` | code-to-residue delay | residue_delay |
| `RESET_RELEASE_PS` | wrapper reset release (1000 ps) | reset_release_ps |

The register meanings are given in doc/registers.md.

## Instantiating

Include the built copy and place one instance:

```
.include RUN/ensclk_ctrl_cosim.spice
xlogic clk tdc_q79 ... tdc_q0 divclk fine63 ... fine0 coarse6 ... coarse0 div_mod3 ... div_mod0
+ ret_sel div_restart vdd vss ensclk_ctrl_cosim vsupply=1.8
```

The ports are, in order: clk, tdc_q[79:0], divclk, fine[63:0], coarse[6:0], div_mod[3:0], ret_sel, div_restart, vdd, vss, each vector most significant bit first. In the loop decks divclk is the pin of the same name on ensclk_analog. ensclk_settle_cosim has dco in its place, and its logic counts the behavioural divider's output. Net names must not contain brackets, because ngspice copies them into the XSPICE vector lists, where brackets end the list.

| Parameter | Default | Meaning |
|---|---|---|
| vsupply | 1.8 | Input threshold (half of it) and output high level |
| tlogic | 10p | Delay of every input bridge and of the logic outputs |
| tedge | 50p | Output rise and fall time |
| tdivider | 1p | Digital delay of divclk (ensclk_settle_cosim only) |

In ensclk_settle_cosim, divclk passes a digital delay of tdivider after the logic. The loop bench sets it so that the behavioural divider switches as late after its DCO edge as the divider on transistors, less the delays of the bridges and the logic.

Inputs are compared with vsupply/2 against ground, and outputs swing from 0 to vsupply, so vss must be the ground node. vdd and vss are not used inside. The outputs are ideal sources, so a transistor bench must drive each analog block through a sky130_fd_sc_hd__buf_2. tdc_q is sampled at the rising clk as the bridges see it, and div_mod and ret_sel change tlogic plus half an edge after the falling clk.

## Smoke test

smoke.sp runs the image for 1 µs with a 100 MHz clock, tdc_q held at 72, six steps late of q0 = 66, and divclk at 250 MHz. tests/test_cosim.py builds it with a fine preset of 40, checks div_mod and ret_sel against the accumulator carries in every cycle, checks that the fine code falls and that the logic counts 2 and 3 divclk edges in alternate cycles.

With a 10 ps maximum step, the deck took about 30 s of wall time for each simulated microsecond, of which about 12 s is the bridges. A deck with only the clock source took under 1 s. The transistor loop is planned at about 22 minutes for 0.5 µs (2,640 s a microsecond), so the co-simulation adds about 1%.
