# Bandwidth on the gains the controller holds

The bandwidth and peaking rows are taken on the gain words that the controller holds after its cold start on 990.1 MHz and after changes to 0.5, 0.75 and 1.0 GHz. Each is the response of the loop with those words, the plant's own K_DCO at the codes it runs and the fitted TDC step (`model.scenarios.response_sweep`).

## Symptom

The rows used to come from `model.gains.design` on ideal figures. The bench wrote gains and a g seed designed at the corner's K_DCO and TDC step, and left the nominal gain register at its reset value. Taken on the words the controller then held, the loop missed the row at ff.

| Corner | Held gains, cold start and 0.5, 0.75, 1.0 GHz | Figure printed from ideal gains |
|---|---|---|
| tt | 2.96 to 3.19 MHz, at most 1.36 dB | 3.52 MHz |
| ss | 2.04 to 2.33 MHz, at most 1.60 dB | 2.34 MHz |
| ff | 3.75 to 4.22 MHz, at most 1.29 dB | 2.37 MHz |

## Cause

The sequencer scales the register gains by the measured fine-bank unit against r nominal and by the trained g against the g seed, so the register gains must be designed on exactly the figures that r nominal and the seed stand for. The bench designed its gains at the corner's K_DCO while r nominal stayed at 0.79 MHz/LSB, so the correction for K_DCO was applied twice (K_DCO is −0.59 MHz/LSB at ff and −1.11 MHz/LSB at ss). The reset words had the same fault on their own: they were designed for 1 MHz/LSB and 25 ps, while r nominal gives 0.79 MHz/LSB and the seed of 40.0 gives 25.25 ps, so a controller left at reset ran at 2.12 to 2.26 MHz at tt.

## Fix

`model.gains.RESET_FIGURES` is now derived from r nominal and the g seed on the reset channel, and the reset gains are designed on it (kp 0x0922, ki 0x1b27). A test holds the three reset values of the RTL and the model to these figures. The bench writes only the channel, the acquisition gear and the LMS steps, and the controller trims the gains to the plant itself.

| Corner | Held gains after the fix |
|---|---|
| tt | 2.46 to 2.96 MHz, at most 1.72 dB |
| ss | 2.53 to 2.91 MHz, at most 1.65 dB |
| ff | 2.58 to 2.84 MHz, at most 1.55 dB |

The spread that is left comes from the sequencer's rounding of each scaled gain to two terms, up to about ±9% on kp and ki apiece (kp 11.8% low on 1.0 GHz at tt, ki 10% high on 750 MHz), and from the linear law's K_DCO away from the cold-start band.

Figures from the controller model around the plant that the model bench fitted at each corner (`signoff sim signoff/ensclk.toml model --corner X`, model), replayed from the block simulations of that run.

## Cold start on another channel

The sequencer took the channel written at calibration as the channel of the register gains and the g seed. A cold start on 600 MHz then held kp 0.156 and ki 0.0038 on 750 MHz, 0.98 MHz with 2.9 dB of peaking at tt, because the gains came out scaled by the square of 600/990.1. It now takes the reset channel (`FCW_RESET`) for them, and a cold start on 500 or 600 MHz gives 2.63 MHz and 1.40 dB on 750 MHz against 2.93 MHz and 1.48 dB after a cold start on 990.1 MHz (same fit, tt). The logic bench's cases, run once with the cold start moved to 600 MHz, showed no difference between the RTL and the model.
