# Relock on a curved ring

## Symptom

The model bench at tt runs seven channel changes from the cold start on 990.1 MHz. Five settle within 0.5 to 1.8 µs. The change from 990.1 to 500 MHz and the change from 899.9 to 533.3 MHz never settle within the 10 µs run, and the change from 743.17 to 600.098 MHz settles after 7.3 µs because a band switch follows it.

## Cause

The ring's period is not linear in its load over the coarse range. Fitted at tt with a curvature term, period = k·u·(1 + c·u) with u in fine units, c is 3.8e-5 at −40 °C and 5.9e-5 at 125 °C, and a linear law fitted on the same codes misses by up to 46 fine units. The logic's law is linear, with the weights measured around the cold-start band. At 500 MHz it chose coarse 62 where the plant needs coarse 60 with the fine code at 37.5, about two bands off. The acquisition state only walks the fine code out of saturation, so it can't reach the channel, and the loop stays saturated. Where the preset lands near an end of the fine range, the loop locks and then re-centres, and the band switch restarts the settling.

## Fix

Not made here. The sequencer needs a way out of a wrong band: when the fine code sits at an end of its range in acquisition, step the coarse code as re-centring does and solve again. A law with a curvature term, or weights measured around each channel's band, would also bring the preset within a few fine LSB.

Figures from `model.scenarios.relock_sweep` (model, the controller model around the plant fitted at tt).
