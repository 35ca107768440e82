# Loop kicked by power-up codes

## Failure

The first ten-cycle transistor run at tt moved the fine code from its preset of 32 to 41, then to 25, before the first real feedback edge had been converted. The phase error then grew from 223 to 335 ps over the ten cycles instead of falling.

## Cause

The logic reads the TDC at every rising edge of ref from the first one. The first code (38) is the power-up state of the sense-amplifier flops, and the second (80) comes from a stop edge that the divider made before its first latched modulus. Each was taken as a phase error of many TDC steps, and the proportional and integral paths acted on it.

## Fix

The loop bench starts the logic open on its fine preset, with the LMS off, and closes the loop with LMS on through the register bus after two rising edges of ref (`close_after` in `benches/cosim/presets.py`). The co-simulation wrapper makes that one write as bench stimulus. The logic itself is unchanged, and the lock detection and the channel-change sequence that come later must discard these codes in the same way.
