# DCO switch off-state capacitance

## Symptom

With the coarse bank split over three nodes in units of 5 fF, each with a minimum nfet switch, and a fine bank of nfets with their drains on n1, the ring without wire loads ran at only 1.05 GHz at tt, code 0.

## Cause

An open switch leaves its unit capacitor in series with the drain junction and overlap of the switch, about 0.3 fF. With 381 unit switches that floor was about 40 fF on each node, and the 64 fine nfets added two junctions each to n1. The ratio of a unit's on to off capacitance was near 15, so the bank loaded the ring heavily at code 0.

## Fix

- Bits 2 to 6 use units of 30 fF and bits 0 and 1 units of 23 fF, each with a switch of two fingers. The two fingers share one drain, which halves the junction on the floating plate, and the switch width follows the capacitor, so every unit has the same R C.
- The fine bank uses a pfet with its gate on n1 and its channel fed by fine[i]. It puts no junction on the ring node, and a 1 on fine[i] still adds capacitance.

The estimated device capacitance at code 0 is now 109, 86 and 91 fF on n1, n2 and n3, of which the open bank is about 20 fF a node.
