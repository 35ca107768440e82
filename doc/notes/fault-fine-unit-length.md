# Planted fine-unit fault after the dithered jitter estimate

The model bench's planted fault drew the DCO's fine-bank unit 1.48 µm long instead of 0.48 µm. Once the jitter estimate took the fine code as the loop dithers it, that slip no longer moved the jitter row out of its limit. A copy with the patch gave 6.98 ps against the 12 ps limit, with a fine step 2.65 times the drawn one (K_DCO −2.106 MHz/LSB against −0.794, `signoff sim signoff/ensclk.toml model --corner tt` on the patched copy, model on schematic sensitivities). The dither takes the fine bank's quantisation from 5.9 to 2.4 ps at tt, which leaves room for a step almost five times larger.

The same run shows that the logic still catches the slip. Its cold start ends in cal_fail, because the measured fine-bank gain lies outside 0.5 to 2 times the nominal, so the relock and ramp rows are not printed.

The planted slip is now a slip of the decimal point, 4.8 µm for 0.48 µm. A copy with that patch gave a fine step 6.35 times the drawn one (K_DCO −5.043 MHz/LSB), random jitter of 15.6 ps against 12 ps, a fractional spur of −27.9 dBc against −32 dBc, and again cal_fail at cold start (same bench, tt). The fault still names the jitter row, which is judged at tt alone, so its rerun costs one model bench run.
