# Mismatch seed in the DCO fit

## Symptom

With mismatch switched on (MC_MM_SWITCH=1) and `set rndseed=7` in .spiceinit, the same deck gave a different MIM capacitance on every run (for example 476.5 and 476.8 fF for one coarse unit), and the codes of one sweep did not share one mismatch sample.

## Cause

The kit's mismatch draws (AGAUSS in .param) are made while the netlist is read, and `rndseed` did not reach them in ngspice 45. The draws also follow the order of the instances, which changed with the number of fine drivers in each code.

## Fix

Each deck sets `.options seed=N` (N from SIGNOFF_SEED, else 1), and the DCO and its loads are instantiated ahead of the code drivers. Every code of a run then sees the same sample, which was checked on the capacitance of three MIM units over five codes. Keep the drivers last if you add anything to the deck.
