# Load and CPU time of the band-edge bench

## Symptom

With the ring's whole loop load (outbuf into its 200 fF tile, the divider at ratio 9, the retimer and the wire estimates of the dco, divclk and ckr nets), the sweep of all 256 band edges took 6.9 minutes of CPU time at tt, −40 °C, against a budget of about 3 minutes. Its least overlap was 46.1% (bands 32 and 33), while the same sweep without the divider and the retimer took 1.9 minutes and gave 44.5% (bands 124 and 125). Both sweeps ran on the first coarse sizes.

## Cause

The divider and the retimer add 275 devices to the 180 or so of the DCO, its output load and its code drivers, and each time point costs that much more. The divider's switching also reaches the ring through the DCO's output stage, so the period ripples in step with the divider by up to ±0.04% in the bottom band (308.2 to 308.5 MHz at coarse 127, tt, −40 °C). There the fine range is only 1.4% of the frequency, so a band edge taken from one period moves the overlap by up to 3 points. Averaging over the nine periods of the divider cycle would cost several times more again.

## Fix

The band-edge bench drives outbuf into its tile load and the wire estimate of the dco net, and leaves the divider and the retimer off. Behind the DCO's own output stage they hardly move the ring, as these edges of both sweeps at tt, −40 °C show.

| Band edge | Whole loop load | outbuf and wire | Difference |
|---|---|---|---|
| coarse 0, fine 0 | 2189.58 MHz | 2189.76 MHz | −0.008% |
| coarse 16, fine 0 and 64 | 1282.7 and 1215.5 MHz | 1282.5 and 1215.3 MHz | +0.02% |
| coarse 64, fine 0 and 64 | 544.1 and 531.2 MHz | 544.0 and 531.0 MHz | +0.02 to +0.04% |
| coarse 127, fine 64 | 304.12 MHz | 304.06 MHz | +0.02% |

The DCO fit of the loop bench keeps the whole loop load, because it sets the preset of the transistor run. Two settings of the bench's decks save time without moving a period by more than 1e-4: KLU in place of the default sparse solver (about 30% less time) and `reltol=2e-3` (about 20% less).
