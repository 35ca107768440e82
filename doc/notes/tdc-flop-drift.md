# TDC flops that drift after the stop edge

## Failure

With the flop clock held high for as long as stop, the flop at the edge of the code could change its output long after the stop edge. In the transfer run at tt, q[16] rose 3.4 ns after stop. A bisection of the stop edge onto the threshold of stage 40 at ss showed the cause. In the table, sn falls when the flop decides that the edge has passed, and sp when it decides that it has not.

| Stop from threshold | sn, sp 3 ns after stop | q[40] |
|---|---|---|
| −50.1 ps | 1.71 V, 0.33 V | 0 |
| −18.8 ps | 1.69 V, 0.63 V | 0 |
| −3.1 ps | 1.53 V, 0.78 V | 0 |
| −0.2 ps | 1.20 V, 0.83 V | 0, still moving |
| +0.1 ps | 0.01 V, 1.70 V | 1 after 2.41 ns |
| +4.6 ps | 0 V, 1.71 V | 1 after 0.76 ns |

## Cause

The line keeps moving after the sample. A flop that starts to decide that the edge has not arrived sees its inputs swap a stage delay later, when the edge passes. Its falling output then loses the input device that pulls it down before it reaches ground, and the other output is pulled down slowly through the half-open regenerating pair. The StrongARM latch only ignores its inputs once it has fully resolved, so a decision caught halfway drifts for nanoseconds.

## Fix

The stop buffer became a pulse generator. A NAND of stop and stop delayed by three long-channel inverters (L 0.5 µm) opens the flops for 0.79 ns at tt (0.58 ns at ff, 1.14 ns at ss). Every normal decision writes its set-reset latch within that window. A flop still undecided at the end of it is precharged, and its latch resolves from wherever it was left, as an ordinary latch does. The pulse adds 8 transistors to the TDC, where an extra cross-coupled pair in each flop would have added 160.

The same bisection at ss, run with `python3 benches/tdc_fit.py --resolve HEADER NETLIST FOLDER`, brings the stop edge within 0.03 ps of the threshold of stage 40. q[40] then settles at most 1.47 ns after stop, and every flop is precharged again by the end of the pulse.
