# ensclk

ensclk is a fractional-N all-digital PLL that clocks one tile of an accelerator on SKY130 at 1.8 V. It multiplies a 100 MHz reference to any frequency from 0.5 to 1.0 GHz in steps of 100 MHz / 2^20, relocks after a channel change and tracks the die temperature in the background. A three-stage ring DCO with a binary MIM coarse bank and a unary MOS fine bank is locked through a TSPC multi-modulus divider, a dual-edge retimer and an 80-stage TDC. The retimer passes the divider edge on the rising or the falling DCO edge, as the accumulator residue dictates, which halves the span that the TDC must cover. The logic cancels the remaining quantisation error from the residue, and one sign-LMS engine with two taps scales that cancellation by the TDC gain and removes the duty-cycle error of the falling-edge path. A sequencer calibrates the DCO at cold start, keeps its law in ten words, solves each channel from that law and re-centres the band as temperature moves.

```
 REF_IN ─► refbuf ─► ref ─────────────────────► tdc start          tdc_q[79:0] ─┐
                                          ckr ─► tdc stop                       │
 dco ─┬─► outbuf ─► CLK_OUT (200 fF)                                            ▼
      ├─► divider (5 to 11) ─► divclk ─► retimer (rise or fall) ─► ckr    ensclk_ctrl (ref domain)
      │                          └────────────────────────────────────► divclk count, sequencer,
      └──────────────────────────────────────► retimer clock             DCO law, cancellation,
 ▲  coarse[6:0] fine[63:0] ◄── sky130_fd_sc_hd__buf_2 ◄──────────────── two-tap LMS, PI filter,
 └──────────── div_mod[3:0] ret_sel ◄── sky130_fd_sc_hd__buf_2 ◄──────── registers
```

## Results

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the schematics, simulated with junction areas and estimated wire loads, and the model is fitted at each corner to block simulations of those schematics. The rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

The figures of the tables below come from `signoff run signoff/ensclk.toml` and `signoff run signoff/dco.toml` as `.ci/run` ran them on a clean clone. That run gave SIGNOFF OPEN for both configurations, with every failed item in `signoff/pending`, caught 3 of 3 planted faults and passed 766 tests with 11 listed misses. It took 60 minutes of wall time on 8 cores and 251.1 CPU-minutes of benches (loop 140.1, tdc 40.1 with its new stop-delay sweep, dco 38.5 over both configurations, model 31.9, logic 0.7), which is over the 200 CPU-minutes that CI aims at. `doc/figures/loop_settling_tt.png` is the settling run at tt, `doc/figures/dco_tuning_tt.png` the DCO's bands at tt and both temperature ends, and `doc/figures/phase_noise_tt.png` the phase noise by source at tt.

### Loop

The loop bench takes the two-run form of the specification (`signoff run signoff/ensclk.toml`, bench loop, schematic). The settling run has a behavioural DCO and divider fitted at the corner, with refbuf, retimer and TDC on transistors. The ten-cycle run has every block on transistors. `doc/figures/loop_settling_tt.png` is the settling run at tt.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Start phase error | 231.0 ps | 236.2 ps | 232.2 ps | at least 200 ps | settling run |
| Locked cycles at the end of the run | 31 | 31 | 31 | at least 20 | settling run |
| Mean DCO frequency over the last 20 cycles | 990.104 MHz | 990.107 MHz | 990.080 MHz | 990.001 to 990.199 MHz | settling run |
| Start phase error | 85.5 ps | 92.6 ps | 81.7 ps | 60 to 100 ps | ten-cycle run |
| Floor below which the first correction rounds to no move | 50.4 ps | 77.2 ps | 30.7 ps | below the start | ten-cycle run |
| Cycles inside the lock window | 10 | 10 | 10 | 10 | ten-cycle run |
| Cycles with the commanded divider count | 10 | 10 | 10 | 10 | ten-cycle run |
| Sign of the first correction | +1 | +1 | +1 | +1 | ten-cycle run |
| Step agreement with the model, worse run | 12.2% | 5.0% | 19.8% | at most 20% | both runs |
| Step agreement of the settling run alone | 5.9% | 5.0% | 6.0% | | settling run |
| Analog power, locked on 990.1 MHz | 5.57 mW | 4.54 mW | 6.98 mW | at most 14 mW at tt | ten-cycle run |
| Acquisition gear chosen by the model | 10 cycles | 5 cycles | 6 cycles | | bench fit |
| CPU time of the whole bench | 47.5 min | 39.3 min | 53.3 min | | |

Power at tt by block, from the same ten-cycle run: DCO 3.14 mW, outbuf into 200 fF 1.14 mW, TDC 0.89 mW, divider 0.24 mW, retimer 0.14 mW, refbuf 0.02 mW, kit buffers 0.002 mW. The logic's power comes with the OpenROAD flow, so the total power goal is open.

The ten-cycle run is run twice. A closed-loop trial places the run's own lock point from its codes with the TDC line's step, and the recorded run is moved from the trial's start to its aim, so the start lands within 6 ps of it (aims 80.0, 88.6 and 80.0 ps). Every ring node starts low, because an open coarse plate pulled below ground creeps back over hundreds of nanoseconds and the ring would drift through the run. The model starts on the run's closing cycle with the code that the run's logic registered there and with the logic's own LMS steps. The agreement at ff has little margin (19.8% against 20%). The earlier attempts and their figures are in the note on the model agreement of the transistor run. The TDC read almost no odd codes until its odd stages got flops of their own type (note on the TDC odd codes).

### Model

The model bench fits the plant at each corner from lean block decks of the schematics (the DCO law at −40 and 125 °C, the TDC over the whole reference period, the divider and retimer delays), closes the loop around the bit-true model of ensclk_ctrl and runs the scenarios (`signoff run signoff/ensclk.toml`, bench model, model).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst relock over the channel set, band search included | 2.06 µs | 2.25 µs | 1.21 µs | at most 4 µs |
| Cycle slips through the temperature ramp | 0 | 0 | 0 | 0 |
| Largest phase error through the ramp | 56 ps | 113 ps | 43 ps | at most 150 ps |
| Random jitter, 10 kHz to 50 MHz on 990.1 MHz, from device noise | 3.73 ps | | | at most 12 ps (stretch 9 ps) |
| Worst fractional spur after LMS trim | −39.7 dBc | −35.3 dBc | −42.7 dBc | at most −32 dBc |
| Worst fractional spur, five TDC mismatch samples (tdc bench) | −33.2 to −38.1 dBc | | | at most −32 dBc |
| Narrowest code of the stop-delay sweep, five TDC mismatch samples (tdc bench) | 0.58 to 1.16 steps | | | own gate: at least 0.5 |
| Bandwidth after gain trim, worst of 0.5 and 1.0 GHz | 3.52 MHz | 2.34 MHz | 2.37 MHz | 2 to 4 MHz |
| Peaking after gain trim | 1.37 dB | 1.67 dB | 1.56 dB | at most 2 dB |
| LMS convergence from cold start | 1.17 µs | 6.07 µs | 4.31 µs | stretch: at most 20 µs |

The jitter at tt splits into the fine code's quantisation 2.4 ps as the loop dithers it, the TDC's quantisation 2.4 ps, the DCO's device noise 1.5 ps, the thermal edge jitter of the TDC line, its stop path and the retimer 0.14 ps, and the reference buffer 0.02 ps. The DCO's free-running phase noise is −103.3 dBc/Hz at 1 MHz. A rounded fine code would give 6.5 ps and a halved fine step 4.1 ps (note on the jitter sources). Through the temperature ramp the loop feeds the slope of its fine level forward and launches each band switch with the offset fine code in the same cycle, so it holds lock with no slip (note on re-centring through the ramp). The law of the model carries a cubic term and the codes either side of the top coarse bit, which the ring needs (note on the DCO law at the top coarse bit).

### Logic

The logic bench closes ensclk_ctrl, simulated in Icarus under cocotb, around the plant model and checks every output against the bit-true model in every reference cycle (`signoff run signoff/ensclk.toml`, bench logic). It ran 7 cases (cold start, channel changes down and up, a band switch on a cooling ramp, loss of lock and relock, a temperature step, a calibration that cannot succeed) with 0 failures, and the reset test found 0 unknown outputs. A coarse synthesis in Yosys gives 393 free-running flops and 1,268 behind clock gates. The logic is not yet taken through the OpenROAD flow.

### DCO

The dco bench sweeps every coarse code at both fine ends with short transients, at each corner and both temperature ends, with the outbuf and its 200 fF tile as load (`signoff run signoff/dco.toml`, schematic). The rows of `dco.toml` stay open until the DCO is drawn and extracted.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (code 127, fine bank full), −40 and 125 °C | 0.341 and 0.273 GHz | 0.238 and 0.199 GHz | 0.471 and 0.369 GHz | at most 0.5 GHz |
| Highest frequency (code 0, fine bank empty), −40 and 125 °C | 2.230 and 1.707 GHz | 1.756 and 1.385 GHz | 2.731 and 2.058 GHz | at least 1.0 GHz |
| Least overlap of adjacent bands, −40 and 125 °C | 49.9 and 60.2% | 37.5 and 52.5% | 61.0 and 66.3% | at least 30% |
| Least overlap, five mismatch samples at tt | 54.8 to 56.7% | | | at least 30% |
| Ring supply sensitivity near 990 MHz, −40 and 125 °C | 741 and 717 MHz/V | 926 and 835 MHz/V | 609 and 604 MHz/V | |

The DCO's crossings of the corners (ss at −40 °C, ff at 1.71 V and 125 °C, MIM high with ff devices and MIM low with ss devices) are in the note on the DCO crossings, and those of the other blocks in the note on the crossings of the blocks.

## Two commands

On a fresh machine of this kind (Debian with ngspice, xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`), these two commands do all the set-up:

```
make loop    # the main job: the loop bench at the typical corner
make test    # the project's tests, then the whole sign-off
```

Both install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb) and netlist the schematics first. `make test` runs `signoff run` on every configuration in `signoff/` (`dco.toml` and `ensclk.toml`), prints the CPU minutes of each bench run and their total, and prints `signoff/pending`. `.ci/run` installs the system packages it needs and runs `make test`.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the locked limits of the specification. It builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, so the IP is not signed off while that list holds a row.

`signoff/ensclk.toml` lists the six leaf blocks as cells, includes `signoff/ensclk.limits.toml`, an unchanged copy of the locked limits, and holds the benches loop, model, dco, tdc and logic with three planted faults. `signoff/dco.toml` holds the DCO rows for the drawn and extracted DCO, which is not drawn yet. While you work, you run one bench at one corner:

```
signoff sim signoff/ensclk.toml loop --corner tt
```

## The loop bench

A run of the whole loop on transistors costs about 8 s of CPU time a simulated nanosecond at tt, so the loop bench takes the two-run form of the specification. At the corner that it is given, it does the following:

1. It fits the DCO with its whole loop load (codes for 990.1 MHz, fine-bank gain, period law, duty cycle, edge rate and divider delay) and the TDC from its lean fit, and designs the PI gains for 2.8 MHz at a damping of 1.05. The model picks the length of the acquisition gear at the corner.
2. Open-loop probes find the lock point of the settling loop with its TDC, the duty error of each loop and the frequency of the ring as it starts in the loop, with every ring node started low.
3. The settling run has a behavioural DCO on the fitted period law (an XSPICE `d_osc`) and a behavioural divider, with refbuf, retimer and TDC on transistors and the logic co-simulated in Icarus through `d_cosim`. It starts about 230 ps from lock, runs 34 cycles after the loop closes and prints `locked_cycles`, `start_phase_error_ps` and `frequency_mhz`, the mean DCO frequency over the last 20 reference cycles.
4. The ten-cycle run has every block on transistors. A first closed-loop trial of it places its own lock point with the TDC line's step, and the recorded run is moved from the trial to start inside the lock window near 80 ps (clear of the floor below which its first correction rounds to no move). It prints `transistor_start_phase_error_ps`, `transistor_locked_cycles`, `transistor_counts_right`, `transistor_correction_sign`, the floor and `analog_power_mw` with its breakdown by block.
5. The model is started from the state of each run with the figures fitted in the same bench run, and `step_agreement_pct` is the worse of the two runs.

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
