# Reference buffer edge

## Failure

With W 2/4.5 µm the reference buffer drove the 50 fF clock tree and the TDC start input with a rising edge of 132 ps at tt and 168 ps at ss (20 to 80%).

## Cause

The first stage of the TDC line (W 2/5 µm) adds about 15 fF to the clock tree, so the load is near 65 fF.

## Fix

The inverter was widened to W 3/6.6 µm with two fingers each. The edge is now 90 ps at tt.
