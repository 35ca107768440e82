# Temperature ramp on near-integer channels

## Symptom

The ramp rows ran only on exactly 500.0 and 1000.0 MHz, where the residue is zero, so the cancellation, the LMS and the falling-edge path stay idle. On the nearest channels where a tap freezes, 500.098 MHz (5 + 1/1024) and 999.902 MHz (10 − 1/1024), the residue walks through the whole TDC span every 1,024 cycles and the cancellation carries up to half a DCO period. On these channels the ramp at tt peaked far above the 150 ps limit, with no slip.

| Run at tt | 500.098 MHz heating | cooling | 999.902 MHz heating | cooling |
|---|---|---|---|---|
| Cold-start training on N + 0.3 (20'h4cccd) | 322 ps | 359 ps | 138 ps | 178 ps |
| Cold-start training on 316000/2^20 | 353 ps | 443 ps | 153 ps | 211 ps |

Both rows are `model.scenarios.ramp` on the blocks fitted at tt by the model bench's own fit functions (model, blocks fitted to the schematics), with the TDC fitted at 27 °C only. The first row loads the earlier training fraction into the controller model and gives the same figures as the run that first showed the fault.

## Cause

The sequencer followed temperature on a fixed channel by solving r, the reciprocal of the DCO's fine unit, once a tracking window. Where g was frozen (2F within 1/16 of an integer), it also scaled g by the change of r, on the assumption that the TDC step moves with the fine unit. g is the DCO period in TDC steps, and on a locked channel the period is fixed, so g should move only with the TDC step. Through the ramp g fell by about 30% heating and rose by about 30% cooling, while the true g of the model's TDC did not move at all. At the top of the residue the cancellation removes half a period (1 ns at 500 MHz), so a g 30% off leaves about 300 ps, and each wrap of the residue hands that miss to the loop as a phase step.

The model also fitted the TDC at the corner temperature only, so it could not show how far the step really moves. The model bench now fits the TDC with its own deck at −40 and 125 °C as well (the corner's own fit stands for the end it lies on), and the plant's line moves linearly in step, offset and high time between the two. The fits show that the TDC step follows none of the ring's figures.

| Corner | TDC step, −40 and 125 °C | TDC step | Fine unit k | Fine unit at the 500 MHz code | Coarse weight period k·Σw | Base period k·A |
|---|---|---|---|---|---|---|
| tt | 27.23 and 29.27 ps | +7.5% | +40.7% | +57.2% | +11.4% | +24.9% |
| ss | 36.28 and 37.50 ps | +3.4% | +32.7% | +52.2% | +2.2% | +19.1% |
| ff | 21.62 and 23.87 ps | +10.4% | +47.3% | +68.5% | +18.8% | +29.0% |

The changes are from −40 to 125 °C, from the model bench's fits at each corner (`fit_dco`, `fit_tdc` and `fit_tdc_ends` of `benches/model.py`, model, schematic decks). The fine unit is a MOS capacitor, and its capacitance grows with temperature. The TDC line has no such load. The coarse weight period (a MIM capacitor over the ring's drive) comes nearest, but it moves by 0.65 to 1.8 times the TDC step depending on the corner, so the TDC's inverters do not follow the ring's law.

## Fix

The frozen g is no longer scaled in tracking. It keeps the value that the channel change set (the g trained at cold start, scaled by 1/f), and r still follows the ring. The rules below were run through the ramps on the near-integer channels, with the TDC over temperature:

| Rule for a frozen g | tt | ss | ff |
|---|---|---|---|
| scaled by r (the fine unit), as before | 326 ps | 335 ps | 614 ps |
| scaled by r and by the inverse of each change of σ (the ring's drive as the law sees it) | 134 ps | 108 ps | 120 ps |
| held | 88 ps | 107 ps | 119 ps |
| set to the true period over the true step at every cycle | 73 ps | | |

Each figure is the largest phase error over both channels, heating and cooling, with no slip in any run (`model.scenarios.ramp` on the blocks fitted at the corner, model, with the rule patched into `Controller.update_law` for the comparison). The drive rule relies on σ, which is learned only at band switches and carries their noise, and on r, which also absorbs the drift of the base A. In the logic it moved g by 9 to 19% over the ramp where the TDC step moved 3 to 10%. Holding g leaves the TDC step's own drift as the only miss, 4 to 11% at the far end of the ramp, and the last row shows that about 15 ps of the tt figure comes from it. In the RTL, part 9 of the tracking updates now always stores r, and part 10 and the g result of the divide are gone, so the sequencer no longer takes freeze_g.

The ramp rows now run on 500.0, 1000.0, 500.098 and 999.902 MHz, heating and cooling, and take the worst. Each direction shares one cold start, so the eight ramps cost about 70 s of CPU time at a corner. The TDC decks of the model bench run on KLU, which gave the same step and offset at tt, −40 °C (27.23 ps and −200.7 ps) in 115 s against 189 s.

## Results

The model bench at each corner gives no slip on any of the eight ramps. The largest phase error of each ramp, heating and cooling, is:

| Corner | 500.000 MHz | 1000.000 MHz | 500.098 MHz | 999.902 MHz | ramp_slips | ramp_phase_error_ps | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 54 and 86 ps | 58 and 58 ps | 87 and 113 ps | 66 and 69 ps | 0 | 112.7 | 27.9 min |
| ss | 73 and 74 ps | 75 and 111 ps | 75 and 92 ps | 88 and 107 ps | 0 | 111.5 | 11.3 to 13.2 min |
| ff | 43 and 24 ps | 43 and 47 ps | 119 and 110 ps | 74 and 62 ps | 0 | 118.8 | 15.2 min |

The ss and ff rows come from `signoff sim signoff/ensclk.toml model --corner ss` and `--corner ff` (model, blocks fitted to the schematics). At tt that command was stopped twice by its 20-minute time-out in the noise estimate, so the tt row comes from `python3 benches/model.py` run alone with the same `SIGNOFF_*` variables that the command sets at tt. The machine carried a load of about 8 on its 8 cores throughout, which inflates the CPU figures. The ss command was run twice, before and after the TDC end fits moved into the ramp rows, with the same figures.

The worst ramp moves by about 20 ps with small changes to the cold start. Moving the TDC offset at 125 °C by 0.3 ps (the difference between the sparse and the KLU solver) changes the training of d at the hot end and takes the cooling ramp on 500.098 MHz at tt from 88 to 109 ps. The margin to 150 ps is therefore 31 to 38 ps, not more.

At tt the bench exceeds 20 CPU-minutes. Of its 27.9 minutes, the noise estimate takes 12.2 (6.1 of them in the TDC kick transients), the DCO law at both ends 8.6 and the three TDC decks 4.8. The ramp rows cost two TDC decks at tt and one at ss and ff (about 1.5 minutes each on KLU) and about 20 s of ramps, since the two directions share their cold starts.
