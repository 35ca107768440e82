# DCO at the crossings of the corners

The band-edge bench and the outbuf edge deck (`benches/dco_outbuf.sp`) were run once, outside CI, at the crossings that the specification's ranges allow. Each crossing was run at both temperature ends. Slow and cold is the ss corner at −40 °C, which sign-off already runs. The others were run from a scratch configuration with these corners.

| Crossing | Devices | Supply | MIM and resistors |
|---|---|---|---|
| fast and hot at low supply | ff | 1.71 V | low |
| MIM high with fast devices | ff | 1.89 V | high |
| MIM low with slow devices | ss | 1.71 V | low |

Every row holds at every crossing, so no case was added to sign-off. The figures are from the schematic with the coarse units at 0.88 of their first size.

| Crossing | Temperature | Highest frequency | Lowest frequency | Least overlap (bands) | outbuf 20 to 80% edge |
|---|---|---|---|---|---|
| slow and cold (ss corner) | −40 °C | 1.756 GHz | 0.238 GHz | 37.5% (112, 113) | 85 ps |
| slow and cold (ss corner) | 125 °C | 1.385 GHz | 0.199 GHz | 52.5% (100, 101) | 76 ps |
| fast and hot at low supply | −40 °C | 2.444 GHz | 0.417 GHz | 55.4% (105, 106) | 53 ps |
| fast and hot at low supply | 125 °C | 1.845 GHz | 0.330 GHz | 64.6% (64, 65) | 51 ps |
| MIM high with fast devices | −40 °C | 2.494 GHz | 0.351 GHz | 46.7% (76, 77) | 56 ps |
| MIM high with fast devices | 125 °C | 1.888 GHz | 0.277 GHz | 54.7% (64, 65) | 56 ps |
| MIM low with slow devices | −40 °C | 1.931 GHz | 0.321 GHz | 55.3% (124, 125) | 69 ps |
| MIM low with slow devices | 125 °C | 1.514 GHz | 0.266 GHz | 62.3% (63, 64) | 63 ps |

The limits are the specification's: at most 0.5 GHz at the low end, at least 1.0 GHz at the high end, at least 30% overlap, and at most 150 ps for the outbuf edge. The closest approach is the lowest frequency of the ff corner itself (0.471 GHz at −40 °C, 1.89 V, MIM low), which sign-off runs.
