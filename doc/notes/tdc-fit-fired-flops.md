# TDC step measured after the flops fire

## Failure

The first lean fit sampled the line early (0.36 ns after start at tt) and fitted the step to all 80 stage crossings. It gave 26.54 ps at tt, and the transfer over eight reference cycles then read code 70 at 1628 ps where the fit predicted 68.

## Cause

When the flops fire, their input devices turn on and stay on for the clock pulse, which adds gate capacitance to every line node. Stages that the edge passes after the sample are therefore about 2% slower than those passed before it:

| Corner | Step before the flops fire | Step after |
|---|---|---|
| tt | 25.99 ps | 26.51 ps |
| ss | 34.28 ps | 34.93 ps |
| ff | 20.96 ps | 21.38 ps |

A code only depends on the stages passed before the sample, so the slower part must not enter the step.

## Fix

The fit now samples the line first at about 1.4 ns after start and fits the step to the stages passed before that stop edge (at least 20, about 50 at ss and 70 at ff). Its second sample, taken in a restarted transient on the same start edge, comes 465 ps earlier. span_s is 80 of these steps.
