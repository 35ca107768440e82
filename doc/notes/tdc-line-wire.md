# TDC line wire estimate

## Failure

Each line node carried 1 fF of wire against about 17 fF of device load. The step of 26.0 ps at tt (34.3 ps at ss, 21.0 ps at ff) therefore held only for a line with almost no metal, and it would have grown once the line is drawn.

## Cause

1 fF is about 5 µm of minimum-width metal1, which is less than the node's own run. Every node runs one stage pitch along the line and drops to the inputs of two flops (input A of its own stage and input B of the stage before).

## Fix

The estimate now follows the stage pitch of 5 µm, the same pitch that the 75 fF clock spine estimate assumes (80 pitches, 400 µm). A node has 12 µm of metal1, one pitch and two drops of 3.5 µm. At minimum width between neighbours the kit's extraction rules give 25.8 aF/µm² of area, 40.6 aF/µm of fringe and 44 aF/µm of side wall on each edge, about 0.2 fF/µm in all, so a node gets 2.4 fF. It is drawn as a cap_mim_m3_1 of 0.92 × 0.92 µm (2 fF/µm² and 0.19 fF/µm of edge). start gets 1.7 fF for one pitch and one drop (0.75 × 0.75 µm).

The lean fit (`python3 benches/tdc_fit.py HEADER NETLIST FOLDER`, schematic) gives:

| Corner | Step, 1 fF a node | Step, 2.4 fF a node | Span of 80 stages | refbuf rise |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 26.0 ps | 28.30 ps | 2.264 ns | 91.4 ps |
| ss, 1.71 V, 125 °C | 34.3 ps | 37.82 ps | 3.026 ns | 118.5 ps |
| ff, 1.89 V, −40 °C | 21.0 ps | 22.51 ps | 1.801 ns | 70.7 ps |

The step stays under 30 ps at tt and the span over 1.5 ns at ff. The step grew by 1.7 ps for each added femtofarad, so the margin of 1.7 ps at tt leaves the drawn line about 3.4 fF of metal a node. Note that the MIM estimate follows the capacitor corner, so the step at ss includes the high capacitor corner.
