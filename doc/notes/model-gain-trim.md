# Loop gains at damping 1.0

The loop gains are designed for 2.8 MHz and a damping of 1.0, which the plan allows where the peaking stays under 2 dB at every corner after trim. The exact loop with two cycles of latency then peaks at 1.54 dB, so the plan's trim budget of 1.4 dB, set for a damping of 1.2, can't be met at 1.0.

The gains are two-term shift-adds. Around some values the nearest codes are 10 to 18% apart (0.3125 and 0.375 around a kp of 0.34 at the ss step), so the pair is chosen jointly, the one nearest the exact response with 0.1 dB of peaking weighed as 5% of bandwidth. The encoded figures then stay within 0.16 dB and 10% of the exact design.

| TDC step | Channel | Encoded bandwidth | After trim (K_DCO ±5%, g ±2%) | Worst peaking after trim |
|---|---|---|---|---|
| 21 ps (ff) | 990.1 MHz | 2.95 MHz | 2.69 to 3.22 MHz | 1.65 dB |
| 26 ps (tt) | 990.1 MHz | 2.86 MHz | 2.61 to 3.12 MHz | 1.61 dB |
| 34 ps (ss) | 990.1 MHz | 2.52 MHz | 2.32 to 2.74 MHz | 1.77 dB |
| 34 ps (ss) | 500 MHz | 2.55 MHz | 2.35 to 2.77 MHz | 1.76 dB |

Figures from `model.gains.design` and `trim_spread` (model, K_DCO of 1 MHz per LSB at 990.1 MHz scaled with f²). Every case holds the specification's 2 to 4 MHz and 2 dB. The plan's 2.5 to 3.1 MHz and 1.4 dB are kept as an expected failure in the model tests. A third shift-add term would bring the ss step inside 2.5 MHz.

The acquisition gear doubles kp for 8 reference cycles after the loop closes. From 320 ps and a preset 0.05% off the channel, the model settles below 100 ps within 6 cycles at the tt and ff steps and 7 at the ss step, against 12 and 31 without the gear. A gear of 6 cycles takes 9 at the ss step, and a longer gear than 8 gains nothing. A preset 0.2% off still takes 45 to 57 cycles with the gear, because the integrator must take up the frequency error, so the law must preset the fine code within half an LSB.
