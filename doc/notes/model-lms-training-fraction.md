# LMS training fraction at cold start

## Symptom

The model trained the taps at cold start on N + 0.3, the fraction that the plan gives as an example. The g tap settled 3.4% above the DCO period in TDC steps at a 21 ps step, 4.0% at 26 ps and 5.0% at 34 ps, which is outside the ±2% that the gain trim relies on.

## Cause

At F = 0.3 the accumulator repeats every ten cycles, so r' takes only five values. The loop holds the phase, and each of the five edges then lands at the same place within its TDC step on every visit. The quantisation error is therefore a fixed function of r', and the sign-LMS fits g to that staircase instead of the period.

## Fix

Train on a fraction whose residue pattern walks across the TDC steps. With F = 316000 / 2^20 (0.3014) the g tap settles within 0.1 to 1.2% of the period at the three corner steps, and d within 0.2 TDC steps of the duty error. Both taps converge in 1 to 6 µs from their reset seeds (`model.scenarios.lms_convergence`, model). The logic's cold-start sequencer should load the same fraction.
