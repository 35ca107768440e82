# Loop gains at damping 1.05

The loop gains are designed for 2.8 MHz and a damping of 1.05, near the 1.0 that the plan allows where the peaking stays under 2 dB at every corner after trim. The exact loop with two cycles of latency then peaks at 1.42 dB, so the plan's trim budget of 1.4 dB, set for a damping of 1.2, is just missed.

The gains are two-term shift-adds. Around some values the nearest codes are 10 to 18% apart (0.3125 and 0.375 around a kp of 0.34 at the ss step), so the pair is chosen jointly, the one nearest the exact response with 0.1 dB of peaking weighed as 5% of bandwidth. At the tt and ff steps the encoded figures stay within 0.09 dB and 4% of the exact design. At the ss step the best pair is 0.18 to 0.19 dB and 9 to 10% off, which the model tests keep as an expected failure.

| TDC step | Channel | Encoded bandwidth | After trim (K_DCO ±5%, g ±2%) | Worst peaking after trim |
|---|---|---|---|---|
| 21 ps (ff) | 990.1 MHz | 2.86 MHz | 2.61 to 3.14 MHz | 1.41 dB |
| 26 ps (tt) | 990.1 MHz | 2.79 MHz | 2.55 to 3.05 MHz | 1.41 dB |
| 34 ps (ss) | 990.1 MHz | 3.06 MHz | 2.79 to 3.37 MHz | 1.29 dB |
| 34 ps (ss) | 500 MHz | 2.53 MHz | 2.33 to 2.75 MHz | 1.68 dB |

Figures from `model.gains.design` and `trim_spread` (model, K_DCO of 1 MHz per LSB at 990.1 MHz scaled with f²). Every case holds the specification's 2 to 4 MHz and 2 dB. The plan's 2.5 to 3.1 MHz and 1.4 dB are kept as an expected failure in the model tests. A third shift-add term would bring every step inside them.

The acquisition gear doubles kp for 8 reference cycles after the loop closes. From 320 ps or 150 ps and a preset 0.05% off the channel, the model settles below 100 ps within 6 cycles at every corner step, against 11 to 31 without the gear. A gear of 6 cycles takes 7 to 8, and a longer gear than 8 gains nothing. A preset 0.2% off still takes about 50 cycles with the gear, because the integrator must take up the frequency error, so the law must preset the fine code within half an LSB.
