# Fractional spur near integer channels

## Symptom

The first model bench runs gave a worst fractional spur of −29.8 dBc at tt, −27.8 dBc at ss and −31.2 dBc at ff against the specification's −32 dBc. The worst tone lay at 3.4 to 5.2 MHz on 999.9023 MHz (9 + 1023/1024), with the DCO a quarter of a fine LSB off its code. Channels near N + 1/2 and away from integers stayed below −34 dBc.

The tdc bench printed no spur at all. The model rejected a sampled TDC line whose first threshold lies before the start edge, and every measured line starts 154 to 174 ps before it (the note on the TDC stage thresholds gives the reason). With that check lifted, the five mismatch samples gave −28.7 to −30.2 dBc.

## Measurement

The spur is the largest sideband of the output phase, which the model samples once a reference cycle at the feedback edge, after 2,000 cycles of lock and over 4,096 cycles with a flat-top window. A phase tone of peak a radians reads 20·log10(a/2). An edge-time sawtooth of span A on a carrier f therefore reads 20·log10(f·A) at its fundamental, and the tests check that closed form within 0.1 dB for three spans, periods and carriers, and that the worst channel is picked in either order. A sawtooth of one TDC step alone on 1 GHz reads −31.0 dBc at tt (28.1 ps), −28.5 dBc at ss (37.7 ps) and −33.2 dBc at ff (21.8 ps).

## Cause

Two quantisers are left after the cancellation. The TDC code is floored to its step, and on a near-integer channel the residue lead r'·T walks slowly across the steps, so its error is a slow sawtooth of one step. The fine code is rounded, so the DCO can't sit on the channel and moves in a limit cycle between two codes. One fine LSB is 0.08% of the period, so that limit cycle has the same order of phase swing as the sawtooth.

The two were separated on the worst channel by replacing the rounded fine code with an unquantised one. The table gives the worst of the three fine positions on 999.9023 MHz with the blocks that the model bench fitted at each corner.

| Fine code | tt | ss | ff |
|---|---|---|---|
| rounded (first attempt) | −29.6 dBc | −27.8 dBc | −31.2 dBc |
| unquantised | −38.6 dBc | −34.9 dBc | −42.6 dBc |
| first-order dither | −39.0 dBc | −36.0 dBc | −43.1 dBc |

The fine-code limit cycle therefore set the spur, 8 to 11 dB above what the TDC leaves. With the fine code unquantised or dithered, the tone stays at the sawtooth's fundamental, 100 MHz × (T/1024) / step (3.44 MHz at tt, 2.59 MHz at ss), and moves with the TDC step by about 6 dB a doubling: −48.5, −39.0 and −32.7 dBc at 14.1, 28.1 and 42.2 ps on the tt blocks with the dithered code. The closed loop leaves it 7 to 10 dB below a bare one-step sawtooth.

On channels within 1/16 of an integer both LMS taps are frozen, so the cancellation runs on the g and d trained elsewhere. The cold-start run trains g to within 0.4% of its true value on the training channel and d to within 0.02 step at every corner, which leaves the tone above unchanged. Larger tap errors add a tone at the residue's own period (146 to 220 kHz on 999.9 MHz):

| Tap error on 999.9023 MHz, dithered code | tt | ss | ff |
|---|---|---|---|
| none | −39.0 dBc | −36.0 dBc | −43.1 dBc |
| g 3% low | −35.7 dBc | −35.3 dBc | −35.8 dBc |
| g 3% high | −35.8 dBc | −35.7 dBc | −35.9 dBc |
| d 0.25 step high | −38.6 dBc | −35.3 dBc | −42.5 dBc |
| d 0.5 step high | −34.3 dBc | −31.7 dBc | −37.0 dBc |

The spur limit thus needs g within about 3% and d within about a quarter of a step on these channels. The LMS step sizes of the design (mu_g 8, mu_d 1) keep both well inside that after training.

## Fix

The loop filter now dithers the fine code. The top 8 bits of the filter's fraction below one fine LSB are carried to the next cycle (first-order error feedback), so the code toggles between the two codes around the filter value with the right mean, instead of rounding it. The carried fraction starts at one half whenever the loop is open, so the first code after closing is the rounded one as before, and a filter value on a whole code is never dithered. A clamped code keeps its carried fraction. The 8 bits keep the logic inside its budget of about 400 free-running flops. The model (`ControlLogic.quantise`) is bit-true to the RTL.

| Worst spur over the channel set, blocks of the first runs | tt | ss | ff |
|---|---|---|---|
| rounded fine code, first attempt | −29.8 dBc | −27.8 dBc | −31.2 dBc |
| dithered fine code | −39.0 dBc | −36.0 dBc | −41.3 dBc |

The model bench on the dithered design (`signoff sim signoff/ensclk.toml model`, one corner at a time, each on its own fit of the schematics) gives the row's figures:

| Corner | Worst spur | Tone | Channel |
|---|---|---|---|
| tt | −39.8 dBc | 3.44 MHz | 999.9023 MHz |
| ss | −35.5 dBc | 2.61 MHz | 999.9023 MHz |
| ff | −40.1 dBc | 1.56 MHz | 701.5625 MHz |

With the dithered code the worst channel at ff is 701.5625 MHz (7 + 1/64), with its tone at 1.56 MHz, the period of its residue pattern. The five TDC mismatch samples at tt give −39.8, −40.4, −39.2, −39.4 and −40.8 dBc (seeds 1 to 5).

The dither also lowers the fine-bank jitter, which the note on the finer fine code describes.

Figures from `model.scenarios.spur_sweep` (model) on the blocks that the first model bench runs fitted from the schematics at each corner: K_DCO −0.794, −1.121 and −0.589 MHz/LSB, TDC step 28.13, 37.73 and 21.77 ps, duty error −37.6, −64.4 and −18.7 ps at tt, ss and ff. The unquantised code and the tap errors are changes to a copy of the model and not part of the design. The mismatch figures come from the model on the stage thresholds that `signoff sim signoff/ensclk.toml tdc --samples 5` measured on the schematic, and `--samples 2` on the dithered design gave the same −39.84 and −40.35 dBc for seeds 1 and 2.
