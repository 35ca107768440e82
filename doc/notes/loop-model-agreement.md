# Model agreement of the transistor run

## Failure

The loop bench (schematic, `signoff sim signoff/ensclk.toml loop` at tt, ss and ff) gave a step agreement of 9.3%, 5.3% and 10.4% for the settling run, and 74.8%, 60.6% and 87.2% for the ten-cycle transistor run, against the specification's 20%. The transistor run fell from 75.7 to −46.3 ps over its ten cycles, while the model started from the same state fell only to +10 ps.

## Cause

The ring of the transistor run is still settling from its start while the loop acts. On its preset code (fine 27) its period shortens from 1010.2 ps in the cycles before the loop closes to 1009.5 ps at the end of the run, about +0.07%, which moves the edge by about 7 ps a reference cycle more than the model expects. The model's DCO holds one frequency for each code, so it can only be given one frequency error, and the figure depends on which one. Started from the same phase with the fitted gain (−0.784 MHz/LSB), the model gave 68% with the frequency of the cycles before closing (989.95 MHz), 41% with that of the transistor probe's second half (990.23 MHz), and 12% with 990.6 MHz. The ring's own fine step in the loop could not be read from the run with any confidence for the same reason.

The settling run has a behavioural DCO that holds its period law from the first edge, and its figure is well inside the limit.

## Next step

Start the transistor run after its ring has settled, by closing the loop a few reference cycles later (about 4 CPU-minutes at tt), and fit the fine gain of the ring on the loop's own start. The row is open until then.

## Second attempt

The change below was run at every corner. It moved the ten-cycle run's start at ss out of its window and with it the held cycles, two rows that the first attempt meets, so it was held back until the ten-cycle run could be aimed with its TDC in place. The bench now carries it together with the third attempt.

### Where the drift comes from

A DCO transient with the whole loop load, started like the loop decks (schematic, tt, coarse 21, fine 27, 300 ns), shows that the drift does not end within a few reference cycles. The loop decks held ring node n1 low at the operating point, so n2 started high while the plates of its open coarse bits started at ground. The first fall of n2 pulled those plates far below ground, the switch junctions clamped them near −0.66 V within the first nanosecond, and from there they crept back at a rate that falls with time, because the junction barely conducts near its clamp level:

| Time after the start | Lowest level of an open plate on n2 | Ring period |
|---|---|---|
| 19 ns | −0.48 V | 917.3 ps |
| 74 ns | −0.42 V | 916.9 ps |
| 276 ns | −0.37 V | 916.5 ps |

The open plates on n1 and n3 started at ground with their node low and swung between +0.03 and 1.69 V without moving. Waiting a few cycles longer before the loop closes would therefore have left most of the drift in the run.

### Change

Every ring node is now held low at the operating point (an `.ic` on n1, n2 and n3) in the edge fit, the transistor probes and the ten-cycle run. Every open plate then starts at ground with its node, so no switch is driven into conduction. This is close to the state that the plates hold once the DCO has run for a long time, because the plates on n1 and n3 of the run above, which started this way, did not move in 300 ns. The same 300 ns deck, started this way, settled within its first two periods and held its period at 913.98 ps to within 0.01 ps from 19 to 130 ns. The transistor probe of the loop at tt held 1010.41 ps to within 0.02 ps from 10 to 90 ns.

The model was given the state of the ring from the run itself:

- The frequency of the ring is its mean over the whole divider cycles from the first logic edge (no earlier than 3 ns) to the logic edge that launches the first correction, which spans 30 ns at tt. In the ten-cycle run the DCO period ripples by up to 1.5 ps with a repeat of five periods, so a window of whole divider cycles is needed. The closing cycle alone, which the bench used before, read about 100 ppm slow at tt.
- The fine gain is fitted on the loop's start, from two more runs of the edge-fit deck four codes either side of the preset. At tt this gives −0.799 MHz/LSB against −0.743 MHz/LSB from the short decks of the DCO fit, which measure eight periods.

The gains and the acquisition gear stayed designed on the DCO fit, whose law the settling run's DCO follows. A run at tt that designed them on the gain from the loop's start chose a gear of 5 cycles instead of 13 and put the settling run's frequency at 990.001 MHz, on the edge of its limit. In that run the closing cycle's frequency gave 19.1%.

### Results

The loop bench (`signoff sim signoff/ensclk.toml loop`, schematic) gave these figures with the change:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Step agreement, worse run | 13.7% | 18.7% | 35.3% (missed) | at most 20% |
| Step agreement of the ten-cycle run | 13.7% | 18.7% | 35.3% | |
| Step agreement of the settling run | 10.2% | 10.8% | 6.0% | |
| Ring frequency on its preset before the loop acts | 990.777 MHz | 989.874 MHz | 990.296 MHz | |
| Fine gain from the loop's start (from the DCO fit) | −0.799 (−0.743) MHz/LSB | −1.171 (−1.182) MHz/LSB | −0.602 (−0.413) MHz/LSB | |
| Start phase error, ten-cycle run | 84.5 ps | 111.3 ps (missed) | 64.6 ps | 60 to 100 ps |
| Floor of the first correction | 51.4 ps | 87.4 ps | 33.8 ps | below the start |
| Locked cycles of the ten-cycle run | 10 | 7 (missed) | 10 | 10 |
| Cycles with the commanded count | 10 | 10 | 10 | 10 |
| Sign of the first correction | +1 | +1 | +1 | +1 |
| Locked cycles of the settling run | 31 | 31 | 31 | at least 20 |
| Start phase error, settling run | 219.3 ps | 223.9 ps | 234.0 ps | at least 200 ps |
| Mean DCO frequency, last 20 cycles | 990.066 MHz | 990.051 MHz | 990.078 MHz | 990.001 to 990.199 MHz |
| Analog power | 5.40 mW | 4.37 mW | 6.80 mW | at most 14 mW at tt |
| CPU time of the bench | 43.0 min | 30.7 min | 45.8 min | |

The settling run's agreement moved from 7.0% to 10.2% at tt, because its DCO law took its period from the settled edge fit and its preset moved from fine 40 to 44.

At ss the model agreement is met, but the ten-cycle run started at 111.3 ps, above the 100 ps window, so its first three cycles lay outside the lock window. The run is aimed at 93.7 ps, halfway between its floor and 100 ps, from the transistor probe, which runs without its TDC. Two offsets that the probe cannot see moved the start. The run's own TDC placed its lock point 33.8 ps before the lock probe's, which adds that much to the start, and the ring ran 0.27 MHz faster with the TDC in place than in the probe. The lock-point offset was there before the fix as well (see the note on the start of the ten-cycle run), and the old start still put the run at 88.9 ps against an aim of 89 ps at ss. The floor also rose from 79.1 to 87.4 ps, because the lock probe read a TDC step of 42.4 ps in the loop (37.7 ps from the TDC fit), which leaves only 12.6 ps between the floor and the top of the window.

At ff the agreement improved from 83.7% to 35.3% but still misses. The run falls faster than the model after the first corrections and undershoots to −65.5 ps, where the model reaches −44.6 ps. The fine gain fitted on the loop's start (−0.602 MHz/LSB) is 46% above the DCO fit's at ff, and the model with the DCO fit's gain gives 68.2%, so the gain of the ring in the loop is the first suspect. A third attempt should read the ring's fine step from the run's own cycles after the first correction and check it against the edge fit.

## Third attempt

### Aim with the detector in place

The ten-cycle run was first aimed from a second probe of the transistor loop that carried its TDC and ran open loop on the run's fine preset until seven cycles after the closing edge, with its lock point placed by the lock probe's step. That probe missed the run's own lock point by 13.3 ps at ss (see Runs below), and it has been replaced by a closed-loop trial of the run itself.

### Aim from a closed-loop trial

The bench now runs the ten-cycle run twice. The trial starts from the aim that the probe without the TDC gives with the lock point of the TDC fit, beside the lock probe. Its own codes place its lock point, with the lock probe's step, and its start error against that point shifts the reference delay of the recorded run to the aim. Both runs have the same presets, so the recorded run differs from the trial only in its reference delay. The settling run starts as soon as the lock probe ends, so the trial adds its own CPU time but little wall time.

### First correction of the run

The run fell faster than the model at every corner because its first correction is larger. The run's logic first acts on the code read at the closing edge. That code times the cycle set by the divider's power-up state, and the logic cancels it with an empty residue history, so it does not measure the cycle's phase error. In the recorded runs it was 70 at tt and ss and 72 at ff, which the logic took as 4, 4 and 6 steps late (114, 170 and 143 ps) while the closing cycles started 84.5, 111.3 and 64.6 ps late. The model also started one edge late. Its first edge stood for the cycle before the closing cycle, but it carried the residue of the closing cycle, so the model's raw codes and retimer paths ran one cycle out of step with the run's.

The model is now started on the run's closing cycle with that cycle's phase error. At the edge where the run first acts, the model's logic is given the error of the code that the run's logic read at the closing edge, with its filter on the preset and its gear restarted. The model also takes the LMS steps that the logic takes. The presets hold the steps as shifts (3 for g and 0 for d), which the logic turns into steps of 8 and 1 register units, while the model had been given 3 and 0 as steps.

Replayed on the recorded runs of the second attempt (schematic, model started from each run's own state), the comparison gives:

| Step agreement | tt | ss | ff |
|---|---|---|---|
| Ten-cycle run, model given the run's closing code | 15.5% | 14.5% | 27.2% |
| Ten-cycle run, as recorded | 13.7% | 18.7% | 35.3% |
| Settling run, model given the run's closing code | 7.3% | not replayed | 6.9% |
| Settling run, as recorded | 10.2% | 10.8% | 6.0% |

The previous comparison, replayed the same way, gives the recorded figures to within 0.3 points except for the settling run at ss (14.4% against 10.8%), whose replay is therefore left out. The model's fine codes now follow the run's in the first cycles (23, 21, 21 against 23, 20, 22 at ff, where they were 24, 21, 23), and its g and d registers follow the run's exactly for the first five cycles.

### Fine gain of the ring in the run

The bench reads the ring's fine gain from the run's own cycles after the first correction. Each reference cycle gives the mean DCO frequency over a whole number of five-period ripples on the fine code in effect, and the gain is the slope of a straight line through them. On the recorded runs it gives −0.800, −1.179 and −0.620 MHz/LSB at tt, ss and ff, within 3% of the gain fitted on the loop's start (−0.799, −1.171 and −0.602 MHz/LSB) that the model is given. The ring's gain therefore does not make the run fall faster at ff. The DCO fit still measures eight periods, and its gain (−0.413 MHz/LSB at ff) still sets the loop gains and the gear, whose choice the comparison does not change.

### Remaining miss at ff

With the run's closing code in the model, the model and the run read codes within one of each other in every cycle at ff, but one code (23.8 ps) is 37% of the 64.6 ps start. The delay that each cycle's code implies about the run's own lock point spread from −30 to +21 ps in the recorded ff run, while quantisation accounts for ±12 ps, so the detector is not a uniform line at the codes the run reads. The model's TDC is a uniform line on the run's step. From the sixth cycle on the run fell to −65.5 ps where the model reached −47.9 ps.

### Runs

The loop bench with the third attempt (`signoff sim signoff/ensclk.toml loop --corner ss`, schematic) was run at ss only. tt and ff were not run, so their figures are the replays above.

| Figure at ss | Third attempt | Second attempt | Limit |
|---|---|---|---|
| Step agreement, worse run | 15.6% | 18.7% | at most 20% |
| Step agreement of the ten-cycle run | 15.6% | 18.7% | |
| Step agreement of the settling run | 10.2% | 10.8% | |
| Start phase error, ten-cycle run | 107.0 ps (missed) | 111.3 ps (missed) | 60 to 100 ps |
| Floor of the first correction | 87.4 ps | 87.4 ps | below the start |
| Locked cycles of the ten-cycle run | 8 (missed) | 7 (missed) | 10 |
| Cycles with the commanded count | 10 | 10 | 10 |
| Sign of the first correction | +1 | +1 | +1 |
| Locked cycles of the settling run | 31 | 31 | at least 20 |
| Start phase error, settling run | 223.9 ps | 223.9 ps | at least 200 ps |
| Mean DCO frequency, last 20 cycles | 990.051 MHz | 990.051 MHz | 990.001 to 990.199 MHz |
| Analog power | 4.37 mW | 4.37 mW | |
| Ring gain read from the run (from the loop's start) | −1.185 (−1.171) MHz/LSB | | |
| CPU time of the bench | 44.1 min | 30.7 min | |

The bench took 29 minutes of wall time at ss, 8 more than before, because the probe with the detector (7.9 CPU-minutes) runs longer than the lock probe beside it.

The aim still missed at ss. The probe with the detector placed its lock point at 2301.5 ps and started 52.1 ps late, so the run was aimed at 93.7 ps, but the run placed its own lock point at 2288.2 ps and started 107.0 ps late. Both lock points rest on the same step and differ only in the codes they were read from. The probe stays open at one phase, while the run moves about three codes over its ten cycles, and each code's implied delay about the line scatters by up to ±35 ps at ss (step 42.4 ps). The open-loop probe therefore misplaced the run's lock point by 13.3 ps, while the window above the floor is 12.6 ps wide at ss. Aiming from a closed-loop trial of the run itself, which reads the same codes, would cost one more ten-cycle run (10.8 CPU-minutes at ss).

### Runs with the trial

The loop bench with the trial (`signoff sim signoff/ensclk.toml loop`, schematic, each corner run once) gave:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Step agreement, worse run | 15.2% | 15.1% | 18.8% | at most 20% |
| Step agreement of the settling run | 7.3% | 10.2% | 6.9% | |
| Trial start against its own lock point | 30.1 ps | 58.6 ps | 26.4 ps | |
| Aim of the ten-cycle run | 80.0 ps | 93.7 ps | 80.0 ps | |
| Start phase error, ten-cycle run | 81.7 ps | 106.9 ps (missed) | 78.5 ps | 60 to 100 ps |
| Lock point of the trial, of the run | 1692.5, 1690.1 ps | 2295.3, 2281.8 ps | 1329.2, 1330.2 ps | |
| Floor of the first correction | 51.4 ps | 87.4 ps | 33.8 ps | below the start |
| Locked cycles of the ten-cycle run | 10 | 8 (missed) | 10 | 10 |
| Cycles with the commanded count, sign of the first correction | 10, +1 | 10, +1 | 10, +1 | 10, +1 |
| Locked cycles and start of the settling run | 31, 219.3 ps | 31, 223.9 ps | 31, 234.0 ps | at least 20, 200 ps |
| Mean DCO frequency, last 20 cycles | 990.066 MHz | 990.051 MHz | 990.078 MHz | 990.001 to 990.199 MHz |
| Analog power | 5.40 mW | 4.37 mW | 6.80 mW | at most 14 mW at tt |
| CPU time of the bench (of it the trial) | 51.6 (11.9) min | 41.9 (9.7) min | 58.9 (13.7) min | |

The model agreement is met at every corner, and the ten-cycle run starts within 2 ps of its aim at tt and ff. At ss the run read exactly the codes of the third attempt's run (58, 60, 62, 64, 66, 56, 58, 60, 62, 66), although its reference edge came 35 ps later than the trial's, so its lock point moved with the delay and its start stayed at 107 ps.

### Cause of the miss at ss

The codes of every ten-cycle run are almost all even (all ten at ss and ff, eight of ten at tt). A sweep of the stop delay against the TDC alone (schematic, ff, 40 stop edges 4 ps apart) read code 60 over 68 ps, 61 and 63 once each, and 62 over 40 ps, against a line step of 21.8 ps. The TDC's odd codes are therefore almost empty, and the loop sees a quantiser of two line stages (85 ps at ss). A lock point placed from ten such codes moves with the reference delay by whole steps, so no aim can move the start at ss by less than about one code. The TDC's odd stages now have flops of their own type (note on the TDC odd codes).

### Runs with the repaired TDC

With the repaired TDC, the loop bench read odd and even codes alike in the trial (56, 58, 61, 63, 65 among them at ss). The lock probe's step, a slope fitted on its four codes, came out at 46.4 ps at ss against 37.5 ps along the line and 40.3 and 39.7 ps in the trial and the run, so the floor came to 95.8 ps and left 4 ps below the top of the window. Placed with that slope, the lock points of the trial and the run differed by 7.7 ps, and the run started at 105.0 ps. Placed with the line's step, the same two runs give lock points 2.2 ps apart. The trial and the run now place their lock points, and the floor, with the line's step from the TDC fit. One run at ss (`signoff sim signoff/ensclk.toml loop --corner ss`, schematic) then gave:

| Figure at ss | Repaired TDC, line step | Limit |
|---|---|---|
| Step agreement, worse run | 11.0% | at most 20% |
| Step agreement of the settling run | 4.8% | |
| Trial start, aim | 41.1 ps, 88.6 ps | |
| Start phase error, ten-cycle run | 94.6 ps | 60 to 100 ps |
| Floor of the first correction | 77.2 ps | below the start |
| Locked cycles of the ten-cycle run | 10 | 10 |
| Mean DCO frequency, last 20 cycles | 990.110 MHz | 990.001 to 990.199 MHz |
| Analog power | 4.53 mW | |

The tt and ff runs beside it ran past the bench's 45 minutes with three loop benches and the TDC benches on the machine and were stopped, so their figures come from the clean-clone CI run given in the README. The bench now has 75 minutes.

### Result

The clean-clone CI run (`.ci/run`, schematic) gave a step agreement of 12.2%, 5.0% and 19.8% at tt, ss and ff (settling run 5.9%, 5.0% and 6.0%), with the ten-cycle run starting at 85.5, 92.6 and 81.7 ps above floors of 50.4, 77.2 and 30.7 ps and holding all ten cycles at every corner. The row is met, with little margin at ff.

## Start of the ring

The run also shows a property of the DCO. An open coarse plate that is pulled below ground is clamped by its switch's junction and creeps back over hundreds of nanoseconds, so the ring's frequency depends on how it started. A drawn DCO may want a bleed path on those plates.

## Miss at ff after the model rows on the logic as built

The clean-clone CI run of d068e95 (`.ci/run`, schematic) gave a step agreement of 12.3%, 5.0% and 20.01% at tt, ss and ff, so the row misses at ff by 0.01 of a point, where it had passed at 19.8%. The settling run agreed within 3.3%, 5.0% and 5.9%, and the ten-cycle run again started inside its window (85.5, 92.6 and 80.8 ps) and held all ten cycles at every corner.

At ff the model chose an acquisition gear of 16 cycles (3 ppm over its last window) in place of 6, so the whole ten-cycle run ran with the doubled proportional gain. The gear is the minimum of misses that jump between neighbouring counts. The bench's gear search was run again in Python on the ff figures that the run printed (−0.416 MHz/LSB, a TDC step of 21.6 ps), once with the model as it stood before this work and once with the model after it. Both chose 13 cycles at a duty cycle of 48.0% and 16 cycles at 48.2%, and gave the same misses at every count. The model's changes therefore did not turn the choice. The fitted figures did, and the loop bench's DCO edge decks were shortened in the same work, which moves its fitted duty cycle and gain by small amounts. A choice that moves with 0.2 points of duty cycle is itself a fault of the gear search, to be mended with the comparison.

The figure shows again that the comparison on a start of about 80 ps has an allowance of less than one TDC code at ff (22 ps), so its verdict follows the aim and the gear. The row stands in `signoff/pending` until the comparison is made on a phase step of at least 200 ps, eight TDC codes or more, with the DCO gain taken from the edge fit.

## Agreement on a step of eleven codes

The model is now judged on a transistor step run. The bench starts it about eleven TDC codes early (at least 200 ps and two steps beyond it), on the side of the line that has 66 codes below the lock point, and compares its ten cycles from the closing one with the model started on the closing cycle. The model takes the DCO gain of the edge fit and the step of the TDC fit of the same bench run, and the duty error of the open-loop transistor probe. The step run then takes the place of the closed-loop trial: its own codes place its lock point, and the ten-cycle run is aimed from it.

| Corner | Step run start | Step agreement | Ten-cycle run start (aim) | Agreement of the settling and ten-cycle runs, printed only |
|---|---|---|---|---|
| tt | −359.3 ps, −12.9 codes | 2.54% | 78.9 ps (80.0) | 14.5% and 16.6% |
| ss | −456.9 ps, −12.2 codes | 4.82% | 98.4 ps (88.6) | 14.0% and 10.5% |
| ff | −284.6 ps, −13.2 codes | 6.67% | 80.7 ps (80.0) | 5.3% and 20.5% |

Runs of `signoff sim signoff/ensclk.toml loop --corner X` (schematic) at the three corners side by side. The largest difference at ss was 22 ps at the third cycle, where the run fell faster than the model (−314.1 against −292.1 ps).

`tests/test_loop_bench.py` runs the model against its own response to the same early start: the true figures agree within 1%, a doubled DCO gain scores 63.6%, a halved one 41.4% and a doubled TDC step 80.1%, so each fails the 20% bar.

The settling run's agreement rose from 3 to 6% to 5 to 15%, because its model now takes the TDC fit's step (27.9, 37.4 and 21.6 ps) and no longer the step of the run's own lock-point line (29.8 ps at tt, 40.6 ps at ss). The ten-cycle run lands within a few picoseconds of its aim at tt and ff but 10 ps off at ss, because the step run places its lock point from the four or five codes within 12 of 66 that its settling cycles read, each of which places it only to within half a step.

## Aim without the probes

### Miss at ff

The step run at ff in the clean-clone CI run of 3354423 started at +715.0 ps (+33.1 codes, its first five codes saturated) where it was aimed at −243.2 ps. The bench aimed it from the closing error of the transistor probe, which ran open loop with its TDC replaced by its input load, and moved the reference by the difference, as if the start error fell one for one with the reference delay. The probe's divider did not count like the closed runs' divider. Its first edge after power-up came at 13.81 ns, against 5.71 ns in the step run, the ten-cycle run and the edge fit, and by the closing cycle its edges stood 0.96 ns, about one DCO period, ahead of the step run's. The step run therefore started one period later than aimed. At tt and ss the probe's divider started with the others. A closed run on the same fine code later started just as late (see the failure at ff below).

In the clean-clone CI run of 3354423 the first divider edge of the step and ten-cycle runs came within 13 ps of the edge fit's at every corner, although their reference delays differed by 450 to 640 ps. What moves with the reference is the logic's launches. Each divider edge takes the word launched before it, so a launch that crosses a divider edge moves every later divider edge by one DCO period, and the start error is a sawtooth of the reference delay with the DCO period. The loop's launches come half a reference period after each logic edge, so on the edge fits of that CI run the crossing lies 5 to 6 ns of start error away from lock, far from every aim.

### Aim on the runs' own start

The bench now predicts the closing cycle of each run from the edges that fix it, by the measurement's own rules, and the transistor probe and the lock probe are gone.

- The step run is predicted on the edge fit, which starts the ring, divider and retimer from power-up like the loop. Its DCO edges, scaled to the run's fine code, and its first divider edge set the divider's counts. The settling probe gives the launches, the logic and reference edges and the retimer's delay, and the lock point is the TDC fit's.
- The ten-cycle run is predicted on the step run's own edges up to its first correction, scaled to the ten-cycle run's preset, and pinned to the step run's start against the lock point that every unsaturated code of its ten cycles places (see the first run at ss below).
- The settling run is predicted on its own probe against the step run's lock point plus 25 ps, because the settling loop read its target code 9 to 33 ps later than the step run in the loop bench runs of 862bc4b and the clean-clone CI run of 3354423. It now starts after the step run, beside the ten-cycle run.

Each aim scans the reference delay over a whole reference period in steps of 2 ps and takes the delay whose predicted start lies nearest its aim, inside the range that the run allows, with every launch at least 200 ps clear of the divider's edges up to the closing cycle. A start one period off from a crossed launch is therefore seen in the prediction and passed over, as long as the divider starts where the edge fit puts it (see the failure at ff below). The bench fails when the step run starts less than eight codes or 200 ps from lock or reads a saturated code in its ten cycles, and when the ten-cycle run starts outside 60 to 100 ps or below its floor.

The step run is preset on the edge fit's fine code. Its d comes from the settling probe's duty error with half the difference of the behavioural DCO's rise and fall ramps added back, since those ramps cross mid-supply half a ramp after their edges. The ten-cycle run takes its fine preset from the step run's ring frequency on its preset and its d from the step run's duty error. The model is given the estimated duty error for both transistor runs. The runs below aimed the ten-cycle run at 80 ps, but no higher than 85 ps unless the floor left less than a third of the room, because at ss it had landed 7 to 10 ps above its aim of 88.6 ps in the loop bench runs of 862bc4b and the clean-clone CI run of 3354423. On merging, the bench took the aim of the note on the start of the ten-cycle transistor run instead: 80 ps at every corner, 20 ps below the window's end.

Replayed on the recorded runs of the clean-clone CI run of 3354423 (schematic), the prediction gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run start against its own lock point, predicted on its probe and measured | 227.0 and 226.3 ps | 223.8 and 225.8 ps | 230.5 and 230.4 ps |
| Step run start against the TDC fit's lock point, predicted on the edge fit and measured | −362.4 and −347.1 ps | −501.3 and −466.1 ps | +700.8 and +715.5 ps |
| Ten-cycle run start, predicted on the step run and measured | 80.0 and 81.2 ps | 88.8 and 95.8 ps | 80.0 and 66.9 ps |
| Duty error on transistors, estimated and measured in the step run | −39.7 and −37.3 ps | −72.0 and −66.0 ps | −16.9 and −17.1 ps |

The prediction on the edge fit gives the step run's one-period miss at ff. Against the same lock point its starts lie 15 to 35 ps earlier than the runs', because the ring runs 400 to 470 ppm slower in the loop than in the edge fit, and the settling probe's retimer, which lacks the TDC's stop input, switches 7 to 19 ps sooner than the transistor runs'. The step run's own lock point lies 22 to 37 ps after the TDC fit's in the unsaturated runs and more than makes up for it, so the step runs at tt and ss below started at or beyond their aims. The ten-cycle predictions miss by the difference between the two runs' lock points, which each run places from its own codes.

### First run at ss

The first run at ss (`signoff sim signoff/ensclk.toml loop --corner ss` at c556255, schematic) aimed the ten-cycle run against the step run's lock point from the codes within 12 of 66, as the step run is measured. The ten-cycle run started at 101.0 ps against a predicted 84.3 ps and held 9 of its 10 cycles, so the bench failed. Its lock point lay 20.0 ps before the step run's. The delays that the step run's ten codes imply for the lock point spread from 2157 to 2229 ps in that run, on a line step of 37.4 ps, and the six codes within reach held the high end. Placed from every unsaturated code of its ten cycles, the step run's lock point would have lain 9.4 ps after the ten-cycle run's in that run. Over that run, the tt run below and the runs of 862bc4b and 3354423, it lies 2.5 to 9.4 ps after at ss and −7.4 to +1.9 ps at tt and ff, against 7.7 to 20.0 ps and −0.4 to +8.5 ps from the codes within reach. The saturated ff step run of 3354423 is left out. The aim now takes that lock point. The step run is still measured against its own lock point from the codes within reach.

### Runs

The loop bench (`signoff sim signoff/ensclk.toml loop --corner X`, schematic, one corner at a time) gave these figures at ea14320 for ss and ff, where it failed at the step run. The tt run was made at c556255, before the aim took the lock point from every code. It placed the ten-cycle run's aim on a lock point 6.7 ps later than ea14320 would have, and every other step is the same.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Settling run start, predicted | 237.8 ps, 230.5 ps | 233.2 ps, 229.7 ps |  | at least 200 ps |
| Locked cycles of the settling run | 30 | 30 |  | at least 20 |
| Mean DCO frequency, last 20 cycles | 990.123 MHz | 990.084 MHz |  | 990.001 to 990.199 MHz |
| Step run start, aim, predicted against the TDC fit's lock point | −317.5 ps (−11.4 codes), −307.3 ps, −307.2 ps | −411.5 ps (−11.0 codes), −411.9 ps, −411.1 ps | read code 0 from its closing edge, −242.7 ps predicted | at least 200 ps and 8 codes |
| Step agreement with the model | 5.42% | 9.32% |  | at most 20% |
| Fine gain spread, edge fit, step run and ten-cycle run | 1.030 | 1.026 |  | at most 1.10 |
| Ten-cycle run start, aim, predicted | 87.0 ps, 80.0 ps, 80.1 ps | 89.2 ps, 85.0 ps, 85.0 ps |  | 60 to 100 ps, above the floor |
| Floor of the first correction | 57.6 ps | 77.2 ps |  | below the start |
| Locked cycles, commanded counts and sign of the ten-cycle run | 10, 10, +1 | 10, 10, +1 |  | 10, 10, +1 |
| Fine preset of the step run and of the ten-cycle run | 35 and 34 | 20 and 19 | 23 | |
| Ring on the step run's preset | 989.624 MHz | 989.088 MHz |  | |
| Duty error on transistors, estimated and in the step run | −39.7 and −37.1 ps | −72.0 and −66.0 ps | −17.0 ps estimated | |
| Analog power | 5.56 mW | 4.53 mW |  | at most 14 mW at tt |
| CPU time of the bench | 46.7 min | 31.1 min | 11.3 min to the failure | |

The step run now starts on the edge fit's fine code, where the ring runs 480 ppm slow at tt and 1,020 ppm slow at ss, and its agreement rose from 2.8% and 5.0% in the clean-clone CI run of 3354423 to 5.4% and 9.3%. The model leads the run by up to 38 ps at ss, five cycles after the closing one. The ten-cycle run starts on the step run's own ring, 360 ppm and 160 ppm off the channel.

CPU minutes by phase, against the clean-clone CI run of 3354423:

| Phase | tt, CI | tt | ss, CI | ss | ff, CI | ff |
|---|---|---|---|---|---|---|
| DCO, edge and TDC fits | 5.5 | 4.4 | 5.1 | 4.2 | 5.7 |  |
| Settling probe | 0.2 | 0.2 | 0.2 | 0.1 | 0.2 |  |
| Transistor probe | 3.1 | | 2.6 | | 3.7 | |
| Lock probe | 4.0 | | 3.3 | | 3.4 | |
| Step run | 12.3 | 12.1 | 10.8 | 7.6 | 13.4 |  |
| Settling run | 16.0 | 17.3 | 12.6 | 10.5 | 17.6 |  |
| Ten-cycle run | 12.7 | 12.7 | 9.5 | 8.5 | 13.4 |  |
| Total | 53.7 | 46.7 | 44.0 | 31.1 | 57.4 | 11.3 to the failure |

The same step run at ss took 9.8 CPU-minutes in the first run and 7.6 in the second, so the machine's load moves these figures by a fifth. The settling run now waits for the step run, so the bench's wall time is about that of the step run and the settling run together, 33 minutes at tt and 26 at ss.

### Failure at ff

At ff the bench failed at ea14320. The step run was aimed at −243.2 ps on fine 23, the edge fit's preset, and predicted at −242.7 ps against the TDC fit's lock point. Its logic read code 0 at its first five edges and then 1, 12, 22, 16, 31, 41, 50 and 58, so the run started about a DCO period early and read too few codes near 66 to place its lock point, and the bench stopped. Its divider gave no edge between the power-up glitch at 0.97 ns and 13.81 ns, where the edge fit's divider gave its first edge at 5.71 ns, as did edge decks run at fine 23 and at fine 21 on the same corner (`edge_run` of the loop bench, 25 periods). That is the late start of the transistor probe of 3354423 at ff, which also ran on fine 23, whose divider also first gave an edge at 13.81 ns, and whose divider supply current matched to within 1 µA in every nanosecond. The step and ten-cycle runs of that CI run, on fine 21, started their dividers at 5.71 ns. The late start therefore belongs neither to the probe nor to the reference delay, which differed by 1.3 ns between the two late runs. The loop decks drive the divider's word and restart from the co-simulated logic, while the edge decks tie them through kit buffers.

The aim cannot see that start, because it takes the divider's first edge from the edge fit. The bench now checks the step run's first divider edge against the edge fit's and stops with that cause when they lie more than half a DCO period apart, and it fails a ten-cycle run whose divider starts away from the step run's. Replayed on this run, the check reads +8.0 DCO periods. A step run that lands off but still places its lock point runs to the end and fails on its start.

### Cause at ff and fix

The co-simulated logic set its outputs from its reset at 31 ps, at the full 1.89 V of the ff supply, while every rail of the deck still ramped from 0 V over 1 ns. The divider's word bits therefore stood above its own supply through its power-up, and the divider came up in another state than in the edge decks, whose kit buffers ramp with their supply. A rerun of the failed step run to 20 ns with the word, restart and code nodes saved (ff, schematic) showed the word at 1.89 V from 31 ps and the divider's first edge at 13.80 ns. The same deck with each logic output scaled by the logic's supply gave its first edge at 5.71 ns, as in the edge fit.

Each output of the co-simulation subcircuits now follows the logic's supply, as a cell's output does: the bridge gives a share of the supply and a behavioural source multiplies it by the supply. The loop bench at ff on the merged tree then started the step run at −236.7 ps (−11.0 codes) against a prediction of −243.9 ps, with its divider where the edge fit puts it.

### Clean-clone CI run of 8e197ca

With the fix, the loop bench met every row at every corner (schematic). The step runs started at −11.0, −11.3 and −11.0 codes at tt, ss and ff, against their own lock points, with agreements of 3.4%, 4.0% and 5.0%. The ten-cycle runs started at 72.8, 89.4 and 73.3 ps on an aim of 80 ps, the fine gains spread 1.030, 1.022 and 1.040, and the bench took 31.8, 26.0 and 34.6 CPU minutes on a machine that also ran other simulations on 3 of its 8 cores.
