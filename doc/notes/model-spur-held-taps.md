# Fractional spur from the controller's own taps

The spur row starts every run of the sweep from the g, d and gains that the controller holds on the channel. The controller is cold-started once on the fitted plant, changed to the channel and run there for 2,000 cycles, so that a frozen g has taken its tracking updates (`model.scenarios.held_taps`). Each run then records 16,384 reference cycles after 2,000 cycles of trim, which resolves the f_ref/1024 tone of the N ± 1/1024 channels. The LMS convergence row is judged against the plant's own taps, the DCO period in TDC steps and the duty error in steps, and no longer against the taps' own final mean.

## Cold-start training

The cold start trains the LMS on 316000/2^20, one integer lower on 1.0 GHz. g leaves the cold start 0.2% low at tt, 0.2% high at ss and 0.3% high at ff, against 3.5% high at tt with the old fraction of 0.3. The LMS convergence from the reset seeds to within 3% and 0.5 steps of the plant's taps takes 1.17 µs at tt, 5.78 µs at ss and 4.02 µs at ff.

## Frozen g away from the cold-start band

The training fraction does not mend the frozen g on channels far from the cold-start band. On a near-integer channel both taps freeze, and the tracking updates rescale g with the unit r that the law fits on the channel by itself. The linear law fitted near 990 MHz gives a different r near 500 MHz at the same temperature, so g moves though the TDC step has not moved.

| Corner | g on 500.1 MHz after 2,000 cycles | g on 999.9 MHz |
|---|---|---|
| tt | 2.4% low | 0.2% low |
| ss | 2.9% low | 0.2% high |
| ff | 1.0% high | 0.3% high |

The worst spur of the sweep is then −36.8 dBc at tt, against −42.6 dBc with the taps that the solve sets before the updates.

| Corner | Worst spur | Tone and channel |
|---|---|---|
| tt | −36.8 dBc | 781 kHz on 500.39 MHz |
| ss | −35.3 dBc | 781 kHz on 500.39 MHz |
| ff | −43.7 dBc | 4.49 MHz on 999.90 MHz |

At ss the drift goes on. A closed loop on the ss plant, changed to 999.9 MHz and then to 500.1 MHz with 2,000 cycles on each, holds g 6.8% low and gives −29.4 dBc at 201 kHz over 16,384 cycles, against −32 dBc. That path is not in the row. The frozen g must follow the TDC step that the logic can measure, not the law's unit, and the spur row should be run again once it does.

Figures from the model bench (`signoff sim signoff/ensclk.toml model --corner X`, model) and from `model.scenarios.held_taps` and `spur_sweep` on the plant that it fitted.

The tdc bench's mismatch sweep keeps 4,096 cycles a run and the true taps, to hold its CPU time, so it does not resolve the f_ref/1024 tone.
