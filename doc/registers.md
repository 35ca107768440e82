# ensclk_ctrl registers

The loop logic has a small register bus in the reference clock domain. A write takes effect on the rising edge of `clk` at which `we` is high, with the register chosen by `addr[3:0]` and the value on `wdata[31:0]`. `rdata[31:0]` is combinational from `addr`, so you can read a register in the same cycle that you address it. Unused bits and unused addresses read as 0, and writes to the read-only addresses are ignored.

Every reset value is a module parameter of `ensclk_ctrl`. The defaults below start the 990.1 MHz channel with the loop and the LMS running, and a transistor bench can override them to start closed at the first reference edge.

## Register map

| Address | Name | Bits | Field | Access | Reset parameter | Default | Meaning |
|---|---|---|---|---|---|---|---|
| 0x0 | FCW | 23:20 | N | RW | `FCW_RESET[23:20]` | 9 | Integer part of the division ratio (5 to 10) |
| | | 19:0 | F | RW | `FCW_RESET[19:0]` | 944767 | Fraction in units of 2^-20 |
| 0x1 | CONTROL | 0 | enable | RW | `CONTROL_RESET[0]` | 1 | Runs the accumulator, the filter and the LMS |
| | | 1 | open_loop | RW | `CONTROL_RESET[1]` | 0 | Holds the fine code at the preset while e and the LMS keep running |
| | | 2 | lms_enable | RW | `CONTROL_RESET[2]` | 1 | Trains g and d. When clear, g and d follow their seeds |
| | | 3 | restart | RW | `CONTROL_RESET[3]` | 0 | Drives `div_restart`, clears the accumulator and presets the filter |
| 0x2 | CODES | 6:0 | coarse | RW | `COARSE_RESET` | 64 | Coarse code driven on `coarse[6:0]` |
| | | 14:8 | fine preset | RW | `FINE_RESET` | 32 | Fine code in open loop and the integrator start value (0 to 64) |
| 0x3 | GAINS | 12:0 | kp | RW | `KP_RESET` | 0x09a2 | Proportional gain, 2^-2 + 2^-6 fine LSB per TDC step |
| | | 28:16 | ki | RW | `KI_RESET` | 0x0aa8 | Integral gain, 2^-8 + 2^-10 fine LSB per TDC step |
| 0x4 | TARGET | 7:0 | q0 | RW | `Q0_RESET` | 66 | Lock code of the TDC |
| | | 22:8 | E_SAT | RW | `E_SAT_RESET` | 1536 | Error given to a saturated code, in 1/64 TDC step |
| 0x5 | LMS | 15:0 | g seed | RW | `G_RESET` | 10240 | DCO period in TDC steps, 8 fraction bits (40.0) |
| | | 27:16 | d seed | RW | `D_RESET` | 0 | Duty-cycle error in TDC steps, signed, 6 fraction bits |
| | | 29:28 | mu_g | RW | `MU_G_RESET` | 0 | g step of 2^mu_g LSB |
| | | 31:30 | mu_d | RW | `MU_D_RESET` | 0 | d step of 2^mu_d LSB |
| 0x6 | STATUS | 6:0 | fine code | RO | | 32 | Fine code n now driven on `fine[63:0]` |
| | | 7 | saturated | RO | | 0 | The last code was 0 or K |
| | | 31:16 | e | RO | | 0 | Last cancelled error, signed, in 1/64 TDC step |
| 0x7 | TAPS | 15:0 | g | RO | | 10240 | Trained g |
| | | 27:16 | d | RO | | 0 | Trained d |

## Gain fields

kp and ki use the same 13-bit format, gain = s0 2^-a0 + s1 2^-a1, in fine-code LSB per TDC step.

| Bits | Field | Meaning |
|---|---|---|
| 4:0 | a0 | First shift |
| 5 | s0 | First term on |
| 10:6 | a1 | Second shift |
| 11 | s1 on | Second term on |
| 12 | s1 negative | Second term subtracted |

The defaults (kp = 0.266, ki = 0.0049) give a closed-loop bandwidth of 2.8 MHz and 1.1 dB of peaking with the two cycles of latency, for g = 40 and a fine step of 1 MHz. Scale both in proportion to 1/(g K_DCO) when g or the fine-bank gain moves.

## Loop behaviour

The first-order accumulator adds F at every rising edge of `clk`. `div_mod` (N plus the carry) and `ret_sel` (the residue at or above one half) are launched on the falling edge that follows, because the divider and retimer latch them on a divclk edge just after the next rising edge.

The TDC code read at rising edge j + `RESIDUE_DELAY` (3 by default, at least 2) is taken to belong to the residue of rising edge j. With q the number of ones in `tdc_q`, the error is

e = 64 (q - q0) + round(g r' / 2^22) - d ret_sel

in 1/64 TDC step, where r' holds the low 19 bits of that residue. Codes of 0 (DCO edge early) and K (late) give -E_SAT and +E_SAT and leave g and d unchanged. e is registered one cycle after the code is read, and the fine code one cycle after e. A positive e lowers the fine code, which speeds up the DCO. The integrator is clamped to the fine range, so it never winds up.

## Tap training

Writing the LMS register loads g and d from the new seeds on the next cycle. With lms_enable set, each unsaturated code moves g against sign(e) sign(r' - 1/4) and d with sign(e) sign(ret_sel - 1/2). g is held at 1.0 or above.

A tap is frozen while its regressor repeats too slowly to train inside the loop bandwidth. g is frozen when 2F mod 2^20 lies closer than 2^16 to 0 or 2^20, and d is frozen when F does. An integer channel (F = 0) therefore freezes both.
