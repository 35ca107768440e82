# Relock after a temperature swing

The relock figure is the worst of the channel set after a cold start and of four changes made after a temperature swing. For the swing, the loop calibrates at the corner temperature, holds 0.5 or 1.0 GHz through a ramp to 125 °C or to −40 °C at the rate of the full-range ramp (165 °C in 200 µs), and then changes to the other channel (`model.scenarios.swing_sweep`). Each change is judged on the plant: the DCO phase at every reference edge against the channel, taken from its mean over the last microsecond of the run, must stay within 100 ps, and the mean frequency over every microsecond from there within 100 ppm (`model.scenarios.settled_cycle`). The logic's cancelled error is not used, because a mis-trained g can keep it small while the DCO is off.

## Symptom

On 1.0 GHz heated to 125 °C and then changed to 0.5 GHz, the loop took 4.52 µs at tt and 4.31 µs at ff, against 4 µs. The other swings took 1.21 to 2.30 µs at tt and 1.23 to 1.58 µs at ff.

## Cause

While the loop holds one channel, the law follows temperature with r alone, and its base A keeps its value from calibration. The base in fine units moves with temperature, so the law is right on the held channel and wrong far from it. After the heating swing the solve put 0.5 GHz four to five bands too high (coarse 65 against 60 with the fine code at 33 at tt, 93 against 88 at ff). The acquisition then stepped one band at a time. Each step ran the whole solve again, the 25-cycle divide and the gain scaling included, and took about 60 reference cycles with the slips that trigger it.

## Fix

A band step in acquisition now keeps the divide, the gains and the g of the channel, and only sets the new band, its preset and the divider restart, so the loop closes again five cycles after the step. The law itself is unchanged.

| Corner | Worst swing before | Worst swing after | Worst change of the channel set after |
|---|---|---|---|
| tt | 4.52 µs | 2.97 µs | 1.96 µs |
| ss | 2.02 µs | 1.65 µs | 1.63 µs |
| ff | 4.31 µs | 2.92 µs | 1.31 µs |

The figures after the fix are the model bench's own (`signoff sim signoff/ensclk.toml model --corner X`, model), and those before come from `model.scenarios.relock_sweep` and `swing_sweep` on the plant that the same bench fitted. At ss the corner is at 125 °C, so its swing to 125 °C is a change at the calibration temperature, and at ff the same holds for −40 °C.

## Attempt not kept

The base was scaled with each learned scale s of the fine unit, as the weights are. After heating it put 0.5 GHz within one band (coarse 61 at tt, 87 at ff), but after cooling it put the solve two bands off at tt and five bands off at ss (coarse 56 against 51), where the unscaled base had been exact. The worst band error stayed at five, so the change was taken back. A law that carries the base's own temperature dependence, or the ring's curvature, would remove the band steps after a swing.
