# TDC resolve bench and the hold of the flops

## Failure

The resolve bench read q[40] once, 2.3 to 3.3 ns after the sampling stop edge, and passed whatever it found there. A flop that had not settled, or that lost its value later in the reference period, passed as well. The deck also ended before the falling front of ref entered the line, and stop stayed high to the end, so neither event was ever applied to a flop that had just decided.

## Cause

The bench was written to find the threshold of one flop, and its only check was that the bisection brackets it.

## Fix

Each round of `benches/tdc_resolve.sp` now runs one whole reference period. start falls 5 ns after it rises, the sampling stop pulse lasts 2 ns, and the next stop edge comes 10 ns after the sample. `benches/tdc_fit.py --resolve` fails a round when q[40] is not within 20% of a rail at the next stop edge, or when it leaves that rail after the end of the sampling stop pulse. While the flop decides, its output may swing.

The swing is real. Close to the threshold the flop is still undecided when its clock pulse ends, and the set-reset latch resolves from where the pulse left it (see the note on flops that drift after the stop edge). At tt, round 8 (2 ps from the threshold) put a 0.84 V runt on q[40] and round 14 (0.04 ps) a 1.05 V runt, both within 0.2 ns of the end of the clock pulse, and both rounds ended at 0. The first version of the check failed these rounds as a lost hold, so the hold is now judged only after the stop pulse.

At tt, 1.8 V, 27 °C the bisection bracketed the threshold of stage 40 to 0.037 ps at a stop delay of 971.8 ps. q[40] crossed mid-supply at most 1.04 ns after stop and reached its rail for good at most 1.17 ns after stop, and no round moved after the stop pulse, through the falling front or up to the next stop edge. The run took about 15 minutes of CPU time.

At ss, 1.71 V, 125 °C the threshold was bracketed to 0.030 ps at 1310.6 ps. q[40] crossed mid-supply at most 1.46 ns and reached its rail for good at most 1.72 ns after stop, inside the 2 ns stop pulse, and again nothing moved later (876 s of CPU time). A flop that resolves after the end of the stop pulse is failed as one that does not hold, so the pulse width of the deck bounds the decision time that the bench accepts.
