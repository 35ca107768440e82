# Retimer load on ckr

## Failure

The retimer and divider benches loaded ckr with a 145 fF capacitor (cap_mim_m3_1, 8.5 × 8.5 µm) for the clocks of 80 sense-amplifier flops, and with 20 fF of wire. In the TDC, ckr drives only the stop pulse generator, the first of its long-channel delay inverters and one input of its NAND, about 25 to 30 fF. The 80 flop clocks hang on the TDC's own clock driver behind that NAND. The ckr delay of 526 ps at tt was therefore measured into about five times its real load.

## Cause

The capacitor stood for the flop clocks themselves, which the TDC's own clock driver carries, and not for the input of the TDC's stop path.

## Fix

Every divider and retimer deck now loads ckr with the TDC's own stop stage on its own supply, and with the loop's wire estimate of ckr (4 × 4 µm, 35 fF). `benches/divider_fit.py` cuts the stop stage from the TDC netlist when it stages a deck (`stop_stage` in `benches/tdc_fit.py`). It keeps every device that is gated by stop, by the delay chain or by the NAND output, and the capacitor of the clock spine. These are the schematic's own devices, so a change to the TDC's stop path reaches the benches. The flop clock inputs are left out, because the clock driver isolates them from ckr.

With the new load, `benches/retimer_r2.sp` at 545 MHz (schematic, launches 2.0 ns after the falling ref edge) gave 0 wrong cycles of 20 at each corner:

| Corner | ckr after rising DCO edge, old load | new load | ckr after falling DCO edge, new load | Difference |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 526.4 ps | 468.3 ps | 464.9 ps | −3.5 ps |
| ss, 1.71 V, 125 °C | 691.2 ps | 615.2 ps | 612.1 ps | −3.2 ps |
| ff, 1.89 V, −40 °C | 416.2 ps | 368.0 ps | 367.5 ps | −0.5 ps |

Each run took 55 to 72 s of CPU time. The setup margin does not depend on this load, since sampler A does not see ckr.
