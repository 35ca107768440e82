# Transistor loop run exceeds 30 minutes

## Failure

The whole loop on transistors with the logic co-simulated (about 2,400 transistors, 12,133 circuit equations after the kit's body-resistance nodes) was run at tt for 10, 20 and 40 ns of simulated time. The steady rate was 8.2 s of CPU time per simulated nanosecond with KLU and `reltol=2e-3`: 40 ns took 328 s for 3,351 accepted and 1,206 rejected time points, about 5.3 Newton iterations a point and 19 ms an iteration. A 0.5 us run therefore takes about 68 minutes, against the 30-minute limit of one corner. The plan assumed 20 ms a time point, which is four times too fast.

## Cause

Every device is evaluated in every Newton iteration, and the common time step has to resolve every edge in the circuit: the ring and its output buffer, the first divider stages at the DCO rate, the retimer flops, the 80-stage TDC line (two edges a reference cycle, each about 2 ns long at 25 ps a stage) and its 80 sense-amplifier flops. Matrix loading (the BSIM4 evaluations) is about half of each iteration.

Settings that were run on the same deck for 6 ns, from the same start:

| Setting | Analysis time | Accepted points | Iterations |
|---|---|---|---|
| sparse default | 91 s | 486 | 2,381 |
| KLU | 46 s | 486 | 2,381 |
| KLU, bypass | 50 s | 623 | 3,202 |
| KLU, `reltol=2e-3` | 35 s | 415 | 1,842 |
| KLU, `reltol=2e-3`, no maximum step | 42 s | 369 | 1,983 |
| KLU, gear | 73 s | 717 | 3,494 |

KLU with `reltol=2e-3` is kept. None of the settings brings the run near 30 minutes.

## Fix

The loop bench takes the two-run form of the specification. The settling run has a behavioural DCO (an XSPICE `d_osc` on the period law fitted at the corner) and a behavioural divider (in the co-simulated Verilog), with refbuf, retimer, TDC and the kit buffers on transistors. outbuf only loads the DCO, so the behavioural DCO leaves it out. The transistor run has every block on transistors and runs ten reference cycles from a start near lock. Both runs are started side by side, one thread each.
