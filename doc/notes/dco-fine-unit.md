# DCO fine unit size

## Symptom

A fine unit of pfet_01v8_lvt at its minimum size (0.42/0.35 µm) gave a band step of only 0.32 of the fine range and a fine step of 0.095% at 830 MHz, which scales to about 0.11% at 990 MHz, over the 0.1% budget.

## Cause

The lower threshold of the lvt device lets its channel form over most of the swing of n1, so the unit adds more capacitance than the plan allows, and the device cannot be made smaller.

## Fix

The fine unit is a standard-threshold pfet_01v8 of width 0.42 µm. Its channel forms only in the lower part of the swing, and its length sets the step. Because the coarse bank is sized in fine steps, a change of the fine unit shifts the band step, and the length is set by the band step across corners (see the note on the band step over corners).
