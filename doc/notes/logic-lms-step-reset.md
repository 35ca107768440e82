# The reset LMS step left g high at the slow corner

## Failure

The datasheet's cold start writes FCW and then CONTROL = 0x35, and leaves every other register at its reset value. With `mu_g` reset to 0, the tap g moves one LSB (1/256 of a TDC step) a cycle, so the 2,048 training cycles can move it by 8 TDC steps at most. The g seed of 40 steps stands for a 25.25 ps step on 990.1 MHz. At ss the TDC step is about 37.5 ps, so g has to fall by about 13 steps, and it left training high. On a near-integer channel g is frozen, so it kept that value and over-cancelled the residue.

The bit-true model on the logic bench's sample law at 27 °C (`tests/test_model_scenarios.py`, documented writes alone) gave these figures before the fix:

| TDC step | Trained g | True g | Relock on 500.098 MHz |
|---|---|---|---|
| 37.8 ps | 33.12 steps | 26.72 steps | 7.27 µs |
| 21.7 ps | 44.87 steps | 46.54 steps | 1.05 µs |

The model bench at ss, cold-started on the documented writes with 500.098 MHz added to its relock channels (`signoff sim signoff/ensclk.toml model --corner ss` on 19b3ed4, model fitted to the schematics), trained g to 32.98 steps against 26.93 from its 37.5 ps step, held a bandwidth of 1.99 MHz on 1.0 GHz, and then stopped with no lock on 501.56 MHz within 1,000 cycles while it set the taps for the spur sweep, so it printed no relock figure.

## Cause

The model bench wrote the LMS register with `mu_g` = 3 and TARGET with an acquisition gear of 8 cycles before its cold start, which the datasheet does not ask of the user. The reset values of both fields were 0. At tt the seed lies within 8 steps of the true g, so the reset step was enough there, and the logic bench, which starts on the documented writes, runs at a tt-like step.

## Fix

`MU_G_RESET` is now 3 (8 LSB a cycle, up to 64 steps in training) and `ACQUIRE_CYCLES_RESET` is 8, the values that every model run used, so the documented cold start is the design's. The model bench cold-starts on the documented writes alone and relocks on 500.098 MHz as the last change of its channel set. The model test above now gives 26.44 against 26.72 steps and 1.5 µs at 37.8 ps, and 46.62 against 46.54 steps and 0.6 µs at 21.7 ps, and it fails when g leaves 3% of its true value or the relock exceeds 4 µs.

The model bench at every corner on 18a0371 (`signoff sim signoff/ensclk.toml model --corner X`, model fitted to the schematics):

| Figure | tt | ss | ff |
|---|---|---|---|
| Trained g after the cold start, in TDC steps | 36.14 | 26.94 | 47.01 |
| DCO period on 990.1 MHz in the TDC fit's steps | 36.12 | 26.93 | 46.72 |
| Relock on 500.098 MHz | 0.40 µs | 0.97 µs | 1.01 µs |
| Worst relock | 2.68 µs | 1.84 µs | 2.49 µs |
| Ramp slips and largest phase error | 0, 87.9 ps | 0, 111.8 ps | 0, 118.8 ps |
| Worst fractional spur from the held taps | −41.67 dBc | −34.38 dBc | −44.51 dBc |
| LMS convergence | 1.17 µs | 5.79 µs | 4.15 µs |
