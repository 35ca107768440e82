# ensclk

ensclk is a fractional-N all-digital PLL that clocks one tile of an accelerator on SKY130 at 1.8 V. It multiplies a 100 MHz reference to any frequency from 0.5 to 1.0 GHz in steps of 100 MHz / 2^20. A three-stage ring DCO with a binary MIM coarse bank and a unary MOS fine bank is locked through a TSPC multi-modulus divider, a dual-edge retimer and an 80-stage TDC. The retimer passes the divider edge on the rising or the falling DCO edge, as the accumulator residue dictates, which halves the span that the TDC must cover. The logic cancels the remaining quantisation error from the residue, and one sign-LMS engine with two taps scales that cancellation by the TDC gain and removes the duty-cycle error of the falling-edge path.

```
 REF_IN ─► refbuf ─► ref ─────────────────────► tdc start          tdc_q[79:0] ─┐
                                          ckr ─► tdc stop                       │
 dco ─┬─► outbuf ─► CLK_OUT (200 fF)                                            ▼
      ├─► divider (5 to 11) ─► divclk ─► retimer (rise or fall) ─► ckr    ensclk_ctrl (ref domain)
      └──────────────────────────────────────► retimer clock             accumulator, cancellation,
 ▲  coarse[6:0] fine[63:0] ◄── sky130_fd_sc_hd__buf_2 ◄──────────────── two-tap LMS, PI filter,
 └──────────── div_mod[3:0] ret_sel ◄── sky130_fd_sc_hd__buf_2 ◄──────── registers
```

## Results

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the schematic, simulated with junction areas and estimated wire loads.

The loop figures come from `signoff run signoff/ensclk.toml` as `.ci/run` ran it on a clean clone, with every block on its schematic. The settling run holds 35 reference cycles and is aimed at a start error of 320 ps. `doc/figures/loop_settling_tt.png` is its phase error at tt.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Locked cycles at the end of the run | 25 | 26 | 27 | at least 20 | settling run | schematic, behavioural DCO and divider |
| Start phase error | 270.5 ps | 259.8 ps | 288.0 ps | at least 200 ps | settling run | schematic, behavioural DCO and divider |
| Mean DCO frequency over the locked cycles | 990.78 MHz | 990.89 MHz | 990.78 MHz | 990.001 to 990.199 MHz (missed) | settling run | schematic, behavioural DCO and divider |
| Cycles with the commanded divider count | 10 of 10 | 10 of 10 | 10 of 10 | | ten-cycle transistor run | schematic |
| Sign of the first correction | right | right | right | | ten-cycle transistor run | schematic |
| Start error of the transistor run | 179.2 ps | 194.7 ps | 162.2 ps | | ten-cycle transistor run | schematic |
| Analog power, locked on 990.1 MHz | 5.36 mW | 4.32 mW | 6.77 mW | at most 14 mW at tt | ten-cycle transistor run | schematic |
| CPU time of the settling and transistor runs | 24.9 and 17.7 min | 21.8 and 14.5 min | 26.6 and 19.5 min | | both runs | |

The mean frequency misses its limit at every corner while the phase error stays inside 100 ps. The first locked cycle still carries up to 100 ps of error, which the loop removes inside the locked window, so the window's mean frequency is off by several hundred ppm. The model gives about −230 ppm even for a 0.5 us run, as the note on the mean frequency of the settling run records.

Power at tt by block, from the same transistor run: DCO 3.14 mW, outbuf into 200 fF 1.14 mW, TDC 0.68 mW, divider 0.24 mW, retimer 0.14 mW, refbuf 0.02 mW, kit buffers 0.002 mW. The logic is not synthesised yet, so the total power goal is open.

| Block figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| TDC step | 26.0 ps | 34.3 ps | 21.0 ps | `python3 benches/tdc_fit.py` | schematic |
| TDC span of 80 stages | 2.08 ns | 2.75 ns | 1.68 ns | `python3 benches/tdc_fit.py` | schematic |
| DCO preset for 990.1 MHz (coarse, fine) | 21, 32 | | | loop bench block fit | schematic |
| DCO fine-bank gain at 990.1 MHz | −0.79 MHz/LSB | | | loop bench block fit | schematic |
| DCO power at 990 MHz | 3.0 mW | 2.2 mW | 4.0 mW | `python3 benches/dco_fit.py tune` | schematic |
| DCO highest frequency (coarse 0, fine 0), −40 and 125 °C | 2.191 and 1.679 GHz | 1.724 and 1.361 GHz | 2.684 and 2.025 GHz | `python3 benches/dco_fit.py bands` | schematic |
| DCO lowest frequency (coarse 127, fine 64), −40 and 125 °C | 0.304 and 0.245 GHz | 0.213 and 0.178 GHz | 0.421 and 0.330 GHz | `python3 benches/dco_fit.py bands` | schematic |
| Least overlap of adjacent coarse bands, −40 and 125 °C | 46.8% and 57.0% | 33.9% and 48.5% | 56.6% and 63.9% | `python3 benches/dco_fit.py bands` | schematic |
| outbuf 20 to 80% edge into 200 fF | | 76 ps (125 °C), 85 ps (−40 °C) | | `benches/dco_outbuf.sp` | schematic |

The limits are those of the specification. The rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Two commands

On a fresh machine of this kind (Debian with ngspice, xschem, Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`), these two commands do all the set-up:

```
make loop    # the main job: the loop bench at the typical corner
make test    # the project's tests, then the whole sign-off
```

Both install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest) and netlist the schematics first. `make test` ends with `signoff run signoff/ensclk.toml` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the locked limits of the specification. It builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, so the IP is not signed off while that list holds a row.

`signoff/ensclk.toml` lists the six leaf blocks as cells and includes `signoff/ensclk.limits.toml`, an unchanged copy of the locked limits. While you work, you run one bench at one corner:

```
signoff sim signoff/ensclk.toml loop --corner tt
```

## The loop bench

A run of the whole loop on transistors costs about 8 s of CPU time a simulated nanosecond at tt, so 0.5 us would take about 68 minutes, as the design note on the loop CPU time records. The loop bench therefore takes the two-run form of the specification. At the corner that it is given, it does the following:

1. It fits the DCO from short transients (the coarse and fine codes for 990.1 MHz, the fine-bank gain, the period law and the duty cycle) and the TDC from its lean fit (step and offset), and designs the PI gains for 2.8 MHz and a damping of 1.2.
2. The settling run has a behavioural DCO on the fitted period law (an XSPICE `d_osc`) and a behavioural divider (Verilog), with refbuf, retimer, TDC, outbuf and the kit buffer on transistors. The logic is co-simulated in Icarus through `d_cosim`. It starts from the preset codes with a phase error of about 300 ps, holds the loop open on its preset until the first real feedback edge has been read, runs 35 reference cycles and prints `locked_cycles`, `frequency_mhz` and `start_phase_error_ps`.
3. The transistor run has every block on transistors and the logic co-simulated. It starts near lock with a phase error of about 150 ps and runs ten reference cycles. It prints the cycles whose divider count was the commanded one (`transistor_counts_right`), the sign of the loop's first correction (`transistor_correction_sign`, +1 when a late edge lowered the fine code) and `analog_power_mw` with its breakdown by block.

Both runs are started side by side, each in one ngspice thread, and the bench prints the CPU time of each. A locked cycle is a reference cycle in which the divider gave the commanded count and the cancelled phase error, measured on the waveforms, is below 100 ps. The phase error of a cycle is the delay from the reference edge to the retimed feedback edge, with the residue lead r'·T added back and the measured duty-cycle term removed, less the delay at which the TDC reads q0 on average.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics of refbuf, dco, divider, retimer, tdc and outbuf |
| `spice/` | the loop above the leaves, with the kit buffers between logic and blocks |
| `rtl/` | ensclk_ctrl in SystemVerilog (accumulator, cancellation, LMS, PI filter, registers) |
| `model/` | the Python loop model: gain design and the edge-by-edge loop |
| `benches/` | block benches, the lean fits, the loop bench and its measurement, the co-simulation wrapper |
| `tests/` | pytest tests, the SystemVerilog testbenches under `tests/rtl/` |
| `doc/` | the design review, the register map and the design notes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |

The datasheet is in `doc/datasheet.md`, the register map is in `doc/registers.md`, and the review of the plan with the test or run that covers each finding is in `doc/design_review.rst`.
