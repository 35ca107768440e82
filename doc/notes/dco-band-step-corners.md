# DCO band step over corners

## Symptom

With a fine unit of 0.42/0.41 µm the least band overlap was 46.6% at tt, 27 °C, but 24.6% at ss, −40 °C and 59.1% at ff, 125 °C. The specification asks for at least 30% at every corner and both temperature ends.

## Cause

The band step is a MIM capacitance measured in fine steps, which are MOS capacitance. The MIM corners (cap high at ss, cap low at ff) move a coarse unit by about ±17%. The fine pfet forms its channel only while n1 is below vdd − |Vtp|, so a higher threshold (ss, cold) shrinks the fine step and a lower one (ff, hot) enlarges it. Both effects make the band step larger at ss and cold.

## Fix

The fine unit was lengthened to 0.48 µm, which sets the band step to 0.46 of the fine range at tt, 27 °C. The sweep of `benches/dco_fit.py bands` then gives these least overlaps.

| Corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt | 46.8% | 51.8% | 57.0% |
| ss | 33.9% | | 48.5% |
| ff | 56.6% | | 63.9% |

The lowest pairs are plain steps of bit 0 with bit 1 off (124 to 125 at ss, −40 °C, 16 to 17 at tt), because bits 0 and 1 share n2 and a second unit there adds a little less than the first. The sweep of every coarse code gave 33.1% at ss, −40 °C and 51.7% at tt, 27 °C, within a point of the subset, which is why the subset holds such pairs. Figures from runs of different length differ by up to a point, so read the 30% limit with that margin. Five mismatch samples at tt gave 53.4 to 54.1% with the first subset of pairs, against 53.7% without mismatch.

Note that the band step in fine units moves by about ±25% over process and temperature. At tt it is 0.51 of the fine range at −40 °C and 0.41 at 125 °C, so a weight measured at 27 °C is about 10% off at either end of the temperature range. The law's weights must be measured at the corner in use, and a background band switch late in a temperature ramp can land a few fine steps from the predicted code.
