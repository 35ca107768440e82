# TDC threshold bisection

## Failure

The tdc bench placed the thresholds of codes 65 and 66 with ten reads of the stop delay, 0.29 of a step apart, so each code width was known to about ±0.3 of a step against a gate of half a step. The reads cost 6 to 9 CPU minutes a sample, most of the bench's 40.1 CPU minutes over its five mismatch samples in the clean-clone CI run. The spur that the bench printed for each sample was taken with the model's default DCO (−1 MHz/LSB and +10 ps of duty error) instead of the DCO of the corner.

## Bisection

`benches/tdc_bisect.sp` bisects the stop edge onto each of thresholds 64, 65 and 66 in one ngspice run, each read on a cleared TDC as before. A bracket starts 0.37 of a step either side of the threshold that the line run predicts, and three halvings bring it inside 0.095 of a step. Threshold 66 starts 0.15 of a step either side, moved by the offset that the bisection found for threshold 64, because flops of one parity share their offset from the stage crossing. An end of a bracket counts only once a read has landed on it, and an end that reads the wrong way moves the bracket past it, so a threshold outside its first bracket is still placed between two reads. The bisection therefore takes 8 reads where the threshold lies inside its first bracket, and about 12 where it does not, against 26 for a grid 0.1 of a step apart.

The bench then places each threshold midway between the two reads that bracket it and fails when the reads bracket a threshold by more than 0.1 of a step. It prints `narrowest_code` and `code_resolution_lsb`, the widest bracket in steps, next to the figures that it printed before. The gate is unchanged: a code narrower than half a step fails. The tests run the deck on an ideal line in which each flop reads one at a known delay, and the odd codes of the TDC before its odd flops were mended (0.10 and 0.15 of a step) come out narrow and fail the gate.

## DCO of the corner

The bench fits the DCO at the corner's temperature before its spur sweep. The band-edge probe of the dco bench (four codes in one ngspice run) places the 990.1 MHz channel, and `dco_fit.simulate` runs the two codes 4 LSB either side of it with the loop's load on the DCO. K_DCO is the period step between them moved to the channel as k·f², and the duty error is the mean of (duty − 1/2)·T over the two codes. Both are printed (`dco_gain_mhz_per_lsb`, `duty_error_ps`) and given to the model's spur sweep. The duty error is that of the DCO output alone. The model bench adds the difference of the retimer's falling and rising paths, which its divider deck gave as −4.6 ps at tt on mismatch sample 2 (453.7 against 449.1 ps, 45 s of CPU time), and which the tdc bench leaves out to save that deck. Each mismatch sample is its own bench run, and runs share no results, so the DCO fit runs once in every sample.

## Results

The runs were `signoff sim signoff/ensclk.toml tdc --corner tt --samples 2 -j 1`, on the schematic, before and after the change, and the same with `--corner ss -j 2` after it, on a machine whose load average was 8 to 9.6 on 8 cores. The CPU minutes are therefore about 1.9 times those of the clean-clone CI run (15.1 against 8.0 a sample before the change).

| Corner and sample | Narrowest code, before | Narrowest code, after | Resolution after | K_DCO | Duty error | Spur before | Spur after | CPU minutes before | CPU minutes after |
|---|---|---|---|---|---|---|---|---|---|
| tt, seed 1 | 0.861 | 0.813 (code 65) | 0.095 | −0.769 MHz/LSB | −25.2 ps | −37.59 dBc | −37.32 dBc | 15.08 | 8.76 |
| tt, seed 2 | 0.860 | 0.897 (code 65) | 0.092 | −0.763 MHz/LSB | −25.7 ps | −37.94 dBc | −38.44 dBc | 15.10 | 8.43 |
| ss, seed 1 | not run | 0.822 (code 66) | 0.095 | −1.145 MHz/LSB | −43.3 ps | not run | −36.34 dBc | not run | 7.92 |
| ss, seed 2 | not run | 0.827 (code 66) | 0.097 | −1.136 MHz/LSB | −43.8 ps | not run | −35.78 dBc | not run | 8.90 |

The line run took 205 to 214 s before and 109 to 124 s after, mostly from KLU. The reads took 640 to 650 s for ten before and 287 to 301 s for eight after. The DCO fit took 44 to 48 s of ngspice CPU time a sample.
At ss the bisection took 8 and 9 reads, and the narrowest code was code 66, the even code, as the odd flops still decide early there (note on the TDC odd codes).
