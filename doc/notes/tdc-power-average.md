# TDC power from an ngspice mean

## Failure

The same one-cycle TDC run gave a supply current of 0.64, 0.67, 0.81 or 0.83 mA from `print mean(-i(vtdc))`, depending on the time-step settings.

## Cause

`mean()` averages the points of a vector, not the waveform over time. Points crowd around the edges, where the current is high, so the result follows the time-step control.

## Fix

`benches/tdc_fit.py` integrates the supply current over whole reference cycles with the trapezoid rule and divides by the time. Use the same for any power figure taken from a transient.
