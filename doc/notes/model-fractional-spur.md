# Fractional spur near integer channels

## Symptom

The model bench gives a worst fractional spur of −29.8 dBc at tt, −27.8 dBc at ss and −31.2 dBc at ff against the specification's −32 dBc. The worst tone lies at 3.8 to 5.2 MHz on 999.9023 MHz (9 + 1023/1024), with the DCO a quarter of a fine LSB off its code. Channels near N + 1/2 and away from integers stay below −34 dBc.

## Cause

Two quantisers are left after the cancellation. The TDC code is floored to its step, and on a near-integer channel the residue lead r'·T walks slowly across the steps, so the quantisation error becomes a sawtooth of one step (26 ps at tt) instead of white noise. The fine code then moves in a limit cycle between two codes to follow it, and a 0.08% fine step at 1 GHz gives a frequency modulation of the same order. A sawtooth of one TDC step alone reads 20·log10(f·step), −31.1 dBc at 1 GHz with the 28 ps step at tt, so the limit can't be met at the top of the range with this step. The tone scales with the output frequency, so the worst channels are those near 1 GHz.

| Change to the model (999.9 MHz and its neighbours, 26 ps step) | Worst spur |
|---|---|
| as designed | −29.7 dBc |
| fine step halved | −31.7 dBc |
| fine step quartered | −35.0 dBc |
| TDC step halved (13 ps) | −31.1 dBc |

## Fix

Not made here. A dither on the fine code (a first-order sigma-delta on the fractional part of the integrator) or a finer fine step removes the limit cycle, and the noise model's `rj_dithered_ps` already counts the dithered code. The row stays open until the logic dithers the fine code.

Figures from `model.scenarios.spur_sweep` (model, on the blocks that the model bench fitted from the schematics at each corner; the table on the nominal blocks with a 26 ps step).
