# Retimer timing

The retimer (xschem/retimer.sch) moves each divider edge onto the DCO edge that the residue asks for. Sampler A, a TSPC flop on ck, takes divclk on the rising DCO edge one period after the divider edge. Sampler B, the same flop on ck_n, takes A on the falling DCO edge that follows. A NAND mux passes A when the latched sel is low and B when it is high, and a two-stage driver carries the result onto ckr. sel is captured by a static flop on the rising edge of divclk, while A and B are both low, so the mux select never moves under a pulse.

## Ports

| Port | Direction | Function |
|---|---|---|
| dco | input | DCO output, rail to rail |
| divclk | input | divider output |
| sel | input | edge select for the next divider edge, from a sky130_fd_sc_hd__buf_2 |
| ckr | output | TDC stop, the input of its pulse generator (about 25 to 30 fF) and 35 fF of wire |
| vdd, vss | supply | 1.8 V |

## Timing

With sel low, ckr rises a fixed delay after the rising DCO edge one period after the divider edge. With sel high, it rises a fixed delay after the falling DCO edge half a period later. The two delays differ by 0.1 to 16 ps, which the LMS takes up with the duty-cycle term d. ckr stays high for one DCO period. sel must be steady around the rising edge of divclk in the same window as mod (see divider-timing.md).

The setup margin is the latest divclk arrival that sampler A still takes on time, less the real divclk delay of the divider at the same corner and frequency. `benches/retimer_setup.sp` sweeps the arrival of buffered pulses in steps of 0.02 periods, so the margin is known to that step.

## Measured

The results are from the schematic with junction areas and wire load estimates, with ckr loaded by the TDC's own stop stage and 35 fF of wire (see the note on the ckr load), and with the driver sized for that load (note on the TDC output buffers and the ckr driver).

| Corner | ckr after rising DCO edge | ckr after falling DCO edge | Difference |
|---|---|---|---|
| tt, 1.8 V, 27 °C | 464.8 ps | 461.3 ps | −3.5 ps |
| ss, 1.71 V, 125 °C | 607.1 ps | 604.1 ps | −3.0 ps |
| ff, 1.89 V, −40 °C | 367.2 ps | 366.3 ps | −0.9 ps |

The delays come from `benches/retimer_r2.sp` at 545 MHz and vary by less than 0.2 ps from cycle to cycle. The crossings of supply, temperature and the capacitor corner are in the note on the block crossings.

| DCO frequency at ss, 1.71 V, 125 °C | Setup margin |
|---|---|
| 1.3 GHz | 298 ps |
| 1.4 GHz | 247 ps |
| 1.6 GHz | 164 ps |

The margin at 1.6 GHz is the same with the driver before and after its resizing (164.4 ps), since sampler A does not see the driver.

At 990.1 MHz, tt, the retimer drew 0.177 mW (`benches/divider_power.sp`) into the earlier 145 fF load, which is an upper bound now. The schematic has 72 transistors (76 with the driver multipliers) and 6 wire load capacitors. A setup run takes 110 to 180 s of CPU time and an R2 run 55 to 105 s.
