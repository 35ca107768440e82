# DCO band step over corners

## Symptom

With a fine unit of 0.42/0.41 µm the least band overlap was 46.6% at tt, 27 °C, but 24.6% at ss, −40 °C and 59.1% at ff, 125 °C. After the fine unit was lengthened to 0.48 µm, a sweep of 13 chosen band pairs gave at least 33.9% at every corner. The band-edge bench then swept every coarse code and found 26.3% at ss, −40 °C (bands 124 and 125), with 27.2% and 27.3% at bands 104 and 121, so the specification's 30% was missed there.

## Cause

The band step is a MIM capacitance measured in fine steps, which are MOS capacitance. The MIM corners (cap high at ss, cap low at ff) move a coarse unit by about ±17%. The fine pfet forms its channel only while n1 is below vdd − |Vtp|, so a higher threshold (ss, cold) shrinks the fine step and a lower one (ff, hot) enlarges it. Both effects make the band step larger at ss and cold. The step also grows towards the bottom bands, where the heavy coarse load slows the edges of n1, and the chosen pairs held only a few of those.

## Fix

Every coarse unit and its switch were scaled to 0.88 of their capacitance (bits 0 and 1 from 3.26 to 3.05 µm, bits 2 to 6 from 3.71 to 3.47 µm, switch widths in proportion, so the R C of each unit is unchanged). The fine unit stays at 0.48 µm, which keeps the fine step near 0.08% at 990 MHz at tt. The band-edge bench over every code then gives these figures.

| Corner | Least overlap, −40 °C | Least overlap, 125 °C | Bit 0 in fine ranges, −40 and 125 °C | Lowest frequency, −40 and 125 °C |
|---|---|---|---|---|
| tt, 1.8 V | 49.9% | 60.2% | 0.44 and 0.36 | 0.341 and 0.273 GHz |
| ss, 1.71 V | 37.5% | 52.5% | 0.56 and 0.43 | 0.238 and 0.199 GHz |
| ff, 1.89 V | 61.0% | 66.3% | 0.35 and 0.29 | 0.471 and 0.369 GHz |

The smaller bank raises the lowest frequency at ff, −40 °C from 0.420 to 0.471 GHz. This still meets the specification's 0.5 GHz, but it no longer meets the plan's schematic target of 0.45 GHz there. The drawn ring will run slower, which lowers this figure again.

Note that the band step in fine units moves by about ±25% over process and temperature (0.35 to 0.56 of the fine range for bit 0). The law's weights must be measured at the corner in use, and a background band switch late in a temperature ramp can land a few fine steps from the predicted code.
