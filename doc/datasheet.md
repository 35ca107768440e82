# ensclk datasheet

ensclk synthesises 0.5 to 1.0 GHz from a 100 MHz reference on SKY130 at 1.8 V ±5%, from −40 to 125 °C, in steps of 100 MHz / 2^20. A three-stage ring DCO is locked through a multi-modulus divider, a dual-edge retimer and an 80-stage TDC, and the loop logic (ensclk_ctrl) calibrates the DCO, solves each channel from its law and tracks temperature in the background. This sheet gives what you need to place the IP and run it. The register map is in `doc/registers.md`, and each figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure comes from the schematics with junction areas and kit capacitors as wire-load estimates.

## Ports

| Port | Direction | Description |
|---|---|---|
| `REF_IN` | in | 100 MHz reference, rail to rail, inverted by refbuf so that its falling edge is the reference edge |
| `CLK_OUT` | out | tile clock into 200 fF |
| `ref` | out | buffered reference, the clock of ensclk_ctrl |
| `divclk` | out | divider output in the DCO domain, one rising edge a divider cycle and asynchronous to `ref`, driven by a sky130_fd_sc_hd__buf_2 on `vdd_buf`; join it to the `divclk` input of ensclk_ctrl, whose Gray counter carries the count into the `ref` domain |
| `addr[3:0]`, `wdata[31:0]`, `we`, `rdata[31:0]` | bus | register bus of ensclk_ctrl, in the `ref` domain |
| `rst_n` | in | asynchronous reset of ensclk_ctrl, active low |
| `lock`, `cal_fail` | out | status of the sequencer, also in the STATUS register |
| `vdd_ref`, `vdd_dco`, `vdd_div`, `vdd_ret`, `vdd_tdc`, `vdd_out`, `vdd_buf`, `vss` | supply | one supply a block, joined outside; the separate pins give the power breakdown |

Between the analog blocks and the logic run `tdc_q[79:0]` and `divclk` (blocks to logic), and `coarse[6:0]`, `fine[63:0]`, `div_mod[3:0]`, `ret_sel` and `div_restart` (logic to blocks, each through sky130_fd_sc_hd__buf_2). The buffers of `coarse[6:0]` and `fine[63:0]` run from `vdd_dco`, the others from `vdd_buf`. Every input of ensclk_ctrl other than its clock, reset and register bus has a pin of the same name on ensclk_analog.

## Blocks

| Block | Design | Ports |
|---|---|---|
| refbuf | one inverter driving the TDC start and the logic clock tree | in, out, vdd, vss |
| dco | three-stage inverter ring on nfet_01v8_lvt, binary cap_mim_m3_1 coarse bank (7 bits) whose off plates are tied to their own ring node, 64 unary MOS fine capacitors, output buffer | coarse[6:0], fine[63:0], out, vdd, vss |
| divider | TSPC chain of 2/3 cells with range extension, ratios 5 to 11, mod latched on the rising edge of out for the next cycle, synchronous restart | in, mod[3:0], restart, out, vdd, vss |
| retimer | sampler A on the rising DCO edge, sampler B on the next falling edge, sel latched on the rising edge of divclk | dco, divclk, sel, ckr, vdd, vss |
| tdc | 80 lvt inverter stages started by ref, each node loaded by 2.4 fF of wire, StrongARM flops with nfet inputs on the even stages and pfet inputs on the odd stages (whose nodes cross low), fired by a short pulse from ckr and its complement, held until the next ckr and buffered by two inverters on the TDC's supply before the logic's route | start, stop, q[79:0], vdd, vss |
| outbuf | tapered inverter chain into the 200 fF tile clock load | in, out, vdd, vss |

A coarse or fine bit at 1 adds capacitance and lowers the frequency. The DCO period follows k·(A + Σ c_i·w_i/s + n) in fine units, where n is the number of fine bits at 1 and s the scale of the fine unit against its size at calibration. A coarse bit that opens leaves its plates tied to their ring node, so its band step does not depend on the ring's phase at the switch. After the carries 31 to 32 and 63 to 64, opened at either half of n2, the band step read 20 ns later lies within 0.051 fine LSB of its settled value, and it settles within 0.1 LSB in 4 to 17 ns (dco bench at tt, ss and ff and both temperature ends, schematic).

## Operation

### Cold start

After reset the logic is in manual mode and drives the codes in its registers. To calibrate, write the channel to FCW and then write CONTROL with `automatic`, `calibrate`, `lms_enable` and `enable` set (0x35). Every other register can stay at its reset value, which is the design's. The sequencer then runs these steps:

1. A binary search of the coarse code by divclk counts over 256 reference cycles, with the divider at 5.
2. The fine-bank gain from two counts over 2,048 cycles at fine codes 8 and 56.
3. Each coarse weight, measured in closed loop against all lower bits as the settled step of the fine code.
4. The LMS trained for 2,048 cycles on N + 316000/2^20 (9 + 316000/2^20 for a 1.0 GHz channel), where neither tap freezes and the residues do not repeat within a few cycles. At the reset step of 8 LSB a cycle (mu_g = 3), training can move g by 64 TDC steps, far more than the 13 steps between its seed of 40 and the slow corner's 27 on 990.1 MHz.
5. The channel change onto the FCW channel.

`lock` rises after 64 cycles in a row with |e| below 50 ps and no saturated code. The cold start takes about 20,700 reference cycles (207 µs) in the logic bench.

### Channel change

Each write of a new channel to FCW in automatic mode starts a channel change. The sequencer solves the law for the coarse code and a fine code aimed at 16 of the 64 units, rescales the gains and the LMS seed of g for the new frequency, restarts the divider on `ref`, presets the fine code and closes the loop. The proportional gain is doubled for the first `acquire_cycles` cycles and the integrator is kept when the tracking gains return. When the divclk count runs off by two edges or the fine code sits at an end for 16 cycles, the sequencer steps to the next coarse code and keeps the channel's solution and gains, so the loop closes again within about five cycles. A band step leaves the divider counting, so the phase that the loop has slewed is kept. A write to FCW whose integer part lies outside 5 to 10 is refused: FCW keeps its channel, the loop stays on it, and STATUS bit 10 is set until the next write that is taken. The model gives the worst relock, over its channel set and over changes between 0.5 and 1.0 GHz after ramps to both temperature ends, as 2.68, 1.84 and 2.49 µs at tt, ss and ff, judged on the DCO's phase and frequency against the channel, after a cold start on the writes above alone (model bench in the clean-clone CI run of bfbb518, model fitted to the schematics). The channel set ends on 500.098 MHz, where g is frozen, which relocks in 0.40, 0.97 and 1.01 µs.

### Temperature tracking

While locked, the fine code is averaged over windows of 64 cycles, and the change of that level from one window to the next is fed forward to the integrator, so the loop follows the ring's drift of about 0.19% per °C without a standing phase error. When the average leaves 10% to 90% of the bank, the coarse code steps by one and the integrator is offset by the predicted step. The coarse output waits one cycle for the fine path, so the new band and the offset fine code reach the ring together, and the proportional gain is doubled for four times `acquire_cycles` after the switch. The scale s is learned from the settled jump two windows later, and k follows the fine code on the channel. Where the g tap is frozen (twice the fraction within 1/16 of an integer), g keeps the value that the channel change set, because the TDC step moves only 3 to 10% over the temperature range. Through the specification's ramp, −40 to 125 °C in 200 µs, heating and cooling on 500.0, 1000.0, 500.098 and 999.902 MHz, the model gives no cycle slip and a largest phase error of 87.9, 111.8 and 118.8 ps at tt, ss and ff (model bench in the clean-clone CI run of bfbb518, model fitted to the schematics, with the TDC fitted at both temperature ends).

### Loss of lock and failed calibration

Lock is lost after 8 saturated codes in a row or when the divclk count over 1,024 cycles is off by more than one edge, and the channel change then runs again. `cal_fail` is set when the target lies outside the law's range or the fine-bank gain, scaled to the nominal channel, lies outside 0.5 to 2 times its nominal value. The DCO then stays on the nearest band and `lock` stays low.

## Supply

The ring and its 71 code drivers run from `vdd_dco`. The drivers' high level sets the inversion of the fine bank's MOS capacitors, so on the logic rail they would carry that rail's ripple into the ring. The dco bench steps `vdd_dco` by ±45 mV with the drivers on it, near 990 MHz at every corner and temperature end, and prints the pushing, the sideband of a 1 mV ripple at 10 MHz and the ripple that gives the specification's −32 dBc (schematic, `signoff sim signoff/ensclk.toml dco --samples 0` at tt, ss and ff). The figures before the drivers moved come from the same bench with the drivers on the logic rail, where it stepped the ring and the fine lines' rail apart, on the schematic before the coarse plates were tied.

| Corner | Ring and drivers on `vdd_dco` | Sideband of 1 mV at 10 MHz | Ripple for −32 dBc at 10 MHz | Before: ring alone | Before: fine lines' logic rail | Before: ring ripple for −32 dBc |
|---|---|---|---|---|---|---|
| tt, −40 and 125 °C | 685 and 642 MHz/V | −29.3 and −29.9 dBc | 0.73 and 0.78 mV | 741 and 717 MHz/V | −33.9 and −39.8 kHz/mV | 0.68 and 0.70 mV |
| ss, −40 and 125 °C | 844 and 735 MHz/V | −27.5 and −28.7 dBc | 0.60 and 0.68 mV | 926 and 835 MHz/V | −45.3 and −49.5 kHz/mV | 0.54 and 0.60 mV |
| ff, −40 and 125 °C | 568 and 553 MHz/V | −30.9 and −31.2 dBc | 0.88 and 0.91 mV | 609 and 604 MHz/V | −27.5 and −30.7 kHz/mV | 0.83 and 0.83 mV |

A ripple of amplitude V at an offset f_m above the loop bandwidth gives a sideband of 20·log10(K·V / 2f_m). At the worst pushing, 844 MHz/V at ss and −40 °C, the tile supply that feeds `vdd_dco` must therefore hold its ripple under 0.60 mV at 10 MHz, and the limit rises in proportion to the offset. Below the loop bandwidth (about 3 MHz) the loop suppresses the ripple. The fine bank's rise in capacitance with the rail works against the ring's own pushing, so the ring and its drivers together move 7 to 12% less than the ring alone did before. Give `vdd_dco` its own filtered supply. The logic rail `vdd_buf` now feeds only the divider word, the retimer select and the restart, and no longer reaches the ring.

## Why a TDC and a ring

A bang-bang detector gives one bit of phase a cycle, so a loop built on it slews a phase error at a fixed rate. The multi-bit TDC measures the error to a step of 28.3 ps at tt (22.5 ps at ff, 37.8 ps at ss) over 2.26 ns, so a start error of 230 ps is read in one cycle and the loop settles it in about 4 reference cycles with the acquisition gear (settling run, schematic). That is what allows a relock within 4 µs after a band search. The TDC's quantisation adds 2.4 ps rms of jitter at tt (model bench, model on schematic sensitivities), which the budget can carry.

An LC oscillator would have lower phase noise, but a tile has no room for a coil. The ring's free-running phase noise is −103.3 dBc/Hz at 1 MHz at tt (model bench, from the schematic's impulse sensitivity and device noise), and the wide loop of about 3 MHz that the TDC allows holds its share of the integrated jitter to 1.5 ps. The integrated random jitter is 3.7 ps rms at tt from 10 kHz to 50 MHz (model bench, estimated from device noise), against 12 ps. The dithered fine code and the TDC's quantisation give the largest shares, 2.4 ps each.

## Power

The analog blocks draw 5.58 mW locked on 990.1 MHz at tt (ten-cycle transistor run in the clean-clone CI run of bfbb518, schematic): DCO 3.14 mW, outbuf into 200 fF about 1.1 mW, TDC 0.89 mW, divider 0.24 mW, retimer 0.14 mW, refbuf 0.02 mW, and the kit buffers on `vdd_buf`, the divclk buffer among them, 0.009 mW. The logic synthesises to 374 free-running flops and 752 flops behind clock gates (logic bench, Yosys), and its power comes with the OpenROAD flow.

## Simulation notes

The whole loop on transistors costs about 8 s of CPU time a simulated nanosecond, so the loop bench runs the two-run form of the specification. The settling run has a behavioural DCO and divider fitted at the corner (period law, duty cycle, edge rate and divider delay from block decks of the same run), with refbuf, retimer and TDC on transistors. The ten-cycle run has every block on transistors and starts inside the lock window. The logic is co-simulated in Icarus through d_cosim in both. Cold start, channel changes, the temperature ramp, jitter and spurs come from the edge-by-edge model fitted at each corner.
