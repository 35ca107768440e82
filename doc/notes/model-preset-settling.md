# Settling from a preset frequency error

The model loop on 990.1 MHz (TDC step 25 ps, K_DCO −1 MHz/LSB, kp = 2^-2 + 2^-7, ki = 2^-8 + 2^-10, 2.76 MHz, 1.17 dB) settles a 300 ps phase step below 100 ps within 12 feedback edges when the preset fine code is the nearest one to the channel. A preset that is 0.2% off the channel (2 fine LSB) does not settle within 25 edges, which the lock test asks for. That test is kept as an expected failure (`test_lock_from_300_ps_and_0_2_percent_within_25_cycles`).

## Results

Edges until the cancelled phase error stays below 100 ps, from `model.scenarios.lock` with the encoded gains. A positive frequency error is a fast DCO, a positive start error a late feedback edge.

| Preset frequency error | Start +300 ps | Start −300 ps |
|---|---|---|
| +0.05% | 8 | 12 |
| −0.05% | 11 | 8 |
| +0.1% | 7 | 16 |
| −0.1% | 16 | 58 |
| +0.2% | 64 | 36 |
| −0.2% | 35 | 73 |

## Cause

A frequency error must be taken up by the integrator. Until it is, the proportional path holds the difference, and 2 LSB at kp ≈ 0.26 LSB per TDC step needs about 7.7 steps (190 ps) of phase error. The integrator removes that error through the slow closed-loop pole of the damping-1.2 loop (z = 0.976), whose time constant is about 42 reference cycles. Fine-code quantisation adds plateaus. When the loop sits on the code nearest the channel the phase barely moves, so the error can rest just above 100 ps for tens of cycles. Which side of 100 ps it rests on decides between the short and long entries in the table.

## Fix

Preset the fine code to the nearest code from the DCO law, so that the preset is within half a fine step (±0.05%) of the channel. You should start the transistor loop run this way, because the model then settles it within 12 reference cycles.

A larger preset error needs the gear shift of the channel-change sequence. The model was run with kp = 2^-2 + 2^-3 and ki = 2^-7 + 2^-8 (5.0 MHz, 1.5 dB) for the first 50 reference edges through the `before_edge` hook of `simulate`. A 0.2% error then settled in 12 to 36 edges and a 0.3% error in 18 to 39 edges, so 25 edges at 0.2% are still not met in every sign combination.
