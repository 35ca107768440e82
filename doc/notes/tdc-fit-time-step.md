# TDC fit time step

## Failure

A one-cycle TDC transient with `tran 2p` took 465 s at tt. With `tran 50p` and default tolerances it took 26 s, but the mean step came out 27.18 ps against 26.33 ps, and stage 79 was passed 77 ps late.

## Cause

ngspice caps the internal step at the print step, so `tran 2p` forces 2 ps steps through the quiet parts of the cycle. Without that cap, the default truncation tolerance (`trtol=7`) lets steps of 30 to 50 ps cross the 25 ps stage edges.

The same cycle was run with these settings:

| Settings | Points | Analysis time | Mean step | Stage 79 passed |
|---|---|---|---|---|
| `tran 2p` (reference) | 5,032 | 205 s | 26.33 ps | 2107.6 ps |
| `tran 10p` | 1,032 | 57 s | 26.60 ps | 2129.1 ps |
| `tran 50p` | 369 | 26 s | 27.18 ps | 2184.6 ps |
| `tran 50p`, `trtol=1` | 717 | 36 s | 26.48 ps | 2119.7 ps |
| `tran 50p`, `reltol=1e-4` | 824 | 67 s | 26.46 ps | 2117.3 ps |

## Fix

The TDC decks use `tran 50p` with `.options trtol=1`, which is within 0.6% of the reference for about a sixth of its time. If you simulate the TDC inside a larger deck with looser tolerances, expect its step to read a few percent long.
