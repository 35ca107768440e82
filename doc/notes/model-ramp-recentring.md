# Temperature ramp and re-centring

## Symptom

The model bench runs the full-range ramp (−40 to 125 °C in 200 µs) at 500 MHz and 1 GHz, heating and cooling, with the controller model around the plant fitted at the corner. At tt and ss the two ramps on 1 GHz hold lock without a slip but peak at 197 to 415 ps, and both ramps on 500 MHz slip. At ff the heating ramp on 1 GHz slips from its first band switch on. The bench prints 3018, 2776 and 6039 slips and 1688, 2264 and 1306 ps at tt, ss and ff.

## Cause

The ring drifts 0.1 to 0.15% per °C, so on the ramp the fine code moves about 2.5 LSB a microsecond and the DCO crosses 9 to 13 bands. Re-centring looks at the fine level once per 256-cycle window and steps only when the window's mean leaves 10 to 90% of the range, and the window after a switch is spent on the scale s. A window therefore sees up to 6.4 LSB of drift, the whole margin below 10%. In the 1 GHz heating ramp at ff the fine code reached 0 about 80 cycles before the next decision, the TDC saturated, and the sequencer restarted the channel change instead of stepping the band. On 500 MHz the channel change from the 990.1 MHz cold start already fails at −40 °C, for the reason given in the note on relock on a curved ring, so the heating ramp starts out of lock. Where the switches do happen, each one lands a few LSB off and peaks near 250 ps at tt.

## Fix

Not made here. Re-centring should decide on a shorter window or on every cycle, with the threshold set by the drift a window can see, and the switch should not have to wait out the scale window. The plan's tracking budget (31 to 48 ps at damping 1.0) holds only when switches land within 1 LSB.

Figures from `model.scenarios.ramp` (model, the controller model around the plant fitted by the model bench at tt and ff).

## Second attempt

Re-centring now averages the fine code over 64-cycle windows, so a decision comes every 0.64 µs and a window sees at most 1.6 LSB of drift, against the 6.4 LSB margin below 10%. The switch and the integrator offset still land in the same cycle, and the window after a switch still measures the jump for σ. The loss-of-lock count still covers 1,024 cycles (16 windows). The channel change to 500 MHz at −40 °C now locks through the band steps of the acquisition state (see the note on relock on a curved ring), so the ramps on 500 MHz start in lock.

| run | tt | ss | ff |
|---|---|---|---|
| model bench, before | 3018 slips, 1688 ps | 2776 slips, 2264 ps | 6039 slips, 1306 ps |
| scenario, after | 28 slips, 1660 ps | 146 slips, 377 ps | 4 slips, 261 ps |
| model bench, after | 5 slips, 1519 ps | 125 slips, 377 ps | 6 slips, 522 ps |

The scenario row is `model.scenarios.ramp` on the plant figures that an earlier model bench run printed at each corner, and the bench rows are the model bench (model, the controller model around the plant fitted from the schematics).

Three faults remain. On 500 MHz at tt the heating ramp crosses from coarse 64 to 63. The law holds bit 6 at exactly the sum of the lower bits (see the third attempt in the note on relock on a curved ring), so the switch predicts no step, while the ring moves 52 fine units the wrong way. The fine code hits 0 and the loop drops out. During a ramp the loop can't lock again, because the ramp leaves a steady error of 2 to 3 TDC steps at 500 MHz, above the error limit of the lock detector, so the rest of the ramp runs in acquisition and each band change goes through a new solve (141 to 169 ps each). At ss the cooling ramp on 500 MHz counts 109 slips in the bench and 132 in the scenario, with the largest phase error at 189 to 226 ps. In the scenario these are pairs of a reference cycle with no divclk edge and one with two, because the divclk edge sits at the reference edge the count is taken on, and the net count never moves by more than one edge over the ramp. On 1000 MHz no cycle slips, and the switches peak at 197 to 377 ps because the predicted step misses by a few LSB.

The fixes that follow are a signed weight for bit 6 with a switch that skips codes whose law step is too small or of the wrong sign, a lock window that allows for the ramp error, and a slip count taken on the net divclk count or on the phase.

## Third attempt

Two of the three faults above were not in the ring. The weight of bit 6 came from a law fit that could not follow the ring over the whole coarse range, and the ring itself steps the right way between codes 63 and 64 (see the note on the DCO law of the model at the top coarse bit). The ramp scenario also started its ramp one reference cycle after the channel change was written, because the controller still showed the old channel's lock in that cycle, so the ramps on 500 MHz began out of lock and ran in acquisition. The scenario now waits until the loop tracks in lock on the new channel. A cycle slip is now counted on the DCO phase against the channel word (every whole DCO cycle gained or lost is one slip), since a divclk edge on the very reference edge where the count is taken moves one count to the next cycle without any slip of phase.

With those repaired, the ramp stayed locked with no slip, and the largest phase error came from the band switches and from the standing error of the ramp itself.

- The coarse code reached the ring one cycle before the fine code that carried its offset, which alone gave 6 to 8 TDC steps at each switch (see the note on the band switch launched one cycle before its fine code).
- A type-2 loop follows the ring's drift of 0.19% per °C only with a standing error, about 2 TDC steps at ss on 1 GHz and 2.2 steps at tt on 500 MHz. The slope of the fine level over the last window is now fed forward to the integrator on every tracking cycle, which takes the standing error to about half a step.
- σ learned from the window straight after a switch measured the loop still settling, and the prediction came out 1 to 2.4 LSB short. The window after the switch is now skipped, and the next one is compared with the level that the slope before the switch would have reached. Extrapolating σ from its last two values then only added noise and was dropped.
- The proportional gain is doubled for 32 cycles after a switch, which halves the phase error that a residual miss of about one LSB leaves.

| run | tt | ss | ff |
|---|---|---|---|
| model bench, second attempt | 19 slips, 1829 ps | 35 slips, 340 ps | 40 slips, 1415 ps |
| model bench, law and scenario repaired | 15 slips, 253 ps | 0 slips, 189 ps | 0 slips, 131 ps |
| model bench, third attempt | 0 slips, 84 ps | 0 slips, 113 ps | 0 slips, 44 ps |

The rows are the model bench (`signoff sim signoff/ensclk.toml model --corner C`, model, the controller model around the plant fitted from the schematics). The middle row counted slips on divclk edges and ran the 500 MHz ramps from acquisition. Both ramp rows are met at every corner, and the relock sweep gives 2.22, 2.19 and 1.26 µs at tt, ss and ff in the same runs.
