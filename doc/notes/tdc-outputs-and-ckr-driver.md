# TDC output buffers and the ckr driver

The TDC's flops hold their code in a set-reset latch until the next ckr. Each output q[k] now comes from two inverters on the TDC's own supply, driven by the latch's true node, so the logic's route and its first gate no longer hang on the node that the flop writes. The retimer's two driver stages onto ckr are sized for the TDC's stop stage and the route to it, which is all that ckr drives, since the flop clocks hang on the TDC's own clock drivers.

## TDC outputs

Before the change the latch's true node was the port q[k] itself. The block decks loaded it with a kit inv_1 (2.3 fF), and the loop decks with nothing, since the co-simulated logic reads its codes through an ideal bridge. A route to the logic would have added its capacitance to a node whose write speed and hold set the code, so the code would have depended on the floorplan.

| Net | Before | Now |
|---|---|---|
| latch[k], the latch's true node | the port q[k] | gate of the first inverter, pfet and nfet W 0.42 µm, about 1.2 fF |
| latch_b[k] | none | gate of the second inverter, pfet W 1.0 µm and nfet W 0.65 µm (the kit inv_1's devices) |
| q[k] in the block decks | kit inv_1 | kit inv_1 and 10 fF of route (cap_mim_m3_1, 2 × 2 µm) |
| q[k] in the loop decks | nothing | 12 fF for the route and the logic's input (cap_mim_m3_1, 2.25 × 2.25 µm) |

The first inverter is minimum, so a latch node now carries half the gate that the block decks put on it before. The second one has a fan-out of about 5 into 12 fF. The route of 10 fF is an estimate of about 50 µm of metal at 0.2 fF/µm from the flop row to the logic's decoder. The 320 new transistors are the last devices of the schematic, so a mismatch sample draws the same values for the line and the flops as before the change. Samples 1 to 4 at tt read the same narrowest codes as before, and samples 2 to 4 at ss the same code widths to 0.1 ps.

## ckr driver

The retimer's pre-driver (pfet 3 µm, nfet 1.5 µm) and driver (pfet 4 × 3 µm, nfet 2 × 3 µm) were drawn for a 145 fF capacitor that once stood for the clocks of 80 sense-amplifier flops. ckr now drives the TDC's stop stage, about 25 to 30 fF of gate, and 35 fF of route. A sweep of the two stages on copies of the retimer netlist, each a run of `benches/retimer_r2.sp` at tt with 0 wrong cycles of 20, showed that the ckr delay is set upstream of the driver and moves by less than 20 ps over the sizes tried.

| Pre-driver, pfet/nfet | Driver, pfet/nfet | ckr after rising DCO edge | ckr rise, 20 to 80% | ckr fall | Retimer power at 545 MHz |
|---|---|---|---|---|---|
| 3/1.5 µm, before | 12/6 µm | 467.2 ps | 52.7 ps | 42.6 ps | 0.091 mW |
| 4/2 µm, now | 9/4.5 µm | 463.3 ps | 60.5 ps | 43.2 ps | 0.089 mW |
| 3/1.5 µm | 6/3 µm | 468.8 ps | 84.8 ps | 56.3 ps | 0.086 mW |
| 2/1 µm | 6/3 µm | 475.0 ps | 86.3 ps | 60.6 ps | 0.085 mW |
| 2/1 µm | 4.5/2.25 µm | 483.5 ps | 111.6 ps | 71.4 ps | 0.084 mW |

The sweep drew each driver as one wide device, so its first row differs from the drawn driver by about 1 ps. The retimer now has a pre-driver of 4/2 µm and a driver of 3 × 3 µm and 3 × 1.5 µm. That gives a fan-out of about 2.5 and 3 for the two stages, the shortest ckr delay of the sweep and edges of 45 to 64 ps at tt. The TDC benches drive stop from a kit buf_2, whose edge rises in 112 ps at tt, so the TDC's thresholds are placed with a slower stop edge than ckr gives.

## Runs

Every figure below is from the schematic. The retimer decks are `python3 benches/divider_fit.py retimer_r2 --vdd V --fin 545e6 --late 2.0e-9` and `retimer_setup --fin 1.6e9` with corner headers written like the sign-off command's (the kit's corner files, supply and temperature of the corner). The before runs are the same decks on the schematics of the previous commit.

| Retimer figure | Before | After |
|---|---|---|
| ckr after rising and falling DCO edge, tt | 468.3 and 464.9 ps | 464.8 and 461.3 ps |
| ckr after rising and falling DCO edge, ss, 125 °C | 615.3 and 612.1 ps | 607.1 and 604.1 ps |
| ckr after rising and falling DCO edge, ff, −40 °C | 368.0 and 367.5 ps | 367.2 and 366.3 ps |
| wrong cycles of 20 at tt, ss and ff | 0, 0 and 0 | 0, 0 and 0 |
| ckr rise and fall, 20 to 80%, tt | 53.8 and 43.6 ps | 63.5 and 44.8 ps |
| ckr rise and fall, 20 to 80%, ss | 70.6 and 58.9 ps | 79.8 and 64.0 ps |
| setup margin at 1.6 GHz, ss, 125 °C | 164.4 ps | 164.4 ps |

The ff figures before come from the note on the ckr load. The setup margin is unchanged, since sampler A does not see the driver. At ss, 125 °C the top band reaches 1.303 GHz, so the run at 1.6 GHz leaves the margin of 164 ps with room above the band.

The TDC runs are `signoff sim signoff/ensclk.toml tdc --corner tt`, `--corner ss` and `--corner ss --at temp=-40`, each with its five mismatch samples, and the same with `--samples 0` for nominal devices. The before figures at tt with nominal devices and at ss with samples 3 and 4 are the same bench on the previous schematics and decks. The other before figures are those of the note on the TDC flops at the slow-cold crossing, which were run on the NAND latch of the previous schematic. Code widths and the lead are in ps and, in parentheses, in steps.

| Run | Step | Code 65 | Code 66 | Odd lead | Spur |
|---|---|---|---|---|---|
| tt, nominal, before | 27.94 ps | 25.3 ps (0.907) | 31.6 ps (1.130) | −0.56 ps (−0.020) | −38.67 dBc |
| tt, nominal, after | 27.94 ps | 22.6 ps (0.810) | 32.2 ps (1.153) | −2.11 ps (−0.076) | −37.96 dBc |
| tt, samples 1 to 5, before | 27.88 to 27.99 ps | 20.1 to 28.0 ps | 27.0 to 36.3 ps | −5.67 to 3.13 ps | −40.30 to −35.15 dBc |
| tt, samples 1 to 5, after | 27.88 to 27.99 ps | 20.1 to 28.0 ps | 27.0 to 36.3 ps | −5.67 to 3.13 ps | −38.64 to −35.67 dBc |
| ss, 125 °C, sample 1, before | 37.36 ps | 35.2 ps (0.942) | 40.4 ps (1.081) | −0.65 ps (−0.017) | −36.40 dBc |
| ss, 125 °C, sample 1, after | 37.36 ps | 38.6 ps (1.033) | 37.0 ps (0.990) | 2.79 ps (0.075) | −36.56 dBc |
| ss, 125 °C, sample 2, before | 37.51 ps | 38.4 ps (1.023) | 34.5 ps (0.921) | 4.16 ps (0.111) | −36.11 dBc |
| ss, 125 °C, sample 2, after | 37.51 ps | 38.4 ps (1.024) | 34.5 ps (0.920) | 4.17 ps (0.111) | −35.75 dBc |
| ss, 125 °C, sample 3, before and after | 37.41 ps | 48.9 ps (1.307) | 24.2 ps (0.646) | 14.62 ps (0.391) | −30.15 dBc |
| ss, 125 °C, sample 4, before | 37.47 ps | 49.4 ps (1.318) | 29.8 ps (0.796) | 11.69 ps (0.312) | −30.70 dBc |
| ss, 125 °C, sample 4, after | 37.47 ps | 49.4 ps (1.318) | 29.8 ps (0.797) | 11.72 ps (0.313) | −30.84 dBc |
| ss, 125 °C, sample 5, after | 37.45 ps | 45.9 ps (1.225) | 24.5 ps (0.654) | 12.56 ps (0.335) | −30.95 dBc |
| crossing, sample 1, before | 36.17 ps | 31.5 ps (0.871) | 39.0 ps (1.078) | 0.80 ps (0.022) | −36.33 dBc |
| crossing, sample 1, after | 36.15 ps | 34.7 ps (0.959) | 35.4 ps (0.979) | 4.07 ps (0.113) | −35.30 dBc |
| crossing, sample 2, before | 36.33 ps | 37.8 ps (1.040) | 32.3 ps (0.889) | 7.41 ps (0.204) | −36.44 dBc |
| crossing, sample 2, after | 36.33 ps | 41.1 ps (1.131) | 29.0 ps (0.799) | 10.72 ps (0.295) | −35.04 dBc |
| crossing, samples 3 to 5, after | 36.20 to 36.27 ps | 31.8 to 48.3 ps | 33.4 to 36.2 ps | 2.17 to 11.96 ps | −35.73 to −35.43 dBc |

The crossing is ss at 1.71 V and −40 °C. The span of the line is 2.23 ns at tt, 2.99 to 3.01 ns at ss and 2.90 to 2.92 ns at the crossing. With nominal devices at tt it was 2.234 ns before and 2.232 ns after, and samples 3 and 4 at ss gave the same span before and after to 1 ps. Every code is at least 0.646 of a step wide, against the bench's gate of 0.5. Where a width moved, it moved by one bisection bracket (0.09 to 0.1 of a step, 2.6 ps at tt and 3.3 ps at ss), which is how far a read next to a threshold can fall either way when the load on the latch node changes. At ss and the crossing the odd flops now lead by up to 3.4 ps more in samples 1 and 2, and at tt with nominal devices they lead by 1.6 ps less.

The buffers move the code's arrival at q. In the line run at tt with nominal devices, the outputs that changed reached half the supply a median of 401 ps after the stop edge before and 522 ps after, and the latest one, a flop read next to its threshold, 719 ps and 818 ps after. The logic registers the code on the next reference edge, about 8 ns later.

## Loop

`signoff sim signoff/ensclk.toml loop --corner tt` on the schematics with the buffered outputs and the new driver met every row of the bench. The figures before are those of the loop table in the project's README, from the loop bench at 862bc4b, so they also carry the changes made since then.

| Figure | Before | After |
|---|---|---|
| Locked cycles of the settling run | 31 | 30 |
| Start phase error, settling run | 227.9 ps | 237.7 ps |
| Mean DCO frequency over the last 20 cycles | 990.121 MHz | 990.122 MHz |
| Start phase error, step run | −359.3 ps (−12.9 codes) | −365.4 ps (−13.1 codes) |
| Step agreement with the model | 2.5% | 4.2% |
| Fine gain spread | 1.039 | 1.015 |
| Start phase error, ten-cycle run | 78.9 ps | 81.3 ps |
| Cycles inside the lock window and with the commanded count, ten-cycle run | 10 and 10 | 10 and 10 |
| Analog power, ten-cycle run | 5.57 mW | 5.57 mW |
| TDC and retimer power, ten-cycle run | 0.89 and 0.14 mW | 0.89 and 0.14 mW |

The TDC's power did not move, because in lock only a few code bits change from one reference cycle to the next, so the buffers and their 12 fF loads rarely switch. The bench took 44.6 CPU-minutes, of which the step run took 11.8, the settling run 15.1 and the ten-cycle run 9.6.

## Spur at ss

At ss, 125 °C, samples 3, 4 and 5 give a worst fractional spur of −30.15, −30.84 and −30.95 dBc, against the limit of −32 dBc. Samples 3 and 4 gave the same spur on the previous schematics (−30.15 and −30.70 dBc), so the buffers and the driver did not cause it. In these samples the odd flops lead by 11.7 to 14.6 ps (0.31 to 0.39 of a step) and code 66 is 0.65 to 0.80 of a step wide. The note on the TDC flops at the slow-cold crossing ran ss, 125 °C with nominal devices and samples 1 and 2 only. No fix is made here.

## CPU time

| Run | CPU time |
|---|---|
| tdc bench, tt, five samples | 34.0 min (6.2 to 8.3 a sample) |
| tdc bench, ss, five samples | 35.0 min (5.3 to 8.4 a sample) |
| tdc bench, ss at −40 °C, five samples | 39.0 min (6.9 to 8.4 a sample) |
| tdc bench, tt, nominal, before and after | 5.5 and 6.1 min |
| tdc bench, ss, samples 3 and 4 before | 5.1 and 7.0 min |
| retimer_r2, tt, ss and ff | 54, 65 and 56 s (63 and 57 s before at tt and ss) |
| retimer_setup, ss, 1.6 GHz | 136 s (108 s before) |
| driver sweep, five sizes at tt | 42 to 61 s each |
| loop bench, tt | 44.6 min |

The samples ran one at a time beside other jobs on a shared machine.
