# Fractional spur from the controller's own taps

The spur row starts every run of the sweep from the g, d and gains that the controller holds on the channel. The controller is cold-started once on the fitted plant, changed to the channel and run there for 2,000 cycles, so that the tracking updates of the law have acted (`model.scenarios.held_taps`). Each run then records 16,384 reference cycles after 2,000 cycles of trim, which resolves the f_ref/1024 tone of the N ± 1/1024 channels. The LMS convergence row is judged against the plant's own taps, the DCO period in TDC steps and the duty error in steps, and no longer against the taps' own final mean.

## Cold-start training

The cold start trains the LMS on 316000/2^20, one integer lower on 1.0 GHz. g leaves the cold start 0.2% low at tt, 0.2% high at ss and 0.3% high at ff, against 3.5% high at tt with the old fraction of 0.3. The LMS convergence from the reset seeds to within 3% and 0.5 steps of the plant's taps takes 1.17 µs at tt, 5.78 µs at ss and 4.02 µs at ff.

## Frozen g away from the cold-start band

The training fraction alone did not mend the frozen g on channels far from the cold-start band. On a near-integer channel both taps freeze, and the tracking updates then rescaled g with the unit r that the law fits on the channel by itself. The linear law fitted near 990 MHz gives a different r near 500 MHz at the same temperature, so g moved though the TDC step had not:

| Corner | g on 500.1 MHz after 2,000 cycles | g on 999.9 MHz |
|---|---|---|
| tt | 2.4% low | 0.2% low |
| ss | 2.9% low | 0.2% high |
| ff | 1.0% high | 0.3% high |

At ss the drift went on. A closed loop on the ss plant, changed to 999.9 MHz and then to 500.1 MHz with 2,000 cycles on each, held g 6.8% low and gave −29.4 dBc at 201 kHz over 16,384 cycles, against −32 dBc.

A frozen g now keeps the value that the channel change set, the g trained at cold start scaled by the channel's period (note on the ramp on near-integer channels). The same sequence on a new ss fit (`model.scenarios.cold_started`, `change_channel` and `spur_sweep` on the plant that `benches/model.py` fits at ss, model) gives the same g on a channel whatever the channels before it:

| Channels, 2,000 cycles on each | g on the last channel, against the DCO period in TDC steps | Worst spur on the last channel |
|---|---|---|
| 500.1 MHz | 1.39% high | −42.4 dBc at 201 kHz |
| 999.9, then 500.1 MHz | 1.39% high | −42.4 dBc at 201 kHz |
| 999.9 MHz | 1.39% high | −39.7 dBc at 2.80 MHz |
| 500.1, then 999.9 MHz | 1.39% high | −39.5 dBc at 2.70 MHz |

The 1.39% is the cold start's own g on the ss fit (27.18 against 26.93 steps on 990.1 MHz), carried to each channel.

Figures from the model bench (`signoff sim signoff/ensclk.toml model --corner X`, model) and from `model.scenarios.held_taps` and `spur_sweep` on the plant that it fitted.

The tdc bench's mismatch sweep keeps 4,096 cycles a run and the true taps, to hold its CPU time, so it does not resolve the f_ref/1024 tone.
