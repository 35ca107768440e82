# Transistor loop run exceeds 30 minutes

## Failure

The whole loop on transistors with the logic co-simulated (about 2,400 transistors, 12,133 circuit equations after the kit's body-resistance nodes) was run at tt for 10, 20 and 40 ns of simulated time. The steady rate was 8.2 s of CPU time per simulated nanosecond with KLU and `reltol=2e-3`: 40 ns took 328 s for 3,351 accepted and 1,206 rejected time points, about 5.3 Newton iterations a point and 19 ms an iteration. A 0.5 us run therefore takes about 68 minutes, against the 30-minute limit of one corner. The plan assumed 20 ms a time point, which is four times too fast.

## Cause

Every device is evaluated in every Newton iteration, and the common time step has to resolve every edge in the circuit: the ring and its output buffer, the first divider stages at the DCO rate, the retimer flops, the 80-stage TDC line (two edges a reference cycle, each about 2 ns long at 25 ps a stage) and its 80 sense-amplifier flops. Matrix loading (the BSIM4 evaluations) is about half of each iteration.

Settings that were run on the same deck for 6 ns, from the same start:

| Setting | Analysis time | Accepted points | Iterations |
|---|---|---|---|
| sparse default | 91 s | 486 | 2,381 |
| KLU | 46 s | 486 | 2,381 |
| KLU, bypass | 50 s | 623 | 3,202 |
| KLU, `reltol=2e-3` | 35 s | 415 | 1,842 |
| KLU, `reltol=2e-3`, no maximum step | 42 s | 369 | 1,983 |
| KLU, gear | 73 s | 717 | 3,494 |

KLU with `reltol=2e-3` is kept. None of the settings brings the run near 30 minutes.

## Fix

The loop bench takes the two-run form of the specification. The settling run has a behavioural DCO (an XSPICE `d_osc` on the period law fitted at the corner) and a behavioural divider (in the co-simulated Verilog), with refbuf, retimer, TDC and the kit buffers on transistors. outbuf only loads the DCO, so the behavioural DCO leaves it out. The transistor run has every block on transistors and runs ten reference cycles from a start near lock. Both runs are started side by side, one thread each.

## CPU time by phase

The bench prints the CPU seconds of each phase (`cpu_<phase>_s`) and a line with the CPU minutes of each. The phases are the DCO law fit (probe codes, band search and the law around the preset), the edge fit of the ring started like the loop, the TDC fit, the three open-loop probes, the closed-loop trial, the settling run, the recorded ten-cycle run and the model (gear choice and comparison). Whatever the phases leave out of the total (logic builds and measurement) is printed as `cpu_other_s`.

Two runs of `signoff sim signoff/ensclk.toml loop --corner tt` (schematic) were made on a machine shared with other simulations (a load average of 8 to 10 on 8 cores), the first before the cuts below and the second with them. The load inflates the CPU time. The whole bench took 85.1 CPU-minutes before the cuts, against 47.5 in the clean-clone CI run, and decks that were the same in both runs took 5 to 65% longer in the first run (trial 1076 against 1023 s, TDC fit 150 against 121 s, the three law decks around the preset 66 against 40 s). Compare only the phases that changed.

| Phase | Before the cuts | With the cuts | Deck changed |
|---|---|---|---|
| DCO law fit | 428.5 s | 205.9 s | yes |
| Edge fit | 233.9 s | 90.9 s | yes |
| TDC fit | 150.3 s | 120.8 s | no |
| Settling probe | 16.2 s | 13.3 s | no |
| Transistor probe | 228.0 s | 206.3 s | no |
| Lock probe | 311.7 s | 272.7 s | no |
| Trial | 1075.8 s | 1022.8 s | no |
| Settling run | 1556.0 s | 1504.2 s | no |
| Ten-cycle run | 1099.7 s | 1029.1 s | no |
| Model and other | 3.1 s | 2.6 s | no |
| Whole bench | 85.1 min | 74.5 min | |

The run with the cuts probed the coarse codes 8, 24 and 48. They were then changed to 0, 16, 32 and 64, because at ff the channel lies at code 48 and at ss at code 9, at the edge of the narrower set. The wider set costs about one more short deck and gives the same guess at all three corners (24, 9 and 48).

## Cuts

The DCO law fit ran seven probe codes and then three bands of three decks around its guess, 19 decks in all. It now runs four probe codes and walks from the guess toward mid-bank, one band of three decks at a time, and stops at the first band that lies no nearer to fine code 32. At every corner the walk ran two bands, so the fit runs 13 decks. Because the fine position falls as the coarse code rises, the walk finds the band nearest mid-bank, which is the one the old search picked whenever that band lay within one code of its guess. The law around the preset is fitted from the same three decks as before. At tt both runs chose coarse 24 and fine 44, with −0.743 MHz/LSB and a duty cycle of 0.467. The fits alone were also run at ss and ff (schematic, both probe sets read from the same decks):

| Corner | Guess, seven codes | Guess, four codes | Bands run | Band chosen | Old search |
|---|---|---|---|---|---|
| tt | 24 | 24 | 24, 25 | 24, fine 44 | 24 |
| ss | 9 | 9 | 9, 8 | 9, fine 30 | 9 |
| ff | 48 | 48 | 48, 47 | 48, fine 27 | 48 |

The edge fit ran three decks of 50 DCO periods. The deck at the preset now runs 40 periods, which still hold the four divider edges that the divider delay needs, and the two decks one span either side run 25 periods, because they give only a frequency. Every window now starts after 12 periods. All three run on KLU, which gave the same figures at tt to the fourth digit. Its CPU gain could not be told from the machine's load (67.5 s for the deck at the preset, against 78 s a deck in the run before the cuts). The figures, read from the same 50-period waveforms (schematic):

| Figure | tt, 50 periods | tt, with the cuts | ss, 50 periods | ss, with the cuts | ff, 50 periods | ff, with the cuts |
|---|---|---|---|---|---|---|
| Settled frequency | 990.3983 MHz | 990.3982 MHz | 990.3472 MHz | 990.3477 MHz | 990.1015 MHz | 990.1035 MHz |
| Ring fine gain | −0.7989 MHz/LSB | −0.7980 MHz/LSB | −1.1707 MHz/LSB | −1.1709 MHz/LSB | −0.6020 MHz/LSB | −0.6022 MHz/LSB |
| Rising and falling edge | 137.24 and 72.19 ps | 137.24 and 72.19 ps | 183.40 and 105.25 ps | 183.38 and 105.23 ps | 98.55 and 53.16 ps | 98.55 and 53.17 ps |
| Divider delay | 348.58 ps | 348.59 ps | 470.68 ps | 470.68 ps | 263.24 ps | 263.24 ps |

The ring gain moves by 0.12, 0.02 and 0.03% at tt, ss and ff. The window alone moves it as much: at ff a window from 12 to 40 periods on the same waveforms gives −0.6024 MHz/LSB. The settled frequency moves by at most 2 ppm, far from the half fine LSB (about 400 ppm) at which the loop's fine preset would change.

## What the cuts moved at tt

Every figure of the ten-cycle run is the same in both runs (start 85.46 ps, 10 cycles held, counts and sign, power 5.57 mW), because its decks did not change. Only the model moves, through the ring gain: the step agreement went from 12.23 to 12.29%. At ff, where the agreement has 0.2 points of margin (19.8% in the clean-clone CI run), the gain moves a quarter as much as at tt.

The settling run's deck changed by 0.6 ps in the reference edge and by 0.14 ppm in the DCO law, which follow from the edge fit through the probes, and its duty preset d moved by one LSB, because the settling probe's duty error moved from −100.54 to −100.75 ps. The run gave:

| Figure | Before the cuts | With the cuts | Limit |
|---|---|---|---|
| Start phase error | 231.0 ps | 234.1 ps | at least 200 ps |
| Locked cycles at the end | 31 | 31 | at least 20 |
| Mean DCO frequency over the last 20 cycles | 990.104 MHz | 990.140 MHz | 990.001 to 990.199 MHz |
| Lock point | 1665.0 ps | 1661.5 ps | |
| Mean error over the last 20 cycles | −65.3 ps | −60.3 ps | |
| Step agreement of the settling run | 5.9% | 3.3% | |

The mean frequency is the mean phase drift over the window, and the loop rests at the edge of the fine code's dead zone (note on the settled phase off the lock point), so a drift of 7 ps, a quarter of a TDC code, is 36 ppm. Within the run with the cuts, moving the end of the window from 34 to 32 and 30 cycles gives 990.140, 990.175 and 990.142 MHz. The settling deck of the run before the cuts was run twice more at tt (schematic), once with only its reference edge 0.6 ps later and once with only d one LSB lower:

| Figure | Reference edge 0.6 ps later | d one LSB lower |
|---|---|---|
| Start phase error | 231.0 ps | 231.6 ps |
| Locked cycles at the end | 31 | 31 |
| Mean DCO frequency over the last 20 cycles | 990.140 MHz | 990.104 MHz |
| Lock point | 1664.6 ps | 1664.3 ps |

The 0.6 ps shift of the reference edge alone accounts for the change in frequency, which therefore scatters by about 40 ppm with any small change in the run. The start moves by 3 ps only when all three changes come together, which is a tenth of the 31 ps above its limit. The clean-clone CI figures (+4, +7 and −20 ppm at tt, ss and ff) leave room for that scatter.

## Kept as they were

The settling run keeps its 34 cycles after the loop closes. Its frequency row takes the last 20 cycles, and the acquisition from 230 ps needs about 14 cycles before them. Cut short on the same waveforms at tt, before the cuts, the run gives 990.142 MHz at 32 cycles, 990.176 MHz at 30 and 990.248 MHz at 28, which misses the 100 ppm limit, with 29, 27 and 25 locked cycles. The bench's gear choice, made in the model for a shorter run, leaves 60 ppm at ss for 32 cycles and 104 ppm for 30, against the 50 ppm that it accepts. That model run takes the DCO fits above (−0.743, −1.182 and −0.416 MHz/LSB at tt, ss and ff), the TDC step of this bench's fit at tt (27.9 ps) and those of the model bench's fits at ss and ff (37.7 and 21.8 ps, note on the fractional spur near integer channels).

The probes keep their lengths. The settling probe costs 16 s. Its duty error and that of the transistor probe need feedback edges from both retimer paths, and on 990.1 MHz the rising-edge path first appears in the sixth cycle. Cut short on the transistor probe's waveforms at tt, five cycles leave one cycle of that path for the median and four leave none, which fails the bench. Seven cycles give three. The lock probe needs four unsaturated codes after the loop closes and reads exactly four.

The time steps stay. An edge deck at tt with a step of a fiftieth of a period, in place of a hundredth, ran 989.502 MHz against 990.398 MHz, which is more than one fine LSB. The lock probe at tt with a largest step of 100 ps, in place of 20 ps, took 273 s against 312 s, but its lock point moved by 2.6 ps and its delays by up to 3.8 ps, so the settling run was left at 20 ps.

The DCO law decks and the TDC fit deck still run on ngspice's default sparse solver. Both are written by the block fits that the model and dco benches share, so KLU there is a change to those fits.

## Estimate at every corner

The cuts save about 2 CPU-minutes at each corner on a clean machine: about 246, 178 and 177 s at tt, ss and ff under this machine's load, from the decks that the new fits run in place of the old (the fits were run alone at ss and ff), scaled by 0.56 from this machine's 85.1 to the CI run's 47.5 minutes at tt. From the clean-clone CI run's 47.5, 39.3 and 53.3 CPU-minutes, the bench comes to about 45, 38 and 52 CPU-minutes, so ff stays the slowest corner. The clean-clone CI run that followed took 52.6, 42.9 and 58.3 CPU-minutes at tt, ss and ff on a busy machine, and the bench's time-out in `signoff/ensclk.toml` is three times the ff figure, 180 minutes.

Most of the bench lies in its transistor runs and its settling run (about 17, 25 and 17 CPU-minutes at tt under this load for the trial, the settling run and the ten-cycle run). A ten-cycle run aimed without the trial would save a whole transistor run.
