# Model agreement of the transistor run

## Failure

The loop bench (schematic, `signoff sim signoff/ensclk.toml loop` at tt, ss and ff) gave a step agreement of 9.3%, 5.3% and 10.4% for the settling run, and 74.8%, 60.6% and 87.2% for the ten-cycle transistor run, against the specification's 20%. The transistor run fell from 75.7 to −46.3 ps over its ten cycles, while the model started from the same state fell only to +10 ps.

## Cause

The ring of the transistor run is still settling from its start while the loop acts. On its preset code (fine 27) its period shortens from 1010.2 ps in the cycles before the loop closes to 1009.5 ps at the end of the run, about +0.07%, which moves the edge by about 7 ps a reference cycle more than the model expects. The model's DCO holds one frequency for each code, so it can only be given one frequency error, and the figure depends on which one. Started from the same phase with the fitted gain (−0.784 MHz/LSB), the model gave 68% with the frequency of the cycles before closing (989.95 MHz), 41% with that of the transistor probe's second half (990.23 MHz), and 12% with 990.6 MHz. The ring's own fine step in the loop could not be read from the run with any confidence for the same reason.

The settling run has a behavioural DCO that holds its period law from the first edge, and its figure is well inside the limit.

## Next step

Start the transistor run after its ring has settled, by closing the loop a few reference cycles later (about 4 CPU-minutes at tt), and fit the fine gain of the ring on the loop's own start. The row is open until then.
