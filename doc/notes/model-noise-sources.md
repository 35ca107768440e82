# Sources of the random-jitter estimate

The model bench estimates the random jitter on 990.1 MHz at tt from device noise and integrates it from 10 kHz to 50 MHz. Five sources add in power. The DCO's own noise is high-passed by the loop. The TDC's quantisation, the thermal edge jitter of the TDC and the retimer, and the edge jitter of refbuf are low-passed by it. The quantisation error of the fine code reaches the output through the DCO and the loop. The DCO and refbuf parts are found as the note on the random jitter from device noise describes.

## Figures at tt

| Source | Random jitter |
|---|---|
| Fine code, dithered as the loop drives it | 2.41 ps |
| TDC quantisation (28.13 ps step) | 2.39 ps |
| DCO device noise (−103.3 dBc/Hz at 1 MHz, free-running) | 1.55 ps |
| TDC line, stop path and retimer, thermal | 0.14 ps |
| refbuf | 0.016 ps |
| Total (`rj_ps`) | 3.74 ps |

The figures come from `signoff sim signoff/ensclk.toml model --corner tt` and are from the model on schematic sensitivities. The run fitted K_DCO at −0.794 MHz/LSB, and its law puts the channel at coarse 24 and fine 23.7, rounded to 24 for the DCO deck, where the kicked ring runs at 1007 MHz. Two runs gave the same figures. The noise part took 396 to 455 s of ngspice CPU time, and the whole bench 12.5 to 14.8 CPU minutes. `doc/figures/phase_noise_tt.png` shows the spectra of the same estimate, made at tt with the same codes, K_DCO and TDC step by

    python3 benches/noise.py --coarse 24 --fine 24 --dco-gain=-793.8e3 --tdc-step 28.13e-12 --figure doc/figures/phase_noise_tt.png

with `SIGNOFF_HEADER` set to the run's corner header and `SIGNOFF_NETLIST` to the cells of `build/xschem` in one file. Its figures agree with the bench's to the third digit. Only its line count at lock differs (57.2 stages against 56.4), because the script locks nominal blocks.

## Fine code

The loop filter dithers the fine code by first-order error feedback. The filter level carries 16 bits below the fine LSB. Each cycle the code is the floor of the level plus the residue that the last cycle carried, and the top 8 of the bits that the floor dropped become the next residue. A clamped code keeps its residue, and an open loop resets it to one half. The code error is therefore

    e[n] = r[n-1] - r[n] - t[n]

with r the 8-bit residue and t the 8 bits below it, dropped every cycle. The estimate takes r as uniform with a variance of (1 − 4⁻⁸)/12 LSB², high-passed by 1 − z⁻¹, and t as white with 4⁻⁸/12 LSB², which reaches the bank unshaped. The bit-true mirror of the logic quantises the same way, and a test drives it with random filter levels and checks that its code error has this spectrum within 10% at low, middle and high offsets.

The bench prints the two alternatives of the design decision beside `rj_ps`. Both keep the DCO, TDC and refbuf parts of the same run.

| Fine code | Fine-code jitter | Total | Figure |
|---|---|---|---|
| Dithered, 8-bit residue (as built) | 2.41 ps | 3.74 ps | `rj_ps` |
| Rounded | 5.88 ps | 6.54 ps | `rj_rounded_ps` |
| Rounded, half the step | 2.94 ps | 4.10 ps | `rj_halved_step_ps` |

The dithered code is kept. It gives the lowest jitter, costs 8 flops and leaves the fine bank as drawn. A halved step would need 128 fine units and their drivers, because 64 units of half the size would cover less than one band step and the bands would stop overlapping.

## TDC line, stop path and retimer

The TDC counts the line stages that the start front has passed when the stop edge clocks the flops. Thermal noise in every stage that the front crosses, in the pulse generator that clocks the flops and in the retimer that makes the stop edge moves the measured interval. This noise enters the loop as the TDC's quantisation does. Each part is measured with charge kicks and `.noise` at held bias points, the method used for refbuf.

| Path | Deck | Kicked nodes | Kicks |
|---|---|---|---|
| Line | TDC as in the loop: start through a kit driver and refbuf with the logic's clock tree, stop from a kit buffer, each flop output loaded by a kit inverter | n[8], n[17], n[26], n[35], n[44], n[53] | 11 times across a rising and across a falling node transition, 2 fC |
| Stop path | same deck, stop 2.4 ns after each start edge | clock_b, clk | 5 times each, 10 fC |
| Retimer | retimer on a DCO-like clock from a kit buffer, divclk every 4 DCO periods, sel low, ckr loaded by the TDC's stop stage and its wire | dco_b, ck, a, gate_a, ckr_pre, ckr_b, ckr | 11 times each, 1 fC |

A delay line carries a timing shift unchanged, so the shift that a line kick adds is the step in shift between its own timed node (five or six stages on) and the timed node before it. Six kicks then share one start edge, and the whole line needs four. The start period of this deck is 4 ns so that the run stays short. The rising front still reaches n[56] before the falling one enters the line. The delay chain of the pulse generator only ends the clock pulse, so it is not kicked.

The transistors that drive each kicked node are held at the voltages of the quiet edge at each kick time. A stacked transistor has its source held at its own voltage. The drain current noise of each copy then gives the edge jitter PSD of the node. The line adds the mean of its two polarities once for each stage that the start front crosses at lock. This count is the mean TDC code of the bit-true loop on the fitted blocks, 56.4 at tt.

| Part | White edge jitter a reference cycle |
|---|---|
| Line, 56.4 stages | 349 fs |
| Retimer | 278 fs |
| Stop path | 45 fs |

Together they are about 450 fs a cycle, against 8.1 ps rms for the quantisation of a 28.13 ps step, so the TDC's thermal noise adds 0.14 ps and moves `rj_ps` by less than 0.01 ps. The sensitivities of the line scatter by up to about 0.5 ps/fC from one kick to the next, because the crossings of the timed nodes move by a few hundred fs with the time steps of the run. Such scatter can only raise the estimate. A run of the same TDC and retimer decks at tt with half of every kick charge gave 494 fs for the line, 295 fs for the retimer and 45 fs for the stop path. The scatter is fixed in time, so it weighs four times as much at half the charge, and the two runs together put the line near 285 fs and the retimer near 272 fs without it.

## What is left out

- The flops' own decision noise. A sense amplifier regenerates, so its input-referred noise is a shift of its metastable point, which a kick method would have to find by bisection for every kick. That is not built. The difference of two adjacent line nodes that a flop compares moves at about 60 mV/ps at its crossing, so a latch with an input-referred noise of a few millivolts adds some tens of fs, well below the line's 349 fs.
- The divider. The retimer samples divclk on a DCO edge, so divider jitter reaches ckr only through a setup violation.
- The coarse-bank switches, the fine-bank capacitors and their kit drivers, for the reason given in the note on the random jitter from device noise.
- Supply and substrate noise, which the estimate has no model of.
