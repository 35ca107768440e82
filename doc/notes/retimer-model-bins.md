# Retimer driver and the ff model bins

## Failure

The first retimer bench at ff, −40 °C stopped before the transient with "u0 at current temperature is not positive" for the ckr driver nfet (W 6 µm, nf 2, bin nshort_model.16).

## Cause

Some bins of the kit models are not usable at ff and −40 °C. An operating-point sweep of single devices at L 0.15 µm failed for the nfet at W 6 and 7 µm with nf 2 to 4, and for the pfet at W 4 µm with nf 3 or 4 and at W 5 µm with nf 4. Every width up to 7 µm with nf 1 passed.

## Fix

Wide devices are drawn with nf 1 and a multiplier (the ckr driver is 4 × 3 µm pfet and 2 × 3 µm nfet). Keep to nf 1 with mult for any device above 3 µm in these blocks, and run the ff corner after every resize.
