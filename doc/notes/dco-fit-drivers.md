# Code drivers in the DCO fit

## Symptom

With one sky130_fd_sc_hd__buf_2 on each of the 71 code inputs, one DCO transient of 16 cycles took 25 s of CPU time, against 4 s with the inputs on the rails. The 426 transistors of the drivers outnumber those of the DCO four to one, and the sweep of 34 codes would have taken about 15 minutes at each temperature.

## Cause

Every transistor is evaluated at every time step, whether it switches or not. The instance multiplier m is ignored on a buf_2 instance, so the drivers could not be merged that way.

## Fix

`benches/dco_fit.py` writes each code as its own deck. The coarse bits keep one buf_2 each. The fine bits at 1 share one copy of buf_2 whose transistors carry m equal to their count, and the bits at 0 share another. The fine lines are identical, so each one sees the same impedance as with its own buf_2. A code now takes about 5 s, and the band sweep of 46 codes about 3.5 minutes of CPU time at one temperature.

In the loop bench every fine bit changes on its own, so it needs its own buf_2, and you should budget for the 426 transistors there.
