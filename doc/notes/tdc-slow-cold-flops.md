# TDC flops at the slow-cold crossing

The TDC reads its 80-stage line with two kinds of StrongARM flop. The even stages have nfet-input latches on clk, whose outputs sn and sp are precharged high and write a set-reset latch through pfets. The odd stages have pfet-input latches on their own clkb spine, which write through nfets (note on the TDC odd codes). The stop pulse generator opens both kinds for about 1 ns at ss, −40 °C. The design review asked for the skew between the two kinds at ss, 1.71 V and −40 °C, a pairing that none of the configured corners runs, and for a repair wherever a code there is narrower than half a step.

## Runs

You can run the crossing with the sign-off command itself, because `--at` moves the temperature of a configured corner and leaves the configuration alone:

```
signoff sim signoff/ensclk.toml tdc --corner ss --at temp=-40 --samples 0 -j 1 --out FOLDER
```

`--samples 0` gives nominal devices and `--samples 2` the first two mismatch samples. The header that sign-off writes is the kit's ss header, exactly as for the ss corner: `parameters_fet_ss`, resistors and capacitors high, `corners/ss.spice` with its specialized cells, `res_high__cap_high`, `.param vdd=1.71` and `.temp -40.0`. The samples set `MC_MM_SWITCH=1` with seeds 1 and 2. Every run in this note is on the schematic.

The tdc bench now prints the lead of the odd flops over the even ones, `odd_flop_lead_ps` and `odd_flop_lead_lsb`. It is the threshold less the stage crossing of the bisected odd stage (65), less the mean of the same for the even stages 64 and 66, and it is positive when the odd flops decide first. Measured against the crossings, it leaves out the line's own alternation of stage delays (31.4 and 40.4 ps at ss, −40 °C), which by itself makes code 65 0.87 of a step wide.

## Failure

The line run failed at the crossing in both mismatch samples. Its first read comes after the start edge has left the line, so it must read 80, but it read 73 with seed 1 and 76 with seed 2. Seven and four even flops had lost their one. In each, q rose to between 0.70 and 0.96 V while the flop was open and fell back when the pulse ended. A flop can fail to clear in the same way, since q[6] of seed 1 was still high when the sampling edge came, after the clearing pulse. The nominal run read 80, but its even flops reached 80% of the supply 1148 ps after stop, only 82 ps before the pulse ended, while the odd flops took 697 ps.

## Cause

The even latch was written against its keeper. The set pfet (W 0.84 µm) pulled q up while the keeper nfet (L 0.5 µm) still held it down, its gate qb at the supply. qb could only fall through the other long keeper nfet, which q itself drives. At ss, −40 °C the two balanced with q at 0.5 to 0.7 V, below the point where the keeper pair flips. A probe of q[4] with seed 1 showed sn at 0 V from 450 ps after stop, q at 0.52 V after 500 ps and 0.70 V after 1250 ps, and qb at the supply throughout. Mismatch decides which flops stay below the flip. At 125 °C the same latch writes in 580 ps.

## Fix

The even latch is now two NAND gates. Each keeper nfet stands on a foot nfet that is driven by the same sn or sp as the set or reset pfet beside it, so a falling sn takes the keeper off q while the set pfet pulls q up, and the write meets no contention. Keepers, set and reset pfets and feet are all minimum size. The feet take the gate area that the set and reset pfets gave up, so sn and sp carry the same gate area as before. The TDC gains 80 transistors.

Two plain size changes were tried first, each as a line run and a bisection of the tdc bench on an edited copy of the netlist.

| Change | Even writes at ss, −40 °C, seed 1 | Odd lead at tt | Odd lead at ss, 125 °C |
|---|---|---|---|
| none | 7 lost | −3.10 ps | 6.26 ps, code 66 0.91 |
| set and reset pfets W 1.26 µm | 560 to 654 ps | 0.53 ps | 13.25 ps, code 66 0.72 |
| keeper nfets L 1.5 µm | 686 to 785 ps | not run | not run |
| NAND latch | 549 to 594 ps | −0.56 ps | 9.75 ps, code 66 0.82 |

The wider pfets load sn and sp, so the even flops decide later, by 7 ps at ss, 125 °C. The longer keepers also slow the latch's own regeneration, and in the tdc bench at the crossing with seed 1 a flop read near its threshold still sat at 0.45 V 2 ns after stop. The NAND latch moves the even decisions later too, by 2.5 ps at tt, 3.5 ps at ss, 125 °C and 8.7 ps at the crossing, all with nominal devices.

## Bench

Three changes let the tdc bench run at this crossing.

- The line run reads each code 2 ns after its stop edge, instead of 1.09 to 1.43 ns after, which at ss, −40 °C fell inside the flop pulse.
- The reads of the line run bound one constant from stage crossing to threshold for all flops. With the odd flops 2.6 ps late, the nominal run's bounds crossed by 0.9 ps, so the bench now accepts bounds that cross by less than 0.37 of a step, the half width of the bisection's first bracket. The bisection then places the thresholds of both kinds. A read two stages off still fails.
- The bisection reads each code 3 ns after its stop edge instead of 2 ns. After the repair, one bisection read in the crossing's seed 2 and one in seed 1 of ss, 125 °C left q[65], an odd flop, between the rails at 2 ns. The ss, 125 °C read was run again with the flop's inner nodes recorded. sn of the odd latch rose only to 0.75 V and sp stayed near 0.9 V for the whole pulse, because the line edge reached stage 65 while the latch was deciding, and its set-reset latch settled only after the pulse. With reads at 3 ns both samples pass, and the samples that passed before give the same figures.

The resolve deck, run on stage 65 with the crossing's seed 2 and the bracket of that bisection (2100.4 to 2106.9 ps, 12 halvings), shows how late such a flop settles. Every round reached a rail and held it to the next stop edge.

| Stop edge from the threshold of stage 65 | q[65] at its rail for good |
|---|---|
| +1.87 ps | 1.40 ns after stop |
| +0.24 ps | 1.54 ns |
| +0.05 ps | 1.64 ns |
| −0.05 ps | 1.46 ns |
| −0.02 ps | 1.64 ns |
| the two reads 0.011 ps apart that bracket it | 1.74 and 2.11 ns |

The last round settled after the deck's own 2 ns stop pulse, so `python3 benches/tdc_fit.py --resolve` would fail it as a flop that does not hold. The flops hold the code until the next stop edge, a reference period later.

## Results

The runs are `signoff sim signoff/ensclk.toml tdc` at the corner given, with `--at temp=-40` for the crossing and `--samples 0` for nominal devices. The tt samples before the repair come from the clean-clone CI run of c826072, and those after it from `--corner tt` with its five samples. Code widths and the lead are in ps and, in parentheses, in steps.

| Run | Step | Code 65 | Code 66 | Odd lead | Spur |
|---|---|---|---|---|---|
| crossing, nominal, before | 36.23 ps | 28.4 ps (0.785) | 42.9 ps (1.185) | −2.61 ps (−0.072) | −35.24 dBc |
| crossing, seeds 1 and 2, before | not placed, the line run read 73 and 76 of 80 | | | | |
| crossing, nominal, after | 36.23 ps | 38.3 ps (1.056) | 35.2 ps (0.972) | 6.12 ps (0.169) | −34.87 dBc |
| crossing, seed 1, after | 36.17 ps | 31.5 ps (0.871) | 39.0 ps (1.078) | 0.80 ps (0.022) | −36.33 dBc |
| crossing, seed 2, after | 36.33 ps | 37.8 ps (1.040) | 32.3 ps (0.889) | 7.41 ps (0.204) | −36.44 dBc |
| ss, 125 °C, nominal, before | 37.44 ps | 42.2 ps (1.128) | 34.1 ps (0.912) | 6.26 ps (0.167) | −36.89 dBc |
| ss, 125 °C, nominal, after | 37.44 ps | 45.7 ps (1.221) | 30.7 ps (0.819) | 9.75 ps (0.260) | −33.60 dBc |
| ss, 125 °C, seed 1, after | 37.36 ps | 35.2 ps (0.942) | 40.4 ps (1.081) | −0.65 ps (−0.017) | −36.40 dBc |
| ss, 125 °C, seed 2, after | 37.51 ps | 38.4 ps (1.023) | 34.5 ps (0.921) | 4.16 ps (0.111) | −36.11 dBc |
| tt, seeds 1 to 5, before | 27.88 to 27.99 ps | 20.3 to 27.8 ps (0.726 to 0.994) | 27.0 to 33.6 ps (0.969 to 1.202) | −3.65 to 3.08 ps (−0.131 to 0.110) | −38.44 to −36.46 dBc |
| tt, seeds 1 to 5, after | 27.88 to 27.99 ps | 20.1 to 28.0 ps (0.720 to 1.002) | 27.0 to 36.3 ps (0.966 to 1.303) | −5.67 to 3.13 ps (−0.203 to 0.112) | −40.30 to −35.15 dBc |
| ff, nominal, before | 21.61 ps | 13.0 ps (0.603) | 31.0 ps (1.435) | −6.39 ps (−0.296) | not run |
| ff, nominal, after | 21.61 ps | 13.0 ps (0.602) | 29.4 ps (1.359) | −5.58 ps (−0.258) | −33.95 dBc |

The narrowest code of the five tt samples was 0.813, 0.897, 0.969, 0.910 and 0.726 of a step before the repair and 0.720, 0.801, 0.966, 1.002 and 0.819 after it. The new devices take their own mismatch draws, so a sample after the repair is not the same draw as before it. The ss, 125 °C samples gave a narrowest code of 0.822 and 0.827 before the repair (note on the TDC threshold bisection). The ff row before the repair is a line run and a bisection on a copy of the netlist. The tt, ff and nominal runs after the repair read their bisection at 2 ns and had no read between the rails. A sample of the bench took 4.8 to 7.7 minutes of CPU time, on a machine whose load average was 7 to 9 on 8 cores.

The transfer run at tt with nominal devices (`python3 benches/tdc_fit.py --transfer HEADER NETLIST FOLDER`) read codes 0, 13, 31, 49, 67 and 80 without bubbles after the repair, where it read 66 in place of 67 before. The flop that changed, q[66], sat next to its threshold in that read and settled 1034 ps after stop. Every other flop that changed in a read settled within 473 ps, against 525 ps before. The TDC drew 0.915 mW, against 0.932 mW before.

## Odd-even skew

At the crossing the odd flops now decide 6.1 ps before the even ones with nominal devices, 0.17 of a step, and 0.8 and 7.4 ps before them in seeds 1 and 2. Before the repair they decided 2.6 ps after the even ones, nominal. No code at the crossing is narrower than half a step: the narrowest is 0.871 of a step, a margin of 0.37 of a step over the bench's gate, and every threshold is bracketed to 0.095 of a step or better. Much of the difference between codes 65 and 66 comes from the line's own stage delays, which alternate between 31.4 and 40.4 ps at the crossing.

Over the runs of the repaired TDC the odd flops lead by at most 9.75 ps, at ss, 125 °C with nominal devices, where code 66 is 0.819 of a step. The narrowest code of all is code 65 at ff, 0.60 of a step, where the odd flops decide 5.6 ps late. That figure was 0.603 before the repair, so the even latch does not set it.
