# Finer fine code for the 9 ps stretch

The fine-bank quantisation is the largest source of random jitter. One fine LSB moves the period by 0.083% at tt, so the rounded fine code adds a white frequency error of 1/12 LSB² each reference cycle, which the loop can only high-pass. The model weighs the two ways to shrink it, with the DCO, TDC and refbuf noise of the same run.

| Fine code | Fine-bank jitter | Total random jitter |
|---|---|---|
| as drawn, rounded | 6.26 ps | 6.80 ps |
| step halved (128 units) | 3.13 ps | 4.11 ps |
| first-order dither at the reference rate | 2.49 ps | 3.65 ps |

The figures come from `python3 benches/noise.py` at tt (coarse 21, fine 32, K_DCO −822.5 kHz/LSB, TDC step 26.0 ps, gains of `model.gains.design` at 0.0998 and 0.00242 a cycle), model on schematic sensitivities.

The logic now dithers the fine code (first-order error feedback on the top 8 bits of the filter's fraction), because the rounded code also set the fractional spur near integer channels, as the note on that spur describes. The dithered code gives the lower jitter and needs only 8 more flops. A halved step would have needed 128 fine units and their drivers, because 64 units of half the size would leave less fine range than one band step and the bands would no longer overlap. The first-order dither makes no idle tone above the TDC's own on the spur sweep, which is now met at every corner.

`rj_ps`, the figure of the jitter rows, is now computed for the dithered code that the logic drives (3.74 ps at tt), and the rounded code and the halved step are printed beside it for this comparison (see the note on the jitter sources).
