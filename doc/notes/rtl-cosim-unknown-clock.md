# Double clocking in the co-simulation

## Failure

The first smoke.sp run showed div_mod at 9 every fifth reference cycle instead of every tenth on the 990.1 MHz channel, and ret_sel changed about twice as often as the accumulator predicts. The accumulator was stepping twice for each reference cycle.

## Cause

An adc_bridge with in_low below in_high gives an unknown state while its input crosses the band between them. The shim passes that state to Icarus as x, and a rising clock then makes two rising edges (0 to x, then x to 1). An x on a tdc_q bit would also turn e and the integrator into x for the rest of the run.

## Fix

The subcircuit sets in_low and in_high both to half the supply, so a bridge input is never inside a band. The wrapper also reads any input that is not a clean 1 as 0. On a tdc_q bit this costs at most one TDC step, like a bubble. test_cosim checks div_mod and ret_sel against the carries of every reference cycle.
