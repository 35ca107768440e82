# Restart release at ss, −40 °C

## Failure

At ss, 1.71 V, −40 °C and 1.7 GHz the first divclk edge after a release came on the 5th rising edge of in instead of the 4th. Every ratio still counted right.

## Cause

restart was captured on the falling edge of in, and the enable of the clock gate (hold_b) had to settle within the following half period to open the gate on the next rising edge. The path through the two clock inverters, the transmission-gate flop and two more inverters took 565 ps against a half period of 294 ps. The gate opened in the middle of a high phase, clk got a runt pulse that cell 0 ignored, and the count slipped by one. Wider devices and a slave clocked on in itself brought the path to 259 ps, which left only 11 ps.

## Fix

restart is sampled by a flop on the rising edge of in and reaches the clock gate through a latch that is open only while in is low, as in a clock-gating cell. The enable now has a whole period to settle and cannot change while in is high, so clk never gets a runt. The first rising edge of out follows the 4th rising edge of in after the sampling edge at every corner and crossing that was run.
