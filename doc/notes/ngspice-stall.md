# Stalled ngspice run

## Failure

In a clean-clone CI run on a loaded machine, the model bench at tt stopped in the noise estimate. The quiet transient of the TDC line deck reached 6.8 of its 14 ns and then made no progress for 40 minutes, until the sign-off's time-out voided every model row at tt. The same deck alone ran in 63 to 73 s, and the whole model bench at tt, run again in the same clone, finished in 16 minutes. It was seen once, and its cause is not known. One attempt to reproduce it ran the same quiet deck alone at tt (schematic) while the machine's load average stood at 9 on 8 cores. It finished in 93 s of CPU time on the sparse solver and in 53 s with KLU, and did not stall.

## Cause

ngspice has no count that bounds a transient. `.options itl4` bounds the Newton iterations of one time point, and a point that fails it only shrinks the step. `itl5`, the total iteration count of SPICE2, is accepted by ngspice-45 and ignored: a deck with `.options itl5=20` ran 101,205 time points. A run whose step collapses without falling below the minimum step therefore runs until something outside it stops it, and the sign-off's time-out is then the only bound.

## Fix

`benches/ngspice.py` watches every run that it starts. In batch mode ngspice writes `Reference value : t` to its log about twice a second, where t is the simulated time of the analysis (or the frequency of a `.noise` analysis). The runner reads the new part of the log every 10 s. A run whose reported time has moved less than 10 ps over 30 polls is stopped, and the bench fails with the deck's name and the last time that it reported. A fall of the reported time is a new analysis and counts as progress. A run that reports no time at all over 30 polls also fails, which leaves five minutes for the parse and the operating point of any bench deck.

The tests run the watch with polls 0.2 s apart on two decks in `tests/cases/`. `ngspice_stall.sp` is a transient whose largest step is 1e-18 s, which cannot reach its end, and it fails after about 1 s of CPU time at 1e-13 s of simulated time. `ngspice_short.sp` finishes and passes.
