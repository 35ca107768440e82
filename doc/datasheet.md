# ensclk datasheet

ensclk synthesises 0.5 to 1.0 GHz from a 100 MHz reference on SKY130 at 1.8 V ±5%, from −40 to 125 °C. The measured figures are in the results table of the README, each with the run that made it. This sheet gives the ports, the blocks and the operating rules that you need to place the IP.

## Ports of the loop

| Port | Direction | Description |
|---|---|---|
| `REF_IN` | in | 100 MHz reference, rail to rail, inverted by refbuf so that its falling edge is the reference edge |
| `CLK_OUT` | out | tile clock into 200 fF |
| `ref` | out | buffered reference, the clock of ensclk_ctrl |
| `tdc_q[79:0]` | out | thermometer code of the TDC to the logic, held from one feedback edge to the next |
| `coarse[6:0]`, `fine[63:0]` | in | DCO codes from the logic, through sky130_fd_sc_hd__buf_2 |
| `div_mod[3:0]`, `ret_sel`, `div_restart` | in | divider ratio, retimer select and divider restart from the logic, through sky130_fd_sc_hd__buf_2 |
| `vdd_ref`, `vdd_dco`, `vdd_div`, `vdd_ret`, `vdd_tdc`, `vdd_out`, `vdd_buf`, `vss` | supply | one supply a block, joined outside; the separate pins give the power breakdown |

The logic, its ports and its registers are described in the register map (`doc/registers.md`).

## Blocks

| Block | Design | Ports |
|---|---|---|
| refbuf | one inverter driving the TDC start and the logic clock tree | in, out, vdd, vss |
| dco | three-stage inverter ring on nfet_01v8_lvt, binary cap_mim_m3_1 coarse bank (7 bits), 64 unary MOS fine capacitors, output buffer | coarse[6:0], fine[63:0], out, vdd, vss |
| divider | TSPC chain of 2/3 cells with range extension, ratio equal to mod (5 to 11), mod latched on the rising edge of out for the next cycle | in, mod[3:0], restart, out, vdd, vss |
| retimer | sampler A on the rising DCO edge, sampler B on the next falling edge, sel latched on the rising edge of divclk for the edge that it makes | dco, divclk, sel, ckr, vdd, vss |
| tdc | 80 inverter stages started by start, StrongARM flops fired by a short pulse from stop, held until the next stop | start, stop, q[79:0], vdd, vss |
| outbuf | tapered inverter chain into the 200 fF tile clock load | in, out, vdd, vss |

A coarse or fine bit at 1 adds capacitance and lowers the frequency. The DCO period follows k·(A + Σ c_i·w_i + n), where n is the number of fine bits at 1, and the band step is about half of the fine range. The TDC code is the number of ones in `tdc_q`. q[i] is 1 once the start edge has passed stage i when stop rises.

## Operation

The logic runs on the rising edge of `ref`. It launches `div_mod` and `ret_sel` on the falling edge, and `ret_sel` one reference cycle after the `div_mod` of the same residue, because the divider applies its modulus to the cycle after its latching edge while the retimer applies its select to that edge. The loop locks the feedback edge of residue 0 to code 66 near the top of the TDC line. The cancelled error e = q − q0 + g·r' − d·ret_sel (in TDC steps) drives a proportional-integral filter onto the fine bank through two pipeline stages. g and d are trained by a sign-LMS and frozen on channels whose fraction lies within 1/16 of an integer (both taps) or of a half-integer (g).

The gains are two-term shift-adds in fine LSB per TDC step. For 990.1 MHz at tt (fine-bank gain −0.79 MHz/LSB, TDC step 25.9 ps) the loop bench sets kp = 2^−2 + 2^−4 and ki = 2^−8 + 2^−9, which the model gives as about 2.8 MHz of bandwidth with a damping of 1.2.

## Simulation notes

Every transistor figure so far comes from the schematics with junction areas and kit capacitors as wire-load estimates. No block is drawn. The whole loop on transistors costs about 8 s of CPU time a simulated nanosecond, so the loop bench runs the two-run form of the specification: a settling run with a behavioural DCO and divider fitted at the corner, and ten reference cycles on transistors alone.
