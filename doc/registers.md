# ensclk_ctrl registers

The loop logic has a small register bus in the reference clock domain. A write takes effect on the rising edge of `clk` at which `we` is high, with the register chosen by `addr[3:0]` and the value on `wdata[31:0]`. `rdata[31:0]` is combinational from `addr`, so you can read a register in the same cycle that you address it. Unused bits and unused addresses read as 0, and writes to the read-only addresses are ignored.

Every writable register sits behind its own clock gate (`sky130_fd_sc_hd__dlclkp_1` in synthesis, a latch and an AND gate in simulation), which opens only for the write. Every reset value is a module parameter of `ensclk_ctrl`. The defaults set the 990.1 MHz channel word in manual mode with the loop and the LMS running. The coarse and fine defaults (64 and 32) put the ring on a middle band, not on 990.1 MHz, so in manual mode you write the coarse code and the fine preset for your channel and corner, or you calibrate in automatic mode.

## Modes

In manual mode (`automatic` clear) the loop runs from the registers exactly as written: the coarse code, the fine preset, the gains and the g seed are yours. In automatic mode the sequencer drives the coarse code, the divider channel, the fine preset, the gains, the g seed and `div_restart`, and the registers give it the channel, the gains at the design point and the nominal fine-bank gain.

To calibrate, write the channel to FCW, then write CONTROL with `automatic`, `calibrate`, `lms_enable` and `enable` set. The reset values of TARGET and LMS are the design's, so a cold start needs no other write. The rising edge of `calibrate` starts the cold start. `lock` rises when the loop has locked on the channel, or `cal_fail` rises when calibration can't succeed. After that, each write of a new channel to FCW starts a channel change. Clear `calibrate` before you start a second calibration.

The divider serves integer parts 5 to 10 only. A write to FCW with an integer part outside that range is refused: FCW keeps its channel, the loop stays on it, and `fcw_refused` in STATUS is set. The flag clears at the next write to FCW that is taken, and you can rewrite the present channel to clear it without a channel change.

## Register map

| Address | Name | Bits | Field | Access | Reset parameter | Default | Meaning |
|---|---|---|---|---|---|---|---|
| 0x0 | FCW | 23:20 | N | RW | `FCW_RESET[23:20]` | 9 | Integer part of the channel (5 to 10) |
| | | 19:0 | F | RW | `FCW_RESET[19:0]` | 944767 | Fraction in units of 2^-20 |
| 0x1 | CONTROL | 0 | enable | RW | `CONTROL_RESET[0]` | 1 | Runs the accumulator, the filter and the LMS (manual mode) |
| | | 1 | open_loop | RW | `CONTROL_RESET[1]` | 0 | Holds the fine code at the preset while e and the LMS keep running (manual mode) |
| | | 2 | lms_enable | RW | `CONTROL_RESET[2]` | 1 | Trains g and d. In manual mode g and d follow their seeds while it is clear |
| | | 3 | restart | RW | `CONTROL_RESET[3]` | 0 | Drives `div_restart`, clears the accumulator and presets the filter (manual mode) |
| | | 4 | automatic | RW | `CONTROL_RESET[4]` | 0 | Hands the loop to the sequencer |
| | | 5 | calibrate | RW | `CONTROL_RESET[5]` | 0 | A rising edge starts the cold start in automatic mode |
| 0x2 | CODES | 6:0 | coarse | RW | `COARSE_RESET` | 64 | Coarse code driven on `coarse[6:0]` in manual mode |
| | | 14:8 | fine preset | RW | `FINE_RESET` | 32 | Fine code in open loop and the integrator start value (0 to 64) |
| 0x3 | GAINS | 12:0 | kp | RW | `KP_RESET` | 0x0922 | Proportional gain, 2^-2 + 2^-4 fine LSB per TDC step |
| | | 28:16 | ki | RW | `KI_RESET` | 0x1b27 | Integral gain, 2^-7 − 2^-12 fine LSB per TDC step |
| 0x4 | TARGET | 7:0 | q0 | RW | `Q0_RESET` | 66 | Lock code of the TDC |
| | | 22:8 | E_SAT | RW | `E_SAT_RESET` | 1536 | Error given to a saturated code, in 1/64 TDC step |
| | | 30:23 | acquire_cycles | RW | `ACQUIRE_CYCLES_RESET` | 8 | Cycles with the proportional gain doubled after the loop closes, and four times as many after a band switch while locked |
| 0x5 | LMS | 15:0 | g seed | RW | `G_RESET` | 10240 | DCO period in TDC steps on the FCW channel, 8 fraction bits (40.0) |
| | | 27:16 | d seed | RW | `D_RESET` | 0 | Duty-cycle error in TDC steps, signed, 6 fraction bits |
| | | 29:28 | mu_g | RW | `MU_G_RESET` | 3 | g step of 2^mu_g LSB, so 8 LSB at reset |
| | | 31:30 | mu_d | RW | `MU_D_RESET` | 0 | d step of 2^mu_d LSB |
| 0x6 | STATUS | 6:0 | fine code | RO | | 32 | Fine code n now driven on `fine[63:0]` |
| | | 7 | saturated | RO | | 0 | The last code was saturated (empty line, falling front or full line) |
| | | 8 | lock | RO | | 0 | Same as the `lock` output |
| | | 9 | cal_fail | RO | | 0 | Same as the `cal_fail` output |
| | | 10 | fcw_refused | RO | | 0 | The last write to FCW was refused because its integer part lay outside 5 to 10 |
| | | 31:16 | e | RO | | 0 | Last cancelled error, signed, in 1/64 TDC step |
| 0x7 | TAPS | 15:0 | g | RO | | 10240 | Trained g |
| | | 27:16 | d | RO | | 0 | Trained d |
| 0x8 | NOMINAL | 19:0 | r nominal | RW | `R_NOMINAL_RESET` | 198541 | Nominal fine units in one reference period, 4 fraction bits (0.79 MHz/LSB at 990.1 MHz) |
| 0x9 | LAW_INDEX | 3:0 | index | RW | | 0 | Law word that LAW_DATA reads and writes |
| 0xa | LAW_DATA | 23:0 | word | RW | | | Law word at LAW_INDEX. Writes land only in manual mode |
| 0xb | SEQUENCE | 3:0 | state | RO | | 0 | Sequencer state, in the table below |
| | | 14:8 | coarse | RO | | 64 | Coarse code chosen by the sequencer |

## Gain fields

kp and ki use the same 13-bit format, gain = s0 2^-a0 + s1 2^-a1, in fine-code LSB per TDC step.

| Bits | Field | Meaning |
|---|---|---|
| 4:0 | a0 | First shift |
| 5 | s0 | First term on |
| 10:6 | a1 | Second shift |
| 11 | s1 on | Second term on |
| 12 | s1 negative | Second term subtracted |

The default gains (kp = 0.3125, ki = 0.00757) are designed on the figures that the other defaults stand for: 0.79 MHz per fine LSB from r nominal and a TDC step of 25.25 ps from the g seed of 40.0, on 990.1 MHz. They give a closed-loop bandwidth of 2.68 MHz and 1.50 dB of peaking with the two cycles of latency, at a damping of 1.05 (`model.gains.reset_words`, model). The sequencer scales the gains by the ratio of the measured figures to these, so the three defaults must be changed together. In manual mode, scale both in proportion to 1/(g K_DCO) when g or the fine-bank gain moves. In automatic mode the sequencer does this at every channel change: it scales the register gains by (X/G)/(X0/G0), where X is the channel's period in fine units and G the reference period in TDC steps, and X0 and G0 are the same for the reset channel (`FCW_RESET`), the nominal fine-bank gain and the g seed. The register gains, the nominal gain and the g seed therefore stand for the reset channel, whatever channel you calibrate on. It then writes the nearest two-term gains.

## DCO law

The sequencer keeps the DCO law in ten words. The period is k (A + Σ c_i w_i/s + n) in units of the fine capacitor, where c_i are the coarse bits, w_i their weights at calibration, s the scale of the fine unit and n the fine code. The law holds r = 1/k and σ = 1/s, so that it needs no division to solve for a channel.

| Index | Word | Bits | Format | Written by |
|---|---|---|---|---|
| 0 | r | 20 | fine units in one reference period, 4 fraction bits | the fine-gain counts, then every tracking window |
| 1 | A | 18, signed | fine units at coarse code 0 and fine code 0, 6 fraction bits | the fine-gain counts (the base of the searched band), the end of calibration, then two well-separated channels |
| 2 to 8 | w0 to w6 | 13 to 18 | coarse weights in fine units, 6 fraction bits | the weight measurement |
| 9 | σ | 14 | 1/s, 12 fraction bits (4096 is 1) | every band switch |

## Sequencer

| State | Code | What happens |
|---|---|---|
| IDLE | 0 | Manual mode, or automatic mode before a calibration |
| START | 1 | Takes the design point of the gains from the FCW channel (two divisions) |
| SEARCH | 2 | Binary search of the coarse code by divclk counts over 256 cycles at divider ratio 5 and fine code 32, keeping the highest code that still runs at or above the channel |
| GAIN | 3 | Counts over 2,048 cycles at fine codes 8 and 56, then r and the base of the searched band |
| WEIGHT | 4 | Measures each weight against all lower bits, from bit 0 up |
| TRAIN | 5 | Locks on N + 316000/2^20 (N from FCW, 9 for a 1.0 GHz channel) and trains the LMS for 2,048 cycles, where neither tap freezes and the residues do not repeat within a few cycles |
| SOLVE | 6 | Solves the law for a channel, restarts the divider and presets the codes and gains |
| ACQUIRE | 7 | Closed loop until 64 cycles in a row have \|e\| below 50 ps and no saturated code. Steps the coarse code toward the channel when the loop slips or holds the fine code at an end. After 4,000 cycles without lock the cold start runs again |
| TRACK | 8 | Locked, with background re-centring and law updates |
| FAIL | 9 | cal_fail. The DCO stays on the nearest band with LOCK low |

The sequencer's arithmetic goes through one shared multiplier, whose product is read at the next edge, and one serial divider that takes 25 cycles, so no reference cycle holds more than one product. The divider takes its divisor from the multiplier's register, which no step reads while a division runs. Words that only one part of the sequence needs (the solve, the tracking updates, the calibration counts) share one gated register, and each gated word loads on a strobe decoded from the state.

A weight is measured in closed loop. The lower code of bit i (its lower bits all set) is counted at fine code 56, the loop locks on the channel that the count gives, the fine code is averaged over 256 cycles after 256 cycles of settling, then the upper code (bit i alone) is switched in with the integrator offset by the last step, and the fine code is averaged again. The difference is the step of bit i over all lower bits. Where the count gives a channel outside the divider's ratios (5 to 10 in the integer part), both codes are instead counted over 2,048 cycles and the step comes from the two counts and r.

A channel change solves r/(N + F) = A + Σ c_i w_i σ + n greedily from the top bit, with n aimed at 16 and so landing between 16 and about 48. It scales the gains and the g seed (g is proportional to 1/f), restarts the divider for one cycle, presets the fine code and closes the loop three cycles later. The acquisition gear then runs for `acquire_cycles`. If the TDC saturates for 16 cycles in a row, the fine code is walked one LSB a cycle by the sign of the saturation until a code is read, and the walk is then taken back, so that the loop resumes from the frequency it had.

The law is linear, and the ring's period curves over the coarse range, so the solved band can miss the channel by a band or two at the ends of the range. In acquisition the divclk edges are counted against the reference cycles, and the fine code is watched at its ends. When the count is off by 2 in either direction, or the fine code sits at 0 or 64 for 16 cycles in a row, the channel is solved again on the next coarse code in that direction (down when the DCO runs slow or the fine code sits at 0). The fine code is preset where the last band ran out, moved by the law's step between the two codes (Σ ±w_i, unscaled), and the divider restarts.

While locked, the fine code is averaged over windows of 64 cycles, which see at most 1.6 LSB of drift on the specification's temperature ramp. When the average leaves 10% to 90% of the fine range, the coarse code steps by one and the integrator is offset by the predicted step Σ ±w_i σ. The weights are summed one a cycle after the window ends and the sum is scaled by σ in a cycle of its own, so the sequencer steps the coarse code nine cycles after the window ends. The window decision never feeds the multiplier. The coarse output is registered once more than the sequencer, so the new band and the offset fine code reach the ring in the same reference cycle. The proportional gain is then doubled for four times `acquire_cycles`. The window after the switch is skipped while the step settles, and the next one measures the settled jump against the level that the slope before the switch would have reached (three times the level at the switch less twice the level before). σ is scaled by the jump over the prediction. In every window without a switch, the change of the level since the last window is fed forward to the integrator on each cycle that follows (16 integrator units a cycle for each unit of change, up to ±1,023), so that a temperature ramp is followed without a standing phase error. In a window without a switch, r follows the fine code on the channel (k alone). A frozen g (2F near an integer) keeps the value that the channel change set, because the TDC step moves only 3 to 10% over the temperature range while the fine unit that r follows moves 33 to 47%. The first such window on a channel whose frequency differs by more than a quarter from the last settled channel solves A from the two settled periods instead, and r follows from the next window.

Lock is lost after 8 saturated codes in a row, or when the divclk edges over 1,024 cycles differ from the cycles by more than one, and the channel change is then run again. cal_fail is set when the fine-gain counts do not fall with the fine code, when r lies outside 0.5 to 2 times the nominal (K_DCO scaled to the nominal channel outside 0.5 to 2 times its nominal value), or when the solved fine code of a channel lies outside 0 to 64.

## Loop behaviour

The first-order accumulator adds F at every rising edge of `clk`. `div_mod` (N plus the carry) and `ret_sel` (the residue at or above one half) are launched on the falling edge that follows, because the divider and retimer latch them on a divclk edge just after the next rising edge.

The TDC code read at rising edge j + `RESIDUE_DELAY` (3 by default, at least 2) is taken to belong to the residue of rising edge j. The decode reads the polarity of the front. With a rising front (either of the first two stages high) the code q is the number of ones in `tdc_q`, and the error is

e = 64 (q - q0) + round(g r' / 2^22) - d ret_sel

in 1/64 TDC step, where r' holds the low 19 bits of that residue. An empty line or a falling front (the first two stages low with ones above them, which ref's falling edge leaves when the stop comes more than half a reference period late) gives -E_SAT, and a full line gives +E_SAT. Saturated codes leave g and d unchanged. e is registered one cycle after the code is read, and the fine code one cycle after e. A positive e lowers the fine code, which speeds up the DCO. The integrator is clamped to the fine range, so it never winds up.

`divclk` is counted in a 4-bit Gray counter in its own domain, sampled by two flops on `clk` and differenced, so the count of a reference cycle reaches the sequencer three edges later.

## Tap training

Writing the LMS register loads g and d from the new seeds on the next cycle in manual mode. With lms_enable set, each unsaturated code moves g against sign(e) sign(r' - 1/4) and d with sign(e) sign(ret_sel - 1/2). g is held at 1.0 or above.

A tap is frozen while its regressor repeats too slowly to train inside the loop bandwidth. g is frozen when 2F mod 2^20 lies closer than 2^16 to 0 or 2^20, and d is frozen when F does. An integer channel (F = 0) therefore freezes both.
