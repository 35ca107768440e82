# DCO bank on one ring node

## Symptom

With the whole coarse bank (127 units of about 15 fF) and the fine bank on n1 alone, the ring spanned only 1.62 to 0.73 GHz at tt, a ratio of 2.2, although the bank at code 127 added about thirty times the capacitance of n1.

## Cause

The other two stages stay fast, so the drive of the loaded stage reverses soon after n1 crosses the threshold of the next stage. The loaded node then swings only part of the rail around mid-supply, and the period grows far less than the capacitance.

## Fix

Bits 2 to 6 of the coarse bank are placed on every ring node, one third of each bit per node, so every stage slows alike and each node still swings from rail to rail. Bits 0 and 1 stay on n2 and the fine bank on n1, where each adds at most about half the capacitance of its node, which keeps the swing. Because each high bit is split in the same proportion, the period depends on the total coarse capacitance alone and the binary carries stay consistent. In the sweep of every coarse code no carry shares less than the plain steps of bit 0 (see the note on the band step over corners).
