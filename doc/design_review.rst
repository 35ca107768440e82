Design review
=============

The plan of ensclk was read by reviewers who had no part in it and worked concrete cases through it. Each fault below was shown with a failing case, and the plan was corrected before design. A second reading of the plan and the specification gave the cases C1 to C3, which were found without simulation. The table keeps the failing case, its severity, the fix taken and the test or run that covers it. A row whose test comes with a part that is not built yet says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - 990.1 MHz at tt. The divider edge leads the ideal edge by r·T, so a cancellation that subtracts g·r' doubles the quantisation error. The loop never holds two locked cycles and the LMS drives g through zero.
     - high
     - e = q − q0 + g·r' − d·ret_sel, with q0 near the top of the line, g clamped positive and r' taken from the divider cycle that produced the code.
     - ``tests/test_model.py``: the loop locks on 990.1 MHz with the right sign and stays near T/2 with the g·r' term flipped. ``tests/rtl/tb_cancel.sv``: e within one TDC step with the true taps, and the LMS moves g and d to their true values. The loop bench on 990.1 MHz: locked cycles of the settling run, and the count and correction sign of the ten-cycle transistor run.
   * - R2
     - 545 MHz (N = 5, fraction 0.45) at ss and ff. ret_sel and div_mod, launched on ref, reach the retimer 0.6 to 2.1 ns late while its flops rise within one DCO period of ref, so ckr comes from the wrong flop or glitches.
     - high
     - sel and mod are launched on the falling edge of ref and latched inside the retimer and divider on the rising edge of divclk, with that cycle in the residue pipeline.
     - ``benches/retimer_r2.sp`` with sel toggling nearly every cycle at 545 MHz at ss and ff, run once outside CI and recorded in the note on the retimer at 545 MHz. ``tests/rtl/tb_accumulator.sv`` checks that div_mod and ret_sel change only on falling edges.
   * - R3
     - Gain trim at 990.1 MHz, then a change to 500 MHz. K_DCO falls as f² and g rises as 1/f, so the loop gain halves: 1.5 MHz of bandwidth and 2.65 dB of peaking.
     - high
     - The DCO law rescales α, ρ and the LMS seed of g at every channel change, and cal_fail judges K_DCO scaled to f_nom.
     - bandwidth and peaking at every corner, taken on the gain words that the controller holds after its cold start and after changes to 0.5, 0.75 and 1.0 GHz (R32).
   * - R4
     - Relock with the band checked by a 16-cycle count, which is ±6% (about ±3 bands). A 0.78% preset error saturates the TDC for 74 to 309 cycles.
     - high
     - Long counts at cold start only, weights measured in closed loop, and a channel change that solves the law.
     - relock at every corner, over the model's channel set and after temperature swings, judged on the plant's phase and frequency (R34). The logic bench runs the same channel set on the RTL (case relock_set).
   * - R5
     - A 128-entry band table in free-running flops draws 5.3 mW, so the total reaches about 18 mW.
     - high
     - A 9-word DCO law and clock gates on calibration-only registers.
     - Comes with the flow bench (logic power). The first loop logic has 344 flops in Yosys, about 120 of them calibration registers that still need their clock gates.
   * - R6
     - Background band switch with a band step of up to 0.7 of the fine range: a switch at 75% lands below 25% and switches back.
     - high
     - Band step 0.45 to 0.55 of the fine range, thresholds at 10% and 90%, and a step predicted to about 1 LSB.
     - The band step of the DCO schematic is measured in its block benches. The ramp rows come with re-centring in the model.
   * - R7
     - 1.0 GHz integer channel. With the lock point at code 0 an early ckr reads 0 and is taken as no error, and saturated codes count as lock.
     - high
     - Lock point q0 near the top of the line, saturated codes clamped with their sign, divider restart on ref, lock only on unsaturated codes.
     - ``tests/rtl/tb_decode.sv``: q = 0 gives −E_SAT and q = K gives +E_SAT, and the LMS holds on saturated codes. ``benches/tdc_transfer.sp``: the range of the line below q0 at tt, ss and ff. Lock detection comes with its part.
   * - R8
     - One-cycle datapath at ss_100C_1v60 with a 5% derate needs 9.7 to 13.4 ns against 7.8 ns, and one cycle of latency peaks at 1.68 dB with the planned damping.
     - high
     - Two pipeline stages with precomputed gains and a damping of 1.2.
     - ``tests/rtl/tb_pipeline.sv``: a step in the code reaches e one clock later and the fine code two clocks later. ``tests/test_model.py`` designs the gains with two cycles of latency. Setup slack comes with the flow bench.
   * - R9
     - The loop bench at 1.5 us of transistor simulation takes about 65 minutes.
     - high
     - A 0.5 us transistor run, a lean block fit, and the start error used as the phase step.
     - The loop bench prints the CPU time of its runs. At tt the whole transistor loop costs 8.2 s of CPU time a simulated nanosecond, so 0.5 us takes about 68 minutes. The bench therefore takes the two-run form, as the note on the loop CPU time records.
   * - R10
     - A DCO sized to 1.3 GHz on the schematic reaches only 0.59 to 1.04 GHz at ss if the layout keeps 0.45 to 0.8 of its speed.
     - medium
     - Wire loads of at least 40% of node capacitance in the schematic, a 3.5 mW target, and the drawn DCO measured and resized before the loop is closed on it.
     - The DCO schematic carries the wire-load capacitors. The dco bench on the extracted layout comes with the drawn DCO.
   * - R11
     - Fine-bank quantisation at a 0.1% step gives 6.5 ps of jitter, not 3.5 ps, so the total is about 8.4 ps.
     - medium
     - Budget corrected. The model chose a fine code dithered by first-order error feedback over a halved step.
     - The model bench's jitter row, which takes the dithered code as the loop drives it (3.74 ps at tt, 6.5 ps rounded and 4.1 ps with a halved step printed beside it).
   * - C1
     - 900.1 MHz (fraction 0.001). ret_sel toggles every 5 us, inside the loop bandwidth, so the type-II loop drives the sum of e to zero and sign(e) counts more cycles the wrong way. d moves away from its true value. On integer channels both regressors are constant and a temperature ramp winds up g and d.
     - high
     - Each tap is frozen when its regressor repeats inside the loop bandwidth: g when 2F lies within 1/16 of an integer, d when F does. Training on a safe fraction at cold start and the temperature correction of a frozen g come with the sequencer.
     - ``tests/rtl/tb_freeze.sv``: no tap moves on integer and near-integer channels, only d trains on the half-integer one, and both train on 990.1 MHz. ``tests/test_model.py`` checks the same freeze in the model. Near-integer channels in the spur set come with the spur row.
   * - C2
     - Locked at 1.0 GHz, heating raises k by 10% and the integrator settles at 909 units. That reading fits k = 1.1 with A = 550 as well as k = 1 with A = 641. A change to 0.5 GHz with the second solution lands 91 units off, more than the whole fine range.
     - high
     - While locked on one channel only k follows the integrator. A is updated only from readings at two well-separated periods. Relock cases follow a full temperature swing between 0.5 and 1.0 GHz in both directions.
     - relock at every corner takes changes between 0.5 and 1.0 GHz in both directions after ramps to 125 °C and to −40 °C (R34, note on the relock after a temperature swing).
   * - C3
     - A band step is about half of the 64-unit fine range, so switching coarse bit 1 alone in closed loop needs 64 units from the integrator and only about 32 are there. Bits 2 to 6 are worse, and measuring carries instead doubles the error with each bit.
     - high
     - Bit i is switched against all lower bits, so the net step is one band, on a channel where that carry is reachable, and averaged long enough that the accumulated weight error stays within the 0.3% relock budget.
     - The logic bench's cold_start case, and the model bench's cold start at every corner, whose weights set every later solve. A cold start on 700 MHz with the bench's sample law, which once measured its weights with the fine code in saturation, now measures them within 0.04% (note on the weight start in saturation).

Review of the first loop
------------------------

The first closed loop was read in the same way: the six schematics and the SPICE level above them, the logic against the model, and the loop bench with its figures and its settling waveform at tt. Each case below was shown on the project's own files, figures or short runs. R18 to R21 came from a second reading of the corrected plan, and R22 from the waveforms of a clean-clone CI run of the first loop. C1 to C3 above were found in the same way as R1 to R11, by working cases through the plan and the specification by hand, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - A stop 6.0 ns after ref finds ref's falling front in the line, and a stop at 7.5 ns finds it empty. The decode took the first as an ordinary code, and the model read +E_SAT where the logic read −E_SAT.
     - high
     - The decode reads the polarity of the front. A rising front gives the code, an empty line or a falling front is −E_SAT, a full line +E_SAT, and the LMS holds on every saturated code. The plant model has the same transfer over the whole reference period.
     - ``tests/rtl/tb_decode.sv`` with a falling front, an empty and a full line. The plant model's transfer is checked against ``benches/tdc_fit.py``'s transfer from −10 to 20 ns. The relock row of the model bench starts from phase errors anywhere in the reference period.
   * - R13
     - Weights measured at 27 °C and used at 125 °C land a band switch about 3.2 LSB off, because the coarse bank is MIM and the fine bank MOS.
     - high
     - The law carries the scale σ of the fine unit, learned from every band switch. The model takes w(T) from the DCO law fitted at both temperature ends.
     - The logic bench's band-switch case after a temperature ramp. The model bench fits the law at −40 and 125 °C, and its ramp rows run at every corner.
   * - R14
     - The settling run's mean frequency over all locked cycles measured the entry transient, and the settled phase rested 55 to 79 ps off the run's own lock point.
     - high
     - The locked frequency is the mean over the last 20 reference cycles. Each run is measured against the lock point that its own codes place. The settling run is aimed from its open-loop probe against the step run's lock point, and the ten-cycle run from the step run's own start and lock point, placed with the TDC line's step.
     - The loop bench's ``frequency_mhz`` at every corner (lock_frequency). The notes on the settled phase and on the mean frequency of the settling run record the three attempts.
   * - R15
     - The settling run's divider switched 46 to 56 ps after its DCO edge and its DCO rose in 36 ps, against 263 to 471 ps and 94 to 187 ps on transistors.
     - high
     - The behavioural DCO's edge rate and the divider's delay are fitted at the corner in the same bench run.
     - The loop bench prints the fitted divider delay and the DCO edges of the settling run at every corner.
   * - R16
     - The ring moves about 0.7 GHz/V at 990 MHz, so 1 mV of ripple at 10 MHz gives a sideband near −29 dBc.
     - medium
     - The datasheet states the sensitivity to both rails and the ripple that the tile supply must hold.
     - The dco bench prints ``dco_supply_mhz_per_v`` and ``dco_fine_rail_khz_per_mv`` at every corner and temperature end. The figures are in the datasheet.
   * - R17
     - ckr in the retimer and divider benches drove five times its real load, the DCO fit a third of its loop load, and the TDC line carried almost no wire. A dead coarse bit or an unsettled flop passed.
     - medium
     - ckr drives the TDC's own stop stage and the loop's wire estimate. The DCO fit drives outbuf into 200 fF, the divider's first stage, the retimer and the wire. The TDC line carries 2.4 fF a stage from its pitch. The band-edge bench fails on a dead or reversed bit and the resolve bench on a flop that does not settle or hold.
     - ``tests/test_dco_bench.py`` with a swapped band pair and a dead bit, ``tests/test_tdc_fit.py`` with a stuck and a drooping flop, and the TDC step at tt with the wire estimate (28.3 ps, ``python3 benches/tdc_fit.py``).
   * - R18
     - An acquisition gear that raises both gains leaves its extra integrator move behind, and the phase rests near −0.2 to −0.34 of the start error.
     - high
     - The gear doubles the proportional gain alone and keeps the integrator. The model picks its length at the corner.
     - ``tests/rtl/tb_loop_filter.sv`` for the gear, the loop bench's gear choice from starts of ±230 ps in ``tests/test_loop_bench.py``, and lock_frequency at every corner.
   * - R19
     - A transistor run started at 40 to 55 ps makes no first correction, because the fine code moves only when (P + I)·e reaches half an LSB.
     - high
     - The run is aimed near 80 ps, and the bench prints the floor at the corner and accepts only a start above it.
     - The loop bench prints ``transistor_floor_ps`` at every corner. lock_transistor_start and lock_transistor_sign at every corner.
   * - R20
     - Heating at ss with σ learned 20 °C earlier lands a band switch 1.7 to 2.1 LSB off, and the peak reaches 163 to 188 ps.
     - medium
     - The coarse output waits one cycle for the fine code that carries the offset, σ is learned from the window after the one the switch settles in, net of the integrator's slope, the slope of the fine level is fed forward to the integrator while tracking, the proportional gain is doubled for 32 cycles after a switch, and the damping is lowered to 1.05. Extrapolating σ from its last two values was tried and dropped, because it doubled the noise of the measured jump.
     - The model bench's ramp rows at every corner, heating and cooling.
   * - R21
     - The first loop logic already had 348 flops before the sequencer and the law were added.
     - low
     - About 400 free-running flops and 2.5 mW for the logic, every calibration-only register behind a clock gate.
     - The flop count in ``tests/test_rtl.py``: 393 free-running flops and 1,268 behind sky130_fd_sc_hd__dlclkp gates. The logic power comes with the flow bench.
   * - R22
     - The ten-cycle transistor run never locked, because at its preset codes the ring ran 0.17 to 0.66% slow.
     - high
     - The run is preset from the ring as it runs in the loop (the step run before it, every deck started from power-up), starts near 80 ps, and every one of its ten cycles must stay inside 100 ps.
     - lock_transistor_held at every corner.

Review of the calibrating loop
------------------------------

The loop with its calibration, model and corners was read in the same way: the six schematics and the SPICE level, the logic against its model, the model's scenarios, and the loop, model, tdc and dco benches with their figures, beside a clean-clone CI run. The cases marked as runs were simulated with the project's own model, fitted at the corner by the model bench's own fit functions, or with one short ngspice deck. R26, the bank's span, waits for the drawn DCO and is marked open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - A coarse switch that opens leaves its MIM plate floating. If its ring node is high then, the next fall pulls the plate below ground and it creeps back for longer than a microsecond, so a band step read 20 ns after a carry was 0.50 to 1.35 fine LSB off its value at 1 µs at tt. The benches hid it by starting every ring node low.
     - high
     - While its bit is off, each plate is tied to its own ring node by a minimum nfet gated by the inverted bit, with a kit xhigh_po resistor on the nets of one and two units, so it rests at the node's mean level with no static current. Every deck starts from power-up. A divider to mid-rail was simulated and dropped, because a major carry pulled its middle node and its resistors loaded the ring.
     - dco_band_step_settling at every corner and both temperature ends: 0.037 and 0.021, 0.021 and 0.051, 0.008 and 0.009 LSB at tt, ss and ff against 0.2 (dco bench, schematic, note on the floating coarse plates).
   * - R24
     - The fine lines were buf_2 outputs on the logic rail, so the DCO moved 27.5 to 49.5 kHz per mV of that rail on top of its own rail's pushing.
     - medium
     - The coarse and fine code drivers run from the DCO's rail, in the analog top level and in every bench deck.
     - The dco bench's pushing with ring and drivers together, 553 to 844 MHz/V, and the ripple at 10 MHz that keeps the sideband at −32 dBc, 0.60 to 0.91 mV, in the datasheet's section on the supply.
   * - R25
     - The odd TDC flops decided 14 ps before the even ones at ss, 0.37 of a step, and the stop-delay sweep read 0.29 of a step apart, so each code's width was known to about ±0.3 of a step against the bench's gate of 0.5.
     - medium
     - The tdc bench places each threshold it sweeps by bisection, to 0.1 of a step or better, and prints the odd flops' lead. At ss, 1.71 V, −40 °C the even flops lost writes against their keepers, so their set-reset latch became two NAND gates.
     - The tdc bench's narrowest code at every corner, and one run at ss, 1.71 V, −40 °C outside CI (``signoff sim signoff/ensclk.toml tdc --corner ss --at temp=-40``): narrowest code 0.871 of a step, odd lead 6.1 ps with nominal devices (note on the TDC flops at the slow-cold crossing).
   * - R26
     - The coarse bank spans 5.8 to 7 times in capacitance where about 4 covers 2:1 with process and temperature. On the first drawn DCO the top band at ss, 125 °C reached 1.063 GHz, 6% above the range.
     - medium
     - Open. The bank's capacitance is cut by about a quarter once the drawn ring's speed factor is measured, and the speed is spent at the top. The schematic with its plate ties reaches 1.303 GHz at ss, 125 °C and 0.469 GHz at ff, −40 °C (dco bench, schematic).
     - The DCO rows on the extracted layout, not yet run.
   * - R27
     - The step agreement of the ten-cycle run was the largest model-to-transistor difference over its cycles divided by a start of 80 to 89 ps, so the allowance was less than one TDC code and the verdict followed the aim. The settling run's half compared the model with a behavioural DCO built on the model's own law, and no test showed that a wrong DCO gain or TDC step fails the bar.
     - high
     - A transistor step run starts about eleven codes early and its ten cycles from the closing one are compared with the model, which takes the DCO gain of the edge fit and the step of the TDC fit, never the run's own. The settling and ten-cycle runs' agreements are printed beside it.
     - model_agreement on the step run: 3.4%, 4.0% and 5.0% at tt, ss and ff on starts of −11.0, −11.3 and −11.0 codes (loop bench in the clean-clone CI run of 8e197ca, schematic). The bench fails a step run that reads a saturated code in its ten cycles and stops one whose divider starts more than half a DCO period from the edge fit's. ``tests/test_loop_bench.py`` fails a doubled DCO gain (63.6%), a halved one (41.4%) and a doubled TDC step (80.1%) and passes the true figures (note on the model agreement of the transistor run).
   * - R28
     - At ff the ±4 LSB fit of eight-period decks started with every node at 0 V gave −0.413 MHz/LSB against −0.602 from the edge fit started like the loop, and the settling run's DCO and the loop gains were built on it.
     - high
     - The loop's gain, preset and the settling run's law come from the edge fit, and the bench fails when the edge fit and the gains read from the ten-cycle and step runs differ by more than 10%.
     - gain_spread 1.030, 1.022 and 1.040 at tt, ss and ff (edge fit −0.837, −1.156 and −0.619 MHz/LSB, loop bench in the clean-clone CI run of 8e197ca), with ``tests/test_loop_bench.py`` for the spread in both orders and a gain of the wrong sign.
   * - R29
     - correction_sign compared the logic's first move with the start error, but that move answers the code read at the closing edge, which times a cycle that the divider's start set.
     - medium
     - The sign is taken on the fine code logged two edges after the closing cycle's code, the first that carries the start error.
     - lock_transistor_sign at every corner, moves of −3, −1 and −2 LSB against starts of 72.8, 89.4 and 73.3 ps (clean-clone CI run of 8e197ca), with ``tests/test_loop_bench.py`` for a first move of the other sign.
   * - R30
     - The tdc bench's spur took the model's default DCO (−1 MHz/LSB and +10 ps of duty error) against −0.794 MHz/LSB and −37.6 ps fitted at tt, on a row that passed by 1.2 dB.
     - medium
     - The tdc bench fits K_DCO and the duty error at its corner from short DCO decks (the dco bench's period-law probe at the channel code ±4) and feeds them to its spur sweep. The duty error is the DCO's own and leaves out the retimer's paths.
     - fractional_spur_mismatch, with ``dco_gain_mhz_per_lsb`` and ``duty_error_ps`` printed for every sample (note on the TDC threshold bisection).
   * - R31
     - CI took 60 minutes of wall time and 251 bench CPU-minutes on 8 cores, past 120 minutes on a 2-core machine. The block decks ran on the sparse solver, the DCO configuration ran the whole sweep for one row, and the CPU total counted a bench without a CPU figure as zero and left the faults out.
     - high
     - KLU in every transient deck (not in ``.noise``), the DCO configuration on the top band alone, the TDC thresholds bisected instead of swept, shorter DCO decks in the loop bench, and a CPU total that fails on a missing figure and counts the fault runs. The clean-clone CI run of c826072 took 252.7 CPU-minutes of benches and faults, 142.8 of them in the loop bench, whose three long decks a corner take 10 to 16 CPU-minutes each. Looser simulator tolerances on those decks moved the DCO's edges by 7 to 14 ps, so the budget of about 170 stands unmet in ``signoff/pending`` after three recorded attempts. The clean-clone CI run of 8137d04, on a quiet machine, took 193.6 CPU-minutes, about 97 minutes of sign-off on 2 cores.
     - The CPU table that ``make test`` prints, with ``tests/test_cpu.py`` for a missing or garbled figure and the fault logs (note on the CPU time of CI).
   * - R32
     - The bandwidth and peaking rows came from gains designed on ideal figures, while the bench left the nominal gain register at its reset value, so at ss and ff the correction was applied twice. On the words that the controller held the loop ran 3.75 to 4.22 MHz at ff.
     - high
     - The reset gains are designed on the figures that r nominal and the g seed stand for, the bench leaves the trim to the controller, and a cold start on another channel scales the gains from the reset channel.
     - bandwidth and peaking at every corner, on the gain words that the controller holds after its cold start and after changes to 0.5, 0.75 and 1.0 GHz, and ``tests/test_model.py`` for the reset words (note on the bandwidth on the gains the controller holds).
   * - R33
     - On 500.098 MHz (5 + 1/1024) the ramp peaked at 322 to 553 ps with 4 slips at ff, and on 999.902 MHz at 138 to 227 ps, against 150 ps. A frozen g was scaled with the DCO's fine unit, which moves 33 to 47% over the temperature range, while the TDC step moves 3 to 10%.
     - high
     - The TDC is fitted at both temperature ends and the plant's line moves between them. A frozen g keeps the value that the channel change set, in the RTL and the model.
     - ramp_slips and ramp_phase_error at every corner, heating and cooling on 500.0, 1000.0, 500.098 and 999.902 MHz, and the held g in ``tests/test_logic_controller.py`` (note on the temperature ramp on near-integer channels).
   * - R34
     - Calibrated at 27 °C, held on 1.0 GHz through a ramp to 125 °C and then changed to 0.5 GHz, the loop took 4.51 µs at tt. The solve put the band four to five steps off, and each band step ran the whole solve again.
     - high
     - A band step in acquisition keeps the channel's divide, gains and g product and closes the loop within about five cycles. The law's base is left as it is, since scaling it with the learned fine-unit scale put the band five steps off after cooling at ss.
     - relock at every corner, the worst of the channel set and of changes between 0.5 and 1.0 GHz after ramps to 125 °C and −40 °C (note on the relock after a temperature swing).
   * - R35
     - The cold start trained the LMS on N + 0.3, whose ten residues bias g, and the spur rows seeded the exact taps over 4,096 cycles. On the ss fit, after changes to 999.9 and 500.1 MHz, the frozen g was 7.6% low and the spur −27.9 dBc.
     - high
     - One training fraction, 316000/2^20, in the RTL and the model, one integer lower on 1.0 GHz so that the training channel stays in range. The spur runs from the taps that the controller holds on each channel, over 16,384 cycles, and the LMS convergence is judged against the plant's own taps.
     - fractional_spur and lms_convergence at every corner (note on the fractional spur from the controller's own taps). Changes to 999.9 and then 500.1 MHz on the ss plant left g 6.8% low and −29.4 dBc until the frozen g was held, and now leave it 1.39% high, as on 500.1 MHz alone, with −42.4 dBc (same note).
   * - R36
     - The logic bench compared no rdata and reached neither the band step at a pinned fine end, the +1 band step, a heating band switch, cal_fail in the solve, loss of lock from the divclk count, the recalibration nor register read-back.
     - medium
     - A case for each branch, each failing unless its branch was taken, rdata compared every cycle, and the model's relock channel set as one case.
     - logic_failures and logic_cases, with 18 cases. The read-back case found the TDC target losing its top bit in the RTL (note on the TDC target code), and a cold start on 700 MHz measured its weights in saturation until the later changes of the sequencer (note on the weight start in saturation).
   * - R37
     - ensclk_ctrl synthesised to 1,661 flops, and the tracking path ran a seven-term add and a 62 × 62 multiply in one cycle.
     - high
     - Law words at their widths, shared scratch, strobes decoded from the state, serial band sums, and the settled jump registered before its multiply. The three recorded cuts came to 1,194, 1,140 and 1,124 flops (1,125 with the channel word's flag, 1,126 with the band step's flag that keeps the divider counting), above the budget of about 800, because the registers, the law, the product, the divider and the datapath alone hold 714.
     - The logic bench prints ``flops_free_running``, ``flops_gated`` and ``tracking_path_gates`` (374, 752 and 21 kit cells), with the note on the flop cut of the loop logic. The budget stands in ``signoff/pending``. Slack comes with the flow bench.
   * - R38
     - The settling run at tt rested at −60 to −70 ps against its own lock point from 120 ns to its end, although a type-II loop drives its detector's mean error to zero.
     - medium
     - The logic's own cancelled error, from its code log and taps, is printed beside the bench's over the last 20 cycles. They agree within half a step (−1.64 steps against −60.3 ps at tt), so no zero is wrong. The rest is the tail of the PI loop's step response, whose slow part decays over about kp/ki, 40 cycles, and which the bit-true model shows alike.
     - lock and lock_frequency at every corner, with settle_last20_mean_error_ps of −27.9, −6.7 and −10.6 ps and settle_last20_logic_error_steps of −0.77, 0.34 and −0.21 in the clean-clone CI run of 8e197ca (note on the settled phase off the lock point).
   * - R39
     - In a clean-clone CI run on a loaded machine, the noise estimate's TDC transient stopped at 6.8 of 14 ns for 40 minutes, until the sign-off's time-out voided every model row at tt.
     - medium
     - ngspice-45 ignores its total iteration count, so the runner reads the simulated time in each run's log every 10 s and stops a run that has advanced less than 10 ps over 30 reads, naming the deck and its last time. Every bench's time-out is three times its CPU minutes at its slowest corner.
     - ``tests/test_ngspice.py`` runs a deck that cannot advance and one that can (note on the stalled ngspice run). One attempt to reproduce the stall did not stall.
   * - R40
     - ensclk_analog had no divclk pin, so ensclk_ctrl's band search and count check would see no edge.
     - high
     - divclk out through a kit buf_2 on vdd_buf, fed to the co-simulated logic.
     - ``tests/test_top_pins.py`` and the smoke test's count.
   * - R41
     - At ss the documented cold start left g 24% high (mu_g reset to 0 moves g 8 steps), so 500.098 MHz, with g frozen, sawed past 100 ps.
     - high
     - mu_g resets to 3, acquire_cycles to 8.
     - relock with 500.098 MHz, documented writes only.
   * - R42
     - The register map said the defaults start 990.1 MHz, but coarse 64 and fine 32 put the ring on a middle band.
     - low
     - The text now says to write the coarse code and fine preset, or to calibrate.
     - The register map read against the reset parameters.

The lesser findings of the same reading: an integer part of 4 or 11 in the channel word is refused and flagged in STATUS bit 10 (``tests/rtl/tb_channel_word.sv`` and the cases channel_word_integer and channel_word_refused), a cold start on 1.0 GHz trains on 9 + 316000/2^20, and the relock figure is judged on the plant's phase and frequency against the channel.
