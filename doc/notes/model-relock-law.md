# Relock on a curved ring

## Symptom

The model bench runs seven channel changes from the cold start on 990.1 MHz. At tt five settle within 0.6 to 2.4 µs, and the changes from 990.1 to 500 MHz and from 743.17 to 600.098 MHz never settle within the 10 µs run. Three changes fail at ff and four at ss. Every failing change ends near 500 or 600 MHz, far from the cold-start band, and a change that locks with its fine code near an end of the range is followed by a band switch that restarts the settling.

## Cause

The ring's period is not linear in its load over the coarse range. Fitted at tt with a curvature term, period = k·u·(1 + c·u) with u in fine units, c is 3.8e-5 at −40 °C and 5.9e-5 at 125 °C, and a linear law fitted on the same codes misses by up to 46 fine units. The logic's law is linear, with the weights measured around the cold-start band. At 500 MHz it chose coarse 62 where the plant needs coarse 60 with the fine code at 37.5, about two bands off. The acquisition state only walks the fine code out of saturation, so it can't reach the channel, and the loop stays saturated. Where the preset lands near an end of the fine range, the loop locks and then re-centres, and the band switch restarts the settling.

## Fix

Not made here. The sequencer needs a way out of a wrong band: when the fine code sits at an end of its range in acquisition, step the coarse code as re-centring does and solve again. A law with a curvature term, or weights measured around each channel's band, would also bring the preset within a few fine LSB.

Figures from `model.scenarios.relock_sweep` (model, the controller model around the plant that the model bench fitted from the schematics at each corner).

## Second attempt

The acquisition state now finds the band itself. It counts divclk edges against reference cycles from the moment the loop closes, and it watches the fine code at its ends. When the count is off by 2, or the fine code sits at 0 or 64 for 16 cycles in a row, the channel is solved again on the next coarse code in the direction of the error. The fine code is preset where the last band ran out, moved by the law's step between the two codes. The slip count gives the direction when the loop cycle-slips and the fine code swings from end to end (the 990.1 to 500 MHz change at tt), and the pinned fine code gives it when the error is too small to slip quickly (743.17 to 600.098 MHz at ff). A slip limit of 3 and 32 pinned cycles left the worst change at 4.55 µs at ss, and 2 and 16 brought it to 3.38 µs.

| corner | worst change before | worst change after, scenario | relock_us of the model bench |
|---|---|---|---|
| tt | not settled in 10 µs (2 of 7) | 2.25 µs | 3.79 |
| ss | not settled (4 of 7) | 3.38 µs | 2.32 |
| ff | not settled (3 of 7) | 2.04 µs | 3.23 |

The scenario column comes from `model.scenarios.relock_sweep` on the DCO law, TDC, divider and retimer figures that an earlier model bench run printed at each corner. The last column is the model bench itself (model, the controller model around the plant fitted from the schematics). The two differ by the fit of the run, and at tt the worst change of the bench run (743.17 to 600.098 MHz) locked on a fine code near its low end and re-centred once after lock.

Each band step solves the law again and restarts the divider, so a change that lands two bands off costs about 100 cycles more. A law that carries the curvature would save them.

## Third attempt, not kept

The weight of bit 6 came out exactly the sum of the lower weights at every corner, because the step measured between codes 63 and 64 is negative on this ring and the counted step was clamped at zero (divclk counts of 1955 at code 63 against 1999 at code 64 at tt). At the fitted corners bit 6 lies 39 to 65 fine units below the sum of bits 0 to 5. A signed step, counted for bit 6 at every corner, gives the law the true weight, but the linear law then solves the 500 MHz channel onto codes above 64, and the worst change at tt grew to 4.8 µs. Searching several codes for a band step (skipping codes whose law step is under half of bit 0 or of the wrong sign) did not bring it back within 4 µs at tt and ff (4.8 and 5.4 µs in the scenario), so the second attempt was kept.

The negative step between codes 63 and 64 was later traced to the model's law fit, not to the ring (see the note on the DCO law of the model at the top coarse bit). With the corrected law the second attempt's logic is kept, the clamp on the weight of bit 6 no longer acts, and the worst relock falls to 2.22, 2.19 and 1.26 µs at tt, ss and ff (model bench, model fitted to the schematics).
