# CPU time of CI

## Failure

The clean-clone CI run took 60 minutes of wall time on 8 cores and 251.1 CPU minutes of benches: loop 140.1 (47.5, 39.3 and 53.3 at tt, ss and ff), tdc 40.1, dco 38.5 over both configurations, model 31.9 and logic 0.7. The fault reruns were not counted. CI must finish within 120 minutes on a machine of 2 cores, so the benches and the faults together must come to about 170 CPU minutes. The CPU total also counted a bench run that printed no CPU figure as zero.

## Cause

The block decks ran on ngspice's default sparse solver. The DCO configuration ran the whole band sweep at every corner and temperature end for one row on the highest frequency. The tdc bench read the stop delay on a grid of ten reads a sample (note on the TDC threshold bisection).

## Fix

Every transient deck of the benches runs on KLU (`.options klu`), the static decks in `benches/` as well as those that the Python benches write. The `.noise` deck of the noise estimate stays on the sparse solver, because KLU gives wrong noise results. KLU changes the fitted figures by numerical noise only:

| Deck, tt, schematic | Sparse | KLU | Figures with KLU |
|---|---|---|---|
| TDC lean fit, `python3 benches/tdc_fit.py` | 134 s | 72 s | step 27.94 ps, offset −214.4 ps, settle 719 ps, each within 1e-6 fs of the sparse run |
| DCO fit at codes (24, 20) and (24, 28), `python3 benches/dco_fit.py point` | 45.7 s | 38.3 s | 1009.641 and 1003.321 MHz, duty 47.0 and 46.9%, within 0.004 ppm of the sparse run |
| Quiet transient of the noise estimate's TDC line deck | 93.1 s | 53.1 s | not compared |
| Line run of the tdc bench, mismatch samples 1 and 2 | 205 and 214 s | 124 and 109 s | identical reads |

The times are ngspice CPU seconds on a machine loaded to 8 to 9.6 on 8 cores, with the nominal tt header and every block's netlist.

The DCO configuration runs `benches/dco_bench.py top`, which times only code 0 with the fine bank empty, the one code that its row needs, at the corner and at each temperature end. It gave the same 2.2304 and 1.707 GHz at −40 and 125 °C as the whole sweep (`signoff sim signoff/dco.toml dco --corner tt`, schematic) in 0.10 CPU minutes a run instead of 3.2 to 3.6. The whole sweep now runs once, in `ensclk.toml`.

`python3 -m benches.cpu build/signoff`, which `make test` runs after the sign-off, lists the CPU minutes of every bench run and of every fault rerun (`build/signoff/CONFIG/faults/FAULT/run/spec/BENCH/WHERE/command.log`), sums them by bench and by fault, and fails when any run printed no `bench_cpu_minutes`, as a run stopped by its time-out does. `make test` then prints the sign-off's wall time.

## Faults

Each fault reruns the bench of its row at the row's corners, in a patched copy:

| Fault | Row | Bench runs | CPU minutes |
|---|---|---|---|
| logic_recentre_direction | logic_failures | logic once | 1.1 on this machine, 0.7 in CI |
| model_fine_unit_length | jitter (tt only) | model at tt | about the model bench at tt |
| dco_bit0_capacitor | dco_band_overlap (every corner, −40 and 125 °C) | six whole DCO sweeps | about 13.6 from the CI run's 2.26 a run |

Run alone with `--only faults`, the sign-off also reruns the row without the fault (`faults/clean-spec`), which a whole run takes from its own results.

## Results

The runs below were made with `signoff sim signoff/ensclk.toml BENCH --corner tt -j 1` (schematic, model bench on schematic fits), before and after the change, on a machine loaded to 8 to 9.6 on 8 cores. Their CPU minutes are about 1.9 times those of the clean-clone CI run, so the last column scales the CI run's own figures by the measured ratio. The loop bench was not run.

| Bench | Runs in CI | CI run, before | Here at tt, before | Here at tt, after | CI, expected after |
|---|---|---|---|---|---|
| loop | tt, ss, ff | 140.1 | not run | not run | not changed here |
| model | tt, ss, ff | 31.9 | 26.4 | 21.4 | 25.8 |
| tdc | five samples at tt | 40.1 | 15.1 and 15.1 a sample | 8.8 and 8.4 a sample | 22.8 |
| dco in `ensclk.toml` | three corners at −40 and 125 °C, five samples at tt | 24.9 | 3.6 and 3.2 at −40 and 125 °C | not changed | 24.9 |
| dco in `dco.toml` | three corners at −40 and 125 °C | 13.6 | as above | 0.10 and 0.09 | 0.3 |
| logic | once | 0.7 | 1.1 | not changed | 0.7 |
| faults | three | not counted | | | 25.7 |

The CI run's dco figure of 38.5 is split over its 17 runs at 2.26 CPU minutes each. The faults come to 0.7 for the logic, about 11.4 for the model at tt (21.4 here, scaled by 1.9) and 13.6 for six DCO sweeps. The model bench's figures at tt were the same before and after, except `relock_us`, which moved from 2.45 to 2.51 µs. A relock time is read where the phase and frequency first stay inside their windows, so a change at the level of round-off in the fitted plant can move it by a few reference cycles.

Without the loop, CI's benches and faults are expected to take about 100 CPU minutes. To stay within 170, the loop bench must come to at most about 70 CPU minutes over its three corners.

The model bench has since gained the scenarios on the logic as built. The same bench at tt with those scenarios, run on this machine at a load average of 2.4 to 4, took 19.4 CPU minutes, against the 11.4 that the table assumes for tt. If its other corners grew alike, the model bench and its fault add about 25 CPU minutes to the figure above, and the loop bench must then come to at most about 45 CPU minutes.

## Simulator tolerances of the transistor decks

The loop bench's three long runs are the bulk of the total, and each is a deck whose CPU time follows its time points. The trial deck of the loop bench at tt (every block on transistors, the logic co-simulated) was run for its first 30 ns with the bench's options and with one tolerance changed at a time, five runs side by side on this machine at a load of 5 to 9 (`ngspice -b` on copies of the deck from `signoff sim signoff/ensclk.toml loop --corner tt`, schematic, `rusage all`). The edges are compared with those of the bench's options over the same 30 ns.

| Options beside `method=trap klu` | Accepted and rejected points | Newton iterations | Analysis CPU | Largest DCO edge shift | Largest ckr edge shift |
|---|---|---|---|---|---|
| `reltol=2e-3`, the bench's | 2,466 and 958 | 13,511 | 179 s | | |
| `reltol=2e-3 abstol=1e-10 vntol=1e-5` | 2,466 and 955 | 13,198 | 168 s | 0.19 ps | 0.27 ps |
| `reltol=2e-3 trtol=10` | 2,466 and 958 | 13,511 | 175 s | 0 | 0 |
| `reltol=2e-3 chgtol=1e-13` | 1,634 and 153 | 7,928 | 109 s | 13.7 ps | 13.5 ps |
| `reltol=4e-3` | 1,951 and 605 | 10,526 | 133 s | 7.2 ps | 7.0 ps |

The two settings that cut the time points cut the accuracy with them. A looser charge tolerance saves 39% of the CPU but moves the DCO edges by 13.7 ps in 30 ns, about 450 ppm, and a reltol of 4e-3 saves 26% for 7.2 ps, where the ten-cycle run must place its start within 60 to 100 ps and the model agreement reads errors of a few ps. The Newton tolerances save 6% of the iterations and leave the points as they were, and trtol changes nothing. None of them was taken into the benches, so the transistor runs keep their cost of about 6 CPU-seconds a simulated nanosecond on a loaded machine.

The same bench at tt, on this machine at a load of 3 to 9, took 112 s for the transistor probe and 168 s for the lock probe, against 206 and 273 s in the runs of the note on the CPU time of the loop bench at a load of 8 to 10. The CPU figures that CI prints on 8 busy cores are therefore higher than a machine of 2 cores, running two jobs, would spend on the same runs.

## Time-outs

Each bench's `minutes` is at least three times its CPU minutes at its slowest corner or sample in the clean-clone CI run given above, which ran on a busy machine: loop 180 (58.3 at ff), model 60 (15.8 at tt, where the noise estimate runs too), tdc 25 (7.5 for its slowest sample), dco 12 in `ensclk.toml` (2.6) and 2 in `dco.toml` (0.2), logic 6 (1.0).

## Result

The clean-clone CI run of d068e95 (`.ci/run`, 8 cores) took 56 minutes of wall time for the sign-off and 266.7 CPU minutes of benches and faults, as `make test` printed them.

| Bench or fault | CPU minutes |
|---|---|
| loop (52.6, 42.9 and 58.3 at tt, ss and ff) | 153.8 |
| model (15.8, 8.4 and 8.8 at tt, ss and ff) | 32.9 |
| tdc (5.5 to 7.5 a sample) | 29.8 |
| dco in `ensclk.toml` and `dco.toml` | 25.3 and 0.4 |
| logic | 1.0 |
| faults (dco 10.1, model 12.2, logic 1.0) | 23.4 |
| total | 266.7 |

The model bench with its new scenarios is inside its aim of about 20 CPU minutes at tt and 15 at ss and ff. The total is not inside about 170, and the loop bench alone is over it: its trial, settling run and recorded ten-cycle run take 12 to 19 CPU minutes each at every corner. The runs made side by side on the busy machine cost up to 1.5 times what they cost alone (the dco bench took 1.6 to 1.8 CPU minutes a run in the fault reruns, which ran one at a time, against 2.4 to 2.6 in the bench runs). The budget stands in `signoff/pending`.

The clean-clone CI run of c826072, made after the tolerance runs above on a machine that ran nothing else, took 55 minutes of wall time for the sign-off and 252.7 CPU minutes of benches and faults.

| Bench or fault | CPU minutes |
|---|---|
| loop (47.9, 40.5 and 54.4 at tt, ss and ff) | 142.8 |
| model (14.4, 8.5 and 8.9 at tt, ss and ff) | 31.9 |
| tdc (5.7 to 7.3 a sample) | 30.4 |
| dco in `ensclk.toml` and `dco.toml` | 21.9 and 0.3 |
| logic | 0.9 |
| faults (dco 10.9, model 12.6, logic 1.1) | 24.6 |
| total | 252.7 |

Three attempts are recorded: the solver, DCO configuration and TDC bisection of the fix above, the shorter fits of the loop bench (note on the CPU time of the loop bench), and the simulator tolerances of the transistor decks. The best figure is this run's 252.7 CPU minutes, about 126 minutes of sign-off on 2 cores. The loop bench's settling run, closed-loop trial and ten-cycle run take 10 to 16 CPU minutes each at every corner, and each is a deck of 130 to 370 simulated nanoseconds whose cost follows its time points, so the budget is out of reach while the bench runs three such decks a corner.

## The clean-clone CI run of 8137d04

The run of 8137d04 (the DCO with its plate ties and drivers on its rail, the TDC with its NAND latches and buffered outputs, the ckr driver resized) was made on a machine that ran nothing else. It took 40 minutes of wall time for the sign-off and 193.6 CPU minutes of benches and faults.

| Bench or fault | CPU minutes |
|---|---|
| loop (33.4, 28.0 and 36.2 at tt, ss and ff) | 97.5 |
| model (11.2, 6.1 and 6.8 at tt, ss and ff) | 24.1 |
| dco in `ensclk.toml` and `dco.toml` (2.0 to 2.4 a run) | 24.4 and 0.4 |
| tdc (five samples at tt) | 21.2 |
| logic | 0.7 |
| faults (dco 14.4, model 10.3, logic 0.7) | 25.4 |
| total | 193.6 |

On 2 cores the sign-off would take about 97 minutes, inside CI's 120, but the total stays above about 170. The two runs differ in the machine's load as well as in the circuits and benches, and runs made side by side on a busy machine cost up to 1.5 times what they cost alone, so the drop from 252.7 is not credited to any one change. The loop bench still ran two probes, whose only use was to aim other runs.

## The clean-clone CI run of 8e197ca

The run of 8e197ca (the loop bench without its transistor and lock probes, and the co-simulated logic's outputs following the logic's supply) was made while DCO simulations ran on 3 of the 8 cores. It took 45 minutes of wall time for the sign-off and 184.6 CPU minutes of benches and faults.

| Bench or fault | CPU minutes |
|---|---|
| loop (31.8, 26.0 and 34.6 at tt, ss and ff) | 92.4 |
| model (10.9, 5.9 and 6.5 at tt, ss and ff) | 23.4 |
| dco in `ensclk.toml` and `dco.toml` (2.2 to 2.6 a run) | 26.2 and 0.4 |
| tdc (3.5 to 4.4 a sample at tt) | 19.0 |
| logic | 0.6 |
| faults (dco 13.1, model 8.9, logic 0.6) | 22.7 |
| total | 184.6 |

On 2 cores the sign-off would take about 92 minutes, inside CI's 120, and the total stays above about 170. The loop bench lost its two probes, 3.5, 2.8 and 3.7 CPU minutes at tt, ss and ff in the run of 8137d04, but its step and ten-cycle runs took 0.2 to 1.1 CPU minutes more each on the busier machine, so the bench fell only from 97.5 to 92.4.

## The clean-clone CI run of 47609c9

The run of 47609c9 (the divider's output on its own pin through a kit buffer, the co-simulated logic counting it, and the model cold-started on the datasheet's writes with 500.098 MHz added to its relock channels) was made while a loop bench at ff ran on 2 of the 8 cores for its first 23 minutes. It took 50 minutes of wall time for the sign-off and 227.7 CPU minutes of benches and faults.

| Bench or fault | CPU minutes |
|---|---|
| loop (37.8, 31.7 and 40.2 at tt, ss and ff) | 109.7 |
| model (14.4, 7.8 and 8.7 at tt, ss and ff) | 30.9 |
| dco in `ensclk.toml` and `dco.toml` (2.7 to 3.2 a run) | 32.1 and 0.6 |
| tdc (5.3 to 6.6 a sample at tt) | 28.8 |
| logic | 0.9 |
| faults (dco 14.2, model 10.1, logic 0.5) | 24.8 |
| total | 227.7 |

The dco and tdc benches, which did not change and gave the same figures, took 23% and 52% more than in the run of 8e197ca, so most of the rise is the machine's load. The loop bench's phases at tt (step run 11.0, settling run 15.7 and ten-cycle run 10.8 CPU minutes in a run of the same tree made beside the model benches) are at or below the 12.1 to 12.3, 16.0 to 17.3 and 12.7 CPU minutes of earlier runs (note on the model agreement of the transistor run), so the divclk input of the co-simulated logic adds no measurable cost. On 2 cores the sign-off would take about 114 minutes at these figures, inside CI's 120 with little margin, and the total stays above about 170.

## The clean-clone CI run of bfbb518

The run of bfbb518, the tree of 47609c9 with two long lines of the model's scenarios wrapped and its documents, was made on a machine that ran nothing else. It took 42 minutes of wall time for the sign-off and 189.2 CPU minutes of benches and faults, and every figure of every bench came out as in the run of 47609c9.

| Bench or fault | CPU minutes |
|---|---|
| loop (32.3, 27.3 and 34.9 at tt, ss and ff) | 94.5 |
| model (10.9, 6.2 and 6.9 at tt, ss and ff) | 24.0 |
| dco in `ensclk.toml` and `dco.toml` | 26.0 and 0.4 |
| tdc (five samples at tt) | 21.6 |
| logic | 0.6 |
| faults (dco 13.0, model 8.6, logic 0.6) | 22.2 |
| total | 189.2 |

Against the run of 8e197ca, the loop bench rose by 2.1 CPU minutes and the model bench, which now relocks on one more channel, by 0.6. On 2 cores the sign-off would take about 95 minutes, inside CI's 120, and the total stays above about 170.
