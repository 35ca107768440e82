# Divider speed at ss

## Failure

The first divider schematic stopped dividing at ss, 125 °C above about 1.8 GHz. At 2.0 GHz modout0 never rose, although cell 0 still toggled.

## Cause

modout0 samples modout1 AND q0 one input period after q0 rises. The path ran through the cell 1 flop, an inverter that made modout1_b, and a three-pfet stack in the stage 1 of the modout0 flop. At 1.8 GHz its stage 1 node settled only 54 ps before the next clock edge.

## Fix

The cell 1 mod-out flop now computes modout1_b = NOT(q1 AND (modout2 OR NOT p3)) in its own stage 1, so the inverter is gone from the path, and the three-pfet stack of the modout0 flop was widened from 1.5 µm to 2.5 µm with the late input moved next to the clock device. The margin at 1.8 GHz grew to 178 ps. The highest toggle frequency is measured with `benches/divider_toggle.sp`.
