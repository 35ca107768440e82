# ensclk

ensclk is a fractional-N all-digital PLL that clocks one tile of an accelerator on SKY130 at 1.8 V. It multiplies a 100 MHz reference to any frequency from 0.5 to 1.0 GHz in steps of 100 MHz / 2^20, relocks after a channel change and tracks the die temperature in the background. A three-stage ring DCO with a binary MIM coarse bank and a unary MOS fine bank is locked through a TSPC multi-modulus divider, a dual-edge retimer and an 80-stage TDC. The retimer passes the divider edge on the rising or the falling DCO edge, as the accumulator residue dictates, which halves the span that the TDC must cover. The logic cancels the remaining quantisation error from the residue, and one sign-LMS engine with two taps scales that cancellation by the TDC gain and removes the duty-cycle error of the falling-edge path. A sequencer calibrates the DCO at cold start, keeps its law in ten words, solves each channel from that law and re-centres the band as temperature moves.

```
 REF_IN ─► refbuf ─► ref ─────────────────────► tdc start          tdc_q[79:0] ─┐
                                          ckr ─► tdc stop                       │
 dco ─┬─► outbuf ─► CLK_OUT (200 fF)                                            ▼
      ├─► divider (5 to 11) ─► divclk ─► retimer (rise or fall) ─► ckr    ensclk_ctrl (ref domain)
      │                          └─► sky130_fd_sc_hd__buf_2 ──────────► divclk count, sequencer,
      └──────────────────────────────────────► retimer clock             DCO law, cancellation,
 ▲  coarse[6:0] fine[63:0] ◄── sky130_fd_sc_hd__buf_2 ◄──────────────── two-tap LMS, PI filter,
 └──────────── div_mod[3:0] ret_sel ◄── sky130_fd_sc_hd__buf_2 ◄──────── registers
```

## Results

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the schematics, simulated with junction areas and estimated wire loads, and the model is fitted at each corner to block simulations of those schematics. The rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

The figures of the tables below come from `signoff run signoff/ensclk.toml` and `signoff run signoff/dco.toml` as `.ci/run` ran them on a clean clone of bfbb518, unless a row names another run. That run gave SIGNOFF OPEN for both configurations, with every failed item in `signoff/pending`. It caught 3 of 3 planted faults and passed 1,031 tests with 11 listed misses. The sign-off took 42 minutes of wall time on 8 cores, on a machine that ran nothing else, and 189.2 CPU-minutes of benches and faults: loop 94.5 (32.3, 27.3 and 34.9 at tt, ss and ff), model 24.0, dco 26.0 and 0.4 in the two configurations, tdc 21.6, logic 0.6, and the fault runs 22.2 (dco 13.0, model 8.6, logic 0.6). Since the clean-clone CI run of 8e197ca the divider's output has its own pin and kit buffer, and the model cold-starts on the datasheet's writes alone, and every row of the dco and tdc benches came out the same. The total is over the budget of about 170 CPU-minutes, so the budget stands in `signoff/pending`, although a machine of 2 cores would take about 95 minutes, inside CI's 120 (note on the CPU time of CI). `doc/figures/loop_settling_tt.png` is the settling run at tt of an earlier clean-clone CI run, `doc/figures/dco_tuning_tt.png` the DCO's bands at tt and both temperature ends, and `doc/figures/phase_noise_tt.png` the phase noise by source at tt.

### Loop

The loop bench takes the two-run form of the specification, with a third run on transistors for the model comparison. The settling run has a behavioural DCO and divider fitted at the corner, with refbuf, retimer and TDC on transistors. The step run and the ten-cycle run have every block on transistors. The figures below come from the loop bench in the clean-clone CI run of bfbb518 (schematic). `doc/figures/loop_settling_tt.png` is the settling run at tt of an earlier clean-clone CI run.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Start phase error | 233.7 ps | 245.2 ps | 241.1 ps | at least 200 ps | settling run |
| Locked cycles at the end of the run | 30 | 30 | 30 | at least 20 | settling run |
| Mean DCO frequency over the last 20 cycles | 990.125 MHz | 990.139 MHz | 990.127 MHz | 990.001 to 990.199 MHz | settling run |
| Mean phase error over the last 20 cycles, bench and logic | −31.0 ps, −0.72 steps | 0.1 ps, 0.44 steps | −8.0 ps, −0.17 steps | | settling run |
| Start phase error | −303.0 ps (−10.8 codes) | −424.8 ps (−11.3 codes) | −233.0 ps (−10.8 codes) | at least 200 ps and 8 codes, unsaturated | step run |
| Step agreement with the model | 3.0% | 3.9% | 5.0% | at most 20% | step run |
| Fine gain, largest over smallest of edge fit, step run and ten-cycle run | 1.030 | 1.022 | 1.032 | at most 1.10 | all |
| Start phase error (aim 80 ps) | 72.9 ps | 89.2 ps | 72.9 ps | 60 to 100 ps | ten-cycle run |
| Floor below which the first correction rounds to no move | 57.6 ps | 77.2 ps | 39.0 ps | below the start | ten-cycle run |
| Cycles inside the lock window | 10 | 10 | 10 | 10 | ten-cycle run |
| Cycles with the commanded divider count | 10 | 10 | 10 | 10 | ten-cycle run |
| Sign of the answer to the first code that carries the start error | +1 | +1 | +1 | +1 | ten-cycle run |
| Analog power, locked on 990.1 MHz | 5.58 mW | 4.54 mW | 6.98 mW | at most 14 mW at tt | ten-cycle run |
| Acquisition gear chosen by the model | 7 cycles | 14 cycles | 4 cycles |  | bench fit |
| CPU time of the whole bench | 32.3 min | 27.3 min | 34.9 min |  |  |

Power at tt by block, from the same ten-cycle run: DCO 3.14 mW, outbuf into 200 fF 1.14 mW, TDC 0.89 mW, divider 0.24 mW, retimer 0.14 mW, refbuf 0.02 mW, kit buffers on `vdd_buf` with the divclk buffer 0.009 mW. The logic's power comes with the OpenROAD flow, so the total power goal is open.

The step run starts about eleven TDC codes early, on the side of the line that has 66 codes below the lock point, and the model is started on its closing cycle with the DCO gain of the edge fit and the step of the TDC fit, never with figures read off the run. Its own codes place its lock point with the line's step. No run is made only to aim another. The bench predicts each run's closing cycle from the edges that fix it (the step run from the edge fit and the settling probe, the ten-cycle run from the step run and the settling run from its probe). The settling probe, 5 to 6 s of CPU time, fits the settling run's digital delay and the duty error, and its launches serve the aims. The bench keeps every launch of the logic at least 200 ps clear of the divider's edges. The step runs started 3.4, 13.7 and 9.3 ps from their predictions, which are made against the TDC fit's lock point while each run is measured against its own. The ten-cycle run is aimed at 80 ps against the lock point of every unsaturated code of the step run's ten cycles, which lay 4.7 ps before, 13.2 ps after and 5.1 ps before the ten-cycle run's own, so the run at ss landed 9.2 ps above its aim (note on the start of the ten-cycle transistor run). The co-simulated logic counts the analog top's `divclk` pin in the step and ten-cycle runs and the behavioural divider's output in the settling run. The co-simulated logic's outputs follow the logic's supply as it ramps, as a cell's do. While they stood at the full supply from the start, the divider at ff powered up in another state than in the edge fit, made its first count 8 DCO periods long, and the step run of the clean-clone CI run of 8137d04 started 32.9 codes late and saturated. The bench now stops when a run's divider starts more than half a DCO period from the edge fit's. The agreements of the settling run (7.2%, 9.4% and 5.2%) and of the ten-cycle run (15.8%, 3.9% and 7.1%) are printed beside the row and judge nothing, since the first compares the model with a behavioural DCO and the second has less than one TDC code of allowance. Every deck starts from power-up, every rail ramped from 0 V over 1 ns, since the coarse plates are tied while their bits are off. The settling run's rest of −31.0, 0.1 and −8.0 ps is the tail of the loop's own step response, which the logic's own error shows alike (note on the settled phase off the lock point). The earlier attempts at the model agreement and their figures are in the note on the model agreement of the transistor run.

### Model

The model bench fits the plant at each corner from lean block decks of the schematics (the DCO law at −40 and 125 °C, the TDC over the whole reference period and at both temperature ends, the divider and retimer delays), cold-starts the bit-true model of ensclk_ctrl on it with the datasheet's writes alone (FCW, then CONTROL) and runs the scenarios on the logic as built (`signoff run signoff/ensclk.toml`, bench model, model).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst relock, channel set ending on 500.098 MHz, where g is frozen, and changes between 0.5 and 1.0 GHz after ramps to both temperature ends, judged on the plant | 2.68 µs | 1.84 µs | 2.49 µs | at most 4 µs |
| Cycle slips through the temperature ramp on 500.0, 1000.0, 500.098 and 999.902 MHz, heating and cooling | 0 | 0 | 0 | 0 |
| Largest phase error through those ramps | 87.9 ps | 111.8 ps | 118.8 ps | at most 150 ps |
| Random jitter, 10 kHz to 50 MHz on 990.1 MHz, from device noise | 3.73 ps | | | at most 12 ps (stretch 9 ps) |
| Worst fractional spur, from the taps the controller holds, 16,384 cycles | −41.7 dBc | −34.4 dBc | −44.5 dBc | at most −32 dBc |
| Worst fractional spur, five TDC mismatch samples with the DCO fitted at the corner (tdc bench) | −35.7 to −38.7 dBc | −30.2 to −36.6 dBc | | at most −32 dBc |
| Narrowest code, thresholds bisected to 0.1 step, five TDC mismatch samples (tdc bench) | 0.72 to 1.00 steps | 0.65 to 0.99 steps | | own gate: at least 0.5 |
| Bandwidth on the gain words the controller holds after its cold start and changes to 0.5, 0.75 and 1.0 GHz, worst | 2.42 MHz | 2.52 MHz | 2.61 MHz | 2 to 4 MHz |
| Peaking on the same gain words, worst | 1.73 dB | 1.65 dB | 1.55 dB | at most 2 dB |
| LMS convergence from cold start, against the plant's own taps | 1.17 µs | 5.79 µs | 4.15 µs | stretch: at most 20 µs |

The two rows of the tdc bench come from `signoff sim signoff/ensclk.toml tdc --corner tt` and `--corner ss` on the schematic with the TDC's buffered outputs. At ss, samples 3, 4 and 5 give −30.2, −30.8 and −31.0 dBc, over the limit, and samples 3 and 4 gave the same on the schematic before the buffers. In those samples the odd flops lead the even ones by 0.31 to 0.39 of a step. The miss stands in `signoff/pending` (note on the TDC output buffers and the ckr driver).

The jitter at tt splits into the fine code's quantisation 2.4 ps as the loop dithers it, the TDC's quantisation 2.4 ps, the DCO's device noise 1.5 ps, the thermal edge jitter of the TDC line, its stop path and the retimer 0.13 ps, and the reference buffer 0.02 ps. The DCO's free-running phase noise is −103.3 dBc/Hz at 1 MHz. A rounded fine code would give 6.5 ps and a halved fine step 4.1 ps (note on the jitter sources). Through the temperature ramp the loop feeds the slope of its fine level forward and launches each band switch with the offset fine code in the same cycle, so it holds lock with no slip (note on re-centring through the ramp). On the near-integer channels the g tap is frozen and keeps the value that the channel change set, since the TDC step moves only 3 to 10% over the temperature range while the DCO's fine unit moves 33 to 47% (note on the temperature ramp on near-integer channels). The reset gains are designed on the same figures as the nominal gain and the g seed, so the sequencer's trim is applied once (note on the bandwidth on the gains the controller holds). A band step in acquisition keeps the channel's solution, which brought the relock after a swing to 125 °C from 4.5 µs to under 3 µs at tt (note on the relock after a temperature swing). The law of the model carries a cubic term and the codes either side of the top coarse bit, which the ring needs (note on the DCO law at the top coarse bit).

### Logic

The logic bench closes ensclk_ctrl, simulated in Icarus under cocotb, around the plant model and checks every output, rdata among them, against the bit-true model in every reference cycle (`signoff run signoff/ensclk.toml`, bench logic). It ran 18 cases with 0 failures, each of which fails unless the sequencer branch it is written for was taken: register read-back, the channel word's integer part in manual mode and while locked, cold start, channel changes down and up, the model's relock channel set, band switches while heating and cooling, loss of lock from saturation and from the divclk count, band steps on slips in both directions and at a pinned fine end, the recalibration after 4,000 cycles without lock, a calibration that cannot succeed, a channel outside the law and the recovery on the next channel. The reset test found 0 unknown outputs. Yosys gives 374 free-running flops and 752 behind clock gates, and the deepest path out of the tracking window is 22 kit cells (same bench). That is above the budget of about 800 flops, which stands in `signoff/pending` (note on the flop cut of the loop logic). The logic is not yet taken through the OpenROAD flow.

### DCO

The dco bench sweeps every coarse code at both fine ends with short transients, at each corner and both temperature ends, with the outbuf and its 200 fF tile as load, and opens a minor and a major carry at both phases of the ring (`signoff sim signoff/ensclk.toml dco --corner X`, schematic, on the DCO with its plate ties). While a coarse bit is off, each of its plates is tied to its own ring node through a minimum nfet gated by the inverted bit, so it rests at the node's mean level and a band step settles within 17 ns whatever the ring's phase when the bit opens (note on the floating coarse plates). The code drivers run from the DCO's rail. Every deck starts from power-up, every rail ramped from 0 V. `dco.toml` holds the one row of the drawn DCO, the highest frequency, and runs only the top band. It stays open until the DCO is drawn and extracted.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (code 127, fine bank full), −40 and 125 °C | 0.339 and 0.272 GHz | 0.238 and 0.198 GHz | 0.469 and 0.368 GHz | at most 0.5 GHz |
| Highest frequency (code 0, fine bank empty), −40 and 125 °C | 2.098 and 1.609 GHz | 1.649 and 1.303 GHz | 2.576 and 1.943 GHz | at least 1.0 GHz |
| Least overlap of adjacent bands, −40 and 125 °C | 47.7 and 57.0% | 36.1 and 47.9% | 56.1 and 63.9% | at least 30% |
| Band step 20 ns after a carry opens, against its settled step, carries 31 to 32 and 63 to 64 at both phases of n2, −40 and 125 °C | 0.037 and 0.021 LSB | 0.021 and 0.051 LSB | 0.008 and 0.009 LSB | own row: at most 0.2 LSB |
| Least overlap, five mismatch samples at tt | 50.5 to 52.3% | | | at least 30% |
| Supply sensitivity near 990 MHz, ring and code drivers on the DCO rail, −40 and 125 °C | 685 and 642 MHz/V | 844 and 735 MHz/V | 568 and 553 MHz/V | |
| DCO rail ripple at 10 MHz that keeps the sideband at −32 dBc, −40 and 125 °C | 0.73 and 0.78 mV | 0.60 and 0.68 mV | 0.88 and 0.91 mV | |

The DCO's crossings of the corners (ss at −40 °C, ff at 1.71 V and 125 °C, MIM high with ff devices and MIM low with ss devices) are in the note on the DCO crossings, and those of the other blocks in the note on the crossings of the blocks. At ss, 1.71 V and −40 °C the TDC's even flops lost some writes until their set-reset latch became two NAND gates, (note on the TDC flops at the slow-cold crossing). With the buffered outputs the tdc bench there gives a narrowest code of 0.799 of a step and a worst spur of −35.0 dBc over five mismatch samples (`signoff sim signoff/ensclk.toml tdc --corner ss --at temp=-40`, schematic).

## Two commands

On a fresh machine of this kind (Debian with ngspice, xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`), these two commands do all the set-up:

```
make loop    # the main job: the loop bench at the typical corner
make test    # the project's tests, then the whole sign-off
```

Both install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb) and netlist the schematics first. `make test` runs `signoff run` on every configuration in `signoff/` (`dco.toml` and `ensclk.toml`), prints the CPU minutes of each bench run and each fault run, their sums by bench and by fault, the total and the sign-off's wall time, and prints `signoff/pending`. The CPU table fails when any bench or fault run printed no CPU figure. `.ci/run` installs the system packages it needs and runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the locked limits of the specification. It builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, so the IP is not signed off while that list holds a row.

`signoff/ensclk.toml` lists the six leaf blocks as cells, includes `signoff/ensclk.limits.toml`, an unchanged copy of the locked limits, and holds the benches loop, model, dco, tdc and logic with three planted faults. `signoff/dco.toml` includes `signoff/dco.limits.toml` and holds the one row of the drawn DCO alone, its highest frequency, for its DRC, LVS and extraction once it is drawn. Every DCO row is judged in `ensclk.toml`. While you work, you run one bench at one corner:

```
signoff sim signoff/ensclk.toml loop --corner tt
```

## The loop bench

A run of the whole loop on transistors costs about 8 s of CPU time a simulated nanosecond at tt, so the loop bench takes the two-run form of the specification. At the corner that it is given, it does the following:

1. It fits the DCO with its whole loop load, started like the loop (codes for 990.1 MHz, fine-bank gain, period law, duty cycle, edge rate and divider delay), and the TDC from its lean fit, and designs the PI gains for 2.8 MHz at a damping of 1.05. The model picks the length of the acquisition gear at the corner.
2. An open-loop probe of the settling loop without its TDC (about 10 s) gives the loop's launches, logic edges, retimer delay and duty error. The duty error of the loop on transistors is taken from it by adding back half the difference of the behavioural DCO's rising and falling ramps.
3. The step run has every block on transistors and is aimed about eleven TDC codes early, at least 200 ps and eight codes, on the ring's own start. The edge fit gives the DCO edges and the divider's first edge after power-up, the probe gives the launches, and the bench predicts the closing cycle as the measurement reads it, including any launch that crosses a divider edge. It chooses the reference delay nearest the aim that keeps every launch at least 200 ps clear of the divider's edges. Its own codes place its lock point with the TDC line's step, and it prints `step_start_phase_error_ps` and `step_agreement_pct`, the largest difference between the run and the model over its ten cycles from the closing one as a share of the start. The model takes its DCO gain from the edge fit and its step from the TDC fit. The bench fails when the run starts less than eight codes or 200 ps from lock or reads a saturated code, and stops when its divider's first edge lies more than half a DCO period from the edge fit's.
4. The ten-cycle run has every block on transistors. Its fine preset and d come from the step run's own ring frequency and duty error, and it is aimed on the step run's own start, with the ring moved to the new preset and the lock point placed from every unsaturated code of the step run's ten cycles, inside the lock window at 80 ps, 20 ps below the window's end and clear of the floor below which its first correction rounds to no move. It prints `transistor_start_phase_error_ps`, `transistor_locked_cycles`, `transistor_counts_right`, `transistor_correction_sign` (taken on the logic's answer to the closing cycle's code, the first that carries the start error), the floor and `analog_power_mw` with its breakdown by block. The bench fails when the run starts outside 60 to 100 ps or below the floor.
5. The settling run has a behavioural DCO on the fitted period law (an XSPICE `d_osc`) and a behavioural divider, with refbuf, retimer and TDC on transistors and the logic co-simulated in Icarus through `d_cosim`. It is aimed on the probe's own start at 230 ps against the step run's lock point plus 25 ps, runs beside the ten-cycle run for 34 cycles after the loop closes, and prints `locked_cycles`, `start_phase_error_ps` and `frequency_mhz`, the mean DCO frequency over the last 20 reference cycles.
6. The bench fails when the fine gains of the edge fit, the step run and the ten-cycle run differ by more than 10%.

A locked cycle is a reference cycle in which the divider gave the commanded count and the cancelled phase error, measured on the waveforms against the lock point of the same run, is below 100 ps.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics of refbuf, dco, divider, retimer, tdc and outbuf |
| `spice/` | the loop above the leaves, with the kit buffers between logic and blocks |
| `rtl/` | ensclk_ctrl in SystemVerilog (accumulator, cancellation, LMS, PI filter with dithered fine code, sequencer with the DCO law, clock-gated registers) |
| `model/` | the Python model: plant blocks and their fits, the logic's bit-true mirror, the edge-by-edge loop, the z-domain response with the gain design, the noise estimate and the scenarios |
| `benches/` | block decks and fits, the loop, model, dco, tdc and logic benches, the noise estimate, the co-simulation wrapper and the ngspice runner |
| `tests/` | pytest tests, the SystemVerilog testbenches under `tests/rtl/` and the planted faults under `tests/faults/` |
| `doc/` | the design review, the register map and the design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

The datasheet is in `doc/datasheet.md`, the register map is in `doc/registers.md`, and the review of the plan with the test or run that covers each finding is in `doc/design_review.rst`.
