# Finer fine code for the 9 ps stretch

The fine-bank quantisation is the largest source of random jitter. One fine LSB moves the period by 0.083% at tt, so the rounded fine code adds a white frequency error of 1/12 LSB² each reference cycle, which the loop can only high-pass. The model weighs the two ways to shrink it, with the DCO, TDC and refbuf noise of the same run.

| Fine code | Fine-bank jitter | Total random jitter |
|---|---|---|
| as drawn, rounded | 6.26 ps | 6.80 ps |
| step halved (128 units) | 3.13 ps | 4.11 ps |
| first-order dither at the reference rate | 2.49 ps | 3.65 ps |

The figures come from `python3 benches/noise.py` at tt (coarse 21, fine 32, K_DCO −822.5 kHz/LSB, TDC step 26.0 ps, gains of `model.gains.design` at 0.0998 and 0.00242 a cycle), model on schematic sensitivities.

The stretch limit of 9 ps is met at tt with the plain rounded code, so the design keeps it. If the drawn DCO loses that margin, the dithered code is the one to add. It gives the lower jitter and needs only an accumulator on the fraction bits of the integrator in the logic. A halved step needs 128 fine units and their drivers, because 64 units of half the size would leave less fine range than one band step and the bands would no longer overlap. Note that a first-order dither on a slowly moving code makes idle tones, so the dithered code must pass the model's fractional-spur sweep before it lands.
