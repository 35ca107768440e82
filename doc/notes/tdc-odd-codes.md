# TDC odd codes

## Failure

The TDC read almost no odd codes. A sweep of the stop edge in 4 ps steps against the TDC alone (schematic, ff) read code 61 once and code 63 once, while codes 60 and 62 each held for about two line stages. The ten-cycle transistor run of the loop read only even codes at ff and mostly even ones at tt, so the loop saw a quantiser of two stages where its gains assume one. The tdc bench did not see it, because it placed every threshold at its stage's crossing plus one constant, and its DNL came from the crossings alone.

## Cause

Each flop was a StrongARM latch with an nfet input pair that compares two neighbouring line nodes. A rising start edge makes the even nodes rise and the odd ones fall. Because each output lags its input, a pair that starts with the rising node crosses high and a pair that starts with the falling node crosses low. The line run of the tdc bench shows this at every stage:

| Corner | Even pair crossing | Odd pair crossing |
|---|---|---|
| tt, 1.8 V, 27 °C | 1.45 V, 74 mV/ps apart | 0.23 V, 68 mV/ps apart |
| ss, 1.71 V, 125 °C | 1.41 V, 49 mV/ps apart | 0.26 V, 49 mV/ps apart |

At 0.23 V the odd flop's input pair is below its threshold, so the flop decides only once one input has moved far enough to conduct, which is later than an even flop decides. The odd thresholds therefore land just after the even ones. The new tdc bench, run with 24 reads on the nominal corners (schematic), placed each flop's threshold against its stage crossing and the clock:

| Corner | Even flops decide on crossings up to | Odd flops decide on crossings up to | Odd codes | Even codes |
|---|---|---|---|---|
| tt | 43 ps after clk | 60 to 66 ps after clk | 2.7 to 8.2 ps (0.10 to 0.29 of a step) | 47 to 49 ps |
| ss | 65 ps after clk | 94 ps after clk | 5.8 ps (0.15) | 70 ps |

Comparing non-neighbouring nodes instead (n[2k] against n[2k+3], which cross high) does not help. That pair crosses at 1.78 V with 31 mV/ps, only 8 ps before the next even crossing.

## Fix

The odd stages are now read by pfet StrongARM latches, whose input pair conducts strongly where those nodes cross. Their input devices have the same gate area as the nfet inputs, so every line node still carries one load and the step is unchanged. A pfet latch discharges its outputs while clkb is high, evaluates when clkb falls, and writes its set-reset latch through nfets against minimum keepers. The first version had long keeper pfets, as a mirror of the even latch. It then raised q slowly through them, and in one mismatch sample at tt q[41] still sat at 1.09 V 1.6 ns after a stop edge close to its threshold.

clkb comes from clock_b through a predriver (W 24/48 µm) and a driver (W 96/32 µm). A pfet latch decides later after its clock edge than an nfet latch, so with the first driver sizes the odd flops sampled about two stages late. That still gave codes of even width, but only because each odd flop then stood in for the stage two places before it. The clk driver is also smaller now (W 8/18 µm), which brings the two decisions together at tt and ff. Each flop's threshold against the one before it, from the bench sweep at nominal corners with the long keepers (schematic):

| Corner | Step | Code 65 (odd flop less even flop) | Code 66 (even flop less odd flop) | Skew of the odd flops |
|---|---|---|---|---|
| tt | 27.9 ps | not bracketed | 31.1 ps | about 3 ps late |
| ff | 21.6 ps | 24.1 ps | not bracketed | about 2.5 ps early |
| ss | 37.4 ps | 55.7 ps | 27.7 ps | about 14 ps early |

At ss the odd flops still decide early, because the smaller clk driver slows down more there than the clkb path does.

The resolve bench on q[41] (`python3 benches/tdc_fit.py --resolve --stage 41`, tt, schematic) bracketed its threshold to 0.007 ps at 929.9 ps. q[41] crossed mid-supply at most 1.16 ns after stop, reached its rail for good at most 1.24 ns after stop and held it to the next stop edge (969 s of CPU time). The transfer run at tt (`python3 benches/tdc_fit.py --transfer`) read codes 0, 13, 31, 49, 66 and 80 without bubbles.

## Bench

The tdc bench now sweeps the stop edge over codes 65 and 66 in 10 reads with `benches/tdc_sweep.sp`, each read on a cleared TDC. It prints `narrowest_code_lsb` and `widest_code_lsb`, places the swept thresholds where the reads bound them, and gives every other stage the constant from crossing to threshold that the sweep found for its parity. DNL, INL and the spur are therefore taken on the line that the flops really read. The bench exits non-zero when a code in the sweep is narrower than half a step. The reads are 0.29 of a step apart, so each width is known to about ±0.3 of a step.

The sweep costs 6 to 9 minutes of CPU time a sample, on top of 2 to 3 minutes for the line run, so a sample takes about 8 minutes at tt, 9 at ff and 9 to 13 at ss. That is close to or over the 10 minutes that the sign-off gives the bench.

The sweep has since been replaced by a bisection onto each threshold, with reads at most 0.1 of a step apart (note on the TDC threshold bisection).

## Results

All figures are from the schematic. Before the fix, the new bench was run with 24 reads on the nominal corners, and the first line gives the old bench's own figures for its five tt mismatch samples.

| Run | Step | Span | Narrowest code | Widest code | DNL | Spur |
|---|---|---|---|---|---|---|
| before, old bench, tt samples 1 to 5 | 28.06 to 28.17 ps | 2.246 to 2.254 ns | not measured | not measured | 0.11 to 0.12 | −40.8 to −39.2 dBc |
| before, tt nominal | 28.11 ps | 2.230 ns | 0.10 | 1.73 | 0.92 | −30.6 dBc |
| before, ss nominal | 37.68 ps | 2.986 ns | 0.15 | 1.85 | 0.86 | −28.0 dBc |
| after, tt samples 1 to 5 | 27.88 to 27.99 ps | 2.230 to 2.243 ns | 0.58 to 1.16 | 1.15 to 1.16 | 0.16 to 0.44 | −38.1 to −33.2 dBc |
| after, ff samples 1 and 2 | 21.57 to 21.65 ps | 1.719 to 1.730 ns | 0.58, 0.86 | 1.44, 1.15 | 0.46, 0.17 | −37.4, −41.5 dBc |
| after, ss samples 1 to 5 | 37.36 to 37.51 ps | 2.999 to 3.016 ns | 0.57 to 0.87 | 0.87 to 1.15 | 0.16 to 0.43 | −36.5 to −33.7 dBc |

The tt and ff samples after the fix come from `signoff sim signoff/ensclk.toml tdc --corner tt` and `--corner ff`. Sample 5 at tt and both ff samples passed their sweep but ran out of time in the model's spur sweep, so their spur was taken afterwards from the stage delays that they wrote. The other ff samples ran out of time in their sweep. The ss samples were run as the bench itself on the sign-off's ss mismatch headers (seeds 1 to 5), outside its time limit.

The transfer run at tt gives 0.762 mW for the TDC before the fix and 0.932 mW after it. The extra 0.17 mW goes into the clkb driver, its spine and the pfet tails.
