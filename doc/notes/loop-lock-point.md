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
