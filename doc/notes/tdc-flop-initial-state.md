# TDC flops at time zero

## Failure

In the first fit runs, q settled up to 0.8 ns after the stop edge at tt, and some outputs sat at 0.85 V before the first stop.

## Cause

Each flop holds its state in a symmetric latch. The operating point found at time zero can put such a latch at its balance point, so the first stop has to resolve it from there, which is slower than a normal update and not what the loop sees.

## Fix

Every TDC deck starts with a short stop pulse while the line is at rest (0.15 to 0.6 ns), which writes zero into all flops before start rises. The measured settle time then covers only the bits that change, as in the loop. A bench that drives the TDC itself should do the same, or discard the first conversion.
