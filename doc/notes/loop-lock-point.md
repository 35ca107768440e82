# Settled phase off the lock point

## Failure

The settling runs of the first loop settled with their phase near −55, −79 and −60 ps at tt, ss and ff, measured against the run's own lock point, and that lock point lay 30 to 63 ps from the one given by the TDC fit.

## Cause

The rest belongs to the loop, not to the measurement. In a settling run at tt (schematic, behavioural DCO and divider, `signoff sim signoff/ensclk.toml loop --corner tt`), the loop's own cancelled error, (q − 66) + g r' − d sel computed from its codes and taps, averaged −1.48 TDC steps over the last 20 cycles. The waveforms gave −1.65 steps (−47.8 ps) against the run's lock point, so that point is where the loop reads 66 to within 5 ps.

The phase rests at the edge of the dead zone of the fine code. The preset lies a fraction of an LSB off the channel (0.4 LSB, about +300 ppm, in that run), so the phase drifts by about 3 ps a cycle until (P + I) e reaches half an LSB. With the gains at tt that is 1.3 steps (37 ps), plus up to half a TDC step. The code then moves by one LSB and the phase turns back. The integrator learns the missing fraction at only ki e a cycle (about 0.012 LSB), so the phase stays near that edge for tens of cycles, on the side of the preset's error. The model, started from the run's state with the blocks fitted in the same run, follows the same track (−41 to −58 ps) within 9.3% of the start error. This edge is also the floor below which a first correction rounds to no move.

Two other faults were found on the way, and both are mended:

- The duty-error tap d was preset from the DCO's own duty cycle (−28 ps at tt) and never trained. The loop's falling-edge path through the retimer gives −96 ps in the settling loop and −39 ps in the transistor loop. The phase still rests at −48 ps with the right d, so d was not the cause of the rest, but a wrong d makes every falling-edge cycle read off.
- The TDC fit's lock point is not the loop's. The fit places its line from the first 49 stages (28.12 ps a stage at tt) and reads at codes 40 and 56, while the loop's codes around 66 give 28.58 ps a code. The fit deck also starts the line from a 50 fF clock tree and stops it from a kit buffer, where the loop drives them from refbuf and the retimer. At tt the loop's lock point lies 31.9 ps later than the fit's.

## Fix

- Each run is measured against its own lock point: the raw delay at which its own TDC reads 66, from a straight line through the codes within 12 of 66 read after the loop closed. The ten-cycle transistor run takes the slope from the lock probe below and places the line with its own codes.
- A short open-loop probe of the settling loop with its TDC, aimed with the fit's lock point, gives the loop's lock point before the runs start. Both runs are aimed against it.
- d is preset from the duty error that each loop shows in its own open-loop probe.

The rest itself stays. It lies inside the lock window, and since the phase only creeps along the edge of the dead zone, the last 20 cycles of the tt run still averaged 990.123 MHz (+23 ppm). Removing it needs a finer effective fine step (a dithered LSB) or a faster integral path, both changes to the logic.

## The rest after the dithered fine code

The fine code now carries eight bits of its level below one LSB to the next cycle, so the dead zone of the fine code is gone, yet the settling run at tt still rests at −60.3 ps against its own lock point over its last 20 cycles (`signoff sim signoff/ensclk.toml loop --corner tt`, schematic, behavioural DCO and divider). The logic's own cancelled error, (q − 66) + g r' − d sel from its code log with the taps logged beside each code, averages −1.64 TDC steps over the same cycles, with a spread of 0.58 steps. Pairing each code with the residue of the cycle before or after it spreads the error by 7 to 9 steps, so the pairing is the logic's. The bench's zero and the logic's zero therefore agree to within half a step (−60.3 ps is 2.03 steps of the line's 29.75 ps), and neither the lock point, q0, nor the g r' and d sel terms is wrong.

The rest is the tail of the loop's own step response. The bit-true model with the bench's gains at tt (kp 0.375, ki 0.00879, a 10-cycle gear, `benches.loop.model_run` on K_DCO −0.743 MHz/LSB and a 27.94 ps step) and a 234 ps start overshoots to −30 ps by cycle 15 and is still at −22 ps at cycle 34, −15 ps at cycle 50, −7 ps at cycle 80 and within 1 ps by cycle 200, with the same shape for a start 300 ppm off the channel either way (−40 and −3 ps at cycle 34). Its slow part decays over about 40 cycles, the ratio kp/ki of the PI filter's zero, which a 34-cycle run does not outlast. The settling run's mean frequency over its last 20 cycles is 990.14 MHz, 40 ppm from the channel, because the tail still drifts by a picosecond or two a cycle.

The loop bench prints `settle_last20_logic_error_steps`, the logic's own mean error over the last 20 cycles, beside `settle_last20_mean_error_ps`, so that a wrong zero would show as a difference between the two. No logic change is made for the tail, since it lies inside the lock window with 40 ps to spare, and a faster integral path would lower the damping and raise the peaking, which the gain design holds at 1.5 to 1.7 dB against the 2 dB limit.

## Aim without the lock probe

The lock probe is gone (note on the model agreement of the transistor run). The settling run is now aimed on its open-loop probe, without the TDC, against the step run's own lock point plus 25 ps, since the settling loop read its target code 9 to 33 ps later than the step run in the loop bench runs of 862bc4b and the clean-clone CI run of 3354423. The settling run therefore starts after the step run. Its d is still preset from the settling probe's duty error, and the transistor runs take theirs from the estimate and the step run described in that note.
