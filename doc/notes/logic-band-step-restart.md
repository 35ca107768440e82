# A band step that restarted the divider

## Failure

The clean-clone CI run of 3354423, the first with the coarse plates tied, stopped the model bench at ff with "no lock on 598.44 MHz within 1000 cycles (state 7)" while it set the held taps of the spur sweep. A model run on the same block fits (cold start, then the channel word of 598.44 MHz, 6 − 1/64) showed the acquisition stepping the band between 95 and 96 every 400 to 500 cycles for 4,000 cycles, while the plant's law puts the channel at coarse 95, fine 34.5.

## Cause

After a channel change the divider restart lands the first stops 3.5 to 4.5 ns before the lock point, beyond the TDC's range, as the note on the saturation walk describes. Every code reads 0, which the logic clamps to −E_SAT, and the clamp drives the fine code to its top. That is the right way to slew the phase back, but it takes 30 to 40 cycles. The acquisition counted the cycles at the top as a fine code pinned at an end and stepped the band after 16. A band step ran the solve's last parts, which restart the divider, so the phase landed early again on the new band and the slew began anew. The loop went on stepping between the two bands that hold the channel.

The law fitted on the tied DCO solved the channel to coarse 95, fine 43, 8.5 LSB from the plant's 34.5. With the law of the untied DCO the solution was 5 LSB off, the phase reached the line before 16 pinned cycles had passed, and the fault stayed hidden.

## Fix

A band step taken on a pinned fine code keeps the divider counting and the phase accumulator running, so the phase goes on slewing toward the line. The step already presets the fine code where the last band ran out, so the frequency is continuous across it. A band step taken on slips restarts the divider as before, because after a slip the phase says nothing, and a new channel always restarts it (model/logic.py and rtl/ensclk_sequencer.sv, bit-true). The choice is held in one more flop of the solve's scratch words, so the logic has 1,126 flops.

The model run on the fits of 3354423 now locks 299 cycles after the change, on coarse 95, fine 34 and 35. The logic bench (Icarus against the model, 18 cases, among them the slip and pinned band steps) passes. `test_band_step_on_a_pinned_code_keeps_the_divider_counting` steps the band once on pins and once on slips and checks the restart and run outputs, and `test_channel_change_restarts_the_divider` checks a channel change. The pinned case fails on the old logic.

## Attempts not kept

1. A cycle was counted as pinned only when its code was not saturated. The 598.44 MHz change then locked in 228 cycles, but the change from 1.0 to 0.5 GHz after a ramp to 125 °C no longer settled at ff within the model bench's 10 µs. After that ramp the law solves the channel five bands too high (note on the relock after a temperature swing). On coarse 89 the fine code sat at 0 with every code saturated late for 600 cycles, because the band's fastest frequency lay within 0.06% of the channel, and only a slip could step the band. A saturated code at a pinned end is the only sign of such a band, so the rule was taken back.
2. Every band step kept the divider counting. The model bench then met every row, but the same swing took 4.41 µs at ff against 4 µs. In that walk most steps come from slips, where a fresh landing serves the loop better than a phase that has run off by a whole reference period.
3. A slip limit of one in place of two stepped the band on the first half of a count that read 0 and then 2, and the walk went back and forth between coarse 88 and 89.

## Relock

The model bench on the candidate with the tied DCO and the repaired TDC flops (`signoff sim signoff/ensclk.toml model --corner X`, model fitted to the schematics) gives these worst relock times, each over the channel set and the four changes after a swing.

| Corner | Band steps all restart | Every band step keeps the divider | Pinned steps keep it, slips restart |
|---|---|---|---|
| tt | not run | 3.07 µs | 2.69 µs |
| ss | not run | 1.98 µs | 1.84 µs |
| ff | stopped at the held taps | 4.41 µs | 2.84 µs |

The worst change is from 1.0 to 0.5 GHz after a ramp to 125 °C at tt and ff, and after a ramp to −40 °C at ss. The law's base error after a swing sets the number of band steps, and a law that follows the base with temperature would remove them.
