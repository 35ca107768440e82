# Temperature ramp and re-centring

## Symptom

The model bench runs the full-range ramp (−40 to 125 °C in 200 µs) at 500 MHz and 1 GHz, heating and cooling, with the controller model around the plant fitted at the corner. At tt and ss the two ramps on 1 GHz hold lock without a slip but peak at 197 to 415 ps, and both ramps on 500 MHz slip. At ff the heating ramp on 1 GHz slips from its first band switch on. The bench prints 3018, 2776 and 6039 slips and 1688, 2264 and 1306 ps at tt, ss and ff.

## Cause

The ring drifts 0.1 to 0.15% per °C, so on the ramp the fine code moves about 2.5 LSB a microsecond and the DCO crosses 9 to 13 bands. Re-centring looks at the fine level once per 256-cycle window and steps only when the window's mean leaves 10 to 90% of the range, and the window after a switch is spent on the scale s. A window therefore sees up to 6.4 LSB of drift, the whole margin below 10%. In the 1 GHz heating ramp at ff the fine code reached 0 about 80 cycles before the next decision, the TDC saturated, and the sequencer restarted the channel change instead of stepping the band. On 500 MHz the channel change from the 990.1 MHz cold start already fails at −40 °C, for the reason given in the note on relock on a curved ring, so the heating ramp starts out of lock. Where the switches do happen, each one lands a few LSB off and peaks near 250 ps at tt.

## Fix

Not made here. Re-centring should decide on a shorter window or on every cycle, with the threshold set by the drift a window can see, and the switch should not have to wait out the scale window. The plan's tracking budget (31 to 48 ps at damping 1.0) holds only when switches land within 1 LSB.

Figures from `model.scenarios.ramp` (model, the controller model around the plant fitted by the model bench at tt and ff).
