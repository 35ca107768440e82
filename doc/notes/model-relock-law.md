# Relock on a curved ring

## Symptom

The model bench runs seven channel changes from the cold start on 990.1 MHz. At tt five settle within 0.6 to 2.4 µs, and the changes from 990.1 to 500 MHz and from 743.17 to 600.098 MHz never settle within the 10 µs run. Three changes fail at ff and four at ss. Every failing change ends near 500 or 600 MHz, far from the cold-start band, and a change that locks with its fine code near an end of the range is followed by a band switch that restarts the settling.

## Cause

The ring's period is not linear in its load over the coarse range. Fitted at tt with a curvature term, period = k·u·(1 + c·u) with u in fine units, c is 3.8e-5 at −40 °C and 5.9e-5 at 125 °C, and a linear law fitted on the same codes misses by up to 46 fine units. The logic's law is linear, with the weights measured around the cold-start band. At 500 MHz it chose coarse 62 where the plant needs coarse 60 with the fine code at 37.5, about two bands off. The acquisition state only walks the fine code out of saturation, so it can't reach the channel, and the loop stays saturated. Where the preset lands near an end of the fine range, the loop locks and then re-centres, and the band switch restarts the settling.

## Fix

Not made here. The sequencer needs a way out of a wrong band: when the fine code sits at an end of its range in acquisition, step the coarse code as re-centring does and solve again. A law with a curvature term, or weights measured around each channel's band, would also bring the preset within a few fine LSB.

Figures from `model.scenarios.relock_sweep` (model, the controller model around the plant that the model bench fitted from the schematics at each corner).
